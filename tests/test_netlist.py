# ------------------------------------------------------------------------------
# test_netlist.py : core netlist reader, partition, vectors, input states
# ------------------------------------------------------------------------------
"""The netlist step on small cores of both kits, and every input it refuses.

tests/cases/netlist holds the cases; its README.txt says which files Yosys
generated and how.
"""

import itertools
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kurrentscale import kits, netlist
from kurrentscale.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"


KIT_OF = {"sky130_small": "sky130", "sg13g2_small": "sg13g2", "sg13g2_loop": "sg13g2"}


def core_of(case, path=None):
    return netlist.load_core(path or CASES / f"{case}.json", KIT_OF[case])


def states_of(case, vectors=None):
    """{label: {instance: InstanceState}} of a case."""
    core = core_of(case)
    halves = netlist.load_partition(CASES / f"{case}.partition", core)
    found = netlist.load_vectors(vectors or CASES / f"{case}.vectors", core)
    return {state.label: state.instances for state in netlist.evaluate(core, halves, found)}


def variant(tmp_path, case, change):
    """The case's JSON netlist, changed by change(module), written to tmp_path."""
    design = json.loads((CASES / f"{case}.json").read_text())
    change(next(iter(design["modules"].values())))
    path = tmp_path / f"{case}.json"
    path.write_text(json.dumps(design, indent=1))
    return path


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def names(path, where):
    """A match pattern for a message that names the file and where in it."""
    return re.escape(str(path)) + r".*" + where


# ---- Boolean functions ---------------------------------------------------------

FUNCTIONS = [
    ("!A", lambda a, b, c: not a),
    ("A'", lambda a, b, c: not a),
    ("(A&B)'", lambda a, b, c: not (a and b)),
    ("A*B", lambda a, b, c: a and b),
    ("A B", lambda a, b, c: a and b),
    ("A !B C", lambda a, b, c: a and not b and c),
    ("(A)(B)", lambda a, b, c: a and b),
    ("A+B", lambda a, b, c: a or b),
    ("A|B&C", lambda a, b, c: a or (b and c)),
    ("A^B&C", lambda a, b, c: (a != b) and c),
    ("A&B^C", lambda a, b, c: a and (b != c)),
    ("!(A+B+C)", lambda a, b, c: not (a or b or c)),
    ("(A&!B) | (!A&B)", lambda a, b, c: a != b),
    ("!((A*B)+C)", lambda a, b, c: not ((a and b) or c)),
    ("1", lambda a, b, c: True),
    ("0 + C", lambda a, b, c: c),
]


@pytest.mark.parametrize("text, truth", FUNCTIONS)
def test_function_operators(text, truth):
    expression = netlist.parse_function(text)
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert netlist.value_of(expression, {"A": a, "B": b, "C": c}) == int(truth(a, b, c)), (text, a, b, c)


@pytest.mark.parametrize("text", ["A % B", "A &", "(A", "A)", "", "A ! ", "10"])
def test_unknown_function_syntax_stops(text):
    with pytest.raises(NetlistError, match="function"):
        netlist.parse_function(text)


# ---- Liberty cells -------------------------------------------------------------

def test_liberty_cells_of_both_kits():
    sky130 = netlist.liberty_path(kits.kit("sky130", check_installed=False))
    sg13g2 = netlist.liberty_path(kits.kit("sg13g2", check_installed=False))
    nand = netlist.liberty_cell(sky130, "sky130_fd_sc_hd__nand2_1")
    assert nand.inputs == ("A", "B") and list(nand.outputs) == ["Y"] and not nand.tie
    assert netlist.liberty_cell(sky130, "sky130_fd_sc_hd__conb_1").tie
    assert netlist.liberty_cell(sg13g2, "sg13g2_tielo").tie
    flop = netlist.liberty_cell(sky130, "sky130_fd_sc_hd__dfrtp_1").storage
    assert (flop.kind, flop.state, flop.inverse) == ("ff", "IQ", "IQ_N")
    assert netlist.value_of(flop.clear, {"RESET_B": 0}) == 1
    both = netlist.liberty_cell(sg13g2, "sg13g2_sdfbbp_1").storage
    assert both.both == (1, 0)
    assert netlist.liberty_cell(sg13g2, "sg13g2_dllrq_1").storage.kind == "latch"


def test_three_state_cell_stops():
    sg13g2 = netlist.liberty_path(kits.kit("sg13g2", check_installed=False))
    with pytest.raises(NetlistError, match="sg13g2_ebufn_2.*three-state"):
        netlist.liberty_cell(sg13g2, "sg13g2_ebufn_2")


# ---- Reading and evaluating both kits' cases -------------------------------------

def test_multi_bit_ports_in_both_bit_orders():
    core = core_of("sky130_small")
    # a is [2:0], b is [0:1], c is [4:4]
    assert core.ports["a"] == ("a[0]", "a[1]", "a[2]")
    assert sorted(core.ports["b"]) == ["b[0]", "b[1]"]
    assert core.ports["c"] == ("c",)
    states = states_of("sky130_small")
    # u_nand.A is b[0] and u_aoi.A2 is b[1]; the two vectors set them each way
    assert (states["inverter_low"]["u_nand"].inputs["A"], states["inverter_low"]["u_aoi"].inputs["A2"]) == (1, 0)
    assert (states["bits_swapped"]["u_nand"].inputs["A"], states["bits_swapped"]["u_aoi"].inputs["A2"]) == (0, 1)
    assert states["bits_swapped"]["u_nor"].inputs["B"] == 1   # a[2]
    assert states["bits_swapped"]["u_aoi"].inputs["B1"] == 1  # c


def test_left_inverter_drives_right_nand_from_the_other_half():
    state = states_of("sky130_small")["inverter_low"]
    assert (state["u_inv"].half, state["u_nand"].half) == ("L", "R")
    assert state["u_nand"].cell == "sky130_fd_sc_hd__nand2_1"
    assert state["u_nand"].inputs == {"A": 1, "B": 0}
    assert state["u_nand"].lows == {"A": "true", "B": "other"}
    # primary input
    assert state["u_inv"].lows == {"A": "true"}
    # driver in the same half
    assert state["u_final"].lows["B"] == "own"


def test_constant_bit_and_tie_cell_read_true_ground():
    for label, state in states_of("sky130_small").items():
        assert state["u_and"].inputs["B"] == 0 and state["u_and"].lows["B"] == "true", label
        # conb_1 sits in the left half and drives the right half
        assert state["u_nor"].inputs["A"] == 0 and state["u_nor"].lows["A"] == "true", label
        assert state["u_final"].inputs["A"] == 1, label
        assert state["u_tie"].inputs == {} and state["u_tie"].half == "L", label


def test_flip_flop_output_takes_the_stored_value():
    states = states_of("sky130_small")
    assert states["inverter_low"]["u_and"].inputs["A"] == 1
    assert states["bits_swapped"]["u_and"].inputs["A"] == 0
    assert states["inverter_low"]["u_flop"].half == "L"
    assert states["inverter_low"]["u_flop"].inputs == {"CLK": 0, "D": 1}


def test_default_label_is_the_line_number():
    assert list(states_of("sky130_small")) == ["inverter_low", "bits_swapped", "4"]


def test_sg13g2_flip_flop_latch_and_ties():
    states = states_of("sg13g2_small")
    run, reset, transparent = states["run"], states["reset"], states["transparent"]
    # Q and Q_N of u_flop
    assert (run["u_and"].inputs["A"], run["u_xor"].inputs["A"]) == (1, 0)
    assert (reset["u_and"].inputs["A"], reset["u_xor"].inputs["A"]) == (0, 1)
    assert run["u_xor"].lows == {"A": "own", "B": "true"}
    # stored latch value, opaque in run and reset
    assert (run["u_nor"].inputs["B"], reset["u_nor"].inputs["B"]) == (0, 1)
    assert run["u_nor"].lows == {"A": "true", "B": "other"}
    assert transparent["u_latch"].inputs == {"D": 1, "GATE_N": 0, "RESET_B": 1}
    assert transparent["u_latch"].lows["D"] == "other"
    # tiehi in the right half drives the latch's reset
    assert run["u_latch"].lows["RESET_B"] == "true"
    assert run["u_nand"].inputs == {"A": 0, "B": 1} and run["u_nand"].lows["A"] == "other"


def test_header_order_does_not_matter(tmp_path):
    lines = (CASES / "sg13g2_small.vectors").read_text().splitlines()[1:]
    header = lines[0].split()
    reordered = [" ".join(reversed(header))]
    for line in lines[1:]:
        bits, label = line.split()
        reordered.append(bits[::-1] + " " + label)
    path = written(tmp_path, "reversed.vectors", "\n".join(reordered) + "\n")
    assert states_of("sg13g2_small", vectors=path) == states_of("sg13g2_small")


def test_instance_order_in_the_netlist_does_not_matter(tmp_path):
    def reverse(module):
        module["cells"] = dict(reversed(list(module["cells"].items())))
        module["ports"] = dict(reversed(list(module["ports"].items())))
    path = variant(tmp_path, "sky130_small", reverse)
    forward, backward = core_of("sky130_small"), core_of("sky130_small", path)
    assert forward.order == backward.order
    assert sorted(forward.inputs) == sorted(backward.inputs)
    halves = netlist.load_partition(CASES / "sky130_small.partition", backward)
    vectors = netlist.load_vectors(CASES / "sky130_small.vectors", backward)
    assert ({state.label: state.instances for state in netlist.evaluate(backward, halves, vectors)}
            == states_of("sky130_small"))


def test_first_matching_rule_wins(tmp_path):
    core = core_of("sky130_small")
    first = written(tmp_path, "first.partition", "R u_inv\nL u_*\n")
    second = written(tmp_path, "second.partition", "L u_*\nR u_inv\n")
    assert netlist.load_partition(first, core)["u_inv"] == "R"
    assert netlist.load_partition(second, core)["u_inv"] == "L"
    assert set(netlist.load_partition(first, core).values()) == {"L", "R"}


def test_top_module_is_picked_in_either_order(tmp_path):
    design = json.loads((CASES / "sky130_small.json").read_text())
    top = design["modules"]["sky130_small"]
    spare = {"attributes": {}, "ports": {}, "cells": {}, "netnames": {}}
    for order in (("sky130_small", "spare"), ("spare", "sky130_small")):
        modules = {"sky130_small": top, "spare": spare}
        path = written(tmp_path, f"{order[0]}.json", json.dumps({"modules": {name: modules[name] for name in order}}))
        assert netlist.load_core(path, "sky130").module == "sky130_small"


def test_several_modules_without_top_stop(tmp_path):
    def untop(module):
        del module["attributes"]["top"]
    path = variant(tmp_path, "sky130_small", untop)
    design = json.loads(path.read_text())
    design["modules"]["spare"] = {"attributes": {}, "ports": {}, "cells": {}, "netnames": {}}
    path.write_text(json.dumps(design))
    with pytest.raises(NetlistError, match=names(path, "none marked top")):
        core_of("sky130_small", path)


def test_leakage_states_are_distinct_triples():
    core = core_of("sky130_small")
    halves = netlist.load_partition(CASES / "sky130_small.partition", core)
    vectors = netlist.load_vectors(CASES / "sky130_small.vectors", core)
    found = netlist.leakage_states(netlist.evaluate(core, halves, vectors))
    assert ("sky130_fd_sc_hd__nand2_1", (("A", 1), ("B", 0)), (("B", "other"),)) in found
    assert ("sky130_fd_sc_hd__nand2_1", (("A", 1), ("B", 0)), (("B", "own"),)) in found
    assert ("sky130_fd_sc_hd__conb_1", (), ()) in found
    for cell, inputs, lows in found:
        assert inputs == tuple(sorted(inputs))
        assert [pin for pin, ground in lows] == [pin for pin, value in inputs if value == 0 and pin != "IQ"]
    # three vectors of eight instances, some states repeated
    assert len(found) < 24


# ---- Refused inputs --------------------------------------------------------------

def test_unparsable_netlist_stops(tmp_path):
    path = written(tmp_path, "core.json", '{\n  "modules": {\n    "top": ,\n')
    with pytest.raises(NetlistError, match=names(path, "line 3")):
        netlist.load_core(path, "sky130")


def test_unparsable_partition_line_stops(tmp_path):
    path = written(tmp_path, "core.partition", "# halves\nL u_inv\nX u_*\n")
    with pytest.raises(NetlistError, match=names(path, "line 3")):
        netlist.load_partition(path, core_of("sky130_small"))


def test_unparsable_vector_line_stops(tmp_path):
    text = (CASES / "sky130_small.vectors").read_text().replace("01101110", "01x01110")
    path = written(tmp_path, "core.vectors", text)
    with pytest.raises(NetlistError, match=names(path, "line 3")):
        netlist.load_vectors(path, core_of("sky130_small"))


def test_wrong_bit_count_in_a_vector_stops(tmp_path):
    text = (CASES / "sky130_small.vectors").read_text().replace("01101110", "0110111")
    path = written(tmp_path, "core.vectors", text)
    with pytest.raises(NetlistError, match=names(path, "line 3: 7 bits")):
        netlist.load_vectors(path, core_of("sky130_small"))


def test_wrong_bit_count_on_a_pin_stops(tmp_path):
    def widen(module):
        module["cells"]["u_nand"]["connections"]["A"] = [5, 6]
    path = variant(tmp_path, "sky130_small", widen)
    with pytest.raises(NetlistError, match=names(path, "instance u_nand: pin A has 2 bits")):
        core_of("sky130_small", path)


def test_unknown_cell_stops(tmp_path):
    def rename(module):
        module["cells"]["u_nor"]["type"] = "sky130_fd_sc_hd__nosuch_1"
    path = variant(tmp_path, "sky130_small", rename)
    with pytest.raises(NetlistError, match=names(path, "instance u_nor: cell sky130_fd_sc_hd__nosuch_1 is not in")):
        core_of("sky130_small", path)


def test_instance_with_no_half_stops(tmp_path):
    path = written(tmp_path, "core.partition", "L u_inv\nR u_n*\nL u_tie\n")
    with pytest.raises(NetlistError, match=names(path, "no rule matches instance u_and")):
        netlist.load_partition(path, core_of("sky130_small"))

    def reverse(module):
        module["cells"] = dict(reversed(list(module["cells"].items())))
    with pytest.raises(NetlistError, match=names(path, "no rule matches instance u_and")):
        netlist.load_partition(path, core_of("sky130_small", variant(tmp_path, "sky130_small", reverse)))
    core = core_of("sky130_small")
    halves = netlist.load_partition(CASES / "sky130_small.partition", core)
    del halves["u_flop"]
    vectors = netlist.load_vectors(CASES / "sky130_small.vectors", core)
    with pytest.raises(NetlistError, match="instance u_flop has no half"):
        netlist.evaluate(core, halves, vectors)


def test_combinational_loop_stops_in_either_order(tmp_path):
    with pytest.raises(NetlistError, match=names(CASES / "sg13g2_loop.json", "loop through instance u_lower")):
        core_of("sg13g2_loop")

    def reverse(module):
        module["cells"] = dict(reversed(list(module["cells"].items())))
    path = variant(tmp_path, "sg13g2_loop", reverse)
    with pytest.raises(NetlistError, match=names(path, "loop through instance u_lower")):
        core_of("sg13g2_loop", path)


def test_duplicate_header_signal_stops(tmp_path):
    text = (CASES / "sky130_small.vectors").read_text().replace("a[2]", "a[1]")
    path = written(tmp_path, "core.vectors", text)
    with pytest.raises(NetlistError, match=names(path, r"line 1: signal a\[1\] is named twice")):
        netlist.load_vectors(path, core_of("sky130_small"))


def test_missing_header_signal_stops(tmp_path):
    lines = (CASES / "sky130_small.vectors").read_text().splitlines()
    lines[0] = lines[0].replace(" u_flop", "")
    lines[1:] = [line[:7] + line[8:] for line in lines[1:]]
    path = written(tmp_path, "core.vectors", "\n".join(lines) + "\n")
    with pytest.raises(NetlistError, match=names(path, "line 1: the header does not name u_flop")):
        netlist.load_vectors(path, core_of("sky130_small"))


def test_register_named_twice_stops(tmp_path):
    lines = (CASES / "sky130_small.vectors").read_text().splitlines()
    lines[0] += " u_flop"
    lines[1:] = [line + line[-1] if line.strip() and not line.startswith("#") else line for line in lines[1:]]
    path = written(tmp_path, "core.vectors", "\n".join(lines) + "\n")
    with pytest.raises(NetlistError, match=names(path, "line 1: signal u_flop is named twice")):
        netlist.load_vectors(path, core_of("sky130_small"))


def test_whole_port_in_the_header_stops(tmp_path):
    path = written(tmp_path, "core.vectors", "a b[0] b[1] c clk u_flop\n000000\n")
    with pytest.raises(NetlistError, match=names(path, "line 1: a is neither.*3 bits wide")):
        netlist.load_vectors(path, core_of("sky130_small"))


def test_unknown_kit_stops():
    path = CASES / "sky130_small.json"
    with pytest.raises(NetlistError, match=names(path, "nokit")) as caught:
        netlist.load_core(path, "nokit")
    assert isinstance(caught.value, kits.KitError)


def test_unknown_pin_stops(tmp_path):
    def add_pin(module):
        module["cells"]["u_inv"]["connections"]["B"] = [2]
    path = variant(tmp_path, "sky130_small", add_pin)
    with pytest.raises(NetlistError, match=names(path, "instance u_inv: cell .* has no pin B")):
        core_of("sky130_small", path)


def test_undriven_and_doubly_driven_nets_stop(tmp_path):
    def float_pin(module):
        module["cells"]["u_nand"]["connections"]["B"] = [99]
    path = variant(tmp_path, "sky130_small", float_pin)
    with pytest.raises(NetlistError, match=names(path, "instance u_nand: pin B is on net 99, which nothing drives")):
        core_of("sky130_small", path)

    def short(module):
        module["cells"]["u_inv"]["connections"]["Y"] = module["ports"]["clk"]["bits"]
    path = variant(tmp_path, "sky130_small", short)
    with pytest.raises(NetlistError, match=names(path, "net clk has two drivers")):
        core_of("sky130_small", path)


def test_undefined_constant_stops(tmp_path):
    def undefined(module):
        module["cells"]["u_and"]["connections"]["B"] = ["x"]
    path = variant(tmp_path, "sky130_small", undefined)
    with pytest.raises(NetlistError, match=names(path, "instance u_and: pin B is tied to 'x'")):
        core_of("sky130_small", path)


def test_unflattened_netlist_stops(tmp_path):
    design = json.loads((CASES / "sky130_small.json").read_text())
    design["modules"]["sky130_small"]["cells"]["u_inv"]["type"] = "half_adder"
    design["modules"]["half_adder"] = {"attributes": {}, "ports": {}, "cells": {}, "netnames": {}}
    path = written(tmp_path, "core.json", json.dumps(design))
    with pytest.raises(NetlistError, match=names(path, "instance u_inv: module half_adder is not flattened")):
        netlist.load_core(path, "sky130")


@pytest.mark.parametrize("old, new, message", [
    # reset_n low while u_flop stores 1
    ("0000110 reset", "0000111 reset", "line 4: ff u_flop stores 1, but its inputs force IQ=0"),
    # hold_n low with D 1 while u_latch stores 0
    ("1011011 transparent", "1011001 transparent", "line 5: latch u_latch stores 0, but its inputs force IQ=1"),
])
def test_forced_storage_against_the_stored_value_stops(tmp_path, old, new, message):
    text = (CASES / "sg13g2_small.vectors").read_text().replace(old, new)
    path = written(tmp_path, "core.vectors", text)
    core = core_of("sg13g2_small")
    halves = netlist.load_partition(CASES / "sg13g2_small.partition", core)
    vectors = netlist.load_vectors(path, core)
    with pytest.raises(NetlistError, match=names(path, message)):
        netlist.evaluate(core, halves, vectors)


def test_duplicate_label_stops(tmp_path):
    text = (CASES / "sky130_small.vectors").read_text().replace("bits_swapped", "inverter_low")
    path = written(tmp_path, "core.vectors", text)
    with pytest.raises(NetlistError, match=names(path, "line 3: label inverter_low is also on line 2")):
        netlist.load_vectors(path, core_of("sky130_small"))


def test_missing_files_stop(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        netlist.load_core(tmp_path / "absent.json", "sky130")
    core = core_of("sky130_small")
    with pytest.raises(NetlistError, match="no such partition file"):
        netlist.load_partition(tmp_path / "absent.partition", core)
    with pytest.raises(NetlistError, match="no such vector file"):
        netlist.load_vectors(tmp_path / "absent.vectors", core)


# ---- Reference cores -------------------------------------------------------------

REFERENCE_CORES = [(kit, core) for kit in ("sky130", "sg13g2") for core in ("ref0p3u", "ref3u", "ref30u")]


@pytest.mark.parametrize("kit, core", REFERENCE_CORES)
def test_reference_core_has_crossing_nets(kit, core):
    folder = ROOT / "tests" / "cases" / "cores" / kit
    loaded = netlist.load_core(folder / f"{core}.json", kit)
    halves = netlist.load_partition(folder / f"{core}.partition", loaded)
    vectors = netlist.load_vectors(folder / f"{core}.vectors", loaded)
    # registers in both halves, and every instance carries the core's m
    assert len(vectors) >= 12 and loaded.states
    assert {halves[name] for name in loaded.states} == {"L", "R"}
    assert len({instance.multiplier for instance in loaded.instances.values()}) == 1
    assert next(iter(loaded.instances.values())).multiplier > 1
    assert set(halves.values()) == {"L", "R"}
    found = netlist.evaluate(loaded, halves, vectors)
    for state in found:
        grounds = {ground for instance in state.instances.values() for ground in instance.lows.values()}
        assert {"own", "other", "true"} <= grounds, state.label


# ---- Generated inputs ------------------------------------------------------------

def test_committed_json_matches_its_verilog(tmp_path):
    for name in ("generate.tcl", "sky130_small.v", "sg13g2_small.v"):
        shutil.copy(CASES / name, tmp_path / name)
    result = subprocess.run(["yosys", "-q", "-c", str(tmp_path / "generate.tcl")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for case in ("sky130_small", "sg13g2_small"):
        fresh = json.loads((tmp_path / f"{case}.json").read_text())["modules"]
        committed = json.loads((CASES / f"{case}.json").read_text())["modules"]
        assert list(fresh) == list(committed) == [case]
        assert fresh[case]["ports"] == committed[case]["ports"]
        assert ({name: (cell["type"], cell["connections"]) for name, cell in fresh[case]["cells"].items()}
                == {name: (cell["type"], cell["connections"]) for name, cell in committed[case]["cells"].items()})


def with_multiplier(tmp_path, value):
    """The small SKY130 case with the m attribute of its first instance set; that instance's name."""
    design = json.loads((CASES / "sky130_small.json").read_text())
    cells = design["modules"]["sky130_small"]["cells"]
    first = sorted(cells)[0]
    cells[first].setdefault("attributes", {})["m"] = value
    return written(tmp_path, "core.json", json.dumps(design)), first


@pytest.mark.parametrize("value, expected", [("00000000000000000000000000001100", 12), ("12", 12), (7, 7)])
def test_multiplier_attribute_is_read(tmp_path, value, expected):
    path, first = with_multiplier(tmp_path, value)
    loaded = netlist.load_core(path, "sky130")
    assert loaded.instances[first].multiplier == expected
    assert {instance.multiplier for name, instance in loaded.instances.items() if name != first} == {1}


@pytest.mark.parametrize("value", ["0", "twelve", -3])
def test_bad_multiplier_stops(tmp_path, value):
    path, first = with_multiplier(tmp_path, value)
    with pytest.raises(NetlistError, match=f"instance {first} has m"):
        netlist.load_core(path, "sky130")
