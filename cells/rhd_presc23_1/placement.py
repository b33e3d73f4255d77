# Core coordinates in um: x from the right edge of the left padding, y from the VSS rail centre.
# Columns stand 0.40 apart, NMOS and PMOS rows lined up column for column, as in rhd_div2_1. Each
# column carries vertical Metal1, one wire where both rows share a net, else one wire a row. Joins
# between columns run on horizontal Metal2 tracks, none above y = 3.73, with a Via1 on each member,
# so that every pin takes a Via1 at y = 4.20 over the top of the cell Metal2.

from layout.columns import place, stretch_for_area
from tech import template as T
from tech.sg13g2_rhd import RULES as R

KIND = "drawn"
SITES = 32

# STRIPS, as (kind, NMOS net, PMOS net); None where a row has no device. Stack nodes N1, P2, P3, M1,
# R1, M2, R2, K1 and K2 are contacted diffusions joined to nothing, so that both rows keep the
# column pitch.
# Second flip-flop: its second and third stages (XN8 to XN11, XP9), its keeper (XP14 and XP15, narrow
# from the left edge to the step at S2) and its first stage's pull-up (XP6 and XP7 in series).
# The first column's VDD contact lies against the edge strap and reaches the rail through it.
FIRST = [
    ("d", None, "VDD"), ("g", None, "CLK"), ("d", "S2", "K2"), ("g", "CLK", "N2"), ("d", "R2", "S2"),
    ("g", "B2", "B2"), ("d", "VSS", "VDD"), ("g", "CLK", "S1"), ("d", "M2", "P3"), ("g", "A2", "CLK"),
    ("d", "B2", "A2"),
]
# Inverters N2 = not S2 (XN12, XP10) and Q = not S1 (XN13, XP11) on the VDD and VSS column that
# takes the inner strap.
SECOND = [("d", "N2", "N2"), ("g", "S2", "S2"), ("d", "VSS", "VDD"), ("g", "S1", "S1"), ("d", "Q", "Q")]
# First stage of the first flip-flop (XN0 to XN2, XP0 to XP3) and the second flip-flop's first
# stage pull-down (XN7).
THIRD = [
    ("d", "VSS", "P1"), ("g", "MC", "MC"), ("d", "N1", "VDD"), ("g", "N2", "N2"), ("d", "A1", "P1"),
    ("g", "S1", "S1"), ("d", "VSS", "P2"), ("g", "S1", "CLK"), ("d", "A2", "A1"),
]
# Second and third stages of the first flip-flop (XN3 to XN6, XP4, XP5), its keeper (XP13 and XP12,
# narrow between the steps at S1 and VDD) and the second flip-flop's precharge (XP8).
FOURTH = [
    ("d", "S1", "B1"), ("g", "CLK", "CLK"), ("d", "R1", "VDD"), ("g", "B1", "B1"), ("d", "VSS", "S1"),
    ("g", "CLK", "Q"), ("d", "M1", "K1"), ("g", "A1", "CLK"), ("d", "B1", "VDD"), ("g", None, "CLK"),
    ("d", None, "B2"),
]
STRIPS = [FIRST, SECOND, THIRD, FOURTH]
WIDTHS = [(0.88, 1.24), (0.52, 1.24), (0.52, 1.24), (0.88, 1.24)]
NARROW = {(0, 1, "p"): 0.30, (0, 3, "p"): 0.30, (3, 5, "p"): 0.30, (3, 7, "p"): 0.30}
START = -0.06                     # Activ 0.18 from the side edge, for pSD.c and pSD.d against the tap's implant
UNJOINED = ("VSS", "VDD", "N1", "P2", "P3", "M1", "R1", "M2", "R2", "K1", "K2")

STACKS, X = place(STRIPS, start=START, n_width=None, p_width=None, widths=WIDTHS, narrow=NARROW)

# The edge column's Metal1 stops at its contact, so that, joined to the strap, it is 0.32 wide over
# 0.26 only, under the 1.0 run of M1.e beside a neighbour's strap. The stack's other VDD column gets
# its own wire to the rail below.
for stack in STACKS:
    if stack["row"] == "p" and stack["items"][0] == "VDD" and stack["x"] == START:
        stack["rail"] = False

# HEIGHTS
HALF = R["Cnt.a"] / 2
VIA_REACH = R["V1.a"] / 2 + R["V1.c1"]
N_PAD = (T.NMOS_PAD[0] + R["Cnt.d"] - R["M1.c1"], T.NMOS_PAD[1] - R["Cnt.d"] + R["M1.c1"])
P_PAD = (T.PMOS_PAD[0] + R["Cnt.d"] - R["M1.c1"], T.PMOS_PAD[1] - R["Cnt.d"] + R["M1.c1"])
N_CONTACTS = {0.52: (0.61, 0.87), 0.88: (0.62, 1.22)}    # Metal1 over the contacts of an NMOS finger
P_CONTACTS = (3.47, 4.41)                                # and of a 1.24 um PMOS finger
PIN_TOP = 4.60                                           # room for a Via1 at 4.20 to 4.45, M1.b short of the VDD rail
N1_TOP = 1.18                                            # N1 over one contact is under M1.d without it

# METAL2 TRACKS: net, centre y and members (strip, column). An N wire and a P wire in one column keep
# their vias 0.47 apart (two pads and M1.b), tracks over one another stand 0.41 apart, and no track
# takes vias on neighbouring columns (V1.b). S1 runs on two tracks joined in column (1, 3), above CLK
# in the first strip and below it in the third and fourth. A2 reaches column (0, 10) through the jog
# below. S1 floats low in the low phase while A2 rises, so the quiet N2 track lies between them.
TRACKS = [
    ("B2", 0.55, [(0, 5), (0, 10), (3, 10)]),
    ("A2", 0.96, [(0, 9), (2, 8)]),
    ("N2", 1.37, [(1, 0), (2, 3)]),
    ("S2", 1.78, [(0, 2), (0, 4), (1, 1)]),
    ("S1", 1.78, [(1, 3), (2, 5), (2, 7), (3, 0), (3, 4)]),
    ("A1", 2.19, [(2, 4), (2, 8), (3, 7)]),
    ("CLK", 2.60, [(0, 1), (0, 3), (0, 7), (0, 9), (2, 7), (3, 1), (3, 5), (3, 9)]),
    ("P1", 3.01, [(2, 0), (2, 4)]),
    ("B1", 3.01, [(3, 0), (3, 3), (3, 8)]),
    ("S1", 3.07, [(0, 7), (1, 3)]),
    ("Q", 3.48, [(1, 4), (3, 5)]),
    ("N2", 3.48, [(0, 3), (1, 0)]),
    ("CLK", 3.48, [(3, 7), (3, 9)]),
]
PINS_AT = {"CLK": (0, 1), "MC": (2, 1), "Q": (3, 5)}

# METAL1 SEGMENTS: [low, high] of each column's wire, keyed by (strip, column, row), row "np" where both
# rows share the net or one row is empty; supply columns and the stack nodes keep the Metal1 that
# layout.draw gives them
SEGMENTS = {}
for (strip, index), x in X.items():
    kind, n_net, p_net = STRIPS[strip][index]
    n_base = N_CONTACTS[WIDTHS[strip][0]] if kind == "d" else N_PAD
    p_base = P_CONTACTS if kind == "d" else P_PAD
    if n_net == p_net or n_net is None or p_net is None:
        net = n_net or p_net
        if net not in UNJOINED:
            low = n_base[0] if n_net is not None else p_base[0]
            high = p_base[1] if p_net is not None else n_base[1]
            SEGMENTS[(strip, index, "np")] = [net, low, high]
        continue
    for row, net, base in (("n", n_net, n_base), ("p", p_net, p_base)):
        if net not in UNJOINED:
            SEGMENTS[(strip, index, row)] = [net, base[0], base[1]]

# K1 and K2 sit on one contact of the narrow row, so their Metal1 is stretched for M1.d below
for member, net in (((0, 2), "K2"), ((3, 6), "K1")):
    SEGMENTS[(*member, "p")] = [net, T.PMOS_ZONE[0] + R["Cnt.c"] - R["M1.c1"],
                                T.PMOS_ZONE[0] + R["Cnt.c"] + R["Cnt.a"] + R["M1.c1"]]


def _segment(member, net):
    for row in ("np", "n", "p"):
        segment = SEGMENTS.get((*member, row))
        if segment is not None and segment[0] == net:
            return segment
    raise ValueError(f"column {member} has no {net} wire")


WIRES, WIRES2, VIAS = [], [], []

# TRACKS, each member's wire stretched over its via
for net, y, members in TRACKS:
    xs = [X[member] for member in members]
    WIRES2.append((net, min(xs) - VIA_REACH, y - R["Mn.a"] / 2, max(xs) + VIA_REACH, y + R["Mn.a"] / 2))
    for member, x in zip(members, xs):
        VIAS.append((net, x, y))
        segment = _segment(member, net)
        segment[1] = min(segment[1], y - VIA_REACH)
        segment[2] = max(segment[2], y + VIA_REACH)

# A2 JOG: the drain of XP7 comes down its column to the height of the gate pad of XN8 beside it,
# where a Metal1 jog joins them, since vias on the two neighbouring columns would break V1.b.
_segment((0, 10), "A2")[1] = N_PAD[0]
WIRES.append(("A2", round(X[(0, 9)] - HALF, 4), N_PAD[0], round(X[(0, 10)] + HALF, 4), N_PAD[1]))

# M1.d, a stub too short for its area stretched away from its track
stretch_for_area(SEGMENTS)

# PIN REACH
for net, member in PINS_AT.items():
    _segment(member, net)[2] = PIN_TOP

for (strip, index, row), (net, low, high) in SEGMENTS.items():
    x = X[(strip, index)]
    WIRES.append((net, round(x - HALF, 4), round(low, 4), round(x + HALF, 4), round(high, 4)))

# STACK NODE STUB
x = X[(2, 2)]
WIRES.append(("N1", round(x - HALF, 4), N_CONTACTS[0.52][0], round(x + HALF, 4), N1_TOP))

# VDD of the first strip's middle column, to the rail
x = X[(0, 6)]
WIRES.append(("VDD", round(x - HALF, 4), P_CONTACTS[0], round(x + HALF, 4), T.VDD_Y))

# INNER STRAPS: one on the VSS and VDD column of the second strip, since the cell is wider than 11.04 um (RH.GR.d)
INNER_STRAPS = (X[(1, 2)],)

PINS = {net: (X[member], 4.3) for net, member in PINS_AT.items()}
