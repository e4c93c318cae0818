# ------------------------------------------------------------------------------
# acceptance_points.py : every acceptance point, one line each
# ------------------------------------------------------------------------------
"""Runs the acceptance test's comparison of one kit's reference cores and
prints one line a point, with the time of each core.

Run from the repository root:
    python3 doc/studies/acceptance_points.py WORK KIT [CORE ...]
It calls ``compare`` of tests/test_acceptance.py at every point of each
named core (all three reference cores when none is named), building each
core's tables in WORK. A line starts with OK or MISS and the point's key;
the rest is the Comparison's own line, which names the solve that gave the
prediction. Continuous integration runs only the test's fixed list of
points.
"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import tests.test_acceptance as acceptance  # noqa: E402


def main(work, kit, cores):
    out = Path(work)
    out.mkdir(parents=True, exist_ok=True)
    for core in cores or acceptance.ALL_CORES:
        start = time.time()
        found = acceptance.compare(kit, core, out / f"{kit}_{core}")
        print(f"TIME {kit} {core} {time.time() - start:.0f} s", flush=True)
        for key, comparison in sorted(found.items()):
            print(("MISS " if not comparison.agrees else "OK   ") + repr(key) + " | " + comparison.line(kit, core),
                  flush=True)
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3 or sys.argv[2] not in acceptance.KITS or not set(sys.argv[3:]) <= set(acceptance.ALL_CORES):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
