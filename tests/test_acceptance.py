# ------------------------------------------------------------------------------
# test_acceptance.py : predicted against simulated virtual grounds
# ------------------------------------------------------------------------------
"""The model's acceptance on the 0.3 uA reference core of each kit.

The second simulation is ``simulate``: the whole core with its m factors
and stored values, the tcma netlist of the kit's 3 uA design point, two
off footers and direct wires for the switch box, in one ngspice operating
point a vector. The first four vectors, both tested halves, the code
nearest the halves' current ratio at tt and 27 C, at ss and ff and at 0 and
85 C; the grounds must agree within 50 mV. The 3 and 30 uA cores run in
the study doc/studies/acceptance.py (model datasheet, section 6).
"""

import os
from pathlib import Path

import pytest

from kurrentscale import characterise, leakage, model

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
LABELS = ("v01", "v02", "v03", "v04")
WORKERS = max(1, min(4, os.cpu_count() or 1))
# listed misses: (kit, label, tested, corner, temperature)
MISSES = {
    ('sg13g2', 'v02', 'L', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v02', 'L', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v02', 'L', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v02', 'L', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v02', 'R', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v02', 'R', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v02', 'R', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v03', 'L', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v03', 'L', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v03', 'L', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v03', 'L', 'ss', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v03', 'R', 'ff', 85.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v03', 'R', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v04', 'L', 'ss', 0.0): "model_acceptance_sg13g2",
    ('sg13g2', 'v04', 'R', 'ff', 0.0): "model_acceptance_sg13g2",
    ('sky130', 'v01', 'R', 'ff', 85.0): "model_acceptance_sky130",
    ('sky130', 'v04', 'R', 'ff', 85.0): "model_acceptance_sky130",
}


@pytest.fixture(scope="module")
def comparisons(tmp_path_factory):
    found = {}
    for kit in KITS:
        base = ROOT / "tests" / "cases" / "cores" / kit / "ref0p3u"
        read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", kit)
        states = {characterise.state_of(instance_state) for state in read_core.states if state.label in LABELS
                  for instance_state in state.instances.values()}
        folder = tmp_path_factory.mktemp(f"{kit}_tables")
        leakage.characterise(kit, sorted(states), ["tt"], [27], folder, progress=lambda line: None, workers=WORKERS)
        leakage.characterise(kit, sorted(states), list(model.CORNERS), list(model.TEMPERATURES), folder,
                             progress=lambda line: None, workers=WORKERS)
        for comparison in model.accept(read_core, leakage.Tables(folder, kit), ROOT / "designs" / kit / "ref3u.toml",
                                       list(LABELS), tmp_path_factory.mktemp(f"{kit}_runs"), workers=WORKERS):
            found[(kit, comparison.label, comparison.tested, comparison.corner, comparison.temperature)] = comparison
    return found


def points():
    for kit in KITS:
        for label in LABELS:
            for tested in ("L", "R"):
                for corner in model.CORNERS:
                    for temperature in model.TEMPERATURES:
                        key = (kit, label, tested, corner, float(temperature))
                        marks = [pytest.mark.miss(MISSES[key])] if key in MISSES else []
                        yield pytest.param(key, marks=marks, id="-".join(map(str, key)))


@pytest.mark.parametrize("key", list(points()))
def test_grounds_agree_within_50_mv(comparisons, key):
    comparison = comparisons[key]
    assert comparison.agrees, comparison.line(key[0], "ref0p3u")
