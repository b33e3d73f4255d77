# Core coordinates in um: x from the right edge of the left padding, y from the VSS rail centre.
# Signal Metal1 stays M1.e (0.22) from the straps, which merge into wide metal with a neighbour's.
KIND = "drawn"
SITES = 3

STACKS = [
    {"row": "n", "x": -0.01, "w": 0.74, "items": ["VSS", "A", "Y"], "pads": [0.23]},
    {"row": "p", "x": -0.01, "w": 1.24, "items": ["VDD", "A", "Y"], "pads": [0.23]},
]

# (net, x0, y0, x1, y1)
WIRES = [
    ("VSS", 0.01, 0.00, 0.22, 1.15),     # source to the left strap
    ("VDD", 0.01, 3.47, 0.22, 5.04),
    ("A", 0.23, 1.45, 0.39, 3.23),       # joins both gate pads across the guard band
    ("Y", 0.57, 0.55, 0.73, 4.41),
]

PINS = {"A": (0.31, 2.34), "Y": (0.65, 2.34)}
