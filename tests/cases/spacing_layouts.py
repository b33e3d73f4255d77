import math
from pathlib import Path

from layout.draw import draw_stack
from layout.geometry import add_label, new_layout
from layout.template import _write_top, apply_template
from tech import template as T
from tech.sg13g2_rhd import RULES as R

WIDTH = 0.52                      # NMOS finger
START = 0.16                      # core x of the first Activ edge
END = R["Cnt.c"] + R["Cnt.a"] + R["Cnt.f"]     # end diffusion, Activ edge to gate
INNER = 2 * R["Cnt.f"] + R["Cnt.a"]            # shared diffusion, gate to gate

# NMOS STACKS of spacing_pairs, left to right, with the Activ space before each
#   A to B is 1.435 (just under RH.CS.a), C to D is 1.44 (at it), B to C is two gates and the
#   VSS diffusion between them
PAIRS = [
    (0.0, ["VSS", "G1", "A"]),
    (1.435, ["B", "G2", "VSS", "G3", "C"]),
    (1.44, ["D", "G4", "VSS"]),
]

SPACE_AB = 1.435
SPACE_CD = 1.44
SPACE_BC = 2 * R["Gat.a"] + INNER              # 0.64

LAYOUTS = {"spacing_pairs": PAIRS}


def _labels(x, items):
    """Centre x of each diffusion contact and gate of a stack, as layout.draw places them."""
    centres = []
    for index, item in enumerate(items):
        if index % 2 == 0:
            first, last = index == 0, index == len(items) - 1
            contact = x + (R["Cnt.c"] if first else R["Cnt.f"])
            centres.append((item, contact + R["Cnt.a"] / 2, "d"))
            x += END if first or last else INNER
        else:
            centres.append((item, x + R["Gat.a"] / 2, "g"))
            x += R["Gat.a"]
    return centres, x


def draw(name, stacks):
    layout = new_layout()
    core = layout.create_cell(f"{name}_core")
    x = START
    for space, items in stacks:
        x += space
        draw_stack(layout, core, {"row": "n", "x": x, "w": WIDTH, "items": items})
        centres, x = _labels(x, items)
        for net, centre, kind in centres:
            if net in ("VSS", "VDD"):
                continue
            y = T.NMOS_ZONE[0] + WIDTH / 2 if kind == "d" else sum(T.NMOS_PAD) / 2
            add_label(layout, core, net, centre, y)
    sites = math.ceil((x + START) / T.SITE_WIDTH) + 1
    return layout, apply_template(layout, core, name, sites)


def write_layouts(folder):
    """Every test layout as FOLDER/NAME.gds; the paths by name."""
    paths = {}
    for name, stacks in LAYOUTS.items():
        layout, cell = draw(name, stacks)
        paths[name] = Path(folder) / f"{name}.gds"
        _write_top(layout, cell, paths[name])
    return paths


if __name__ == "__main__":
    import sys
    print(write_layouts(sys.argv[1] if len(sys.argv) > 1 else "."))
