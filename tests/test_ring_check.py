# ------------------------------------------------------------------------------
# test_ring_check.py : guard-ring check on the generated tcma and its faults
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db
import pytest

from kurrentscale.layout import ring_check, tcma, tech_sky130 as technology

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sky130" / "ref3u.toml"
RING_LAYERS = ("tap", "psdm", "licon", "li", "mcon", "met1")


@pytest.fixture(scope="module")
def drawing():
    return tcma.build(tcma.load_sizes(DESIGN))


def write(drawing, path):
    drawing.write(path)
    return str(path)


def cut(drawing, box, layers=RING_LAYERS):
    """Removes box from the given layers of the drawn cell."""
    layout, cell = drawing.layout, drawing.cell
    hole = klayout.db.Region(klayout.db.DBox(*box).to_itype(layout.dbu))
    for name in layers:
        index = drawing.layers[name]
        kept = klayout.db.Region(cell.shapes(index)) - hole
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def fresh():
    return tcma.build(tcma.load_sizes(DESIGN))


# ---- Ring present --------------------------------------------------------------
def test_ring_present_passes(drawing, tmp_path):
    gds = write(drawing, tmp_path / "tcma.gds")
    assert ring_check.check(gds, "tcma") == []
    result = subprocess.run([sys.executable, "-m", "kurrentscale.layout.ring_check", gds, "tcma"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "132 mirror gates" in result.stdout


# ---- Ring removed --------------------------------------------------------------
def test_ring_removed_fails(tmp_path):
    drawing = fresh()
    x0, y0, x1, y1 = drawing.mirror_box
    width = technology.TAP_STRIP
    unit = drawing.layout.dbu
    frame = klayout.db.Region(klayout.db.DBox(x0, y0, x1, y1).to_itype(unit)) - \
        klayout.db.Region(klayout.db.DBox(x0 + width, y0 + width, x1 - width, y1 - width).to_itype(unit))
    for name in RING_LAYERS:
        index = drawing.layers[name]
        kept = klayout.db.Region(drawing.cell.shapes(index)) - frame
        drawing.cell.shapes(index).clear()
        drawing.cell.shapes(index).insert(kept)
    gds = write(drawing, tmp_path / "no_ring.gds")
    problems = ring_check.check(gds, "tcma")
    assert problems and "missing" in problems[0]
    result = subprocess.run([sys.executable, "-m", "kurrentscale.layout.ring_check", gds, "tcma"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "missing" in result.stderr


# ---- Ring with one gap ---------------------------------------------------------
@pytest.mark.parametrize("layers", [RING_LAYERS, ("li",), ("met1",)], ids=["tap", "li", "met1"])
def test_ring_with_gap_fails(tmp_path, layers):
    drawing = fresh()
    x0, y0, x1, y1 = drawing.mirror_box
    # a 1 um gap across the left side, in the lower half of the array
    low = y0 + (y1 - y0) / 4
    cut(drawing, (x0 - 0.5, low, x0 + technology.TAP_STRIP, low + 1.0), layers)
    gds = write(drawing, tmp_path / "gap.gds")
    problems = ring_check.check(gds, "tcma")
    assert problems and "open" in " ".join(problems)


# ---- Mirror gate outside the ring ----------------------------------------------
def test_gate_outside_ring_fails(tmp_path):
    drawing = fresh()
    x0, y0, x1, y1 = drawing.mirror_box
    x, y = (x0 + x1) / 2, y1 + 3.0
    drawing.rect("diff", x - 1.0, y, x + 1.0, y + 4.0)
    drawing.rect("nsdm", x - 1.2, y - 0.2, x + 1.2, y + 4.2)
    drawing.rect("poly", x - 0.5, y - 0.2, x + 0.5, y + 4.2)
    drawing.text("mirror_marker", x, y + 2.0, tcma.MIRROR_TEXT)
    gds = write(drawing, tmp_path / "outside.gds")
    problems = ring_check.check(gds, "tcma")
    assert problems and "outside the guard ring" in problems[0]


def test_unmarked_cell_fails(tmp_path):
    drawing = fresh()
    drawing.cell.shapes(drawing.layers["mirror_marker"]).clear()
    gds = write(drawing, tmp_path / "unmarked.gds")
    problems = ring_check.check(gds, "tcma")
    assert problems and "no mirror gates" in problems[0]


# ---- Missing or unreadable GDS -------------------------------------------------
def test_missing_gds_fails(tmp_path):
    missing = str(tmp_path / "absent.gds")
    with pytest.raises(ring_check.RingCheckError):
        ring_check.check(missing, "tcma")
    result = subprocess.run([sys.executable, "-m", "kurrentscale.layout.ring_check", missing, "tcma"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "no such GDS" in result.stderr


def test_unreadable_gds_fails(tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"not a stream file")
    with pytest.raises(ring_check.RingCheckError):
        ring_check.check(str(broken), "tcma")


def test_missing_cell_fails(drawing, tmp_path):
    gds = write(drawing, tmp_path / "tcma.gds")
    with pytest.raises(ring_check.RingCheckError):
        ring_check.check(gds, "other")
