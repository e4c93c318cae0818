# ------------------------------------------------------------------------------
# predict_time.py : time of the model's prediction a vector
# ------------------------------------------------------------------------------
"""Times the model's prediction of every vector of a core at given codes.

Run from the repository root, on one processor core:
    taskset -c 7 python3 doc/studies/predict_time.py KIT CORE TABLES CORNER TEMP CODE[,CODE...]
TABLES holds the core's tables at the corner and temperature (kurrentscale
characterise). The tables are read first and timed apart; then each code
predicts every vector with each half tested, and the line gives the time
of that call over the number of vectors. The first code pays for the
shared draw grids of the mirror (kurrentscale/model.py, class Draws); the
same code again shows the time once they are filled.
"""

import sys
import time
from pathlib import Path

from kurrentscale import characterise, leakage, model

ROOT = Path(__file__).resolve().parents[2]


def main(kit_name, core, tables_folder, corner, temperature, codes):
    base = ROOT / "tests" / "cases" / "cores" / kit_name / core
    point = ROOT / "designs" / kit_name / "ref3u.toml"
    read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", kit_name)
    tables = leakage.Tables(tables_folder, kit_name)
    temperature = float(temperature)
    start = time.perf_counter()
    for state in read_core.states:
        for half in ("L", "R"):
            model.half_of(read_core, state, tables, corner, temperature, half)
    print(f"{kit_name} {core} {corner} {temperature:g} C: {len(read_core.states)} vectors, tables read and "
          f"both halves of every vector built in {time.perf_counter() - start:.2f} s")
    worst = 0.0
    for code in codes.split(",") + codes.split(",")[:1]:
        for tested in ("L", "R"):
            start = time.perf_counter()
            found = model.predict(read_core, tables, point, code, tested, corner, temperature)
            each = (time.perf_counter() - start) / len(found)
            worst = max(worst, each)
            served = sum(not prediction.reason for prediction in found)
            print(f"code {code} tested {tested}: {each:.3f} s a vector, {served} of {len(found)} served")
    print(f"slowest {worst:.3f} s a vector")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) != 6:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*arguments))
