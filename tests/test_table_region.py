# ------------------------------------------------------------------------------
# test_table_region.py : a register state's region of both grounds
# ------------------------------------------------------------------------------
"""A register state with an input on the other half's ground holds over a
region of the two grounds, a staircase of row ends ("kurrentscale
architecture", section 3.2, and "Design review of the architecture", M1).
The states here are made up: a retention, a current that is a plain
function of both grounds, and row ends fixed in ENDS below."""

import numpy
import pytest

from kurrentscale import leakage, tables

CELL = "sky130_fd_sc_hd__dfxtp_1"
INPUTS = (("CLK", 0), ("D", 0), ("IQ", 1))
LOWS = (("CLK", "own"), ("D", "other"))
VDD = 1.8
# made-up row ends, as other-grid columns, on the first ten own rows
ENDS = [34, 34, 20, 15, 15, 30, 34, 5, 34, 34]


def current(own, other):
    return 1e-12 * numpy.exp(-own / 0.3) + 1e-13 * other


def made_up(ends=ENDS):
    """A CellTable of one register state whose rows end at ends."""
    own_grid, other_grid = tables.grids(VDD)
    ground = numpy.full((len(ends), len(other_grid)), numpy.nan)
    for row, end in enumerate(ends):
        ground[row, :end + 1] = current(own_grid[row], other_grid[:end + 1])
    table = tables.CellTable("sky130", "tt", VDD, 27.0, CELL, 1e-18, {}, None)
    table.states[(INPUTS, LOWS)] = tables.StateTable(table, INPUTS, LOWS, ground, None)
    table.retention[(INPUTS, LOWS)] = tables.Retention(float(own_grid[len(ends) - 1]), None, None)
    return table


def volts(row=None, column=None):
    own_grid, other_grid = tables.grids(VDD)
    return float(own_grid[row]) if row is not None else float(other_grid[column])


def test_row_end_on_a_row_and_the_lower_end_between_rows():
    state = made_up().states[(INPUTS, LOWS)]
    assert state.reach(volts(row=2)) == pytest.approx(volts(column=20))
    assert state.reach(volts(row=5)) == pytest.approx(volts(column=30))
    # between rows 4 and 5 the lower end, 15; between 6 and 7 the lower, 5, in both orders of the ends
    assert state.reach((volts(row=4) + volts(row=5)) / 2) == pytest.approx(volts(column=15))
    assert state.reach((volts(row=6) + volts(row=7)) / 2) == pytest.approx(volts(column=5))
    assert state.reach((volts(row=7) + volts(row=8)) / 2) == pytest.approx(volts(column=5))
    # above the top row nothing is reached
    assert state.reach(volts(row=9) + 0.001) == -numpy.inf


def test_points_inside_and_outside_in_both_orders_of_the_axes():
    state = made_up().states[(INPUTS, LOWS)]
    low, high = volts(row=7), volts(column=20)
    # row 7 ends at column 5 (0.25 V): (own low, other high) is outside
    assert not state.inside(low, high)
    assert state.inside(low, volts(column=5))
    assert not state.inside(low, volts(column=5) + 0.001)
    # the swapped point: own 1 V lies above the top row, other 0.035 V
    assert not state.inside(high, low)
    # a point inside on both axes, and its swap inside too
    assert state.inside(volts(row=1), volts(row=2)) and state.inside(volts(row=2), volts(row=1))


def test_lookup_outside_the_region_fails_and_inside_interpolates():
    state = made_up().states[(INPUTS, LOWS)]
    own, other = volts(row=3), volts(column=15)
    assert state.current(own, other) == pytest.approx(current(own, other), rel=1e-6)
    with pytest.raises(leakage.LeakageError, match="outside the held region"):
        state.current(own, volts(column=16))
    with pytest.raises(leakage.LeakageError, match="outside the held region"):
        state.currents(numpy.array([volts(row=0), own]), numpy.array([0.0, volts(column=16)]))


def test_region_reads_back_from_a_written_table(tmp_path):
    path = tables.write(made_up(), tmp_path / "made_up.csv")
    state = tables.read(path).states[(INPUTS, LOWS)]
    assert [int(numpy.nonzero(~numpy.isnan(row))[0].max()) for row in state.ground] == ENDS
    own_grid, other_grid = tables.grids(VDD)
    assert numpy.allclose(state.row_ends, other_grid[ENDS])
    assert state.current(volts(row=5), volts(column=30)) == pytest.approx(current(volts(row=5), volts(column=30)),
                                                                          rel=1e-6)


def garbled(tmp_path, drop):
    """A written table with the data lines that drop picks left out."""
    path = tables.write(made_up(), tmp_path / "made_up.csv")
    own_grid, other_grid = tables.grids(VDD)
    kept = []
    for line in path.read_text().splitlines():
        words = line.split(",")
        if len(words) == 5 and not line.startswith("#") and words[2] != "own_v":
            row = int(tables.nearest(float(words[2]), own_grid, "row")[0])
            column = int(tables.nearest(float(words[3]), other_grid, "column")[0])
            if drop(row, column):
                continue
        kept.append(line)
    path.write_text("\n".join(kept) + "\n")
    return path


def test_a_gap_in_a_row_fails(tmp_path):
    path = garbled(tmp_path, lambda row, column: (row, column) == (3, 7))
    with pytest.raises(leakage.LeakageError, match="row 3 does not run from the first column"):
        tables.read(path)


def test_a_missing_row_below_the_top_fails(tmp_path):
    path = garbled(tmp_path, lambda row, column: row == 4)
    with pytest.raises(leakage.LeakageError, match="no points on row 4"):
        tables.read(path)


def test_a_combinational_state_must_fill_its_rectangle(tmp_path):
    table = made_up()
    table.retention.clear()
    path = tables.write(table, tmp_path / "made_up.csv")
    with pytest.raises(leakage.LeakageError, match="grid points"):
        tables.read(path)


@pytest.mark.parametrize("first, second", [(ENDS, ENDS[:3] + [14] + ENDS[4:]), (ENDS[:3] + [14] + ENDS[4:], ENDS)])
def test_compare_flags_rows_that_end_apart_in_either_order(first, second):
    rows = leakage.compare(made_up(first), made_up(second))
    assert rows[0][0] == float("inf") and rows[0][1].startswith("end ")
    # where both regions hold a point the entries are equal
    assert all(row[0] == 0.0 for row in rows[1:])


def test_compare_of_equal_regions_finds_nothing():
    rows = leakage.compare(made_up(), made_up())
    assert max(row[0] for row in rows) == 0.0
