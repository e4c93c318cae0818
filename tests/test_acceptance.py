# ------------------------------------------------------------------------------
# test_acceptance.py : predicted against simulated virtual grounds
# ------------------------------------------------------------------------------
"""The model's acceptance on the 0.3 uA reference core of each kit.

The second simulation is ``simulate``: the whole core with its m factors
and stored values, the tcma netlist of the kit's 3 uA design point, two
off footers and direct wires for the switch box, in one ngspice operating
point a vector. The first four vectors, both tested halves, the code
nearest the halves' current ratio at tt and 27 C, at ss and ff and at 0 and
85 C; the grounds must agree within 50 mV. The 3 uA cores run here with
``ACCEPTANCE_CORES=ref0p3u,ref3u``, and the 3 and 30 uA cores run in the
study doc/studies/acceptance.py; continuous integration leaves them out
for the run-time budget (model datasheet, section 6).
"""

import os
from pathlib import Path

import pytest

from kurrentscale import characterise, leakage, model

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
# cores the test runs; the 3 uA points of MISSES stand for that run
CORES = tuple(os.environ.get("ACCEPTANCE_CORES", "ref0p3u").split(","))
LABELS = ("v01", "v02", "v03", "v04")
# the cores this process may use, at most six whole-core decks of about 1 GB
WORKERS = max(1, min(6, len(os.sched_getaffinity(0))))
# listed misses: (kit, core, label, tested, corner, temperature)
MISSES = {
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
    ('sky130', 'ref0p3u', 'v01', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref0p3u', 'v04', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref3u', 'v01', 'L', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref3u', 'v02', 'L', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref3u', 'v02', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref3u', 'v03', 'L', 'ss', 0.0): "model_acceptance_sky130",
    ('sky130', 'ref3u', 'v04', 'L', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'ref3u', 'v04', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sg13g2', 'ref3u', 'v01', 'L', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v01', 'L', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v01', 'R', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v01', 'R', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v02', 'L', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v02', 'R', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'ref3u', 'v04', 'L', 'ss', 0.0): "model_acceptance_sg13g2",
}


def compare(kit, core, folder):
    """{(kit, core, label, tested, corner, temperature): Comparison} of one core."""
    base = ROOT / "tests" / "cases" / "cores" / kit / core
    read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", kit)
    states = {characterise.state_of(instance_state) for state in read_core.states if state.label in LABELS
              for instance_state in state.instances.values()}
    tables = folder / "tables"
    leakage.characterise(kit, sorted(states), ["tt"], [27], tables, progress=lambda line: None, workers=WORKERS)
    leakage.characterise(kit, sorted(states), list(model.CORNERS), list(model.TEMPERATURES), tables,
                         progress=lambda line: None, workers=WORKERS)
    found = {}
    for comparison in model.accept(read_core, leakage.Tables(tables, kit), ROOT / "designs" / kit / "ref3u.toml",
                                   list(LABELS), folder / "runs", workers=WORKERS):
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
