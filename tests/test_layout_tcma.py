# ------------------------------------------------------------------------------
# test_layout_tcma.py : the tcma layout is written, labelled and measured
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db
import pytest

from kurrentscale.layout import tcma, tech_sky130 as technology

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sky130" / "ref3u.toml"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "tcma.gds"
    result = subprocess.run([sys.executable, "-m", "kurrentscale.layout.tcma", str(DESIGN), str(gds)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    layout = klayout.db.Layout()
    layout.read(str(gds))
    return gds, layout, result.stdout


def test_gds_written_with_top_cell(written):
    gds, layout, _ = written
    assert gds.is_file()
    assert [cell.name for cell in layout.top_cells()] == ["tcma"]


def test_every_port_labelled_on_metal(written):
    _, layout, _ = written
    cell = layout.cell("tcma")
    found = {}
    for metal, label in technology.LABEL_LAYER.items():
        if metal == "li":
            continue
        label_index = layout.find_layer(*technology.LAYERS[label])
        metal_index = layout.find_layer(*technology.LAYERS[metal])
        if label_index is None:
            continue
        drawn = klayout.db.Region(cell.begin_shapes_rec(metal_index))
        for shape in cell.shapes(label_index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                over = not (drawn & klayout.db.Region(klayout.db.Box(point, point).enlarged(1))).is_empty()
                found[shape.text.string] = over
    assert sorted(found) == sorted(tcma.PORTS)
    assert all(found.values()), [name for name, over in found.items() if not over]


def test_area_reported(written):
    _, layout, stdout = written
    box = layout.cell("tcma").dbbox()
    area = box.width() * box.height()
    print(f"tcma bounding box {box.width():.2f} x {box.height():.2f} um, {area:.0f} um2")
    assert f"{area:.0f} um2" in stdout
    assert area > 0


def test_mirror_devices_marked(written):
    _, layout, _ = written
    cell = layout.cell("tcma")
    index = layout.find_layer(*technology.LAYERS["mirror_marker"])
    texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
    # one finger for each of the 124 unit devices and the 8 output-stack devices
    assert len(texts) == 132


def test_mirror_fingers_have_the_full_unit_width(written):
    _, layout, _ = written
    cell = layout.cell("tcma")

    def shapes(name):
        return klayout.db.Region(cell.begin_shapes_rec(layout.find_layer(*technology.LAYERS[name]))).merged()

    texts = klayout.db.Texts(cell.begin_shapes_rec(layout.find_layer(*technology.LAYERS["mirror_marker"])))
    gates = (shapes("poly") & shapes("diff")).interacting(texts)
    # unit_w = 8 um and unit_l = 1 um, every branch factor 1
    assert gates.count() == 132
    assert {(round(gate.bbox().width() * layout.dbu, 3), round(gate.bbox().height() * layout.dbu, 3))
            for gate in gates.each()} == {(1.0, 8.0)}


def test_mirror_rows_hold_every_unit_once():
    counts = {}
    for row in tcma.mirror_rows():
        for kind, unit in row:
            if unit:
                counts[unit] = counts.get(unit, 0) + (1 if kind == "single" else 2)
    expected = {(side, branch): 2 ** branch for side in "IB" for branch in range(tcma.BRANCHES)}
    expected[("S", 0)] = tcma.STACKS
    assert counts == expected


def test_sizes_come_from_the_design_point(tmp_path):
    point = DESIGN.read_text()
    # stacks and cascodes are drawn in the unit's width
    for key in ("unit_w", "stack_w", "cascode_iw", "cascode_bw"):
        assert f"{key} = 8.0" in point
        point = point.replace(f"{key} = 8.0", f"{key} = 6.0")
    design = tmp_path / "point.toml"
    design.write_text(point)
    wide = tcma.build(tcma.load_sizes(DESIGN))
    narrow = tcma.build(tcma.load_sizes(design))
    assert narrow.cell.dbbox().height() < wide.cell.dbbox().height()


def test_bad_design_point_is_refused(tmp_path):
    design = tmp_path / "point.toml"
    design.write_text("kit = 'sky130'\n")
    with pytest.raises(tcma.LayoutError):
        tcma.load_sizes(design)


# ---- Select inverters and switch rows ------------------------------------------
def gates_in(drawing, box):
    """Gates inside box, and how many of them lie in an n-well."""
    layout, cell = drawing.layout, drawing.cell

    def shapes(name):
        return klayout.db.Region(cell.shapes(drawing.layers[name])).merged()

    region = klayout.db.Region(klayout.db.DBox(*box).to_itype(layout.dbu))
    gates = (shapes("poly") & shapes("diff") & region).merged()
    return gates.count(), gates.inside(shapes("nwell")).count()


def test_inverter_row_holds_ten_inverters():
    drawing = tcma.build(tcma.load_sizes(DESIGN))
    assert gates_in(drawing, drawing.inverter_box) == (20, 10)


def test_inverter_sizes_come_from_the_design_point(tmp_path):
    point = DESIGN.read_text()
    for old, new in (("select_pw = 0.84", "select_pw = 1.26"), ("select_nw = 0.42", "select_nw = 0.84")):
        assert old in point
        point = point.replace(old, new)
    design = tmp_path / "point.toml"
    design.write_text(point)
    wide = tcma.build(tcma.load_sizes(DESIGN))
    changed = tcma.build(tcma.load_sizes(design))
    assert gates_in(changed, changed.inverter_box) == (20, 10)
    assert changed.inverter_box[3] - changed.inverter_box[1] > wide.inverter_box[3] - wide.inverter_box[1]


def test_switch_rows_alternate_port_and_drain():
    for side, port in (("I", "INJ"), ("B", "BIAS")):
        gates, columns = tcma.switch_sequence(side)
        assert len(gates) == 31 and len(columns) == 32
        for branch in range(tcma.BRANCHES):
            fingers = [index for index, net in enumerate(gates) if net == f"SELN{side}{branch}"]
            assert len(fingers) == 2 ** branch
            # contiguous, each between the port and the branch's drain
            assert fingers == list(range(fingers[0], fingers[0] + len(fingers)))
            for index in fingers:
                assert {columns[index], columns[index + 1]} == {port, f"D{side}{branch}"}


def test_short_select_gate_is_refused(tmp_path):
    design = tmp_path / "point.toml"
    text = DESIGN.read_text().replace("select_nl = 0.5", "select_nl = 0.15").replace("select_pl = 0.5", "select_pl = 0.15")
    design.write_text(text)
    with pytest.raises(tcma.LayoutError, match="select gate"):
        tcma.build(tcma.load_sizes(design))


def test_unequal_select_lengths_are_refused(tmp_path):
    design = tmp_path / "point.toml"
    design.write_text(DESIGN.read_text().replace("select_nl = 0.5", "select_nl = 0.6"))
    with pytest.raises(tcma.LayoutError, match="equal n and p lengths"):
        tcma.build(tcma.load_sizes(design))


def test_cascode_of_another_width_is_refused(tmp_path):
    design = tmp_path / "point.toml"
    design.write_text(DESIGN.read_text().replace("cascode_bw = 8.0", "cascode_bw = 6.0"))
    with pytest.raises(tcma.LayoutError, match="cascodes in the unit's width"):
        tcma.build(tcma.load_sizes(design))
