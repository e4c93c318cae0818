# ------------------------------------------------------------------------------
# gain_compare.py : composed gain bench against the full sweep
# ------------------------------------------------------------------------------
"""Runs the composed gain bench and the full-sweep bench on one netlist and point.

Usage: python3 doc/studies/gain_compare.py NETLIST CORNER VDD TEMP IIN [FOLDER] [--point DESIGN.toml]
NETLIST is a tcma netlist: build/sky130/spice/tcma.spice (make netlists
KIT=sky130) or the extracted build/signoff/bics_sky130/netlists/tcma.spice
that signoff run leaves. The design point, the SKY130 one unless --point
names another, gives the kit and VREF. Prints both benches' figures, the
largest difference over the 961 codes and the code where it falls.
"""

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kurrentscale import spice  # noqa: E402

POINT = ROOT / "designs" / "sky130" / "ref3u.toml"


def main(arguments):
    point = POINT
    if "--point" in arguments:
        index = arguments.index("--point")
        if index + 1 >= len(arguments):
            sys.exit(__doc__)
        point = Path(arguments[index + 1])
        arguments = arguments[:index] + arguments[index + 2:]
    if len(arguments) not in (5, 6):
        sys.exit(__doc__)
    netlist, corner, vdd, temperature, iin = arguments[:5]
    if not Path(netlist).exists():
        sys.exit(f"gain_compare: {netlist} is missing")
    folder = Path(arguments[5]) if len(arguments) == 6 else Path(tempfile.mkdtemp(prefix="gain_compare_"))
    tables = {}
    for bench in ("gain", "gain_sweep"):
        figures, tables[bench] = spice.run_gain_bench(bench, netlist, point, corner, float(vdd), temperature, iin,
                                                      folder / bench, ROOT)
        print(bench, " ".join(f"{name}={value:g}" for name, value in figures.items()))
    difference, (injection, bias) = spice.largest_difference(tables["gain"], tables["gain_sweep"])
    print(f"largest difference {difference:.6f} points at {injection} injection units, {bias} bias units")


if __name__ == "__main__":
    main(sys.argv[1:])
