# ------------------------------------------------------------------------------
# test_design.py : design points, kits and netlist rendering
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from kurrentscale import cli, design, kits

ROOT = Path(__file__).resolve().parents[1]
SKY130 = ROOT / "designs" / "sky130" / "ref3u.toml"
SG13G2 = ROOT / "designs" / "sg13g2" / "ref3u.toml"


def written(tmp_path, text):
    path = tmp_path / "point.toml"
    path.write_text(text)
    return path


def test_both_design_points_load():
    assert design.load_point(SKY130)["kit"] == "sky130"
    assert design.load_point(SG13G2)["kit"] == "sg13g2"


def test_unknown_kit_stops(tmp_path):
    with pytest.raises(kits.KitError, match="nokit"):
        kits.kit("nokit")
    text = SKY130.read_text().replace('kit = "sky130"', 'kit = "nokit"')
    with pytest.raises(kits.KitError, match="nokit"):
        design.load_point(written(tmp_path, text))


def test_missing_point_stops(tmp_path):
    with pytest.raises(design.DesignError, match="no such design point"):
        design.load_point(tmp_path / "absent.toml")


def test_garbled_point_stops(tmp_path):
    with pytest.raises(design.DesignError, match="point.toml"):
        design.load_point(written(tmp_path, "kit = sky130 [tcma\n"))


def test_missing_size_stops(tmp_path):
    text = re.sub(r"^switch_bw = .*$", "", SKY130.read_text(), flags=re.M)
    with pytest.raises(design.DesignError, match="switch_bw"):
        design.load_point(written(tmp_path, text))


def test_negative_size_stops(tmp_path):
    text = re.sub(r"^unit_l = .*$", "unit_l = -1.0", SKY130.read_text(), flags=re.M)
    with pytest.raises(design.DesignError, match="unit_l"):
        design.load_point(written(tmp_path, text))


def test_short_branch_list_stops(tmp_path):
    text = re.sub(r"^branch_b = .*$", "branch_b = [1.0, 1.0, 1.0, 1.0]", SKY130.read_text(), flags=re.M)
    with pytest.raises(design.DesignError, match="branch_b"):
        design.load_point(written(tmp_path, text))


def test_branch_widths_follow_factors():
    point = design.load_point(SKY130)
    point["tcma"]["branch_b"] = [1.0, 1.0, 1.0, 1.0, 0.5]
    values = design.sizes(point)
    assert values["w_b4"] == pytest.approx(point["tcma"]["unit_w"] / 2)
    assert values["w_i4"] == pytest.approx(point["tcma"]["unit_w"])


def test_render_replaces_names_with_numbers():
    text = "XM1 D G S B sky130_fd_pr__nfet_01v8 W=unit_w L=unit_l\n"
    rendered = design.render_netlist(text, {"unit_w": 8.0, "unit_l": 1.0}, kits.kit("sky130", False))
    assert rendered.strip() == "XM1 D G S B sky130_fd_pr__nfet_01v8 W=8 L=1"
    rendered = design.render_netlist(text.replace("W=", "w=").replace("L=", "l="), {"unit_w": 8.0, "unit_l": 0.13},
                                     kits.kit("sg13g2", False))
    assert "w=8u l=0.13u" in rendered


def test_render_stops_on_unknown_name():
    with pytest.raises(design.DesignError, match="lacks"):
        design.render_netlist("XM1 D G S B nfet W=mystery L=1\n", {}, kits.kit("sky130", False))


@pytest.mark.parametrize("point", [SKY130, SG13G2])
def test_tcma_netlist_structure(tmp_path, point):
    output = tmp_path / "tcma.spice"
    design.netlist("tcma", point, ROOT, output)
    lines = [line.split() for line in output.read_text().splitlines() if line.startswith("X")]
    # 62 units of cascode, top and bottom, 62 switches, 4 output stacks, 10 inverters
    assert len(lines) == 3 * 62 + 62 + 2 * 4 + 2 * 10
    # ports
    assert "VDD GND INJ BIAS SELI0 SELI1 SELI2 SELI3 SELI4 SELB0 SELB1 SELB2 SELB3 SELB4" in output.read_text()
    kit = kits.kit(design.load_point(point)["kit"], False)
    # units a branch: 1, 2, 4, 8 and 16, on both sides, gates of tops and cascodes on X
    for side in "IB":
        for branch in range(5):
            for kind in "TCB":
                devices = [words for words in lines if re.fullmatch(rf"X{kind}{side}{branch}(\[\d+\])?", words[0])]
                assert len(devices) == 2 ** branch
                assert all(words[2] == ("Y" if kind == "B" else "INJ") for words in devices)
            switches = [words for words in lines if re.fullmatch(rf"XS{side}{branch}(\[\d+\])?", words[0])]
            # pMOS to the port, gate on the inverted select, well on INJ or VDD
            port, well = ("INJ", "INJ") if side == "I" else ("BIAS", "VDD")
            assert {tuple(words[1:6]) for words in switches} == {
                (f"D{side}{branch}", f"SELN{side}{branch}", port, well, kit.pmos)}
    # output stack: tops from VDD to Y with gates on X, bottoms diodes on Y
    assert [words[1:5] for words in lines if words[0].startswith("XTW")] == [["VDD", "INJ", "Y", "GND"]] * 4
    assert [words[1:4] for words in lines if words[0].startswith("XBW")] == [["Y", "Y", "GND"]] * 4
    # no size name survives rendering
    assert not re.search(r"\b[WwLl]=[A-Za-z_]", output.read_text())


def test_command_line_reports_bad_input(tmp_path, capsys):
    assert cli.main(["netlist", "tcma", str(tmp_path / "absent.toml"), str(tmp_path / "out.spice")]) == 2
    assert "no such design point" in capsys.readouterr().err


def test_unknown_bench_stops(tmp_path):
    with pytest.raises(design.DesignError, match="no such bench template"):
        design.bench("nobench", SKY130, ROOT, tmp_path / "nobench.sp")


def test_gain_bench_renders_design_point(tmp_path):
    deck = tmp_path / "gain.sp"
    design.bench("gain", SKY130, ROOT, deck)
    text = deck.read_text()
    vref = design.load_point(SKY130)["sense"]["vref"]
    assert f"VOUTPUT BIAS 0 {vref}" in text
    assert ".option gmin=1e-18" in text
    assert text.count("alter VSELI") == 5 and text.count("BSELB") == 5
    assert "{{" not in text and "{%" not in text
