# Core coordinates in um: x from the right edge of the left padding, y from the VSS rail centre.
# Device Activ keeps 0.18 from the side edges (pSD.c and pSD.d beside rhd_tap). Each source sits
# at a side edge with its contact Metal1 joined to the strap alone ("rail": False), so the joined
# metal is wider than 0.30 only over the contacts, less than 1.0 um long. A crosses the guard band
# in one column over its gates; the output stage's gate pads reach left under X to Y1.
KIND = "drawn"
SITES = 5

STACKS = [
    {"row": "n", "x": -0.06, "w": 0.60, "items": ["VSS", "A", "Y1"], "gaps": [0.11, 0.32], "pads": [0.35],
     "rail": False},
    {"row": "p", "x": -0.06, "w": 0.74, "items": ["VDD", "A", "Y1"], "gaps": [0.11, 0.32], "pads": [0.35],
     "rail": False},
    {"row": "n", "x": 1.17, "w": 0.88, "items": ["X", "Y1", "VSS"], "pads": [0.89], "rail": False},
    {"row": "p", "x": 1.17, "w": 1.24, "items": ["X", "Y1", "VDD"], "pads": [0.89], "rail": False},
]

# (net, x0, y0, x1, y1)
WIRES = [
    ("A", 0.35, 1.45, 0.51, 4.60),       # both gate pads, and up to the pin's Via1 room
    ("Y1", 0.73, 0.65, 0.89, 3.99),      # both drains, and the pads of the output stage
    ("X", 1.24, 0.62, 1.40, 4.60),
]

PINS = {"A": (0.43, 4.30), "X": (1.32, 4.30)}
