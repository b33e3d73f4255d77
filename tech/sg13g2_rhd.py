"""LibreCell lclayout technology file for the rhd cells on IHP SG13G2."""

# KIT RULES, from "SG13G2 Layout Rules", sections 5 and 8, in um and um2
RULES = {
    "NW.a": 0.62,    # NWell width
    "NW.b": 0.62,    # NWell space
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.d": 0.31,    # NWell space to external N+Activ
    "NW.e": 0.24,    # NWell enclosure of an NWell tie
    "NW.f": 0.24,    # NWell space to a substrate tie
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Act.c": 0.23,   # Activ drain/source extension
    "Act.d": 0.122,  # Activ area
    "Gat.a": 0.13,   # GatPoly width
    "Gat.b": 0.18,   # GatPoly space
    "Gat.c": 0.18,   # GatPoly extension over Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Gat.e": 0.09,   # GatPoly area
    "pSD.a": 0.31,   # pSD width
    "pSD.b": 0.31,   # pSD space
    "pSD.c": 0.18,   # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # pSD space to unrelated N+Activ in PWell
    "pSD.d1": 0.03,  # pSD space to N+Activ in NWell
    "pSD.i": 0.30,   # pSD enclosure of a PFET gate
    "pSD.j": 0.30,   # pSD space to an NFET gate
    "Cnt.a": 0.16,   # Cont width
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,   # Cont on Activ space to GatPoly
    "Cnt.g1": 0.09,  # pSD space to Cont on nSD-Activ
    "Cnt.g2": 0.09,  # pSD overlap of Cont on pSD-Activ
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.c": 0.00,    # Metal1 enclosure of Cont
    "M1.c1": 0.05,   # Metal1 endcap enclosure of Cont
    "M1.d": 0.09,    # Metal1 area
    "M1.e": 0.22,    # Metal1 space where one line is wider than 0.3
    "V1.a": 0.19,    # Via1 width
    "V1.b": 0.22,    # Via1 space
    "V1.c": 0.01,    # Metal1 enclosure of Via1
    "V1.c1": 0.05,   # Metal1 endcap enclosure of Via1
    "Mn.a": 0.20,    # Metal2 width
    "Mn.b": 0.21,    # Metal2 space
    "Mn.c": 0.005,   # Metal2 enclosure of Via1
    "Mn.c1": 0.05,   # Metal2 endcap enclosure of Via1
    "Mn.d": 0.144,   # Metal2 area
    "LU.d": 6.00,    # NWell tie Activ extension beyond Cont
    "LU.d1": 6.00,   # substrate tie Activ extension beyond Cont
}

# KIT LAYERS, (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "NWell": (31, 0),
    "prBoundary": (189, 0),
}

from lclayout.layout import layers as lc
from lclayout.writer.gds_writer import GdsWriter
from lclayout.writer.lef_writer import LefWriter

from tech import template


def nm(rule):
    return round(RULES[rule] * 1000)


def nm2(rule):
    return round(RULES[rule] * 1000 * 1000)


def um_to_nm(value):
    return round(value * 1000)


# UNITS AND ROW GEOMETRY
db_unit = 1e-9

unit_cell_width = um_to_nm(template.SITE_WIDTH)
unit_cell_height = um_to_nm(template.CELL_HEIGHT)
power_rail_width = um_to_nm(template.RAIL_WIDTH)

# lclayout puts the NMOS row on the bottom and the PMOS row on the top edge
# at this distance from the rail centre, so it must equal both zone margins.
transistor_offset_y = um_to_nm(template.NMOS_ZONE[0])
assert transistor_offset_y == unit_cell_height - um_to_nm(template.PMOS_ZONE[1])

# TRANSISTORS
gate_length = nm("Gat.a")
gate_length_nmos = gate_length
gate_length_pmos = gate_length
gate_extension = nm("Gat.c")
minimum_gate_width_nfet = nm("Act.a")
minimum_gate_width_pfet = nm("Act.a")
transistor_channel_width_sizing = 1

# LAYER ROLES
pin_layer = lc.l_metal1
power_layer = [lc.l_metal1]
via_layers = lc.via_layers
connectable_layers = {lc.l_nwell, lc.l_poly, lc.l_metal1}

# Diffusion is a routing layer only so that lclayout sees the source and
# drain terminals. It gets no direction, because with vertical edges the
# router reached a shared source or drain by drawing Activ into the guard
# band. The tap layers nplus and pplus stay off this list on purpose:
# lclayout then finds no contact for its own well taps and drops them, and
# the template pass draws the rail ties and guard band stripes instead.
routing_layers = {
    lc.l_ndiffusion: "",
    lc.l_pdiffusion: "",
    lc.l_poly: "vh",
    lc.l_metal1: "vh",
    lc.l_metal2: "h",
}

# ROUTING GRID
routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = unit_cell_height // 12
grid_offset_x = routing_grid_pitch_x
grid_offset_y = 0

# lclayout keeps a track only by node spacing, not by spacing to the rail
# shape, so tracks too close to the wide rails are left out here.
rail_clearance = power_rail_width // 2 + nm("M1.e") + nm("M1.a") // 2
tracks = [
    y for y in range(0, unit_cell_height + 1, routing_grid_pitch_y)
    if y in (0, unit_cell_height) or min(y, unit_cell_height - y) >= rail_clearance
]

# Gate contacts get rows at the centres of the template pad zones. Tracks
# nearer than one poly pad to these rows are dropped, or lclayout puts the
# pads half into the guard band.
pad_rows = [um_to_nm(sum(template.NMOS_PAD) / 2), um_to_nm(sum(template.PMOS_PAD) / 2)]
poly_pad = nm("Cnt.a") + 2 * nm("Cnt.d")
grid_ys = sorted(
    [y for y in tracks if all(abs(y - row) >= poly_pad for row in pad_rows)] + pad_rows
)

# ROUTING COSTS
# Poly costs far more than Metal1 so that the NMOS and PMOS gates join
# through Metal1. At a cost of 4 lclayout ran one GatPoly across the guard
# band, where it would cross the tie stripes of the template.
weights_horizontal = {
    lc.l_poly: 100,
    lc.l_metal1: 1,
    lc.l_metal2: 2,
}
weights_vertical = dict(weights_horizontal)
via_weights = {
    (lc.l_metal1, lc.l_ndiffusion): 500,
    (lc.l_metal1, lc.l_pdiffusion): 500,
    (lc.l_metal1, lc.l_poly): 500,
    (lc.l_metal1, lc.l_metal2): 800,
    (lc.l_metal1, lc.l_nplus): 500,
    (lc.l_metal1, lc.l_pplus): 500,
}
multi_via = {
    (lc.l_metal1, lc.l_ndiffusion): 1,
    (lc.l_metal1, lc.l_pdiffusion): 1,
    (lc.l_metal1, lc.l_poly): 1,
    (lc.l_metal1, lc.l_metal2): 1,
}
orientation_change_penalty = 100

# WIDTHS
wire_width = {
    lc.l_poly: nm("Gat.a"),
    lc.l_metal1: nm("M1.a"),
    lc.l_metal2: nm("Mn.a"),
}
wire_width_horizontal = dict(wire_width)
minimum_width = {
    lc.l_nwell: nm("NW.a"),
    lc.l_ndiffusion: nm("Act.a"),
    lc.l_pdiffusion: nm("Act.a"),
    lc.l_poly: nm("Gat.a"),
    lc.l_metal1: nm("M1.a"),
    lc.l_metal2: nm("Mn.a"),
}
minimum_pin_width = nm("M1.a")

# CUTS
via_size = {
    lc.l_ndiff_contact: nm("Cnt.a"),
    lc.l_pdiff_contact: nm("Cnt.a"),
    lc.l_poly_contact: nm("Cnt.a"),
    lc.l_via1: nm("V1.a"),
}

# ENCLOSURES
# lclayout draws a square landing around every cut, so the endcap values
# M1.c1, V1.c1 and Mn.c1 apply on all four sides.
minimum_enclosure = {
    (lc.l_ndiffusion, lc.l_ndiff_contact): nm("Cnt.c"),
    (lc.l_pdiffusion, lc.l_pdiff_contact): nm("Cnt.c"),
    (lc.l_nplus, lc.l_ndiff_contact): nm("Cnt.c"),
    (lc.l_pplus, lc.l_pdiff_contact): nm("Cnt.c"),
    (lc.l_poly, lc.l_poly_contact): nm("Cnt.d"),
    (lc.l_metal1, lc.l_ndiff_contact): nm("M1.c1"),
    (lc.l_metal1, lc.l_pdiff_contact): nm("M1.c1"),
    (lc.l_metal1, lc.l_poly_contact): nm("M1.c1"),
    (lc.l_metal1, lc.l_via1): nm("V1.c1"),
    (lc.l_metal2, lc.l_via1): nm("Mn.c1"),
    (lc.l_nwell, lc.l_pdiffusion): nm("NW.c"),
    (lc.l_nwell, lc.l_nplus): nm("NW.e"),
}

# SPACINGS
contact_layers = (lc.l_ndiff_contact, lc.l_pdiff_contact, lc.l_poly_contact)
min_spacing = {
    (lc.l_nwell, lc.l_nwell): nm("NW.b"),
    (lc.l_nwell, lc.l_ndiffusion): nm("NW.d"),
    (lc.l_nwell, lc.l_pplus): nm("NW.f"),
    (lc.l_ndiffusion, lc.l_ndiffusion): nm("Act.b"),
    (lc.l_pdiffusion, lc.l_pdiffusion): nm("Act.b"),
    (lc.l_ndiffusion, lc.l_pdiffusion): nm("NW.c") + nm("NW.d"),
    (lc.l_poly, lc.l_poly): nm("Gat.b"),
    (lc.l_poly, lc.l_ndiffusion): nm("Gat.d"),
    (lc.l_poly, lc.l_pdiffusion): nm("Gat.d"),
    (lc.l_poly, lc.l_ndiff_contact): nm("Cnt.f"),
    (lc.l_poly, lc.l_pdiff_contact): nm("Cnt.f"),
    (lc.l_poly_contact, lc.l_ndiffusion): nm("Cnt.e"),
    (lc.l_poly_contact, lc.l_pdiffusion): nm("Cnt.e"),
    # Wider than 0.3 um, the rails need M1.e and M1.b is not enough
    (lc.l_metal1, lc.l_metal1): max(nm("M1.b"), nm("M1.e")),
    (lc.l_via1, lc.l_via1): nm("V1.b"),
    (lc.l_metal2, lc.l_metal2): nm("Mn.b"),
}
for first in contact_layers:
    for second in contact_layers:
        if first <= second:
            min_spacing[(first, second)] = nm("Cnt.b")

# The kit draws no PWell, it is everything outside NWell
min_spacing[(lc.l_nwell, lc.l_pwell)] = 0

# GatPoly and Metal1 are listed as connectable only so that their notches
# get filled. lclayout 0.0.18 fills the other layers per shape with
# Region += PolygonWithProperties, which klayout 0.30 rejects as ambiguous.
# On a connectable layer a space under the notch value between two shapes
# is bridged too, but min_spacing keeps different nets farther apart, and
# lclayout's own LVS runs after the fill.
# Each fill box stays a shape of its own, so lclayout's area fix takes it
# for a small polygon, finds no solution and logs "Minimum area fixing
# failed". The box is part of the gate once merged, and Gat.e holds.
minimum_notch = {
    lc.l_nwell: nm("NW.b"),
    lc.l_poly: nm("Gat.b"),
    lc.l_metal1: nm("M1.b"),
}

min_area = {
    lc.l_ndiffusion: nm2("Act.d"),
    lc.l_pdiffusion: nm2("Act.d"),
    lc.l_poly: nm2("Gat.e"),
    lc.l_metal1: nm2("M1.d"),
    lc.l_metal2: nm2("Mn.d"),
}

# OUTPUT LAYERS
# pSD follows P+ Activ edge on edge here. The template pass redraws it
# with the pSD.c enclosure.
layermap = lc.layermap
output_map = {
    lc.l_nwell: LAYERS["NWell"],
    lc.l_ndiffusion: LAYERS["Activ"],
    lc.l_pdiffusion: [LAYERS["Activ"], LAYERS["pSD"]],
    lc.l_nplus: LAYERS["Activ"],
    lc.l_pplus: [LAYERS["Activ"], LAYERS["pSD"]],
    lc.l_poly: LAYERS["GatPoly"],
    lc.l_ndiff_contact: LAYERS["Cont"],
    lc.l_pdiff_contact: LAYERS["Cont"],
    lc.l_poly_contact: LAYERS["Cont"],
    lc.l_metal1: LAYERS["Metal1"],
    lc.l_metal1_label: LAYERS["Metal1.text"],
    lc.l_metal1_pin: LAYERS["Metal1.pin"],
    lc.l_via1: LAYERS["Via1"],
    lc.l_metal2: LAYERS["Metal2"],
    lc.l_metal2_pin: LAYERS["Metal2.pin"],
    lc.l_abutment_box: LAYERS["prBoundary"],
}
lef_layer_names = {
    lc.l_metal1: "Metal1",
    lc.l_metal2: "Metal2",
    lc.l_via1: "Via1",
}

output_writers = [
    GdsWriter(db_unit=db_unit, output_map=output_map),
    LefWriter(
        output_map=lef_layer_names,
        obstruction_layers=[],
        site=template.SITE_NAME,
        db_unit=1e-6,
    ),
]
