# Core coordinates in um: x from the right edge of the left padding, y from the VSS rail centre.
# Device Activ keeps 0.18 from the side edges (pSD.c and pSD.d beside rhd_tap); the sources are
# joined to the left strap by their contact Metal1 alone. LO climbs from the NMOS drain to the
# top of the cell to the right of the PMOS diode, which three sites have no room for.
KIND = "drawn"
SITES = 4

STACKS = [
    {"row": "n", "x": -0.06, "w": 0.88, "gap": 0.28, "items": ["VSS", "P", "LO"], "pads": [0.52], "rail": False},
    {"row": "p", "x": -0.06, "w": 0.30, "items": ["VDD", "P", "P"], "pads": [0.52], "rail": False},
]

# (net, x0, y0, x1, y1)
WIRES = [
    ("P", 0.52, 1.45, 0.68, 3.60),
    ("LO", 0.86, 0.62, 1.02, 4.60),
]

PINS = {"LO": (0.94, 4.30)}
