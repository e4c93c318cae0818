# ------------------------------------------------------------------------------
# test_tcma_faults.py : tcma faults that the gain row misses
# ------------------------------------------------------------------------------
"""Two faults of the SKY130 tcma schematic that no row of the specification sees.

Each fault is a patch of tests/faults that is applied to a copy of the
generated schematic netlist. The composed gain bench then runs on the copy
at the point where the fault raises the gain_error figure most, one ngspice
thread, as the sign-off command runs it. The figure must be the one
recorded for the fault, or the run fails with FaultChanged: a patch that
did not take, or a bench that reads otherwise, is no longer the listed
miss. The test then asserts that the gain_error row sees the fault, which
it does not, so each fault test fails by that assertion and is a failing
case of its misses row. "tcma, tunable current mirror amplifier", section
10, gives the figures at three points and why no row sees either fault.
"""

import subprocess
import tomllib
from pathlib import Path

import pytest

from kurrentscale import design, spice

ROOT = Path(__file__).resolve().parents[1]
POINT = ROOT / "designs" / "sky130" / "ref3u.toml"
FAULTS = ROOT / "tests" / "faults"
NETLIST = Path("build") / "sky130" / "spice" / "tcma.spice"
LIMITS = ROOT / "signoff" / "bics_sky130.limits.toml"
# a recorded figure may move by this much, in points; under half of either shift
TOLERANCE = 0.002

# fault: (corner, vdd, temperature, iin), then the faulted and fault-free
# figures of signoff sim there, percent ("tcma, tunable current mirror
# amplifier", section 10)
RECORDED = {
    "tcma_unit_short": (("tt", 1.8, 27, "1u"), 0.027513, 0.014831),
    "tcma_cascode_half_width": (("ff", 1.98, 85, "100n"), 0.061698, 0.053728),
}
# line of the patched netlist that carries each fault
FAULT_LINES = {
    "tcma_unit_short": "RFAULT CI4 MI4[0] 1",
    "tcma_cascode_half_width": "XCI4[0] DI4 INJ CI4 GND sky130_fd_pr__nfet_01v8 W=4 L=0.5",
}


class FaultChanged(RuntimeError):
    """A fault that is not planted, or whose figure is not the recorded one."""


def gain_limit(path=LIMITS):
    """The specification's gain_error limit, percent."""
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == "gain_error"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise FaultChanged(f"{path}: no single gain_error row with a max")
    return float(rows[0]["max"])


def plant(name, copy):
    """Writes the schematic netlist into copy and applies the fault's patch; returns the netlist."""
    netlist = copy / NETLIST
    if not netlist.exists():
        design.netlist("tcma", POINT, ROOT, netlist)
    patch = FAULTS / f"{name}.patch"
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(patch)],
                            cwd=copy, capture_output=True, text=True)
    if result.returncode != 0:
        raise FaultChanged(f"{patch.name} does not apply: {result.stdout}{result.stderr}")
    if FAULT_LINES[name] not in netlist.read_text().splitlines():
        raise FaultChanged(f"{patch.name} applied without its line {FAULT_LINES[name]!r}")
    return netlist


def check_recorded(name, figures):
    """The gain_error figure of the faulted run, if it is the recorded one."""
    if "gain_error_pct" not in figures:
        raise FaultChanged(f"{name}: the gain bench printed no gain_error_pct: {figures}")
    figure = figures["gain_error_pct"]
    recorded = RECORDED[name][1]
    if abs(figure - recorded) > TOLERANCE:
        raise FaultChanged(f"{name}: gain_error_pct {figure:.6f}% where {recorded}% is recorded")
    return figure


@pytest.fixture
def signoff_numerics(monkeypatch):
    # hazard: signoff runs ngspice with ngbehavior=hsa and spice.run does not;
    # without it the fault-free schematic reads 0.018462% at tt, 27 C and 1 uA
    # against the row's 0.014831%
    spiceinit = spice.spiceinit
    monkeypatch.setattr(spice, "spiceinit", lambda kit_name: spiceinit(kit_name) + ["set ngbehavior=hsa"])


def gain_row(name, folder):
    """The faulted gain_error figure at the fault's point, and the row's limit."""
    netlist = plant(name, folder / "copy")
    point = RECORDED[name][0]
    figures, _ = spice.run_gain_bench("gain", netlist, POINT, *point, folder / "run", ROOT)
    return check_recorded(name, figures), gain_limit()


# ---- Faults (failing cases of their misses rows) -------------------------------
@pytest.mark.miss("tcma_unit_short")
def test_gain_row_sees_the_unit_short(tmp_path, signoff_numerics):
    figure, limit = gain_row("tcma_unit_short", tmp_path)
    assert figure > limit, f"gain_error passes with the unit short in: {figure:.6f}% against at most {limit}%"


@pytest.mark.miss("tcma_cascode_half_width")
def test_gain_row_sees_the_cascode_at_half_width(tmp_path, signoff_numerics):
    figure, limit = gain_row("tcma_cascode_half_width", tmp_path)
    assert figure > limit, \
        f"gain_error passes with the half-width cascode in: {figure:.6f}% against at most {limit}%"


# ---- Recorded figures and patches -----------------------------------------------
@pytest.mark.parametrize("name", sorted(RECORDED))
@pytest.mark.parametrize("sign", (1, -1), ids=("above", "below"))
def test_figure_just_inside_the_tolerance_stands(name, sign):
    figure = RECORDED[name][1] + sign * 0.999 * TOLERANCE
    assert check_recorded(name, {"gain_error_pct": figure}) == figure


@pytest.mark.parametrize("name", sorted(RECORDED))
@pytest.mark.parametrize("sign", (1, -1), ids=("above", "below"))
def test_figure_just_past_the_tolerance_fails(name, sign):
    with pytest.raises(FaultChanged, match="recorded"):
        check_recorded(name, {"gain_error_pct": RECORDED[name][1] + sign * 1.001 * TOLERANCE})


@pytest.mark.parametrize("name", sorted(RECORDED))
def test_fault_free_figure_fails_the_check(name):
    # a patch that did not take reads the fault-free figure
    with pytest.raises(FaultChanged, match="recorded"):
        check_recorded(name, {"gain_error_pct": RECORDED[name][2]})


def test_missing_figure_fails():
    with pytest.raises(FaultChanged, match="no gain_error_pct"):
        check_recorded("tcma_unit_short", {"gain_residual_pct": 0.0})


@pytest.mark.parametrize("name", sorted(RECORDED))
def test_patch_applies_to_the_generated_netlist(name, tmp_path):
    netlist = plant(name, tmp_path)
    clean = tmp_path / "clean.spice"
    design.netlist("tcma", POINT, ROOT, clean)
    changed = set(netlist.read_text().splitlines()) ^ set(clean.read_text().splitlines())
    assert FAULT_LINES[name] in changed and len(changed) <= 2


@pytest.mark.parametrize("name", sorted(RECORDED))
def test_patch_on_a_changed_netlist_fails(name, tmp_path):
    netlist = tmp_path / NETLIST
    design.netlist("tcma", POINT, ROOT, netlist)
    # the fault's unit renamed, as a regenerated schematic might
    netlist.write_text(netlist.read_text().replace("4[0] ", "4[00] "))
    with pytest.raises(FaultChanged, match="does not apply"):
        plant(name, tmp_path)


def test_limit_is_read_from_the_specification():
    assert gain_limit() == 5


def test_missing_gain_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    assert 'name   = "gain_error"\n' in text
    limits.write_text(text.replace('name   = "gain_error"\n', 'name   = "gain_error_old"\n'))
    with pytest.raises(FaultChanged, match="no single gain_error row"):
        gain_limit(limits)
