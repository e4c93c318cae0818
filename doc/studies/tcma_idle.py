# ------------------------------------------------------------------------------
# tcma_idle.py : tcma supply current in normal mode, schematic
# ------------------------------------------------------------------------------
"""Supply current of the SKY130 tcma with both ports grounded, as in normal mode.

The footers hold both virtual grounds near GND in normal mode, so INJ and BIAS
are grounded here and the select inputs are all low, then all high.
Usage: python3 doc/studies/tcma_idle.py [CORNER VDD TEMP]
Needs build/sky130/spice/tcma.spice (make netlists KIT=sky130).
A first figure for the normal_current row; the idle bench of the whole sensor
is the sign-off measurement.
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def main(arguments):
    corner, vdd, temperature = (arguments + ["ff", "1.98", "85"][len(arguments):])[:3]
    netlist = ROOT / "build" / "sky130" / "spice" / "tcma.spice"
    if not netlist.exists():
        sys.exit(f"tcma_idle: {netlist} is missing; run make netlists KIT=sky130")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    for level in (0.0, float(vdd)):
        lines = ["* tcma idle", f".lib {library} {corner}", f".temp {temperature}", ".option gmin=1e-18",
                 f".include {netlist}", f"VSUPPLY VDD 0 {vdd}", "VINPUT INJ 0 0", "VOUTPUT BIAS 0 0",
                 f"VSELECT SEL 0 {level}", "XDUT VDD 0 INJ BIAS" + " SEL" * 10 + " tcma",
                 ".control", "op", "let supply = -i(VSUPPLY)", "echo supply_current = $&supply", ".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            # one thread a run
            (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
            (Path(folder) / "idle.sp").write_text("\n".join(lines) + "\n")
            result = subprocess.run(["ngspice", "-b", "idle.sp"], capture_output=True, text=True, cwd=folder)
        found = [line for line in result.stdout.splitlines() if line.startswith("supply_current = ")]
        if not found:
            sys.exit(f"tcma_idle: ngspice printed no current\n{result.stdout[-2000:]}")
        print(f"{corner} {vdd} V {temperature} C selects at {level:g} V: {found[0]}")


if __name__ == "__main__":
    main(sys.argv[1:])
