# ------------------------------------------------------------------------------
# test_register.py : flip-flop and latch tables and retention
# ------------------------------------------------------------------------------
"""Register states: the write, the stored value in the table, retention.

The second simulation is a deck written out here: an operating point of
sky130_fd_sc_hd__dfxtp_1 with the slave latch and Q set by .nodeset on the
cell's own node names, read from the kit netlist, so it shares neither the
write nor the holding conductances of the tables.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from kurrentscale import kits, leakage, register

ROOT = Path(__file__).resolve().parents[1]
FLOP = "sky130_fd_sc_hd__dfxtp_1"
# CLK and D low on the cell's own ground, the stored value last
LOW_INPUTS = (("CLK", "own"), ("D", "own"))


def flop_state(stored, clock=0, data=0):
    inputs = (("CLK", clock), ("D", data), ("IQ", stored))
    return (FLOP, inputs, tuple(pair for pair in LOW_INPUTS if dict(inputs[:2])[pair[0]] == 0))


# ---- Write phases ------------------------------------------------------------------

def test_flip_flop_write_has_one_edge_and_ends_at_the_state():
    cell = register.register("sky130", FLOP)
    steps = register.phases(cell, {"CLK": 0, "D": 0}, 1)
    assert [step["CLK"] for step in steps] == [0, 1, 0, 0]
    assert [step["D"] for step in steps] == [1, 1, 1, 0]


def test_reset_stays_inactive_until_the_last_phase():
    cell = register.register("sky130", "sky130_fd_sc_hd__dfrtp_1")
    steps = register.phases(cell, {"CLK": 1, "D": 1, "RESET_B": 0}, 0)
    assert [step["RESET_B"] for step in steps] == [1, 1, 1, 0]
    assert [step["CLK"] for step in steps] == [0, 1, 1, 1]
    assert [step["D"] for step in steps] == [0, 0, 0, 1]


def test_scan_flip_flop_writes_through_the_selected_input():
    cell = register.register("sky130", "sky130_fd_sc_hd__sdfxtp_1")
    steps = register.phases(cell, {"CLK": 0, "D": 0, "SCD": 1, "SCE": 1}, 0)
    # SCE high selects SCD, so SCD goes low for the write and D stays as it is
    assert steps[1] == {"CLK": 1, "D": 0, "SCD": 0, "SCE": 1}
    assert steps[-1] == {"CLK": 0, "D": 0, "SCD": 1, "SCE": 1}


def test_latch_write_opens_then_closes():
    cell = register.register("sg13g2", "sg13g2_dlhq_1")
    steps = register.phases(cell, {"D": 0, "GATE": 0}, 1)
    assert steps == [{"D": 1, "GATE": 1}, {"D": 1, "GATE": 0}, {"D": 0, "GATE": 0}]


def test_clock_gate_is_refused_with_its_name():
    with pytest.raises(leakage.LeakageError, match="sky130_fd_sc_hd__dlclkp_1.*statetable"):
        register.register("sky130", "sky130_fd_sc_hd__dlclkp_1")


# ---- Line ends and losses ---------------------------------------------------------

@pytest.mark.parametrize("ends, failed, attempt, cut", [
    ([5, 5, 5], [(1, 3)], 0, [5, 2, 5]),
    # the first failure listed for a line is taken, in either order
    ([5, 5, 5], [(1, 3), (1, 1)], 0, [5, 2, 5]),
    ([5, 5, 5], [(1, 1), (1, 3)], 0, [5, 0, 5]),
    # a later attempt cuts two more a run
    ([5, 5, 5], [(2, 4)], 1, [5, 5, 1]),
    # a line that holds nowhere drops it and every line after it
    ([5, 5, 5], [(1, 0)], 0, [5]),
    ([5, 5, 5], [(0, 0)], 0, []),
    # a line already cut keeps the lower end
    ([5, 1, 5], [(1, 4)], 0, [5, 1, 5]),
    ([5, -1, 5], [], 0, [5]),
])
def test_cut(ends, failed, attempt, cut):
    assert register.cut(ends, failed, attempt) == cut


def synthetic_row(down_q):
    """One row at VG 0 V of four columns up and down; the output low (stored 0) except where given."""
    import numpy
    measured, q = [], []
    for step, column in enumerate([0, 1, 2, 3, 3, 2, 1, 0]):
        measured.append((step, 0, column))
        q.append(down_q.get(column, 0.0) if step >= 4 else 0.0)
    return [0.0, 0.5], measured, {"v(vg)": numpy.zeros(8), "v(o_q)": numpy.array(q)}


def test_loss_on_the_way_down_is_placed_where_the_two_ways_part():
    cell = register.register("sky130", FLOP)
    # lost near the end: the way down reads Q high from column 2 and is flagged there first
    own, measured, waves = synthetic_row({3: 0.05, 2: 1.2, 1: 1.6, 0: 1.7})
    assert register.losses(cell, {"CLK": 0, "D": 0}, 0, waves, 1.8, own, measured, "other") == [(0, 2)]


def test_loss_on_the_way_up_is_its_own_column():
    cell = register.register("sky130", FLOP)
    own, measured, waves = synthetic_row({})
    waves["v(o_q)"][2] = 1.7
    assert register.losses(cell, {"CLK": 0, "D": 0}, 0, waves, 1.8, own, measured, "other") == [(0, 2)]


def test_dc_output_off_the_rail_by_more_than_a_tenth_is_a_loss():
    cell = register.register("sky130", FLOP)
    own, measured, waves = synthetic_row({})
    # 0.19 V is just past a tenth of the 1.8 V swing, 0.17 V just inside it
    waves["v(o_q)"][1] = 0.17
    assert register.losses(cell, {"CLK": 0, "D": 0}, 0, waves, 1.8, own, measured, "other") == []
    waves["v(o_q)"][1] = 0.19
    assert register.losses(cell, {"CLK": 0, "D": 0}, 0, waves, 1.8, own, measured, "other") == [(0, 1)]


def test_no_loss():
    cell = register.register("sky130", FLOP)
    own, measured, waves = synthetic_row({})
    assert register.losses(cell, {"CLK": 0, "D": 0}, 0, waves, 1.8, own, measured, "other") == []


def test_loss_of_a_line_written_at_every_point_is_its_first():
    cell = register.register("sky130", FLOP)
    import numpy
    measured = [(step, step, 0) for step in range(4)]
    waves = {"v(vg)": numpy.array([0.0, 0.1, 0.2, 0.3]), "v(o_q)": numpy.array([0.0, 0.1, 1.7, 0.3])}
    own = [0.0, 0.1, 0.2, 0.3]
    assert register.losses(cell, {"CLK": 0, "D": 0}, 0, waves, 1.8, own, measured, "own") == [(0, 2)]


def test_disagreement_reports_the_highest_column_first():
    own, measured, waves = synthetic_row({})
    import numpy
    # the way down jumps below column 3: columns 0 to 2 disagree, column 1 most
    waves["i(vground)"] = numpy.array([1e-12, 1e-12, 1e-12, 1e-12, 1e-12, 5e-12, 9e-12, 3e-12])
    arrays, failed = register.directions("sky130", waves, measured, [3], "other")
    assert failed == [(0, 2), (0, 1), (0, 0)]
    assert arrays["i(vground)"].tolist() == [[1e-12] * 4]


def test_row_path_writes_each_row_with_both_grounds_equal():
    own_grid, other_grid = [0.0, 0.5, 1.0], [0.0, 0.4, 0.8]
    measured, (supply, own, second, force), rows = register.dc_path(1.8, own_grid, other_grid, [2, 2, 0], "other")
    # down from the column at or below the row's own level, up to the end, down to it again
    assert [(row, column) for _, row, column in measured] == [
        (0, 0), (0, 0), (0, 1), (0, 2), (0, 2), (0, 1),
        (1, 1), (1, 0), (1, 0), (1, 1), (1, 2), (1, 2),
        (2, 0), (2, 0)]
    for step, row, column in measured:
        assert (own[step], second[step], force[step], rows[step]) == (own_grid[row], other_grid[column], 0.0, row)
    # row 1 is written at VO 0.4 V, below its own 0.5 V, with the holding conductance on
    first = measured[6][0]
    assert (force[first - register.RELEASE - 1], second[first - register.RELEASE - 1]) == (register.FORCE, 0.4)
    # row 2 ends at column 0, so it is written there
    assert second[measured[12][0] - register.RELEASE - 1] == 0.0


def test_own_path_writes_every_point():
    measured, (supply, own, second, force), rows = register.dc_path(1.8, [0.0, 0.1, 0.2], [0.0], [2], "own")
    assert [row for _, row, _ in measured] == [0, 1, 2]
    for step, row, _ in measured:
        assert force[step] == 0.0 and force[step - register.RELEASE] == register.FORCE and own[step] == 0.1 * row
        assert rows[step] == row


def test_rows_deck_times_increase_on_every_source(tmp_path):
    text, writes, ends = register.rows_deck("sky130", "tt", 1.8, 27, flop_state(1, 0, 0),
                                            [(0.0, [0.0, 0.5]), (0.7, [0.0, 0.5, 1.0])], hold=1e-3)
    assert len(writes) == 2 and [len(each) for each in ends] == [2, 3]
    for line in text.splitlines():
        if " pwl(" in line:
            values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
            times = values[::2]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), line


# ---- Tables ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def flop_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop")
    leakage.characterise("sky130", [flop_state(0), flop_state(1)], ["tt"], [27], folder,
                         progress=lambda line: None, workers=2, register_state=register.table_state)
    return leakage.load(folder, "sky130", "tt", 27, FLOP)


def nodeset_deck(volts, folder):
    """Operating point of dfxtp_1 storing 1 with CLK and D on its ground at volts."""
    kit = kits.kit("sky130")
    root = Path(os.environ["PDK_ROOT"])
    # slave latch node a_1059_315# low, a_891_413# and Q high
    lines = ["* dfxtp_1 storing 1, nodesets on its own nodes", f".lib {root / kit.model_path} tt",
             f".include {root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             ".temp 27", ".option gmin=1e-18 abstol=1e-17",
             "Vsupply vdd 0 1.8", f"Vground vg 0 {volts}",
             f"X1 vg vg g 0 vdd vdd q {FLOP}", "Vpin g vg 0",
             f".nodeset v(q)=1.8 v(x1.a_891_413#)=1.8 v(x1.a_1059_315#)={volts}",
             ".control", "op", "print i(vpin) v(q)", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "nodeset.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "nodeset.sp"], capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0 and "Transient op" not in result.stdout, result.stdout[-2000:]
    found = {name: float(value) for name, value in re.findall(r"^(i\(vpin\)|v\(q\)) = (\S+)$", result.stdout, re.M)}
    assert set(found) == {"i(vpin)", "v(q)"}, result.stdout[-2000:]
    return found


def test_stored_value_changes_the_current(flop_tables):
    zero = flop_tables.state(*flop_state(0)[1:]).current(0.0)
    one = flop_tables.state(*flop_state(1)[1:]).current(0.0)
    assert abs(zero - one) > 0.05 * max(abs(zero), abs(one))


@pytest.mark.parametrize("volts", [0.0, 0.3])
def test_stored_one_against_nodeset_deck(flop_tables, tmp_path, volts):
    printed = nodeset_deck(volts, tmp_path)
    assert printed["v(q)"] > 1.7
    table = flop_tables.state(*flop_state(1)[1:])
    assert table.current(volts) == pytest.approx(printed["i(vpin)"], rel=0.01, abs=0)


def test_register_table_reads_back_with_its_retention(flop_tables, tmp_path):
    path = leakage.write(flop_tables, leakage.table_path(tmp_path, "sky130", "tt", 27, FLOP))
    again = leakage.read(path)
    assert set(again.retention) == set(flop_tables.retention)
    for index, retention in flop_tables.retention.items():
        for name in ("held", "lost", "dc_lost"):
            written, read = getattr(retention, name), getattr(again.retention[index], name)
            assert (written is None and read is None) or read == pytest.approx(written, abs=1e-6)
    for index, state in flop_tables.states.items():
        assert (again.states[index].ground == state.ground).all()
        assert again.states[index].top <= again.retention[index].held + leakage.SLACK


def test_lookup_above_the_hold_fails(flop_tables):
    state = flop_tables.state(*flop_state(1)[1:])
    with pytest.raises(leakage.LeakageError, match="outside the held"):
        state.current(state.top + 0.01)


def test_retention_line_without_level_fails(flop_tables, tmp_path):
    path = leakage.write(flop_tables, leakage.table_path(tmp_path, "sky130", "tt", 27, FLOP))
    text = path.read_text()
    garbled = re.sub(r"(# retention = [^;]*;[^;]*;)[0-9.]+", r"\1-", text, count=1)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(leakage.LeakageError, match="without the level held"):
        leakage.read(path)


# ---- Planted bug: no write -----------------------------------------------------------

def test_planted_missing_write_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "kurrentscale", copy / "kurrentscale")
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    patch = ROOT / "tests" / "cases" / "patches" / "no_register_write.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    script = ("import sys; from kurrentscale import leakage, register; "
              "from tests_state import states; "
              "leakage.characterise('sky130', states, ['tt'], [27], sys.argv[1], progress=lambda line: None, "
              "register_state=register.table_state)")
    (copy / "tests_state.py").write_text(f"states = {[flop_state(0), flop_state(1)]!r}\n")
    result = subprocess.run([sys.executable, "-c", script, str(tmp_path / "tables")], cwd=copy,
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(copy)})
    assert result.returncode != 0
    assert "without the value" in result.stderr


# ---- Retention ("Design review of the architecture", T3) ------------------------------

def held(corner, temperature, stored, volts, folder):
    return register.hold_state("sky130", corner, 1.62, temperature, flop_state(stored), [volts], folder)[1][0][1]


def test_t3_stored_zero_holds_at_0v90_fs_85c(tmp_path):
    assert held("fs", 85, 0, 0.90, tmp_path)


@pytest.mark.miss("t3_retention_fs")
def test_t3_stored_zero_lost_at_1v06_fs_85c(tmp_path):
    assert not held("fs", 85, 0, 1.06, tmp_path)


@pytest.mark.miss("t3_retention_ss")
def test_t3_stored_one_lost_at_1v24_ss_0c(tmp_path):
    assert not held("ss", 0, 1, 1.24, tmp_path)


# ---- Latch write with fast edges -------------------------------------------------------

def test_sg13g2_latch_keeps_its_value_when_data_falls_fast(tmp_path, monkeypatch):
    # the tables fall back to 3 ns edges; here only a 1 ns fall on D after GATE closes
    monkeypatch.setattr(register, "EDGES", (1e-9,))
    state = ("sg13g2_dlhq_1", (("D", 0), ("GATE", 0), ("IQ", 1)), (("D", "own"), ("GATE", "true")))
    # lost with the transient's default tolerances, held with the register module's
    try:
        register.hold_state("sg13g2", "sf", 1.08, 27, state, [], tmp_path)
        lost = None
    except leakage.LeakageError as error:
        if "the write left sg13g2_dlhq_1 without the value 1" not in str(error):
            raise
        lost = str(error)
    assert lost is None, lost


@pytest.mark.parametrize("values", [[0.5] * 3 + [0.7] * 4 + [0.5] * 2, [0.7] + [0.5] * 5, [0.5] * 5 + [0.7],
                                    [0.1, 0.2, 0.3]])
def test_step_source_takes_every_value_at_its_step(values):
    text = register.step_source("Blevel0", "level0", values)
    numbers = [float(word) for word in text.split("pwl(v(x),", 1)[1].replace("+", "").replace(")", "")
               .replace("\n", "").split(",") if word.strip()]
    corners = list(zip(numbers[::2], numbers[1::2]))
    steps = [corner[0] for corner in corners]
    assert steps == sorted(set(steps)) and steps[0] == 0 and steps[-1] == len(values) - 1
    for step, value in enumerate(values):
        assert numpy.interp(step, steps, [corner[1] for corner in corners]) == pytest.approx(value, abs=1e-12)
    assert len(corners) <= 2 * sum(1 for one, two in zip(values, values[1:]) if one != two) + 2
