# ------------------------------------------------------------------------------
# cli.py : kurrentscale command line
# ------------------------------------------------------------------------------
"""kurrentscale netlist | bench | characterise | junctions | fit | predict | simulate."""

import argparse
import sys
import tempfile
from pathlib import Path

from . import characterise, design, fit, junction, kits, leakage, model, netlist, register, spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kurrentscale")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("netlist", help="render a cell's schematic netlist")
    step.add_argument("cell")
    step.add_argument("design_point")
    step.add_argument("output")
    step = steps.add_parser("bench", help="render a bench deck")
    step.add_argument("bench")
    step.add_argument("design_point")
    step.add_argument("output")
    core = argparse.ArgumentParser(add_help=False)
    core.add_argument("core", help="Yosys JSON gate netlist")
    core.add_argument("--partition", required=True)
    core.add_argument("--vectors", required=True)
    core.add_argument("--kit", required=True)
    core.add_argument("--corner", help="one locked corner; default every one")
    step = steps.add_parser("characterise", parents=[core],
                            help="leakage tables of a core's cell states, and each half's current")
    step.add_argument("--temp", type=float, help="one temperature, C; default 0, 27 and 85")
    step.add_argument("--node", type=float, help="virtual-ground voltage of the second column; default VDD / 2")
    step.add_argument("--tables", help="table folder; default build/KIT/leakage")
    step.add_argument("--workers", type=int, default=1, help="ngspice runs at a time, one thread each")
    step = steps.add_parser("junctions", parents=[core],
                            help="channel supply against junction sink of a SKY130 core's states")
    step.add_argument("--temp", type=float, default=0.0, help="temperature, C; default 0")
    step.add_argument("--volts", type=float, nargs="+", default=[0.05, 0.3],
                      help="virtual-ground voltages, steps of 5 mV; default 0.05 and 0.3")
    step = steps.add_parser("fit", help="subthreshold parameters of single kit devices")
    step.add_argument("--kit", required=True)
    step.add_argument("--corner", help="one locked corner; default every one")
    step.add_argument("--temp", type=float, help="one temperature, C; default 0, 27 and 85")
    step.add_argument("--workers", type=int, default=1, help="ngspice runs at a time, one thread each")
    step.add_argument("--write", action="store_true", help="write the committed table of fits")
    for name, text in (("predict", "both virtual grounds of every vector from the model"),
                       ("simulate", "both virtual grounds of every vector from a whole-core ngspice deck")):
        step = steps.add_parser(name, parents=[core], help=text)
        step.add_argument("--point", required=True, help="design point TOML")
        step.add_argument("--code", required=True, help="selected injection and bias units, I/B")
        step.add_argument("--tested", required=True, choices=netlist.HALVES, help="tested half")
        step.add_argument("--temp", type=float, help="one temperature, C; default 0, 27 and 85")
        step.add_argument("--labels", help="comma-separated vector labels; default every vector")
        if name == "predict":
            step.add_argument("--tables", help="table folder; default build/KIT/leakage")
        else:
            step.add_argument("--workers", type=int, default=1, help="ngspice runs at a time, one thread each")
            step.add_argument("--work", help="run folder; default a temporary one")
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "netlist":
            design.netlist(arguments.cell, arguments.design_point, ".", arguments.output)
        elif arguments.step == "bench":
            design.bench(arguments.bench, arguments.design_point, ".", arguments.output)
        elif arguments.step == "junctions":
            split_core(arguments)
        elif arguments.step in ("predict", "simulate"):
            sensor_grounds(arguments)
        elif arguments.step == "fit":
            temperatures = [arguments.temp] if arguments.temp is not None else list(leakage.TEMPERATURES)
            corners = characterise.corners_of(arguments.kit, arguments.corner)
            fit.run(arguments.kit, corners, temperatures, arguments.workers, arguments.write)
        else:
            characterise_core(arguments)
    except (design.DesignError, fit.FitError, kits.KitError, model.ModelError, netlist.NetlistError,
            leakage.LeakageError, spice.SpiceError) as error:
        print(f"kurrentscale: {error}", file=sys.stderr)
        return 2
    return 0


def characterise_core(arguments):
    kit = kits.kit(arguments.kit)
    read_core = characterise.read(arguments.core, arguments.partition, arguments.vectors, arguments.kit)
    corners = characterise.corners_of(arguments.kit, arguments.corner)
    temperatures = [arguments.temp] if arguments.temp is not None else list(characterise.TEMPERATURES)
    temperatures = [int(value) if float(value).is_integer() else value for value in temperatures]
    node = arguments.node if arguments.node is not None else kit.vdd / 2
    folder = arguments.tables or f"build/{arguments.kit}/leakage"
    print(f"{arguments.core}: {len(read_core.core.instances)} instances, {len(read_core.states)} vectors, "
          f"{len(read_core.used)} cell states")
    leakage.characterise(arguments.kit, read_core.used, corners, temperatures, folder, progress=print,
                         workers=arguments.workers, register_state=register.table_state)
    tables = leakage.Tables(folder, arguments.kit)
    for line in characterise.report(read_core, tables, corners, temperatures, node):
        print(line)
    with tempfile.TemporaryDirectory() as scratch:
        held = characterise.crossing_retention(read_core, temperatures, Path(scratch), arguments.workers)
    for line in characterise.limits_report(read_core, tables, corners, temperatures, held):
        print(line)


def sensor_grounds(arguments):
    """predict or simulate: one line a vector at every corner and temperature asked for."""
    kits.kit(arguments.kit)
    read_core = characterise.read(arguments.core, arguments.partition, arguments.vectors, arguments.kit)
    corners = characterise.corners_of(arguments.kit, arguments.corner)
    temperatures = [arguments.temp] if arguments.temp is not None else list(characterise.TEMPERATURES)
    labels = arguments.labels.split(",") if arguments.labels else None
    for corner in corners:
        vdd = leakage.supply(arguments.kit, corner)
        for temperature in temperatures:
            print(f"{arguments.kit} {corner} {vdd:g} V {temperature:g} C, code {arguments.code}, tested half "
                  f"{arguments.tested}, {arguments.step}")
            if arguments.step == "predict":
                tables = leakage.Tables(arguments.tables or f"build/{arguments.kit}/leakage", arguments.kit)
                found = model.predict(read_core, tables, arguments.point, arguments.code, arguments.tested, corner,
                                      temperature, labels)
            else:
                with tempfile.TemporaryDirectory() as scratch:
                    folder = Path(arguments.work or scratch) / f"{corner}_{temperature:g}C"
                    found = model.simulate(read_core, arguments.point, arguments.code, arguments.tested, corner,
                                           temperature, folder, labels, arguments.workers)
            for prediction in found:
                print(prediction.line())


def split_core(arguments):
    read_core = characterise.read(arguments.core, arguments.partition, arguments.vectors, arguments.kit)
    corners = characterise.corners_of(arguments.kit, arguments.corner)
    temperature = int(arguments.temp) if float(arguments.temp).is_integer() else arguments.temp
    print(f"{arguments.core}: {len(read_core.core.instances)} instances, {len(read_core.states)} vectors, "
          f"{len(read_core.used)} cell states")
    splits = junction.split_core(arguments.kit, read_core.used, corners, [temperature], arguments.volts)
    for line in junction.report(read_core, splits, sorted(set(arguments.volts))):
        print(line)


if __name__ == "__main__":
    sys.exit(main())
