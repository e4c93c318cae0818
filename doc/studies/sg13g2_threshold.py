# ------------------------------------------------------------------------------
# sg13g2_threshold.py : sg13_lv_nmos diode voltage against length
# ------------------------------------------------------------------------------
"""Gate-source voltage of diode-connected sg13_lv_nmos at W / L = 8.

Usage: python3 doc/studies/sg13g2_threshold.py CORNER TEMP CURRENT [CURRENT ...]
Prints one line a current with the voltage at each length of LENGTHS.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
RATIO = 8


def deck(corner, temperature, current):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = ["* sg13_lv_nmos diode voltage", f".lib {models}/cornerMOSlv.lib mos_{corner}", f".temp {temperature}"]
    for index, length in enumerate(LENGTHS):
        lines += [f"I{index} 0 g{index} {current}",
                  f"X{index} g{index} g{index} 0 0 sg13_lv_nmos w={RATIO * length:g}u l={length:g}u ng=1 m=1"]
    lines += [".control", "op", *[f"print v(g{index})" for index in range(len(LENGTHS))], ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) < 3:
        sys.exit(__doc__)
    corner, temperature, currents = arguments[0], arguments[1], arguments[2:]
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    print("length um " + " ".join(f"{length:g}" for length in LENGTHS))
    for current in currents:
        with tempfile.TemporaryDirectory() as folder:
            # PSP models load through osdi; one thread a run
            (Path(folder) / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi)
                                                     + "set num_threads=1\n")
            (Path(folder) / "diode.sp").write_text(deck(corner, temperature, current))
            result = subprocess.run(["ngspice", "-b", "diode.sp"], capture_output=True, text=True, cwd=folder)
        values = re.findall(r"^v\(g\d+\) = (\S+)$", result.stdout, re.M)
        if result.returncode != 0 or len(values) != len(LENGTHS):
            sys.exit(f"sg13g2_threshold: ngspice gave {len(values)} of {len(LENGTHS)} voltages\n"
                     f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
        print(f"{corner} {temperature} C {current}: " + " ".join(f"{float(value):.3f}" for value in values))


if __name__ == "__main__":
    main(sys.argv[1:])
