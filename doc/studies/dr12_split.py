# ------------------------------------------------------------------------------
# dr12_split.py : channel supply and junction sink at predicted grounds
# ------------------------------------------------------------------------------
"""Prints each half's channel supply and junction sink beside the model's grounds.

Run from the repository root:
    taskset -c 6 python3 doc/studies/dr12_split.py TABLES WORK
TABLES holds the leakage tables of the SKY130 0.3 uA reference core at ss,
0 C and at tt, 27 C (kurrentscale characterise); WORK takes the ngspice run
folders of the split, one a cell. The points are those of the model's
acceptance at ss, 1.62 V and 0 C: the first four vectors, both tested
halves, the code nearest the halves' current ratio at tt, 27 C and 0 V, and
the kit's 3 uA design point.

Each half's channel supply and junction sink are the split of the
junctions command (kurrentscale/junction.py), summed over the half's
instances with their m, at the 5 mV step of the split's sweep nearest the
half's own predicted ground. The split puts both grounds on one node, so
an input driven low from the other half sits at the half's own ground and
not at the other half's predicted one. The sink depends on the ground pin
only, since the body is at 0 V; the channel supply carries this
approximation, and the step is up to 2.5 mV from the predicted ground.
The closing lines give the size of both from the leakage tables, as the
change of the combinational instances' summed ground current from both
grounds at the step to both at their predicted values, and compare the
split's summed ground current with the tables' at the step. Flip-flop and
latch instances are not split; they are named, with the range of their
table ground current at the predicted grounds.
"""

import sys
from pathlib import Path

from kurrentscale import characterise, junction, leakage, model, netlist

ROOT = Path(__file__).resolve().parents[2]
KIT = "sky130"
CORE = "ref0p3u"
CORNER = "ss"
TEMPERATURE = 0
VECTORS = 4


def step_of(volts):
    """The split's sweep step nearest volts, V."""
    return round(round(volts / junction.STEP) * junction.STEP, 6)


def table_sum(read_core, vector_state, tables, half, own, other, stored):
    """Summed table ground current of a half's combinational or register instances, A."""
    total = 0.0
    for name, instance_state in vector_state.instances.items():
        if instance_state.half != half or bool(instance_state.stored) != stored:
            continue
        table = tables.state(CORNER, TEMPERATURE, characterise.state_of(instance_state))
        total += read_core.core.instances[name].multiplier * table.current(own, other)
    return total


def nano(value):
    return f"{value * 1e9:.3f} nA"


def main(tables_folder, work):
    base = ROOT / "tests" / "cases" / "cores" / KIT / CORE
    read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", KIT)
    tables = leakage.Tables(tables_folder, KIT)
    point = ROOT / "designs" / KIT / "ref3u.toml"
    chosen = read_core.states[:VECTORS]
    labels = [state.label for state in chosen]
    codes = model.tt_codes(read_core, tables, labels)
    # predicted points
    points = []
    for tested in netlist.HALVES:
        by_code = {}
        for label in labels:
            by_code.setdefault(codes[(label, tested)], []).append(label)
        for code, group in sorted(by_code.items()):
            found = model.predict(read_core, tables, point, code, tested, CORNER, TEMPERATURE, group)
            points += [(prediction, tested, code) for prediction in found]
    points.sort(key=lambda entry: (entry[0].label, entry[1]))
    steps = sorted({step_of(volts) for prediction, _, _ in points for volts in prediction.vgnd.values()})
    if not steps:
        raise SystemExit("dr12_split: the model served no point")
    # split at every step that a served point needs
    states = {characterise.state_of(instance_state) for state in chosen
              for instance_state in state.instances.values()}
    parts = {}
    for name in sorted({state[0] for state in states}):
        if leakage.cell(KIT, name).stored:
            continue
        cell_states = [state for state in states if state[0] == name]
        parts.update(junction.run(KIT, CORNER, TEMPERATURE, cell_states, steps,
                                  Path(work) / f"{KIT}_{CORNER}_{TEMPERATURE}C_{name}"))
    vdd = leakage.supply(KIT, CORNER)
    print(f"{KIT} {CORE} {CORNER} {vdd:g} V {TEMPERATURE} C: split at the 5 mV step nearest each half's "
          f"predicted ground")
    left_out, registers, shifts, checks = set(), {half: [] for half in netlist.HALVES}, [], []
    for prediction, tested, code in points:
        head = f"{prediction.label} tested {tested} code {code}:"
        if prediction.reason:
            print(f"{head} {prediction.reason}")
            continue
        grounds = prediction.vgnd
        columns = [f"VGNDL {grounds['L']:.4f} V VGNDR {grounds['R']:.4f} V"]
        vector_state = next(state for state in chosen if state.label == prediction.label)
        for half in netlist.HALVES:
            own, other = grounds[half], grounds[netlist.other_half(half)]
            step = step_of(own)
            total, names = junction.half_sum(read_core, vector_state, half, parts, step)
            left_out.update(names)
            columns.append(f"{half} at {step:.3f} V supply {nano(total.channel)} sink {nano(total.sink)} "
                           f"ratio {total.ratio:.3g}")
            # size of the one-node approximation, from the tables
            at_step = table_sum(read_core, vector_state, tables, half, step, step, False)
            shift = table_sum(read_core, vector_state, tables, half, own, other, False) - at_step
            shifts.append((abs(shift) / abs(total.channel), shift, prediction.label, tested, half))
            # split against tables, same step
            checks.append((abs(total.ground - at_step), total.ground, at_step, prediction.label, tested, half))
            registers[half].append(table_sum(read_core, vector_state, tables, half, own, other, True))
        print(f"{head} {'; '.join(columns)}")
    worst = max(shifts)
    print(f"both grounds at their predicted values in place of the step: the combinational ground current "
          f"moves by at most {nano(abs(worst[1]))}, {worst[0]:.1%} of the channel supply "
          f"({worst[2]} tested {worst[3]}, half {worst[4]})")
    worst = max(checks)
    print(f"split against tables at the step: the combinational ground currents differ by at most "
          f"{nano(worst[0])}, split {nano(worst[1])} against tables {nano(worst[2])} ({worst[3]} tested "
          f"{worst[4]}, half {worst[5]})")
    for half in netlist.HALVES:
        names = sorted(name for name in left_out if read_core.halves[name] == half)
        if not names:
            continue
        cells = sorted({read_core.core.instances[name].cell.name for name in names})
        multipliers = sorted({read_core.core.instances[name].multiplier for name in names})
        print(f"left out of half {half}, not split: {', '.join(names)} ({', '.join(cells)}, m "
              f"{', '.join(str(value) for value in multipliers)}); their table ground current at the predicted "
              f"grounds is {nano(min(registers[half]))} to {nano(max(registers[half]))}")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*arguments))
