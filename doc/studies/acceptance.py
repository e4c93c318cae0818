# ------------------------------------------------------------------------------
# acceptance.py : predicted against simulated virtual grounds
# ------------------------------------------------------------------------------
"""Runs the model's acceptance on reference cores and prints one line a point.

Run from the repository root:
    python3 doc/studies/acceptance.py KIT CORE TABLES WORK [WORKERS]
TABLES holds the core's tables at ss and ff, 0 and 85 C, and tt, 27 C
(kurrentscale characterise); WORK takes the ngspice run folders. The
vectors are the first four of the core's vector file, each tested half
takes the code nearest the halves' current ratio at tt, 27 C and 0 V, and
the design point is the kit's 3 uA reference instance.
"""

import sys
import time
from pathlib import Path

from kurrentscale import characterise, leakage, model

ROOT = Path(__file__).resolve().parents[2]
VECTORS = 4


def main(kit_name, core, tables, work, workers=1):
    base = ROOT / "tests" / "cases" / "cores" / kit_name / core
    read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", kit_name)
    labels = [state.label for state in read_core.states[:VECTORS]]
    start = time.monotonic()
    found = model.accept(read_core, leakage.Tables(tables, kit_name), ROOT / "designs" / kit_name / "ref3u.toml",
                         labels, work, workers=workers)
    for comparison in found:
        print(comparison.line(kit_name, core))
    differences = [comparison.difference for comparison in found if comparison.difference is not None]
    misses = sum(not comparison.agrees for comparison in found)
    worst = f"{max(differences) * 1e3:.1f} mV" if differences else "none"
    print(f"{kit_name} {core}: {len(found)} points, {misses} misses, worst difference {worst}, "
          f"{time.monotonic() - start:.0f} s on {workers} workers")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) not in (4, 5):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*arguments[:4], int(arguments[4]) if len(arguments) == 5 else 1))
