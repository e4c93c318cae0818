# ------------------------------------------------------------------------------
# tech_sky130.py : SKY130 layers and drawing rules for the layout primitives
# ------------------------------------------------------------------------------
"""SKY130 technology table read by the layout primitives.

GDS layer numbers come from the kit's KLayout layer map and layer
properties. Rule values come from the kit's KLayout DRC deck and from the DRC
section of the kit's Magic technology file, and each value names its rule.
Lengths are in um.
"""

NAME = "sky130"
DATABASE_UNIT = 0.001
GRID = 0.005

# ---- GDS layers (layer, datatype) --------------------------------------------
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "npc": (95, 20),
    # texts on the kit's analog area identifier; Magic skips texts on layers it
    # does not read, and the KLayout deck reads no texts
    "mirror_marker": (81, 79),
}

# metal label layers, in order of preference for port labels
LABEL_LAYER = {"li": "li_label", "met1": "met1_label", "met2": "met2_label", "met3": "met3_label"}
PIN_LAYER = {"met1": "met1_pin", "met2": "met2_pin", "met3": "met3_pin"}

# ---- Diffusion and tap ---------------------------------------------------------
DIFF_WIDTH = 0.15                  # difftap.1
DIFF_SPACE = 0.27                  # difftap.3
TRANSISTOR_WIDTH = 0.42            # difftap.2
TAP_AREA = 0.0701                  # nsd.10b, psd.10b
DIFF_NWELL_SPACE = 0.34            # difftap.9, ndiff to nwell
NWELL_PDIFF_ENCLOSURE = 0.18       # difftap.8
NWELL_NTAP_ENCLOSURE = 0.18        # difftap.10
PTAP_NWELL_SPACE = 0.13            # difftap.11
LATCHUP_DISTANCE = 15.0            # LU.2, LU.3, diffusion to opposite tap

# ---- Wells and implants --------------------------------------------------------
NWELL_WIDTH = 0.84                 # nwell.1
NWELL_SPACE = 1.27                 # nwell.2a
IMPLANT_WIDTH = 0.38               # nsdm.2, psdm.2
IMPLANT_SPACE = 0.38               # nsdm.1, psdm.1
IMPLANT_ENCLOSURE = 0.125          # nsd.5a, psd.5a
LVTN_WIDTH = 0.38                  # lvtn.1a
LVTN_SPACE = 0.38                  # lvtn.2
LVTN_ENCLOSURE = 0.18              # lvtn.4b, gate enclosure
LVTN_FET_SPACE = 0.415             # lvtn.3b, to a standard transistor

# ---- Poly ----------------------------------------------------------------------
POLY_WIDTH = 0.15                  # poly.1a
POLY_SPACE = 0.21                  # poly.2
POLY_DIFF_SPACE = 0.075            # poly.4
POLY_TAP_SPACE = 0.055             # poly.5
POLY_ENDCAP = 0.13                 # poly.8
DIFF_EXTENSION = 0.25              # poly.7

# ---- Local interconnect contact ------------------------------------------------
LICON = 0.17                       # licon.1
LICON_SPACE = 0.17                 # licon.2
LICON_DIFF_ENCLOSURE = 0.04        # licon.5a
LICON_DIFF_ENCLOSURE_END = 0.06    # licon.5c
LICON_TAP_ENCLOSURE_END = 0.12     # licon.7
LICON_GATE_SPACE = 0.055           # licon.11
LICON_POLY_ENCLOSURE = 0.05        # licon.8
LICON_POLY_ENCLOSURE_END = 0.08    # licon.8a
POLY_LICON_DIFF_SPACE = 0.19       # licon.14
POLY_LICON_PDIFF_SPACE = 0.235     # licon.9 with psdm.5a in Magic's rules
NPC_LICON_ENCLOSURE = 0.1          # npc drawn around poly contacts
NPC_WIDTH = 0.27                   # npc.1
NPC_SPACE = 0.27                   # npc.2

# ---- Local interconnect --------------------------------------------------------
LI_WIDTH = 0.17                    # li.1
LI_SPACE = 0.17                    # li.3
LI_LICON_ENCLOSURE_END = 0.08      # li.5
LI_AREA = 0.0561                   # li.6

# ---- Metal contact and metal 1 -------------------------------------------------
MCON = 0.17                        # ct.1
MCON_SPACE = 0.19                  # ct.2
MET1_MCON_ENCLOSURE = 0.03         # m1.4
MET1_MCON_ENCLOSURE_END = 0.06     # m1.5
MET1_WIDTH = 0.14                  # m1.1
MET1_SPACE = 0.14                  # m1.2
MET1_WIDE_SPACE = 0.28             # m1.3ab, beside metal wider than 3 um
MET1_AREA = 0.083                  # m1.6

# ---- Via 1 and metal 2 ---------------------------------------------------------
VIA = 0.15                         # via.1a
VIA_SPACE = 0.17                   # via.2
MET1_VIA_ENCLOSURE = 0.055         # via.4a
MET1_VIA_ENCLOSURE_END = 0.085     # via.5a
MET2_VIA_ENCLOSURE = 0.055         # m2.4
MET2_VIA_ENCLOSURE_END = 0.085     # m2.5
MET2_WIDTH = 0.14                  # m2.1
MET2_SPACE = 0.14                  # m2.2
MET2_AREA = 0.0676                 # m2.6

# ---- Via 2 and metal 3 ---------------------------------------------------------
VIA2 = 0.2                         # via2.1a
VIA2_SPACE = 0.2                   # via2.2
MET2_VIA2_ENCLOSURE = 0.04         # via2.4
MET2_VIA2_ENCLOSURE_END = 0.085    # via2.5
MET3_VIA2_ENCLOSURE = 0.065        # m3.4
MET3_WIDTH = 0.3                   # m3.1
MET3_SPACE = 0.3                   # m3.2
MET3_AREA = 0.24                   # m3.6

# ---- Derived pitches used by the primitives ------------------------------------
# source or drain between two gates, one contact column wide
SOURCE_DRAIN_INNER = LICON + 2 * LICON_GATE_SPACE
# source or drain at a diffusion end
SOURCE_DRAIN_END = LICON_GATE_SPACE + LICON + LICON_DIFF_ENCLOSURE_END + 0.005
# metal 1 strip that lands a via 1
MET1_STRIP = VIA + 2 * MET1_VIA_ENCLOSURE
# metal 2 track that lands a via 2
MET2_TRACK = 0.3
MET2_PITCH = MET2_TRACK + MET2_SPACE
# metal 3 trunk
MET3_TRUNK = 0.34
MET3_PITCH = MET3_TRUNK + MET3_SPACE + 0.02
# poly contact bar: contact plus end enclosure on both sides
POLY_BAR = LICON + 2 * LICON_POLY_ENCLOSURE_END
# li pad of a poly contact; the 0.02 um keeps it above the li area rule
POLY_CONTACT_LI = LICON + 2 * LI_LICON_ENCLOSURE_END + 0.02
# tap strip width that encloses its contacts by the tap end rule on both sides
TAP_STRIP = LICON + 2 * LICON_TAP_ENCLOSURE_END
