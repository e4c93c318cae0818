# ------------------------------------------------------------------------------
# tcma.py : SKY130 layout of the tunable current mirror cell
# ------------------------------------------------------------------------------
"""Layout generator of the tunable current mirror tcma.

The cell has five blocks stacked from bottom to top. The select inverters sit
in one row with their output tracks below it. Two pMOS switch rows follow,
the bias row in an n-well on VDD and the injection row in an n-well on INJ,
each branch drawn as fingers of the switch width between the port and the
branch's drain. Two cascode rows hold the cascodes of each side, one
diffusion island a branch. At the top, the mirror array holds the 62 units
and the four output stacks. Each device is one finger of the full unit width;
pieces of one kind pair up on a shared drain, injection and bias pairs
alternate in four rows closed by dummy gates, and the array sits inside a
closed p+ guard ring with a p+ strip across its middle.

Horizontal nets run on metal 2 tracks and vertical trunks on metal 3.
Usage: python3 -m kurrentscale.layout.tcma DESIGN.toml OUT.gds
"""

import sys
from pathlib import Path

from .. import design, kits
from . import primitives
from . import tech_sky130

BRANCHES = design.BRANCHES
SLOTS = 9
STACKS = 4
PORTS = ["VDD", "GND", "INJ", "BIAS"] + [f"SEL{side}{branch}" for side in "IB" for branch in range(BRANCHES)]
# text that marks each mirror gate for the guard-ring check
MIRROR_TEXT = "mirror_gate"


class LayoutError(ValueError):
    """A design point the generator cannot draw."""


def load_sizes(path):
    """The [tcma] table of a design point, checked by the design-point reader."""
    try:
        table = design.load_point(path)["tcma"]
    except (design.DesignError, kits.KitError) as error:
        raise LayoutError(str(error)) from None
    sizes = {key: float(table[key]) for key in design.TCMA_KEYS}
    for key in ("branch_i", "branch_b"):
        sizes[key] = [float(factor) for factor in table[key]]
    return sizes


# ---- Routing bookkeeping -------------------------------------------------------
class Routes:
    """Metal 2 tracks and metal 3 trunks, joined where their nets agree."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = []       # (net, x0, x1, y)
        self.landings = []     # (net, y, x0, x1): metal 1 under a trunk
        self.trunks = {}       # net: x
        self.bounds = None     # x range that every routed row's tracks cover

    def span(self, left, right):
        self.bounds = (left, right)

    def track(self, net, x0, x1, y):
        technology = self.drawing.technology
        self.drawing.rect("met2", x0, y - technology.MET2_TRACK / 2, x1, y + technology.MET2_TRACK / 2)
        self.tracks.append((net, x0, x1, y))

    def drop(self, x, y):
        """Via 1 from a metal 1 column up to the track at y."""
        technology = self.drawing.technology
        self.drawing.centred("via", x, y, technology.VIA, technology.VIA)

    def land(self, net, y, x0, x1):
        self.landings.append((net, y, x0, x1))

    def check_tracks(self):
        """Tracks of different nets must keep the metal 2 space."""
        technology = self.drawing.technology
        reach = technology.MET2_TRACK + technology.MET2_SPACE - 1e-9
        ordered = sorted(self.tracks, key=lambda track: track[3])
        for index, (net, x0, x1, y) in enumerate(ordered):
            for other, left, right, height in ordered[index + 1:]:
                if height - y >= reach:
                    break
                if other != net and left < x1 + technology.MET2_SPACE and x0 < right + technology.MET2_SPACE:
                    raise LayoutError(f"metal 2 tracks of {net} and {other} meet near y = {y:.3f} um")

    def finish(self):
        technology = self.drawing.technology
        self.check_tracks()
        for net, y, x0, x1 in self.landings:
            x = self.trunks.get(net)
            if x is None or not x0 + 0.3 <= x <= x1 - 0.3:
                raise LayoutError(f"no {net} trunk lands on the rail at y = {y:.3f} um")
        for net, x in self.trunks.items():
            points = [y for name, x0, x1, y in self.tracks if name == net and x0 + 0.2 <= x <= x1 - 0.2]
            for y in points:
                self.drawing.centred("via2", x, y, technology.VIA2, technology.VIA2)
            stacks = [y for name, y, x0, x1 in self.landings if name == net and x0 + 0.3 <= x <= x1 - 0.3]
            for y in stacks:
                primitives.via_stack(self.drawing, x, y, "met1", "met3")
            heights = points + stacks
            if len(heights) < 2:
                raise LayoutError(f"trunk {net} joins fewer than two tracks")
            self.drawing.rect("met3", x - technology.MET3_TRUNK / 2, min(heights) - 0.36,
                              x + technology.MET3_TRUNK / 2, max(heights) + 0.36)


def spread(bottom, top, count, pitch):
    """count track centres between bottom and top, pitch apart at least."""
    if count == 1:
        return [(bottom + top) / 2]
    step = (top - bottom) / (count - 1)
    if step < pitch - 1e-9:
        raise LayoutError(f"{count} tracks do not fit in {top - bottom:.3f} um")
    return [bottom + index * step for index in range(count)]


# ---- Mirror array --------------------------------------------------------------
def mirror_rows():
    """Pieces per row, bottom row first, with a p+ strip after row one.

    A pair is two units of one kind that share their drain, with gates Y,
    INJ, INJ, Y from left to right. A stack is two output stacks sharing
    their VDD drain, with the same gates. A single is a unit whose drain
    faces the left dummy, with gates INJ and Y. An empty piece is plain GND
    diffusion of a single's width that keeps its row continuous between the
    end dummies. Each row spans the width of SLOTS pairs.
    """
    def alternate(branch):
        units = []
        for index in range(2 ** (branch - 1)):
            units += [("I", branch), ("B", branch)] if index % 2 == 0 else [("B", branch), ("I", branch)]
        return [("pair", unit) for unit in units]

    def swapped(pieces):
        return [(kind, ("B" if side == "I" else "I", branch)) for kind, (side, branch) in pieces]

    # row one repeats row zero with I and B swapped
    low = [("pair", unit) for unit in
           [("I", 3), ("I", 2), ("B", 3), ("I", 1), ("B", 3), ("B", 2), ("I", 3)]]
    four = alternate(4)
    stack = ("stack", ("S", 0))
    empty = ("empty", None)
    return [[("single", ("I", 0))] + low + [stack, empty],
            [("single", ("B", 0))] + swapped(low) + [stack, empty],
            four[:8] + [empty, empty], four[8:] + [empty, empty]]


def row_sequence(row, index):
    """Net of the column right of the left dummy, and one (gate net, unit,
    net of the column after the gate) per gate place, left to right."""
    lead = "GND"
    places = []
    for place, (kind, unit) in enumerate(row):
        if kind == "empty":
            places += [(None, None, "GND")] * 2
            continue
        if kind == "stack":
            # bottom diode on Y, top from Y to VDD, mirrored
            places += [("Y", unit, "Y"), ("INJ", unit, "VDD"), ("INJ", unit, "Y"), ("Y", unit, "GND")]
            continue
        side, branch = unit
        drain = f"C{side}{branch}"

        def middle(half):
            return f"M{index}_{place}_{half}"
        if kind == "single":
            if place != 0:
                raise LayoutError("a single mirror unit must open its row")
            lead = drain
            places += [("INJ", unit, middle(0)), ("Y", unit, "GND")]
        else:
            places += [("Y", unit, middle(0)), ("INJ", unit, drain), ("INJ", unit, middle(1)), ("Y", unit, "GND")]
    if len(places) != 4 * SLOTS:
        raise LayoutError(f"mirror row {index} holds {len(places)} gate places instead of {4 * SLOTS}")
    return lead, places


def draw_mirror(drawing, routes, sizes, x0, y0):
    """Mirror array and guard ring with the ring's outer corner at (x0, y0)."""
    technology = drawing.technology
    length = sizes["unit_l"]
    rows = mirror_rows()
    middle = len(rows) // 2
    inner = technology.SOURCE_DRAIN_INNER
    step = length + inner
    first = technology.SOURCE_DRAIN_END + length + inner
    span = first + 4 * SLOTS * step + length + technology.SOURCE_DRAIN_END
    gap = 2 * (technology.POLY_ENDCAP + technology.POLY_SPACE) + technology.POLY_BAR
    bar_offset = technology.POLY_ENDCAP + technology.POLY_SPACE
    # bar contact pads clear the ring and the middle strip by one li space
    margin = bar_offset + technology.POLY_BAR / 2 + 0.185 + technology.LI_SPACE + 0.01
    ring = technology.TAP_STRIP
    end_column = technology.SOURCE_DRAIN_END - technology.LICON_GATE_SPACE - technology.LICON / 2

    def finger(unit):
        side, branch = unit
        if side == "S":
            return sizes["unit_w"]
        factor = sizes["branch_i" if side == "I" else "branch_b"][branch]
        return sizes["unit_w"] * factor

    sequences = [row_sequence(row, index) for index, row in enumerate(rows)]
    heights = [max(finger(unit) for kind, unit in row if unit) for row in rows]
    if min(heights) < technology.TRANSISTOR_WIDTH:
        raise LayoutError("mirror finger narrower than the minimum transistor width")
    left = x0 + ring + technology.DIFF_SPACE
    right = left + span
    # rows bottom-up
    bottoms = []
    y = y0 + ring + margin
    middle_tap = None
    for index, height in enumerate(heights):
        if index == middle:
            middle_tap = y - gap + margin
            y = middle_tap + ring + margin
        bottoms.append(y)
        y += height + gap
    top_inner = y - gap + margin
    x1 = right + technology.DIFF_SPACE + ring
    y1 = top_inner + ring
    # side of each bar net: rows alternate so neighbours share a bar
    def y_side(index):
        lower = index < middle
        return (index % 2 == 0) if lower else (index % 2 == 1)

    bars = {}  # (gap key): (net, bottom)
    for index, (bottom, height) in enumerate(zip(bottoms, heights)):
        y_on_top = y_side(index)
        top_net, bottom_net = ("Y", "INJ") if y_on_top else ("INJ", "Y")
        bars.setdefault(("top", index), (top_net, bottom + height + bar_offset))
        bars.setdefault(("bottom", index), (bottom_net, bottom - bar_offset - technology.POLY_BAR))
    gates_by_bar = {}
    for index, row in enumerate(rows):
        bottom, height = bottoms[index], heights[index]
        lead, places = sequences[index]
        place_heights = [finger(unit) if unit else height for _, unit, _ in places]
        drawing.rect("diff", left, bottom, left + first, bottom + height)
        drawing.rect("diff", left + first + len(places) * step, bottom, right, bottom + height)
        for place, place_height in enumerate(place_heights):
            start = left + first + place * step
            drawing.rect("diff", start, bottom, start + step, bottom + place_height)
        drawing.rect("nsdm", left - technology.IMPLANT_ENCLOSURE, bottom - technology.IMPLANT_ENCLOSURE,
                     right + technology.IMPLANT_ENCLOSURE, bottom + height + technology.IMPLANT_ENCLOSURE)
        top_net = bars[("top", index)][0]
        columns = [(left + end_column, lead, height), (left + first - inner / 2, lead, height),
                   (right - end_column, "GND", height)]
        for place, (net, unit, after) in enumerate(places):
            gate_left = left + first + place * step
            unit_height = place_heights[place]
            columns.append((gate_left + length + inner / 2, after, unit_height))
            if net is None:
                continue
            drawing.text("mirror_marker", gate_left + length / 2, bottom + unit_height / 2, MIRROR_TEXT)
            if net == top_net:
                drawing.rect("poly", gate_left, bottom - technology.POLY_ENDCAP, gate_left + length,
                             bottom + height + bar_offset + technology.POLY_BAR)
                gates_by_bar.setdefault(("top", index), []).append(gate_left)
            else:
                drawing.rect("poly", gate_left, bottom - bar_offset - technology.POLY_BAR,
                             gate_left + length, bottom + unit_height + technology.POLY_ENDCAP)
                gates_by_bar.setdefault(("bottom", index), []).append(gate_left)
        for column_x, net, column_height in columns:
            primitives.diffusion_column(drawing, column_x, bottom, bottom + column_height)
        # metal 2 tracks over the row
        nets = ["GND"]
        if any(kind == "stack" for kind, unit in row):
            nets += ["Y", "VDD"]
        nets += sorted({f"C{unit[0]}{unit[1]}" for kind, unit in row if kind in ("pair", "single")})
        low_edge = bottom + technology.LICON_DIFF_ENCLOSURE_END - technology.LI_LICON_ENCLOSURE_END + 0.16
        high_edge = bottom + min(place_heights) - technology.LICON_DIFF_ENCLOSURE_END + \
            technology.LI_LICON_ENCLOSURE_END - 0.16
        levels = dict(zip(nets, spread(low_edge, high_edge, len(nets), technology.MET2_PITCH)))
        for net, level in levels.items():
            if net == "GND":
                routes.track(net, x0, x1, level)
                routes.drop(x0 + ring / 2, level)
                routes.drop(x1 - ring / 2, level)
            else:
                # reaches past the end columns' vias
                routes.track(net, left - 0.1, right + 0.1, level)
        for column_x, net, column_height in columns:
            if net in levels:
                routes.drop(column_x, levels[net])
    # bars, their contacts and tracks
    drawn = set()
    for (place, index), (net, bar_bottom) in bars.items():
        key = round(bar_bottom, 4)
        lefts = sorted(set(gates_by_bar.get((place, index), [])))
        if key in drawn or not lefts:
            continue
        drawn.add(key)
        shared = [other for other in bars if round(bars[other][1], 4) == key]
        for other in shared:
            lefts = sorted(set(lefts) | set(gates_by_bar.get(other, [])))
        drawing.rect("poly", lefts[0], bar_bottom, lefts[-1] + length, bar_bottom + technology.POLY_BAR)
        centre = bar_bottom + technology.POLY_BAR / 2
        npc = technology.LICON / 2 + technology.NPC_LICON_ENCLOSURE
        drawing.rect("npc", lefts[0] + length / 2 - npc, centre - npc, lefts[-1] + length / 2 + npc,
                     centre + npc)
        for gate_left in lefts:
            primitives.poly_contact(drawing, gate_left + length / 2, centre)
            primitives.via_stack(drawing, gate_left + length / 2, centre, "li", "met2")
        routes.track(net, left, right, centre)
    # dummies: stripes on GND split at the middle strip and tied to the ring
    halves = [(range(middle), (y0 + ring, middle_tap)), (range(middle, len(rows)), (middle_tap + ring, top_inner))]
    for dummy in (left + technology.SOURCE_DRAIN_END, right - technology.SOURCE_DRAIN_END - length):
        centre_x = dummy + length / 2
        for indices, (low, high) in halves:
            leads = [sequences[index][0] for index in indices] if dummy < left + first else ["GND"]
            if all(lead == "GND" for lead in leads):
                # contacts keep the p+ spacing of licon.9 from the taps
                drawing.rect("poly", dummy, low + 0.155, dummy + length, high - 0.155)
                for contact_y, edge in ((low + 0.32, low), (high - 0.32, high)):
                    primitives.poly_contact(drawing, centre_x, contact_y)
                    drawing.rect("li", centre_x - technology.LI_WIDTH / 2, min(contact_y, edge),
                                 centre_x + technology.LI_WIDTH / 2, max(contact_y, edge))
                continue
            # a dummy with its gate on GND beside a drain is a device that LVS keeps
            if len(indices) != 2:
                raise LayoutError("drain-tied dummies need two rows in their half of the array")
            for index, outward in zip(indices, (-1, 1)):
                bottom, height = bottoms[index], heights[index]
                edge = bottom if outward < 0 else bottom + height
                contact_y = edge + outward * (bar_offset + technology.POLY_BAR / 2)
                far = edge - outward * (height + technology.POLY_ENDCAP)
                drawing.rect("poly", dummy, contact_y + outward * technology.POLY_BAR / 2, dummy + length, far)
                primitives.poly_contact(drawing, centre_x, contact_y)
                # li from the contact to the end column, which carries the drain
                column_x = left + end_column
                half = technology.LI_WIDTH / 2
                drawing.rect("li", column_x - half, contact_y - half, centre_x, contact_y + half)
                drawing.rect("li", column_x - half, contact_y, column_x + half, edge - outward * 0.1)
    # guard ring and the p+ strip across the middle
    primitives.guard_ring(drawing, x0, y0, x1, y1, ring)
    primitives.tap_strip(drawing, "p", x0 + ring, middle_tap, x1 - ring, middle_tap + ring)
    for layer in ("tap", "li", "met1"):
        drawing.rect(layer, x0, middle_tap, x1, middle_tap + ring)
    return {"box": (x0, y0, x1, y1), "array": (left, right), "ring_bottom": y0 + ring / 2}


def mirror_width(technology, sizes):
    length = sizes["unit_l"]
    inner = technology.SOURCE_DRAIN_INNER
    span = 2 * technology.SOURCE_DRAIN_END + 2 * length + inner + SLOTS * (4 * length + 4 * inner)
    return span + 2 * (technology.DIFF_SPACE + technology.TAP_STRIP)


def snap(technology, value):
    return round(value / technology.GRID) * technology.GRID


# ---- Rows beside the mirror ----------------------------------------------------
def row_tracks(drawing, routes, nets, bottom, top):
    """Metal 2 levels of nets over a diffusion from bottom to top, across the span."""
    technology = drawing.technology
    levels = dict(zip(nets, spread(bottom + 0.3, top - 0.3, len(nets), technology.MET2_PITCH)))
    left, right = routes.bounds
    for net, level in levels.items():
        routes.track(net, left - 0.1, right + 0.1, level)
    return levels


def gate_bar(drawing, gates, bottom, contacts):
    """A poly bar from the first gate to the last one, with poly contacts."""
    technology = drawing.technology
    drawing.rect("poly", gates[0][0], bottom, gates[-1][1], bottom + technology.POLY_BAR)
    centre = bottom + technology.POLY_BAR / 2
    for contact_x in contacts:
        primitives.poly_contact(drawing, contact_x, centre)
    return centre


def cascode_islands():
    """Branch order of the cascode islands, and each island's column nets."""
    order = [1, 2, 3, 4, 0]
    islands = []
    for branch in order:
        fingers = 2 ** branch
        columns = ["C"] + ["D" if index % 2 == 0 else "C" for index in range(fingers)]
        islands.append((branch, fingers, columns))
    return islands


def cascode_width(technology, sizes):
    length = max(sizes["cascode_il"], sizes["cascode_bl"])
    widths = [primitives.strip_pitch(technology, [length] * fingers) for _, fingers, _ in cascode_islands()]
    return sum(widths) + (len(widths) - 1) * technology.DIFF_SPACE


def draw_cascode_row(drawing, routes, sizes, side, x, y):
    """Cascodes of one side, one island a branch, gates on a bar of INJ above."""
    technology = drawing.technology
    key = "i" if side == "I" else "b"
    length, width = sizes[f"cascode_{key}l"], sizes[f"cascode_{key}w"]
    if abs(width - sizes["unit_w"]) > 1e-9:
        raise LayoutError("the layout draws cascodes in the unit's width")
    top = y + width
    gates, drops = [], []
    position = x
    for branch, fingers, columns in cascode_islands():
        strip = primitives.mos_strip(drawing, "n", position, y, width, [length] * fingers, implant=False)
        gates += strip.gates
        drops += [(column_x, f"{net}{side}{branch}") for column_x, net in zip(strip.columns, columns)]
        position = strip.x1 + technology.DIFF_SPACE
    x1 = position - technology.DIFF_SPACE
    grow = technology.IMPLANT_ENCLOSURE
    drawing.rect("nsdm", x - grow, y - grow, x1 + grow, top + grow)
    bar_bottom = top + technology.POLY_ENDCAP + technology.POLY_SPACE
    for gate_left, gate_right in gates:
        drawing.rect("poly", gate_left, top, gate_right, bar_bottom)
    contacts = [(left + right) / 2 for left, right in gates]
    centre = gate_bar(drawing, gates, bar_bottom, contacts)
    npc = technology.LICON / 2 + technology.NPC_LICON_ENCLOSURE
    drawing.rect("npc", contacts[0] - npc, centre - npc, contacts[-1] + npc, centre + npc)
    for contact_x in contacts:
        primitives.via_stack(drawing, contact_x, centre, "li", "met2")
    left, right = routes.bounds
    routes.track("INJ", left - 0.1, right + 0.1, centre)
    nets = [f"{kind}{side}{branch}" for kind in "CD" for branch in range(BRANCHES)]
    levels = row_tracks(drawing, routes, nets, y, top)
    for column_x, net in drops:
        routes.drop(column_x, levels[net])
    return (x, x1), bar_bottom + technology.POLY_BAR


def switch_sequence(side):
    """Gate nets and source or drain nets of one switch row, left to right.

    Branches of two or more fingers start and end on the port; the single
    finger of branch 0 closes the row on its drain.
    """
    port = "INJ" if side == "I" else "BIAS"
    gates, columns = [], [port]
    for branch in list(range(1, BRANCHES)) + [0]:
        for finger in range(2 ** branch):
            gates.append(f"SELN{side}{branch}")
            columns.append(f"D{side}{branch}" if finger % 2 == 0 else port)
    return gates, columns


def switch_width(technology, sizes):
    length = max(sizes["switch_il"], sizes["switch_bl"])
    gates, _ = switch_sequence("I")
    return primitives.strip_pitch(technology, [length] * len(gates))


def draw_switch_row(drawing, routes, sizes, side, x, y):
    """One pMOS switch row with its n+ well tap below at y; select bars above.

    The well of the injection row is INJ and that of the bias row VDD.
    """
    technology = drawing.technology
    key = "i" if side == "I" else "b"
    length, width = sizes[f"switch_{key}l"], sizes[f"switch_{key}w"]
    gates, columns = switch_sequence(side)
    well_net = "INJ" if side == "I" else "VDD"
    port = "INJ" if side == "I" else "BIAS"
    # n+ tap of the well, then the strip a diffusion space and 0.05 um above it
    x1 = x + primitives.strip_pitch(technology, [length] * len(gates))
    tap_low, tap_high = y, y + technology.TAP_STRIP
    primitives.tap_strip(drawing, "n", x, tap_low, x1, tap_high)
    routes.land(well_net, (tap_low + tap_high) / 2, x, x1)
    bottom = tap_high + technology.DIFF_SPACE + 0.05
    strip = primitives.mos_strip(drawing, "p", x, bottom, width, [length] * len(gates))
    top = bottom + width
    enclosure = technology.NWELL_PDIFF_ENCLOSURE
    bar_low = top + technology.POLY_ENDCAP + technology.POLY_SPACE
    drawing.rect("nwell", x - enclosure, tap_low - enclosure, x1 + enclosure, top + enclosure)
    for gate_left, gate_right in strip.gates:
        drawing.rect("poly", gate_left, top, gate_right, bar_low)
    # one bar a branch; its contact on the middle finger, metal 1 up to its track
    levels = {}
    left, right = routes.bounds
    for branch in range(BRANCHES):
        net = f"SELN{side}{branch}"
        spans = [span for span, name in zip(strip.gates, gates) if name == net]
        contact = spans[len(spans) // 2]
        contact_x = (contact[0] + contact[1]) / 2
        centre = gate_bar(drawing, spans, bar_low, [contact_x])
        primitives.via_stack(drawing, contact_x, centre, "li", "met1")
        track_y = top + 0.6 + branch * technology.MET2_PITCH
        half = technology.MET1_STRIP / 2
        drawing.rect("met1", contact_x - half, centre - 0.16, contact_x + half, track_y + 0.16)
        routes.drop(contact_x, track_y)
        routes.track(net, left - 0.1, right + 0.1, track_y)
        levels[net] = track_y
    nets = [port] + [f"D{side}{branch}" for branch in range(BRANCHES)]
    tracks = row_tracks(drawing, routes, nets, bottom, top)
    for column_x, net in zip(strip.columns, columns):
        routes.drop(column_x, tracks[net])
    return (x, x1), max(levels.values()) + technology.MET2_TRACK / 2


# ---- Select inverters ----------------------------------------------------------
# Ten inverters in pairs that share their rail column, n row below and p row
# above, gates crossing both rows. Each output is an li column across the gap
# and a metal 1 stub down to its own metal 2 track under the row.
INVERTER_GAP = 1.0
SELECT_CONTACT = 0.4


def inverter_order():
    return [(side, branch) for side in "IB" for branch in range(BRANCHES)]


def inverter_width(technology, sizes):
    length = max(sizes["select_nl"], sizes["select_pl"])
    pair = primitives.strip_pitch(technology, [length, length])
    return len(inverter_order()) // 2 * (pair + technology.DIFF_SPACE) - technology.DIFF_SPACE


def draw_inverters(drawing, routes, sizes, x, y):
    """The inverter row with its lowest track level at y; returns the SEL pins,
    the top of the row, and the x and y ranges of its diffusions."""
    technology = drawing.technology
    if abs(sizes["select_nl"] - sizes["select_pl"]) > 1e-9:
        raise LayoutError("the layout draws select inverters with equal n and p lengths")
    length = sizes["select_nl"]
    # an output's li column clears the li pad of its own gate's contact
    if length / 2 + technology.SOURCE_DRAIN_INNER / 2 < technology.LI_WIDTH + technology.LI_SPACE - 1e-9:
        raise LayoutError("select gate too short for the SEL contact beside the output column")
    n_width, p_width = sizes["select_nw"], sizes["select_pw"]
    levels = [y + index * technology.MET2_PITCH for index in range(len(inverter_order()) + 1)]
    ground_level = levels[0]
    n_top = levels[-1] + 0.4 + n_width
    n_bottom = n_top - n_width
    p_bottom = n_top + INVERTER_GAP
    p_top = p_bottom + p_width
    supply_level = p_top + technology.DIFF_SPACE + 0.05 + technology.TAP_STRIP / 2
    left, right = routes.bounds
    routes.track("GND", left - 0.1, right + 0.1, ground_level)
    routes.track("VDD", left - 0.1, right + 0.1, supply_level)
    half = technology.MET1_STRIP / 2
    pins = {}
    position = x
    pairs = inverter_order()
    for index in range(0, len(pairs), 2):
        first, second = pairs[index], pairs[index + 1]
        n_strip = primitives.mos_strip(drawing, "n", position, n_bottom, n_width, [length] * 2, implant=False)
        p_strip = primitives.mos_strip(drawing, "p", position, p_bottom, p_width, [length] * 2, implant=False)
        for (n_left, n_right), (p_left, p_right), unit in zip(n_strip.gates, p_strip.gates, (first, second)):
            side, branch = unit
            gate_left, gate_right = min(n_left, p_left), max(n_right, p_right)
            drawing.rect("poly", gate_left, n_top, gate_right, p_bottom)
            centre_x = (gate_left + gate_right) / 2
            contact_y = n_top + SELECT_CONTACT
            primitives.poly_contact(drawing, centre_x, contact_y)
            primitives.via_stack(drawing, centre_x, contact_y, "li", "met1")
            pins[f"SEL{side}{branch}"] = (centre_x, contact_y)
        # outputs on the outer columns, rails on the middle one
        for column_index, unit in ((0, first), (2, second)):
            side, branch = unit
            column_x = n_strip.columns[column_index]
            drawing.rect("li", column_x - technology.LI_WIDTH / 2, n_top - 0.1, column_x + technology.LI_WIDTH / 2,
                         p_bottom + 0.1)
            level = levels[1 + pairs.index(unit)]
            drawing.rect("met1", column_x - half, level - 0.16, column_x + half, n_top - 0.1)
            routes.drop(column_x, level)
            routes.track(f"SELN{side}{branch}", left - 0.1, right + 0.1, level)
        rail_x = n_strip.columns[1]
        drawing.rect("met1", rail_x - half, ground_level - 0.16, rail_x + half, n_top - 0.1)
        routes.drop(rail_x, ground_level)
        drawing.rect("met1", rail_x - half, p_bottom + 0.1, rail_x + half, supply_level + 0.16)
        routes.drop(rail_x, supply_level)
        position = n_strip.x1 + technology.DIFF_SPACE
    x1 = position - technology.DIFF_SPACE
    grow = technology.IMPLANT_ENCLOSURE
    drawing.rect("nsdm", x - grow, n_bottom - grow, x1 + grow, n_top + grow)
    drawing.rect("psdm", x - grow, p_bottom - grow, x1 + grow, p_top + grow)
    npc = technology.LICON / 2 + technology.NPC_LICON_ENCLOSURE
    drawing.rect("npc", x, n_top + SELECT_CONTACT - npc, x1, n_top + SELECT_CONTACT + npc)
    # n+ tap over the p row, which the VDD stubs meet; p+ tap under the tracks
    well_tap = p_top + technology.DIFF_SPACE + 0.05
    primitives.tap_strip(drawing, "n", x, well_tap, x1, well_tap + technology.TAP_STRIP)
    enclosure = technology.NWELL_PDIFF_ENCLOSURE
    drawing.rect("nwell", x - enclosure, p_bottom - enclosure, x1 + enclosure,
                 well_tap + technology.TAP_STRIP + technology.NWELL_NTAP_ENCLOSURE)
    substrate_tap = y - 1.0 - technology.TAP_STRIP
    primitives.tap_strip(drawing, "p", left, substrate_tap, right, substrate_tap + technology.TAP_STRIP)
    routes.land("GND", substrate_tap + technology.TAP_STRIP / 2, left, right)
    top = max(supply_level + technology.MET2_TRACK / 2, well_tap + technology.TAP_STRIP)
    return pins, top, (x, x1), (n_bottom, p_top)


# ---- Cell ----------------------------------------------------------------------
ROW_GAP = 2.0


def build(sizes):
    """The tcma cell as a Drawing; mirror_box holds the ring's outside and
    inverter_box the inverter row's diffusions."""
    technology = tech_sky130
    drawing = primitives.Drawing(technology, "tcma")
    routes = Routes(drawing)
    if abs(sizes["stack_w"] - sizes["unit_w"]) > 1e-9 or abs(sizes["stack_l"] - sizes["unit_l"]) > 1e-9:
        raise LayoutError("the layout draws output stacks of the unit's size")
    width_mirror = mirror_width(technology, sizes)
    full = snap(technology, max(width_mirror, cascode_width(technology, sizes),
                                switch_width(technology, sizes), inverter_width(technology, sizes)) + 1.0)
    mirror_x = snap(technology, (full - width_mirror) / 2)
    # the mirror array sets the span of every row's tracks
    ring = technology.TAP_STRIP
    array_left = mirror_x + ring + technology.DIFF_SPACE
    routes.span(array_left, array_left + width_mirror - 2 * (ring + technology.DIFF_SPACE))
    # inverters at the bottom
    inverter_x = snap(technology, (full - inverter_width(technology, sizes)) / 2)
    pins, y, inverter_span, inverter_rows = draw_inverters(drawing, routes, sizes, inverter_x, 1.6)
    drawing.inverter_box = (inverter_span[0], inverter_rows[0], inverter_span[1], inverter_rows[1])
    # switch rows, bias then injection
    switch_x = snap(technology, (full - switch_width(technology, sizes)) / 2)
    y = snap(technology, y + ROW_GAP)
    rows = {}
    for side in ("B", "I"):
        rows[side], y = draw_switch_row(drawing, routes, sizes, side, switch_x, y)
        y = snap(technology, y + ROW_GAP)
    # p+ tap under the cascode rows
    cascode_x = snap(technology, (full - cascode_width(technology, sizes)) / 2)
    for side in ("B", "I"):
        primitives.tap_strip(drawing, "p", 0, y, full, y + ring)
        routes.land("GND", y + ring / 2, 0, full)
        y = snap(technology, y + ring + technology.DIFF_SPACE + 0.05)
        _, y = draw_cascode_row(drawing, routes, sizes, side, cascode_x, y)
        y = snap(technology, y + ROW_GAP)
    mirror = draw_mirror(drawing, routes, sizes, mirror_x, y)
    routes.land("GND", mirror["ring_bottom"], mirror["box"][0], mirror["box"][2])
    drawing.mirror_box = mirror["box"]
    assign_trunks(routes, rows, mirror)
    routes.finish()
    label_ports(drawing, routes, pins, mirror)
    return drawing


def assign_trunks(routes, rows, mirror):
    """Metal 3 trunks: the well nets inside their switch rows, the rest over the array."""
    technology = routes.drawing.technology
    pitch = technology.MET3_PITCH
    left, right = mirror["array"]
    slots = [left + 0.6 + index * pitch for index in range(int((right - left - 1.2) / pitch) + 1)]
    taken = []

    def take(candidates, near):
        free = [slot for slot in candidates if all(abs(slot - other) >= pitch - 1e-9 for other in taken)]
        if not free:
            raise LayoutError("no free metal 3 slot for a trunk")
        chosen = min(free, key=lambda slot: abs(slot - near))
        taken.append(chosen)
        return chosen

    for net, side in (("INJ", "I"), ("VDD", "B")):
        low, high = rows[side]
        inside = [slot for slot in slots if low + 0.5 <= slot <= high - 0.5]
        routes.trunks[net] = take(inside, (low + high) / 2)
    nets = ["Y", "GND"] + [f"{kind}{side}{branch}" for kind in ("C", "D", "SELN")
                           for side in "IB" for branch in range(BRANCHES)]
    for net in nets:
        routes.trunks[net] = take(slots, (left + right) / 2)


def label_ports(drawing, routes, pins, mirror):
    technology = drawing.technology
    x0, y0, x1, y1 = mirror["box"]
    primitives.pin(drawing, "met1", x0, y1 - technology.TAP_STRIP, x0 + 1.0, y1, "GND")
    for net in ("INJ", "BIAS", "VDD"):
        tracks = [track for track in routes.tracks if track[0] == net]
        name, track_x0, track_x1, y = tracks[0]
        primitives.pin(drawing, "met2", track_x0, y - technology.MET2_TRACK / 2, track_x0 + 1.0,
                       y + technology.MET2_TRACK / 2, net)
    half = technology.MET1_STRIP / 2
    for net, (pin_x, pin_y) in pins.items():
        primitives.pin(drawing, "met1", pin_x - half, pin_y - 0.175, pin_x + half, pin_y + 0.175, net)


def area(drawing):
    box = drawing.cell.bbox()
    database_unit = drawing.layout.dbu
    return box.width() * database_unit * box.height() * database_unit


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m kurrentscale.layout.tcma DESIGN.toml OUT.gds", file=sys.stderr)
        return 2
    try:
        sizes = load_sizes(arguments[0])
        drawing = build(sizes)
    except LayoutError as error:
        print(f"tcma: {error}", file=sys.stderr)
        return 1
    out = Path(arguments[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.write(out)
    box = drawing.cell.bbox()
    database_unit = drawing.layout.dbu
    print(f"tcma: wrote {out}, {box.width() * database_unit:.2f} x {box.height() * database_unit:.2f} um, "
          f"{area(drawing):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
