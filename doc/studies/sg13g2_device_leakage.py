# ------------------------------------------------------------------------------
# sg13g2_device_leakage.py : terminal currents of single SG13G2 devices
# ------------------------------------------------------------------------------
"""Terminal currents of single sg13_lv_nmos and sg13_lv_pmos devices.

Each case is one device biased as a tcma device sits at a stress point of
the SG13G2 mirror study; the tcma datasheet, section 8.5, cites them.
Usage: python3 doc/studies/sg13g2_device_leakage.py [FOLDER]
Prints, for each case, the current into each terminal in A (positive
into the device).
"""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kurrentscale import spice  # noqa: E402

# name: corner, temperature, device, W, L (um), drain, gate, source, body (V)
CASES = {
    "earlier_injection_dump_off": ("ff", 85, "n", 32, 0.5, 1.32, 0.0, 0.16, 0.0),
    "earlier_bias_port_off": ("ff", 85, "n", 32, 0.5, 0.8, 0.0, 0.8, 0.0),
    "unit_at_50_mV": ("ff", 85, "n", 4, 0.13, 1.2, 0.05, 0.0, 0.0),
    "narrowest_at_50_mV": ("ff", 85, "n", 0.15, 0.13, 1.2, 0.05, 0.0, 0.0),
    "narrow_at_50_mV": ("ff", 85, "n", 0.3, 0.13, 1.2, 0.05, 0.0, 0.0),
    "long_narrow_at_50_mV": ("ff", 85, "n", 0.15, 2, 1.2, 0.05, 0.0, 0.0),
    "deselected_cascode_4_1": ("ff", 0, "n", 4, 1, 0.0, 0.57, 0.0, 0.0),
    "deselected_cascode_1_0p5": ("ff", 0, "n", 1, 0.5, 0.0, 0.57, 0.0, 0.0),
    "bias_switch_off_well_vdd": ("sf", 85, "p", 2, 0.13, 0.0, 1.2, 0.8, 1.2),
    "bias_switch_off_well_bias": ("sf", 85, "p", 2, 0.13, 0.0, 1.2, 0.8, 0.8),
}
TERMINALS = ("drain", "gate", "source", "body")


def deck(case):
    corner, temperature, kind, width, length, *volts = case
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    lines = ["* single device"] + spice.header("sg13g2", corner, temperature, {})
    lines += [f"V{terminal} {terminal} 0 {value}" for terminal, value in zip(TERMINALS, volts)]
    lines += [f"XM drain gate source body {model} w={width}u l={length}u ng=1",
              ".option gmin=1e-18", ".control", "op"]
    lines += [f"print -i(v{terminal})" for terminal in TERMINALS]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run(name, case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "device.sp").write_text(deck(case))
    (folder / ".spiceinit").write_text("\n".join(spice.spiceinit("sg13g2")) + "\n")
    result = subprocess.run(["ngspice", "-b", "device.sp"], capture_output=True, text=True, cwd=folder)
    values = [line.split("=")[1].strip() for line in result.stdout.splitlines() if line.startswith("-i(")]
    if result.returncode != 0 or len(values) != len(TERMINALS):
        raise SystemExit(f"{name}: ngspice failed\n{result.stdout[-1000:]}\n{result.stderr[-1000:]}")
    return dict(zip(TERMINALS, (float(value) for value in values)))


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path(tempfile.mkdtemp(prefix="sg13g2_device_"))
    for name, case in CASES.items():
        currents = run(name, case, folder / name)
        corner, temperature, kind, width, length = case[:5]
        print(f"{name} {corner} {temperature} C {kind}MOS {width}/{length}: "
              + " ".join(f"{terminal}={currents[terminal]:.3g}" for terminal in TERMINALS))


if __name__ == "__main__":
    main(sys.argv[1:])
