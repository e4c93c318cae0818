# ------------------------------------------------------------------------------
# core_holds.py : whole-core currents against the table sum
# ------------------------------------------------------------------------------
"""Prints the second simulation of the core datasheet, section 6.1.

Run from the repository root, on two processor cores:
    taskset -c 2,3 python3 doc/studies/core_holds.py WORK [VOLTS ...]
It characterises the SKY130 0.3 uA core's states at tt and 27 C into
WORK/tables, then for vector v01 at each ground voltage (0 and 0.6 V by
default) prints each half's current from the tables and from the whole-core
deck (characterise.simulate_core), and each register output that the deck
printed after the release of its holds.
"""

import sys
from pathlib import Path

from kurrentscale import characterise, leakage, register

ROOT = Path(__file__).resolve().parents[2]


def main(work, volts_list):
    work = Path(work)
    base = ROOT / "tests" / "cases" / "cores" / "sky130" / "ref0p3u"
    read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", "sky130")
    leakage.characterise("sky130", read_core.used, ["tt"], [27], work / "tables", progress=lambda line: None,
                         workers=2, register_state=register.table_state)
    tables = leakage.Tables(work / "tables", "sky130")
    state = read_core.states[0]
    for volts in volts_list:
        summed = characterise.half_currents(read_core, state, tables, "tt", 27, volts)
        simulated = characterise.simulate_core(read_core, state, "tt", 27, volts, work / f"core_{volts:g}")
        for half in ("L", "R"):
            difference = (simulated[half] - summed[half]) / abs(summed[half]) * 100
            print(f"v01 tt 27 C grounds {volts:g} V half {half}: tables {summed[half]:.6e} A, "
                  f"whole core {simulated[half]:.6e} A, difference {difference:+.3f}%")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1], [float(value) for value in sys.argv[2:]] or [0.0, 0.6])
