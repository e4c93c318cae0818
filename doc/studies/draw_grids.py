# ------------------------------------------------------------------------------
# draw_grids.py : shared draw grids against the exact solve
# ------------------------------------------------------------------------------
"""Prints the largest change of the grounds that the shared draw grids make.

Run from the repository root:
    python3 doc/studies/draw_grids.py KIT CORE TABLES CORNER TEMP
TABLES holds the core's tables at the corner and temperature (kurrentscale
characterise). The first four vectors, both tested halves and the codes
below are solved twice, on the grids and exactly; a vector that one way
serves and the other does not is printed.
"""

import sys
from pathlib import Path

from kurrentscale import characterise, design, leakage, model, netlist

ROOT = Path(__file__).resolve().parents[2]
CODES = ("7/7", "22/18", "1/31", "31/1")
VECTORS = 4


def solved(devices, mirror, injecting, tested, exact):
    try:
        return model.Sensor(devices, mirror, injecting, tested, exact=exact).solve()[:2]
    except model.ModelError as error:
        return str(error)


def main(kit_name, core, tables_folder, corner, temperature):
    base = ROOT / "tests" / "cases" / "cores" / kit_name / core
    read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", kit_name)
    tables = leakage.Tables(tables_folder, kit_name)
    temperature = float(temperature)
    devices = model.Devices.load(kit_name, corner, temperature)
    point = design.load_point(ROOT / "designs" / kit_name / "ref3u.toml")
    worst, compared = 0.0, 0
    for code in CODES:
        mirror = model.Mirror.of(point, code)
        for state in read_core.states[:VECTORS]:
            for tested in netlist.HALVES:
                injecting = model.half_of(read_core, state, tables, corner, temperature, netlist.other_half(tested))
                own = model.half_of(read_core, state, tables, corner, temperature, tested)
                gridded, exact = (solved(devices, mirror, injecting, own, flag) for flag in (False, True))
                if isinstance(gridded, tuple) and isinstance(exact, tuple):
                    worst = max(worst, *(abs(one - two) for one, two in zip(gridded, exact)))
                    compared += 1
                elif type(gridded) is not type(exact):
                    print(f"{state.label} tested {tested} code {code}: grids {gridded}; exact {exact}")
    print(f"{kit_name} {core} {corner} {temperature:g} C: {compared} solved points, grounds on the grids within "
          f"{worst * 1e3:.4f} mV of the exact solve")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) != 5:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*arguments))
