# ------------------------------------------------------------------------------
# test_table_folder.py : table folders that only grow
# ------------------------------------------------------------------------------
"""A table folder characterised twice keeps every state ("Design review of
the architecture", M3), a disagreeing table stops the run, and the leakage,
register and tables modules import one way only."""

import ast
import shutil
from pathlib import Path

import numpy
import pytest

from kurrentscale import leakage, tables

ROOT = Path(__file__).resolve().parents[1]
INV = "sky130_fd_sc_hd__inv_1"
CLKINV = "sky130_fd_sc_hd__clkinv_1"
FIRST = [(INV, (("A", 1),), ()), (INV, (("A", 0),), (("A", "own"),)), (CLKINV, (("A", 1),), ())]
# inv_1 with A high is in both runs
SECOND = [(INV, (("A", 1),), ()), (INV, (("A", 0),), (("A", "true"),)), (CLKINV, (("A", 0),), (("A", "own"),))]


def quiet(line):
    pass


@pytest.fixture(scope="module")
def grown(tmp_path_factory):
    """One folder characterised with FIRST, then with SECOND."""
    folder = tmp_path_factory.mktemp("grown")
    lines = []
    leakage.characterise("sky130", FIRST, ["tt"], [27], folder, lines.append, workers=2)
    path = tables.table_path(folder, "sky130", "tt", 27, INV)
    first_text = path.read_text()
    leakage.characterise("sky130", SECOND, ["tt"], [27], folder, lines.append, workers=2)
    return folder, first_text, lines


def rows_of(text, state):
    """The data rows of one state in a table file's text."""
    columns = ",".join(tables.key(*state[1:])) + ","
    return [line for line in text.splitlines() if line.startswith(columns)]


def test_second_run_keeps_the_first_states(grown):
    folder, _, _ = grown
    found = leakage.Tables(folder, "sky130")
    for state in FIRST + SECOND:
        assert found.state("tt", 27, state).current(0.05) != 0.0
    for name, count in ((INV, 3), (CLKINV, 2)):
        assert len(leakage.load(folder, "sky130", "tt", 27, name).states) == count


def test_state_present_is_not_run_again(grown):
    folder, first_text, lines = grown
    # a deck a state: three in the first run, the two new states in the second
    assert [line.split(":")[0] for line in lines] == [f"ngspice run {count} of 3" for count in (1, 2, 3)] + [
        f"ngspice run {count} of 2" for count in (1, 2)]
    assert sorted(line.split(": ")[1] for line in lines[3:]) == sorted(
        f"sky130 tt 27 C {state[0]} {' / '.join(tables.key(*state[1:]))}" for state in SECOND[1:])
    text = tables.table_path(folder, "sky130", "tt", 27, INV).read_text()
    kept = rows_of(first_text, FIRST[0])
    assert kept and rows_of(text, FIRST[0]) == kept


def test_run_of_present_states_runs_nothing(grown, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(grown[0], folder)
    before = {path: path.read_text() for path in folder.rglob("*.csv")}
    lines = []
    paths = leakage.characterise("sky130", FIRST, ["tt"], [27], folder, lines.append)
    assert lines == []
    assert sorted(paths) == sorted(before)
    assert {path: path.read_text() for path in folder.rglob("*.csv")} == before


def edited_copy(grown, tmp_path, old, new):
    folder = tmp_path / "copy"
    shutil.copytree(grown[0], folder)
    path = tables.table_path(folder, "sky130", "tt", 27, INV)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder, path


@pytest.mark.parametrize("old, new, message", [
    ("# gmin_s = 1e-18", "# gmin_s = 1e-19", "gmin 1e-19 S, not 1e-18 S"),
    ("# abstol_a = 1e-17", "# abstol_a = 1e-16", "abstol 1e-16 A, not 1e-17 A"),
    (f"# cell = {INV}", f"# cell = {CLKINV}", "cell is"),
    ("# temperature_c = 27", "# temperature_c = 85", "temperature is 85 C"),
    ("# top_v = 1.700000", "# top_v = 1.710000", "not one of the tops"),
    ("inputs,lows,own_v", "inputs,lows,own_volts", "column line"),
])
def test_disagreeing_table_stops_and_is_kept(grown, tmp_path, old, new, message):
    folder, path = edited_copy(grown, tmp_path, old, new)
    text = path.read_text()
    extra = (INV, (("A", 0),), (("A", "other"),))
    with pytest.raises(leakage.LeakageError, match=message):
        leakage.characterise("sky130", [extra], ["tt"], [27], folder, quiet)
    assert path.read_text() == text


def test_state_table_does_not_depend_on_its_companions(grown, tmp_path):
    leakage.characterise("sky130", [FIRST[0]], ["tt"], [27], tmp_path, quiet)
    alone = tables.table_path(tmp_path, "sky130", "tt", 27, INV).read_text()
    together = tables.table_path(grown[0], "sky130", "tt", 27, INV).read_text()
    assert rows_of(alone, FIRST[0]) == rows_of(together, FIRST[0])


def made_table(headroom, state, level):
    """A made-up inv_1 table of one state swept to headroom below 1.8 V."""
    table = tables.CellTable("sky130", "tt", 1.8, 27.0, INV, leakage.GMIN, {}, None, headroom)
    own = tables.grids(1.8, headroom)[0]
    table.states[state[1:]] = tables.StateTable(table, *state[1:], numpy.full(len(own), level), None)
    return table


def test_states_at_different_tops_share_a_table(tmp_path):
    # the kept table's top above the new state's, and below it
    for first, second in ((leakage.HEADROOMS[0], leakage.HEADROOMS[-1]), (leakage.HEADROOMS[-1], leakage.HEADROOMS[0])):
        kept = made_table(first, FIRST[0], 1e-12)
        merged = leakage.merge(kept, made_table(second, FIRST[1], -2e-12))
        path = tables.write(merged, tmp_path / f"{first:g}.csv")
        again = tables.read(path)
        for state, headroom, level in ((FIRST[0], first, 1e-12), (FIRST[1], second, -2e-12)):
            found = again.state(*state[1:])
            assert found.top == pytest.approx(1.8 - headroom)
            assert found.current(found.top) == pytest.approx(level)
            with pytest.raises(leakage.LeakageError, match="outside"):
                found.current(found.top + 0.001)


def test_top_line_off_the_tops_fails(tmp_path):
    merged = leakage.merge(made_table(leakage.HEADROOMS[0], FIRST[0], 1e-12),
                           made_table(leakage.HEADROOMS[-1], FIRST[1], 1e-12))
    path = tables.write(merged, tmp_path / "table.csv")
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("# top = "))
    top = float(line.split(";")[-1])
    for garbled, message in ((line.replace(f"{top:.6f}", f"{top + 0.001:.6f}"), "not one of the tops"),
                             (line.replace(";", " ", 1), "unreadable top line"),
                             (line.replace(f"{top:.6f}", "high"), "unreadable top"),
                             (line + "\n" + line, "repeated top line"),
                             (line + "\n" + line.replace("A=own", "A=true"), "top line names a state without rows")):
        assert garbled != line
        path.write_text(text.replace(line, garbled))
        with pytest.raises(leakage.LeakageError, match=message):
            tables.read(path)


def test_register_state_needs_its_runner(tmp_path):
    state = ("sky130_fd_sc_hd__dfxtp_1", (("CLK", 0), ("D", 1), ("IQ", 1)), (("CLK", "own"),))
    with pytest.raises(leakage.LeakageError, match="register_state"):
        leakage.characterise("sky130", [state], ["tt"], [27], tmp_path, quiet)


def imported(name):
    """The kurrentscale modules that a module imports anywhere in its text."""
    tree = ast.parse((ROOT / "kurrentscale" / f"{name}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found |= {node.module} if node.module else {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("kurrentscale"):
            found |= {node.module.split(".")[-1]} if "." in node.module else {alias.name for alias in node.names}
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[-1] for alias in node.names if alias.name.startswith("kurrentscale")}
    return found


def test_imports_run_one_way():
    assert imported("tables") == {"kits"}
    assert "register" not in imported("leakage")
    assert "tables" in imported("leakage")
    assert {"leakage", "tables"} <= imported("register")
