# ------------------------------------------------------------------------------
# test_junction.py : channel supply against junction sink
# ------------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest

from kurrentscale import characterise, cli, junction, kits, leakage, spice

INV = "sky130_fd_sc_hd__inv_1"
LOW = (INV, (("A", 0),), (("A", "own"),))
CORES = Path(__file__).parent / "cases" / "cores"


@pytest.fixture(scope="module")
def inverter():
    return junction.run("sky130", "ss", 0, [LOW], [0.05, 0.3])[LOW]


def device_current(folder, volts):
    """Drain current of the inverter's nMOS in its own operating point."""
    found = leakage.cell("sky130", INV)
    deck = [f"* nfet current of {INV}", *spice.header("sky130", "ss", 0, {}),
            f".option gmin={leakage.GMIN:g} abstol={leakage.ABSTOL['sky130']:g} itl1=500",
            found.text, "Vsupply vdd 0 1.62", f"Vown vg 0 {volts}",
            # pins A VGND VNB VPB VPWR Y
            f"X1 vg vg 0 vdd vdd y {INV}",
            ".control", "op", "print @m.x1.x0.msky130_fd_pr__nfet_01v8[id]", ".endc", ".end"]
    (folder / "op.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("\n".join(spice.spiceinit("sky130")) + "\n")
    output = subprocess.run(["ngspice", "-b", "op.sp"], capture_output=True, text=True, cwd=folder).stdout
    found = re.search(r"\[id\]\s*=\s*(\S+)", output)
    assert found, output[-1000:]
    return float(found.group(1))


def test_channel_against_device_current(inverter, tmp_path):
    # second simulation: the one nMOS's own channel current
    part = inverter[0.3]
    expected = abs(device_current(tmp_path, 0.3))
    assert part.channel > 0
    assert part.channel == pytest.approx(expected, rel=0.02)


def test_sink_is_the_ground_side_junction(inverter, tmp_path):
    # VNB collects both nMOS junctions, the ground side and Y at the supply
    table = leakage.run("sky130", "ss", 0, [LOW], tmp_path)
    body = table.state(LOW[1], LOW[2]).body(0.3)
    assert 0.45 < inverter[0.3].sink / body < 0.55


def test_ground_is_channel_less_sink(inverter):
    for part in inverter.values():
        assert part.channel - part.sink == pytest.approx(part.ground, rel=1e-12)


def test_ratio():
    assert junction.Split(1e-15, 2e-15).ratio == pytest.approx(1.5)
    assert junction.Split(-3e-15, 2e-15).ratio == pytest.approx(-0.5)
    assert junction.Split(1e-15, 0.0).ratio == math.inf


def test_sg13g2_refused():
    with pytest.raises(junction.JunctionError, match="tie the nMOS body"):
        junction.terminals("sg13g2", "sg13g2_inv_1")


def test_unknown_kit_refused():
    with pytest.raises(kits.KitError):
        junction.terminals("nokit", INV)


def test_terminals_of_inverter():
    found = junction.terminals("sky130", INV)
    assert [(terminal.device, terminal.side) for terminal in found] == [("x0", "d")]


@pytest.mark.parametrize("volts", [0.052, -0.005])
def test_voltage_off_the_steps_refused(volts):
    with pytest.raises(junction.JunctionError, match="not a step"):
        junction.run("sky130", "ss", 0, [LOW], [volts])


def test_voltage_past_the_sweep_refused():
    # the span at ss is 1.62 - 0.1 V
    with pytest.raises(junction.JunctionError, match="outside"):
        junction.run("sky130", "ss", 0, [LOW], [1.525])


def test_missing_device_current_fails(monkeypatch):
    real = junction.terminals

    def extra(kit_name, name):
        return real(kit_name, name) + [junction.Terminal("x9", "msky130_fd_pr__nfet_01v8", "s")]

    monkeypatch.setattr(junction, "terminals", extra)
    with pytest.raises(junction.JunctionError):
        junction.run("sky130", "ss", 0, [LOW], [0.05])


def test_report_sums_each_half():
    folder = CORES / "sky130"
    core = characterise.read(folder / "ref0p3u.json", folder / "ref0p3u.partition",
                             folder / "ref0p3u.vectors", "sky130")
    # made-up parts: ground 1 fA and sink 3 fA a state, so channel 4 fA
    parts = {state: {0.05: junction.Split(1e-15, 3e-15)} for state in core.used}
    lines = junction.report(core, {("ss", 0): parts}, [0.05])
    first = core.states[0]
    count = sum(core.core.instances[name].multiplier for name, state in first.instances.items()
                if state.half == "L")
    row = next(line for line in lines if line.startswith(f"{first.label} L 0.05 "))
    ground, sink, channel, ratio = (float(word) for word in row.split()[3:])
    assert ground == pytest.approx(count * 1e-15, rel=1e-3)
    assert sink == pytest.approx(count * 3e-15, rel=1e-3)
    assert channel == pytest.approx(count * 4e-15, rel=1e-3)
    assert ratio == pytest.approx(4 / 3, rel=1e-2)


@pytest.mark.parametrize("kit_name, message", [("nokit", "nokit"), ("sg13g2", "tie the nMOS body")])
def test_command_refuses_kit(kit_name, message, capsys):
    folder = CORES / ("sg13g2" if kit_name == "sg13g2" else "sky130")
    code = cli.main(["junctions", str(folder / "ref0p3u.json"), "--partition", str(folder / "ref0p3u.partition"),
                     "--vectors", str(folder / "ref0p3u.vectors"), "--kit", kit_name, "--corner", "tt"])
    assert code == 2
    assert message in capsys.readouterr().err

