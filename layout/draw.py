"""klayout.db generator: draws a cell core from its placement description."""

import argparse
import sys
from pathlib import Path

from layout.cells import CellError, load_cell
from layout.geometry import add_box, add_label, new_layout
from layout.template import TemplateError, apply_template, draw_tap, _write_top
from tech import template as T
from tech.sg13g2_rhd import RULES as R

ROWS = {
    "n": {"zone": T.NMOS_ZONE, "pad": T.NMOS_PAD, "supply": "VSS", "rail": T.VSS_Y},
    "p": {"zone": T.PMOS_ZONE, "pad": T.PMOS_PAD, "supply": "VDD", "rail": T.VDD_Y},
}


class DrawError(Exception):
    pass


def _diffusion_width(position, count, contacted, gap):
    if not contacted:
        if position in (0, count - 1):
            raise DrawError("a diffusion at the end of a stack must be contacted")
        return R["Gat.b"]
    end = R["Cnt.c"] + R["Cnt.a"] + gap
    return end if position in (0, count - 1) else 2 * gap + R["Cnt.a"]


def _diffusion_sides(position, count, contacted, sides):
    """Width of a diffusion and its gap before the contact, with a gap of its own on each side of a gate."""
    before = sides[2 * position - 1] if position > 0 else R["Cnt.c"]
    after = sides[2 * position] if position < count - 1 else R["Cnt.c"]
    if not contacted:
        if position in (0, count - 1):
            raise DrawError("a diffusion at the end of a stack must be contacted")
        return R["Gat.b"], before
    return before + R["Cnt.a"] + after, before


def _contact_column(bottom, top):
    """Cont lower edges centred in [bottom, top] at Cnt.a + Cnt.b pitch, Cnt.c inside."""
    pitch = R["Cnt.a"] + R["Cnt.b"]
    room = top - bottom - 2 * R["Cnt.c"]
    count = int((room - R["Cnt.a"]) // pitch + 1e-9) + 1
    if count < 1:
        raise DrawError(f"no room for a contact in {top - bottom:.3f} um of Activ")
    span = R["Cnt.a"] + (count - 1) * pitch
    start = bottom + (top - bottom - span) / 2
    return [start + index * pitch for index in range(count)]


def draw_stack(layout, cell, stack):
    row = ROWS[stack["row"]]
    width = stack["w"]
    length = stack.get("l", R["Gat.a"])
    bottom = row["zone"][0]
    top = bottom + width
    if top > row["zone"][1] + 1e-9:
        raise DrawError(f"{stack['row']}MOS finger of {width} um is wider than its zone")
    items = stack["items"]
    if len(items) % 2 == 0 or len(items) < 3:
        raise DrawError(f"stack {items} must alternate diffusion and gate nets")
    diffusions = items[0::2]
    gap = stack.get("gap", R["Cnt.f"])
    if gap < R["Cnt.f"]:
        raise DrawError(f"contact to gate gap {gap} is under Cnt.f")
    pads = list(stack.get("pads", [None] * len(items[1::2])))
    if len(pads) != len(items[1::2]):
        raise DrawError(f"stack {items} needs one pad position for each gate")

    sides = stack.get("gaps")
    if sides is not None and (len(sides) != 2 * len(pads) or min(sides) < R["Cnt.f"]):
        raise DrawError(f"stack {items} needs two contact to gate gaps of at least Cnt.f for each gate")

    x = stack["x"]
    pad_y0, pad_y1 = row["pad"]
    cont_rows = _contact_column(bottom, top)
    for index, item in enumerate(items):
        if index % 2 == 0:
            position = index // 2
            contacted = not item.startswith("~")
            if sides is None:
                span = _diffusion_width(position, len(diffusions), contacted, gap)
                before = gap
            else:
                span, before = _diffusion_sides(position, len(diffusions), contacted, sides)
            if contacted:
                cont_x = x + (R["Cnt.c"] if position == 0 else before)
                for y in cont_rows:
                    add_box(layout, cell, "Cont", cont_x, y, cont_x + R["Cnt.a"], y + R["Cnt.a"])
                metal_low = cont_rows[0] - R["M1.c1"]
                metal_high = cont_rows[-1] + R["Cnt.a"] + R["M1.c1"]
                if item == row["supply"] and stack.get("rail", True):
                    metal_low, metal_high = min(metal_low, row["rail"]), max(metal_high, row["rail"])
                add_box(layout, cell, "Metal1", cont_x, metal_low, cont_x + R["Cnt.a"], metal_high)
            x += span
        else:
            pad_x = pads[index // 2]
            if pad_x is None:
                pad_x = x + (length - R["Cnt.a"]) / 2
            if stack["row"] == "n":
                add_box(layout, cell, "GatPoly", x, bottom - R["Gat.c"], x + length, pad_y1)
            else:
                add_box(layout, cell, "GatPoly", x, pad_y0, x + length, top + R["Gat.c"])
            add_box(layout, cell, "GatPoly", min(pad_x - R["Cnt.d"], x), pad_y0,
                    max(pad_x + R["Cnt.a"] + R["Cnt.d"], x + length), pad_y1)
            cont_y = (pad_y0 + pad_y1 - R["Cnt.a"]) / 2
            add_box(layout, cell, "Cont", pad_x, cont_y, pad_x + R["Cnt.a"], cont_y + R["Cnt.a"])
            add_box(layout, cell, "Metal1", pad_x, cont_y - R["M1.c1"], pad_x + R["Cnt.a"], cont_y + R["Cnt.a"] + R["M1.c1"])
            x += length
    add_box(layout, cell, "Activ", stack["x"], bottom, x, top)


def draw_via(layout, cell, x, y):
    """Via1 centred at (x, y), with Metal1 and Metal2 enclosures whose end caps run along y."""
    half = R["V1.a"] / 2
    add_box(layout, cell, "Via1", x - half, y - half, x + half, y + half)
    add_box(layout, cell, "Metal1", x - half - R["V1.c"], y - half - R["V1.c1"], x + half + R["V1.c"], y + half + R["V1.c1"])
    add_box(layout, cell, "Metal2", x - half - R["Mn.c1"], y - R["Mn.a"] / 2, x + half + R["Mn.c1"], y + R["Mn.a"] / 2)


def draw_core(layout, spec):
    core = layout.create_cell(f"{spec.name}_core")
    for stack in spec.stacks:
        draw_stack(layout, core, stack)
    for net, x0, y0, x1, y1 in spec.wires:
        add_box(layout, core, "Metal1", x0, y0, x1, y1)
    for net, x0, y0, x1, y1 in spec.wires2:
        add_box(layout, core, "Metal2", x0, y0, x1, y1)
    for net, x, y in spec.vias:
        draw_via(layout, core, x, y)
    for net, (x, y) in spec.pins.items():
        add_label(layout, core, net, x, y)
    return core


def build(name, core_dir="build/core", gds_dir="build/gds"):
    spec = load_cell(name)
    layout = new_layout()
    if spec.kind == "tap":
        cell = draw_tap(layout, name, spec.sites)
    elif spec.kind == "fill":
        cell = apply_template(layout, None, name, spec.sites)
    elif spec.kind == "drawn":
        core = draw_core(layout, spec)
        _write_top(layout, core, Path(core_dir) / f"{name}.gds")
        cell = apply_template(layout, core, name, spec.sites, spec.inner_straps)
    else:
        raise DrawError(f"{name} is drawn by lclayout, not by this generator")
    _write_top(layout, cell, Path(gds_dir) / f"{name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw cells with klayout.db")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    for name in args.cells:
        try:
            build(name)
        except (CellError, DrawError, TemplateError) as error:
            print(f"draw: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
