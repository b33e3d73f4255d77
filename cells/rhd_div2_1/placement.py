# Core coordinates in um: x from the right edge of the left padding, y from the VSS rail centre.
# Columns stand 0.40 apart, NMOS and PMOS rows lined up column for column, as in rhd_dfftg_1. Each
# column carries vertical Metal1, one wire where both rows share a net, else one wire a row. Joins
# between columns run on horizontal Metal2 tracks, none above y = 3.73, with a Via1 on each member,
# so that both pins take a Via1 at y = 4.20 over the top of the cell Metal2.

from layout.columns import place, stretch_for_area
from tech import template as T
from tech.sg13g2_rhd import RULES as R

KIND = "drawn"
SITES = 15

# STRIPS, as (kind, NMOS net, PMOS net); None where a row has no device. Stack nodes PA, NQ, NB and K
# are contacted diffusions joined to nothing, so that both rows keep the 0.40 column pitch.
# First strip: output inverter (XN5, XP4), first stage (XN0; XP0 and XP1 in series).
FIRST = [
    ("d", "Q", "Q"), ("g", "QB", "QB"), ("d", "VSS", "VDD"), ("g", "QB", "QB"), ("d", "A", "PA"),
    ("g", None, "CLK"), ("d", None, "A"),
]
# Second strip: third stage (XN3 and XN4 in series; XP2, XP3), second stage (XN2 and XN1 in series)
# and the keeper (XP5, with XP6 narrow from the step at K).
SECOND = [
    ("d", "QB", "B"), ("g", "CLK", "CLK"), ("d", "NQ", "VDD"), ("g", "B", "B"), ("d", "VSS", "QB"),
    ("g", "CLK", "CLK"), ("d", "NB", "K"), ("g", "A", "Q"), ("d", "B", "VDD"),
]
STRIPS = [FIRST, SECOND]
WIDTHS = [(0.52, 1.24), (0.88, 1.24)]
NARROW = {(1, 5, "p"): 0.30, (1, 7, "p"): 0.30}

STACKS, X = place(STRIPS, start=0.16, n_width=None, p_width=None, widths=WIDTHS, narrow=NARROW)

# HEIGHTS
HALF = R["Cnt.a"] / 2
VIA_REACH = R["V1.a"] / 2 + R["V1.c1"]
N_PAD = (T.NMOS_PAD[0] + R["Cnt.d"] - R["M1.c1"], T.NMOS_PAD[1] - R["Cnt.d"] + R["M1.c1"])
P_PAD = (T.PMOS_PAD[0] + R["Cnt.d"] - R["M1.c1"], T.PMOS_PAD[1] - R["Cnt.d"] + R["M1.c1"])
N_CONTACTS = [(0.61, 0.87), (0.62, 1.22)]    # Metal1 over the contacts of a 0.52 and a 0.88 um NMOS finger
P_CONTACTS = (3.47, 4.41)                    # and of a 1.24 um PMOS finger
PIN_TOP = 4.60                               # room for a Via1 at 4.20 to 4.45, M1.b short of the VDD rail

# METAL2 TRACKS: net, centre y and members (strip, column)
TRACKS = [
    ("A", 1.16, [(0, 4), (0, 6), (1, 7)]),
    ("QB", 1.99, [(0, 1), (0, 3), (1, 0), (1, 4)]),
    ("CLK", 2.40, [(0, 5), (1, 1), (1, 5)]),
    ("B", 2.81, [(1, 0), (1, 3), (1, 8)]),
    ("Q", 3.22, [(0, 0), (1, 7)]),
]
PINS_AT = {"CLK": (0, 5), "Q": (0, 0)}

# METAL1 SEGMENTS: [low, high] of each column's wire, keyed by (strip, column, row), row "np" where both
# rows share the net; supply columns and the stack nodes keep the Metal1 that layout.draw gives them
SEGMENTS = {}
for (strip, index), x in X.items():
    kind, n_net, p_net = STRIPS[strip][index]
    n_base = N_CONTACTS[strip] if kind == "d" else N_PAD
    p_base = P_CONTACTS if kind == "d" else P_PAD
    if n_net == p_net and n_net != "VSS":
        SEGMENTS[(strip, index, "np")] = [n_net, n_base[0], p_base[1]]
        continue
    for row, net, base in (("n", n_net, n_base), ("p", p_net, p_base)):
        if net is not None and net not in ("VSS", "VDD", "PA", "NQ", "NB", "K"):
            SEGMENTS[(strip, index, row)] = [net, base[0], base[1]]

# K sits on one contact of the narrow row, so its Metal1 is stretched for M1.d below
SEGMENTS[(1, 6, "p")] = ["K", T.PMOS_ZONE[0] + R["Cnt.c"] - R["M1.c1"],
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

# M1.d, a stub too short for its area stretched away from its track
stretch_for_area(SEGMENTS)

# PIN REACH
for net, member in PINS_AT.items():
    _segment(member, net)[2] = PIN_TOP

for (strip, index, row), (net, low, high) in SEGMENTS.items():
    x = X[(strip, index)]
    WIRES.append((net, round(x - HALF, 4), round(low, 4), round(x + HALF, 4), round(high, 4)))

# INNER STRAPS: none, the cell is no wider than 11.04 um (RH.GR.d)
INNER_STRAPS = ()

PINS = {net: (X[member], 4.3) for net, member in PINS_AT.items()}
