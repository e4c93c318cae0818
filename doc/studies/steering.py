# ------------------------------------------------------------------------------
# steering.py : tcma steering-switch study on SKY130
# ------------------------------------------------------------------------------
"""Gain error of three steering schemes at stress codes and corners.

Schemes:
  plan_pmos   transmission gate to the port, pMOS to VDD (drain at VDD when deselected)
  plan_nmos   transmission gate to the port, nMOS follower to VDD
  injection   low-threshold nMOS switches both ways, gates driven to the injection port
Usage: python3 doc/studies/steering.py SCHEME CORNER VDD TEMP IIN [VOUT]
Prints the error in percent at eight codes, one ngspice run, one thread.
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

NMOS, PMOS, LOW = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
UNIT_WIDTH, UNIT_LENGTH = 8, 1
CODES = [(1, 1), (1, 31), (31, 1), (31, 31), (1, 2), (2, 1), (16, 15), (15, 16)]


def deck(scheme, corner, vdd, temperature, current, output):
    lines = ["* steering study", f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
             f".temp {temperature}", ".option gmin=1e-18", f"VSUPPLY vdd 0 {vdd}", f"IINPUT vdd inj {current}",
             f"VOUTPUT out 0 {output}"]
    for side, port in (("i", "inj"), ("b", "out")):
        for branch in range(5):
            drain, select, inverse = f"d{side}{branch}", f"sel{side}{branch}", f"seln{side}{branch}"
            for unit in range(2 ** branch):
                source = f"m{side}{branch}_{unit}" if side == "i" else "y"
                lines.append(f"XT{side}{branch}_{unit} {drain} inj {source} 0 {NMOS} W={UNIT_WIDTH} L={UNIT_LENGTH}")
                lines.append(f"XB{side}{branch}_{unit} {source} y 0 0 {NMOS} W={UNIT_WIDTH} L={UNIT_LENGTH}")
                if scheme == "injection":
                    lines.append(f"XS{side}{branch}_{unit} {port} g{select} {drain} 0 {LOW} W=16 L=0.5")
                    lines.append(f"XD{side}{branch}_{unit} vdd g{inverse} {drain} 0 {LOW} W=16 L=0.5")
            lines.append(f"V{select} {select} 0 0")
            lines.append(f"B{inverse} {inverse} 0 V = {vdd} - v({select})")
            width = 2 * 2 ** branch
            if scheme == "injection":
                # ideal drivers: gate at the injection port or at ground
                lines.append(f"Bg{select} g{select} 0 V = v(inj) * v({select}) / {vdd}")
                lines.append(f"Bg{inverse} g{inverse} 0 V = v(inj) * v({inverse}) / {vdd}")
            else:
                lines.append(f"XSN{side}{branch} {drain} {select} {port} 0 {NMOS} W={width} L=0.5")
                lines.append(f"XSP{side}{branch} {drain} {inverse} {port} vdd {PMOS} W={2 * width} L=0.5")
                if scheme == "plan_nmos":
                    lines.append(f"XV{side}{branch} vdd {inverse} {drain} 0 {NMOS} W={width} L=0.5")
                else:
                    lines.append(f"XV{side}{branch} {drain} {select} vdd vdd {PMOS} W={width} L=0.5")
    lines += [".control"]
    amps = float(current.replace("n", "e-9").replace("u", "e-6"))
    for injection, bias in CODES:
        for side, units in (("i", injection), ("b", bias)):
            for branch in range(5):
                lines.append(f"alter vsel{side}{branch} dc = {((units >> branch) & 1) * vdd}")
        lines += ["op", f"let error = 100 * (-i(voutput) / {amps} / ({bias} / {injection}) - 1)",
                  f"echo code {injection} {bias} error $&error"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments):
    scheme, corner, vdd, temperature, current = arguments[:5]
    output = arguments[5] if len(arguments) > 5 else "1.0"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "study.sp"
        path.write_text(deck(scheme, corner, float(vdd), temperature, current, output))
        # one thread a run
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=1800)
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("code ")]
    if len(rows) != len(CODES):
        sys.exit(f"steering: ngspice gave {len(rows)} of {len(CODES)} codes\n{result.stdout[-2000:]}")
    for words in rows:
        print(f"{scheme} {corner} {vdd} V {temperature} C {current} injection {words[1]} bias {words[2]} error {float(words[4]):.2f} %")
    print(f"{scheme} worst {max(abs(float(words[4])) for words in rows):.2f} %")


if __name__ == "__main__":
    main(sys.argv[1:])
