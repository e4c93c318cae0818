# ------------------------------------------------------------------------------
# ring_check.py : guard-ring check around the mirror gates
# ------------------------------------------------------------------------------
"""Checks that a closed substrate-tap guard ring encloses every mirror gate.

Usage: python3 -m kurrentscale.layout.ring_check GDS CELL

1. Mirror gates. A gate is poly over diffusion. The mirror gates are the gates
   that hold a mirror marker text, the text "mirror_gate" on the kit's analog
   area identifier layer (81/79). The tcma generator writes one such text at
   the centre of each mirror finger, so a finger moved anywhere carries its
   marker with it. Magic skips texts on that layer and the KLayout DRC deck
   reads no texts, so the marker changes neither DRC nor LVS. A cell without a
   marked gate fails.

2. Ring. The ring is drawn on three layers: p+ tap (tap under p+ implant,
   outside the n-well), local interconnect and metal 1. On each layer the
   shapes are merged; a polygon with at least one hole counts as closed, and
   a gate is enclosed when it lies wholly inside the outer contour of such a
   polygon without touching the polygon itself on the tap layer. A p+ strip
   joined to the ring across the array splits the hole in two and still
   counts as closed.

3. Verdict. The check fails when the GDS is missing or unreadable, when the
   cell is absent, when no p+ tap lies around the mirror gates (ring
   missing), when a layer leaves a mirror gate unenclosed while tap of the
   ring surrounds the gate's position (ring open), and when a mirror gate
   lies beyond the ring's outline (gate outside the ring).
"""

import sys
from pathlib import Path

import klayout.db

from . import tech_sky130

MARKER_TEXT = "mirror_gate"
# how far beyond the mirror gates a tap still counts as part of their ring
SEARCH = 10.0


class RingCheckError(Exception):
    """A GDS or cell that cannot be checked."""


def load(gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise RingCheckError(f"{gds}: no such GDS file")
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # klayout raises RuntimeError on a broken stream
        raise RingCheckError(f"{gds}: unreadable GDS ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingCheckError(f"{gds}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, name, technology=tech_sky130):
    index = layout.find_layer(*technology.LAYERS[name])
    if index is None:
        return klayout.db.Region()
    return klayout.db.Region(cell.begin_shapes_rec(index)).merged()


def mirror_gates(layout, cell, technology=tech_sky130):
    gates = region(layout, cell, "poly", technology) & region(layout, cell, "diff", technology)
    index = layout.find_layer(*technology.LAYERS["mirror_marker"])
    if index is None:
        return klayout.db.Region()
    texts = klayout.db.Texts(cell.begin_shapes_rec(index)).with_text(MARKER_TEXT, False)
    return gates.interacting(texts)


def closed_outlines(shapes):
    """Outer contours, filled, of the polygons that have a hole."""
    outlines = klayout.db.Region()
    for polygon in shapes.each_merged():
        if polygon.holes() > 0:
            outlines.insert(klayout.db.Polygon(list(polygon.each_point_hull())))
    return outlines.merged()


def first_point(shapes, database_unit):
    box = next(iter(shapes.each())).bbox()
    return f"({box.center().x * database_unit:.3f}, {box.center().y * database_unit:.3f}) um"


def check(gds, cell_name, technology=tech_sky130):
    """Problems found, one sentence each; an empty list passes."""
    layout, cell = load(gds, cell_name)
    database_unit = layout.dbu
    gates = mirror_gates(layout, cell, technology)
    if gates.is_empty():
        return [f"no mirror gates marked in {cell_name}: no gate holds the text {MARKER_TEXT}"]
    nwell = region(layout, cell, "nwell", technology)
    tap = region(layout, cell, "tap", technology) & region(layout, cell, "psdm", technology)
    substrate_tap = (tap - nwell).merged()
    search = gates.bbox().enlarged(int(round(SEARCH / database_unit)))
    nearby = substrate_tap & klayout.db.Region(search)
    if nearby.is_empty():
        return [f"guard ring missing: no p+ tap within {SEARCH:g} um of the mirror gates"]
    if closed_outlines(nearby).is_empty():
        if gates.bbox().inside(nearby.bbox()):
            return ["guard ring open: the p+ tap around the mirror gates forms no closed loop"]
        return ["guard ring missing: no closed p+ tap loop around the mirror gates"]
    problems = []
    tap_hull = klayout.db.Region(nearby.bbox())
    layers = (("p+ tap", substrate_tap), ("li", region(layout, cell, "li", technology)),
              ("metal 1", region(layout, cell, "met1", technology)))
    for name, shapes in layers:
        outlines = closed_outlines(shapes)
        enclosed = gates.inside(outlines)
        if name == "p+ tap":
            enclosed = enclosed.not_interacting(shapes)
        loose = gates - enclosed
        if loose.is_empty():
            continue
        within = loose.inside(tap_hull)
        beyond = loose - within
        if not beyond.is_empty():
            problems.append(f"{beyond.count()} mirror gates lie outside the guard ring, "
                            f"first at {first_point(beyond, database_unit)}")
        if not within.is_empty():
            problems.append(f"guard ring open on {name}: {within.count()} mirror gates are not enclosed, "
                            f"first at {first_point(within, database_unit)}")
        if name == "p+ tap":
            break
    return problems


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m kurrentscale.layout.ring_check GDS CELL", file=sys.stderr)
        return 2
    gds, cell_name = arguments
    try:
        problems = check(gds, cell_name)
    except RingCheckError as error:
        print(f"ring_check: FAIL: {error}", file=sys.stderr)
        return 2
    if problems:
        for problem in problems:
            print(f"ring_check: FAIL: {problem}", file=sys.stderr)
        return 1
    layout, cell = load(gds, cell_name)
    print(f"ring_check: pass: {mirror_gates(layout, cell).count()} mirror gates of {cell_name} "
          "inside a closed p+ guard ring with li and metal 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
