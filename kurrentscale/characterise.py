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

import numpy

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
    stored = [instance_state.stored] if instance_state.stored else []
    inputs = tuple(sorted([*instance_state.inputs.items(), *stored]))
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
                try:
                    high = half_currents(read_core, vector_state, tables, corner, temperature, node)
                    second = f"{high['L']:11.4e} {high['R']:11.4e} A at {node:g} V"
                except leakage.LeakageError as error:
                    if "outside the held" not in str(error):
                        raise
                    second = f"{node:g} V is above a register's held top"
                lines.append(f"  {vector_state.label:>12}  {low['L']:11.4e} {low['R']:11.4e} A at 0 V  {second}")
    return lines


# ---- Table tops and retention ------------------------------------------------------

def reach(read_core, vector_state, tables, corner, temperature, direction):
    """(highest voltage, bounding instance) along a line of the two grounds from 0 V.

    direction maps each half to 1, where its ground follows the line, or 0,
    where it stays at 0 V. Every instance's state must hold the pair of
    its own and the other half's ground: below its table's top, and where
    an input sits on the other half's ground, inside its region (section
    3.2). The line is scanned in 1 mV steps and at every grid voltage of
    the tables; the highest voltage is the last point before the first
    that some state leaves out, and the bounding instance is that state's
    first instance in name order.
    """
    vdd = leakage.supply(read_core.kit, corner)
    by_state = {}
    for name, instance_state in sorted(vector_state.instances.items()):
        by_state.setdefault((state_of(instance_state), instance_state.half), name)
    candidates = {round(value, 6) for value in numpy.arange(0.0, vdd + 5e-4, 1e-3)}
    found = {}
    for (state, half), name in by_state.items():
        table = tables.state(corner, temperature, state)
        found[(state, half)] = (table, name)
        own_grid, other_grid = table.axes()
        candidates |= {float(value) for value in own_grid} | {float(value) for value in other_grid}
    line = numpy.array(sorted(candidates))
    first = len(line)
    bound = None
    for (state, half), (table, name) in found.items():
        own = direction[half] * line
        other = direction[netlist.other_half(half)] * line
        lost = numpy.nonzero(~table.inside(own, other))[0]
        if len(lost) and (lost[0] < first or (lost[0] == first and name < bound)):
            first, bound = int(lost[0]), name
    if first == 0:
        return 0.0, bound
    return float(line[first - 1]), bound


def half_ceilings(vector_state, limit):
    """{half: lowest retention limit of its registers, V, or None without registers}.

    limit maps a register's leakage state to its last level held.
    """
    ceilings = {half: None for half in netlist.HALVES}
    for instance_state in vector_state.instances.values():
        if not instance_state.stored:
            continue
        held = limit(state_of(instance_state))
        half = instance_state.half
        ceilings[half] = held if ceilings[half] is None else min(ceilings[half], held)
    return ceilings


def crossings(kit_name):
    """(corner, supply) pairs beyond the locked corners: the skewed corners at the lowest supply."""
    kit = kits.kit(kit_name, check_installed=False)
    return [(corner, kit.vdd_range[0]) for corner in ("fs", "sf")]


def crossing_retention(read_core, temperatures, folder, workers=1, progress=print):
    """{(corner, supply, temperature, state): last level held} of every register state at the crossings."""
    import concurrent.futures

    from . import register

    registers = sorted(state for state in read_core.used if leakage.cell(read_core.kit, state[0]).stored)
    jobs = [(corner, vdd, temperature, state) for corner, vdd in crossings(read_core.kit)
            for temperature in temperatures for state in registers]
    found = {}

    def job(corner, vdd, temperature, state):
        levels = [float(volts) for volts in leakage.grids(vdd)[0] if volts >= leakage.FINE_TOP - leakage.SLACK]
        run_folder = folder / f"{corner}_{vdd:g}V_{float(temperature):g}C" / f"state{registers.index(state)}"
        results = register.hold_state(read_core.kit, corner, vdd, temperature, state, levels, run_folder)[1]
        return register.retention_limit(results)[0]

    with concurrent.futures.ThreadPoolExecutor(max_workers=int(workers)) as pool:
        futures = {pool.submit(job, *each): each for each in jobs}
        try:
            for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                found[futures[future]] = future.result()
                corner, vdd, temperature, state = futures[future]
                progress(f"ngspice hold {count} of {len(jobs)}: {read_core.kit} {corner} {vdd:g} V {temperature} C "
                         f"{state[0]}")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return found


def volts_text(value):
    return "none" if value is None else f"{value:.3f} V"


def limits_report(read_core, tables, corners, temperatures, held_at_crossings):
    """Lines with each vector's reach and each half's retention ceiling.

    The reach is the highest ground with both grounds equal, and of each
    half with the other half's ground at 0 V, each with the instance that
    bounds it.
    """
    lines = []
    directions = (("equal", {"L": 1, "R": 1}), ("L alone", {"L": 1, "R": 0}), ("R alone", {"L": 0, "R": 1}))
    for corner in corners:
        vdd = leakage.supply(read_core.kit, corner)
        for temperature in temperatures:
            lines.append(f"{read_core.kit} {corner} {vdd:g} V {temperature} C: highest ground reached with both "
                         "grounds equal and with the other at 0 V, each with the instance that bounds it; "
                         "retention ceiling of each half, left and right")

            def limit(state):
                table = tables.state(corner, temperature, state)
                return table.retention.held

            for vector_state in read_core.states:
                parts = []
                for label, direction in directions:
                    volts, bound = reach(read_core, vector_state, tables, corner, temperature, direction)
                    parts.append(f"{label} {volts:.3f} V ({bound})")
                ceilings = half_ceilings(vector_state, limit)
                lines.append(f"  {vector_state.label:>12}  {'  '.join(parts)}  ceiling "
                             f"{volts_text(ceilings['L'])} {volts_text(ceilings['R'])}")
    for corner, vdd in crossings(read_core.kit):
        for temperature in temperatures:
            lines.append(f"{read_core.kit} {corner} {vdd:g} V {temperature} C: retention ceiling of each half, "
                         "left and right")
            for vector_state in read_core.states:
                ceilings = half_ceilings(vector_state, lambda state: held_at_crossings[(corner, vdd, temperature,
                                                                                        state)])
                lines.append(f"  {vector_state.label:>12}  ceiling {volts_text(ceilings['L'])} "
                             f"{volts_text(ceilings['R'])}")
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


def sentinel_lines(kit_name, models, texts):
    """One zero-bias kit device a model, each carrying m, sized as its first use in texts.

    Hazard: ngspice applies m on a cell instance to the kit devices inside
    only for device subcircuits that some X line of the deck calls with m;
    without such a line for each model the m of a cell is dropped with no
    message (seen on ngspice 45 with sky130_fd_sc_hd cells, where an nfet
    line alone let m act on the nMOS and not on the pfet_01v8_hvt). The size
    is taken from a cell because some models have few bins
    (sky130_fd_pr__special_nfet_01v8 has none at 1 um by 0.15 um).
    """
    lines = []
    for index, model in enumerate(models):
        for text in texts:
            found = next((line for line in text.splitlines()
                          if line[:1].lower() == "x" and model in line.split()), None)
            if found:
                break
        words = found.split()
        # as many terminals as the first use: four on a MOSFET, two on a resistor
        terminals = " ".join(["0"] * (words.index(model) - 1))
        sizes = " ".join(word for word in words if word.lower().startswith(("w=", "l=")))
        lines.append(f"Xsentinel{index} {terminals} {model} {sizes} m=1")
    return lines


def spice_names(core):
    """{instance: its SPICE name}, i and the index of the name in sorted order.

    Hazard: Yosys names such as $auto$ff.cc:337:slice$1019 hold $, which
    starts a variable in .control lines, and ., which addresses a
    subcircuit's node; and ngspice folds case. The index holds neither and
    differs from every other, and stays the same for the same netlist.
    """
    return {name: f"i{index}" for index, name in enumerate(sorted(core.instances))}


def core_lines(read_core, vector_state, corner, temperature, sensor=()):
    """The deck lines of the whole core in one vector, grounds on vgl and vgr,
    supply on vdd, and the m check: an m = 2 instance of the first
    combinational cell against an m = 1 instance, all inputs low and all
    high, on ammeters Vcheck_LEVEL_COPIES; then the sensor lines, whose
    devices and included netlists the model header takes in.

    Each instance is XSAFE and each output node o_SAFE_PIN, where SAFE is
    its name of spice_names; a comment line above the instances gives the
    netlist's own name of each.
    """
    import re

    kit_name = read_core.kit
    library = leakage.library(kit_name)
    vdd = leakage.supply(kit_name, corner)
    core = read_core.core
    names = sorted({instance.cell.name for instance in core.instances.values()})
    cells = {name: leakage.cell(kit_name, name) for name in names}
    texts = [cells[name].text for name in names]
    for name in names:
        unsafe = [pin for pin in cells[name].pins if not re.fullmatch(r"[A-Za-z0-9_]+", pin)]
        if unsafe:
            raise leakage.LeakageError(f"cell {name}: pin {unsafe[0]} cannot be part of a SPICE node name")
    safe = spice_names(core)
    defined = set()
    for text in texts:
        defined |= {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")}
    lines = [f"* core {core.module}, vector {vector_state.label}, {kit_name} {corner} {vdd} V {temperature} C",
             *spice.header(kit_name, corner, temperature, {}, texts=texts + spice.included(sensor)),
             ".option gmin=1e-18", *texts,
             *sentinel_lines(kit_name, device_models(texts, defined), texts)]
    grounds = {"L": "vgl", "R": "vgr"}
    vector = {bit: value for bit, value in zip_signals(read_core, vector_state)}

    def node_of(driver):
        if driver.kind == "constant":
            return "vdd" if driver.value else "0"
        if driver.kind == "input":
            return "vdd" if vector[driver.name] else "0"
        return f"o_{safe[driver.name]}_{driver.pin}"

    for name in sorted(core.instances):
        # a name with a newline or tab is shown quoted
        shown = name if name.isprintable() else ascii(name)
        lines.append(f"* {safe[name]} = {shown}")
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
                nodes.append(f"o_{safe[name]}_{pin}")
        lines.append(f"X{safe[name]} {' '.join(nodes)} {cell.name} m={instance.multiplier}")
    # m check on the first cell, on ammeters of its own
    first = cells[next(name for name in names if not cells[name].stored)]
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
    return lines + list(sensor)


def hold_lines(read_core, written, nodeset_vdd=None):
    """Lines that hold each written register node at its written level.

    A hold is a conductance of v(force) times the instance's m, which must
    outdrive the instance's m parallel copies (the supply may be on from
    the first point). With nodeset_vdd the lines are nodesets at that
    supply instead, which need no m. A node is addressed as xSAFE.NODE, SAFE
    the instance's name of spice_names.
    """
    safe = spice_names(read_core.core)
    lines = []
    for name in sorted(written):
        copies = read_core.core.instances[name].multiplier
        for index, (node, fraction) in enumerate(sorted(written[name].items())):
            local = f"x{safe[name]}.{node.split('.', 1)[1]}"
            if nodeset_vdd is not None:
                lines.append(f".nodeset v({local})={fraction * nodeset_vdd:.9g}")
            else:
                lines.append(f"Bhold_{safe[name]}_{index} {local} 0 I={copies}*v(force)*(v({local})-{fraction:.9g}*v(vdd))")
    return lines


def core_deck(read_core, vector_state, corner, temperature, volts, written=None):
    """An ngspice deck of the whole core in one vector, both virtual grounds at volts.

    It prints left_a and right_a, the currents into the two virtual grounds,
    and check_low and check_high, the ratio of an m = 2 instance of the
    first combinational cell to an m = 1 instance with all inputs low and
    all high. written maps each flip-flop and latch instance to its cell's
    node levels after the write of its state, as fractions of the supply
    (write_state); the deck holds those nodes with the instance's m while
    the supply ramps, releases them a decade a step to exactly zero, and
    then moves both grounds to volts, as the register tables do.
    """
    from . import register

    written = written or {}
    vdd = leakage.supply(read_core.kit, corner)
    lines = core_lines(read_core, vector_state, corner, temperature)
    # supply ramp with the registers held, release, then both grounds to volts
    ramp = list(leakage.ramp(vdd))
    release = [register.FORCE * 10.0 ** -decade if decade < register.RELEASE else 0.0
               for decade in range(1, register.RELEASE + 1)]
    steps = [0.0, 0.25, 0.5, 0.75, 1.0]
    supply_path = ramp + [vdd] * (len(release) + len(steps))
    force_path = [register.FORCE] * len(ramp) + release + [0.0] * len(steps)
    ground_path = [0.0] * (len(ramp) + len(release)) + [volts * step for step in steps]
    lines += ["Vstep x 0 0", leakage.source("Bsupply", "vdd", supply_path),
              leakage.source("Bforce", "force", force_path),
              leakage.source("Bgrounds", "grounds", ground_path),
              "Vleft vgl grounds 0", "Vright vgr grounds 0"]
    lines += hold_lines(read_core, written)
    last = len(supply_path) - 1
    lines += [".control", f"dc Vstep 0 {last + 0.5:g} 1", f"let left = i(Vleft)[{last}]",
              f"let right = i(Vright)[{last}]",
              f"let low = i(Vcheck_low_2)[{last}] / i(Vcheck_low_1)[{last}]",
              f"let high = i(Vcheck_high_2)[{last}] / i(Vcheck_high_1)[{last}]",
              "echo left_a = $&left", "echo right_a = $&right", "echo check_low = $&low",
              "echo check_high = $&high"]
    safe = spice_names(read_core.core)
    for index, (name, pin) in enumerate(sorted(register_outputs(read_core, vector_state))):
        lines += [f"let output{index} = v(o_{safe[name]}_{pin})[{last}]",
                  f"echo register_{safe[name]}_{pin} = $&output{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def register_outputs(read_core, vector_state):
    """{(instance, output pin): 0 or 1} that the vector's stored values give."""
    from . import register

    found = {}
    for name, instance_state in sorted(vector_state.instances.items()):
        if not instance_state.stored:
            continue
        register_cell = register.register(read_core.kit, instance_state.cell)
        values, stored = register.split(register_cell, dict(state_of(instance_state)[1]))
        for pin, value in register.expected(register_cell, values, stored).items():
            found[(name, pin)] = value
    return found


# release deck: steps a decade of the holds' and ties' fall
RELEASE_STEPS = 10


def release_deck(read_core, vector_state, corner, temperature, written, sensor):
    """The core with the sensor lines, from its written registers by continuation.

    At the first point the supply is on, a conductance of register.FORCE
    holds every written register node and ties both grounds to 0 V; the
    holds then fall RELEASE_STEPS steps a decade to exactly zero, and then
    the ties. The deck prints what sensor_deck prints, at the last point.
    """
    from . import register

    vdd = leakage.supply(read_core.kit, corner)
    lines = core_lines(read_core, vector_state, corner, temperature, sensor) + [f"Vsupply vdd 0 {vdd}"]
    # hazard: at a decade a step Newton failed where a ground rose most
    # (0.26 to 0.40 V, SG13G2 0.3 uA core, v02, left half tested, ff, 0 C)
    # and on the holds' fall (SKY130 3 uA core, v03, ss, 0 C); ngspice then
    # solved the step again from its junction start, which lost the
    # registers' values, while the register alone keeps them (model
    # datasheet, section 6.2); at five steps a decade 3 of 13 points lost them
    release = [register.FORCE * 10.0 ** (-step / RELEASE_STEPS)
               for step in range(1, RELEASE_STEPS * (register.RELEASE - 1) + 1)] + [0.0]
    settle = 3
    force_path = [register.FORCE] + release + [0.0] * (len(release) + settle)
    tie_path = [register.FORCE] * (1 + len(release)) + release + [0.0] * settle
    lines += ["Vstep x 0 0", leakage.source("Bforce", "force", force_path), leakage.source("Btie", "tie", tie_path),
              "Btie_left vgl 0 I=v(tie)*v(vgl)", "Btie_right vgr 0 I=v(tie)*v(vgr)"]
    lines += hold_lines(read_core, written)
    last = len(force_path) - 1
    lines += [".control", "option numdgt=9", f"dc Vstep 0 {last + 0.5:g} 1",
              f"let left = v(vgl)[{last}]", f"let right = v(vgr)[{last}]",
              "echo left_v = $&left", "echo right_v = $&right",
              f"let low = i(Vcheck_low_2)[{last}] / i(Vcheck_low_1)[{last}]",
              f"let high = i(Vcheck_high_2)[{last}] / i(Vcheck_high_1)[{last}]",
              "echo check_low = $&low", "echo check_high = $&high"]
    safe = spice_names(read_core.core)
    for index, (name, pin) in enumerate(sorted(register_outputs(read_core, vector_state))):
        lines += [f"let output{index} = v(o_{safe[name]}_{pin})[{last}]",
                  f"echo register_{safe[name]}_{pin} = $&output{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sensor_deck(read_core, vector_state, corner, temperature, written, sensor):
    """An operating point of the whole core with the sensor lines on vgl and vgr.

    The registers' written nodes are nodesets, so that Newton starts in the
    written state, and the deck prints every register output (register_SAFE_PIN,
    SAFE of spice_names) for the check that the value held, the grounds
    left_v and right_v, and the m check.
    """
    vdd = leakage.supply(read_core.kit, corner)
    lines = core_lines(read_core, vector_state, corner, temperature, sensor) + [f"Vsupply vdd 0 {vdd}"]
    lines += hold_lines(read_core, written, vdd)
    # hazard: ngspice 45 echoed "vgndl = $&left" without its spaces
    lines += [".control", "option numdgt=9", "op", "echo left_v = $&v(vgl)", "echo right_v = $&v(vgr)",
              "let low = i(Vcheck_low_2) / i(Vcheck_low_1)", "let high = i(Vcheck_high_2) / i(Vcheck_high_1)",
              "echo check_low = $&low", "echo check_high = $&high"]
    safe = spice_names(read_core.core)
    for name, pin in sorted(register_outputs(read_core, vector_state)):
        lines.append(f"echo register_{safe[name]}_{pin} = $&v(o_{safe[name]}_{pin})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def zip_signals(read_core, vector_state):
    """(signal, value) pairs of the vector that vector_state came from."""
    for vector in read_core.vectors:
        if vector.label == vector_state.label:
            return vector.signals.items()
    raise netlist.NetlistError(f"no vector labelled {vector_state.label}")


def written_registers(read_core, vector_state, corner, temperature, folder):
    """{instance: written node fractions} of the vector's flip-flops and latches."""
    written, by_state = {}, {}
    for name, instance_state in sorted(vector_state.instances.items()):
        if not instance_state.stored:
            continue
        state = state_of(instance_state)
        if state not in by_state:
            by_state[state] = write_state(read_core.kit, corner, temperature, state, folder / f"write{len(by_state)}")
        written[name] = by_state[state]
    return written


def write_state(kit_name, corner, temperature, state, folder):
    """The written node fractions of one register state, as its tables write it."""
    from . import register

    vdd = leakage.supply(kit_name, corner)
    return register.hold_state(kit_name, corner, vdd, temperature, state, [], folder)[0]


def checked_run(deck, folder, kit_name):
    """The printed figures of a core deck whose m check holds and that fell
    back to no transient operating point."""
    figures = spice.run(deck, folder, kit_name, refuse=leakage.FALLBACK)
    for name in ("check_low", "check_high"):
        if name not in figures or abs(figures[name] - 2) > 2e-3:
            raise leakage.LeakageError(f"{deck}: {name} is {figures.get(name)}, not 2 within 0.1%, "
                                       "so ngspice dropped m on a cell")
    return figures


def simulate_core(read_core, vector_state, corner, temperature, volts, folder):
    """The two virtual-ground currents of the core deck, after its m check
    and the check that every register kept its stored value."""
    folder.mkdir(parents=True, exist_ok=True)
    written = written_registers(read_core, vector_state, corner, temperature, folder)
    deck = folder / "core.sp"
    deck.write_text(core_deck(read_core, vector_state, corner, temperature, volts, written))
    figures = checked_run(deck, folder, read_core.kit)
    vdd = leakage.supply(read_core.kit, corner)
    safe = spice_names(read_core.core)
    for (name, pin), value in sorted(register_outputs(read_core, vector_state).items()):
        printed = figures.get(f"register_{safe[name]}_{pin}")
        if printed is None:
            raise leakage.LeakageError(f"{deck}: ngspice printed no output {pin} of {name}")
        if (printed > (vdd + volts) / 2) != bool(value):
            raise leakage.LeakageError(f"{deck}: {name} lost its stored value: {pin} at {printed:.3f} V, "
                                       f"expected {value}")
    return {"L": figures["left_a"], "R": figures["right_a"]}