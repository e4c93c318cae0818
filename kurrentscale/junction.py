# ------------------------------------------------------------------------------
# junction.py : channel supply against junction sink
# ------------------------------------------------------------------------------
"""Splits a SKY130 cell state's ground current into channel and junction parts.

The current that a cell sends into its virtual ground (leakage.py) is the
current that its channels supply, less the current that the n+ diffusions
on the ground pin draw into the substrate ("Design review of the
architecture", DR12). This step reads the second part from the junction
currents of the kit's BSIM4 instances (ibd and ibs) whose drain or source
sits on the ground pin, and gives the first as their sum:

    ground = channel - sink

Both halves' grounds sit on the swept node VG, so an input low on the
other half's ground is at VG as well. SG13G2 is refused: its cells tie the
nMOS body to VSS (DR5), so there is no junction on the ground pin to split.
"""

import dataclasses
import math
import tempfile
from pathlib import Path

import numpy

from . import characterise, kits, leakage, netlist, spice

STEP = 0.005
# inner BSIM4 instance of each kit device, below its subcircuit instance
JUNCTION_DEVICES = {
    "sky130_fd_pr__nfet_01v8": "msky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__special_nfet_01v8": "xsky130_fd_pr__nfet_01v8.msky130_fd_pr__nfet_01v8",
}
# devices without a junction on the ground pin
NO_JUNCTION = {"sky130_fd_pr__res_generic_po"}


class JunctionError(leakage.LeakageError):
    """A split that cannot be made."""


@dataclasses.dataclass(frozen=True)
class Terminal:
    device: str      # instance name inside the cell
    path: str        # BSIM4 instance below it
    side: str        # "d" or "s"


@dataclasses.dataclass(frozen=True)
class Split:
    """Ground, sink and channel current of one state at one node voltage, A."""
    ground: float
    sink: float

    @property
    def channel(self):
        return self.ground + self.sink

    @property
    def ratio(self):
        """Channel supply over junction sink; infinite without a sink."""
        return self.channel / self.sink if self.sink > 0 else math.inf


def terminals(kit_name, name):
    """The drains and sources of a cell's devices that sit on its ground pin."""
    if kit_name != "sky130":
        kits.kit(kit_name, check_installed=False)
        raise JunctionError(f"kit {kit_name}: its cells tie the nMOS body to the ground pin, so there is no "
                            "junction current to split")
    found = leakage.cell(kit_name, name)
    ground = leakage.library(kit_name).ground
    header = found.text.split("\n", 1)[0].split()
    if header[:2] != [".subckt", name]:
        raise JunctionError(f"kit {kit_name}: {name} is built from other subcircuits, which the split "
                            "does not follow")
    result = []
    for line in found.text.splitlines()[1:]:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith(".") or words[0][:1].lower() != "x":
            continue
        model = words[-1]
        nodes = words[1:-1]
        if ground not in nodes:
            continue
        if model in NO_JUNCTION:
            continue
        if model not in JUNCTION_DEVICES or len(nodes) != 4:
            raise JunctionError(f"kit {kit_name}: {name} has {model} on {ground}, which the split does not know")
        for side, node in (("d", nodes[0]), ("s", nodes[2])):
            if node == ground:
                result.append(Terminal(words[0].lower(), JUNCTION_DEVICES[model], side))
    if not result:
        raise JunctionError(f"kit {kit_name}: {name} has no nMOS terminal on {ground}")
    return result


def vector(index, terminal):
    return f"@m.x{index}.{terminal.device}.{terminal.path}[ib{terminal.side}]"


def deck(kit_name, corner, temperature, states, top):
    """One DC sweep of VG from 0 V to top in STEP steps, saving the junction currents."""
    names = {state[0] for state in states}
    if len(names) != 1:
        raise JunctionError(f"one deck holds one cell, not {sorted(names)}")
    name = names.pop()
    found = leakage.cell(kit_name, name)
    ends = terminals(kit_name, name)
    vdd = leakage.supply(kit_name, corner)
    if found.stored:
        raise JunctionError(f"{name} stores a value, which this split does not write; flip-flops and latches "
                            "are not split")
    if not 0 < top <= vdd - leakage.HEADROOMS[0] + leakage.SLACK:
        raise JunctionError(f"{top} V is outside 0 to {vdd - leakage.HEADROOMS[0]:g} V")
    lines = [f"* channel and junction split of {name}, {kit_name} {corner} {vdd} V {temperature} C",
             *spice.header(kit_name, corner, temperature, {}, texts=[found.text]),
             f".option gmin={leakage.GMIN:g} abstol={leakage.ABSTOL[kit_name]:g} itl1={leakage.ITERATIONS} "
             f"itl2={leakage.ITERATIONS}",
             found.text]
    saved = ["v(vg)"]
    for index, state in enumerate(states, start=1):
        leakage.check(kit_name, state, found)
        nodes = leakage.instance_nodes(kit_name, found, index, state, {"own": "vg", "other": "vg", "true": "0"},
                                       "0")
        lines += [f"X{index} {' '.join(nodes)} {name}", f"Vground{index} g{index} vg 0"]
        saved.append(f"i(vground{index})")
        saved += [vector(index, terminal) for terminal in ends]
    # the supply ramps up from 0 V first, as in the leakage decks, so that
    # no point starts cold
    own = numpy.arange(round(top / STEP) + 1) * STEP
    supply_path = numpy.concatenate([leakage.ramp(vdd), numpy.full(len(own), vdd)])
    own_path = numpy.concatenate([numpy.zeros(leakage.RAMP_POINTS), own])
    lines += ["Vstep x 0 0", leakage.source("Bsupply", "vdd", supply_path), leakage.source("Bown", "vg", own_path),
              ".save " + " ".join(saved), ".control",
              # half a step past the end, or rounding drops the last point
              f"dc Vstep 0 {len(own_path) - 0.5:g} 1", "write split.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def run(kit_name, corner, temperature, states, volts, folder=None):
    """{state: {volts: Split}} of one cell's states."""
    from spicelib import RawRead
    from spicelib.raw.raw_classes import SpiceReadException

    states = sorted(set(states))
    volts = sorted({float(value) for value in volts})
    if not volts:
        raise JunctionError("no node voltages")
    for value in volts:
        if abs(value / STEP - round(value / STEP)) > 1e-6 or value < 0:
            raise JunctionError(f"{value} V is not a step of {STEP * 1000:g} mV at or above 0 V")
    with tempfile.TemporaryDirectory() as scratch:
        text, saved = deck(kit_name, corner, temperature, states, max(max(volts), STEP))
        try:
            raw = leakage.run_deck(Path(folder or scratch), "split", text, kit_name)
        except leakage.LeakageError as error:
            raise JunctionError(str(error)) from None
        try:
            plot = RawRead(str(raw), verbose=False).plots[0]
            # ngspice writes a device current as i(@...)
            waves = {name: numpy.asarray(plot.get_trace(f"i({name})" if name.startswith("@") else name)
                                         .get_wave(), float)[leakage.RAMP_POINTS:] for name in saved}
        except (SpiceReadException, KeyError, IndexError, ValueError) as error:
            raise JunctionError(f"{raw}: unreadable raw file: {error}") from None
    ends = terminals(kit_name, states[0][0])
    # ngspice writes zeros for a device that does not exist
    for name in saved:
        if name.startswith("@") and not numpy.any(waves[name]):
            raise JunctionError(f"{raw}: {name} is zero at every point, so the device is not in the deck")
    rows = leakage.nearest(volts, waves["v(vg)"], raw)
    found = {}
    for index, state in enumerate(states, start=1):
        ground = waves[f"i(vground{index})"]
        # ib is the current from the body into the terminal
        sink = -sum(waves[vector(index, terminal)] for terminal in ends)
        found[state] = {value: Split(float(ground[row]), float(sink[row])) for value, row in zip(volts, rows)}
    return found


def split_core(kit_name, states, corners, temperatures, volts, progress=print):
    """{(corner, temperature): {state: {volts: Split}}} for every combinational state of a core.

    Flip-flop and latch states are left out: this split does not write them.
    """
    by_cell = {}
    for state in states:
        if leakage.cell(kit_name, state[0]).stored:
            continue
        by_cell.setdefault(state[0], set()).add(state)
    jobs = [(corner, temperature, name) for corner in corners for temperature in temperatures
            for name in sorted(by_cell)]
    result = {}
    for count, (corner, temperature, name) in enumerate(jobs, start=1):
        found = run(kit_name, corner, temperature, by_cell[name], volts)
        result.setdefault((corner, temperature), {}).update(found)
        progress(f"ngspice run {count} of {len(jobs)}: {kit_name} {corner} {temperature} C {name}")
    return result


def format_current(value):
    return f"{value:.3e}"


def half_sum(read_core, vector_state, half, parts, volts):
    """(Split, left-out instance names) of one half of one vector at one node
    voltage, m factors counted.

    parts is {state: {volts: Split}}. A flip-flop or latch instance whose
    state has no split is left out; a combinational one fails.
    """
    if half not in netlist.HALVES:
        raise JunctionError(f"no half {half!r}: choose {' or '.join(netlist.HALVES)}")
    ground = sink = 0.0
    left_out = []
    for name, instance_state in vector_state.instances.items():
        if instance_state.half != half:
            continue
        state = characterise.state_of(instance_state)
        if state not in parts:
            if not leakage.cell(read_core.kit, state[0]).stored:
                raise JunctionError(f"{vector_state.label} {name}: no split of its state {state!r}")
            left_out.append(name)
            continue
        if volts not in parts[state]:
            raise JunctionError(f"{vector_state.label} {name}: no split at {volts:g} V")
        part = parts[state][volts]
        multiplier = read_core.core.instances[name].multiplier
        ground += multiplier * part.ground
        sink += multiplier * part.sink
    return Split(ground, sink), left_out


def report(read_core, splits, volts):
    """Lines of the split per state, and per vector and half, at each node voltage.

    An instance whose state has no split (a flip-flop or latch) is left out
    of its half's sum, and the last line names the count left out.
    """
    lines, left_out = [], set()
    for (corner, temperature), states in sorted(splits.items()):
        lines.append(f"# {read_core.kit} {corner} {temperature} C: per cell state, A")
        lines.append("cell inputs lows volts ground sink channel ratio")
        for state in sorted(states):
            for value in volts:
                part = states[state][value]
                columns = leakage.key(state[1], state[2])
                lines.append(f"{state[0]} {columns[0].replace(' ', ',')} {columns[1].replace(' ', ',')} "
                             f"{value:g} {format_current(part.ground)} {format_current(part.sink)} "
                             f"{format_current(part.channel)} {part.ratio:.3g}")
        lines.append(f"# {read_core.kit} {corner} {temperature} C: per vector and half, m factors counted, A")
        lines.append("vector half volts ground sink channel ratio")
        for vector_state in read_core.states:
            for half in netlist.HALVES:
                for value in volts:
                    total, names = half_sum(read_core, vector_state, half, states, value)
                    left_out.update(names)
                    lines.append(f"{vector_state.label} {half} {value:g} {format_current(total.ground)} "
                                 f"{format_current(total.sink)} {format_current(total.channel)} "
                                 f"{total.ratio:.3g}")
    if left_out:
        lines.append(f"# {len(left_out)} flip-flop and latch instances are left out of the half sums: "
                     f"{', '.join(sorted(left_out))}")
    return lines
