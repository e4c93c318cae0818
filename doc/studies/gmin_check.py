# ------------------------------------------------------------------------------
# gmin_check.py : leakage tables at gmin 1e-18 against 1e-19
# ------------------------------------------------------------------------------
"""Characterises the cell states of reference cores at two gmin values and
compares every table entry, against 1% of the entry or 0.1 fA.

Usage: python3 doc/studies/gmin_check.py KIT CORNER TEMP FOLDER CORE [CORE ...]
with CORE one of ref0p3u, ref3u and ref30u of tests/cases/cores/KIT.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kurrentscale import characterise, leakage, register  # noqa: E402


def main(arguments):
    if len(arguments) < 5:
        sys.exit(__doc__)
    kit, corner, temperature, folder, cores = arguments[0], arguments[1], int(arguments[2]), arguments[3], arguments[4:]
    states = set()
    for core in cores:
        base = ROOT / "tests" / "cases" / "cores" / kit / core
        states |= characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", kit).used
    worst = leakage.gmin_check(kit, states, [corner], [temperature], folder, progress=lambda line: None, workers=4,
                               register_state=register.table_state)
    for (corner, temperature, name), row in sorted(worst.items()):
        print(f"{corner} {temperature} C {name}: {row[0]:.3f} of the allowance, {row[1]}, {row[3]:.4e} A against {row[4]:.4e} A")
    largest = max(row[0] for row in worst.values())
    print(f"{kit}: {len(states)} states, {len(worst)} tables, largest {largest:.3f} of the allowance: "
          f"{'PASS' if largest <= 1 else 'FAIL'}")
    return 0 if largest <= 1 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
