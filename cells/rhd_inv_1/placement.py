# Core coordinates in um: x from the right edge of the left padding, y from the VSS rail centre.
# Each source contact column lies against its edge strap and reaches its rail through it, so the
# joined Metal1 is 0.32 wide over the contacts only (0.60 and 0.94 long), under the 1.0 run of M1.e.
# Activ starts 0.18 from the edge, for pSD.c and pSD.d against the tap's implant.
KIND = "drawn"
SITES = 3

STACKS = [
    {"row": "n", "x": -0.06, "w": 0.74, "items": ["VSS", "A", "Y"], "pads": [0.19], "rail": False},
    {"row": "p", "x": -0.06, "w": 1.24, "items": ["VDD", "A", "Y"], "pads": [0.19], "rail": False},
]

# (net, x0, y0, x1, y1)
WIRES = [
    ("A", 0.19, 1.45, 0.35, 3.23),       # joins both gate pads across the guard band
    ("Y", 0.61, 0.55, 0.77, 4.60),       # both drains, up to the pin top, 0.26 clear of A
]

PINS = {"A": (0.27, 2.34), "Y": (0.69, 2.34)}
