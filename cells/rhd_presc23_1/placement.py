# Core coordinates in um: x from the right edge of the left padding, y from the VSS rail centre.
# Columns stand 0.40 apart, NMOS and PMOS rows lined up column for column, as in rhd_div2_1. Each
# column carries vertical Metal1, one wire where both rows share a net, else one wire a row. Joins
# between columns run on horizontal Metal2 tracks, none above y = 3.73, with a Via1 on each member,
# so that every pin takes a Via1 at y = 4.20 over the top of the cell Metal2.
from layout.columns import GAP, PITCH
from tech import template as T
from tech.sg13g2_rhd import RULES as R

KIND = "drawn"
SITES = 29

# STRIPS, as (kind, NMOS net, PMOS net); None where a row has no device. A row may stop and start
# again after an empty gate column, which leaves 0.50 um of Activ space. Stack nodes N1, P2, M1, R1,
# M2 and R2 are contacted diffusions joined to nothing, so that both rows keep the column pitch.
# Second stage of the first flip-flop (XN3, XN4, XP4), its third stage (XN5, XN6, XP5) and the
# output inverter's PMOS (XP11).
FIRST = [
    ("d", "S1", "B1"), ("g", "CLK", "CLK"), ("d", "R1", "VDD"), ("g", "B1", "B1"), ("d", "VSS", "S1"),
    ("g", "CLK", None), ("d", "M1", "Q"), ("g", "A1", "S1"), ("d", "B1", "VDD"),
]
# First stage of the first flip-flop (XN0 to XN2, XP0 to XP3) and the output inverter's NMOS (XN13).
SECOND = [
    ("d", "Q", "A1"), ("g", "S1", "CLK"), ("d", "VSS", "P2"), ("g", "S1", "S1"), ("d", "A1", "P1"),
    ("g", "N2", "N2"), ("d", "N1", "VDD"), ("g", "MC", "MC"), ("d", "VSS", "P1"),
]
# Inverter N2 = not S2 (XN12, XP10), first stage of the second flip-flop (XN7; XP6 and XP7 in series,
# XP7 in the fourth strip), and the VSS and VDD column that takes the inner strap.
THIRD = [("d", "N2", "N2"), ("g", "S2", "S2"), ("d", "VSS", "VDD"), ("g", "S1", "S1"), ("d", "A2", "P3")]
# XP7, then the second and third stages of the second flip-flop (XN8 to XN11, XP8, XP9).
FOURTH = [
    ("d", "B2", "P3"), ("g", "A2", "CLK"), ("d", "M2", "A2"), ("g", "CLK", None), ("d", "VSS", "S2"),
    ("g", "B2", "B2"), ("d", "R2", "VDD"), ("g", "CLK", "CLK"), ("d", "S2", "B2"),
]
STRIPS = [FIRST, SECOND, THIRD, FOURTH]
WIDTHS = [(0.88, 1.24), (0.52, 1.24), (0.52, 1.24), (0.88, 1.24)]
START = 0.16
UNJOINED = ("VSS", "VDD", "N1", "P2", "M1", "R1", "M2", "R2")

# COLUMNS AND STACKS, one stack for each run of devices in a row
EDGE = R["Cnt.a"] / 2 + R["Cnt.c"]
X, STACKS = {}, []
left = START
for strip, columns in enumerate(STRIPS):
    for index in range(len(columns)):
        X[(strip, index)] = round(left + EDGE + index * PITCH, 4)
    for row, position in (("n", 1), ("p", 2)):
        runs, run = [], []
        for index, column in enumerate(columns):
            if column[position] is None:
                if run:
                    runs.append(run)
                run = []
            else:
                run.append(index)
        if run:
            runs.append(run)
        for run in runs:
            if columns[run[0]][0] != "d" or columns[run[-1]][0] != "d":
                raise ValueError(f"strip {strip} {row}MOS run {run} must begin and end with a diffusion")
            STACKS.append({"row": row, "x": round(X[(strip, run[0])] - EDGE, 4),
                           "w": WIDTHS[strip][position - 1], "gap": GAP,
                           "items": [columns[index][position] for index in run]})
    left = X[(strip, len(columns) - 1)] + EDGE + R["Act.b"]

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
# takes vias on neighbouring columns (V1.b), so A2 runs on two tracks joined in column (2, 4).
TRACKS = [
    ("N2", 0.55, [(1, 5), (2, 0)]),
    ("A2", 1.135, [(2, 4), (3, 1)]),
    ("Q", 1.545, [(0, 6), (1, 0)]),
    ("S2", 1.545, [(2, 1), (3, 4), (3, 8)]),
    ("A2", 1.955, [(2, 4), (3, 2)]),
    ("A1", 2.015, [(0, 7), (1, 0), (1, 4)]),
    ("B2", 2.365, [(3, 0), (3, 5), (3, 8)]),
    ("S1", 2.485, [(0, 0), (0, 4), (0, 7), (1, 1), (1, 3), (2, 3)]),
    ("P1", 2.895, [(1, 4), (1, 8)]),
    ("P3", 2.895, [(2, 4), (3, 0)]),
    ("B1", 2.955, [(0, 0), (0, 3), (0, 8)]),
    ("CLK", 3.365, [(0, 1), (0, 5), (1, 1), (3, 1), (3, 3), (3, 7)]),
]
PINS_AT = {"CLK": (0, 1), "Q": (0, 6), "MC": (1, 7)}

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

# PIN REACH
for net, member in PINS_AT.items():
    _segment(member, net)[2] = PIN_TOP

for (strip, index, row), (net, low, high) in SEGMENTS.items():
    x = X[(strip, index)]
    WIRES.append((net, round(x - HALF, 4), round(low, 4), round(x + HALF, 4), round(high, 4)))

# STACK NODE STUB
x = X[(1, 6)]
WIRES.append(("N1", round(x - HALF, 4), N_CONTACTS[0.52][0], round(x + HALF, 4), N1_TOP))

# INNER STRAPS: one on the VSS and VDD column of the third strip, since the cell is wider than 11.04 um (RH.GR.d)
INNER_STRAPS = (X[(2, 2)],)

PINS = {net: (X[member], 4.3) for net, member in PINS_AT.items()}
