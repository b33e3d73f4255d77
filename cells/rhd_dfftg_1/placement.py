# Core coordinates in um: x from the right edge of the left padding, y from the VSS rail centre.
# Columns stand 0.40 apart, so a Metal1 wire or a Via1 pad fits on any column beside any other.
# Cross-row wires are vertical Metal1; horizontal joins are Metal2 tracks, none above y = 3.73,
# so that every pin takes a Via1 at y = 4.20, on the 0.42 grid, over the top of the cell Metal2.
from layout.columns import place
from tech import template as T
from tech.sg13g2_rhd import RULES as R

KIND = "drawn"
SITES = 23

# STRIPS, as (kind, NMOS net, PMOS net)
FIRST = [
    ("d", "VSS", "VDD"), ("g", "D", "D"), ("d", "DB", "DB"),
    ("g", "CLKB", "CLK"), ("d", "M", "M"), ("g", "CLK", "CLKB"), ("d", "MF", "MF"),
    ("g", "MB", "MB"), ("d", "VSS", "VDD"),
]
SECOND = [
    ("d", "SB", "SB"), ("g", "S", "S"), ("d", "VSS", "VDD"), ("g", "M", "M"), ("d", "MB", "MB"),
    ("g", "CLK", "CLKB"), ("d", "S", "S"), ("g", "CLKB", "CLK"), ("d", "SF", "SF"),
    ("g", "SB", "SB"), ("d", "VSS", "VDD"),
]
THIRD = [("d", "CLKB", "CLKB"), ("g", "CLK", "CLK"), ("d", "VSS", "VDD"), ("g", "SB", "SB"), ("d", "Q", "Q")]
STRIPS = [FIRST, SECOND, THIRD]

STACKS, X = place(STRIPS, start=0.16, n_width=0.88, p_width=1.24)

# HEIGHTS
HALF = R["Cnt.a"] / 2
VIA_REACH = R["V1.a"] / 2 + R["V1.c1"]
N_PAD = (T.NMOS_PAD[0] + R["Cnt.d"] - R["M1.c1"], T.NMOS_PAD[1] - R["Cnt.d"] + R["M1.c1"])
P_PAD = (T.PMOS_PAD[0] + R["Cnt.d"] - R["M1.c1"], T.PMOS_PAD[1] - R["Cnt.d"] + R["M1.c1"])
N_CONTACTS = (0.62, 1.22)         # Metal1 over the NMOS contacts of a 0.88 um finger
P_CONTACTS = (3.47, 4.41)         # and of a 1.24 um PMOS finger
PIN_TOP = 4.60                    # room for a Via1 at 4.20 to 4.45, M1.b short of the VDD rail
STUB = 0.35                       # a pad with its via alone is under M1.d

# METAL2 TRACKS, centre y
CLKB_LOW, CLK_LOW = 0.55, 1.16
M_TRACK, MB_TRACK, MF_TRACK, SB_TRACK = 1.58, 1.99, 2.40, 3.22
CLK_HIGH, CLKB_HIGH = 2.81, 3.63

TRACKS = {
    # net: (track y, [(strip, column), ...])
    "CLKB_low": ("CLKB", CLKB_LOW, [(0, 3), (1, 7), (2, 0)]),
    "CLK_low": ("CLK", CLK_LOW, [(0, 5), (1, 5), (2, 1)]),
    "CLK_high": ("CLK", CLK_HIGH, [(0, 3), (1, 7), (2, 1)]),
    "CLKB_high": ("CLKB", CLKB_HIGH, [(0, 5), (1, 5), (2, 0)]),
    "M": ("M", M_TRACK, [(0, 4), (1, 3)]),
    "MB": ("MB", MB_TRACK, [(0, 7), (1, 4)]),
    "S": ("S", MF_TRACK, [(1, 1), (1, 6)]),
    "SB": ("SB", SB_TRACK, [(1, 0), (1, 9), (2, 3)]),
}


def _column(x, low, high, net):
    return (net, x - HALF, low, x + HALF, high)


WIRES, WIRES2, VIAS = [], [], []

# CROSS-ROW WIRES
for (strip, index), x in X.items():
    kind, n_net, p_net = STRIPS[strip][index]
    if n_net != p_net or n_net == "VSS":
        continue
    low, high = (N_CONTACTS[0], P_CONTACTS[1]) if kind == "d" else (N_PAD[0], P_PAD[1])
    WIRES.append(_column(x, low, high, n_net))

# PIN REACH
for net, key in (("D", (0, 1)), ("CLK", (2, 1)), ("Q", (2, 4))):
    WIRES.append(_column(X[key], N_CONTACTS[0] if net == "Q" else N_PAD[0], PIN_TOP, net))

# TRACKS, with a stub from each transmission-gate pad to its own track
for name, (net, y, members) in TRACKS.items():
    xs = [X[member] for member in members]
    WIRES2.append((net, min(xs) - VIA_REACH, y - R["Mn.a"] / 2, max(xs) + VIA_REACH, y + R["Mn.a"] / 2))
    for member, x in zip(members, xs):
        VIAS.append((net, x, y))
        kind, n_net, p_net = STRIPS[member[0]][member[1]]
        if kind == "g" and n_net != p_net:
            if y < T.NMOS_PAD[0]:
                WIRES.append(_column(x, y - VIA_REACH, N_PAD[1], n_net))
            elif y < P_PAD[0]:
                WIRES.append(_column(x, y - VIA_REACH, P_PAD[1], p_net))
            else:
                WIRES.append(_column(x, P_PAD[0], max(y + VIA_REACH, P_PAD[1] + STUB), p_net))
        elif kind == "d" and not (N_CONTACTS[0] <= y - VIA_REACH and y + VIA_REACH <= P_CONTACTS[1]):
            WIRES.append(_column(x, min(N_CONTACTS[0], y - VIA_REACH), max(P_CONTACTS[1], y + VIA_REACH), net))
        elif kind == "g" and not (N_PAD[0] <= y - VIA_REACH and y + VIA_REACH <= P_PAD[1]):
            WIRES.append(_column(x, min(N_PAD[0], y - VIA_REACH), max(PIN_TOP, y + VIA_REACH), net))

# INNER STRAPS: none, the cell is no wider than 11.04 um (RH.GR.d)
INNER_STRAPS = ()

PINS = {"D": (X[(0, 1)], 4.3), "CLK": (X[(2, 1)], 4.3), "Q": (X[(2, 4)], 4.3)}
