# ------------------------------------------------------------------------------
# test_leakage.py : signed leakage tables against ngspice
# ------------------------------------------------------------------------------
"""Leakage tables: sign (DR3), cross-half inputs (DR4), second simulations.

The second simulations are written out in this file: they include the kit's
whole cell library and read ngspice's printed operating point, so they
share neither the deck nor the raw-file reading of the tables.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from kurrentscale import characterise, kits, leakage, spice


INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
SG_NAND = "sg13g2_nand2_1"
HIGH = (INV, (("A", 1),), ())
LOW = (INV, (("A", 0),), (("A", "own"),))
NAND_OWN = (NAND, (("A", 1), ("B", 0)), (("B", "own"),))
NAND_OTHER = (NAND, (("A", 1), ("B", 0)), (("B", "other"),))
SG_OTHER = (SG_NAND, (("A", 1), ("B", 0)), (("B", "other"),))
SG_OWN = (SG_NAND, (("A", 1), ("B", 0)), (("B", "own"),))


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """SKY130 and SG13G2 tables at tt and 27 C."""
    folder = tmp_path_factory.mktemp("tables")
    lines = []
    leakage.characterise("sky130", [HIGH, LOW, NAND_OWN, NAND_OTHER], ["tt"], [27], folder, lines.append, workers=2)
    leakage.characterise("sg13g2", [SG_OTHER, SG_OWN], ["tt"], [27], folder, lines.append)
    # a deck a state
    assert [line.split(":")[0] for line in lines] == [f"ngspice run {count} of 4" for count in (1, 2, 3, 4)] + [
        "ngspice run 1 of 2", "ngspice run 2 of 2"]
    return folder


def operating_point(kit_name, netlist, folder, vectors):
    """Runs .op on netlist (lines) and returns the printed vectors."""
    kit = kits.kit(kit_name)
    root = Path(os.environ["PDK_ROOT"])
    if kit_name == "sky130":
        lines = [f".lib {root / kit.model_path} tt",
                 f".include {root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
    else:
        lines = [f".lib {root / kit.model_path}/cornerMOSlv.lib mos_tt",
                 f".include {root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    deck = ["* second simulation", *lines, ".temp 27", ".option gmin=1e-18 abstol=1e-21", *netlist,
            ".control", "op", *[f"print {vector}" for vector in vectors], ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("\n".join(spice.spiceinit(kit_name)) + "\n")
    result = subprocess.run(["ngspice", "-b", "op.sp"], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^Error|Transient op", output, re.M), output[-2000:]
    printed = {}
    for vector in vectors:
        found = re.search(rf"^{re.escape(vector)} = (\S+)$", result.stdout, re.M)
        assert found, f"{vector} not printed:\n{result.stdout[-2000:]}"
        printed[vector] = float(found[1])
    return printed


def test_dr3_inverter_turns_negative(folder):
    table = leakage.load(folder, "sky130", "tt", 27, INV).state(*HIGH[1:])
    assert table.current(0.0) > 0
    assert table.current(0.75) < 0
    assert table.body(0.75) > 0


def test_dr4_cross_half_factor(folder, tmp_path):
    left, right = 0.55, 0.3
    table = leakage.load(folder, "sky130", "tt", 27, NAND)
    own = table.state(*NAND_OWN[1:]).current(right)
    cross = table.state(*NAND_OTHER[1:]).current(right, left)
    # inverter on VL drives B of the first NAND2; the second has B on VR
    netlist = ["Vsupply vdd 0 1.8", f"Vleft vl 0 {left}", f"Vright vr 0 {right}",
               f"Xdriver vdd vl 0 vdd vdd net {INV}",
               f"Xcross vdd net gcross 0 vdd vdd ycross {NAND}", "Vcross gcross vr 0",
               f"Xown vdd vr gown 0 vdd vdd yown {NAND}", "Vown gown vr 0"]
    printed = operating_point("sky130", netlist, tmp_path, ["i(vcross)", "i(vown)"])
    assert printed["i(vown)"] > 0
    factor = printed["i(vcross)"] / printed["i(vown)"]
    assert cross / own > 100
    # abs=0: pytest.approx's default 1e-12 would pass any fA value
    assert cross / own == pytest.approx(factor, rel=0.02, abs=0)
    assert cross == pytest.approx(printed["i(vcross)"], rel=0.02, abs=0)


def test_sky130_entry_against_operating_point(folder, tmp_path):
    table = leakage.load(folder, "sky130", "tt", 27, INV).state(*HIGH[1:])
    own = leakage.grids(1.8)[0]
    # the grid point nearest 0.75 V
    volts = float(own[numpy.abs(own - 0.75).argmin()])
    assert abs(volts - 0.75) < 0.025
    netlist = ["Vsupply vdd 0 1.8", f"Vground vg 0 {volts}",
               f"X1 vdd g b vdd vdd y {INV}", "Vpin g vg 0", "Vbody b 0 0"]
    printed = operating_point("sky130", netlist, tmp_path, ["i(vpin)", "i(vbody)"])
    assert printed["i(vpin)"] < 0
    assert table.current(volts) == pytest.approx(printed["i(vpin)"], rel=0.01, abs=0)
    assert table.body(volts) == pytest.approx(printed["i(vbody)"], rel=0.01, abs=0)


def test_sg13g2_entry_against_operating_point(folder, tmp_path):
    table = leakage.load(folder, "sg13g2", "tt", 27, SG_NAND).state(*SG_OTHER[1:])
    own, other = leakage.grids(1.2)[0][30], leakage.grids(1.2)[1][17]
    netlist = ["Vsupply vdd 0 1.2", f"Vground vg 0 {float(own)!r}", f"Vother vo 0 {float(other)!r}",
               f"X1 y vdd vo vdd g {SG_NAND}", "Vpin g vg 0"]
    printed = operating_point("sg13g2", netlist, tmp_path, ["i(vpin)"])
    assert table.current(own, other) == pytest.approx(printed["i(vpin)"], rel=0.01, abs=0)
    with pytest.raises(leakage.LeakageError, match="no body pin"):
        table.body(own, other)


def synthetic(tmp_path):
    """A written inv_1 table of made-up currents."""
    table = leakage.CellTable("sky130", "tt", 1.8, 27.0, INV, leakage.GMIN, {}, None)
    ramp = numpy.linspace(1e-12, -1e-14, len(leakage.grids(1.8)[0]))
    table.states[HIGH[1:]] = leakage.StateTable(table, *HIGH[1:], ramp, ramp / 10)
    path = leakage.table_path(tmp_path, "sky130", "tt", 27, INV)
    leakage.write(table, path)
    return path


def test_table_reads_back(tmp_path):
    synthetic(tmp_path)
    table = leakage.load(tmp_path, "sky130", "tt", 27, INV).state(*HIGH[1:])
    assert table.current(0.005) == pytest.approx(1e-12 - 1.01e-12 / 52, rel=1e-6, abs=0)
    assert table.body(1.7) == pytest.approx(-1e-15, rel=1e-6, abs=0)


def test_exponential_between_entries(tmp_path):
    table = leakage.CellTable("sky130", "tt", 1.8, 27.0, INV, leakage.GMIN, {}, None)
    own = leakage.grids(1.8)[0]
    falling = 1e-12 * numpy.exp(-own / 0.5)
    table.states[HIGH[1:]] = leakage.StateTable(table, *HIGH[1:], falling, None)
    assert table.states[HIGH[1:]].current(0.775) == pytest.approx(1e-12 * numpy.exp(-1.55), rel=1e-3, abs=0)


def pair_of_tables(rows=None, headroom=leakage.HEADROOMS[0]):
    """Two inv_1 tables of one made-up state; the second may end early."""
    tables = []
    for scale, length in ((1.0, None), (1.0 + 0.011, rows)):
        table = leakage.CellTable("sky130", "tt", 1.8, 27.0, INV, leakage.GMIN, {}, None,
                                  headroom if length else leakage.HEADROOMS[0])
        own = leakage.grids(1.8, table.headroom)[0][:length]
        current = 1e-12 * numpy.exp(-own / 0.5)
        current[3] *= scale
        table.states[HIGH[1:]] = leakage.StateTable(table, *HIGH[1:], current, None)
        tables.append(table)
    return tables


def test_compare_finds_worst_entry_in_both_orders():
    first, second = pair_of_tables()
    for one, two in ((first, second), (second, first)):
        rows = leakage.compare(one, two)
        assert rows[0][0] == pytest.approx(1.1, rel=0.02) and rows[0][2] == (3,)
    assert leakage.compare(first, second, relative=0.012)[0][0] < 1


def test_compare_reports_tables_that_end_apart():
    first, second = pair_of_tables(rows=40)
    for one, two in ((first, second), (second, first)):
        rows = leakage.compare(one, two)
        assert rows[0][0] == float("inf") and rows[0][1].startswith("end")
        assert sorted(rows[0][3:]) == sorted([first.states[HIGH[1:]].top, second.states[HIGH[1:]].top])
        assert rows[1][2] == (3,)


def test_compare_refuses_different_grids():
    first, second = pair_of_tables(rows=40, headroom=leakage.HEADROOMS[1])
    with pytest.raises(leakage.LeakageError, match="different grids"):
        leakage.compare(first, second)


def test_missing_table_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match="no such leakage table"):
        leakage.load(tmp_path, "sky130", "tt", 27, INV)


def test_garbled_line_fails(tmp_path):
    path = synthetic(tmp_path)
    lines = path.read_text().splitlines()
    lines[14] = lines[14].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(leakage.LeakageError, match=":15: unreadable line"):
        leakage.load(tmp_path, "sky130", "tt", 27, INV)


def test_missing_row_fails(tmp_path):
    path = synthetic(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:20] + lines[21:]) + "\n")
    with pytest.raises(leakage.LeakageError, match="52 of 53 grid points"):
        leakage.load(tmp_path, "sky130", "tt", 27, INV)


@pytest.mark.parametrize("volts", [-0.0001, 1.7001, float("nan")])
def test_voltage_outside_sweep_fails(tmp_path, volts):
    synthetic(tmp_path)
    table = leakage.load(tmp_path, "sky130", "tt", 27, INV).state(*HIGH[1:])
    with pytest.raises(leakage.LeakageError, match="outside the swept"):
        table.current(volts)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(kits.KitError, match="nokit"):
        leakage.characterise("nokit", [HIGH], ["tt"], [27], tmp_path)
    with pytest.raises(kits.KitError, match="nokit"):
        leakage.Tables(tmp_path, "nokit")


def test_register_state_without_stored_value_refused(tmp_path):
    state = ("sky130_fd_sc_hd__dfxtp_1", (("CLK", 0), ("D", 1)), (("CLK", "own"),))
    with pytest.raises(leakage.LeakageError, match="stored value IQ"):
        leakage.characterise("sky130", [state], ["tt"], [27], tmp_path)


def test_incomplete_state_refused(tmp_path):
    state = (NAND, (("A", 1),), ())
    with pytest.raises(leakage.LeakageError, match="exactly"):
        leakage.characterise("sky130", [state], ["tt"], [27], tmp_path)


def test_path_visits_every_point_once_each_way():
    supply, own, second = leakage.path(1.8, True)
    ramp = leakage.RAMP_POINTS
    assert supply[0] == 0 and (numpy.diff(supply[:ramp + 1]) > 0).all() and (supply[ramp:] == 1.8).all()
    assert not own[:ramp].any() and not second[:ramp].any()
    own_grid, other_grid = leakage.grids(1.8)
    half = (len(own) - ramp) // 2
    expected = {(a, b) for a in range(len(own_grid)) for b in range(len(other_grid))}
    for start in (ramp, ramp + half):
        rows = leakage.nearest(own[start:start + half], own_grid, "path")
        columns = leakage.nearest(second[start:start + half], other_grid, "path")
        assert len(rows) == len(expected) and set(zip(rows, columns)) == expected
    # one grid step at a time, one source at a time
    rows = leakage.nearest(own[ramp:], own_grid, "path")
    columns = leakage.nearest(second[ramp:], other_grid, "path")
    steps = numpy.abs(numpy.diff(rows)) + numpy.abs(numpy.diff(columns))
    assert steps.max() == 1


def test_o22ai_at_sf_runs(tmp_path):
    # its first point fell back to a transient operating point when each
    # sweep started cold (sky130_fd_sc_hd__o22ai_1, sf, 27 C)
    base = Path(__file__).parent / "cases" / "cores" / "sky130" / "ref3u"
    core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", "sky130")
    states = [state for state in core.used if state[0] == "sky130_fd_sc_hd__o22ai_1"]
    assert len(states) == 7
    table = leakage.run("sky130", "sf", 27, states, tmp_path)
    assert len(table.states) == 7


def test_transient_operating_point_refused(tmp_path, monkeypatch):
    real = subprocess.run

    def planted(*arguments, **keywords):
        # deliberate test bug: the run reports a transient operating point
        result = real(*arguments, **keywords)
        if arguments[0][0] == "ngspice":
            result.stdout = "Note: Transient op started\nNote: Transient op finished successfully\n" + result.stdout
        return result

    monkeypatch.setattr(leakage.subprocess, "run", planted)
    with pytest.raises(leakage.LeakageError, match="transient operating point"):
        leakage.run("sky130", "tt", 27, [HIGH], tmp_path)
