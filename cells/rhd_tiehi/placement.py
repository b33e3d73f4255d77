# Core coordinates in um: x from the right edge of the left padding, y from the VSS rail centre.
# Device Activ keeps 0.18 from the side edges (pSD.c and pSD.d beside rhd_tap); the sources are
# joined to the left strap by their contact Metal1 alone. N joins the NMOS drain and both gate
# pads in one column, and HI stays in the PMOS row above it.
KIND = "drawn"
SITES = 3

STACKS = [
    {"row": "n", "x": -0.06, "w": 0.30, "items": ["VSS", "N", "N"], "pads": [0.52], "rail": False},
    {"row": "p", "x": -0.06, "w": 1.24, "items": ["VDD", "N", "HI"], "pads": [0.52], "rail": False},
]

# (net, x0, y0, x1, y1)
WIRES = [
    ("N", 0.52, 0.50, 0.68, 3.23),
    ("HI", 0.52, 3.47, 0.68, 4.60),
]

PINS = {"HI": (0.60, 4.30)}
