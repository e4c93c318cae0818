# ------------------------------------------------------------------------------
# test_gain_held_port.py : held-port gain bench against a plain current source
# ------------------------------------------------------------------------------
"""The gain bench holds the injection port while it solves the bias states.

This second simulation drives the port from the ideal current source alone,
one operating point a code, at the two codes the bench names, on the real
SKY130 schematic at the typical corner, and the two must agree.
"""

import re
import subprocess
from pathlib import Path

import pytest

from kurrentscale import design, spice

ROOT = Path(__file__).resolve().parents[1]
POINT = ROOT / "designs" / "sky130" / "ref3u.toml"
CORNER, VDD, TEMPERATURE, CURRENT = "tt", 1.8, 27, "1u"


def header(netlist):
    return spice.header("sky130", CORNER, TEMPERATURE, {"vdd": VDD, "iin": CURRENT}, texts=[netlist.read_text()])


def ngspice(path):
    # one thread a run
    (path.parent / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=path.parent)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("tcma") / "tcma.spice"
    design.netlist("tcma", POINT, ROOT, path)
    return path


def plain_errors(netlist, folder):
    """Errors at gains 1/31 and 1/1 with the current source alone."""
    lines = ["* plain current source", *header(netlist), f".include {netlist}", ".option gmin=1e-18",
             "VSUPPLY VDD 0 {vdd}", "IINPUT VDD INJM {iin}", "VINPUT INJM INJ 0",
             f"VOUTPUT BIAS 0 {design.load_point(POINT)['sense']['vref']}"]
    lines += [f"VSEL{side}{bit} SEL{side}{bit} 0 0" for side in "IB" for bit in range(5)]
    lines += ["XDUT VDD GND INJ BIAS SELI0 SELI1 SELI2 SELI3 SELI4 SELB0 SELB1 SELB2 SELB3 SELB4 tcma", ".control"]
    for name, injection, bias in (("plain_1_31", 31, 1), ("plain_1_1", 1, 1)):
        for side, units in (("I", injection), ("B", bias)):
            lines += [f"alter VSEL{side}{bit} dc = {((units >> bit) & 1) * VDD}" for bit in range(5)]
        lines += ["op", f"let {name} = 100 * abs(-i(VOUTPUT) / i(VINPUT) / ({bias} / {injection}) - 1)",
                  f"echo {name} = $&{name}"]
    lines += [".endc", ".end"]
    deck = folder / "plain.sp"
    deck.write_text("\n".join(lines) + "\n")
    return ngspice(deck)


def bench_errors(netlist, folder, shunt=True):
    deck = folder / ("gain.sp" if shunt else "gain_without_shunt.sp")
    design.bench("gain", POINT, ROOT, deck)
    text = deck.read_text().splitlines()
    if not shunt:
        assert ".option gmin=1e-18 rshunt=1e15 bypass=1" in text
        text = [line.replace(" rshunt=1e15", "") for line in text]
    text[1:1] = header(netlist) + [f".include {netlist}"]
    deck.write_text("\n".join(text) + "\n")
    return ngspice(deck)


def test_held_port_agrees_with_current_source(netlist, tmp_path):
    plain = plain_errors(netlist, tmp_path)
    bench = bench_errors(netlist, tmp_path)
    assert set(plain) == {"plain_1_31", "plain_1_1"}
    # within 0.02 percentage points; a swapped code or a factor of 2 is far outside
    assert bench["gain_error_1_31_pct"] == pytest.approx(plain["plain_1_31"], abs=0.02)
    assert bench["gain_error_1_1_pct"] == pytest.approx(plain["plain_1_1"], abs=0.02)
    assert bench["gain_error_pct"] >= max(plain.values()) - 0.02
    assert bench["input_deviation_pct"] < 0.5


def test_shunt_moves_no_figure(netlist, tmp_path):
    with_shunt = bench_errors(netlist, tmp_path)
    without = bench_errors(netlist, tmp_path, shunt=False)
    for name in ("gain_error_pct", "gain_error_1_31_pct", "gain_error_1_1_pct"):
        assert with_shunt[name] == pytest.approx(without[name], abs=0.01)
