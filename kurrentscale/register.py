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
   HOLD, with inputs low on the other half's ground following it, and
   every node is read again at the end of each hold. The first level at
   whose end an output has left its value is the state's retention limit.
2. A DC deck ramps the supply with every node of the cell held by a
   conductance to its written level, a fraction of the swing between the
   cell's ground and the supply, and releases the holds a decade a step to
   exactly zero. A row at a level that the transient held takes the levels
   read at the end of that hold; a row below FINE_TOP takes those of the
   write. A state with no input low on the other half's ground is written
   again at every point of its grid up to the last level held. A state
   with such an input is written again at each own-ground row, with the
   other half's ground at the row's own level, and the other half's
   ground then runs down to 0 V, up to the row's end and back: its reach
   is a region of the two grounds, recorded as the highest other-half
   ground held at each own-ground row ("kurrentscale architecture",
   section 3.2). A first deck writes each row at its own level alone, and
   the rows run only up to the first that loses the value there. The
   outputs are read at every point, and an output more
   than DC_WITHIN of the swing off its level is a loss. Where the DC
   solution loses the value or the two ways along a row disagree, the
   row ends below its first loss, and the next run sweeps only that far,
   up to ROW_ATTEMPTS runs; the rows run from 0 V up to the first row that
   holds nowhere.

The region is checked against the register alone in a second simulation
(row_holds): the cell written through its pins and held HOLD at a pair of
grounds, with the transient tolerances of CHARGE, TRUNCATION and RELATIVE.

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
# DC runs of one state, each keeping its lines below the last run's
# losses; a state swept along the other half's ground has a line a row,
# and a run that cuts one row can part another's ways
ATTEMPTS = 4
ROW_ATTEMPTS = 8
# time steps a hold of the row transients, at most
ROW_STEPS = 10
# DC outputs within this fraction of the swing of their level
DC_WITHIN = 0.1
# transient charge tolerance, C, truncation factor and relative
# tolerance: at the defaults (1e-14 C, 7, 1e-3) a 0.3 us step across a
# master latch's flip flipped the slave of sky130_fd_sc_hd__dfxtp_1
# through its off transmission gate and left a node at -2 V (tt, 27 C, VG
# 5 mV and 45 mV, D from the other half rising past 0.8 V), and with the
# first two tightened a step of 46 ns still flipped it with no input
# moving (VG 55 mV); with all three it holds
CHARGE = 1e-18
TRUNCATION = 1
RELATIVE = 1e-4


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
            f".option gmin={gmin:g} abstol={leakage.ABSTOL[kit_name]:g} chgtol={CHARGE:g} "
            f"trtol={TRUNCATION:g} reltol={RELATIVE:g} "
            f"itl1={leakage.ITERATIONS} itl2={leakage.ITERATIONS}"]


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


def holds(register_cell, values, stored, waves, vdd, index, ground, within=0.5):
    """Whether every output keeps its value at sample index with the ground
    at volts, within the fraction of the swing given."""
    swing = vdd - ground
    for pin, level in expected(register_cell, values, stored).items():
        volts = waves[f"v(o_{pin.lower()})"][index]
        if abs((volts - ground) - level * swing) > swing * within:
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


def written_run(kit_name, state, folder, name, build, vdd):
    """(raw file, waves, [sample index at each write's end], level ends) of
    a write and hold transient, build(edge) giving (text, write end or
    ends, level ends), with the edges of EDGES tried in turn until every
    write holds the value; a write's end is its first sample at or after
    it."""
    cell_name, inputs, _ = state
    register_cell = register(kit_name, cell_name)
    values, stored = split(register_cell, inputs)
    edges = [EDGE] + [each for each in EDGES if each != EDGE]
    for edge in edges:
        text, writes, ends = build(edge)
        try:
            raw = leakage.run_deck(folder, name, text, kit_name)
        except leakage.LeakageError:
            # the same fall on D can stop the transient (sg13g2_dlhq_1, fs,
            # 0 C: timestep too small at the edge)
            if edge == edges[-1]:
                raise
            continue
        waves = read_raw(raw)
        time = waves["time"]
        ats = [min(int(numpy.searchsorted(time, end * (1 - 1e-9))), len(time) - 1)
               for end in numpy.atleast_1d(writes)]
        if all(holds(register_cell, values, stored, waves, vdd, at, 0.0) for at in ats):
            return raw, waves, ats, ends
    raise leakage.LeakageError(f"{folder}: the write left {cell_name} without the value {stored} with edges of "
                               f"{', '.join(f'{each * 1e9:g}' for each in edges)} ns")


def sample(time, end, raw, hold, what):
    """The index of the sample nearest a hold's end; none within a
    thousandth of the hold is an error."""
    index = int(numpy.argmin(numpy.abs(time - end)))
    if abs(time[index] - end) > hold * 1e-3:
        raise leakage.LeakageError(f"{raw}: no sample at the end of {what}")
    return index


def hold_state(kit_name, corner, vdd, temperature, state, levels, folder, gmin=leakage.GMIN, hold=HOLD):
    """Writes and holds one state; returns (node fractions at the end of the
    write, [(level, held)], {level: node fractions at the end of its hold})."""
    name, inputs, _ = state
    register_cell = register(kit_name, name)
    values, stored = split(register_cell, inputs)
    raw, waves, ats, ends = written_run(
        kit_name, state, folder, "hold",
        lambda edge: transient_deck(kit_name, corner, vdd, temperature, state, levels, gmin, hold, edge), vdd)
    time = waves["time"]
    # node levels at the end of the write, ground at 0 V
    at = ats[0]
    fractions = {}
    for trace, wave in waves.items():
        match = INTERNAL.match(trace)
        if match:
            fractions[match[1]] = float(wave[at]) / vdd
    results, held = [], {}
    for volts, end in zip(levels, ends):
        index = sample(time, end, raw, hold, f"the hold at {volts:g} V")
        results.append((volts, holds(register_cell, values, stored, waves, vdd, index, float(volts))))
        # node levels at the end of the hold, as fractions of the swing above the ground
        held[float(volts)] = {node: (float(waves[f"v({node})"][index]) - volts) / (vdd - volts)
                              for node in fractions}
    return fractions, results, held


def rows_deck(kit_name, corner, vdd, temperature, state, rows, gmin=leakage.GMIN, hold=HOLD, edge=None):
    """The write and hold transient of one state along rows of the two grounds.

    rows is [(VG, [VO levels])]. For each row both grounds return to 0 V,
    the state is written again through its pins, VG moves to the row and VO
    climbs the levels, holding each for hold. Returns (text, [write end a
    row], [[level end a level] a row]).
    """
    edge = edge or EDGE
    name, inputs, lows = state
    register_cell = register(kit_name, name)
    values, stored = split(register_cell, inputs)
    lows = dict(lows)
    steps = phases(register_cell, values, stored)
    lines = header_lines(kit_name, corner, vdd, temperature, name, gmin, "row holds")
    lines.append(register_cell.cell.text)
    nodes = pin_nodes(kit_name, register_cell, lambda pin: f"in_{pin}", lows)
    lines += [f"X1 {' '.join(nodes)} {name}", "Vground g vg 0", f"Vsupply vdd 0 {vdd:g}"]
    if "b" in nodes:
        lines.append("Vbody b 0 0")
    logic = {pin: [f"0 {steps[0][pin]}"] for pin in values}
    ground, second = ["0 0"], ["0 0"]
    writes, ends = [], []
    time = 0.0
    for row, (own_volts, levels) in enumerate(rows):
        if row:
            # grounds back to 0 V, then the inputs to the first write phase
            time += RAMP
            ground.append(f"{time:.15g} 0")
            second.append(f"{time:.15g} 0")
            for pin in values:
                logic[pin] += [f"{time:.15g} {steps[-1][pin]}", f"{time + edge:.15g} {steps[0][pin]}"]
            time += PHASE
        start = time
        for index in range(1, len(steps)):
            at = start + index * PHASE
            for pin in values:
                logic[pin] += [f"{at:.15g} {steps[index - 1][pin]}", f"{at + edge:.15g} {steps[index][pin]}"]
        time = start + (len(steps) + 1) * PHASE
        writes.append(time)
        ground.append(f"{time:.15g} 0")
        second.append(f"{time:.15g} 0")
        time += RAMP
        ground.append(f"{time:.15g} {own_volts:.6g}")
        row_ends = []
        for volts in levels:
            second.append(f"{time:.15g} {volts:.6g}")
            time += hold
            second.append(f"{time:.15g} {volts:.6g}")
            ground.append(f"{time:.15g} {own_volts:.6g}")
            row_ends.append(time)
            time += RAMP
        time -= RAMP
        ends.append(row_ends)
    for pin in sorted(values):
        lines.append(f"Vlogic_{pin} logic_{pin} 0 pwl({' '.join(logic[pin])})")
        lines.append(input_lines(pin, lows.get(pin, "true"), f"logic_{pin}"))
    lines += [f"Vvirtual vg 0 pwl({' '.join(ground)})", f"Vother vo 0 pwl({' '.join(second)})"]
    saved = ["v(vg)", "v(vo)"] + [f"v(o_{pin})" for pin in sorted(register_cell.outputs)]
    lines += [".save " + " ".join(saved), ".control", f"tran {edge / 10:g} {time:.15g} 0 {hold / ROW_STEPS:g}",
              "write rows.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", writes, ends


def row_holds(kit_name, corner, vdd, temperature, state, rows, folder, gmin=leakage.GMIN, hold=HOLD):
    """The index of the last other-half level held at the end of its hold on
    each row of rows, [(VG, [VO levels])], -1 where the first is lost: the
    register alone, written again at each row, as the second simulation of
    a state's region."""
    name, inputs, _ = state
    register_cell = register(kit_name, name)
    values, stored = split(register_cell, inputs)
    raw, waves, _, ends = written_run(
        kit_name, state, folder, "rows",
        lambda edge: rows_deck(kit_name, corner, vdd, temperature, state, rows, gmin, hold, edge), vdd)
    time = waves["time"]
    found = []
    for (own_volts, _), row_ends in zip(rows, ends):
        last = -1
        for column, end in enumerate(row_ends):
            index = sample(time, end, raw, hold, "a hold")
            if not holds(register_cell, values, stored, waves, vdd, index, float(own_volts)):
                break
            last = column
        found.append(last)
    return found


def retention_limit(results):
    """(last level held before the first loss, first level lost or None)."""
    held = None
    for volts, kept in results:
        if not kept:
            return held, volts
        held = volts
    return held, None


def dc_path(vdd, own_grid, other_grid, ends, along):
    """Supply, VG, VO and holding conductance at each step of the DC deck.

    Along "own" there is one line at VO = 0 V, and every point of it is
    written again: the holding conductance comes back on at the last
    point, VG moves to the point, and the conductance falls a decade a step
    to exactly zero. A sweep continued along VG lost stored values that a
    transient holds (sky130_fd_sc_hd__dfxtp_1 storing 1 with CLK and D
    high, tt, 27 C: lost at 0.35 V, held in a 1 ms hold to 1.7 V). Along
    "other" each own row is a line, written again where the inputs from
    the other half sit on the cell's own ground (VO at the highest column
    at or below the row's own level and its end), after which VO runs down
    to 0 V, up to the row's end and back, each point continued from the
    last. Along "diagonal" each row is written as along "other" and only
    its written point is measured. Returns the measured steps as (step, row,
    column), the four paths, and the own row whose written levels each
    step holds (None on the supply ramp, which holds the levels of the
    write).
    """
    supply = list(leakage.ramp(vdd))
    own, second, force = [0.0] * len(supply), [0.0] * len(supply), [FORCE] * len(supply)
    rows = [None] * len(supply)
    measured = []
    row = None

    def step(volts, other_volts, conductance):
        supply.append(vdd)
        own.append(volts)
        second.append(other_volts)
        force.append(conductance)
        rows.append(row)

    release = [FORCE * 10.0 ** -decade if decade < RELEASE else 0.0 for decade in range(1, RELEASE + 1)]
    if along == "own":
        for row in range(ends[0] + 1):
            step(own[-1], 0.0, FORCE)
            for conductance in [FORCE] + release:
                step(float(own_grid[row]), 0.0, conductance)
            measured.append((len(own) - 1, row, 0))
        return measured, [numpy.asarray(values) for values in (supply, own, second, force)], rows
    previous = (0.0, 0.0)
    for row, end in enumerate(ends):
        target = float(own_grid[row])
        # written where the inputs from the other half sit on the cell's own ground
        start = min(int(numpy.searchsorted(other_grid, target + leakage.SLACK)) - 1, end)
        written = (target, float(other_grid[start]))
        for fraction in numpy.linspace(0.0, 1.0, 6)[1:]:
            step(previous[0] + fraction * (written[0] - previous[0]),
                 previous[1] + fraction * (written[1] - previous[1]), FORCE)
        for conductance in release:
            step(*written, conductance)
        columns = [start] if along == "diagonal" else [*range(start, -1, -1), *range(end + 1), *range(end, start, -1)]
        for column in columns:
            measured.append((len(own), row, column))
            step(target, float(other_grid[column]), 0.0)
        previous = written
    return measured, [numpy.asarray(values) for values in (supply, own, second, force)], rows


def cut(ends, failed, attempt):
    """Line ends below the first failure listed for each line, the further
    the later the attempt, for a loss that follows the end down; lines from
    the first one that holds nowhere are dropped. directions lists each
    line's highest disagreement first, where the two ways parted."""
    ends = list(ends)
    first = {}
    for line, position in failed:
        first.setdefault(line, position)
    for line, position in first.items():
        ends[line] = min(ends[line], position - 1 - 2 * attempt)
    for line, end in enumerate(ends):
        if end < 0:
            return ends[:line]
    return ends


def dc_deck(kit_name, corner, vdd, temperature, state, fractions, path, gmin=leakage.GMIN, held=None,
            own_grid=None):
    """The DC deck of one register state from its written node levels.

    fractions are the levels at the end of the write; held maps a hold
    level of the write's transient to the levels at the end of its hold,
    which a row written at that level of VG takes instead (own_grid gives
    the rows' levels), because a level mapped from 0 V can leave the cell
    on the way to another state (sky130_fd_sc_hd__edfxtp_1 storing 0 with
    CLK, D and DE from the other half, tt, 27 C: lost when written at 0.6 V
    with both grounds equal, where the transient holds it to 1.6 V)."""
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
    rows = path[2]
    for index, (node, fraction) in enumerate(sorted(fractions.items())):
        levels = [fraction] * len(own)
        if held:
            for step, row in enumerate(rows):
                level = None if row is None else held_level(held, float(own_grid[row]))
                if level is not None:
                    levels[step] = held[level][node]
        if len(set(levels)) == 1:
            lines.append(f"Bhold{index} {node} 0 I=v(force)*(v({node})-v(vg)-{fraction:.9g}*(v(vdd)-v(vg)))")
        else:
            lines.append(step_source(f"Blevel{index}", f"level{index}", levels))
            lines.append(f"Bhold{index} {node} 0 I=v(force)*(v({node})-v(vg)-v(level{index})*(v(vdd)-v(vg)))")
    lines += [".save " + " ".join(saved), ".control", f"dc Vstep 0 {len(own) - 0.5:g} 1", "write leakage.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_source(name, node, values):
    """A behavioural source that follows v(x) through values, which change
    at few steps: corners only where a value changes.

    Hazard: ngspice seeks a pwl() of a behavioural source from its first
    corner, so a corner a step of a 4,600-step sweep made one DC deck of
    sky130_fd_sc_hd__dfrtp_1 run for minutes."""
    corners = [(0, values[0])]
    for step in range(1, len(values)):
        if values[step] != values[step - 1]:
            if corners[-1][0] != step - 1:
                corners.append((step - 1, values[step - 1]))
            corners.append((step, values[step]))
    if corners[-1][0] != len(values) - 1:
        corners.append((len(values) - 1, values[-1]))
    pairs = [f"{step},{value:.15g}" for step, value in corners]
    lines = [f"{name} {node} 0 V=pwl(v(x),"]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + ",".join(pairs[start:start + 8]) + ("," if start + 8 < len(pairs) else ")"))
    return "\n".join(lines)


def held_level(held, volts):
    """The hold level at volts, or None where the transient held none there."""
    for level in held:
        if abs(level - volts) <= leakage.SLACK:
            return level
    return None


def table_state(kit_name, corner, temperature, state, folder, gmin=leakage.GMIN):
    """The ground and body current of one register state on its grid, and its tables.Retention.

    A state with an input low on the other half's ground returns arrays of
    own rows by other columns with NaN beyond each row's end.
    """
    folder = Path(folder)
    name, inputs, lows = state
    register_cell = register(kit_name, name)
    values, stored = split(register_cell, inputs)
    vdd = leakage.supply(kit_name, corner)
    own_grid, other_grid = leakage.grids(vdd, leakage.HEADROOMS[0])
    along = "other" if any(level == "other" for _, level in lows) else "own"
    levels = [float(volts) for volts in own_grid if volts >= leakage.FINE_TOP - leakage.SLACK]
    fractions, results, hold_levels = hold_state(kit_name, corner, vdd, temperature, state, levels,
                                                 folder / "hold", gmin)
    held, lost = retention_limit(results)
    if held is None:
        raise leakage.LeakageError(f"{folder}: {name} loses its value at the first hold, {levels[0]:g} V")
    own_cap = int(leakage.nearest(held, own_grid, str(folder))[0])
    ends = [len(other_grid) - 1] * (own_cap + 1) if along == "other" else [own_cap]
    if along == "other":
        # rows whose write fails where the inputs sit on the cell's own
        # ground go first: near the top at ss and 0 C every point of such a
        # row fell back to gmin stepping, 49 of 50 s of one dfrtp_1 state
        ends = diagonal_rows(kit_name, corner, vdd, temperature, state, fractions, hold_levels, own_grid,
                             other_grid, ends, folder / "diagonal", gmin)
    attempts = ROW_ATTEMPTS if along == "other" else ATTEMPTS
    for attempt in range(attempts):
        path = dc_path(vdd, own_grid, other_grid, ends, along)
        text = dc_deck(kit_name, corner, vdd, temperature, state, fractions, path, gmin, hold_levels, own_grid)
        try:
            raw = leakage.run_deck(folder / f"dc{attempt}", "leakage", text, kit_name)
        except leakage.SweepError:
            # a transient operating point somewhere, where every device is
            # off near the top: the top four own levels go
            failed = [(0, max(ends[0] - 3, 0))] if along == "own" else [(max(len(ends) - 4, 0), 0)]
        else:
            waves = read_raw(raw)
            if len(waves["v(vg)"]) != len(path[1][1]):
                raise leakage.LeakageError(f"{raw}: {len(waves['v(vg)'])} sweep points, expected "
                                           f"{len(path[1][1])}")
            failed = losses(register_cell, values, stored, waves, vdd, own_grid, path[0], along)
            if along == "own":
                # every point written on its own: the points below the first loss stand
                if failed:
                    ends = [failed[0][1] - 1]
                    if ends[0] < 0:
                        raise leakage.LeakageError(f"{folder}: the DC solution of {name} loses the written value "
                                                   "at 0 V")
                arrays = point_arrays(waves, path[0], ends[0])
                break
            if not failed:
                arrays, failed = directions(kit_name, waves, path[0], ends, along)
                if not failed:
                    break
        if attempt == attempts - 1:
            raise leakage.LeakageError(f"{folder}: the DC solution of {name} still loses the value or disagrees "
                                       f"up and down at line and position {failed[0]} after {attempts} runs")
        ends = cut(ends, failed, attempt)
        if not ends:
            raise leakage.LeakageError(f"{folder}: the DC solution of {name} loses the written value at 0 V")
    # the first own level that the DC solution lost below the hold
    top = len(ends) - 1 if along == "other" else ends[0]
    dc_lost = float(own_grid[top + 1]) if top < own_cap else None
    return arrays["i(vground)"], arrays.get("i(vbody)"), tables.Retention(held, lost, dc_lost)


def point_arrays(waves, measured, end):
    """{trace: currents at the own rows up to end} of a line written at every point."""
    arrays = {}
    for trace in ("i(vground)", "i(vbody)"):
        if trace in waves:
            arrays[trace] = numpy.array([waves[trace][step] for step, row, _ in measured if row <= end])
    return arrays


def diagonal_rows(kit_name, corner, vdd, temperature, state, fractions, held, own_grid, other_grid, ends, folder,
                  gmin=leakage.GMIN):
    """ends up to the first row whose written point, with both grounds at
    the row's level, loses the value or fails to run."""
    name, inputs, _ = state
    register_cell = register(kit_name, name)
    values, stored = split(register_cell, inputs)
    path = dc_path(vdd, own_grid, other_grid, ends, "diagonal")
    text = dc_deck(kit_name, corner, vdd, temperature, state, fractions, path, gmin, held, own_grid)
    try:
        raw = leakage.run_deck(folder, "leakage", text, kit_name)
    except leakage.SweepError:
        return ends[:max(len(ends) - 4, 0)]
    waves = read_raw(raw)
    if len(waves["v(vg)"]) != len(path[1][1]):
        raise leakage.LeakageError(f"{raw}: {len(waves['v(vg)'])} sweep points, expected {len(path[1][1])}")
    for step, row, _ in path[0]:
        if not holds(register_cell, values, stored, waves, vdd, step, float(own_grid[row]), DC_WITHIN):
            return ends[:row]
    return ends


def line_of(point, along):
    """(line, position) of a (row, column) grid point."""
    row, column = point
    return (row, column) if along == "other" else (column, row)


def directions(kit_name, waves, measured, ends, along):
    """({trace: currents sweeping up}, [(line, position) where up and down disagree]).

    Along "other" the arrays are own rows by other columns, NaN beyond each
    row's end; along "own" they are one column of own rows.
    """
    shape = (len(ends), max(ends) + 1) if along == "other" else (ends[0] + 1,)
    relative, floor = leakage.AGREEMENT[kit_name]
    arrays, failed = {}, []
    for trace in ("i(vground)", "i(vbody)"):
        if trace not in waves:
            continue
        found = [numpy.full(shape, numpy.nan), numpy.full(shape, numpy.nan)]
        for step, row, column in measured:
            point = (row, column) if along == "other" else (row,)
            # the first visit of a point is the sweep up
            target = found[0] if numpy.isnan(found[0][point]) else found[1]
            target[point] = waves[trace][step]
        one, two = found
        if (numpy.isnan(one) != numpy.isnan(two)).any():
            raise leakage.LeakageError(f"{trace}: a grid point is missing")
        for line, end in enumerate(ends):
            region = one[line, :end + 1] if along == "other" else one[:end + 1]
            if numpy.isnan(region).any():
                raise leakage.LeakageError(f"{trace}: a grid point is missing")
        allowance = numpy.maximum(relative * numpy.abs(one), floor)
        with numpy.errstate(invalid="ignore"):
            differ = numpy.abs(one - two) > allowance
        for point in zip(*numpy.nonzero(differ)):
            failed.append(line_of((int(point[0]), int(point[1]) if along == "other" else 0), along))
        arrays[trace] = one
    # a jump on the way down parts the two ways below it: each line's
    # highest disagreement first
    return arrays, sorted(set(failed), key=lambda point: (point[0], -point[1]))


def losses(register_cell, values, stored, waves, vdd, own_grid, measured, along="own"):
    """(line, position) of each line's first loss of the value.

    A line is the one column of a state swept along its own ground, or an
    own row of a state swept along the other half's ground. A loss seen
    first on a line's way down happened near its end, where the swing is
    small or the input furthest from its level: that line's loss is the
    highest position at which an output differs up and down by more than a
    tenth of the swing.
    """
    visits = {}
    for step, row, column in measured:
        visits.setdefault(line_of((row, column), along), []).append(step)
    found = {}
    for step, row, column in measured:
        line, position = line_of((row, column), along)
        # a DC point off the rail by more than a tenth of the swing sits between solutions
        if line in found or holds(register_cell, values, stored, waves, vdd, step, float(own_grid[row]), DC_WITHIN):
            continue
        if step == visits[(line, position)][0]:
            found[line] = position
            continue
        positions = sorted((each for other, each in visits if other == line), reverse=True)
        for each in positions:
            up, down = visits[(line, each)][:2]
            own_row = line if along == "other" else each
            swing = vdd - float(own_grid[own_row])
            if any(abs(waves[f"v(o_{pin.lower()})"][up] - waves[f"v(o_{pin.lower()})"][down]) > swing / 10
                   for pin in register_cell.outputs):
                found[line] = each
                break
        else:
            found[line] = position
    return sorted(found.items())


if __name__ == "__main__":
    # the leakage command line with register states run here
    sys.exit(leakage.main(register_state=table_state, prog="python -m kurrentscale.register"))
