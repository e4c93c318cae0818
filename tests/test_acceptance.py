# ------------------------------------------------------------------------------
# test_acceptance.py : predicted against simulated virtual grounds
# ------------------------------------------------------------------------------
"""The model's acceptance on the reference cores of each kit.

The second simulation is ``simulate``: the whole core with its m factors
and stored values, the tcma netlist of the kit's 3 uA design point, two
off footers and direct wires for the switch box, in one ngspice operating
point a vector. The first four vectors, both tested halves, the code
nearest the halves' current ratio at tt and 27 C, at ss and ff and at 0 and
85 C; the grounds must agree within 50 mV. Each core's tables hold every
state that it uses in any vector, as ``kurrentscale characterise`` builds
them; a cell's deck holds all its states, and with the states of the four
vectors alone the SKY130 30 uA core's sky130_fd_sc_hd__o21bai_1 found no
top at ss and 0 C. Continuous integration runs the 0.3 and 3 uA cores;
``ACCEPTANCE_CORES=ref0p3u,ref3u,ref30u`` adds the 30 uA cores, which take
longer than the run-time budget allows (budget datasheet, section 5.1).
"""

import os
from pathlib import Path

import pytest

from kurrentscale import characterise, leakage, model

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
ALL_CORES = ("ref0p3u", "ref3u", "ref30u")
# the 30 uA cores on request only, for the run-time budget
CORES = tuple(os.environ.get("ACCEPTANCE_CORES", "ref0p3u,ref3u").split(","))
LABELS = ("v01", "v02", "v03", "v04")
# the cores this process may use, at most six whole-core decks of about 1 GB
WORKERS = max(1, min(6, len(os.sched_getaffinity(0))))
# listed misses: (kit, core, label, tested, corner, temperature)
MISSES = {
    ('sky130', 'ref0p3u', 'v01', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref0p3u', 'v04', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref3u', 'v01', 'L', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref3u', 'v02', 'L', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref3u', 'v02', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref3u', 'v03', 'L', 'ss', 0.0): "model_acceptance_sky130",
    ('sky130', 'ref3u', 'v04', 'L', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref3u', 'v04', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v01', 'L', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v01', 'L', 'ss', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v01', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v01', 'R', 'ss', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v02', 'L', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v02', 'L', 'ss', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v02', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v02', 'R', 'ss', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v03', 'L', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v03', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v04', 'L', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v04', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v04', 'R', 'ss', 0.0): "model_acceptance_sky130",
    ('sky130', 'ref30u', 'v04', 'R', 'ss', 85.0): "model_acceptance_sky130",
    ('sg13g2', 'ref0p3u', 'v02', 'L', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v02', 'L', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v02', 'L', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v02', 'L', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v02', 'R', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v02', 'R', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v02', 'R', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v03', 'L', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v03', 'L', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v03', 'L', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v03', 'L', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v03', 'R', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v03', 'R', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v04', 'L', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref0p3u', 'v04', 'R', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v01', 'L', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v01', 'L', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v01', 'R', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v01', 'R', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v02', 'L', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v02', 'R', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v04', 'L', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v01', 'L', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v01', 'L', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v01', 'L', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v01', 'L', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v01', 'R', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v01', 'R', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v01', 'R', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v01', 'R', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v03', 'L', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v03', 'L', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v03', 'L', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v03', 'L', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v03', 'R', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v03', 'R', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v03', 'R', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v04', 'L', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v04', 'L', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v04', 'L', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v04', 'L', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v04', 'R', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v04', 'R', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v04', 'R', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref30u', 'v04', 'R', 'ss', 85.0): "model_acceptance_sg13g2",
}


def read(kit, core):
    base = ROOT / "tests" / "cases" / "cores" / kit / core
    return characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", kit)


def build_tables(read_core, folder):
    """The tables of every state that the core uses, at tt and 27 C and at
    the acceptance's corners and temperatures."""
    states = sorted(read_core.used)
    kit = read_core.kit
    leakage.characterise(kit, states, ["tt"], [27], folder, progress=lambda line: None, workers=WORKERS)
    leakage.characterise(kit, states, list(model.CORNERS), list(model.TEMPERATURES), folder,
                         progress=lambda line: None, workers=WORKERS)
    return leakage.Tables(folder, kit)


def compare(kit, core, folder):
    """{(kit, core, label, tested, corner, temperature): Comparison} of one core."""
    if core not in ALL_CORES:
        raise ValueError(f"no reference core {core!r}: choose from {', '.join(ALL_CORES)}")
    read_core = read(kit, core)
    tables = build_tables(read_core, folder / "tables")
    found = {}
    for comparison in model.accept(read_core, tables, ROOT / "designs" / kit / "ref3u.toml", list(LABELS),
                                   folder / "runs", workers=WORKERS):
        key = (kit, core, comparison.label, comparison.tested, comparison.corner, comparison.temperature)
        found[key] = comparison
    return found


@pytest.fixture(scope="module")
def comparisons(tmp_path_factory):
    """Comparisons of each core, run when its first point is asked for."""
    done = {}

    def of(kit, core):
        if (kit, core) not in done:
            done[(kit, core)] = compare(kit, core, tmp_path_factory.mktemp(f"{kit}_{core}"))
        return done[(kit, core)]

    return of


def points():
    for kit in KITS:
        for core in CORES:
            for label in LABELS:
                for tested in ("L", "R"):
                    for corner in model.CORNERS:
                        for temperature in model.TEMPERATURES:
                            key = (kit, core, label, tested, corner, float(temperature))
                            marks = [pytest.mark.miss(MISSES[key])] if key in MISSES else []
                            yield pytest.param(key, marks=marks, id="-".join(map(str, key)))


@pytest.mark.parametrize("key", list(points()))
def test_grounds_agree_within_50_mv(comparisons, key):
    comparison = comparisons(*key[:2])[key]
    assert comparison.agrees, comparison.line(*key[:2])
