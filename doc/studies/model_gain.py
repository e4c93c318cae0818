# ------------------------------------------------------------------------------
# model_gain.py : the model's mirror gain against the gain bench
# ------------------------------------------------------------------------------
"""Prints the model's gain error beside the gain bench's at chosen codes.

Run from the repository root:
    python3 doc/studies/model_gain.py KIT CORNER TEMP IIN CODE[,CODE...] WORK
The bench is the composed gain bench on the kit's schematic tcma netlist
of its 3 uA design point, at the corner's supply in the specification's
limits file; WORK takes its netlist and run folder. Each code is I/B, the
injection and bias unit counts.
"""

import sys
from pathlib import Path

from kurrentscale import design, leakage, mirror_gain, model, spice

ROOT = Path(__file__).resolve().parents[2]


def main(kit_name, corner, temperature, current, codes, work):
    point = ROOT / "designs" / kit_name / "ref3u.toml"
    work = Path(work)
    netlist = work / "tcma.spice"
    design.netlist("tcma", point, ROOT, netlist)
    vdd = leakage.supply(kit_name, corner)
    iin = float(current)
    figures, table = spice.run_gain_bench("gain", netlist, point, corner, vdd, temperature, iin, work / "gain", ROOT)
    print(f"{kit_name} {corner} {vdd:g} V {temperature} C {iin:g} A: bench worst "
          f"{figures['gain_error_pct']:.3f}% over all codes")
    for code in codes.split(","):
        injection, bias = model.parse_code(code)
        found = mirror_gain.solve(point, kit_name, corner, float(temperature), iin, code)
        print(f"code {code}: bench {table[(injection, bias)]:.3f}%, model {found.error:.3f}% "
              f"(signed {found.signed_error:+.3f}%; X {found.x:.4f} V, Y {found.y:.4f} V, "
              f"off bias switches {found.leaked / found.output:.2%} of the output)")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) != 6:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*arguments))
