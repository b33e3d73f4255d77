"""Template pass: pads a core and adds rails, ties, guard stripes, straps, wells, implants and boundary."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from layout.geometry import add_box, add_label, layer, new_layout, nm, region
from tech import template as T
from tech.sg13g2_rhd import RULES as R


GRID = 0.005                      # kit drawing grid


class TemplateError(Exception):
    pass


def _contact_row(x_low, x_high, pitch, offset):
    """Cont left edges on a pitch, kept Cnt.c inside [x_low, x_high]."""
    lefts = []
    centre = offset
    while centre - R["Cnt.a"] / 2 < x_high:
        left = centre - R["Cnt.a"] / 2
        if left >= x_low + R["Cnt.c"] - 1e-9 and left + R["Cnt.a"] <= x_high - R["Cnt.c"] + 1e-9:
            lefts.append(left)
        centre += pitch
    return lefts


def _contacts_along(low, high, spacing):
    """Cont lower edges spread evenly over [low, high] at no less than spacing."""
    count = int((high - low) // spacing) + 1
    if count == 1:
        return [low]
    step = int((high - low) / (count - 1) / GRID) * GRID
    return [low + index * step for index in range(count)]


def strap_contacts(width, inner=()):
    """Cont left edges on each guard stripe: one in each side padding, and at each inner strap."""
    left = T.STRAP_EDGE
    right = width - T.STRAP_REACH
    if right - left < R["Cnt.a"] + R["Cnt.b"]:
        lefts = [(width - R["Cnt.a"]) / 2]
    else:
        lefts = [left] + [x - R["Cnt.a"] / 2 for x in inner] + [right]
    gaps = [b - a for a, b in zip(lefts, lefts[1:])]
    reach = max([lefts[0] + R["Cnt.a"] / 2, width - lefts[-1] - R["Cnt.a"] / 2])
    if any(gap > T.MAX_CONTACT_GAP for gap in gaps) or 2 * reach > T.MAX_CONTACT_GAP:
        raise TemplateError(f"cell {width:.2f} um wide needs inner straps (RH.GR.d {T.MAX_CONTACT_GAP})")
    return lefts


def _stripe_cont_y(stripe):
    return (stripe[0] + stripe[1] - R["Cnt.a"]) / 2


def _rails(layout, cell, width, x_from=0.0):
    half = T.RAIL_WIDTH / 2
    tie = T.TIE_HEIGHT / 2
    for rail_y in (T.VSS_Y, T.VDD_Y):
        add_box(layout, cell, "Metal1", 0, rail_y - half, width, rail_y + half)
        add_box(layout, cell, "Activ", x_from, rail_y - tie, width, rail_y + tie)
        for left in _contact_row(x_from, width, T.TIE_CONT_PITCH, T.TIE_CONT_PITCH / 2):
            add_box(layout, cell, "Cont", left, rail_y - R["Cnt.a"] / 2, left + R["Cnt.a"], rail_y + R["Cnt.a"] / 2)
    add_box(layout, cell, "pSD", x_from - R["pSD.c1"], T.VSS_Y - tie - R["pSD.c1"], width, T.VSS_Y + tie + R["pSD.c1"])


def _stripes(layout, cell, width, x_from=0.0):
    add_box(layout, cell, "Activ", x_from, T.PSTRIPE[0], width, T.PSTRIPE[1])
    add_box(layout, cell, "pSD", x_from - R["pSD.c1"], T.PSTRIPE[0] - R["pSD.c1"], width, T.PSTRIPE[1] + R["pSD.c1"])
    add_box(layout, cell, "Activ", x_from, T.NSTRIPE[0], width, T.NSTRIPE[1])
    add_box(layout, cell, "NWell", 0, T.NWELL[0], width, T.NWELL[1])


def _straps(layout, cell, width, inner=(), contacts=True):
    """Straps on Metal1 from each stripe to its rail, each exactly over its column of stripe contacts.

    Abutted edge straps stand M1.b apart and never merge, so none is wide metal for M1.e. Without
    CONTACTS (the tap) one strap runs up the centre, over the contacts that the tap draws itself.
    """
    p_cont = _stripe_cont_y(T.PSTRIPE)
    n_cont = _stripe_cont_y(T.NSTRIPE)
    p_top = p_cont + R["Cnt.a"] + R["M1.c1"]
    n_bottom = n_cont - R["M1.c1"]
    lefts = strap_contacts(width, inner) if contacts else [(width - R["Cnt.a"]) / 2]
    for left in lefts if contacts else []:
        add_box(layout, cell, "Cont", left, p_cont, left + R["Cnt.a"], p_cont + R["Cnt.a"])
        add_box(layout, cell, "Cont", left, n_cont, left + R["Cnt.a"], n_cont + R["Cnt.a"])
    for x0, x1 in [(left, left + R["Cnt.a"]) for left in lefts]:
        add_box(layout, cell, "Metal1", x0, T.VSS_Y, x1, p_top)
        add_box(layout, cell, "Metal1", x0, n_bottom, x1, T.VDD_Y)


def _boundary(layout, cell, width):
    add_box(layout, cell, "prBoundary", 0, 0, width, T.CELL_HEIGHT)
    add_label(layout, cell, "VSS", width / 2, T.VSS_Y)
    add_label(layout, cell, "VDD", width / 2, T.VDD_Y)


def pmos_implant(layout, cell, width):
    """pSD over the PMOS zone, pSD.i below the gates and pSD.d1 short of the N+ tie."""
    bottom = T.PMOS_ZONE[0] - R["pSD.i"]
    top = T.VDD_Y - T.TIE_HEIGHT / 2 - R["pSD.d1"]
    add_box(layout, cell, "pSD", 0, bottom, width, top)


def check_edge_keep(layout, cell, width):
    """Core shapes keep half their kit spacing from each side edge, so cells abut in every flip."""
    for name, keep in T.EDGE_KEEP.items():
        extent = region(layout, cell, name).bbox()
        if extent.empty():
            continue
        if extent.left < nm(keep) or extent.right > nm(width - keep):
            raise TemplateError(f"{cell.name}: {name} at {extent.left * 0.001:.3f}..{extent.right * 0.001:.3f} "
                                f"comes nearer than {keep} to a side edge of a {width:.2f} um cell")


def apply_template(layout, core, name, sites, inner_straps=(), strap_contacts=True):
    """New cell NAME: CORE shifted right by half a site, in a template SITES wide."""
    width = sites * T.SITE_WIDTH
    cell = layout.create_cell(name)
    if core is not None:
        cell.insert(kdb.CellInstArray(core.cell_index(), kdb.Trans(nm(T.PADDING), 0)))
        cell.flatten(True)
        check_edge_keep(layout, cell, width)
        if not region(layout, cell, "Activ").interacting(
                kdb.Region(kdb.Box(0, nm(T.PMOS_ZONE[0]), nm(width), nm(T.PMOS_ZONE[1])))).is_empty():
            pmos_implant(layout, cell, width)
    _rails(layout, cell, width)
    _stripes(layout, cell, width)
    _straps(layout, cell, width, [x + T.PADDING for x in inner_straps], strap_contacts)
    _boundary(layout, cell, width)
    return cell


def draw_tap(layout, name, sites):
    """Row-end cell: a centre strap on vertical P+ and N+ strips, so both rings close in it.

    NWell reaches past the side edges by NW.e, and pSD by pSD.c1 beside the P+ tie and stripe only,
    because a tap at a row end has its stripes and ties ending at an edge with no neighbour.
    """
    cell = apply_template(layout, None, name, sites, strap_contacts=False)
    width = sites * T.SITE_WIDTH
    strip = ((width - T.TIE_HEIGHT) / 2, (width + T.TIE_HEIGHT) / 2)
    if strip[0] < T.EDGE_KEEP["Activ"] - 1e-9:
        raise TemplateError(f"{name}: a tap of {sites} sites leaves no Act.b room beside its strips")
    tie = T.TIE_HEIGHT / 2
    p_span = (T.VSS_Y - tie, T.PSTRIPE[1])
    n_span = (T.NSTRIPE[0], T.VDD_Y + tie)
    add_box(layout, cell, "Activ", strip[0], p_span[0], strip[1], p_span[1])
    add_box(layout, cell, "Activ", strip[0], n_span[0], strip[1], n_span[1])
    add_box(layout, cell, "pSD", 0, p_span[0] - R["pSD.c1"], width, p_span[1] + R["pSD.c1"])
    for low, high in ((-tie, tie), T.PSTRIPE):
        for edge in (-R["pSD.c1"], width):
            add_box(layout, cell, "pSD", edge, low - R["pSD.c1"], edge + R["pSD.c1"], high + R["pSD.c1"])
    add_box(layout, cell, "NWell", -R["NW.e"], T.NWELL[0], width + R["NW.e"], T.NWELL[1])

    # STRIP CONTACTS, clear of the rail tie contacts that rows sharing a rail line up
    cont_x = (width - R["Cnt.a"]) / 2
    spacing = R["Cnt.a"] + R["Cnt.b"]
    rail_clear = R["Cnt.a"] / 2 + R["Cnt.b"]
    p_low = T.VSS_Y + rail_clear
    p_high = _stripe_cont_y(T.PSTRIPE)
    n_low = _stripe_cont_y(T.NSTRIPE)
    n_high = T.VDD_Y - rail_clear - R["Cnt.a"]
    for low, high in ((p_low, p_high), (n_low, n_high)):
        for y in _contacts_along(low, high, spacing):
            add_box(layout, cell, "Cont", cont_x, y, cont_x + R["Cnt.a"], y + R["Cnt.a"])
    return cell


CORE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")


def lclayout_core(layout, gds, name):
    """Core cell NAME_core from lclayout's raw GDS: its devices and wiring, without its wells,
    implants and supply labels, which the template draws again."""
    if not Path(gds).is_file():
        raise TemplateError(f"{name}: lclayout result {gds} is missing")
    raw = kdb.Layout()
    raw.read(str(gds))
    source = raw.cell(name)
    if source is None:
        raise TemplateError(f"{name}: {gds} holds no cell {name}")
    core = layout.create_cell(f"{name}_core")
    scale = raw.dbu / layout.dbu
    for layer_name in CORE_LAYERS:
        shapes = kdb.Region(source.begin_shapes_rec(layer(raw, layer_name)))
        core.shapes(layer(layout, layer_name)).insert(shapes.transformed(kdb.ICplxTrans(scale)))
    texts = source.begin_shapes_rec(layer(raw, "Metal1.text"))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text() and shape.text.string not in ("VDD", "VSS"):
            text = shape.text.transformed(texts.trans())
            add_label(layout, core, text.string, text.x * raw.dbu, text.y * raw.dbu)
        texts.next()
    return core


def run_lclayout_template(raw_gds, out_gds, name, sites):
    """Template pass on a kept lclayout result; SITES includes the padding."""
    layout = new_layout()
    core = lclayout_core(layout, raw_gds, name)
    cell = apply_template(layout, core, name, sites)
    _write_top(layout, cell, out_gds)


def run_template(core_gds, out_gds, name, sites, inner_straps=()):
    """Rerun the template pass alone on a kept core."""
    layout = new_layout()
    core = None
    if core_gds is not None:
        if not Path(core_gds).is_file():
            raise TemplateError(f"{name}: core layout {core_gds} is missing")
        layout.read(str(core_gds))
        core = layout.cell(f"{name}_core")
        if core is None:
            raise TemplateError(f"{name}: {core_gds} holds no cell {name}_core")
    cell = apply_template(layout, core, name, sites, inner_straps)
    _write_top(layout, cell, out_gds)


def _write_top(layout, cell, out_gds):
    keep = kdb.Layout()
    keep.dbu = layout.dbu
    target = keep.create_cell(cell.name)
    target.copy_tree(cell)
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    keep.write(str(out_gds))


def main(argv=None):
    parser = argparse.ArgumentParser(description="template pass on a kept core")
    parser.add_argument("cell")
    parser.add_argument("--core", help="core GDS (default build/core/CELL.gds)")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--lclayout", action="store_true", help="take the core from build/lclayout/CELL/CELL.gds")
    args = parser.parse_args(argv)
    from layout.cells import load_cell
    spec = load_cell(args.cell)
    core = args.core or f"build/core/{args.cell}.gds"
    try:
        if spec.kind == "tap":
            layout = new_layout()
            _write_top(layout, draw_tap(layout, args.cell, spec.sites), Path(args.out) / f"{args.cell}.gds")
        elif spec.kind == "fill":
            run_template(None, Path(args.out) / f"{args.cell}.gds", args.cell, spec.sites)
        elif spec.kind == "lclayout" or args.lclayout:
            raw = Path("build/lclayout") / args.cell / f"{args.cell}.gds"
            run_lclayout_template(raw, Path(args.out) / f"{args.cell}.gds", args.cell, spec.sites)
        else:
            run_template(core, Path(args.out) / f"{args.cell}.gds", args.cell, spec.sites, spec.inner_straps)
    except TemplateError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
