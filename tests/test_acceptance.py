# ------------------------------------------------------------------------------
# test_acceptance.py : predicted against simulated virtual grounds
# ------------------------------------------------------------------------------
"""The model's acceptance on a fixed list of points of the reference cores.

The second simulation is ``simulate``: the whole core with its m factors
and stored values, the tcma netlist of the kit's 3 uA design point, two
off footers and direct wires for the switch box, in one ngspice operating
point a vector. A point is a vector of the first four, a tested half with
the code nearest the halves' current ratio at tt and 27 C, a corner of ss
and ff and a temperature of 0 or 85 C; the grounds must agree within
50 mV. Each core's tables hold every state that it uses in any vector, as
``kurrentscale characterise`` builds them.

Continuous integration runs the points of "kurrentscale architecture",
section 8: every point of the 0.3 and 3 uA cores listed as a miss, and for
each of those cores, corners and temperatures the agreeing point with the
largest difference in the whole acceptance of the 0.3 and 3 uA cores at
commit 5be5738 (model datasheet, section 6.3). Every listed miss records
its kind, and a point that misses another way, or by more than its
recorded difference plus 5 mV, fails the run. The whole acceptance of the six cores is the study
doc/studies/acceptance_points.py.
"""

import os
from pathlib import Path

import pytest

from kurrentscale import characterise, leakage, model, register

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
ALL_CORES = ("ref0p3u", "ref3u", "ref30u")
LABELS = ("v01", "v02", "v03", "v04")
# the cores this process may use, at most six whole-core decks of about 1 GB
WORKERS = max(1, min(6, len(os.sched_getaffinity(0))))
# a listed difference may grow by this much before the miss is a new failure, V
GROWTH = 0.005

# listed misses: (kit, core, label, tested, corner, temperature): (row, kinds, difference in mV)
MISSES = {
    ('sg13g2', 'ref0p3u', 'v02', 'L', 'ss', 0.0): ('model_acceptance_sg13g2', ('difference',), 74.7),
    ('sg13g2', 'ref0p3u', 'v03', 'L', 'ss', 0.0): ('model_acceptance_sg13g2', ('difference',), 65.2),
    ('sg13g2', 'ref0p3u', 'v04', 'L', 'ss', 0.0): ('model_acceptance_sg13g2', ('difference',), 74.4),
    ('sg13g2', 'ref3u', 'v02', 'R', 'ss', 0.0): ('model_acceptance_sg13g2', ('difference',), 51.8),
}

# agreeing points, the largest difference of each core, corner and temperature, mV
PASSING = {
    ('sg13g2', 'ref0p3u', 'v02', 'L', 'ff', 0.0): 45.3,
    ('sg13g2', 'ref0p3u', 'v01', 'R', 'ff', 85.0): 48.7,
    ('sg13g2', 'ref0p3u', 'v01', 'L', 'ss', 0.0): 49.9,
    ('sg13g2', 'ref0p3u', 'v01', 'L', 'ss', 85.0): 47.9,
    ('sg13g2', 'ref3u', 'v02', 'R', 'ff', 0.0): 29.6,
    ('sg13g2', 'ref3u', 'v02', 'R', 'ff', 85.0): 22.0,
    ('sg13g2', 'ref3u', 'v04', 'L', 'ss', 0.0): 49.0,
    ('sg13g2', 'ref3u', 'v02', 'R', 'ss', 85.0): 27.5,
    ('sky130', 'ref0p3u', 'v03', 'R', 'ff', 0.0): 7.4,
    ('sky130', 'ref0p3u', 'v04', 'L', 'ff', 85.0): 17.7,
    ('sky130', 'ref0p3u', 'v03', 'R', 'ss', 0.0): 6.2,
    ('sky130', 'ref0p3u', 'v04', 'R', 'ss', 85.0): 20.3,
    ('sky130', 'ref3u', 'v04', 'L', 'ff', 0.0): 3.3,
    ('sky130', 'ref3u', 'v03', 'L', 'ff', 85.0): 26.3,
    ('sky130', 'ref3u', 'v01', 'L', 'ss', 0.0): 5.2,
    ('sky130', 'ref3u', 'v01', 'L', 'ss', 85.0): 7.6,
}

CI_POINTS = sorted(set(MISSES) | set(PASSING))


class MissChanged(RuntimeError):
    """A listed miss that now misses another way, or by more, which no listed row covers."""


def read(kit, core):
    base = ROOT / "tests" / "cases" / "cores" / kit / core
    return characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", kit)


def build_tables(read_core, folder, points):
    """The tables of every state that the core uses, at tt and 27 C and at
    the corners and temperatures of the points."""
    states = sorted(read_core.used)
    kit = read_core.kit
    leakage.characterise(kit, states, ["tt"], [27], folder, progress=lambda line: None, workers=WORKERS,
                         register_state=register.table_state)
    for corner in sorted({point[2] for point in points}):
        temperatures = sorted({point[3] for point in points if point[2] == corner})
        leakage.characterise(kit, states, [corner], temperatures, folder, progress=lambda line: None,
                             workers=WORKERS, register_state=register.table_state)
    return leakage.Tables(folder, kit)


def compare(kit, core, folder, chosen=None):
    """{(kit, core, label, tested, corner, temperature): Comparison} of one
    core, at every point or at the chosen (label, tested, corner,
    temperature) points."""
    if core not in ALL_CORES:
        raise ValueError(f"no reference core {core!r}: choose from {', '.join(ALL_CORES)}")
    read_core = read(kit, core)
    points = chosen or [(label, tested, corner, float(temperature)) for label in LABELS for tested in ("L", "R")
                        for corner in model.CORNERS for temperature in model.TEMPERATURES]
    tables = build_tables(read_core, folder / "tables", points)
    found = {}
    for comparison in model.accept(read_core, tables, ROOT / "designs" / kit / "ref3u.toml", list(LABELS),
                                   folder / "runs", workers=WORKERS, chosen=chosen):
        key = (kit, core, comparison.label, comparison.tested, comparison.corner, comparison.temperature)
        found[key] = comparison
    return found


def check_listed(comparison, listed, line):
    """Raises MissChanged unless the comparison misses as listed: the same
    kinds and, for a difference, no more than its figure plus GROWTH."""
    _, kinds, figure = listed
    found = comparison.kinds()
    if found != kinds:
        raise MissChanged(f"listed as {kinds}, now {found}: {line}")
    if figure is not None and comparison.difference > figure * 1e-3 + GROWTH:
        raise MissChanged(f"listed at {figure} mV, now {comparison.difference * 1e3:.1f} mV: {line}")


@pytest.fixture(scope="module")
def comparisons(tmp_path_factory):
    """Comparisons of each core's CI points, run when its first point is asked for."""
    done = {}

    def of(kit, core):
        if (kit, core) not in done:
            chosen = [key[2:] for key in CI_POINTS if key[:2] == (kit, core)]
            done[(kit, core)] = compare(kit, core, tmp_path_factory.mktemp(f"{kit}_{core}"), chosen)
        return done[(kit, core)]

    return of


def points():
    for key in CI_POINTS:
        marks = [pytest.mark.miss(MISSES[key][0])] if key in MISSES else []
        yield pytest.param(key, marks=marks, id="-".join(map(str, key)))


@pytest.mark.parametrize("key", list(points()))
def test_grounds_agree_within_50_mv(comparisons, key):
    comparison = comparisons(*key[:2])[key]
    line = comparison.line(*key[:2])
    if key in MISSES:
        check_listed(comparison, MISSES[key], line)
    assert comparison.agrees, line


def pending_rows():
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            name, _, reason = line.strip().partition(" ")
            rows[name] = reason.strip()
    return rows


def test_every_listed_point_runs_in_ci():
    rows = pending_rows()
    assert set(MISSES) <= set(CI_POINTS)
    used = {row for row, _, _ in MISSES.values()}
    assert all(f"misses:{row}" in rows for row in used)
    acceptance_rows = {name for name in rows if name.startswith("misses:model_acceptance_")}
    assert acceptance_rows == {f"misses:{row}" for row in used}


def test_one_agreeing_point_each_core_corner_and_temperature():
    groups = {(kit, core, corner, float(temperature)) for kit in KITS for core in ("ref0p3u", "ref3u")
              for corner in model.CORNERS for temperature in model.TEMPERATURES}
    assert sorted((key[0], key[1], key[4], key[5]) for key in PASSING) == sorted(groups)
    assert not set(PASSING) & set(MISSES)


def made_up(predicted_reason=None, simulated_reason=None, grounds=(0.30, 0.31), simulated=(0.30, 0.31)):
    predicted = model.Prediction("v01", {} if predicted_reason else dict(zip("LR", grounds)), predicted_reason)
    found = model.Prediction("v01", {} if simulated_reason else dict(zip("LR", simulated)), simulated_reason)
    return model.Comparison("v01", "L", "7/7", "ss", 0.0, predicted, found)


REACH = "X would lie above 0.712 V, the top of the tables that it reaches"
LOST = "gate_20 lost its stored value: Q at 1.320 V, expected 0"


@pytest.mark.parametrize("comparison, listed", [
    (made_up(REACH), ("row", ("reach",), None)),
    (made_up(simulated_reason=LOST), ("row", ("lost gate_20",), None)),
    (made_up(REACH, LOST), ("row", ("reach", "lost gate_20"), None)),
    (made_up(simulated=(0.3649, 0.31)), ("row", ("difference",), 60.0)),
    (made_up(simulated=(0.360, 0.31)), ("row", ("difference",), 60.0)),
])
def test_a_miss_as_listed_passes_the_kind_check(comparison, listed):
    check_listed(comparison, listed, "")
    assert not comparison.agrees


@pytest.mark.parametrize("comparison, listed", [
    # another kind, or the same kinds in part
    (made_up(simulated_reason=LOST), ("row", ("reach",), None)),
    (made_up(REACH), ("row", ("lost gate_20",), None)),
    (made_up(simulated_reason=LOST.replace("gate_20", "gate_21")), ("row", ("lost gate_20",), None)),
    (made_up(REACH), ("row", ("reach", "lost gate_20"), None)),
    (made_up("the tested half cannot drive the bias units"), ("row", ("reach",), None)),
    # now agrees
    (made_up(), ("row", ("difference",), 60.0)),
    # 5.1 mV past the listed figure
    (made_up(simulated=(0.3651, 0.31)), ("row", ("difference",), 60.0)),
])
def test_a_miss_of_another_kind_or_larger_fails(comparison, listed):
    with pytest.raises(MissChanged):
        check_listed(comparison, listed, "")


def test_an_unknown_ngspice_reason_fails():
    with pytest.raises(model.ModelError, match="unknown reason"):
        made_up(simulated_reason="ngspice stopped").kinds()
