# ------------------------------------------------------------------------------
# leakage.py : signed leakage tables of core cells
# ------------------------------------------------------------------------------
"""Signed ground-pin current of each cell state against its virtual ground.

A state is a triple (cell, inputs, lows). inputs is a sorted tuple of
(pin, 0 or 1) for every input pin; lows is a sorted tuple of (pin, level)
for the inputs at 0, level being 'own' (the cell's own virtual ground),
'other' (the other half's virtual ground) or 'true' (0 V).

A deck holds states of one cell at one corner and temperature: an
instance a state, each with a zero-volt ammeter from its ground pin to the
swept node VG, and on SKY130 one from VNB to 0 V. characterise gives each
state a deck of its own, because Newton's tolerance leaves the nodes of a
cell with a few tenths of a volt across it where the whole circuit's
iteration stops, so that a state's entries near the top, and whether its
two directions agree, would depend on the states run with it. Inputs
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

A flip-flop or latch state carries its stored value, and the register
module runs it; characterise takes that module's runner as an argument,
so that the register module imports this one and never the reverse. The
table types and files are in the tables module.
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

from . import kits, netlist, spice
# table types, grids and files, kept reachable here
from .tables import (ABSTOL, FINE_TOP, HEADROOMS, LEVELS, OTHER_POINTS, SCALE, SLACK, CellTable, LeakageError,
                     StateTable, Tables, grids, key, load, nearest, read, table_path, write)

# supply steps from 0 V before the first grid point
RAMP_POINTS = 60
# ngspice's default gmin of 1e-12 S exceeds the channel leakage of most states
GMIN = 1e-18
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
ROOT = Path(__file__).resolve().parents[1]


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


# ---- Characterisation ------------------------------------------------------------

def characterise(kit_name, states, corners, temperatures, folder, progress=print, workers=1, work=None,
                 gmin=GMIN, register_state=None):
    """Runs the decks of the states and writes one table a cell, corner and temperature.

    Each state runs in a deck of its own at the highest top of HEADROOMS at
    which it runs, so that no state's entries or top depend on the states
    run with it; a flip-flop or latch state runs through register_state
    (the register module's table_state, passed in so that this module never
    imports it). A table already in folder keeps its states: only the states
    it lacks run, and are added to it; a table whose header disagrees with
    the run stops it. work keeps the run folders (deck, log, raw); without
    it they are removed. Returns the table paths.
    """
    kits.kit(kit_name)
    if int(workers) < 1:
        raise LeakageError(f"workers must be at least 1, not {workers}")
    by_cell, stores = {}, {}
    for state in states:
        found = check(kit_name, state)
        by_cell.setdefault(state[0], set()).add(state)
        stores[state[0]] = found.stored is not None
    if not by_cell:
        raise LeakageError("no states to characterise")
    refused = sorted(name for name, stored in stores.items() if stored and register_state is None)
    if refused:
        raise LeakageError(f"{', '.join(refused)}: a flip-flop or latch state needs register_state "
                           "(register.table_state; on the command line, python -m kurrentscale.register)")
    for corner in corners:
        supply(kit_name, corner)
    # tables already in the folder, and the states each lacks
    kept, jobs = {}, []
    for corner in corners:
        for temperature in temperatures:
            for name in sorted(by_cell):
                existing = existing_table(kit_name, corner, temperature, name, folder, gmin)
                present = set(existing.states) if existing else set()
                kept[(name, corner, temperature)] = existing
                jobs += [(name, corner, temperature, state) for state in sorted(by_cell[name])
                         if state[1:] not in present]
    with tempfile.TemporaryDirectory() as scratch:
        base = Path(work) if work else Path(scratch)

        def job(name, corner, temperature, state):
            run_folder = (base / f"{kit_name}_{corner}_{float(temperature):g}C_{name}" /
                          f"state{sorted(by_cell[name]).index(state)}")
            if stores[name]:
                return register_state(kit_name, corner, temperature, state, run_folder, gmin)
            table = run(kit_name, corner, temperature, [state], run_folder, gmin)
            made = table.states[state[1:]]
            return made.ground, made.leaving, table.headroom

        made = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=int(workers)) as pool:
            futures = {pool.submit(job, *each): each for each in jobs}
            try:
                for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                    ground, body, result = future.result()
                    name, corner, temperature, state = futures[future]
                    table = made.setdefault((name, corner, temperature), CellTable(
                        kit_name, corner, supply(kit_name, corner), float(temperature), name, gmin, {}, None))
                    if stores[name]:
                        table.states[state[1:]] = StateTable(table, state[1], state[2], ground, body)
                        table.retention[state[1:]] = result
                    else:
                        table.states[state[1:]] = StateTable(table, state[1], state[2], ground, body, headroom=result)
                    progress(f"ngspice run {count} of {len(jobs)}: {kit_name} {corner} {temperature} C {name} "
                             f"{' / '.join(key(*state[1:]))}")
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
    paths = []
    for index in sorted(kept):
        name, corner, temperature = index
        target = table_path(folder, kit_name, corner, temperature, name)
        if index in made:
            paths.append(write(merge(kept[index], made[index]), target))
        else:
            paths.append(target)
    return sorted(paths)


def existing_table(kit_name, corner, temperature, name, folder, gmin):
    """The table of a cell already in folder, or None; a table whose
    supply, gmin or abstol differs from this run's raises."""
    target = table_path(folder, kit_name, corner, temperature, name)
    if not target.exists():
        return None
    table = read(target, kit_name, corner, temperature, name)
    vdd = supply(kit_name, corner)
    differences = []
    if abs(table.vdd - vdd) > SLACK:
        differences.append(f"supply {table.vdd:g} V, not {vdd:g} V")
    if not math.isclose(table.gmin, gmin, rel_tol=1e-6):
        differences.append(f"gmin {table.gmin:g} S, not {gmin:g} S")
    if table.abstol is not None and not math.isclose(table.abstol, ABSTOL[kit_name], rel_tol=1e-6):
        differences.append(f"abstol {table.abstol:g} A, not {ABSTOL[kit_name]:g} A")
    if differences:
        raise LeakageError(f"{target}: the table already there has {', '.join(differences)}; characterise "
                           "into another folder or remove it")
    return table


def merge(kept, made):
    """The table kept with the states made added, each at its own top; made
    itself, at its highest state top, when nothing is kept."""
    if kept is None:
        for state in made.states.values():
            state.headroom = state.below
        made.headroom = min(state.below for state in made.states.values())
        return made
    for field in ("kit", "corner", "cell"):
        if getattr(kept, field) != getattr(made, field):
            raise LeakageError(f"{kept.describe()}: new states are of {field} {getattr(made, field)!r}")
    if abs(kept.vdd - made.vdd) > SLACK or kept.temperature != made.temperature or kept.gmin != made.gmin:
        raise LeakageError(f"{kept.describe()}: new states ran at another supply, temperature or gmin")
    for index, state in made.states.items():
        if index in kept.states:
            raise LeakageError(f"{kept.describe()}: state {' / '.join(key(*index))} is already in the table")
        state.headroom = state.below
        state.owner = kept
        kept.states[index] = state
    kept.retention.update(made.retention)
    return kept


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
        window = tuple(slice(0, size) for size in shape)
        if (state.ground.shape != other.ground.shape
                or (numpy.isnan(state.ground[window]) != numpy.isnan(other.ground[window])).any()):
            # a register cut at another retention or row end
            found.append((math.inf, f"end {columns}", shape, state.top, other.top))
        pairs = [("ground", state.ground, other.ground)]
        if state.leaving is not None:
            pairs.append(("body", state.leaving, other.leaving))
        for name, one, two in pairs:
            one, two = one[window], two[window]
            allowance = numpy.maximum(relative * numpy.abs(one), absolute)
            # points outside either region compare as equal
            excess = numpy.nan_to_num(numpy.abs(one - two) / allowance, nan=0.0)
            place = numpy.unravel_index(numpy.argmax(excess), excess.shape)
            found.append((float(excess[place]), f"{name} {columns}", place, float(one[place]),
                          float(two[place])))
    return sorted(found, key=lambda row: row[0], reverse=True)


def gmin_check(kit_name, states, corners, temperatures, folder, progress=print, workers=1, smaller=GMIN / 10,
               register_state=None):
    """Tables at GMIN and at a ten times smaller gmin, compared entry by entry.

    Returns {(corner, temperature, cell): worst comparison row}; an excess
    above 1 is a change of more than 1% of the entry and 0.1 fA.
    """
    folder = Path(folder)
    characterise(kit_name, states, corners, temperatures, folder / "nominal", progress, workers,
                 register_state=register_state)
    characterise(kit_name, states, corners, temperatures, folder / "smaller", progress, workers, gmin=smaller,
                 register_state=register_state)
    worst = {}
    for corner in corners:
        for temperature in temperatures:
            for name in sorted({state[0] for state in states}):
                rows = compare(load(folder / "nominal", kit_name, corner, temperature, name),
                               load(folder / "smaller", kit_name, corner, temperature, name))
                worst[(corner, temperature, name)] = rows[0]
    return worst


# ---- Command line ------------------------------------------------------------------

def main(argv=None, register_state=None, prog="python -m kurrentscale.leakage"):
    parser = argparse.ArgumentParser(prog=prog)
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
                                 workers=arguments.workers, register_state=register_state)
            print(f"{len(states)} states, {len(paths)} tables, {sum(path.stat().st_size for path in paths)} bytes, "
                  f"{time.monotonic() - start:.1f} s")
            return 0
        worst = gmin_check(arguments.kit, states, arguments.corners, temperatures, arguments.folder,
                           workers=arguments.workers, register_state=register_state)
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
