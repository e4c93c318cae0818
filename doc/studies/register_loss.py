# ------------------------------------------------------------------------------
# register_loss.py : a lost register value, whole core against alone
# ------------------------------------------------------------------------------
"""Rebuilds one whole-core acceptance point and runs its losing register alone.

Run from the repository root:
    python3 doc/studies/register_loss.py RUN [--kit sg13g2] [--core ref0p3u] [--label v02]
        [--tested L] [--code 23/18] [--corner ff] [--temperature 0]
        [--register NAME] [--finer STEPS]
RUN is the run folder, made if missing; every deck of the study is
written under it. The defaults are the first of the 13 SG13G2 0.3 uA
acceptance points at which a register lost its stored value.

The study takes five steps.

1. It writes each register state of the vector (characterise.write_state)
   and builds the sensor and release decks of the point as
   model.simulate_vector builds them, with the kit's 3 uA design point, and
   runs both. The only change to a deck is a line after its analysis that
   writes the raw file.
2. It prints every pin of the register in the whole-core deck (sensor and
   release), with the driver of each input and its half, both grounds, and
   every internal node against its written level. The last two columns
   give each release level above the register's own ground and below the
   supply.
3. It prints each step of the release deck's continuation, with the
   conductance of the holds and of the ground ties, both grounds and the
   register's outputs, and counts the runs of dynamic gmin stepping in
   each deck's log. Where Newton fails at a step of a DC sweep, ngspice
   solves that step again by gmin stepping from junction initialisation,
   which need not land in the written state; a run after the one at the
   first point marks such a step. The release deck then runs again with
   its holds and ties falling STEPS steps a decade (10 unless given) in
   place of one, as the release deck has them since commit 5be5738; the
   first run builds the release deck of commit ae4f90b, a decade a step.
4. The register alone is written through its own pins as
   register.transient_deck writes it; then, over 1 us, its own ground, the
   other ground and each input move to the levels of the release deck's last
   point, which are held for 1 ms.
5. The register alone runs the DC of register.dc_deck from its written node
   levels, written again at every level of its own ground up to the same
   level, the other ground at its level and each input at its ideal level
   (low on its driver's ground, high on the supply).

The register holds where each output is within half the swing of its
value, as register.holds decides.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kurrentscale import characterise, design, leakage, model, register, spice  # noqa: E402

GMIN_STEPPING = "Note: Starting dynamic gmin stepping"
# release deck: points after the ties' fall
SETTLE = 3


def run_deck(kit, text, folder, name, raw=True):
    """Runs a whole-core deck as model.simulate_vector runs it; returns (figures, log)."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("\n".join(spice.spiceinit(kit)) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error", log, re.M):
        raise SystemExit(f"{deck}: ngspice failed\n{log[-2000:]}")
    if leakage.FALLBACK.search(log):
        raise SystemExit(f"{deck}: ngspice fell back to a transient operating point")
    figures = {key: float(value) for key, value in spice.FIGURE.findall(result.stdout)}
    for check in ("check_low", "check_high"):
        if not abs(figures.get(check, 0.0) - 2) <= 2e-3:
            raise SystemExit(f"{deck}: {check} is {figures.get(check)}, so ngspice dropped m on a cell")
    if raw and not (folder / f"{name}.raw").exists():
        raise SystemExit(f"{deck}: no raw file")
    return figures, log


def with_raw(text, name):
    """The deck text with a line after its analysis that writes NAME.raw."""
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line == "op" or line.startswith("dc Vstep"))
    lines.insert(index + 1, f"write {name}.raw")
    return "\n".join(lines) + "\n"


def release_paths(steps):
    """Hold and tie paths of the release deck with both falling steps a decade."""
    fall = [register.FORCE * 10.0 ** (-step / steps) for step in range(1, steps * (register.RELEASE - 1) + 1)]
    fall.append(0.0)
    force = [register.FORCE] + fall + [0.0] * (len(fall) + SETTLE)
    tie = [register.FORCE] * (1 + len(fall)) + fall + [0.0] * SETTLE
    return force, tie


def finer_release(text, steps):
    """The release deck text with its holds and ties falling steps a decade."""
    old, new = release_paths(1), release_paths(steps)
    for (name, node), before, after in zip((("Bforce", "force"), ("Btie", "tie")), old, new):
        block = leakage.source(name, node, before)
        if block not in text:
            raise SystemExit(f"the release deck has no {name} source of a decade a step")
        text = text.replace(block, leakage.source(name, node, after))
    last, finer = len(old[0]) - 1, len(new[0]) - 1
    sweep = f"dc Vstep 0 {last + 0.5:g} 1"
    if text.count(sweep) != 1:
        raise SystemExit(f"the release deck has no line {sweep!r}")
    text = text.replace(sweep, f"dc Vstep 0 {finer + 0.5:g} 1")
    return text.replace(f"[{last}]", f"[{finer}]")


def driver_text(read_core, driver):
    if driver.kind == "constant":
        return f"constant {driver.value}"
    if driver.kind == "input":
        return f"primary input {driver.name}"
    return f"{driver.name} {driver.pin}, half {read_core.halves[driver.name]}"


def node_of(vector, driver, safe):
    """The deck node of a driver; safe maps each instance to its SPICE name."""
    if driver.kind == "constant":
        return "vdd" if driver.value else "0"
    if driver.kind == "input":
        return "vdd" if vector[driver.name] else "0"
    return f"o_{safe[driver.name]}_{driver.pin}"


def level(waves, node, index):
    if node == "0":
        return 0.0
    return float(waves[f"v({node.lower()})"][index])


def alone_transient(kit, state, corner, vdd, temperature, own, other, inputs, folder):
    """(held at the end of the hold, {node: volts at the end}), after a write that held."""
    name = state[0]
    register_cell = register.register(kit, name)
    values, stored = register.split(register_cell, dict(state[1]))
    edges = [register.EDGE] + [each for each in register.EDGES if each != register.EDGE]
    for edge in edges:
        text, written, ends = register.transient_deck(kit, corner, vdd, temperature, state, [own],
                                                      hold=register.HOLD, edge=edge)
        ramp = f"min(max((time-{written:.9g})/{register.RAMP:g},0),1)"
        lines = []
        for line in text.splitlines():
            if line.startswith("Eother "):
                # other ground to its own level, not following vg
                end = written + register.RAMP + register.HOLD
                line = (f"Vother vo 0 pwl(0 0 {written:.9g} 0 {written + register.RAMP:.9g} {other:.6g} "
                        f"{end:.9g} {other:.6g})")
            elif line.startswith("Bin_"):
                pin = line.split()[0][4:]
                # write levels, then over the ramp to the whole-core level
                driven = line.split("V=", 1)[1]
                line = f"{line.split('V=', 1)[0]}V=({driven})*(1-{ramp})+{inputs[pin]:.6g}*{ramp}"
            lines.append(line)
        try:
            raw = leakage.run_deck(folder / f"edge{edge * 1e9:g}ns", "hold", "\n".join(lines) + "\n", kit)
        except leakage.LeakageError:
            if edge == edges[-1]:
                raise
            continue
        waves = register.read_raw(raw)
        time = waves["time"]
        at = min(int(numpy.searchsorted(time, written * (1 - 1e-9))), len(time) - 1)
        if register.holds(register_cell, values, stored, waves, vdd, at, 0.0):
            break
    else:
        raise SystemExit(f"{folder}: the write left {name} without its value")
    last = int(numpy.argmin(numpy.abs(time - ends[0])))
    kept = register.holds(register_cell, values, stored, waves, vdd, last, own)
    nodes = {trace: float(wave[last]) for trace, wave in waves.items() if trace.startswith("v(")}
    return kept, nodes


def alone_dc(kit, state, corner, vdd, temperature, own, other, fractions, folder):
    """(held at every step, held at the top, {node: volts at the top})."""
    name = state[0]
    register_cell = register.register(kit, name)
    values, stored = register.split(register_cell, dict(state[1]))
    own_grid = [float(volts) for volts in leakage.grids(vdd)[0] if volts < own - 1e-6] + [own]
    path = register.dc_path(vdd, own_grid, [0.0], [len(own_grid) - 1], "own")
    # the other half's ground at its whole-core level throughout
    path[1][2][:] = other
    text = register.dc_deck(kit, corner, vdd, temperature, state, fractions, path)
    # every node at the top, not only the deck's saved ones
    text = re.sub(r"^\.save .*$", ".save all", text, flags=re.M)
    raw = leakage.run_deck(folder, "leakage", text, kit)
    waves = register.read_raw(raw)
    measured = path[0]
    every = all(register.holds(register_cell, values, stored, waves, vdd, step, float(own_grid[row]))
                for step, row, _ in measured)
    top = next(step for step, row, _ in measured if row == len(own_grid) - 1)
    kept = register.holds(register_cell, values, stored, waves, vdd, top, own)
    nodes = {trace: float(wave[top]) for trace, wave in waves.items() if trace.startswith("v(")}
    return every, kept, nodes


def main(arguments):
    folder = Path(arguments.run)
    folder.mkdir(parents=True, exist_ok=True)
    kit = arguments.kit
    base = ROOT / "tests" / "cases" / "cores" / kit / arguments.core
    read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", kit)
    vector_state = next((state for state in read_core.states if state.label == arguments.label), None)
    if vector_state is None:
        raise SystemExit(f"no vector labelled {arguments.label}")
    corner, temperature, tested = arguments.corner, float(arguments.temperature), arguments.tested
    vdd = leakage.supply(kit, corner)
    point_path = ROOT / "designs" / kit / "ref3u.toml"
    point = design.load_point(point_path)
    mirror = model.Mirror.of(point, arguments.code)
    netlist_path = folder / "tcma.sp"
    design.netlist("tcma", point_path, ROOT, netlist_path)
    sensor = model.sensor_lines(kit, point, mirror, tested, netlist_path.resolve())
    print(f"point: {kit} {arguments.core} {arguments.label} tested {tested} code {arguments.code} {corner} "
          f"{vdd:g} V {temperature:g} C, run folder {folder}")

    written = characterise.written_registers(read_core, vector_state, corner, temperature, folder / "writes")
    # the release deck of commit ae4f90b, a decade a step, against the finer one
    characterise.RELEASE_STEPS = 1
    waves, figures, logs, texts = {}, {}, {}, {}
    for name, builder in (("sensor", characterise.sensor_deck), ("release", characterise.release_deck)):
        text = builder(read_core, vector_state, corner, temperature, written, sensor)
        figures[name], logs[name] = run_deck(kit, with_raw(text, name), folder / "core", name)
        waves[name] = register.read_raw(folder / "core" / f"{name}.raw")
        grounds = {"L": figures[name]["left_v"], "R": figures[name]["right_v"]}
        lost = model.lost_value(read_core, vector_state, figures[name], grounds, vdd, folder / "core" / name)
        print(f"whole core, {name} deck: left {grounds['L']:.4f} V, right {grounds['R']:.4f} V, "
              f"gmin stepping runs {logs[name].count(GMIN_STEPPING)}, {lost or 'every register kept its value'}")
        figures[name]["lost"] = lost
        texts[name] = text
    finer = finer_release(texts["release"], arguments.finer)
    found, log = run_deck(kit, finer, folder / "core_finer", "release", raw=False)
    grounds = {"L": found["left_v"], "R": found["right_v"]}
    lost = model.lost_value(read_core, vector_state, found, grounds, vdd, folder / "core_finer" / "release")
    print(f"whole core, release deck at {arguments.finer} steps a decade: left {grounds['L']:.4f} V, "
          f"right {grounds['R']:.4f} V, gmin stepping runs {log.count(GMIN_STEPPING)}, "
          f"{lost or 'every register kept its value'}")

    chosen = arguments.register
    if chosen is None:
        lost = figures["release"]["lost"] or figures["sensor"]["lost"]
        chosen = lost.split()[0] if lost else sorted(written)[0]
    if chosen not in written:
        raise SystemExit(f"{chosen} is not a register of {arguments.label}")
    instance = read_core.core.instances[chosen]
    instance_state = vector_state.instances[chosen]
    state = characterise.state_of(instance_state)
    half = instance_state.half
    other_half = "R" if half == "L" else "L"
    grounds = {"L": "vgl", "R": "vgr"}
    vector = dict(characterise.zip_signals(read_core, vector_state))
    print(f"\nregister {chosen}, {instance.cell.name} m={instance.multiplier}, half {half}, state "
          f"{' '.join(f'{pin}={value}' for pin, value in state[1])}, "
          + (f"inputs low on {', '.join(f'{pin} {low}' for pin, low in state[2])}" if state[2] else "no input low"))
    print(f"{'pin or node':24} {'driver':28} {'sensor':>8} {'release':>8} {'from own':>9} {'below vdd':>9}")
    ends = {"sensor": 0, "release": len(waves["release"]["v(vgl)"]) - 1}
    safe = characterise.spice_names(read_core.core)
    measured = {}

    def row(label, node, source):
        values = [level(waves[name], node, ends[name]) for name in ("sensor", "release")]
        own = level(waves["release"], grounds[half], ends["release"])
        print(f"{label:24} {source:28} {values[0]:8.4f} {values[1]:8.4f} {values[1] - own:9.4f} "
              f"{vdd - values[1]:9.4f}")
        return values[1]

    row("own ground", grounds[half], f"vg{half.lower()}")
    row("other ground", grounds[other_half], f"vg{other_half.lower()}")
    for pin in sorted(instance.inputs):
        driver = instance.inputs[pin]
        measured[pin] = row(pin, node_of(vector, driver, safe), driver_text(read_core, driver))
    for pin in sorted(register.register(kit, instance.cell.name).outputs):
        row(pin, f"o_{safe[chosen]}_{pin}", "output")
    print(f"{'internal node':24} {'written level':28}")
    for node, fraction in sorted(written[chosen].items()):
        local = f"x{safe[chosen]}.{node.split('.', 1)[1]}"
        row(node.split(".", 1)[1], local, f"{fraction * vdd:.4f}")

    print("\nrelease deck, step by step: holds and ties in S, grounds and outputs in V")
    release = waves["release"]
    pins = sorted(register.register(kit, instance.cell.name).outputs)
    outputs = [f"v(o_{safe[chosen]}_{pin.lower()})" for pin in pins]
    print(f"{'step':>4} {'hold':>9} {'tie':>9} {'vgl':>8} {'vgr':>8} " + " ".join(f"{trace:>18}" for trace in outputs))
    for step in range(len(release["v(vgl)"])):
        print(f"{step:4d} {release['v(force)'][step]:9.2e} {release['v(tie)'][step]:9.2e} "
              f"{release['v(vgl)'][step]:8.4f} {release['v(vgr)'][step]:8.4f} "
              + " ".join(f"{release[trace][step]:18.4f}" for trace in outputs))

    own = level(release, grounds[half], ends["release"])
    other = level(release, grounds[other_half], ends["release"])
    print(f"\nregister alone at the release deck's last point: own ground {own:.4f} V, other ground "
          f"{other:.4f} V, inputs {', '.join(f'{pin} {volts:.4f} V' for pin, volts in sorted(measured.items()))}")
    kept, alone = alone_transient(kit, state, corner, vdd, temperature, own, other, measured, folder / "alone_tran")
    print(f"  transient, written and held {register.HOLD * 1e3:g} ms: {'holds' if kept else 'LOSES the value'}")
    every, top, at_top = alone_dc(kit, state, corner, vdd, temperature, own, other, written[chosen], folder / "alone_dc")
    print(f"  DC from the written nodes, written at every own ground to {own:.4f} V: "
          f"{'holds' if top else 'LOSES the value'} at the top, "
          f"{'holds at every step' if every else 'loses it at some step'}")
    print(f"{'node':24} {'whole core':>10} {'transient':>10} {'DC':>10}")
    for node in sorted(written[chosen]):
        inner = node.split(".", 1)[1]
        local = f"x{safe[chosen]}.{inner}"
        whole = level(release, local, ends["release"])
        print(f"{inner:24} {whole:10.4f} {alone.get(f'v(x1.{inner})', numpy.nan):10.4f} "
              f"{at_top.get(f'v(x1.{inner})', numpy.nan):10.4f}")
    whole_lost = bool(figures["release"]["lost"])
    if whole_lost and kept and top:
        verdict = "the register alone holds at the whole-core levels, so the loss comes from the whole-core deck"
    elif whole_lost:
        verdict = "the register alone loses its value at the whole-core levels, so the loss is physical"
    else:
        verdict = "the whole-core deck kept every value"
    print(f"\nverdict: {verdict}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 doc/studies/register_loss.py")
    parser.add_argument("run", help="run folder")
    parser.add_argument("--kit", default="sg13g2", choices=("sky130", "sg13g2"))
    parser.add_argument("--core", default="ref0p3u")
    parser.add_argument("--label", default="v02")
    parser.add_argument("--tested", default="L", choices=("L", "R"))
    parser.add_argument("--code", default="23/18")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--temperature", default="0")
    parser.add_argument("--register", default=None, help="register instance; the first that lost by default")
    parser.add_argument("--finer", default=10, type=int, help="steps a decade of the finer release deck")
    sys.exit(main(parser.parse_args()))
