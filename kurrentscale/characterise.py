# ------------------------------------------------------------------------------
# characterise.py : the characterise step, core background per vector
# ------------------------------------------------------------------------------
"""Reads a core, characterises the cell states it uses and sums each half.

A half's current into its virtual ground is the sum over its instances of
the signed table current of the instance's state, times the instance's m.
Both virtual grounds are taken at the same voltage, so an input driven low
from the other half sits at that voltage too.
"""

import dataclasses

from . import kits, leakage, netlist, spice

TEMPERATURES = (0, 27, 85)


@dataclasses.dataclass
class Core:
    """A core read with its partition and vectors, every vector evaluated."""
    kit: str
    core: netlist.Core
    halves: dict
    vectors: list     # netlist.Vector
    states: list      # netlist.VectorState a vector
    used: set         # leakage states the core uses


def read(core_path, partition_path, vector_path, kit_name):
    core = netlist.load_core(core_path, kit_name)
    halves = netlist.load_partition(partition_path, core)
    vectors = netlist.load_vectors(vector_path, core)
    states = netlist.evaluate(core, halves, vectors)
    return Core(kit_name, core, halves, vectors, states, netlist.leakage_states(states))


def state_of(instance_state):
    """The leakage state triple of one instance in one vector."""
    inputs = tuple(sorted(instance_state.inputs.items()))
    lows = tuple(sorted((pin, instance_state.lows[pin]) for pin, value in instance_state.inputs.items() if value == 0))
    return (instance_state.cell, inputs, lows)


def half_currents(read_core, vector_state, tables, corner, temperature, volts):
    """{half: current into its virtual ground, A} with both grounds at volts."""
    totals = {half: 0.0 for half in netlist.HALVES}
    for name, instance_state in vector_state.instances.items():
        table = tables.state(corner, temperature, state_of(instance_state))
        multiplier = read_core.core.instances[name].multiplier
        totals[instance_state.half] += multiplier * table.current(volts, volts)
    return totals


def corners_of(kit_name, corner=None):
    kit = kits.kit(kit_name, check_installed=False)
    if corner is None:
        return list(kit.corners)
    if corner not in kit.corners:
        raise kits.KitError(f"kit {kit_name} has no corner {corner!r}: choose one of {', '.join(kit.corners)}")
    return [corner]


def report(read_core, tables, corners, temperatures, node):
    """Lines of the characterise report: each vector's half currents at 0 V and at node."""
    lines = []
    for corner in corners:
        for temperature in temperatures:
            lines.append(f"{read_core.kit} {corner} {temperature} C: current into each virtual ground, "
                         f"left and right, at 0 V and at {node:g} V")
            for vector_state in read_core.states:
                low = half_currents(read_core, vector_state, tables, corner, temperature, 0.0)
                high = half_currents(read_core, vector_state, tables, corner, temperature, node)
                lines.append(f"  {vector_state.label:>12}  {low['L']:11.4e} {low['R']:11.4e} A at 0 V  "
                             f"{high['L']:11.4e} {high['R']:11.4e} A at {node:g} V")
    return lines


# ---- Second simulation ------------------------------------------------------------

def device_models(texts, defined):
    """Subcircuit names that the X lines of texts call and do not define."""
    found = []
    for text in texts:
        for line in text.splitlines():
            if line[:1].lower() != "x":
                continue
            model = [word for word in line.split() if "=" not in word][-1]
            if model not in defined and model not in found:
                found.append(model)
    return found


def sentinel_lines(kit_name, models):
    """One zero-bias kit device a model, each carrying m.

    Hazard: ngspice applies m on a cell instance to the kit devices inside
    only for device subcircuits that some X line of the deck calls with m;
    without such a line for each model the m of a cell is dropped with no
    message (seen on ngspice 45 with sky130_fd_sc_hd cells, where an nfet
    line alone let m act on the nMOS and not on the pfet_01v8_hvt).
    """
    kit = kits.kit(kit_name, check_installed=False)
    width, length = kit.size(1), kit.size(0.15 if kit_name == "sky130" else 0.13)
    return [f"Xsentinel{index} 0 0 0 0 {model} w={width} l={length} m=1" for index, model in enumerate(models)]


def core_deck(read_core, vector_state, corner, temperature, volts):
    """An ngspice deck of the whole core in one vector, both virtual grounds at volts.

    It prints left_a and right_a, the currents into the two virtual grounds,
    and check_low and check_high, the ratio of an m = 2 instance of the
    first cell to an m = 1 instance with all inputs low and all high.
    """
    kit_name = read_core.kit
    library = leakage.library(kit_name)
    vdd = leakage.supply(kit_name, corner)
    core = read_core.core
    names = sorted({instance.cell.name for instance in core.instances.values()})
    cells = {name: leakage.cell(kit_name, name) for name in names}
    texts = [cells[name].text for name in names]
    defined = set()
    for text in texts:
        defined |= {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")}
    lines = [f"* core {core.module}, vector {vector_state.label}, {kit_name} {corner} {vdd} V {temperature} C",
             *spice.header(kit_name, corner, temperature, {}), ".option gmin=1e-18", *texts,
             *sentinel_lines(kit_name, device_models(texts, defined)),
             f"Vsupply vdd 0 {vdd}", f"Vleft vgl 0 {volts}", f"Vright vgr 0 {volts}"]
    grounds = {"L": "vgl", "R": "vgr"}
    vector = {bit: value for bit, value in zip_signals(read_core, vector_state)}

    def node_of(driver):
        if driver.kind == "constant":
            return "vdd" if driver.value else "0"
        if driver.kind == "input":
            return "vdd" if vector[driver.name] else "0"
        return f"o_{driver.name}_{driver.pin}"

    for name in sorted(core.instances):
        instance = core.instances[name]
        cell = cells[instance.cell.name]
        nodes = []
        for pin in cell.pins:
            if pin == library.ground:
                nodes.append(grounds[read_core.halves[name]])
            elif pin == library.body:
                nodes.append("0")
            elif pin in library.supplies:
                nodes.append("vdd")
            elif pin in instance.inputs:
                nodes.append(node_of(instance.inputs[pin]))
            else:
                nodes.append(f"o_{name}_{pin}")
        lines.append(f"X{name} {' '.join(nodes)} {cell.name} m={instance.multiplier}")
    # m check on the first cell, on ammeters of its own
    first = cells[names[0]]
    for level, value in (("low", "0"), ("high", "vdd")):
        for copies in (1, 2):
            nodes = []
            for pin in first.pins:
                if pin == library.ground:
                    nodes.append(f"check_{level}_{copies}")
                elif pin == library.body:
                    nodes.append("0")
                elif pin in library.supplies:
                    nodes.append("vdd")
                elif pin in first.inputs:
                    nodes.append(value)
                else:
                    nodes.append(f"check_{level}_{copies}_{pin}")
            lines.append(f"Xcheck_{level}_{copies} {' '.join(nodes)} {first.name} m={copies}")
            lines.append(f"Vcheck_{level}_{copies} check_{level}_{copies} 0 0")
    lines += [".control", "op", "let left = i(Vleft)", "let right = i(Vright)",
              "let low = i(Vcheck_low_2) / i(Vcheck_low_1)", "let high = i(Vcheck_high_2) / i(Vcheck_high_1)",
              "echo left_a = $&left", "echo right_a = $&right", "echo check_low = $&low",
              "echo check_high = $&high", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def zip_signals(read_core, vector_state):
    """(signal, value) pairs of the vector that vector_state came from."""
    for vector in read_core.vectors:
        if vector.label == vector_state.label:
            return vector.signals.items()
    raise netlist.NetlistError(f"no vector labelled {vector_state.label}")


def simulate_core(read_core, vector_state, corner, temperature, volts, folder):
    """The two virtual-ground currents of the core deck, after its m check."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "core.sp"
    deck.write_text(core_deck(read_core, vector_state, corner, temperature, volts))
    figures = spice.run(deck, folder, read_core.kit)
    for name in ("check_low", "check_high"):
        if name not in figures or abs(figures[name] - 2) > 2e-3:
            raise leakage.LeakageError(f"{deck}: {name} is {figures.get(name)}, not 2 within 0.1%, "
                                       "so ngspice dropped m on a cell")
    return {"L": figures["left_a"], "R": figures["right_a"]}
