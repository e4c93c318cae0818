# ------------------------------------------------------------------------------
# leakage.py : signed leakage tables of core cells
# ------------------------------------------------------------------------------
"""Signed ground-pin current of each cell state against its virtual ground.

A state is a triple (cell, inputs, lows). inputs is a sorted tuple of
(pin, 0 or 1) for every input pin; lows is a sorted tuple of (pin, level)
for the inputs at 0, level being 'own' (the cell's own virtual ground),
'other' (the other half's virtual ground) or 'true' (0 V).

One ngspice deck holds every state of one cell at one corner and
temperature: an instance a state, each with a zero-volt ammeter from its
ground pin to the swept node VG, and on SKY130 one from VNB to 0 V. Inputs
at 1 sit at the corner's supply, inputs low on 'own' on VG, on 'other' on
the second swept node VO, on 'true' at 0 V. VG sweeps from 0 V to the
supply less HEADROOM in a fixed count of points, 5 mV apart below 0.1 V;
where a state has an 'other' input, VO sweeps the same range in
OTHER_POINTS even steps. The deck is one DC sweep of a step count: the
supply ramps up from 0 V, then VG runs up at one VO and down at the next,
and then the whole path is run back; the two directions must agree.
ngspice writes one raw file, and spicelib's RawRead reads it.

The ground current is positive when it leaves the cell's ground pin into
VG. The body current (SKY130's VNB) is positive when it leaves the cell
through VNB; it never reaches the sensor and is kept apart. SG13G2 cells
have no body pin: the kit's netlists put the nMOS body on VSS ("Design
review of the architecture", DR5), so their junction current is inside the
ground current. The
current of an input pin is not in the table: it returns through the
driver.

Flip-flops and latches are refused, because a state does not carry the
stored value.
"""

import argparse
import concurrent.futures
import dataclasses
import functools
import itertools
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

import numpy
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from . import kits, netlist, spice

# VG grid: 5 mV to 0.1 V, where the junction current saturates within a
# few thermal voltages, then 32 steps (50 mV on SKY130 at 1.8 V)
FINE_TOP = 0.1
FINE_POINTS = 21
COARSE_POINTS = 33
OTHER_POINTS = 35
# supply steps from 0 V before the first grid point
RAMP_POINTS = 60
# ngspice's default gmin of 1e-12 S exceeds the channel leakage of most states
GMIN = 1e-18
# default abstol (1 pA) accepts unconverged fA currents, up to 88% off on
# sky130_fd_sc_hd__nand2_1. At 1e-19 the SKY130 decks of o22ai_1 (sf,
# 27 C), a21oi_1 (ss, 0 C) and others fall back to transient operating
# points, while 1e-17 runs them and agrees with 1e-19 wherever both run
# within 0.23 of 1% or 0.1 fA (inv_1, nand2_1, nor2_1 and a21oi_1 at tt
# 27 C, ss 0 C and ff 85 C, every state). SG13G2's models stall below
# 1e-15 at gmin 1e-18 (nand2_1, ss, 27 C), so its entries hold to about 1%
# or 1 fA (0.35 fA against 1e-16 on inv_1, tt, 27 C). A tighter reltol
# stalls or fails at ss and 0 C.
ABSTOL = {"sky130": 1e-17, "sg13g2": 1e-15}
# where Newton stalls, ngspice falls back to gmin and source stepping, which
# end in a converged solution, and then to a transient operating point, which
# left the same wrong point sweeping up and down (sg13g2_nand2_1, tt, 27 C,
# abstol 1e-19); raised iteration limits make stalls rare, a transient
# operating point fails the run, and the up and down sweeps must agree within
# 0.5% or an absolute floor, which on SG13G2 follows its abstol; on SKY130
# it is the 0.1 fA resolution of the gmin check, since the ground current of
# sky130_fd_sc_hd__conb_1 is 0 or 5.55e-17 A, the rounding of a sum, from
# one direction to the other (tt, 27 C)
ITERATIONS = 500
AGREEMENT = {"sky130": (0.005, 1e-16), "sg13g2": (0.005, 2.5e-15)}
FALLBACK = re.compile(r"^Note: Transient op started", re.M)
TEMPERATURES = (0, 27, 85)
LEVELS = ("own", "other", "true")
# sweep top below the supply, tried in turn: with less than about 0.25 V
# across a cell every device is off, and at ss and 0 C ngspice can fall back
# to a transient operating point near the top (sky130_fd_sc_hd__a21bo_1);
# such a run is never accepted, and the next lower top is tried
HEADROOMS = (0.1, 0.15, 0.2, 0.25, 0.3)
# monotone cubic on an asinh scale, logarithmic above 10 fA and linear
# below: the best of five schemes at the midpoints of a grid of twice the
# density (nand2_1 and inv_1 on SKY130, nand2_1 on SG13G2)
SCALE = 1e-14
# voltage tolerance of the grid and of a lookup
SLACK = 1e-6
COLUMNS = ("inputs", "lows", "own_v", "other_v", "ground_a", "body_a")
ROOT = Path(__file__).resolve().parents[1]


class LeakageError(RuntimeError):
    """A state, deck, run or table that cannot be used."""


class SweepError(LeakageError):
    """A sweep that fell back to a transient operating point or whose two
    directions disagree; a lower top may run."""


@dataclasses.dataclass(frozen=True)
class Library:
    spice: str           # below PDK_ROOT
    ground: str
    body: str | None
    supplies: tuple


LIBRARIES = {
    "sky130": Library("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                      "VGND", "VNB", ("VPWR", "VPB")),
    "sg13g2": Library("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                      "VSS", None, ("VDD",)),
}


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple          # subcircuit order
    inputs: frozenset    # input pins from the liberty file
    stored: str | None   # Liberty state variable of a flip-flop or latch
    text: str            # subcircuit and the subcircuits it calls


# ---- Kit data ----------------------------------------------------------------

def library(kit_name):
    kits.kit(kit_name)
    return LIBRARIES[kit_name]


def kit_file(relative):
    path = Path(os.environ["PDK_ROOT"]) / relative
    if not path.exists():
        raise LeakageError(f"{path}: no such file")
    return path


def supply(kit_name, corner, limits=None):
    """The corner's supply in the specification's limits file."""
    kit = kits.kit(kit_name, check_installed=False)
    limits = Path(limits or ROOT / "signoff" / f"bics_{kit_name}.limits.toml")
    try:
        specification = tomllib.loads(limits.read_text())
    except FileNotFoundError:
        raise LeakageError(f"{limits}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise LeakageError(f"{limits}: {error}") from None
    if specification.get("kit") != kit.signoff_kit:
        raise LeakageError(f"{limits}: kit {specification.get('kit')!r} is not {kit.signoff_kit!r}")
    found = [entry for entry in specification.get("corner", []) if entry.get("name") == corner]
    if len(found) != 1 or not isinstance(found[0].get("vdd"), (int, float)):
        raise LeakageError(f"{limits}: no single corner {corner!r} with a vdd")
    return float(found[0]["vdd"])


def grids(vdd, headroom=HEADROOMS[0]):
    """The swept VG and VO voltages of a supply, up to headroom below it."""
    span = vdd - headroom
    own = numpy.concatenate([numpy.linspace(0.0, FINE_TOP, FINE_POINTS),
                             numpy.linspace(FINE_TOP, span, COARSE_POINTS)[1:]])
    return own, numpy.linspace(0.0, span, OTHER_POINTS)


def nearest(values, grid, what):
    """Grid index of each value; a value off the grid raises."""
    values = numpy.atleast_1d(numpy.asarray(values, float))
    index = numpy.abs(values[:, None] - grid[None, :]).argmin(axis=1)
    if (numpy.abs(values - grid[index]) > SLACK).any():
        raise LeakageError(f"{what}: a voltage is off the grid of {len(grid)} points to {grid[-1]:g} V")
    return index


@functools.lru_cache(maxsize=None)
def subcircuits(path):
    """{name: (pins, lines)} of a cell library, continuation lines joined."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    found, name, body = {}, None, []
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, body = words[1], [line]
        elif keyword == ".ends" and name:
            body.append(line)
            pins = tuple(word for word in body[0].split()[2:] if "=" not in word)
            found[name] = (pins, body)
            name = None
        elif name:
            body.append(line)
    return found


def cell(kit_name, name):
    """A kit cell: its pins, inputs, whether it stores, and its netlist."""
    kit_library = library(kit_name)
    spice_path = kit_file(kit_library.spice)
    known = subcircuits(str(spice_path))
    if name not in known:
        raise LeakageError(f"kit {kit_name}: no cell {name!r} in {spice_path}")
    # pins and storage from the netlist step's Liberty reader
    try:
        described = netlist.liberty_cell(netlist.liberty_path(kits.kit(kit_name)), name)
    except netlist.NetlistError as error:
        raise LeakageError(f"kit {kit_name}: {error}, so its inputs are unknown") from None
    # subcircuits the cell calls
    wanted, order = [name], []
    while wanted:
        current = wanted.pop()
        if current in order:
            continue
        order.append(current)
        for line in known[current][1]:
            if line[:1].lower() == "x":
                words = [word for word in line.split() if "=" not in word]
                if words[-1] in known:
                    wanted.append(words[-1])
    text = "\n".join("\n".join(known[each][1]) for each in reversed(order)) + "\n"
    stored = described.storage.state if described.storage else None
    return Cell(name, known[name][0], frozenset(described.inputs), stored, text)


# ---- States ------------------------------------------------------------------

def other(state):
    """Whether a state has an input low on the other half's ground."""
    return any(level == "other" for _, level in state[2])


def check(kit_name, state, found=None):
    """The state's cell after checking the state against it."""
    if not (isinstance(state, tuple) and len(state) == 3):
        raise LeakageError(f"state {state!r} is not a triple (cell, inputs, lows)")
    name, inputs, lows = state
    found = found or cell(kit_name, name)
    try:
        values = dict(inputs)
        levels = dict(lows)
    except (TypeError, ValueError):
        raise LeakageError(f"state {state!r}: inputs and lows must be (pin, value) pairs") from None
    if tuple(sorted(values.items())) != tuple(inputs) or tuple(sorted(levels.items())) != tuple(lows):
        raise LeakageError(f"state {state!r}: inputs and lows must be sorted tuples without repeats")
    wanted = set(found.inputs) | ({found.stored} if found.stored else set())
    if set(values) != wanted:
        stored = f" and the stored value {found.stored}" if found.stored else ""
        raise LeakageError(f"state {state!r}: inputs must be exactly {sorted(found.inputs)}{stored}")
    if any(value not in (0, 1) or isinstance(value, bool) for value in values.values()):
        raise LeakageError(f"state {state!r}: an input value is not 0 or 1")
    if set(levels) != {pin for pin, value in values.items() if value == 0 and pin != found.stored}:
        raise LeakageError(f"state {state!r}: lows must name exactly the inputs at 0")
    if any(level not in LEVELS for level in levels.values()):
        raise LeakageError(f"state {state!r}: a low level is not one of {', '.join(LEVELS)}")
    return found


def all_states(kit_name, name, levels=("own",)):
    """Every input state of a cell with each low at each of the levels."""
    found = cell(kit_name, name)
    pins = sorted(found.inputs)
    states = []
    stored = [((found.stored, 0),), ((found.stored, 1),)] if found.stored else [()]
    for values in itertools.product((0, 1), repeat=len(pins)):
        low_pins = [pin for pin, value in zip(pins, values) if value == 0]
        for chosen in itertools.product(levels, repeat=len(low_pins)):
            for kept in stored:
                inputs = tuple(sorted([*zip(pins, values), *kept]))
                states.append((name, inputs, tuple(zip(low_pins, chosen))))
    return states


def key(inputs, lows):
    """The inputs and lows columns of a state."""
    return (" ".join(f"{pin}={value}" for pin, value in inputs) or "-",
            " ".join(f"{pin}={level}" for pin, level in lows) or "-")


# ---- Deck and run --------------------------------------------------------------

def path(vdd, swept, headroom=HEADROOMS[0]):
    """Supply, VG and VO at each step: the supply ramp, then VG up and down
    in turn with VO a column a pass, then the same path back."""
    own_grid, other_grid = grids(vdd, headroom)
    own, second = [], []
    for column, volts in enumerate(other_grid if swept else other_grid[:1]):
        rows = own_grid if column % 2 == 0 else own_grid[::-1]
        own += list(rows)
        second += [volts] * len(rows)
    supply_path = numpy.concatenate([ramp(vdd), numpy.full(2 * len(own), vdd)])
    zeros = numpy.zeros(RAMP_POINTS)
    return (supply_path, numpy.concatenate([zeros, own, own[::-1]]),
            numpy.concatenate([zeros, second, second[::-1]]))


def ramp(vdd):
    """The supply's RAMP_POINTS steps from 0 V up to below vdd."""
    return numpy.linspace(0.0, vdd, RAMP_POINTS + 1)[:-1]


def source(name, node, values):
    """A behavioural source that follows v(x) through values."""
    pairs = [f"{index},{volts:.15g}" for index, volts in enumerate(values)]
    lines = [f"{name} {node} 0 V=pwl(v(x),"]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + ",".join(pairs[start:start + 8]) + ("," if start + 8 < len(pairs) else ")"))
    return "\n".join(lines)


def instance_nodes(kit_name, found, index, state, low_nodes, body_node):
    """The nodes of state's instance: ground on g{index}, inputs at 1 on
    vdd, inputs at 0 on low_nodes of their level, outputs left open."""
    kit_library = library(kit_name)
    values, levels = dict(state[1]), dict(state[2])
    nodes = []
    for pin in found.pins:
        if pin == kit_library.ground:
            nodes.append(f"g{index}")
        elif pin == kit_library.body:
            nodes.append(body_node)
        elif pin in kit_library.supplies:
            nodes.append("vdd")
        elif pin in values:
            nodes.append("vdd" if values[pin] else low_nodes[levels[pin]])
        else:
            nodes.append(f"n{index}_{pin}")
    return nodes


def run_deck(folder, name, text, kit_name):
    """Runs deck text as folder/name.sp with one thread; returns the raw file.

    Fails on an ngspice error, a missing raw file and a transient operating
    point.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(spice.spiceinit(kit_name)) + "\n")
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError:
        raise LeakageError("ngspice is not installed") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^Error|aborted", output, re.M) or not raw.exists():
        raise LeakageError(f"{folder}: ngspice failed\n{output[-2000:]}")
    if FALLBACK.search(output):
        raise SweepError(f"{folder}: ngspice fell back to a transient operating point, which can leave a "
                           "wrong point")
    return raw


def deck(kit_name, corner, temperature, states, gmin=GMIN, headroom=HEADROOMS[0]):
    """The ngspice deck of every state of one cell, and its saved vectors."""
    names = {state[0] for state in states}
    if len(names) != 1:
        raise LeakageError(f"one deck holds one cell, not {sorted(names)}")
    found = cell(kit_name, names.pop())
    kit_library = library(kit_name)
    vdd = supply(kit_name, corner)
    lines = [f"* leakage of {found.name}, {kit_name} {corner} {vdd} V {temperature} C",
             *spice.header(kit_name, corner, temperature, {}, texts=[found.text]),
             f".option gmin={gmin:g} abstol={ABSTOL[kit_name]:g} itl1={ITERATIONS} itl2={ITERATIONS}",
             found.text]
    saved = ["v(vg)", "v(vo)"]
    node = {"own": "vg", "other": "vo", "true": "0"}
    for index, (_, inputs, lows) in enumerate(states, start=1):
        check(kit_name, (found.name, inputs, lows), found)
        nodes = instance_nodes(kit_name, found, index, (found.name, inputs, lows), node, f"b{index}")
        if f"g{index}" not in nodes:
            raise LeakageError(f"kit {kit_name}: {found.name} has no {kit_library.ground} pin")
        lines.append(f"X{index} {' '.join(nodes)} {found.name}")
        lines.append(f"Vground{index} g{index} vg 0")
        saved.append(f"i(vground{index})")
        if f"b{index}" in nodes:
            lines.append(f"Vbody{index} b{index} 0 0")
            saved.append(f"i(vbody{index})")
    # one DC sweep of a step count X that ramps the supply from 0 V and
    # then runs a serpentine path and back, so that no point starts cold: a
    # cold operating point falls back to a transient one at VO 0.65 V
    # (sky130_fd_sc_hd__o22ai_1, tt, 27 C) and at 0 V (same cell, sf,
    # 27 C), and ngspice's two-source .dc stalls on sg13g2_inv_1
    supply_path, own_path, other_path = path(vdd, any(other(state) for state in states), headroom)
    lines += ["Vstep x 0 0",
              source("Bsupply", "vdd", supply_path),
              source("Bown", "vg", own_path),
              source("Bother", "vo", other_path),
              ".save " + " ".join(saved), ".control",
              # half a step past the end, or rounding drops the last point
              f"dc Vstep 0 {len(own_path) - 0.5:g} 1", "write leakage.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(kit_name, corner, temperature, states, folder, gmin=GMIN):
    """Runs one cell's deck in folder and returns its CellTable, at the
    highest top of HEADROOMS whose sweep runs and agrees both ways."""
    states = sorted(set(states))
    failed = []
    for headroom in HEADROOMS:
        try:
            return run_top(kit_name, corner, temperature, states, Path(folder) / f"top_{headroom:g}", gmin,
                           headroom)
        except SweepError as error:
            failed.append(f"{headroom:g} V below the supply: {str(error).splitlines()[0]}")
    raise LeakageError(f"{folder}: no top runs; " + "; ".join(failed))


def run_top(kit_name, corner, temperature, states, folder, gmin, headroom):
    """Runs one cell's deck up to headroom below the supply."""
    from spicelib import RawRead
    from spicelib.raw.raw_classes import SpiceReadException

    text = deck(kit_name, corner, temperature, states, gmin, headroom)
    raw = run_deck(folder, "leakage", text, kit_name)
    vdd = supply(kit_name, corner)
    try:
        plots = RawRead(str(raw), verbose=False).plots
        if len(plots) != 1:
            raise LeakageError(f"{raw}: {len(plots)} plots, not one sweep out and back")
        waves = {name: plots[0].get_trace(name).get_wave() for name in saved_names(states, text)}
        half = (len(path(vdd, any(other(state) for state in states), headroom)[0]) - RAMP_POINTS) // 2
        if len(waves["v(vg)"]) != RAMP_POINTS + 2 * half:
            raise LeakageError(f"{raw}: {len(waves['v(vg)'])} sweep points, expected {RAMP_POINTS + 2 * half}")
        up = collect({name: wave[RAMP_POINTS:RAMP_POINTS + half] for name, wave in waves.items()},
                     states, vdd, raw, headroom)
        down = collect({name: wave[RAMP_POINTS + half:] for name, wave in waves.items()}, states, vdd, raw,
                       headroom)
    except (SpiceReadException, KeyError, IndexError, ValueError) as error:
        raise LeakageError(f"{raw}: unreadable raw file: {error}") from None
    table = CellTable(kit_name, corner, vdd, float(temperature), states[0][0], gmin, {}, None, headroom)
    relative, floor = AGREEMENT[kit_name]
    for (_, inputs, lows), first, second in zip(states, up, down):
        for name, one, two in (("ground", first[0], second[0]), ("body", first[1], second[1])):
            if one is None:
                continue
            allowance = numpy.maximum(relative * numpy.abs(one), floor)
            worst = numpy.unravel_index(numpy.argmax(numpy.abs(one - two) / allowance), one.shape)
            if abs(one[worst] - two[worst]) > allowance[worst]:
                raise SweepError(f"{folder}: {name} current of {' / '.join(key(inputs, lows))} at grid point "
                                   f"{tuple(int(index) for index in worst)} is {one[worst]:.4e} A sweeping up "
                                   f"and {two[worst]:.4e} A sweeping down")
        table.states[(inputs, lows)] = StateTable(table, inputs, lows, *first)
    return table


def saved_names(states, text):
    """The vectors that a deck saves."""
    names = ["v(vg)", "v(vo)"]
    for index, _ in enumerate(states, start=1):
        names.append(f"i(vground{index})")
        if f"Vbody{index} " in text:
            names.append(f"i(vbody{index})")
    return names


def collect(waves, states, vdd, raw, headroom=HEADROOMS[0]):
    """[(ground, body)] of each state on the grid, from one direction's points."""
    own, second = waves["v(vg)"], waves["v(vo)"]
    own_grid, other_grid = grids(vdd, headroom)
    swept = any(other(state) for state in states)
    shape = (len(own_grid), len(other_grid)) if swept else (len(own_grid),)
    if len(own) != math.prod(shape):
        raise LeakageError(f"{raw}: {len(own)} sweep points a direction, expected {math.prod(shape)}")
    # each row to its grid point
    rows = nearest(own, own_grid, raw)
    columns = nearest(second, other_grid, raw) if swept else nearest(second, numpy.zeros(1), raw)
    if len(set(zip(rows, columns))) != len(own):
        raise LeakageError(f"{raw}: a grid point is missing or repeated")
    found = []
    for index, state in enumerate(states, start=1):
        arrays = []
        for name in (f"i(vground{index})", f"i(vbody{index})"):
            if name not in waves:
                arrays.append(None)
                continue
            values = waves[name]
            if other(state):
                array = numpy.full(shape, numpy.nan)
                array[rows, columns] = values
            else:
                array = numpy.full(len(own_grid), numpy.nan)
                array[rows[columns == 0]] = values[columns == 0]
            arrays.append(array)
        found.append(tuple(arrays))
    return found


# ---- Tables --------------------------------------------------------------------

def within(grid, volts, what, limit="swept"):
    """A voltage inside the swept range, else an error."""
    volts = float(volts)
    if math.isnan(volts) or not -SLACK <= volts <= grid[-1] + SLACK:
        raise LeakageError(f"{what} {volts} V is outside the {limit} 0 to {grid[-1]:g} V")
    return min(max(volts, 0.0), grid[-1])


@dataclasses.dataclass
class StateTable:
    """One state's ground and body current over VG (and VO)."""
    owner: "CellTable"
    inputs: tuple
    lows: tuple
    ground: numpy.ndarray    # [own] or [own, other], A
    leaving: numpy.ndarray | None
    curves: dict = dataclasses.field(default_factory=dict, repr=False)

    @property
    def swept_other(self):
        return self.ground.ndim == 2

    @property
    def retention(self):
        """The state's Retention, or None for a state that stores nothing."""
        return self.owner.retention.get((self.inputs, self.lows))

    def axes(self):
        """The state's own and other grids; a register state's end at its retention."""
        own_grid, other_grid = grids(self.owner.vdd, self.owner.headroom)
        own_grid = own_grid[:self.ground.shape[0]]
        if self.swept_other:
            other_grid = other_grid[:self.ground.shape[1]]
        return own_grid, other_grid

    @property
    def top(self):
        """The highest virtual-ground voltage of the state's table, V."""
        return float(self.axes()[0][-1])

    @property
    def other_top(self):
        """The highest other-half voltage of the table, V, or None when not swept."""
        return float(self.axes()[1][-1]) if self.swept_other else None

    def lookup(self, name, values, own_volts, other_volts):
        own_grid, other_grid = self.axes()
        where = f"{self.owner.describe()} {' / '.join(key(self.inputs, self.lows))}:"
        limit = "held" if self.retention else "swept"
        point = [within(own_grid, own_volts, f"{where} VG", limit)]
        if other_volts is not None:
            point.append(within(other_grid, other_volts, f"{where} VO", limit))
        if len(own_grid) < 2 or (self.swept_other and len(other_grid) < 2):
            raise LeakageError(f"{where} the table holds a single grid line, which cannot be interpolated")
        if self.swept_other and other_volts is None:
            raise LeakageError(f"{where} an input is low on the other half's ground, so VO is needed")
        if name not in self.curves:
            scaled = numpy.arcsinh(values / SCALE)
            self.curves[name] = (RegularGridInterpolator((own_grid, other_grid), scaled, method="pchip")
                                 if self.swept_other else PchipInterpolator(own_grid, scaled))
        if self.swept_other:
            return float(numpy.sinh(self.curves[name]([point])[0]) * SCALE)
        return float(numpy.sinh(self.curves[name](point[0])) * SCALE)

    def currents(self, own_volts, other_volts=None):
        """Signed ground currents at arrays of points, A; every point inside the table."""
        own_grid, other_grid = self.axes()
        own_volts = numpy.asarray(own_volts, float)
        where = f"{self.owner.describe()} {' / '.join(key(self.inputs, self.lows))}:"
        if (own_volts < -SLACK).any() or (own_volts > own_grid[-1] + SLACK).any():
            raise LeakageError(f"{where} a VG lies outside 0 to {own_grid[-1]:g} V")
        if self.swept_other:
            other_volts = numpy.broadcast_to(numpy.asarray(other_volts, float), own_volts.shape)
            if (other_volts < -SLACK).any() or (other_volts > other_grid[-1] + SLACK).any():
                raise LeakageError(f"{where} a VO lies outside 0 to {other_grid[-1]:g} V")
        self.lookup("ground", self.ground, 0.0, 0.0 if self.swept_other else None)
        curve = self.curves["ground"]
        if self.swept_other:
            points = numpy.stack([numpy.clip(own_volts, 0, own_grid[-1]), numpy.clip(other_volts, 0, other_grid[-1])],
                                 axis=-1)
            return numpy.sinh(curve(points)) * SCALE
        return numpy.sinh(curve(numpy.clip(own_volts, 0, own_grid[-1]))) * SCALE

    def current(self, own_volts, other_volts=None):
        """Signed current into VG, A, positive out of the ground pin."""
        return self.lookup("ground", self.ground, own_volts, other_volts)

    def body(self, own_volts, other_volts=None):
        """Current leaving through the body pin, A."""
        if self.leaving is None:
            raise LeakageError(f"{self.owner.describe()}: the cell has no body pin; its junctions are "
                               "in the ground current")
        return self.lookup("body", self.leaving, own_volts, other_volts)


@dataclasses.dataclass(frozen=True)
class Retention:
    """Where one register state keeps its value, V."""
    held: float              # last hold level kept
    lost: float | None       # first hold level lost; None when every level held
    dc_lost: float | None    # first DC grid point lost below held; None when none

    def line(self, inputs, lows):
        values = [f"{self.held:.6f}"] + ["-" if value is None else f"{value:.6f}" for value in (self.lost, self.dc_lost)]
        return f"# retention = {';'.join(key(inputs, lows))};{';'.join(values)}"


@dataclasses.dataclass
class CellTable:
    """Every characterised state of one cell at one corner and temperature."""
    kit: str
    corner: str
    vdd: float
    temperature: float
    cell: str
    gmin: float
    states: dict             # {(inputs, lows): StateTable}
    path: Path | None
    headroom: float = HEADROOMS[0]   # sweep top below the supply
    retention: dict = dataclasses.field(default_factory=dict)   # {(inputs, lows): Retention}

    @property
    def top(self):
        return grids(self.vdd, self.headroom)[0][-1]

    def describe(self):
        where = f"{self.path}: " if self.path else ""
        return f"{where}{self.kit} {self.corner} {self.temperature:g} C {self.cell}"

    def state(self, inputs, lows):
        found = self.states.get((tuple(inputs), tuple(lows)))
        if found is None:
            columns = key(inputs, lows)
            raise LeakageError(f"{self.describe()}: no state inputs {columns[0]}, lows {columns[1]}")
        return found


def table_path(folder, kit_name, corner, temperature, cell_name):
    return Path(folder) / kit_name / f"{corner}_{float(temperature):g}C" / f"{cell_name}.csv"


def write(table, path):
    """Writes a CellTable as CSV with a commented header."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    body = any(state.leaving is not None for state in table.states.values())
    lines = ["# kurrentscale leakage table",
             f"# kit = {table.kit}", f"# corner = {table.corner}", f"# supply_v = {table.vdd:g}",
             f"# temperature_c = {table.temperature:g}", f"# cell = {table.cell}", f"# gmin_s = {table.gmin:g}",
             f"# abstol_a = {ABSTOL[table.kit]:g}",
             f"# own_points = {FINE_POINTS + COARSE_POINTS - 1}", f"# other_points = {OTHER_POINTS}",
             f"# top_v = {table.top:.6f}"]
    lines += [retention.line(*index) for index, retention in sorted(table.retention.items())]
    lines.append(",".join(COLUMNS if body else COLUMNS[:-1]))
    own_grid, other_grid = grids(table.vdd, table.headroom)
    for (inputs, lows), state in sorted(table.states.items()):
        inputs_column, lows_column = key(inputs, lows)
        for point in numpy.ndindex(state.ground.shape):
            second = f"{other_grid[point[1]]:.6f}" if len(point) == 2 else "-"
            row = [inputs_column, lows_column, f"{own_grid[point[0]]:.6f}", second, f"{state.ground[point]:.7e}"]
            if body:
                row.append(f"{state.leaving[point]:.7e}")
            lines.append(",".join(row))
    path.write_text("\n".join(lines) + "\n")
    table.path = path
    return path


def parse_pairs(text, kind, where):
    if text == "-":
        return ()
    pairs = []
    for word in text.split():
        pin, _, value = word.partition("=")
        if not pin or not value:
            raise LeakageError(f"{where}: unreadable {kind} {text!r}")
        if kind == "inputs":
            if value not in ("0", "1"):
                raise LeakageError(f"{where}: input value {value!r} is not 0 or 1")
            value = int(value)
        elif value not in LEVELS:
            raise LeakageError(f"{where}: low level {value!r} is not one of {', '.join(LEVELS)}")
        pairs.append((pin, value))
    return tuple(pairs)


def read(path, kit_name=None, corner=None, temperature=None, cell_name=None):
    """The CellTable in path; given names must match its header."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LeakageError(f"{path}: no such leakage table") from None
    header, rows, retained = {}, [], {}
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        if line.startswith("# retention = "):
            fields = line[len("# retention = "):].split(";")
            where = f"{path}:{number}"
            if len(fields) != 5:
                raise LeakageError(f"{where}: unreadable retention line {line!r}")
            try:
                held, lost, dc_lost = (None if field == "-" else float(field) for field in fields[2:])
            except ValueError:
                raise LeakageError(f"{where}: unreadable retention line {line!r}") from None
            if held is None:
                raise LeakageError(f"{where}: a retention line without the level held")
            index = (parse_pairs(fields[0], "inputs", where), parse_pairs(fields[1], "lows", where))
            if index in retained:
                raise LeakageError(f"{where}: repeated retention line")
            retained[index] = Retention(held, lost, dc_lost)
        elif line.startswith("# ") and " = " in line:
            name, _, value = line[2:].partition(" = ")
            header[name.strip()] = value.strip()
        elif line.startswith("#"):
            continue
        else:
            rows.append((number, line))
    needed = ("kit", "corner", "supply_v", "temperature_c", "cell", "gmin_s", "own_points", "other_points",
              "top_v")
    if any(name not in header for name in needed):
        raise LeakageError(f"{path}: header lacks {', '.join(name for name in needed if name not in header)}")
    try:
        vdd, temperature_c = float(header["supply_v"]), float(header["temperature_c"])
        gmin, points = float(header["gmin_s"]), (int(header["own_points"]), int(header["other_points"]))
        top = float(header["top_v"])
    except ValueError:
        raise LeakageError(f"{path}: unreadable number in the header") from None
    headroom = min(HEADROOMS, key=lambda each: abs(vdd - each - top))
    if abs(vdd - headroom - top) > SLACK:
        raise LeakageError(f"{path}: top {top:g} V is not one of the tops this tool sweeps")
    own_grid, other_grid = grids(vdd, headroom)
    if points != (len(own_grid), len(other_grid)):
        raise LeakageError(f"{path}: {points[0]} by {points[1]} points, this tool sweeps {len(own_grid)} by "
                           f"{len(other_grid)}")
    for name, given, found in (("kit", kit_name, header["kit"]), ("corner", corner, header["corner"]),
                               ("cell", cell_name, header["cell"])):
        if given is not None and given != found:
            raise LeakageError(f"{path}: {name} is {found!r}, not {given!r}")
    if temperature is not None and float(temperature) != temperature_c:
        raise LeakageError(f"{path}: temperature is {temperature_c:g} C, not {temperature} C")
    if not rows or tuple(rows[0][1].split(",")) not in (COLUMNS, COLUMNS[:-1]):
        raise LeakageError(f"{path}: the column line is not {','.join(COLUMNS)}")
    body = len(rows[0][1].split(",")) == len(COLUMNS)
    table = CellTable(header["kit"], header["corner"], vdd, temperature_c, header["cell"], gmin, {}, path, headroom,
                      retained)
    collected = {}
    for number, line in rows[1:]:
        where = f"{path}:{number}"
        words = line.split(",")
        if len(words) != (6 if body else 5):
            raise LeakageError(f"{where}: unreadable line {line!r}")
        inputs, lows = parse_pairs(words[0], "inputs", where), parse_pairs(words[1], "lows", where)
        try:
            own = float(words[2])
            second = None if words[3] == "-" else float(words[3])
            values = [float(word) for word in words[4:]]
        except ValueError:
            raise LeakageError(f"{where}: unreadable line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LeakageError(f"{where}: a current is not finite")
        swept = any(level == "other" for _, level in lows)
        if swept != (second is not None):
            raise LeakageError(f"{where}: other_v must be given exactly for states with an 'other' input")
        point = (int(nearest(own, own_grid, where)[0]),)
        if swept:
            point += (int(nearest(second, other_grid, where)[0]),)
        state = collected.setdefault((inputs, lows), {})
        if point in state:
            raise LeakageError(f"{where}: repeated grid point")
        state[point] = values
    for (inputs, lows), entries in collected.items():
        swept = any(level == "other" for _, level in lows)
        shape = (len(own_grid), len(other_grid)) if swept else (len(own_grid),)
        if (inputs, lows) in retained:
            # a register state ends where it stops holding its value
            shape = tuple(max(point[axis] for point in entries) + 1 for axis in range(len(shape)))
            if own_grid[shape[0] - 1] > retained[(inputs, lows)].held + SLACK:
                raise LeakageError(f"{path}: state {' / '.join(key(inputs, lows))} runs to "
                                   f"{own_grid[shape[0] - 1]:g} V, above the {retained[(inputs, lows)].held:g} V held")
        if len(entries) != math.prod(shape):
            raise LeakageError(f"{path}: state {' / '.join(key(inputs, lows))} has {len(entries)} of "
                               f"{math.prod(shape)} grid points")
        ground = numpy.empty(shape)
        leaving = numpy.empty(shape) if body else None
        for point, values in entries.items():
            ground[point] = values[0]
            if body:
                leaving[point] = values[1]
        table.states[(inputs, lows)] = StateTable(table, inputs, lows, ground, leaving)
    if not table.states:
        raise LeakageError(f"{path}: no rows")
    if set(retained) - set(table.states):
        raise LeakageError(f"{path}: a retention line names a state without rows")
    return table


def load(folder, kit_name, corner, temperature, cell_name):
    """The CellTable of a cell in a table folder."""
    return read(table_path(folder, kit_name, corner, temperature, cell_name), kit_name, corner, temperature,
                cell_name)


class Tables:
    """Lookups of states in a table folder, each file read once."""

    def __init__(self, folder, kit_name):
        kits.kit(kit_name, check_installed=False)
        self.folder, self.kit = Path(folder), kit_name
        self.cells = {}

    def state(self, corner, temperature, state):
        name, inputs, lows = state
        index = (corner, float(temperature), name)
        if index not in self.cells:
            self.cells[index] = load(self.folder, self.kit, corner, temperature, name)
        return self.cells[index].state(inputs, lows)


# ---- Characterisation ------------------------------------------------------------

def characterise(kit_name, states, corners, temperatures, folder, progress=print, workers=1, work=None,
                 gmin=GMIN):
    """Runs the decks of the states and writes one table a cell, corner and temperature.

    A combinational cell runs one deck a corner and temperature; a flip-flop
    or latch runs each state apart (the register module). work keeps the run
    folders (deck, log, raw); without it they are removed. Returns the table
    paths.
    """
    from . import register

    kits.kit(kit_name)
    if int(workers) < 1:
        raise LeakageError(f"workers must be at least 1, not {workers}")
    by_cell, stores = {}, {}
    for state in states:
        found = check(kit_name, state)
        by_cell.setdefault(state[0], set()).add(state)
        stores[state[0]] = found.stored is not None
    for corner in corners:
        supply(kit_name, corner)
    jobs = []
    for corner in corners:
        for temperature in temperatures:
            for name in sorted(by_cell):
                if stores[name]:
                    jobs += [(name, corner, temperature, state) for state in sorted(by_cell[name])]
                else:
                    jobs.append((name, corner, temperature, None))
    if not jobs:
        raise LeakageError("no states to characterise")
    with tempfile.TemporaryDirectory() as scratch:
        base = Path(work) if work else Path(scratch)

        def job(name, corner, temperature, state):
            run_folder = base / f"{kit_name}_{corner}_{float(temperature):g}C_{name}"
            if state is None:
                return run(kit_name, corner, temperature, by_cell[name], run_folder, gmin)
            index = sorted(by_cell[name]).index(state)
            return register.table_state(kit_name, corner, temperature, state, run_folder / f"state{index}", gmin)

        tables = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=int(workers)) as pool:
            futures = {pool.submit(job, *each): each for each in jobs}
            try:
                for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                    result = future.result()
                    name, corner, temperature, state = futures[future]
                    if state is None:
                        tables[(name, corner, temperature)] = result
                    else:
                        table = tables.setdefault((name, corner, temperature), CellTable(
                            kit_name, corner, supply(kit_name, corner), float(temperature), name, gmin, {}, None))
                        ground, body, retention = result
                        table.states[state[1:]] = StateTable(table, state[1], state[2], ground, body)
                        table.retention[state[1:]] = retention
                    progress(f"ngspice run {count} of {len(jobs)}: {kit_name} {corner} {temperature} C {name}")
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
    return sorted(write(table, table_path(folder, kit_name, corner, temperature, name))
                  for (name, corner, temperature), table in tables.items())


def compare(first, second, relative=0.01, absolute=1e-16):
    """Entries of two CellTables that differ by more than relative or absolute.

    Returns (excess, state columns, place, first value, second value), worst
    first; excess is the difference over its allowance. Entries are compared
    where both tables reach; a state whose two tables end at different rows
    or columns (a register cut at its retention) gives a row of infinite
    excess with the two tops, and grids that differ where both reach raise.
    """
    if set(first.states) != set(second.states):
        raise LeakageError(f"{first.describe()} and {second.describe()} hold different states")
    found = []
    for index, state in first.states.items():
        other = second.states[index]
        columns = ' / '.join(key(*index))
        if state.swept_other != other.swept_other:
            raise LeakageError(f"{first.describe()} and {second.describe()}: state {columns} swept on different axes")
        shape = tuple(min(one, two) for one, two in zip(state.ground.shape, other.ground.shape))
        for one, two in zip(state.axes(), other.axes()):
            reach = min(len(one), len(two))
            if not numpy.allclose(one[:reach], two[:reach], rtol=0, atol=SLACK):
                raise LeakageError(f"{first.describe()} and {second.describe()}: state {columns} on different grids")
        if state.ground.shape != other.ground.shape:
            found.append((math.inf, f"end {columns}", shape, state.top, other.top))
        window = tuple(slice(0, size) for size in shape)
        pairs = [("ground", state.ground, other.ground)]
        if state.leaving is not None:
            pairs.append(("body", state.leaving, other.leaving))
        for name, one, two in pairs:
            one, two = one[window], two[window]
            allowance = numpy.maximum(relative * numpy.abs(one), absolute)
            excess = numpy.abs(one - two) / allowance
            place = numpy.unravel_index(numpy.argmax(excess), excess.shape)
            found.append((float(excess[place]), f"{name} {columns}", place, float(one[place]),
                          float(two[place])))
    return sorted(found, key=lambda row: row[0], reverse=True)


def gmin_check(kit_name, states, corners, temperatures, folder, progress=print, workers=1, smaller=GMIN / 10):
    """Tables at GMIN and at a ten times smaller gmin, compared entry by entry.

    Returns {(corner, temperature, cell): worst comparison row}; an excess
    above 1 is a change of more than 1% of the entry and 0.1 fA.
    """
    folder = Path(folder)
    characterise(kit_name, states, corners, temperatures, folder / "nominal", progress, workers)
    characterise(kit_name, states, corners, temperatures, folder / "smaller", progress, workers, gmin=smaller)
    worst = {}
    for corner in corners:
        for temperature in temperatures:
            for name in sorted({state[0] for state in states}):
                rows = compare(load(folder / "nominal", kit_name, corner, temperature, name),
                               load(folder / "smaller", kit_name, corner, temperature, name))
                worst[(corner, temperature, name)] = rows[0]
    return worst


# ---- Command line ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kurrentscale.leakage")
    parser.add_argument("action", choices=("characterise", "gmin-check"))
    parser.add_argument("kit")
    parser.add_argument("folder")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--levels", nargs="+", default=list(LEVELS), choices=LEVELS)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temperatures", nargs="+", type=float, default=list(TEMPERATURES))
    parser.add_argument("--workers", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        states = [state for name in arguments.cells for state in all_states(arguments.kit, name, arguments.levels)]
        temperatures = [int(value) if value == int(value) else value for value in arguments.temperatures]
        start = time.monotonic()
        if arguments.action == "characterise":
            paths = characterise(arguments.kit, states, arguments.corners, temperatures, arguments.folder,
                                 workers=arguments.workers)
            print(f"{len(states)} states, {len(paths)} tables, {sum(path.stat().st_size for path in paths)} bytes, "
                  f"{time.monotonic() - start:.1f} s")
            return 0
        worst = gmin_check(arguments.kit, states, arguments.corners, temperatures, arguments.folder,
                           workers=arguments.workers)
        for (corner, temperature, name), (excess, state, place, one, two) in sorted(worst.items()):
            print(f"{corner} {temperature} C {name}: worst {excess:.3f} of the allowance, {state} at grid "
                  f"{tuple(int(index) for index in place)}, {one:.4e} A against {two:.4e} A")
        failed = [row for row in worst.values() if row[0] > 1]
        print(f"gmin check {'FAIL' if failed else 'PASS'}: {len(states)} states, {len(worst)} tables, "
              f"largest {max(row[0] for row in worst.values()):.3f} of the allowance, "
              f"{time.monotonic() - start:.1f} s")
        return 1 if failed else 0
    except (LeakageError, kits.KitError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
