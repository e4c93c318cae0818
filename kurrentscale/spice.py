# ------------------------------------------------------------------------------
# spice.py : ngspice runs of rendered benches, and their outputs
# ------------------------------------------------------------------------------
"""Runs a bench deck in ngspice and reads what it prints and writes.

The sign-off command supplies models, temperature and parameters to the
benches. Tests and studies that run a bench outside it use header() for the
same lines, one ngspice thread a run and one folder a run.
"""

import os
import re
import subprocess
from pathlib import Path

from . import kits

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class SpiceError(RuntimeError):
    """An ngspice run that failed, or an output that cannot be read."""


def header(kit_name, corner, temperature, parameters):
    """Model, temperature and parameter lines for a kit's corner."""
    kit = kits.kit(kit_name)
    if corner not in kit.corners:
        raise SpiceError(f"kit {kit_name} has no corner {corner!r}")
    models = Path(os.environ["PDK_ROOT"]) / kit.model_path
    if kit_name == "sky130":
        lines = [f".lib {models} {corner}"]
    else:
        lines = [f".lib {models}/cornerMOSlv.lib mos_{corner}"]
    lines.append(f".temp {temperature}")
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return lines


def spiceinit(kit_name):
    """The .spiceinit lines of a run: one thread, and SG13G2's compiled models."""
    lines = []
    if kit_name == "sg13g2":
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    return lines + ["set num_threads=1"]


def run(deck, folder, kit_name=None, refuse=None):
    """Runs deck (a path) in folder with one thread; returns the printed figures.

    refuse, a compiled pattern, fails the run where ngspice's output matches it.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(spiceinit(kit_name)) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise SpiceError(f"{deck}: ngspice failed\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    if refuse is not None and refuse.search(result.stdout + result.stderr):
        raise SpiceError(f"{deck}: ngspice printed {refuse.pattern!r}")
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def gain_codes(path):
    """The gain error of every code, {(injection units, bias units): percent}, from gain_codes.txt."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: no such file")
    codes, errors = {}, {}
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        words = line.split()
        try:
            kind, injection, values = words[0], int(words[1]), [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise SpiceError(f"{path}:{number}: unreadable line {line!r}") from None
        if kind not in ("codes", "errors") or len(values) != 31:
            raise SpiceError(f"{path}:{number}: expected codes or errors and 31 values, not {line!r}")
        (codes if kind == "codes" else errors)[injection] = values
    if set(codes) != set(range(1, 32)) or set(errors) != set(codes):
        raise SpiceError(f"{path}: the 31 injection counts are not all there with codes and errors")
    table = {}
    for injection, bias_codes in codes.items():
        for code, error in zip(bias_codes, errors[injection]):
            table[(injection, round(code))] = error
    if set(table) != {(i, b) for i in range(1, 32) for b in range(1, 32)}:
        raise SpiceError(f"{path}: the bias codes are not 1 to 31 for every injection count")
    return table


def largest_difference(first, second):
    """The largest |first - second| over two per-code tables, and its code."""
    if set(first) != set(second) or not first:
        raise SpiceError("the two gain tables do not hold the same codes")
    return max((abs(first[code] - second[code]), code) for code in sorted(first))


def run_gain_bench(bench, netlist, point, corner, vdd, temperature, iin, folder, root="."):
    """Renders a gain bench for the design point, runs it on netlist and returns
    its figures and its per-code table."""
    from . import design

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    design.bench(bench, point, root, deck)
    kit_name = design.load_point(point)["kit"]
    lines = deck.read_text().splitlines()
    lines[1:1] = header(kit_name, corner, temperature, {"vdd": vdd, "iin": iin}) + [
        f".include {Path(netlist).resolve()}"]
    deck.write_text("\n".join(lines) + "\n")
    figures = run(deck, folder, kit_name)
    return figures, gain_codes(folder / "gain_codes.txt")
