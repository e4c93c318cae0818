# ------------------------------------------------------------------------------
# sg13g2_topology.py : tcma topology candidates on the gain bench
# ------------------------------------------------------------------------------
"""Runs the composed gain bench on tcma topology candidates, SG13G2 first.

Each candidate is written as a SPICE subcircuit with the ports of tcma by
this script. Most share the separated Wilson, which became the tcma
schematic: a fixed output stack, a top with its gate on X over a diode on Y
with its drain on VDD, closes the Wilson loop; the injection and bias units
are identical cascoded copies, a bottom with its gate on Y, a top and an
optional cascode with their gates on X; and each branch reaches its port
through one pMOS switch whose gate is a logic level. A deselected branch
floats, so no unit needs a dump path to VDD, and an off pMOS switch sees its
gate at VDD.

The earlier topology is written here too (earlier()): every bias unit a
Wilson output stack on Y, each unit steered by nMOS switches, one to its
port and one to VDD, whose conducting gate is driven to X through a
transmission gate from INJ. Its candidates are earlier_topology, the
SG13G2 design point of commit d0a4cad, and stacked_off_switch, the same
with every steering switch split into two in series.

Usage:
  python3 doc/studies/sg13g2_topology.py CANDIDATE [FOLDER]
      the three stress points of the SG13G2 mirror study, at the supplies
      of the specification's corners
  python3 doc/studies/sg13g2_topology.py CANDIDATE --all [FOLDER]
      all 30 points of the gain_error row (5 corners, 0 and 85 C, 3 currents)
  python3 doc/studies/sg13g2_topology.py CANDIDATE --port [FOLDER]
      the injection port's voltage X at two operating points, the current
      source driving the port: ff, 85 C, 100 nA at 31/31 units and ss,
      0 C, 10 uA at 1/1
Prints, for each point, the worst gain error over the 961 codes, the
errors at gains 1/31 and 1/1, and the input current's largest departure
from iin while the port is held.
"""

import concurrent.futures
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kurrentscale import design, kits, spice  # noqa: E402

BRANCHES = 5
PORTS = (["VDD", "GND", "INJ", "BIAS"] + [f"SELI{k}" for k in range(BRANCHES)]
         + [f"SELB{k}" for k in range(BRANCHES)])
STRESS = [("ff", 85, "100n"), ("ss", 0, "10u"), ("tt", 27, "1u")]
# supply of each corner, as the specification's corner table sets it
SUPPLY = {"sg13g2": {"tt": 1.2, "ss": 1.08, "ff": 1.32, "sf": 1.2, "fs": 1.2},
          "sky130": {"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf": 1.8, "fs": 1.8}}
FIGURES = ("gain_error_pct", "gain_error_1_31_pct", "gain_error_1_1_pct", "input_deviation_pct")

# Separated Wilson sizes, W / L in um:
# unit, output-stack top, cascode (injection side, bias side; 0 = none),
# injection switch, bias switch; wells of the switches: "port" or "vdd".
BASE = {"kit": "sg13g2", "unit": (4.0, 0.13), "stack_top": (4.0, 0.13), "stack": 4,
        "cascode_i": None, "cascode_b": None, "switch_i": (2.0, 0.13), "switch_b": (2.0, 0.13),
        "well_i": "vdd", "well_b": "vdd", "gate_switch": False}
CANDIDATES = {
    # pMOS switches in wells on VDD: the injection switch loses its drive to the body effect
    "separated_vdd_wells": {},
    "separated_port_wells": {"well_i": "port", "well_b": "port"},
    "port_wells_cascode": {"well_i": "port", "well_b": "port",
                           "cascode_i": (4.0, 1.0), "cascode_b": (4.0, 1.0)},
    # bias well on VDD: an off bias switch's drain junction no longer draws on BIAS
    "bias_well_vdd_cascode": {"well_i": "port", "cascode_i": (4.0, 1.0), "cascode_b": (4.0, 1.0),
                              "stack_top": (1.0, 0.13)},
    # weak output-stack top lifts X; small cascodes cut gate tunnelling at X
    "small_cascode_level_shift": {"well_i": "port", "stack_top": (0.3, 0.13),
                                  "cascode_i": (1.0, 0.5), "cascode_b": (1.0, 0.25)},
    "narrow_unit_level_shift": {"well_i": "port", "unit": (2.0, 0.13), "stack_top": (0.5, 0.13),
                                "cascode_i": (1.0, 0.5), "cascode_b": (1.0, 0.25),
                                "switch_b": (1.0, 0.13)},
    # transmission gates: an nMOS half beside each pMOS switch
    "transmission_gates": {"well_i": "port", "unit": (2.0, 0.13), "stack_top": (0.5, 0.13),
                           "cascode_i": (1.0, 0.5), "cascode_b": (1.0, 0.25),
                           "switch_b": (1.0, 0.13), "gate_switch": True},
    # the earlier topology at the design point of commit d0a4cad, then with
    # each steering switch split in two
    "earlier_topology": {"form": "earlier"},
    "stacked_off_switch": {"form": "earlier", "stacked": True},
    # the same topology on SKY130, wells and cascodes as on SG13G2
    "sky130_separated": {"kit": "sky130", "well_i": "port", "unit": (8.0, 1.0), "stack_top": (8.0, 1.0),
                         "cascode_i": (8.0, 0.5), "cascode_b": (8.0, 0.5),
                         "switch_i": (2.0, 0.15), "switch_b": (8.0, 0.15)},
}


class Netlist:
    """Device lines of one kit."""

    def __init__(self, kit_name):
        self.kit = kits.kit(kit_name)
        self.lines = []

    def device(self, name, drain, gate, source, body, model, size):
        width, length = size
        extra = " ng=1" if self.kit.name == "sg13g2" else ""
        self.lines.append(f"{name} {drain} {gate} {source} {body} {model} "
                          f"w={self.kit.size(width)} l={self.kit.size(length)}{extra}")


def separated(candidate):
    """The separated Wilson subcircuit of a candidate, as text."""
    sizes = dict(BASE, **candidate)
    net = Netlist(sizes["kit"])
    nmos, pmos = net.kit.nmos, net.kit.pmos
    # output stack
    for index in range(sizes["stack"]):
        net.device(f"XTW{index}", "VDD", "INJ", "Y", "GND", nmos, sizes["stack_top"])
        net.device(f"XBW{index}", "Y", "Y", "GND", "GND", nmos, sizes["unit"])
    for side, port in (("I", "INJ"), ("B", "BIAS")):
        cascode = sizes["cascode_i"] if side == "I" else sizes["cascode_b"]
        switch = sizes["switch_i"] if side == "I" else sizes["switch_b"]
        well = port if sizes["well_i" if side == "I" else "well_b"] == "port" else "VDD"
        for k in range(BRANCHES):
            drain = f"D{side}{k}"
            for unit in range(2 ** k):
                top = f"C{side}{k}" if cascode else drain
                if cascode:
                    net.device(f"XC{side}{k}_{unit}", drain, "INJ", top, "GND", nmos, cascode)
                net.device(f"XT{side}{k}_{unit}", top, "INJ", f"M{side}{k}_{unit}", "GND", nmos, sizes["unit"])
                net.device(f"XB{side}{k}_{unit}", f"M{side}{k}_{unit}", "Y", "GND", "GND", nmos, sizes["unit"])
                net.device(f"XS{side}{k}_{unit}", port, f"SELN{side}{k}", drain, well, pmos, switch)
                if sizes["gate_switch"]:
                    net.device(f"XG{side}{k}_{unit}", port, f"SEL{side}{k}", drain, "GND", nmos, (0.42, 0.13))
            # select inverter on VDD
            net.device(f"XPN{side}{k}", f"SELN{side}{k}", f"SEL{side}{k}", "VDD", "VDD", pmos, (0.84, 0.5))
            net.device(f"XNN{side}{k}", f"SELN{side}{k}", f"SEL{side}{k}", "GND", "GND", nmos, (0.42, 0.5))
    return "\n".join([f".subckt tcma {' '.join(PORTS)}"] + net.lines + [".ends"]) + "\n"


# earlier topology, sizes of the SG13G2 design point of commit d0a4cad, W / L in um
EARLIER = {"unit": (4.0, 0.13), "switch": (32.0, 0.5), "drive_n": (0.42, 1.0), "drive_p": (0.42, 0.5),
           "select_n": (0.42, 0.5), "select_p": (0.84, 0.5), "stacked": False}


def earlier(candidate):
    """The earlier topology's subcircuit, as text."""
    sizes = dict(EARLIER, **{key: value for key, value in candidate.items() if key != "form"})
    net = Netlist(candidate.get("kit", "sg13g2"))
    nmos, pmos = net.kit.nmos, net.kit.pmos

    def switch(name, drain, gate, source):
        if sizes["stacked"]:
            net.device(f"{name}A", drain, gate, f"N{name}", "GND", nmos, sizes["switch"])
            net.device(f"{name}B", f"N{name}", gate, source, "GND", nmos, sizes["switch"])
        else:
            net.device(name, drain, gate, source, "GND", nmos, sizes["switch"])
    for side, port in (("I", "INJ"), ("B", "BIAS")):
        for k in range(BRANCHES):
            drain = f"D{side}{k}"
            for unit in range(2 ** k):
                middle = f"M{side}{k}_{unit}" if side == "I" else "Y"
                bottom_drain = middle
                net.device(f"XT{side}{k}_{unit}", drain, "INJ", middle, "GND", nmos, sizes["unit"])
                net.device(f"XB{side}{k}_{unit}", bottom_drain, "Y", "GND", "GND", nmos, sizes["unit"])
                switch(f"XS{side}{k}_{unit}", port, f"GS{side}{k}", drain)
                switch(f"XD{side}{k}_{unit}", "VDD", f"GD{side}{k}", drain)
            selected, inverse = f"SEL{side}{k}", f"SELN{side}{k}"
            net.device(f"XPN{side}{k}", inverse, selected, "VDD", "VDD", pmos, sizes["select_p"])
            net.device(f"XNN{side}{k}", inverse, selected, "GND", "GND", nmos, sizes["select_n"])
            # switch gates: transmission gate from INJ, pull-down to GND
            for gate, on, off in ((f"GS{side}{k}", selected, inverse), (f"GD{side}{k}", inverse, selected)):
                net.device(f"XNT{gate}", "INJ", on, gate, "GND", nmos, sizes["drive_n"])
                net.device(f"XPT{gate}", "INJ", off, gate, "VDD", pmos, sizes["drive_p"])
                net.device(f"XNP{gate}", gate, off, "GND", "GND", nmos, sizes["drive_n"])
    return "\n".join([f".subckt tcma {' '.join(PORTS)}"] + net.lines + [".ends"]) + "\n"


def write_netlist(name, folder, candidate=None):
    """The candidate's netlist in folder, and the design point its bench reads VREF from."""
    candidate = CANDIDATES[name] if candidate is None else candidate
    kit_name = candidate.get("kit", "sg13g2")
    point = ROOT / "designs" / kit_name / "ref3u.toml"
    form = earlier if candidate.get("form") == "earlier" else separated
    netlist = folder / "tcma.spice"
    netlist.write_text(f"* tcma candidate {name}, written by doc/studies/sg13g2_topology.py\n"
                       + form(candidate))
    return point, netlist


# corner, temperature, iin, injection units, bias units
PORT_POINTS = [("ff", 85, "100n", 31, 31), ("ss", 0, "10u", 1, 1)]


def port_voltage(kit_name, point, netlist, stress, folder):
    """X at one operating point, the current source driving the port."""
    corner, temperature, iin, injection, bias = stress
    vdd = SUPPLY[kit_name][corner]
    vref = design.load_point(point)["sense"]["vref"]
    lines = ["* injection port voltage"] + spice.header(kit_name, corner, temperature, {"vdd": vdd, "iin": iin})
    lines += [f".include {netlist.resolve()}", ".option gmin=1e-18", "VSUPPLY VDD 0 {vdd}",
              "IINPUT VDD INJ {iin}", f"VOUTPUT BIAS 0 {vref}"]
    for side, units in (("I", injection), ("B", bias)):
        lines += [f"VSEL{side}{k} SEL{side}{k} 0 " + ("{vdd}" if units >> k & 1 else "0") for k in range(BRANCHES)]
    lines += [f"XDUT VDD 0 INJ BIAS {' '.join(PORTS[4:])} tcma", ".control", "op", "print v(INJ)", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "port.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("\n".join(spice.spiceinit(kit_name)) + "\n")
    result = subprocess.run(["ngspice", "-b", "port.sp"], capture_output=True, text=True, cwd=folder)
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("v(inj)")]
    if result.returncode != 0 or len(values) != 1:
        raise spice.SpiceError(f"{folder}: ngspice failed\n{result.stdout[-1000:]}")
    return float(values[0])


def main(arguments):
    every = "--all" in arguments
    port = "--port" in arguments
    arguments = [word for word in arguments if word not in ("--all", "--port")]
    if len(arguments) not in (1, 2) or arguments[0] not in CANDIDATES:
        sys.exit(__doc__ + f"\nCandidates: {', '.join(CANDIDATES)}")
    name = arguments[0]
    folder = Path(arguments[1]) if len(arguments) == 2 else Path(tempfile.mkdtemp(prefix="sg13g2_topology_"))
    folder.mkdir(parents=True, exist_ok=True)
    point, netlist = write_netlist(name, folder)
    kit_name = CANDIDATES[name].get("kit", "sg13g2")
    if port:
        for stress in PORT_POINTS:
            corner, temperature, iin, injection, bias = stress
            volts = port_voltage(kit_name, point, netlist, stress, folder / f"port_{corner}")
            print(f"{name} {corner} {SUPPLY[kit_name][corner]} V {temperature} C {iin} "
                  f"{injection}/{bias} units: X = {volts:.3f} V")
        return
    if every:
        points = [(corner, SUPPLY[kit_name][corner], temperature, current)
                  for corner in SUPPLY[kit_name] for temperature in (0, 85) for current in ("100n", "1u", "10u")]
    else:
        points = [(corner, SUPPLY[kit_name][corner], temperature, current) for corner, temperature, current in STRESS]
    # one ngspice thread a point, six at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=6) as pool:
        runs = {stress: pool.submit(spice.run_gain_bench, "gain", netlist, point, *stress,
                                    folder / "_".join(map(str, stress)), ROOT)
                for stress in points}
        for (corner, vdd, temperature, iin), future in runs.items():
            try:
                figures, _ = future.result()
                values = " ".join(f"{figure}={figures[figure]:.4g}" for figure in FIGURES)
            except (spice.SpiceError, KeyError) as error:
                values = f"failed: {str(error).splitlines()[0]}"
            print(f"{name} {corner} {vdd} V {temperature} C {iin}: {values}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
