# ------------------------------------------------------------------------------
# register_region.py : register regions against holds of the register alone
# ------------------------------------------------------------------------------
"""Builds the table of register states whose inputs come from the other
half and checks pairs of grounds inside and outside each state's region
with a 1 ms hold of the register alone ("kurrentscale architecture",
section 3.2; "Design review of the architecture", M1 and V2).

Run from the repository root:
    python3 doc/studies/register_region.py WORK [KIT ...]
Each case is a state at tt and 27 C and a list of pairs (own ground,
other half's ground), each with the outcome the region gives it. For each
pair the script prints whether the region holds it, whether the register
alone written through its pins and held 1 ms at the pair keeps its value
(register.row_holds, a transient that shares no step with the DC tables),
and whether the two agree. The rectangle column gives whether the tables
of commit ae4f90b, which ended every row at the lowest row's end, held the
pair: their other axis ended at 0.75 V for the SKY130 states with D from
the other half and at 0.582 V for the SG13G2 states.
"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from kurrentscale import leakage, register, tables  # noqa: E402

# (kit, name, state, rectangle's other-axis end in V, [(own, other)])
CASES = [
    ("sky130", "clock from the other half, V2",
     ("sky130_fd_sc_hd__dfxtp_1", (("CLK", 0), ("D", 0), ("IQ", 1)), (("CLK", "other"), ("D", "own"))),
     None, [(0.25, 0.7), (0.25, 1.1)]),
    ("sky130", "data from the other half, M1",
     ("sky130_fd_sc_hd__dfxtp_1", (("CLK", 0), ("D", 0), ("IQ", 1)), (("CLK", "own"), ("D", "other"))),
     0.75, [(1.0, 1.0), (1.0, 1.2)]),
    ("sg13g2", "clock and data from the other half",
     ("sg13g2_dfrbpq_1", (("CLK", 0), ("D", 0), ("IQ", 1), ("RESET_B", 1)), (("CLK", "other"), ("D", "other"))),
     0.582, [(0.8, 0.8)]),
    ("sg13g2", "clock from the other half, data high",
     ("sg13g2_dfrbpq_1", (("CLK", 0), ("D", 1), ("IQ", 0), ("RESET_B", 1)), (("CLK", "other"),)),
     0.582, [(0.2, 0.3), (0.2, 0.9)]),
]


def region_of(kit, state, folder):
    """The StateTable of one register state at tt and 27 C."""
    ground, body, retention = register.table_state(kit, "tt", 27, state, folder)
    table = tables.CellTable(kit, "tt", leakage.supply(kit, "tt"), 27.0, state[0], leakage.GMIN, {}, None)
    made = tables.StateTable(table, state[1], state[2], ground, body)
    table.states[state[1:]] = made
    table.retention[state[1:]] = retention
    return made


def check(kit, name, state, rectangle, pairs, folder):
    """[(own, other, in the region, in the rectangle, held 1 ms)] of one case."""
    folder = Path(folder)
    made = region_of(kit, state, folder / "table")
    vdd = leakage.supply(kit, "tt")
    held = register.row_holds(kit, "tt", vdd, 27, state, [(own, [other]) for own, other in pairs], folder / "holds")
    found = []
    for (own, other), last in zip(pairs, held):
        inside = bool(made.inside(own, other))
        boxed = None if rectangle is None else bool(other <= rectangle + leakage.SLACK and own <= made.top)
        found.append((own, other, inside, boxed, last == 0))
    return made, found


def main(work, kits):
    failed = 0
    for index, (kit, name, state, rectangle, pairs) in enumerate(CASES):
        if kits and kit not in kits:
            continue
        start = time.time()
        made, found = check(kit, name, state, rectangle, pairs, Path(work) / f"case{index}")
        own_grid, _ = made.axes()
        print(f"{kit} tt 27 C {state[0]} {' '.join(tables.key(*state[1:]))}: {name}, "
              f"{time.time() - start:.0f} s")
        print("  row ends, own V: other V  " + " ".join(
            f"{own:.3f}:{end:.3f}" for own, end in zip(own_grid, made.row_ends)))
        for own, other, inside, boxed, kept in found:
            agree = inside == kept
            failed += not agree
            box = "-" if boxed is None else ("in" if boxed else "out")
            print(f"  own {own:.3f} V other {other:.3f} V: region {'in' if inside else 'out'}, rectangle {box}, "
                  f"1 ms hold {'kept' if kept else 'lost'}; {'agree' if agree else 'DISAGREE'}")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 2 or not set(sys.argv[2:]) <= {"sky130", "sg13g2"}:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2:]))
