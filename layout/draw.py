"""klayout.db generator: draws a cell core from its placement description."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from layout.cells import CellError, load_cell
from layout.geometry import add_box, add_label, box, layer, new_layout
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


def _gate_widths(stack, count):
    """Width of each gate's Activ: the stack width unless WIDTHS gives a narrower one."""
    widths = stack.get("widths")
    if widths is None:
        return [stack["w"]] * count
    if (not isinstance(widths, (list, tuple)) or len(widths) != count
            or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in widths)):
        raise DrawError(f"stack {stack['items']} needs one width in um for each gate, not {widths!r}")
    least = R["Cnt.a"] + 2 * R["Cnt.c"]
    for value in widths:
        if value > stack["w"] + 1e-9 or value < least - 1e-9:
            raise DrawError(f"gate width {value} of stack {stack['items']} is outside {least:.2f} to {stack['w']}")
    return list(widths)


def draw_stack(layout, cell, stack):
    """One diffusion stack, bottom-aligned in its zone.

    A gate may be narrower than the stack. The Activ steps down at the contacted diffusion between a
    wide and a narrow gate, which keeps its contacts over the wide height, and the wide Activ ends
    Cnt.c beyond that contact, so the narrow gate's poly stands its own gap less Cnt.c from it (Gat.d).
    """
    row = ROWS[stack["row"]]
    width = stack["w"]
    length = stack.get("l", R["Gat.a"])
    bottom = row["zone"][0]
    if bottom + width > row["zone"][1] + 1e-9:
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
    widths = _gate_widths(stack, len(pads))

    # SPANS along x: each diffusion's extent and contact, each gate's poly
    x = stack["x"]
    spans, contacts, gates = [], [], []
    for index, item in enumerate(items):
        if index % 2 == 0:
            position = index // 2
            contacted = not item.startswith("~")
            if sides is None:
                span = _diffusion_width(position, len(diffusions), contacted, gap)
                before, after = gap, gap
            else:
                span, before = _diffusion_sides(position, len(diffusions), contacted, sides)
                after = sides[2 * position] if position < len(diffusions) - 1 else R["Cnt.c"]
            neighbours = widths[max(position - 1, 0):position + 1]
            if len(set(neighbours)) > 1:
                if not contacted:
                    raise DrawError(f"stack {items} steps its width at {item}, which has no contact")
                narrow_side = after if neighbours[1] < neighbours[0] else before
                if narrow_side - R["Cnt.c"] < R["Gat.d"] - 1e-9:
                    raise DrawError(f"the step at {item} leaves {narrow_side - R['Cnt.c']:.3f} um from the "
                                    f"narrow gate to the wide Activ, under Gat.d")
            cont_x = x + (R["Cnt.c"] if position == 0 else before) if contacted else None
            spans.append((x, x + span))
            contacts.append((cont_x, max(neighbours)))
            x += span
        else:
            gates.append(x)
            x += length

    # DIFFUSIONS
    for item, (cont_x, height) in zip(diffusions, contacts):
        if cont_x is None:
            continue
        cont_rows = _contact_column(bottom, bottom + height)
        for y in cont_rows:
            add_box(layout, cell, "Cont", cont_x, y, cont_x + R["Cnt.a"], y + R["Cnt.a"])
        metal_low = cont_rows[0] - R["M1.c1"]
        metal_high = cont_rows[-1] + R["Cnt.a"] + R["M1.c1"]
        if item == row["supply"] and stack.get("rail", True):
            metal_low, metal_high = min(metal_low, row["rail"]), max(metal_high, row["rail"])
        add_box(layout, cell, "Metal1", cont_x, metal_low, cont_x + R["Cnt.a"], metal_high)

    # GATES, each with the Activ that it crosses
    pad_y0, pad_y1 = row["pad"]
    activ = kdb.Region()
    for number, (gate_x, pad_x, gate_width) in enumerate(zip(gates, pads, widths)):
        if pad_x is None:
            pad_x = gate_x + (length - R["Cnt.a"]) / 2
        if stack["row"] == "n":
            add_box(layout, cell, "GatPoly", gate_x, bottom - R["Gat.c"], gate_x + length, pad_y1)
        else:
            add_box(layout, cell, "GatPoly", gate_x, pad_y0, gate_x + length, bottom + gate_width + R["Gat.c"])
        add_box(layout, cell, "GatPoly", min(pad_x - R["Cnt.d"], gate_x), pad_y0,
                max(pad_x + R["Cnt.a"] + R["Cnt.d"], gate_x + length), pad_y1)
        cont_y = (pad_y0 + pad_y1 - R["Cnt.a"]) / 2
        add_box(layout, cell, "Cont", pad_x, cont_y, pad_x + R["Cnt.a"], cont_y + R["Cnt.a"])
        add_box(layout, cell, "Metal1", pad_x, cont_y - R["M1.c1"], pad_x + R["Cnt.a"], cont_y + R["Cnt.a"] + R["M1.c1"])

        left, right = spans[number][0], spans[number + 1][1]
        if number > 0 and widths[number - 1] < gate_width:
            left = contacts[number][0] - R["Cnt.c"]
        if number < len(widths) - 1 and widths[number + 1] < gate_width:
            right = contacts[number + 1][0] + R["Cnt.a"] + R["Cnt.c"]
        activ.insert(box(left, bottom, right, bottom + gate_width))
    cell.shapes(layer(layout, "Activ")).insert(activ.merged())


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
