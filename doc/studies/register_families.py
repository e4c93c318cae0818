# ------------------------------------------------------------------------------
# register_families.py : register tables of each kit's flip-flop families
# ------------------------------------------------------------------------------
"""Characterises states of every ordinary flip-flop and latch family of a kit.

Run from the repository root:
    python3 doc/studies/register_families.py KIT FOLDER [WORKERS]
For each cell in the list below the script takes its states with every
input low on its own ground whose stored value the inputs do not force
otherwise, up to eight spread over the list, runs them at tt and 27 C, and
prints per cell the states, the lowest table top and the lowest last level
held, or the reason the tool refuses the cell.
"""

import sys
import time
from pathlib import Path

from kurrentscale import leakage, netlist, register

CELLS = {
    "sky130": ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxbp_1", "sky130_fd_sc_hd__dfrtp_1",
               "sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__dfrbp_1", "sky130_fd_sc_hd__dfstp_1",
               "sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__sdfxtp_1",
               "sky130_fd_sc_hd__sdfrtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlxtn_1",
               "sky130_fd_sc_hd__dlxbp_1", "sky130_fd_sc_hd__dlrtp_1", "sky130_fd_sc_hd__dlclkp_1"],
    "sg13g2": ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_sdfrbp_1", "sg13g2_sdfrbpq_1",
               "sg13g2_dlhq_1", "sg13g2_dlhr_1", "sg13g2_dlhrq_1", "sg13g2_dllr_1", "sg13g2_dllrq_1",
               "sg13g2_lgcp_1"],
}
PER_CELL = 8


def chosen_states(kit_name, name):
    """Up to PER_CELL states whose stored value the inputs do not contradict."""
    storage = netlist.liberty_cell(netlist.liberty_path(leakage.kits.kit(kit_name)), name).storage
    kept = []
    for state in leakage.all_states(kit_name, name):
        values = dict(state[1])
        stored = values.pop(leakage.cell(kit_name, name).stored)
        forced = netlist.forced(storage, values)
        if forced is None or forced[0] == stored:
            kept.append(state)
    step = max(1, len(kept) // PER_CELL)
    return kept[::step][:PER_CELL]


def main(kit_name, folder, workers=1):
    states, refused = [], {}
    for name in CELLS[kit_name]:
        try:
            if leakage.cell(kit_name, name).stored is None:
                refused[name] = "stores nothing"
                continue
            states += chosen_states(kit_name, name)
        except (leakage.LeakageError, netlist.NetlistError) as error:
            refused[name] = str(error)
    start = time.monotonic()
    leakage.characterise(kit_name, states, ["tt"], [27], folder, progress=lambda line: None, workers=workers,
                         register_state=register.table_state)
    tables = leakage.Tables(folder, kit_name)
    for name in CELLS[kit_name]:
        if name in refused:
            print(f"{name}: refused, {refused[name]}")
            continue
        mine = [tables.state("tt", 27, state) for state in states if state[0] == name]
        held = [table.retention.held for table in mine]
        print(f"{name}: {len(mine)} states, lowest top {min(table.top for table in mine):.3f} V, "
              f"lowest held {min(held):.3f} V")
    print(f"{kit_name}: {len(states)} states of {len(CELLS[kit_name]) - len(refused)} cells, "
          f"{len(refused)} refused, {time.monotonic() - start:.0f} s on {workers} workers")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) not in (2, 3):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(arguments[0], Path(arguments[1]), int(arguments[2]) if len(arguments) == 3 else 1))
