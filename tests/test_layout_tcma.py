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
    # one finger for each of the 124 mirror devices
    assert len(texts) == 124


def test_mirror_fingers_have_the_full_unit_width(written):
    _, layout, _ = written
    cell = layout.cell("tcma")

    def shapes(name):
        return klayout.db.Region(cell.begin_shapes_rec(layout.find_layer(*technology.LAYERS[name]))).merged()

    texts = klayout.db.Texts(cell.begin_shapes_rec(layout.find_layer(*technology.LAYERS["mirror_marker"])))
    gates = (shapes("poly") & shapes("diff")).interacting(texts)
    # unit_w = 8 um and unit_l = 1 um, every branch factor 1
    assert gates.count() == 124
    assert {(round(gate.bbox().width() * layout.dbu, 3), round(gate.bbox().height() * layout.dbu, 3))
            for gate in gates.each()} == {(1.0, 8.0)}


def test_mirror_rows_hold_every_unit_once():
    counts = {}
    for row in tcma.mirror_rows():
        for kind, unit in row:
            if unit:
                counts[unit] = counts.get(unit, 0) + (2 if kind == "pair" else 1)
    assert counts == {(side, branch): 2 ** branch for side in "IB" for branch in range(tcma.BRANCHES)}


def test_sizes_come_from_the_design_point(tmp_path):
    point = DESIGN.read_text().replace("unit_w = 8.0", "unit_w = 6.0")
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


# ---- Driver rows ---------------------------------------------------------------
def driver_gates(drawing):
    """Gates inside the driver rows, split into n and p by the n-well."""
    layout, cell = drawing.layout, drawing.cell

    def shapes(name):
        return klayout.db.Region(cell.shapes(drawing.layers[name])).merged()

    box = klayout.db.Region(klayout.db.DBox(*drawing.driver_box).to_itype(layout.dbu))
    gates = (shapes("poly") & shapes("diff") & box).merged()
    nwell = shapes("nwell")
    return gates.count(), gates.inside(nwell).count()


def test_driver_rows_hold_eight_devices_per_branch():
    count, p_count = driver_gates(tcma.build(tcma.load_sizes(DESIGN)))
    # ten drivers of five n devices and three p devices
    assert (count, p_count) == (80, 30)


def test_driver_sizes_come_from_the_design_point(tmp_path):
    point = DESIGN.read_text()
    for old, new in (("drive_nl = 1.0", "drive_nl = 0.5"), ("drive_pw = 0.42", "drive_pw = 0.84"),
                     ("select_nw = 0.42", "select_nw = 0.84")):
        assert old in point
        point = point.replace(old, new)
    design = tmp_path / "point.toml"
    design.write_text(point)
    wide = tcma.build(tcma.load_sizes(DESIGN))
    changed = tcma.build(tcma.load_sizes(design))
    assert driver_gates(changed) == (80, 30)
    assert changed.driver_box[3] - changed.driver_box[1] > wide.driver_box[3] - wide.driver_box[1]


def test_short_select_gate_is_refused(tmp_path):
    design = tmp_path / "point.toml"
    design.write_text(DESIGN.read_text().replace("select_nl = 0.5", "select_nl = 0.15"))
    with pytest.raises(tcma.LayoutError):
        tcma.build(tcma.load_sizes(design))
