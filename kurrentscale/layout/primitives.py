# ------------------------------------------------------------------------------
# primitives.py : device and connection primitives on a technology table
# ------------------------------------------------------------------------------
"""Device and connection primitives drawn with klayout.db.

Every value comes from the technology table handed to Drawing. Lengths are
in um and are snapped to the table's grid when a shape is written.
"""

import math
from dataclasses import dataclass, field

import klayout.db


class Drawing:
    """One cell of a layout and the technology table it is drawn with."""

    def __init__(self, technology, cell_name):
        self.technology = technology
        self.layout = klayout.db.Layout()
        self.layout.dbu = technology.DATABASE_UNIT
        self.cell = self.layout.create_cell(cell_name)
        self.layers = {name: self.layout.layer(*numbers) for name, numbers in technology.LAYERS.items()}

    def units(self, value):
        step = round(self.technology.GRID / self.technology.DATABASE_UNIT)
        return int(round(value / self.technology.GRID)) * step

    def rect(self, layer, x0, y0, x1, y1):
        left, right = sorted((self.units(x0), self.units(x1)))
        bottom, top = sorted((self.units(y0), self.units(y1)))
        if right > left and top > bottom:
            self.cell.shapes(self.layers[layer]).insert(klayout.db.Box(left, bottom, right, top))

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def text(self, layer, x, y, value):
        place = klayout.db.Trans(self.units(x), self.units(y))
        self.cell.shapes(self.layers[layer]).insert(klayout.db.Text(value, place))

    def write(self, path):
        self.layout.write(str(path))


# ---- Cut arrays ----------------------------------------------------------------
def cut_positions(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, centred."""
    length = stop - start
    count = int(math.floor((length + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (length - used) / 2 + size / 2
    return [first + index * (size + space) for index in range(count)]


def cut_column(drawing, layer, x, y0, y1, size, space):
    for y in cut_positions(y0, y1, size, space):
        drawing.centred(layer, x, y, size, size)


def cut_row(drawing, layer, y, x0, x1, size, space):
    for x in cut_positions(x0, x1, size, space):
        drawing.centred(layer, x, y, size, size)


# ---- Source and drain column ---------------------------------------------------
def diffusion_column(drawing, x, y0, y1):
    """Contacts, li and metal 1 over one source or drain between y0 and y1."""
    technology = drawing.technology
    licon_bottom = y0 + technology.LICON_DIFF_ENCLOSURE_END
    licon_top = y1 - technology.LICON_DIFF_ENCLOSURE_END
    cut_column(drawing, "licon", x, licon_bottom, licon_top, technology.LICON, technology.LICON_SPACE)
    li_bottom = licon_bottom - technology.LI_LICON_ENCLOSURE_END
    li_top = licon_top + technology.LI_LICON_ENCLOSURE_END
    drawing.rect("li", x - technology.LI_WIDTH / 2, li_bottom, x + technology.LI_WIDTH / 2, li_top)
    end = technology.MET1_MCON_ENCLOSURE_END
    cut_column(drawing, "mcon", x, li_bottom + end, li_top - end, technology.MCON, technology.MCON_SPACE)
    drawing.rect("met1", x - technology.MET1_STRIP / 2, li_bottom, x + technology.MET1_STRIP / 2, li_top)
    return li_bottom, li_top


# ---- Transistor strip ----------------------------------------------------------
@dataclass
class Strip:
    """Geometry of a drawn transistor strip."""
    x0: float
    y0: float
    x1: float
    y1: float
    gates: list = field(default_factory=list)      # (left, right) of each gate
    columns: list = field(default_factory=list)    # x centre of each source or drain


def strip_pitch(technology, lengths):
    """Length of a strip with the given gate lengths."""
    return 2 * technology.SOURCE_DRAIN_END + sum(lengths) + (len(lengths) - 1) * technology.SOURCE_DRAIN_INNER


def mos_strip(drawing, kind, x, y, width, lengths, contacted=None, implant=True):
    """A strip of gates sharing sources and drains, from (x, y) rightwards.

    kind is "n" or "p". Gates get the poly end cap only; callers extend them.
    contacted lists, per source or drain, whether it gets a contact column.
    """
    technology = drawing.technology
    x1 = x + strip_pitch(technology, lengths)
    y1 = y + width
    drawing.rect("diff", x, y, x1, y1)
    strip = Strip(x, y, x1, y1)
    position = x + technology.SOURCE_DRAIN_END
    strip.columns.append(x + technology.SOURCE_DRAIN_END - technology.LICON_GATE_SPACE - technology.LICON / 2)
    for index, length in enumerate(lengths):
        strip.gates.append((position, position + length))
        drawing.rect("poly", position, y - technology.POLY_ENDCAP, position + length, y1 + technology.POLY_ENDCAP)
        position += length
        if index < len(lengths) - 1:
            strip.columns.append(position + technology.SOURCE_DRAIN_INNER / 2)
            position += technology.SOURCE_DRAIN_INNER
    strip.columns.append(position + technology.LICON_GATE_SPACE + technology.LICON / 2)
    if contacted is None:
        contacted = [True] * len(strip.columns)
    for column, wanted in zip(strip.columns, contacted):
        if wanted:
            diffusion_column(drawing, column, y, y1)
    if implant:
        grow = technology.IMPLANT_ENCLOSURE
        drawing.rect("nsdm" if kind == "n" else "psdm", x - grow, y - grow, x1 + grow, y1 + grow)
    return strip


# ---- Poly contact and via stack ------------------------------------------------
def poly_contact(drawing, x, y):
    """Poly pad, contact, nitride cut and li pad centred on (x, y)."""
    technology = drawing.technology
    drawing.centred("licon", x, y, technology.LICON, technology.LICON)
    drawing.centred("poly", x, y, technology.LICON + 2 * technology.LICON_POLY_ENCLOSURE, technology.POLY_BAR)
    npc = technology.LICON + 2 * technology.NPC_LICON_ENCLOSURE
    drawing.centred("npc", x, y, npc, npc)
    drawing.centred("li", x, y, technology.LI_WIDTH, technology.POLY_CONTACT_LI)


ORDER = ("li", "met1", "met2", "met3")


def via_stack(drawing, x, y, bottom, top):
    """Cuts and landing pads from layer bottom up to layer top at (x, y)."""
    technology = drawing.technology
    # each pad meets the enclosures of the cuts above and below it
    pads = {
        "li": (technology.LI_WIDTH, technology.MCON + 2 * technology.MET1_MCON_ENCLOSURE_END + 0.06),
        "met1": (technology.MET1_STRIP, technology.VIA + 2 * technology.MET1_VIA_ENCLOSURE_END + 0.03),
        "met2": (technology.MET2_TRACK, technology.VIA2 + 2 * technology.MET2_VIA2_ENCLOSURE_END),
        "met3": (technology.MET3_TRUNK, 0.72),
    }
    cuts = {"li": ("mcon", technology.MCON), "met1": ("via", technology.VIA), "met2": ("via2", technology.VIA2)}
    first, last = ORDER.index(bottom), ORDER.index(top)
    for level in range(first, last + 1):
        name = ORDER[level]
        width, height = pads[name]
        drawing.centred(name, x, y, width, height)
        if level < last:
            cut, size = cuts[name]
            drawing.centred(cut, x, y, size, size)


# ---- Taps and guard ring -------------------------------------------------------
def tap_strip(drawing, kind, x0, y0, x1, y1, metal=True):
    """A p+ (kind "p") or n+ (kind "n") tap with contacts, li and metal 1."""
    technology = drawing.technology
    drawing.rect("tap", x0, y0, x1, y1)
    grow = technology.IMPLANT_ENCLOSURE
    drawing.rect("psdm" if kind == "p" else "nsdm", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    end = technology.LICON_TAP_ENCLOSURE_END
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        cut_row(drawing, "licon", (y0 + y1) / 2, x0 + end, x1 - end, technology.LICON, technology.LICON_SPACE)
    else:
        cut_column(drawing, "licon", (x0 + x1) / 2, y0 + end, y1 - end, technology.LICON, technology.LICON_SPACE)
    drawing.rect("li", x0, y0, x1, y1)
    if metal:
        inset = technology.MET1_MCON_ENCLOSURE_END
        if horizontal:
            cut_row(drawing, "mcon", (y0 + y1) / 2, x0 + inset, x1 - inset, technology.MCON, technology.MCON_SPACE)
        else:
            cut_column(drawing, "mcon", (x0 + x1) / 2, y0 + inset, y1 - inset, technology.MCON,
                       technology.MCON_SPACE)
        drawing.rect("met1", x0, y0, x1, y1)


def guard_ring(drawing, x0, y0, x1, y1, width=None):
    """A closed p+ substrate ring with li and metal 1; (x0, y0, x1, y1) is its outside."""
    technology = drawing.technology
    width = width or technology.TAP_STRIP
    # side strips stop one contact space short of the corner contacts
    gap = technology.MCON_SPACE + 0.02
    tap_strip(drawing, "p", x0, y0, x1, y0 + width)
    tap_strip(drawing, "p", x0, y1 - width, x1, y1)
    for left in (x0, x1 - width):
        tap_strip(drawing, "p", left, y0 + width + gap, left + width, y1 - width - gap)
        for layer in ("tap", "li", "met1"):
            drawing.rect(layer, left, y0, left + width, y1)
    grow = technology.IMPLANT_ENCLOSURE
    drawing.rect("psdm", x0 - grow, y0 - grow, x0 + width + grow, y1 + grow)
    drawing.rect("psdm", x1 - width - grow, y0 - grow, x1 + grow, y1 + grow)


# ---- Labels --------------------------------------------------------------------
def pin(drawing, metal, x0, y0, x1, y1, name):
    """A port on metal: pin shape over the drawn metal and a text label."""
    technology = drawing.technology
    drawing.rect(technology.PIN_LAYER[metal], x0, y0, x1, y1)
    drawing.text(technology.LABEL_LAYER[metal], (x0 + x1) / 2, (y0 + y1) / 2, name)
