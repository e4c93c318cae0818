# ------------------------------------------------------------------------------
# tcma.py : SKY130 layout of the tunable current mirror cell
# ------------------------------------------------------------------------------
"""Layout generator of the tunable current mirror tcma.

The cell has three blocks stacked from top to bottom. The mirror array holds
the 62 stacked units, each device drawn as one finger of the full unit
width. Units of one kind pair up on a shared drain, injection and bias pairs
alternate in four rows closed by dummy gates, and the array sits inside a
closed p+ guard ring with a p+ strip across its middle. The switch block
holds one low-threshold row per side, each branch drawn as fingers of the
switch width that alternate between dump and select. The driver block holds
two rows of five drivers, side I below and side B above, sharing one n+ tap.
Each driver is a select inverter and, for each switch gate, a transmission
gate from INJ with a pull-down to GND.

Horizontal nets run on metal 2 tracks and vertical trunks on metal 3.
Usage: python3 -m kurrentscale.layout.tcma DESIGN.toml OUT.gds
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import design, kits
from . import primitives
from . import tech_sky130

BRANCHES = design.BRANCHES
SLOTS = 8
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
    INJ, INJ, Y from left to right. A single is a unit whose drain faces the
    left dummy, with gates INJ and Y. An empty piece is plain GND diffusion of
    a single's width that keeps its row continuous between the end dummies.
    Each row spans the width of SLOTS pairs.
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
    return [[("single", ("I", 0))] + low + [("empty", None)],
            [("single", ("B", 0))] + swapped(low) + [("empty", None)],
            four[:SLOTS], four[SLOTS:]]


def row_sequence(row, index):
    """Net of the column right of the left dummy, and one (gate net, unit,
    net of the column after the gate) per gate place, left to right."""
    lead = "GND"
    places = []
    for place, (kind, unit) in enumerate(row):
        if kind == "empty":
            places += [(None, None, "GND")] * 2
            continue
        side, branch = unit
        drain = f"D{side}{branch}"

        def middle(half):
            return "Y" if side == "B" else f"MI{index}_{place}_{half}"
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
        if any(unit and unit[0] == "B" for kind, unit in row):
            nets.append("Y")
        nets += sorted({f"D{unit[0]}{unit[1]}" for kind, unit in row if unit})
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


# ---- Switch rows ---------------------------------------------------------------
def switch_sequence(side):
    """Gate nets and source or drain nets of one switch row, left to right."""
    out = "INJ" if side == "I" else "BIAS"
    gates = [f"GS{side}0", f"GD{side}0"]
    columns = [out, f"D{side}0", "VDD"]
    branch_of = [0, 0]
    for branch in range(1, BRANCHES):
        for _ in range(2 ** (branch - 1)):
            gates += [f"GD{side}{branch}", f"GS{side}{branch}", f"GS{side}{branch}", f"GD{side}{branch}"]
            columns += [f"D{side}{branch}", out, f"D{side}{branch}", "VDD"]
            branch_of += [branch] * 4
    return gates, columns, branch_of


def switch_width(technology, sizes):
    gates, _, _ = switch_sequence("I")
    return primitives.strip_pitch(technology, [sizes["switch_l"]] * len(gates))


SWITCH_GAP = 2.5


def draw_switch_row(drawing, routes, sizes, side, x, y):
    """One switch row with its diffusion bottom at y; select bars on top."""
    technology = drawing.technology
    gates, columns, branch_of = switch_sequence(side)
    length, width = sizes["switch_l"], sizes["switch_w"]
    strip = primitives.mos_strip(drawing, "n", x, y, width, [length] * len(gates), low_vt=True)
    top, bottom = y + width, y
    bar_offset = technology.POLY_ENDCAP + technology.POLY_SPACE
    # gates reach the select bar above or the dump bar below
    for (gate_left, gate_right), net in zip(strip.gates, gates):
        if net.startswith("GS"):
            drawing.rect("poly", gate_left, top, gate_right, top + bar_offset + technology.POLY_BAR)
        else:
            drawing.rect("poly", gate_left, bottom - bar_offset - technology.POLY_BAR, gate_right, bottom)
    # metal 2 over the diffusion
    nets = ["INJ" if side == "I" else "BIAS", "VDD"] + [f"D{side}{branch}" for branch in range(BRANCHES)]
    low_edge = bottom + 0.3
    high_edge = top - 0.3
    places = dict(zip(nets, spread(low_edge, high_edge, len(nets), technology.MET2_PITCH)))
    for net, track_y in places.items():
        routes.track(net, strip.x0 - 0.2, strip.x1 + 0.2, track_y)
    for column_x, net in zip(strip.columns, columns):
        routes.drop(column_x, places[net])
    # bars and gap tracks
    for kind, sign in (("GS", 1), ("GD", -1)):
        edge = top if sign > 0 else bottom
        bar_low = edge + bar_offset if sign > 0 else edge - bar_offset - technology.POLY_BAR
        centre = bar_low + technology.POLY_BAR / 2
        track_levels = [edge + sign * (0.4 + index * technology.MET2_PITCH) for index in range(BRANCHES)]
        for branch in range(BRANCHES):
            net = f"{kind}{side}{branch}"
            spans = [span for span, name in zip(strip.gates, gates) if name == net]
            drawing.rect("poly", spans[0][0], bar_low, spans[-1][1], bar_low + technology.POLY_BAR)
            contact = spans[len(spans) // 2]
            contact_x = (contact[0] + contact[1]) / 2
            primitives.poly_contact(drawing, contact_x, centre)
            primitives.via_stack(drawing, contact_x, centre, "li", "met1")
            track_y = track_levels[branch]
            low, high = sorted((centre, track_y))
            half = technology.MET1_STRIP / 2
            drawing.rect("met1", contact_x - half, low - 0.16, contact_x + half, high + 0.16)
            routes.drop(contact_x, track_y)
            routes.track(net, strip.x0 - 0.2, strip.x1 + 0.2, track_y)
    return strip


# ---- Driver rows ---------------------------------------------------------------
# One driver per branch: the select inverter, a gap for the SEL pin, and a strip
# of four gates that drives both switch gates from INJ. The strip's columns:
#   n row   INJ [SELN] GD [SEL] GND [SELN] GS [SEL] INJ
#   p row              GD [SEL] INJ [SELN] GS
# Its n-only gates are the transmission-gate n devices; each gate shared by both
# rows is a pull-down below and a transmission-gate p device above.


def snap(technology, value):
    return round(value / technology.GRID) * technology.GRID


@dataclass
class DriverPlan:
    """Driver geometry in cell-local um: x from the cell's left edge, y from
    the top of the n row towards the p row."""
    select_length: float
    drive_length: float
    inverter_gate: float       # left edge of the inverter gate slot
    inverter_rail: float       # GND and VDD column of the inverter
    inverter_end: float
    pin: float
    strip: float               # left end of the gate strip
    strip_gates: list          # left edge of each strip gate slot
    strip_columns: list        # INJ, GD, GND or INJ, GS, INJ
    strip_end: float
    gap: float                 # from the n row top to the p row bottom
    low: float                 # SEL contacts and wire
    high: float                # SELN contacts and wire
    injection_n: float         # metal 2 levels
    injection_p: float
    dump_level: float
    select_level: float
    n_depth: float
    p_height: float
    substrate_tap: tuple       # (low, high) of the p+ tap below the n row
    well_tap: tuple            # (low, high) of the n+ tap above the p row
    pitch: float


def driver_plan(technology, sizes):
    """Positions shared by every driver cell, checked against the rules."""
    select_length = max(sizes["select_nl"], sizes["select_pl"])
    drive_length = max(sizes["drive_nl"], sizes["drive_pl"])
    pad = technology.LICON + 2 * technology.LICON_POLY_ENCLOSURE
    # inverter gate contact beside the SELN li column
    shortest_select = 2 * (technology.LI_SPACE + technology.LI_WIDTH - technology.LICON_GATE_SPACE
                           - technology.LICON / 2)
    if min(sizes["select_nl"], sizes["select_pl"]) < shortest_select - 1e-9:
        raise LayoutError(f"select gate length under {shortest_select:.2f} um")
    if min(sizes["drive_nl"], sizes["drive_pl"]) < pad - 1e-9:
        raise LayoutError(f"drive gate length under the {pad:.2f} um poly contact")
    end = technology.SOURCE_DRAIN_END
    inner = technology.SOURCE_DRAIN_INNER
    end_column = end - technology.LICON_GATE_SPACE - technology.LICON / 2
    side_column = technology.LICON_GATE_SPACE + technology.LICON / 2
    inverter_gate = end
    inverter_rail = inverter_gate + select_length + side_column
    inverter_end = inverter_gate + select_length + end
    # the SEL pin's metal 1 sits between two contact columns
    room = 2 * technology.MET1_STRIP + 2 * technology.MET1_SPACE - 2 * end_column
    strip = inverter_end + max(technology.DIFF_SPACE, room)
    strip_gates = [strip + end + index * (drive_length + inner) for index in range(4)]
    strip_columns = [strip + end_column] + [left - inner / 2 for left in strip_gates[1:]] + \
        [strip_gates[-1] + drive_length + side_column]
    strip_end = strip_gates[-1] + drive_length + end
    pin = snap(technology, (inverter_rail + strip_columns[0]) / 2)
    # gap: SEL wire low, SELN wire high, each one li space from the other's pads
    overhang = technology.LI_LICON_ENCLOSURE_END - technology.LICON_DIFF_ENCLOSURE_END
    wire_clearance = overhang + technology.LI_SPACE + technology.LI_WIDTH / 2
    low = max(technology.LICON / 2 + technology.POLY_LICON_DIFF_SPACE, wire_clearance)
    top = max(technology.LICON / 2 + technology.POLY_LICON_PDIFF_SPACE, wire_clearance)
    gap = low + technology.POLY_CONTACT_LI / 2 + technology.LI_SPACE + technology.LI_WIDTH / 2 + top
    injection_n = -snap(technology, sizes["drive_nw"] / 2)
    p_middle = snap(technology, sizes["drive_pw"] / 2)
    # four metal 2 levels from the n row's middle to the p row's middle
    gap = max(gap, 3 * technology.MET2_PITCH + injection_n - p_middle)
    gap = math.ceil(gap / technology.GRID - 1e-9) * technology.GRID
    injection_p = gap + p_middle
    n_depth = max(sizes["select_nw"], sizes["drive_nw"])
    p_height = max(sizes["select_pw"], sizes["drive_pw"])
    well_low = gap + p_height + technology.DIFF_SPACE
    # p+ tap a diffusion space and 0.05 um below the n row, as the earlier driver row had it
    substrate_high = -n_depth - technology.DIFF_SPACE - 0.05
    return DriverPlan(
        select_length=select_length, drive_length=drive_length, inverter_gate=inverter_gate,
        inverter_rail=inverter_rail, inverter_end=inverter_end, pin=pin, strip=strip,
        strip_gates=strip_gates, strip_columns=strip_columns, strip_end=strip_end, gap=gap,
        low=low, high=gap - top, injection_n=injection_n, injection_p=injection_p,
        dump_level=injection_n + technology.MET2_PITCH, select_level=injection_p - technology.MET2_PITCH,
        n_depth=n_depth, p_height=p_height,
        substrate_tap=(substrate_high - technology.TAP_STRIP, substrate_high),
        well_tap=(well_low, well_low + technology.TAP_STRIP), pitch=strip_end + technology.DIFF_SPACE)


def driver_width(technology, sizes):
    return BRANCHES * driver_plan(technology, sizes).pitch - technology.DIFF_SPACE


class RowView:
    """Drawing proxy of one driver row: y = origin + direction * local y."""

    def __init__(self, drawing, origin, direction):
        self.drawing = drawing
        self.technology = drawing.technology
        self.origin = origin
        self.direction = direction

    def y(self, value):
        return self.origin + self.direction * value

    def rect(self, layer, x0, y0, x1, y1):
        self.drawing.rect(layer, x0, self.y(y0), x1, self.y(y1))

    def centred(self, layer, x, y, width, height):
        self.drawing.centred(layer, x, self.y(y), width, height)

    def text(self, layer, x, y, value):
        self.drawing.text(layer, x, self.y(y), value)


def driver_gate(view, plan, left, slot, n_length, p_length, n_width, p_width):
    """Gate poly across both rows: each row's length centred in the slot."""
    technology = view.technology
    n_left = snap(technology, left + (slot - n_length) / 2)
    p_left = snap(technology, left + (slot - p_length) / 2)
    middle = plan.gap / 2
    view.rect("poly", n_left, -n_width - technology.POLY_ENDCAP, n_left + n_length, middle)
    view.rect("poly", p_left, middle, p_left + p_length, plan.gap + p_width + technology.POLY_ENDCAP)
    narrow_left, narrow_length = min((n_left, n_length), (p_left, p_length), key=lambda item: item[1])
    view.rect("poly", narrow_left, 0, narrow_left + narrow_length, plan.gap)


def draw_driver(view, plan, sizes, x):
    """One driver cell with its left edge at x; returns its connection points."""
    technology = view.technology
    gap, low, high = plan.gap, plan.low, plan.high
    select_n, select_p = sizes["select_nw"], sizes["select_pw"]
    drive_n, drive_p = sizes["drive_nw"], sizes["drive_pw"]
    end_column = technology.SOURCE_DRAIN_END - technology.LICON_GATE_SPACE - technology.LICON / 2
    inverter_drain = x + end_column
    inverter_rail = x + plan.inverter_rail
    columns = [x + column for column in plan.strip_columns]
    gates = [x + left for left in plan.strip_gates]
    slot = plan.drive_length
    # diffusion
    view.rect("diff", x, -select_n, x + plan.inverter_end, 0)
    view.rect("diff", x, gap, x + plan.inverter_end, gap + select_p)
    view.rect("diff", x + plan.strip, -drive_n, x + plan.strip_end, 0)
    view.rect("diff", columns[1] - end_column, gap, columns[3] + end_column, gap + drive_p)
    # inverter
    driver_gate(view, plan, x + plan.inverter_gate, plan.select_length, sizes["select_nl"], sizes["select_pl"],
                select_n, select_p)
    for column_x in (inverter_drain, inverter_rail):
        primitives.diffusion_column(view, column_x, -select_n, 0)
        primitives.diffusion_column(view, column_x, gap, gap + select_p)
    half = technology.LI_WIDTH / 2
    view.rect("li", inverter_drain - half, -select_n / 2, inverter_drain + half, gap + select_p / 2)
    # strip: pull-downs and p devices on the middle gates
    for index, left in enumerate(gates):
        if index in (1, 2):
            driver_gate(view, plan, left, slot, sizes["drive_nl"], sizes["drive_pl"], drive_n, drive_p)
        else:
            n_left = snap(technology, left + (slot - sizes["drive_nl"]) / 2)
            top = (high if index == 0 else low) + technology.POLY_BAR / 2
            view.rect("poly", n_left, -drive_n - technology.POLY_ENDCAP, n_left + sizes["drive_nl"], top)
    for column_x in columns:
        primitives.diffusion_column(view, column_x, -drive_n, 0)
    for column_x in columns[1:4]:
        primitives.diffusion_column(view, column_x, gap, gap + drive_p)
    # gate contacts: SEL low, SELN high
    centres = [snap(technology, left + slot / 2) for left in gates]
    inverter_centre = snap(technology, x + plan.inverter_gate + plan.select_length / 2)
    select_contacts = [inverter_centre, centres[1], centres[3]]
    inverse_contacts = [centres[0], centres[2]]
    for contact_x in select_contacts:
        primitives.poly_contact(view, contact_x, low)
    for contact_x in inverse_contacts:
        primitives.poly_contact(view, contact_x, high)
    view.rect("li", inverter_centre - half, low - half, centres[3] + half, low + half)
    view.rect("li", inverter_drain - half, high - half, centres[2] + half, high + half)
    pin_x = x + plan.pin
    primitives.via_stack(view, pin_x, low, "li", "met1")
    # switch-gate outputs cross the gap on metal 1
    strip_width = technology.MET1_STRIP / 2
    for column_x in (columns[1], columns[3]):
        view.rect("met1", column_x - strip_width, -drive_n / 2, column_x + strip_width, gap + drive_p / 2)
    return {"select_pin": (pin_x, low), "columns": {"GD": columns[1], "GS": columns[3]},
            "levels": {"GD": plan.dump_level, "GS": plan.select_level},
            "ground": (inverter_rail, columns[2]), "supply": inverter_rail,
            "injection_n": (columns[0], columns[4]), "injection_p": (columns[2],)}


def draw_driver_row(drawing, routes, sizes, plan, view, side, x0, x1):
    """Five drivers of one side from x0 to x1, with implants, p+ tap and INJ."""
    technology = drawing.technology
    cells = []
    for branch in range(BRANCHES):
        cell = draw_driver(view, plan, sizes, x0 + branch * plan.pitch)
        cells.append((side, branch, view, cell))
    grow = technology.IMPLANT_ENCLOSURE
    view.rect("nsdm", x0 - grow, -plan.n_depth - grow, x1 + grow, grow)
    view.rect("psdm", x0 - grow, plan.gap - grow, x1 + grow, plan.gap + plan.p_height + grow)
    # one nitride cut over both contact levels; squares would break npc.2
    npc = technology.LICON / 2 + technology.NPC_LICON_ENCLOSURE
    view.rect("npc", x0, plan.low - npc, x1, plan.high + npc)
    tap_low, tap_high = plan.substrate_tap
    primitives.tap_strip(view, "p", x0, tap_low, x1, tap_high)
    routes.land("GND", view.y((tap_low + tap_high) / 2), x0, x1)
    half = technology.MET1_STRIP / 2
    ground_top = -min(sizes["select_nw"], sizes["drive_nw"]) / 2
    for _, _, _, cell in cells:
        for rail_x in cell["ground"]:
            view.rect("met1", rail_x - half, tap_low, rail_x + half, ground_top)
        rail_x = cell["supply"]
        view.rect("met1", rail_x - half, plan.gap + sizes["select_pw"] / 2, rail_x + half, plan.well_tap[1])
    for level, key in ((plan.injection_n, "injection_n"), (plan.injection_p, "injection_p")):
        routes.track("INJ", x0 - 0.2, x1 + 0.2, view.y(level))
        for _, _, _, cell in cells:
            for column_x in cell[key]:
                routes.drop(column_x, view.y(level))
    return cells


# ---- Cell ----------------------------------------------------------------------
def build(sizes):
    """The tcma cell as a Drawing; mirror_box holds the ring's outside and
    driver_box the outside of the two driver rows' p+ taps."""
    technology = tech_sky130
    drawing = primitives.Drawing(technology, "tcma")
    routes = Routes(drawing)
    plan = driver_plan(technology, sizes)
    width_switch = switch_width(technology, sizes)
    width_mirror = mirror_width(technology, sizes)
    width_driver = driver_width(technology, sizes)
    full = snap(technology, max(width_switch, width_mirror, width_driver) + 1.0)
    # two driver rows at the bottom sharing the n+ tap: side I below, side B above
    driver_x = snap(technology, (full - width_driver) / 2)
    driver_right = driver_x + width_driver
    well_low, well_high = plan.well_tap
    lower = RowView(drawing, technology.IMPLANT_ENCLOSURE - plan.substrate_tap[0], 1)
    upper = RowView(drawing, lower.y(well_low) + well_high, -1)
    outputs = []
    for side, view in (("I", lower), ("B", upper)):
        outputs += draw_driver_row(drawing, routes, sizes, plan, view, side, driver_x, driver_right)
    primitives.tap_strip(lower, "n", driver_x, well_low, driver_right, well_high)
    drawing.driver_box = (driver_x, lower.y(plan.substrate_tap[0]), driver_right, upper.y(plan.substrate_tap[0]))
    routes.land("VDD", lower.y((well_low + well_high) / 2), driver_x, driver_right)
    well_edge = plan.gap - technology.NWELL_PDIFF_ENCLOSURE
    drawing.rect("nwell", driver_x - technology.NWELL_PDIFF_ENCLOSURE, lower.y(well_edge),
                 driver_right + technology.NWELL_PDIFF_ENCLOSURE, upper.y(well_edge))
    # switch rows above the upper p+ tap
    switch_x = snap(technology, (full - width_switch) / 2)
    row_b = upper.y(plan.substrate_tap[0]) + SWITCH_GAP
    draw_switch_row(drawing, routes, sizes, "B", switch_x, row_b)
    tap_between = row_b + sizes["switch_w"] + SWITCH_GAP
    primitives.tap_strip(drawing, "p", switch_x, tap_between, switch_x + width_switch,
                         tap_between + technology.TAP_STRIP)
    routes.land("GND", tap_between + technology.TAP_STRIP / 2, switch_x, switch_x + width_switch)
    row_i = tap_between + technology.TAP_STRIP + SWITCH_GAP
    draw_switch_row(drawing, routes, sizes, "I", switch_x, row_i)
    ring_y = row_i + sizes["switch_w"] + SWITCH_GAP
    mirror_x = snap(technology, (full - width_mirror) / 2)
    mirror = draw_mirror(drawing, routes, sizes, mirror_x, ring_y)
    routes.land("GND", mirror["ring_bottom"], mirror["box"][0], mirror["box"][2])
    drawing.mirror_box = mirror["box"]
    # trunks
    assign_trunks(drawing, routes, outputs, mirror, full)
    routes.finish()
    # ports
    supply = sorted((lower.y(well_low), lower.y(well_high)))
    label_ports(drawing, routes, outputs, mirror, driver_x, supply)
    return drawing


def assign_trunks(drawing, routes, outputs, mirror, full):
    technology = drawing.technology
    pitch = technology.MET3_PITCH
    slots = [0.6 + index * pitch for index in range(int((full - 1.2) / pitch) + 1)]
    taken = []

    def take(x):
        taken.append(x)
        return x

    def free(x):
        return all(abs(x - other) >= pitch - 1e-9 for other in taken)

    for side, branch, view, cell in outputs:
        for kind in ("GD", "GS"):
            column_x = cell["columns"][kind]
            candidates = sorted((slot for slot in slots if free(slot)), key=lambda slot: abs(slot - column_x))
            trunk_x = take(candidates[0])
            net = f"{kind}{side}{branch}"
            routes.trunks[net] = trunk_x
            y = view.y(cell["levels"][kind])
            routes.drop(column_x, y)
            low, high = sorted((column_x, trunk_x))
            routes.track(net, low - 0.2, high + 0.2, y)
    left, right = mirror["array"]
    inner = [slot for slot in slots if left + 0.5 <= slot <= right - 0.5]
    for net in ["Y", "INJ", "GND"] + [f"D{side}{branch}" for side in "IB" for branch in range(BRANCHES)]:
        candidates = [slot for slot in inner if free(slot)]
        routes.trunks[net] = take(candidates[len(candidates) // 2])
    candidates = [slot for slot in slots if free(slot)]
    routes.trunks["VDD"] = take(candidates[len(candidates) // 2])


def label_ports(drawing, routes, outputs, mirror, driver_x, supply):
    technology = drawing.technology
    low, high = supply
    primitives.pin(drawing, "met1", driver_x, low, driver_x + 1.0, high, "VDD")
    x0, y0, x1, y1 = mirror["box"]
    primitives.pin(drawing, "met1", x0, y1 - technology.TAP_STRIP, x0 + 1.0, y1, "GND")
    for net in ("INJ", "BIAS"):
        tracks = [track for track in routes.tracks if track[0] == net]
        name, track_x0, track_x1, y = tracks[0]
        primitives.pin(drawing, "met2", track_x0, y - technology.MET2_TRACK / 2, track_x0 + 1.0,
                       y + technology.MET2_TRACK / 2, net)
    half = technology.MET1_STRIP / 2
    for side, branch, view, cell in outputs:
        pin_x, level = cell["select_pin"]
        y = view.y(level)
        primitives.pin(drawing, "met1", pin_x - half, y - 0.175, pin_x + half, y + 0.175, f"SEL{side}{branch}")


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
