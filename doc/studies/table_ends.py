# ------------------------------------------------------------------------------
# table_ends.py : table states that end below a voltage
# ------------------------------------------------------------------------------
"""Lists the cell states of a core whose tables end below a voltage.

Run from the repository root:
    python3 doc/studies/table_ends.py KIT CORE TABLES VOLTS
For every cell and axis (own or other half's ground) the script prints how
many corner and temperature points end below VOLTS and the three lowest
ends, from the tables that ``kurrentscale characterise`` wrote to TABLES.
"""

import sys

from kurrentscale import characterise, leakage


def main(kit_name, core, folder, volts):
    base = f"tests/cases/cores/{kit_name}/{core}"
    read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", kit_name)
    tables = leakage.Tables(folder, kit_name)
    found = {}
    for corner in characterise.corners_of(kit_name):
        for temperature in characterise.TEMPERATURES:
            for state in sorted(read_core.used):
                table = tables.state(corner, temperature, state)
                for axis, top in (("own", table.top), ("other", table.other_top)):
                    if top is not None and top < volts:
                        found.setdefault((state[0], axis), []).append((round(top, 3), corner, temperature))
    for (cell, axis), ends in sorted(found.items()):
        lowest = ", ".join(f"{top:.3f} V ({corner}, {temperature} C)" for top, corner, temperature in sorted(ends)[:3])
        print(f"{cell} {axis} axis: {len(ends)} state tables, lowest {lowest}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:4], float(sys.argv[4])))
