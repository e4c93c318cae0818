# ------------------------------------------------------------------------------
# sg13g2_sizes.py : SG13G2 tcma unit and switch size sweep
# ------------------------------------------------------------------------------
"""Gain error of the SG13G2 mirror at four codes for one set of sizes.

The mirror is the tcma core (62 units and 124 switches of sg13_lv_nmos) with
ideal switch-gate drivers that put each conducting switch's gate on X.
Usage: python3 doc/studies/sg13g2_sizes.py UNIT_W UNIT_L SWITCH_W CORNER VDD TEMP IIN [VOUT]
Sizes in um. Prints the error in percent at gains 1/1, 1/31, 31/1 and 31/31.
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

DEVICE = "sg13_lv_nmos"
SWITCH_LENGTH = 0.13
CODES = [(1, 1), (31, 1), (1, 31), (31, 31)]


def deck(unit_width, unit_length, switch_width, corner, vdd, temperature, current, output):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = ["* sg13g2 size sweep", f".lib {models}/cornerMOSlv.lib mos_{corner}", f".temp {temperature}",
             ".option gmin=1e-18", f"VSUPPLY vdd 0 {vdd}", f"IINPUT vdd inj {current}", f"VOUTPUT out 0 {output}"]
    unit = f"{DEVICE} w={unit_width}u l={unit_length}u ng=1 m=1"
    switch = f"{DEVICE} w={switch_width}u l={SWITCH_LENGTH}u ng=1 m=1"
    for side, port in (("i", "inj"), ("b", "out")):
        for branch in range(5):
            drain = f"d{side}{branch}"
            for index in range(2 ** branch):
                source = f"m{side}{branch}_{index}" if side == "i" else "y"
                lines.append(f"XT{side}{branch}_{index} {drain} inj {source} 0 {unit}")
                lines.append(f"XB{side}{branch}_{index} {source} y 0 0 {unit}")
                lines.append(f"XS{side}{branch}_{index} {port} gs{side}{branch} {drain} 0 {switch}")
                lines.append(f"XD{side}{branch}_{index} vdd gd{side}{branch} {drain} 0 {switch}")
            lines.append(f"Vsel{side}{branch} sel{side}{branch} 0 0")
            # ideal drivers: gate on X or on ground
            lines.append(f"Bgs{side}{branch} gs{side}{branch} 0 V = v(inj) * v(sel{side}{branch}) / {vdd}")
            lines.append(f"Bgd{side}{branch} gd{side}{branch} 0 V = v(inj) * (1 - v(sel{side}{branch}) / {vdd})")
    amps = float(current.replace("n", "e-9").replace("u", "e-6"))
    lines.append(".control")
    for injection, bias in CODES:
        for side, units in (("i", injection), ("b", bias)):
            lines += [f"alter vsel{side}{branch} dc = {((units >> branch) & 1) * vdd}" for branch in range(5)]
        lines += ["op", f"let error = 100 * (-i(voutput) / {amps} / ({bias} / {injection}) - 1)",
                  f"echo code {injection} {bias} error $&error port $&v(inj)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments):
    unit_width, unit_length, switch_width, corner, vdd, temperature, current = arguments[:7]
    output = arguments[7] if len(arguments) > 7 else "0.5"
    with tempfile.TemporaryDirectory() as folder:
        osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        # PSP models load through osdi; one thread a run
        (Path(folder) / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi) + "set num_threads=1\n")
        path = Path(folder) / "sweep.sp"
        path.write_text(deck(unit_width, unit_length, switch_width, corner, float(vdd), temperature, current, output))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=1800)
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("code ")]
    if len(rows) != len(CODES):
        sys.exit(f"sg13g2_sizes: ngspice gave {len(rows)} of {len(CODES)} codes\n{result.stdout[-2000:]}")
    for words in rows:
        print(f"unit {unit_width}/{unit_length} switch {switch_width} {corner} {vdd} V {temperature} C {current} "
              f"gain {words[2]}/{words[1]} error {float(words[4]):.1f} % port {float(words[6]):.3f} V")


if __name__ == "__main__":
    main(sys.argv[1:])
