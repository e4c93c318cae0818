# ------------------------------------------------------------------------------
# netlist.py : core netlist, partition, vectors and input states
# ------------------------------------------------------------------------------
"""The netlist step of the sizing tool (kurrentscale architecture, sections 2.5
and 3.1; Design review of the architecture, DR4).

A core is a flattened Yosys JSON gate netlist (``write_json``) of the kit's
standard cells. Pin directions and Boolean functions come from the kit's
typical Liberty file, which yosys-filterlib, the Liberty filter that ships
with Yosys, reduces to the groups and attributes read here. The partition file
puts every instance in the left or the right half, and the vector file sets
the primary inputs and the stored value of every flip-flop and latch.

For every vector, every instance gets the logic value of each input pin and
the ground on which the pin's driver sits when it drives low: ``own`` (a
driver in the same half), ``other`` (a driver in the other half) or ``true``
(a primary input, a constant bit or a tie cell). The leakage tables take that
ground as their input-low axis.

Every input that cannot be used raises NetlistError, whose message names the
file and the line, or for the JSON netlist the instance or net.
"""

import dataclasses
import fnmatch
import functools
import graphlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import kits

HALVES = ("L", "R")

# typical Liberty file of each kit, below PDK_ROOT
LIBERTY = {
    "sky130": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
    "sg13g2": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
}

# groups and attributes that yosys-filterlib keeps; it drops every other one
LIBERTY_KEEP = ("library", "cell", "pin", "pg_pin", "bus", "bundle", "ff", "latch", "ff_bank",
                "latch_bank", "statetable", "direction", "function", "three_state", "state_function",
                "internal_node", "clear", "preset", "clear_preset_var1", "clear_preset_var2",
                "data_in", "enable", "clocked_on", "next_state")


class NetlistError(ValueError):
    """A netlist, Liberty, partition or vector input that cannot be used."""


class NetlistKitError(NetlistError, kits.KitError):
    """An unknown kit named for a netlist."""


# ---- Boolean functions ---------------------------------------------------------

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)|(?P<constant>[01])(?![A-Za-z0-9_])"
                   r"|(?P<operator>[!'&*|+^()]))")


def parse_function(text):
    """The Liberty Boolean function text as a nested tuple.

    Operators, from the first to bind to the last: ' (after its operand) and !
    (before it), then ^, then & * and juxtaposition, then | and +. The tuple
    forms are ("constant", 0 or 1), ("variable", name), ("not", a) and
    ("and" | "or" | "xor", a, b).
    """
    tokens = []
    position = 0
    text = str(text)
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"function {text!r}: cannot read {text[position:].strip()!r}")
        position = match.end()
        if match["name"]:
            tokens.append(("variable", match["name"]))
        elif match["constant"]:
            tokens.append(("constant", int(match["constant"])))
        else:
            tokens.append((match["operator"], None))
    if not tokens:
        raise NetlistError(f"function {text!r} is empty")
    parser = FunctionParser(text, tokens)
    expression = parser.either()
    if parser.index != len(tokens):
        raise NetlistError(f"function {text!r}: unexpected {tokens[parser.index][0]!r}")
    return expression


class FunctionParser:
    """Recursive descent over the tokens of one function."""

    STARTS = ("variable", "constant", "(", "!")

    def __init__(self, text, tokens):
        self.text = text
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def take(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def either(self):
        expression = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            expression = ("or", expression, self.both())
        return expression

    def both(self):
        expression = self.differ()
        while True:
            if self.peek() in ("&", "*"):
                self.take()
            elif self.peek() not in self.STARTS:
                return expression
            expression = ("and", expression, self.differ())

    def differ(self):
        expression = self.unary()
        while self.peek() == "^":
            self.take()
            expression = ("xor", expression, self.unary())
        return expression

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        expression = self.primary()
        while self.peek() == "'":
            self.take()
            expression = ("not", expression)
        return expression

    def primary(self):
        kind = self.peek()
        if kind is None:
            raise NetlistError(f"function {self.text!r} ends early")
        kind, value = self.take()
        if kind in ("variable", "constant"):
            return (kind, value)
        if kind == "(":
            expression = self.either()
            if self.peek() != ")":
                raise NetlistError(f"function {self.text!r}: missing ')'")
            self.take()
            return expression
        raise NetlistError(f"function {self.text!r}: unexpected {kind!r}")


def variables(expression):
    """The variable names an expression reads."""
    if expression[0] == "variable":
        return {expression[1]}
    if expression[0] == "constant":
        return set()
    return set().union(*(variables(part) for part in expression[1:]))


def value_of(expression, values):
    """0 or 1, the expression's value with variables taken from values."""
    kind = expression[0]
    if kind == "constant":
        return expression[1]
    if kind == "variable":
        return values[expression[1]]
    if kind == "not":
        return 1 - value_of(expression[1], values)
    left = value_of(expression[1], values)
    right = value_of(expression[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


# ---- Liberty cells -------------------------------------------------------------

@dataclasses.dataclass
class Group:
    kind: str
    names: tuple
    attributes: dict
    groups: list


@dataclasses.dataclass(frozen=True)
class Storage:
    kind: str             # "ff" or "latch"
    state: str            # stored value, IQ
    inverse: str          # its complement, IQN
    clear: tuple | None
    preset: tuple | None
    both: tuple | None    # (state, inverse) with clear and preset both on
    enable: tuple | None  # latch only
    data: tuple | None    # latch only
    clock: tuple | None = None   # flip-flop only, clocked_on
    next: tuple | None = None    # flip-flop only, next_state


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple         # input pins
    outputs: dict         # output pin: function
    power: frozenset      # pg_pin names, skipped in connections
    storage: Storage | None

    @property
    def tie(self):
        """A cell with constant outputs and no inputs."""
        return (not self.inputs and self.storage is None and bool(self.outputs)
                and all(function[0] == "constant" for function in self.outputs.values()))


def liberty_path(kit):
    """The kit's typical Liberty file."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError(f"kit {kit.name}: PDK_ROOT is not set, so its Liberty file cannot be read")
    path = Path(root) / LIBERTY[kit.name]
    if not path.exists():
        raise NetlistError(f"kit {kit.name}: {path} is missing")
    return path


DUMP_LINE = re.compile(r"(?P<kind>[A-Za-z_][\w.]*)(?:\((?P<names>.*)\))?(?: : (?P<value>.*))? (?P<end>[{;])")
NAME_LIST = re.compile(r'"[^"]*"|[^,\s][^,]*')


def unquoted(text):
    text = text.strip()
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


@functools.lru_cache(maxsize=None)
def liberty_groups(path):
    """The cell groups of a Liberty file, reduced by yosys-filterlib, by name.

    Cached for the process, as the SKY130 typical file is 12.8 MB.
    """
    tool = shutil.which("yosys-filterlib")
    if tool is None:
        raise NetlistError(f"{path}: yosys-filterlib, which ships with Yosys, is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        rules = Path(folder) / "rules"
        rules.write_text("".join(f"+{name}\n" for name in LIBERTY_KEEP))
        result = subprocess.run([tool, str(rules), str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        message = (result.stdout + result.stderr).strip().splitlines()
        raise NetlistError(f"{path}: yosys-filterlib failed: {' '.join(message[-3:])}")
    root = Group("", (), {}, [])
    stack = [root]
    for number, line in enumerate(result.stdout.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line == "}":
            if len(stack) == 1:
                raise NetlistError(f"{path}: yosys-filterlib output line {number} closes no group")
            stack.pop()
            continue
        match = DUMP_LINE.fullmatch(line)
        if not match:
            raise NetlistError(f"{path}: yosys-filterlib output line {number} cannot be read: {line}")
        names = tuple(unquoted(name) for name in NAME_LIST.findall(match["names"] or ""))
        if match["end"] == "{":
            group = Group(match["kind"], names, {}, [])
            stack[-1].groups.append(group)
            stack.append(group)
        elif match["value"] is not None:
            stack[-1].attributes[match["kind"]] = unquoted(match["value"])
        else:
            stack[-1].groups.append(Group(match["kind"], names, {}, []))
    if len(stack) != 1 or len(root.groups) != 1 or root.groups[0].kind != "library":
        raise NetlistError(f"{path}: yosys-filterlib gave no single library group")
    cells = {}
    for group in root.groups[0].groups:
        if group.kind != "cell":
            continue
        if len(group.names) != 1:
            raise NetlistError(f"{path}: a cell group has {len(group.names)} names")
        if group.names[0] in cells:
            raise NetlistError(f"{path}: cell {group.names[0]} is defined twice")
        cells[group.names[0]] = group
    if not cells:
        raise NetlistError(f"{path}: no cells")
    return cells


@functools.lru_cache(maxsize=None)
def liberty_cell(path, name):
    """The cell's pins, functions and storage, from the Liberty file at path."""
    groups = liberty_groups(path)
    if name not in groups:
        raise NetlistError(f"cell {name} is not in {path}")
    group = groups[name]
    where = f"cell {name} in {path}"

    def function(text, what):
        try:
            return parse_function(text)
        except NetlistError as error:
            raise NetlistError(f"{where}: {what}: {error}") from None

    for child in group.groups:
        if child.kind in ("bus", "bundle", "statetable", "ff_bank", "latch_bank"):
            raise NetlistError(f"{where}: a {child.kind} group is not modelled")
    inputs, outputs, power, storages = [], {}, set(), []
    for child in group.groups:
        if child.kind == "pg_pin":
            power.update(child.names)
        elif child.kind in ("ff", "latch"):
            storages.append(child)
        elif child.kind == "pin":
            direction = child.attributes.get("direction")
            for pin in child.names:
                if direction == "input":
                    inputs.append(pin)
                elif direction == "output":
                    if "three_state" in child.attributes:
                        raise NetlistError(f"{where}: pin {pin} is a three-state output, which is not modelled")
                    if "function" not in child.attributes:
                        raise NetlistError(f"{where}: output pin {pin} has no function")
                    outputs[pin] = function(child.attributes["function"], f"pin {pin}")
                elif direction != "internal":
                    raise NetlistError(f"{where}: pin {pin} has direction {direction}, which is not modelled")
    if len(storages) > 1:
        raise NetlistError(f"{where}: {len(storages)} ff or latch groups, one is modelled")
    storage = None
    known = set(inputs)
    if storages:
        stored = storages[0]
        if len(stored.names) != 2:
            raise NetlistError(f"{where}: the {stored.kind} group names {len(stored.names)} variables, not 2")
        expressions = {}
        for key in ("clear", "preset", "enable", "data_in", "clocked_on", "next_state"):
            if key in stored.attributes:
                expressions[key] = function(stored.attributes[key], key)
                # next_state may read the stored value itself
                allowed = known | ({stored.names[0], stored.names[1]} if key == "next_state" else set())
                if not variables(expressions[key]) <= allowed:
                    raise NetlistError(f"{where}: {key} reads a name that is not an input pin")
        both = None
        if "clear" in expressions and "preset" in expressions:
            levels = {"L": 0, "H": 1}
            codes = (stored.attributes.get("clear_preset_var1"), stored.attributes.get("clear_preset_var2"))
            if any(code not in levels for code in codes):
                raise NetlistError(f"{where}: clear_preset_var1 and 2 are {codes}; only L and H are modelled")
            both = (levels[codes[0]], levels[codes[1]])
        if stored.kind == "latch" and not {"enable", "data_in"} <= set(expressions):
            raise NetlistError(f"{where}: a latch without enable and data_in is not modelled")
        if stored.kind == "ff" and not {"clocked_on", "next_state"} <= set(expressions):
            raise NetlistError(f"{where}: a flip-flop without clocked_on and next_state is not modelled")
        storage = Storage(stored.kind, stored.names[0], stored.names[1], expressions.get("clear"),
                          expressions.get("preset"), both, expressions.get("enable"), expressions.get("data_in"),
                          expressions.get("clocked_on"), expressions.get("next_state"))
        known |= {storage.state, storage.inverse}
    for pin, expression in outputs.items():
        if not variables(expression) <= known:
            unknown = sorted(variables(expression) - known)
            raise NetlistError(f"{where}: pin {pin} reads {', '.join(unknown)}, which is no input pin or state")
    return Cell(name, tuple(inputs), outputs, frozenset(power), storage)


# ---- Core netlist --------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Driver:
    kind: str       # "input", "constant" or "instance"
    name: str = ""  # primary input bit, or driving instance
    pin: str = ""   # driving instance's output pin
    value: int = 0  # constant bit


@dataclasses.dataclass
class Instance:
    name: str
    cell: Cell
    inputs: dict    # input pin: Driver
    reads: tuple    # input pins that the output functions read
    multiplier: int = 1  # the cell attribute m: parallel copies in the decks


@dataclasses.dataclass
class Core:
    path: Path
    kit: str
    module: str
    ports: dict      # primary input port: its bit names, as the vector header names them
    instances: dict  # instance name: Instance
    order: tuple     # instance names, every driver before what it drives

    @property
    def inputs(self):
        """Every primary input bit name."""
        return tuple(bit for bits in self.ports.values() for bit in bits)

    @property
    def states(self):
        """Flip-flop and latch instance names."""
        return tuple(name for name, instance in self.instances.items() if instance.cell.storage)


def kit_named(kit_name, where):
    try:
        return kits.kit(kit_name, check_installed=False)
    except kits.KitError as error:
        raise NetlistKitError(f"{where}: {error}") from None


def marked(table, key, what, path):
    """A Yosys attribute as a truth value: a binary string or a number."""
    value = table.get(key, 0)
    if isinstance(value, int):
        return bool(value)
    if isinstance(value, str) and value and set(value) <= {"0", "1"}:
        return "1" in value
    raise NetlistError(f"{path}: {what} has {key} {value!r}, not a binary number")


def mapping(value, what, path):
    """value, which must be a JSON object."""
    if not isinstance(value, dict):
        raise NetlistError(f"{path}: {what} is not a JSON object")
    return value


def top_module(design, path):
    modules = mapping(mapping(design, "the netlist", path).get("modules"), "modules", path)
    if not modules:
        raise NetlistError(f"{path}: no modules")
    tops = []
    for name, module in modules.items():
        attributes = mapping(mapping(module, f"module {name}", path).get("attributes", {}),
                             f"module {name} attributes", path)
        if marked(attributes, "top", f"module {name}", path):
            tops.append(name)
    if len(tops) > 1:
        raise NetlistError(f"{path}: modules {', '.join(sorted(tops))} are all marked top")
    if tops:
        return tops[0], modules
    if len(modules) == 1:
        return next(iter(modules)), modules
    raise NetlistError(f"{path}: {len(modules)} modules and none marked top")


def bit_names(name, port, path):
    """The vector header names of a port's bits, least significant bit first."""
    bits = port.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"{path}: port {name} has no bits")
    if len(bits) == 1:
        return [name]
    offset = port.get("offset", 0)
    if not isinstance(offset, int):
        raise NetlistError(f"{path}: port {name} has offset {offset!r}")
    # an ascending range [0:3] lists its bits from the highest index
    if marked(port, "upto", f"port {name}", path):
        return [f"{name}[{offset + len(bits) - 1 - index}]" for index in range(len(bits))]
    return [f"{name}[{offset + index}]" for index in range(len(bits))]


def net_labels(module, path):
    """A readable name of every net bit, for messages; shown names first."""
    nets = mapping(module.get("netnames", {}), "netnames", path)
    labels = {}
    for name in sorted(nets, key=lambda name: (bool(mapping(nets[name], f"net {name}", path).get("hide_name")), name)):
        bits = nets[name].get("bits", [])
        for index, bit in enumerate(bits if isinstance(bits, list) else []):
            if isinstance(bit, int):
                labels.setdefault(bit, name if len(bits) == 1 else f"{name}[{index}]")
    return labels


def multiplier_of(entry, name, path):
    """The instance's m attribute, 1 without one; Yosys writes integers as 32-bit binary strings."""
    value = mapping(entry.get("attributes", {}), f"instance {name} attributes", path).get("m", 1)
    if isinstance(value, str) and len(value) == 32 and set(value) <= {"0", "1"}:
        value = int(value, 2)
    elif isinstance(value, str) and value.isdigit():
        value = int(value)
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise NetlistError(f"{path}: instance {name} has m {value!r}, not a whole number of at least 1")
    return value


def load_core(json_path, kit_name):
    """The core of a flattened Yosys JSON netlist of the named kit's cells."""
    path = Path(json_path)
    kit = kit_named(kit_name, path)
    try:
        liberty = liberty_path(kit)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None
    try:
        design = json.loads(path.read_text())
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} line {error.lineno}: not JSON: {error.msg}") from None
    module_name, modules = top_module(design, path)
    module = modules[module_name]
    labels = net_labels(module, path)
    ports, drivers = {}, {}

    def drive(bit, driver, what):
        if not isinstance(bit, int) or isinstance(bit, bool):
            raise NetlistError(f"{path}: {what} drives {bit!r}, not a net")
        if bit in drivers:
            raise NetlistError(f"{path}: net {labels.get(bit, bit)} has two drivers, {what} among them")
        drivers[bit] = driver

    for name, port in mapping(module.get("ports", {}), "ports", path).items():
        direction = mapping(port, f"port {name}", path).get("direction")
        if direction == "output":
            continue
        if direction != "input":
            raise NetlistError(f"{path}: port {name} has direction {direction}; only input and output are modelled")
        names = bit_names(name, port, path)
        ports[name] = tuple(names)
        for bit, bit_name in zip(port["bits"], names):
            drive(bit, Driver("input", bit_name), f"input {bit_name}")

    pending = {}
    for name, entry in mapping(module.get("cells", {}), "cells", path).items():
        where = f"{path}: instance {name}"
        cell_type = mapping(entry, f"instance {name}", path).get("type")
        connections = mapping(entry.get("connections", {}), f"instance {name} connections", path)
        if not isinstance(cell_type, str):
            raise NetlistError(f"{where}: no cell type")
        # flatten leaves a $scopeinfo cell, with no connections, for each module it removed
        if cell_type == "$scopeinfo" and not connections:
            continue
        blackbox = cell_type in modules and marked(modules[cell_type].get("attributes", {}), "blackbox",
                                                   f"module {cell_type}", path)
        if cell_type in modules and not blackbox:
            raise NetlistError(f"{where}: module {cell_type} is not flattened")
        try:
            cell = liberty_cell(liberty, cell_type)
        except NetlistError as error:
            raise NetlistError(f"{where}: {error}") from None
        wires = {}
        for pin, bits in connections.items():
            if pin in cell.power:
                continue
            if pin not in cell.inputs and pin not in cell.outputs:
                raise NetlistError(f"{where}: cell {cell_type} has no pin {pin}")
            if not isinstance(bits, list) or len(bits) != 1:
                count = len(bits) if isinstance(bits, list) else "no"
                raise NetlistError(f"{where}: pin {pin} has {count} bits, not 1")
            if pin in cell.outputs:
                drive(bits[0], Driver("instance", name, pin), f"instance {name} pin {pin}")
            else:
                wires[pin] = bits[0]
        missing = [pin for pin in cell.inputs if pin not in wires]
        if missing:
            raise NetlistError(f"{where}: input pin {missing[0]} of {cell_type} is not connected")
        pending[name] = (cell, wires, multiplier_of(entry, name, path))

    states = {name for name, (cell, wires, multiplier) in pending.items() if cell.storage}
    clashes = sorted(states & {bit for bits in ports.values() for bit in bits})
    if clashes:
        raise NetlistError(f"{path}: instance {clashes[0]} has the name of a primary input bit")

    instances = {}
    for name, (cell, wires, multiplier) in pending.items():
        inputs = {}
        for pin, bit in wires.items():
            if bit in ("0", "1"):
                inputs[pin] = Driver("constant", value=int(bit))
            elif isinstance(bit, str):
                raise NetlistError(f"{path}: instance {name}: pin {pin} is tied to {bit!r}, not 0 or 1")
            elif bit not in drivers:
                raise NetlistError(f"{path}: instance {name}: pin {pin} is on net {labels.get(bit, bit)}, "
                                   "which nothing drives")
            else:
                inputs[pin] = drivers[bit]
        if cell.storage:
            read = set().union(*(variables(function) for function in cell.outputs.values()))
            reads = tuple(pin for pin in cell.inputs if pin in read)
        else:
            reads = cell.inputs
        instances[name] = Instance(name, cell, inputs, reads, multiplier)
    return Core(path, kit.name, module_name, ports, instances, evaluation_order(instances, path))


def evaluation_order(instances, path):
    """Instance names with every driver first; a combinational loop stops."""
    sorter = graphlib.TopologicalSorter()
    for name in sorted(instances):
        instance = instances[name]
        sources = {instance.inputs[pin].name for pin in instance.reads if instance.inputs[pin].kind == "instance"}
        sorter.add(name, *sorted(sources))
    try:
        return tuple(sorter.static_order())
    except graphlib.CycleError as error:
        cycle = error.args[1][:-1]
        start = cycle.index(min(cycle))
        cycle = cycle[start:] + cycle[:start]
        raise NetlistError(f"{path}: combinational loop through instance {cycle[0]} "
                           f"({' -> '.join(cycle + [cycle[0]])})") from None


# ---- Partition -----------------------------------------------------------------

def read_lines(path, what):
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such {what}") from None


def load_partition(partition_path, core):
    """Each instance's half, 'L' or 'R', from the partition file.

    One rule a line, ``L PATTERN`` or ``R PATTERN``; the first rule that
    matches wins. A rule matches an instance whose name equals PATTERN, or
    whose name PATTERN matches as a shell glob (fnmatch.fnmatchcase). In a
    glob, ``[`` opens a set, and fnmatch has no backslash escape, so a
    bracket is matched literally only by a set of its own: ``[[]`` for
    ``[`` and ``[]]`` for ``]``. The glob ``s[[]0]*`` thus matches the names
    that start with ``s[0]``, while ``s[0]*`` matches those that start with
    ``s0``. Blank lines and lines starting with # are skipped. An instance
    that no rule matches stops with its name.
    """
    path = Path(partition_path)
    rules = []
    for number, line in enumerate(read_lines(path, "partition file"), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2 or fields[0] not in HALVES:
            raise NetlistError(f"{path} line {number}: a rule is 'L PATTERN' or 'R PATTERN', not {text!r}")
        rules.append((fields[0], fields[1]))
    if not rules:
        raise NetlistError(f"{path}: no rules")
    halves = {}
    for name in sorted(core.instances):
        for half, pattern in rules:
            if name == pattern or fnmatch.fnmatchcase(name, pattern):
                halves[name] = half
                break
        else:
            raise NetlistError(f"{path}: no rule matches instance {name} of {core.path}")
    return halves


# ---- Vectors -------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Vector:
    label: str
    path: Path
    line: int
    signals: dict   # header name: 0 or 1


def load_vectors(vector_path, core):
    """The vectors of a vector file, checked against the core.

    The first line names the signals in order, separated by spaces: primary
    input bits as ``name[i]`` where the port is wider than one bit and as
    ``name`` for a one-bit port, and flip-flop and latch instances by their
    instance name for their stored value, as after a scan load. Every primary
    input bit and every flip-flop and latch is named once. Each further line
    is one vector, a string of 0 and 1 with one character a signal, with an
    optional label after a space; the default label is the line number. Blank
    lines and lines starting with # are skipped.
    """
    path = Path(vector_path)
    header, header_line, vectors, labels = None, 0, [], {}
    for number, line in enumerate(read_lines(path, "vector file"), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if header is None:
            header, header_line = text.split(), number
            check_header(header, core, path, number)
            continue
        fields = text.split(maxsplit=1)
        bits = fields[0]
        if set(bits) - {"0", "1"}:
            raise NetlistError(f"{path} line {number}: a vector is a string of 0 and 1, not {bits!r}")
        if len(bits) != len(header):
            raise NetlistError(f"{path} line {number}: {len(bits)} bits, but line {header_line} names "
                               f"{len(header)} signals")
        label = fields[1].strip() if len(fields) > 1 else str(number)
        if label in labels:
            raise NetlistError(f"{path} line {number}: label {label} is also on line {labels[label]}")
        labels[label] = number
        vectors.append(Vector(label, path, number, dict(zip(header, (int(bit) for bit in bits)))))
    if header is None:
        raise NetlistError(f"{path}: no header line")
    if not vectors:
        raise NetlistError(f"{path}: no vectors")
    return vectors


def check_header(header, core, path, number):
    wanted = set(core.inputs) | set(core.states)
    seen = set()
    for name in header:
        if name in seen:
            raise NetlistError(f"{path} line {number}: signal {name} is named twice")
        if name not in wanted:
            hint = ""
            if name in core.ports:
                hint = f"; port {name} is {len(core.ports[name])} bits wide, named bit by bit"
            raise NetlistError(f"{path} line {number}: {name} is neither a primary input bit nor a "
                               f"flip-flop or latch of {core.path}{hint}")
        seen.add(name)
    missing = sorted(wanted - seen)
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise NetlistError(f"{path} line {number}: the header does not name {shown}")


# ---- Evaluation ----------------------------------------------------------------

@dataclasses.dataclass
class InstanceState:
    cell: str
    half: str        # "L" or "R"
    inputs: dict     # input pin: 0 or 1
    lows: dict       # input pin: "own", "other" or "true"
    stored: tuple = ()   # (state variable, 0 or 1) of a flip-flop or latch


@dataclasses.dataclass
class VectorState:
    label: str
    instances: dict  # instance name: InstanceState


def other_half(half):
    """The half that is not half."""
    if half not in HALVES:
        raise NetlistError(f"no half {half!r}")
    return HALVES[1 - HALVES.index(half)]


def ground(driver, half, halves, core):
    """Where the driver of an input sits when it drives low."""
    if driver.kind != "instance":
        return "true"
    # tie outputs count as true ground, though a tie-low cell powered from a
    # virtual ground pulls its output only down to that ground
    if core.instances[driver.name].cell.tie:
        return "true"
    return "own" if halves[driver.name] == half else "other"


def signal(driver, vector, outputs):
    if driver.kind == "constant":
        return driver.value
    if driver.kind == "input":
        return vector.signals[driver.name]
    return outputs[driver.name][driver.pin]


def forced(storage, inputs):
    """(state, inverse) that the inputs force on a flip-flop or latch, or None."""
    clear = storage.clear is not None and value_of(storage.clear, inputs)
    preset = storage.preset is not None and value_of(storage.preset, inputs)
    if clear and preset:
        return storage.both
    if clear:
        return (0, 1)
    if preset:
        return (1, 0)
    if storage.kind == "latch" and value_of(storage.enable, inputs):
        data = value_of(storage.data, inputs)
        return (data, 1 - data)
    return None


def evaluate(core, halves, vectors):
    """Every instance's input values and input-low grounds, for every vector.

    Flip-flop and latch outputs take the stored value from the vector. A
    vector whose inputs force a different value on a flip-flop or latch (an
    active clear or preset, or a transparent latch) stops with its line.
    """
    for name in core.instances:
        if halves.get(name) not in HALVES:
            raise NetlistError(f"{core.path}: instance {name} has no half")
    lows = {name: {pin: ground(driver, halves[name], halves, core) for pin, driver in instance.inputs.items()}
            for name, instance in core.instances.items()}
    wanted = set(core.inputs) | set(core.states)
    results = []
    for vector in vectors:
        if set(vector.signals) != wanted:
            raise NetlistError(f"{vector.path} line {vector.line}: the vector does not set the signals of {core.path}")
        outputs = {}
        for name in core.order:
            instance = core.instances[name]
            values = {pin: signal(instance.inputs[pin], vector, outputs) for pin in instance.reads}
            storage = instance.cell.storage
            if storage:
                values[storage.state] = vector.signals[name]
                values[storage.inverse] = 1 - vector.signals[name]
            outputs[name] = {pin: value_of(function, values) for pin, function in instance.cell.outputs.items()}
        states = {}
        for name, instance in core.instances.items():
            inputs = {pin: signal(driver, vector, outputs) for pin, driver in instance.inputs.items()}
            storage = instance.cell.storage
            if storage:
                held = vector.signals[name]
                force = forced(storage, inputs)
                if force is not None and force != (held, 1 - held):
                    raise NetlistError(f"{vector.path} line {vector.line}: {storage.kind} {name} stores {held}, "
                                       f"but its inputs force {storage.state}={force[0]} {storage.inverse}={force[1]}")
            stored = (storage.state, vector.signals[name]) if storage else ()
            states[name] = InstanceState(instance.cell.name, halves[name], inputs, dict(lows[name]), stored)
        results.append(VectorState(vector.label, states))
    return results


def leakage_states(vector_states):
    """The distinct cell states that the core uses, for the leakage tables.

    Each is a triple (cell, inputs, lows): cell is the cell name; inputs is a
    tuple of (pin, value) pairs over every input pin, sorted by pin, with
    value 0 or 1, and for a flip-flop or latch also its Liberty state
    variable (IQ) with the stored value; lows is a tuple of (pin, ground)
    pairs over the input pins at 0 only, sorted by pin, with ground "own",
    "other" or "true".
    """
    found = set()
    for vector_state in vector_states:
        for state in vector_state.instances.values():
            inputs = tuple(sorted([*state.inputs.items(), *([state.stored] if state.stored else [])]))
            lows = tuple(sorted((pin, state.lows[pin]) for pin, value in state.inputs.items() if value == 0))
            found.add((state.cell, inputs, lows))
    return found
