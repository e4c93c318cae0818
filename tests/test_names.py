# ------------------------------------------------------------------------------
# test_names.py : safe SPICE names in the whole-core decks
# ------------------------------------------------------------------------------
"""Whole-core decks of a core whose Yosys names hold $ : . \\ [ ].

The core, and how Yosys made it, are in tests/cases/names.
Every deck names the core's instances and nets by characterise.spice_names,
and every message gives the netlist's own names. The decks run at ss and
0 C, a locked acceptance corner, and the code is the one that the
acceptance test takes from the tables at tt and 27 C.
"""

import json
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from kurrentscale import characterise, design, leakage, model, netlist, register

ROOT = Path(__file__).resolve().parents[1]
BASE = ROOT / "tests" / "cases" / "names" / "names"
POINT = ROOT / "designs" / "sky130" / "ref3u.toml"
CORNER, TEMPERATURE = "ss", 0
LABEL = "v01"
FLOP_LEFT = "$flatten\\s[0]\\l.$auto$ff.cc:337:slice$89"
FLOP_RIGHT = "$flatten\\s[1]\\r.$auto$ff.cc:337:slice$89"
# characters that ngspice reads as syntax in a name
UNSAFE = re.compile(r"[$:\\\[\]]")
SAFE = re.compile(r"[A-Za-z0-9_]+")


def read_names():
    return characterise.read(f"{BASE}.json", f"{BASE}.partition", f"{BASE}.vectors", "sky130")


def state_of(read_core, label=LABEL):
    return next(state for state in read_core.states if state.label == label)


@pytest.fixture(scope="module")
def names_run(tmp_path_factory):
    """The names core with its written registers, tables and tcma netlist at ss and 0 C."""
    folder = tmp_path_factory.mktemp("names")
    read_core = read_names()
    state = state_of(read_core)
    used = sorted(netlist.leakage_states([state]))
    for corner, temperature in (("tt", 27), (CORNER, TEMPERATURE)):
        leakage.characterise("sky130", used, [corner], [temperature], folder / "tables", progress=lambda line: None,
                             workers=2, register_state=register.table_state)
    tables = leakage.Tables(folder / "tables", "sky130")
    written = characterise.written_registers(read_core, state, CORNER, TEMPERATURE, folder / "writes")
    netlist_path = folder / "tcma.sp"
    design.netlist("tcma", POINT, ROOT, netlist_path)
    return SimpleNamespace(read_core=read_core, state=state, tables=tables, written=written,
                           netlist_path=netlist_path, folder=folder)


# ---- Deck parser ---------------------------------------------------------------

def deck_faults(text, safe, registers):
    """Lines of a deck that break the naming rules, each with the reason.

    Outside comment lines no line holds $ : \\ [ or ], except the $& and
    [N] of ngspice's own syntax in .control lines. No element or node name
    holds a dot, except xSAFE.NODE, a node inside a register instance.
    """
    inside = re.compile(rf"x(?:{'|'.join(safe[name] for name in registers)})\.[A-Za-z0-9_#]+")
    faults = []

    def check_node(node, line):
        if UNSAFE.search(node) or ("." in node and not inside.fullmatch(node)):
            faults.append(f"node {node}: {line}")

    control = False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head in (".control", ".endc"):
            control = head == ".control"
            continue
        bare = re.sub(r"\[\d+\]", "", line.replace("$&", "")) if control else line
        if UNSAFE.search(bare):
            faults.append(f"character {UNSAFE.search(bare).group()}: {line}")
        for node in re.findall(r"\b[vi]\(([^)]*)\)", line):
            check_node(node, line)
        if control or head.startswith((".", "+")):
            continue
        if "." in words[0]:
            faults.append(f"element {words[0]}: {line}")
        if head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        else:
            nodes = [word for word in words[1:3] if "=" not in word]
        for node in nodes:
            check_node(node, line)
    return faults


def named_in_comments(text):
    """{SPICE name: netlist name} of the deck's comment lines '* SAFE = NAME'."""
    return dict(re.findall(r"^\* (i\d+) = (.*)$", text, re.M))


def test_parser_finds_a_raw_yosys_name():
    raw = [f"X{FLOP_LEFT} a b cell m=1", f"Bhold_i5_0 x{FLOP_LEFT}.Q 0 I=1",
           f"echo register_{FLOP_LEFT}_Q = $&v(o_i5_Q)"]
    deck = "\n".join(["* title $ : [ ]", raw[0], ".nodeset v(xi5.Q)=1.8", raw[1], ".control", raw[2], ".endc"])
    faults = deck_faults(deck, {FLOP_LEFT: "i5"}, [FLOP_LEFT])
    assert {fault.split(": ", 1)[1] for fault in faults} == set(raw)


def test_parser_refuses_a_dotted_node_of_a_gate():
    # xi4 is no register, so its address is refused
    faults = deck_faults("X1 xi4.Y 0 cell\n", {FLOP_LEFT: "i5"}, [FLOP_LEFT])
    assert faults == ["node xi4.Y: X1 xi4.Y 0 cell"]


@pytest.mark.parametrize("builder", ["core", "sensor", "release"])
def test_deck_holds_only_safe_names(names_run, builder):
    read_core, state, written = names_run.read_core, names_run.state, names_run.written
    point = design.load_point(POINT)
    sensor = model.sensor_lines("sky130", point, model.Mirror.of(point, "27/29"), "L",
                                names_run.netlist_path)
    if builder == "core":
        text = characterise.core_deck(read_core, state, CORNER, TEMPERATURE, 0.3, written)
    elif builder == "sensor":
        text = characterise.sensor_deck(read_core, state, CORNER, TEMPERATURE, written, sensor)
    else:
        text = characterise.release_deck(read_core, state, CORNER, TEMPERATURE, written, sensor)
    safe = characterise.spice_names(read_core.core)
    assert sorted(written) == [FLOP_LEFT, FLOP_RIGHT]
    assert deck_faults(text, safe, written) == []
    # every instance once under its SPICE name, and its own name in a comment
    assert named_in_comments(text) == {value: name for name, value in safe.items()}
    elements = [line.split()[0] for line in text.splitlines() if line[:1] == "X"]
    assert all(elements.count(f"X{value}") == 1 for value in safe.values())
    # each register node held or set under its instance's SPICE name
    held = re.findall(r"v\((x\w+)\.", text)
    assert held and set(held) == {f"x{safe[FLOP_LEFT]}", f"x{safe[FLOP_RIGHT]}"}
    printed = re.findall(r"^echo (register_\w+) = ", text, re.M)
    assert printed == [f"register_{safe[FLOP_LEFT]}_Q", f"register_{safe[FLOP_RIGHT]}_Q"]


# ---- Mapping -------------------------------------------------------------------

def core_named(*names):
    return SimpleNamespace(instances={name: None for name in names})


@pytest.mark.parametrize("order", [1, -1])
def test_names_that_collide_get_distinct_spice_names(order):
    # a_b is what a character map makes of a$b and a:b, and ngspice folds A to a
    names = ["a$b", "a_b", "a:b", "A", "a", "s[0].q", "s_0__q"][::order]
    safe = characterise.spice_names(core_named(*names))
    assert len({value.lower() for value in safe.values()}) == len(names)
    assert all(SAFE.fullmatch(value) for value in safe.values())
    # the same for the same netlist, whatever order its instances come in
    assert safe == characterise.spice_names(core_named(*names[::-1]))


def test_spice_names_follow_the_sorted_names():
    assert characterise.spice_names(core_named("b$1", "a$2")) == {"a$2": "i0", "b$1": "i1"}


def test_unsafe_pin_stops_the_deck(monkeypatch):
    read_core = read_names()
    original = leakage.cell

    def with_bracket_pin(kit_name, name):
        found = original(kit_name, name)
        if name != "sky130_fd_sc_hd__nor2_1":
            return found
        return SimpleNamespace(**{**vars(found), "pins": tuple(f"{pin}[0]" if pin == "Y" else pin
                                                               for pin in found.pins)})

    monkeypatch.setattr(leakage, "cell", with_bracket_pin)
    with pytest.raises(leakage.LeakageError, match=r"sky130_fd_sc_hd__nor2_1: pin Y\[0\]"):
        characterise.core_lines(read_core, state_of(read_core), "tt", 27)


# ---- Messages ------------------------------------------------------------------

def printed_outputs(read_core, state, flipped=None, missing=None):
    """Figures as ngspice prints them for the stored values, one flipped or one left out."""
    safe = characterise.spice_names(read_core.core)
    figures = {}
    for (name, pin), value in characterise.register_outputs(read_core, state).items():
        if name == missing:
            continue
        figures[f"register_{safe[name]}_{pin}"] = 1.8 * (value != (name == flipped))
    return figures


@pytest.mark.parametrize("flipped", [FLOP_LEFT, FLOP_RIGHT])
def test_lost_value_names_the_netlist_instance(flipped):
    read_core = read_names()
    state = state_of(read_core)
    figures = printed_outputs(read_core, state, flipped=flipped)
    reason = model.lost_value(read_core, state, figures, {"L": 0.0, "R": 0.0}, 1.8, "deck.sp")
    assert reason.startswith(f"{flipped} {model.LOST}: Q at ")
    simulated = model.Prediction(LABEL, {}, reason)
    predicted = model.Prediction(LABEL, {"L": 0.1, "R": 0.1})
    assert model.Comparison(LABEL, "L", "27/29", CORNER, 0.0, predicted, simulated).kinds() == (f"lost {flipped}",)
    assert model.lost_value(read_core, state, printed_outputs(read_core, state), {"L": 0.0, "R": 0.0}, 1.8,
                            "deck.sp") is None


def test_missing_output_names_the_netlist_instance():
    read_core = read_names()
    state = state_of(read_core)
    figures = printed_outputs(read_core, state, missing=FLOP_RIGHT)
    with pytest.raises(model.ModelError, match=re.escape(f"no output Q of {FLOP_RIGHT}")):
        model.lost_value(read_core, state, figures, {"L": 0.0, "R": 0.0}, 1.8, "deck.sp")


@pytest.mark.parametrize("flipped, missing, message", [
    (FLOP_LEFT, None, f"{FLOP_LEFT} lost its stored value: Q at"),
    (None, FLOP_RIGHT, f"no output Q of {FLOP_RIGHT}"),
])
def test_simulate_core_names_the_netlist_instance(monkeypatch, tmp_path, flipped, missing, message):
    read_core = read_names()
    state = state_of(read_core)
    figures = {"left_a": 1e-7, "right_a": 1e-7, **printed_outputs(read_core, state, flipped, missing)}
    monkeypatch.setattr(characterise, "written_registers", lambda *arguments: {})
    monkeypatch.setattr(characterise, "checked_run", lambda *arguments: figures)
    with pytest.raises(leakage.LeakageError, match=re.escape(message)):
        characterise.simulate_core(read_core, state, "tt", 27, 0.0, tmp_path)


# ---- Partition -----------------------------------------------------------------

def halves_of(tmp_path, rules):
    core = netlist.load_core(f"{BASE}.json", "sky130")
    path = tmp_path / "names.partition"
    path.write_text("\n".join(rules) + "\n")
    return netlist.load_partition(path, core)


def test_exact_name_rule_matches_a_bracketed_name(tmp_path):
    halves = halves_of(tmp_path, [f"L {FLOP_RIGHT}", "R *"])
    assert halves[FLOP_RIGHT] == "L"
    assert [name for name, half in halves.items() if half == "L"] == [FLOP_RIGHT]


@pytest.mark.parametrize("pattern", [FLOP_RIGHT[:-1], FLOP_RIGHT + "0", FLOP_RIGHT.upper()])
def test_near_names_do_not_match_exactly(tmp_path, pattern):
    halves = halves_of(tmp_path, [f"L {pattern}", "R *"])
    assert set(halves.values()) == {"R"}


def test_brackets_match_only_escaped_in_a_glob(tmp_path):
    # unescaped, [1] is a set that matches the character 1 alone
    bare = halves_of(tmp_path, ["L $flatten\\s[1]\\r.*", "R *"])
    assert set(bare.values()) == {"R"}
    escaped = halves_of(tmp_path, ["L $flatten\\s[[]1]\\r.*", "R *"])
    assert sorted(name for name, half in escaped.items() if half == "L") == [
        "$flatten\\s[1]\\r.$abc$112$auto$blifparse.cc:397:parse_blif$113", FLOP_RIGHT]


def test_instance_that_no_rule_matches_stops_with_its_name(tmp_path):
    rules = [f"L {name}" for name in netlist.load_core(f"{BASE}.json", "sky130").instances if name != FLOP_LEFT]
    with pytest.raises(netlist.NetlistError, match=re.escape(f"no rule matches instance {FLOP_LEFT} of")):
        halves_of(tmp_path, rules)


def test_committed_json_is_what_yosys_writes(tmp_path):
    folder = BASE.parent
    for name in ("synth.tcl", "names.v"):
        shutil.copy(folder / name, tmp_path / name)
    result = subprocess.run(["yosys", "-q", "-c", str(tmp_path / "synth.tcl")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    fresh = json.loads((tmp_path / "names.json").read_text())["modules"]
    committed = json.loads((folder / "names.json").read_text())["modules"]
    assert list(fresh) == list(committed) == ["names"]

    def cells(modules):
        return {name: (cell["type"], cell["connections"], cell["attributes"].get("m"))
                for name, cell in modules["names"]["cells"].items()}

    assert cells(fresh) == cells(committed)
    assert sorted(fresh["names"]["netnames"]) == sorted(committed["names"]["netnames"])
    # Yosys's own instance names hold every character that the decks must avoid
    assert set("$:.\\[]") <= set("".join(cells(committed)))


def test_committed_partition_puts_one_register_in_each_half():
    read_core = read_names()
    assert read_core.halves[FLOP_LEFT] == "L" and read_core.halves[FLOP_RIGHT] == "R"
    reads = [(driver.name, driver.pin) for name, instance in read_core.core.instances.items()
             for driver in instance.inputs.values()
             if driver.kind == "instance" and read_core.halves[driver.name] != read_core.halves[name]]
    # each register's Q, read by two gates of the other half
    assert sorted(reads) == [(FLOP_LEFT, "Q")] * 2 + [(FLOP_RIGHT, "Q")] * 2


# ---- Model against ngspice -----------------------------------------------------

@pytest.mark.parametrize("tested", ["L", "R"])
def test_simulated_grounds_agree_with_the_model(names_run, tested):
    read_core, state, tables = names_run.read_core, names_run.state, names_run.tables
    code = model.tt_codes(read_core, tables, [LABEL])[(LABEL, tested)]
    predicted = model.predict(read_core, tables, POINT, code, tested, CORNER, TEMPERATURE, [LABEL])[0]
    folder = names_run.folder / f"runs_{tested}"
    simulated = model.simulate(read_core, POINT, code, tested, CORNER, TEMPERATURE, folder, [LABEL])[0]
    comparison = model.Comparison(LABEL, tested, code, CORNER, float(TEMPERATURE), predicted, simulated)
    print(comparison.line("sky130", "names"))
    if predicted.reason or simulated.reason:
        assert predicted.reason and simulated.reason, comparison.line("sky130", "names")
    else:
        assert comparison.difference <= model.LIMIT, comparison.line("sky130", "names")
    # every register output read back from the last deck that simulate ran
    deck = next(folder / LABEL / name for name in ("release.sp", "sensor.sp") if (folder / LABEL / name).exists())
    figures = characterise.checked_run(deck, folder / LABEL, "sky130")
    safe = characterise.spice_names(read_core.core)
    outputs = characterise.register_outputs(read_core, state)
    assert sorted(outputs) == [(FLOP_LEFT, "Q"), (FLOP_RIGHT, "Q")]
    assert all(f"register_{safe[name]}_{pin}" in figures for name, pin in outputs)
    grounds = {"L": figures["left_v"], "R": figures["right_v"]}
    assert model.lost_value(read_core, state, figures, grounds, leakage.supply("sky130", CORNER), deck) == \
        simulated.reason
