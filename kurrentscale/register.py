# ------------------------------------------------------------------------------
# register.py : flip-flop and latch states, written and held
# ------------------------------------------------------------------------------
"""Leakage tables and retention of flip-flop and latch states.

A register state is a leakage state whose inputs also carry the cell's
Liberty state variable (IQ) with the stored value. A bistable cell has two
operating points, so no deck leaves the state to the solver (kurrentscale
architecture, section 3.2). Each state runs in two ngspice decks.

1. A transient writes the value through the cell's own pins, in phases
   from the Liberty function of the cell: for a flip-flop, data that makes
   next_state the stored value and an active clock edge, then the clock and
   the other inputs to the vector's levels; for a latch, the enable active
   with the stored value on data, then the enable off, then the vector's
   levels. Set and reset stay inactive during the write. Every node of the
   cell is read at the end of the write. The virtual ground then climbs a
   staircase of the table's grid points above FINE_TOP, holding each for
   HOLD, with inputs low on the other half's ground following it. The first
   level at whose end an output has left its value is the state's retention
   limit.
2. A DC sweep ramps the supply with every node of the cell held to its
   written level, as a fraction of the supply, by a conductance that falls a
   decade a step to exactly zero before the first grid point; the sweep then
   runs the table's grid up to the last level held and back, as for a
   combinational state; where the state has an input low on the other
   half's ground, each VO column is written again and swept up and down on
   its own. The outputs are read at every point. Where the DC solution loses
   the value below the retention limit (a Newton failure restarts the whole
   circuit from a cold point, or an input low on the other half's ground
   sits near mid-rail), the column ends below its first loss, and the next
   run covers the largest rectangle of grid points from the origin in which
   every column held, up to ATTEMPTS runs.

A cell whose state the vector cannot write (a clock gate, a cell with a
second stored value) is refused by the netlist step's Liberty reader, which
names the cell and the group it cannot model.
"""

import dataclasses
import itertools
import re
import sys
from pathlib import Path

import numpy

from . import leakage, netlist, spice, tables

# write phases and edges, s, the edges tried in turn: with 1 ns edges
# sg13g2_dlhq_1 storing 1 loses the value when D falls after GATE has closed
# (sf, 1.08 V, 27 C), or stops the transient (fs, 1.2 V, 0 C), and holds it
# with 3 ns edges, while with 3 ns edges sg13g2_dfrbp_1 storing 0 with CLK
# low takes a rising D (tt, 0 C)
PHASE = 10e-9
EDGES = (1e-9, 3e-9)
EDGE = EDGES[0]
# virtual-ground ramp between held levels, s
RAMP = 1e-6
# hold at each level, s: the longest test wait that the sizing allows
HOLD = 1e-3
# holding conductance of the DC write, S, and its release in decades
FORCE = 1e-3
RELEASE = 12
# DC runs of one state, each keeping its columns below the last run's losses
ATTEMPTS = 4


@dataclasses.dataclass(frozen=True)
class Register:
    cell: leakage.Cell
    storage: netlist.Storage
    outputs: dict          # output pin: Liberty function


def register(kit_name, name, found=None):
    """The cell with its Liberty storage and output functions."""
    found = found or leakage.cell(kit_name, name)
    described = netlist.liberty_cell(netlist.liberty_path(leakage.kits.kit(kit_name)), name)
    if described.storage is None:
        raise leakage.LeakageError(f"kit {kit_name}: {name} stores no value")
    return Register(found, described.storage, dict(described.outputs))


def split(register_cell, inputs):
    """Input pin values and the stored value of a state's inputs."""
    values = dict(inputs)
    variable = register_cell.storage.state
    if variable not in values:
        raise leakage.LeakageError(f"{register_cell.cell.name}: the state does not give {variable}, the "
                                   "stored value")
    stored = values.pop(variable)
    return values, stored


def closest(pins, wanted, final):
    """The assignment of pins that satisfies wanted and differs least from final."""
    best = None
    for bits in itertools.product((0, 1), repeat=len(pins)):
        candidate = dict(zip(pins, bits))
        if wanted(candidate):
            distance = sum(candidate[pin] != final[pin] for pin in pins)
            if best is None or distance < best[0]:
                best = (distance, candidate)
    return None if best is None else best[1]


def phases(register_cell, values, stored):
    """Input pin values in each write phase; the last phase is the state's."""
    storage = register_cell.storage
    pins = sorted(values)
    name = register_cell.cell.name

    def levels(assignment):
        return {**assignment, storage.state: 1 - stored, storage.inverse: stored}

    def inactive(assignment):
        every = levels(assignment)
        return not ((storage.clear and netlist.value_of(storage.clear, every))
                    or (storage.preset and netlist.value_of(storage.preset, every)))

    if storage.kind == "ff":
        clock_pins = sorted(netlist.variables(storage.clock))
        data_pins = [pin for pin in pins if pin not in clock_pins]
        final_clock = {pin: values[pin] for pin in clock_pins}
        clock_off = closest(clock_pins, lambda given: not netlist.value_of(storage.clock, given), final_clock)
        clock_on = closest(clock_pins, lambda given: netlist.value_of(storage.clock, given), final_clock)
        data = closest(data_pins, lambda given: inactive({**given, **clock_off})
                       and netlist.value_of(storage.next, levels({**given, **clock_off})) == stored,
                       {pin: values[pin] for pin in data_pins})
        if clock_off is None or clock_on is None or data is None:
            raise leakage.LeakageError(f"{name}: no input values write {stored} on a clock edge")
        return [{**data, **clock_off}, {**data, **clock_on}, {**data, **final_clock}, dict(values)]
    enable_pins = sorted(netlist.variables(storage.enable))
    other_pins = [pin for pin in pins if pin not in enable_pins]
    written = closest(pins, lambda given: inactive(given) and netlist.value_of(storage.enable, given)
                      and netlist.value_of(storage.data, levels(given)) == stored, values)
    if written is None:
        raise leakage.LeakageError(f"{name}: no input values make the latch transparent to {stored}")
    closed = closest(enable_pins, lambda given: not netlist.value_of(storage.enable, {**written, **given}),
                     {pin: values[pin] for pin in enable_pins})
    if closed is None:
        raise leakage.LeakageError(f"{name}: no enable values close the latch")
    kept = {pin: written[pin] for pin in other_pins}
    return [written, {**kept, **closed}, dict(values)]


def expected(register_cell, values, stored):
    """{output pin: 0 or 1} of the state."""
    storage = register_cell.storage
    every = {**values, storage.state: stored, storage.inverse: 1 - stored}
    return {pin: netlist.value_of(function, every) for pin, function in register_cell.outputs.items()}


def pin_nodes(kit_name, register_cell, inputs_node, lows):
    """Nodes of the instance X1, ground on g, body on b, outputs on o_PIN."""
    library = leakage.library(kit_name)
    nodes = []
    for pin in register_cell.cell.pins:
        if pin == library.ground:
            nodes.append("g")
        elif pin == library.body:
            nodes.append("b")
        elif pin in library.supplies:
            nodes.append("vdd")
        elif pin in register_cell.cell.inputs:
            nodes.append(inputs_node(pin))
        else:
            nodes.append(f"o_{pin}")
    return nodes


LOW_NODES = {"own": "vg", "other": "vo", "true": "0"}


def input_lines(pin, low, logic):
    """A behavioural input between its low level and the supply, steered by node logic."""
    node = LOW_NODES[low]
    low_volts = "0" if node == "0" else f"v({node})"
    return f"Bin_{pin} in_{pin} 0 V={low_volts}+(v(vdd)-{low_volts})*v({logic})"


def header_lines(kit_name, corner, vdd, temperature, cell_name, gmin, what):
    return [f"* {what} of {cell_name}, {kit_name} {corner} {vdd:g} V {temperature} C",
            *spice.header(kit_name, corner, temperature, {}, texts=[leakage.cell(kit_name, cell_name).text]),
            f".option gmin={gmin:g} abstol={leakage.ABSTOL[kit_name]:g} itl1={leakage.ITERATIONS} "
            f"itl2={leakage.ITERATIONS}"]


def transient_deck(kit_name, corner, vdd, temperature, state, levels, gmin=leakage.GMIN, hold=HOLD, edge=None):
    """The write and hold transient of one state; returns (text, write end, level ends)."""
    edge = edge or EDGE
    name, inputs, lows = state
    register_cell = register(kit_name, name)
    values, stored = split(register_cell, inputs)
    lows = dict(lows)
    steps = phases(register_cell, values, stored)
    lines = header_lines(kit_name, corner, vdd, temperature, name, gmin, "write and hold")
    lines.append(register_cell.cell.text)
    nodes = pin_nodes(kit_name, register_cell, lambda pin: f"in_{pin}", lows)
    lines += [f"X1 {' '.join(nodes)} {name}", "Vground g vg 0", f"Vsupply vdd 0 {vdd:g}"]
    if "b" in nodes:
        lines.append("Vbody b 0 0")
    for pin in sorted(values):
        points = [f"0 {steps[0][pin]}"]
        for index in range(1, len(steps)):
            start = index * PHASE
            points += [f"{start:.6g} {steps[index - 1][pin]}", f"{start + edge:.6g} {steps[index][pin]}"]
        lines.append(f"Vlogic_{pin} logic_{pin} 0 pwl({' '.join(points)})")
        lines.append(input_lines(pin, lows.get(pin, "true"), f"logic_{pin}"))
    written = (len(steps) + 1) * PHASE
    ground = [f"0 0", f"{written:.6g} 0"]
    ends = []
    time = written
    for volts in levels:
        time += RAMP
        ground.append(f"{time:.9g} {volts:.6g}")
        time += hold
        ground.append(f"{time:.9g} {volts:.6g}")
        ends.append(time)
    lines.append(f"Vvirtual vg 0 pwl({' '.join(ground)})")
    # inputs low on the other half's ground sit on this one while held
    lines.append("Eother vo 0 vg 0 1")
    lines += [".control", f"tran {edge / 10:g} {time:.9g} 0 {hold / 50:g}", "write hold.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", written, ends


def holds(register_cell, values, stored, waves, vdd, index, ground):
    """Whether every output keeps its value at sample index with the ground at volts."""
    swing = vdd - ground
    for pin, level in expected(register_cell, values, stored).items():
        volts = waves[f"v(o_{pin.lower()})"][index]
        if abs((volts - ground) - level * swing) > swing / 2:
            return False
    return True


def read_raw(path):
    from spicelib import RawRead
    from spicelib.raw.raw_classes import SpiceReadException
    try:
        plots = RawRead(str(path), verbose=False).plots
        if len(plots) != 1:
            raise leakage.LeakageError(f"{path}: {len(plots)} plots, not one")
        plot = plots[0]
        return {trace.lower(): numpy.asarray(plot.get_trace(trace).get_wave(), float)
                for trace in plot.get_trace_names()}
    except (SpiceReadException, KeyError, IndexError, ValueError) as error:
        raise leakage.LeakageError(f"{path}: unreadable raw file: {error}") from None


# cell nodes of X1; nodes inside the kit's device subcircuits have a second dot
INTERNAL = re.compile(r"^v\((x1\.[^.)]+)\)$")


def hold_state(kit_name, corner, vdd, temperature, state, levels, folder, gmin=leakage.GMIN, hold=HOLD):
    """Writes and holds one state; returns (node fractions, [(level, held)])."""
    name, inputs, _ = state
    register_cell = register(kit_name, name)
    values, stored = split(register_cell, inputs)
    edges = [EDGE] + [each for each in EDGES if each != EDGE]
    for edge in edges:
        text, written, ends = transient_deck(kit_name, corner, vdd, temperature, state, levels, gmin, hold, edge)
        try:
            raw = leakage.run_deck(folder, "hold", text, kit_name)
        except leakage.LeakageError:
            # the same fall on D can stop the transient (sg13g2_dlhq_1, fs,
            # 0 C: timestep too small at the edge)
            if edge == edges[-1]:
                raise
            continue
        waves = read_raw(raw)
        time = waves["time"]
        # node levels at the end of the write, ground at 0 V
        at = min(int(numpy.searchsorted(time, written * (1 - 1e-9))), len(time) - 1)
        if holds(register_cell, values, stored, waves, vdd, at, 0.0):
            break
    else:
        raise leakage.LeakageError(f"{folder}: the write left {name} without the value {stored} with edges of "
                                   f"{', '.join(f'{each * 1e9:g}' for each in edges)} ns")
    fractions = {}
    for trace, wave in waves.items():
        match = INTERNAL.match(trace)
        if match:
            fractions[match[1]] = float(wave[at]) / vdd
    results = []
    for volts, end in zip(levels, ends):
        index = int(numpy.argmin(numpy.abs(time - end)))
        if abs(time[index] - end) > hold * 1e-3:
            raise leakage.LeakageError(f"{raw}: no sample at the end of the hold at {volts:g} V")
        results.append((volts, holds(register_cell, values, stored, waves, vdd, index, float(volts))))
    return fractions, results


def retention_limit(results):
    """(last level held before the first loss, first level lost or None)."""
    held = None
    for volts, kept in results:
        if not kept:
            return held, volts
        held = volts
    return held, None


def dc_path(vdd, own_grid, other_grid, caps):
    """Supply, VG, VO and holding conductance at each step of the DC deck.

    Each VO column is written again: the holding conductance comes back on
    with VG at 0 V, VO moves to the column, the conductance falls a decade a
    step to exactly zero, and VG runs up to the column's cap and back down.
    A state without an input on the other half's ground has one column at
    VO = 0 V. Returns the measured steps as (step, row, column) and the
    four paths.
    """
    supply, own, second, force = list(leakage.ramp(vdd)), [], [], []
    own, second, force = [0.0] * len(supply), [0.0] * len(supply), [FORCE] * len(supply)
    measured = []
    previous = 0.0
    for column, cap in enumerate(caps):
        target = float(other_grid[column])
        for fraction in numpy.linspace(0.0, 1.0, 6)[1:]:
            supply.append(vdd)
            own.append(0.0)
            second.append(previous + fraction * (target - previous))
            force.append(FORCE)
        for decade in range(1, RELEASE + 1):
            supply.append(vdd)
            own.append(0.0)
            second.append(target)
            force.append(FORCE * 10.0 ** -decade if decade < RELEASE else 0.0)
        for row in [*range(cap + 1), *range(cap, -1, -1)]:
            measured.append((len(own), row, column))
            supply.append(vdd)
            own.append(float(own_grid[row]))
            second.append(target)
            force.append(0.0)
        previous = target
    return measured, [numpy.asarray(values) for values in (supply, own, second, force)]


def largest_rectangle(caps, own_grid, other_grid=None):
    """(own cap, other cap) of the grid rectangle from the origin under per-column caps
    that reaches the highest voltage on both axes; the larger one where two reach it.

    Both virtual grounds of a vector move over the same range, so the
    rectangle is chosen for its corner nearest the diagonal, not its area.
    """
    best = None
    for column in range(len(caps)):
        height = min(caps[:column + 1])
        if height < 0:
            break
        reach = float(own_grid[height]) if other_grid is None else min(float(own_grid[height]),
                                                                          float(other_grid[column]))
        score = (reach, (height + 1) * (column + 1))
        if best is None or score > best[0]:
            best = (score, height, column)
    return None if best is None else best[1:]


def dc_deck(kit_name, corner, vdd, temperature, state, fractions, path, gmin=leakage.GMIN):
    """The DC deck of one register state from its written node levels."""
    name, inputs, lows = state
    register_cell = register(kit_name, name)
    values, _ = split(register_cell, inputs)
    lows = dict(lows)
    supply, own, second, force = path[1]
    lines = header_lines(kit_name, corner, vdd, temperature, name, gmin, "leakage")
    lines.append(register_cell.cell.text)
    nodes = pin_nodes(kit_name, register_cell, lambda pin: f"in_{pin}", lows)
    lines += [f"X1 {' '.join(nodes)} {name}", "Vground g vg 0"]
    saved = ["v(vg)", "v(vo)", "i(vground)"] + [f"v(o_{pin})" for pin in sorted(register_cell.outputs)]
    if "b" in nodes:
        lines.append("Vbody b 0 0")
        saved.append("i(vbody)")
    for pin in sorted(values):
        lines.append(f"Vlogic_{pin} logic_{pin} 0 {values[pin]}")
        lines.append(input_lines(pin, lows.get(pin, "true"), f"logic_{pin}"))
    lines += ["Vstep x 0 0", leakage.source("Bsupply", "vdd", supply), leakage.source("Bown", "vg", own),
              leakage.source("Bother", "vo", second), leakage.source("Bforce", "force", force)]
    # holding currents to the written levels, exactly zero once released
    for index, (node, fraction) in enumerate(sorted(fractions.items())):
        lines.append(f"Bhold{index} {node} 0 I=v(force)*(v({node})-{fraction:.9g}*v(vdd))")
    lines += [".save " + " ".join(saved), ".control", f"dc Vstep 0 {len(own) - 0.5:g} 1", "write leakage.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table_state(kit_name, corner, temperature, state, folder, gmin=leakage.GMIN):
    """The ground and body current of one register state on its grid, and its tables.Retention."""
    folder = Path(folder)
    name, inputs, lows = state
    register_cell = register(kit_name, name)
    values, stored = split(register_cell, inputs)
    vdd = leakage.supply(kit_name, corner)
    own_grid, other_grid = leakage.grids(vdd, leakage.HEADROOMS[0])
    swept = any(level == "other" for _, level in lows)
    levels = [float(volts) for volts in own_grid if volts >= leakage.FINE_TOP - leakage.SLACK]
    fractions, results = hold_state(kit_name, corner, vdd, temperature, state, levels, folder / "hold", gmin)
    held, lost = retention_limit(results)
    if held is None:
        raise leakage.LeakageError(f"{folder}: {name} loses its value at the first hold, {levels[0]:g} V")
    own_cap = int(leakage.nearest(held, own_grid, str(folder))[0])
    caps = [own_cap] * (len(other_grid) if swept else 1)
    dc_lost = None
    # a further run keeps each column below its first loss or disagreement
    for attempt in range(ATTEMPTS):
        path = dc_path(vdd, own_grid, other_grid, caps)
        text = dc_deck(kit_name, corner, vdd, temperature, state, fractions, path, gmin)
        try:
            raw = leakage.run_deck(folder / f"dc{attempt}", "leakage", text, kit_name)
        except leakage.SweepError:
            # a transient operating point somewhere: the top four points go
            failed = [(max(cap - 3, 0), column) for column, cap in enumerate(caps)]
        else:
            waves = read_raw(raw)
            if len(waves["v(vg)"]) != len(path[1][1]):
                raise leakage.LeakageError(f"{raw}: {len(waves['v(vg)'])} sweep points, expected "
                                           f"{len(path[1][1])}")
            failed = losses(register_cell, values, stored, waves, vdd, own_grid, path[0])
            if not failed:
                arrays, failed = directions(kit_name, waves, path[0], caps, swept)
                if not failed:
                    break
        if attempt == ATTEMPTS - 1:
            raise leakage.LeakageError(f"{folder}: the DC solution of {name} still loses the value or disagrees "
                                       f"up and down at grid point {failed[0]} after {ATTEMPTS} runs")
        first = {}
        for row, column in failed:
            first.setdefault(column, row)
        # each further run cuts deeper, for a loss that follows the top down
        for column, row in first.items():
            caps[column] = min(caps[column], row - 1 - 2 * attempt)
        if caps[0] < own_cap:
            dc_lost = float(own_grid[caps[0] + 1]) if dc_lost is None else min(dc_lost, float(own_grid[caps[0] + 1]))
        chosen = largest_rectangle(caps, own_grid, other_grid if swept else None)
        if chosen is None:
            raise leakage.LeakageError(f"{folder}: the DC solution of {name} loses the written value at 0 V")
        caps = [chosen[0]] * (chosen[1] + 1)
    return arrays["i(vground)"], arrays.get("i(vbody)"), tables.Retention(held, lost, dc_lost)


def directions(kit_name, waves, measured, caps, swept):
    """({trace: currents sweeping up}, [(row, column) where up and down disagree])."""
    shape = (caps[0] + 1, len(caps)) if swept else (caps[0] + 1,)
    relative, floor = leakage.AGREEMENT[kit_name]
    arrays, failed = {}, []
    for trace in ("i(vground)", "i(vbody)"):
        if trace not in waves:
            continue
        found = [numpy.full(shape, numpy.nan), numpy.full(shape, numpy.nan)]
        for step, row, column in measured:
            point = (row, column) if swept else (row,)
            # the first visit of a point is the sweep up
            target = found[0] if numpy.isnan(found[0][point]) else found[1]
            target[point] = waves[trace][step]
        one, two = found
        if numpy.isnan(one).any() or numpy.isnan(two).any():
            raise leakage.LeakageError(f"{trace}: a grid point is missing")
        allowance = numpy.maximum(relative * numpy.abs(one), floor)
        for point in zip(*numpy.nonzero(numpy.abs(one - two) > allowance)):
            failed.append((int(point[0]), int(point[1]) if swept else 0))
        arrays[trace] = one
    # a jump on the way down parts the two ways below it: each column's
    # highest disagreement first
    return arrays, sorted(failed, key=lambda point: (point[1], -point[0]))


def losses(register_cell, values, stored, waves, vdd, own_grid, measured):
    """(row, column) of each column's first loss of the value.

    A loss seen first on a column's way down happened near its top, where
    the small swing hides it: that column's loss is the highest row at which
    an output differs up and down by more than a tenth of the swing.
    """
    visits = {}
    for step, row, column in measured:
        visits.setdefault((row, column), []).append(step)
    found = {}
    for step, row, column in measured:
        if column in found or holds(register_cell, values, stored, waves, vdd, step, float(own_grid[row])):
            continue
        if step == visits[(row, column)][0]:
            found[column] = row
            continue
        rows = sorted((each for each, other in visits if other == column), reverse=True)
        for each in rows:
            up, down = visits[(each, column)][:2]
            swing = vdd - float(own_grid[each])
            if any(abs(waves[f"v(o_{pin.lower()})"][up] - waves[f"v(o_{pin.lower()})"][down]) > swing / 10
                   for pin in register_cell.outputs):
                found[column] = each
                break
        else:
            found[column] = row
    return sorted(((row, column) for column, row in found.items()), key=lambda point: point[1])


if __name__ == "__main__":
    # the leakage command line with register states run here
    sys.exit(leakage.main(register_state=table_state, prog="python -m kurrentscale.register"))
