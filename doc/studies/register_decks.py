# ------------------------------------------------------------------------------
# register_decks.py : decks and time of register states
# ------------------------------------------------------------------------------
"""Decks, ngspice runs and wall time of every register state that a core uses.

Run from the repository root:
    python3 doc/studies/register_decks.py KIT CORE [CORNER TEMPERATURE]
Each state runs alone, one after another, on one thread; the script prints
per state its hold result, its table's top and the runs and seconds it
took, and per cell the totals.
"""

import sys
import tempfile
import time
from pathlib import Path

from kurrentscale import characterise, leakage, register

CORES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "cores"


def main(kit_name, core, corner="tt", temperature=27):
    base = CORES / kit_name / core
    read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", kit_name)
    states = sorted(state for state in read_core.used if leakage.cell(kit_name, state[0]).stored)
    runs = []
    original = leakage.run_deck

    def counted(*arguments, **keywords):
        runs.append(arguments[1])
        return original(*arguments, **keywords)

    register.leakage.run_deck = counted
    totals = {}
    with tempfile.TemporaryDirectory() as scratch:
        for index, state in enumerate(states):
            before, start = len(runs), time.monotonic()
            ground, _, retention = register.table_state(kit_name, corner, temperature, state,
                                                        Path(scratch) / f"state{index}")
            seconds = time.monotonic() - start
            columns = leakage.key(state[1], state[2])
            shape = "x".join(str(size) for size in ground.shape)
            print(f"{state[0]} {columns[0]} / {columns[1]}: held {retention.held:.3f} V, lost "
                  f"{'none' if retention.lost is None else f'{retention.lost:.3f} V'}, grid {shape}, "
                  f"{len(runs) - before} runs, {seconds:.1f} s")
            count, decks, total = totals.get(state[0], (0, 0, 0.0))
            totals[state[0]] = (count + 1, decks + len(runs) - before, total + seconds)
    for name, (count, decks, total) in sorted(totals.items()):
        print(f"{kit_name} {core} {corner} {temperature} C {name}: {count} states, {decks} ngspice runs, "
              f"{total:.1f} s")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) not in (2, 4):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*arguments[:2], *(arguments[2:3] or []), *([float(arguments[3])] if len(arguments) == 4 else [])))
