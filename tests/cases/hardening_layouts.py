from pathlib import Path

import klayout.db as kdb

from hardening.deck import Target
from layout.geometry import add_box, box, layer, new_layout, nm
from layout.template import apply_template, draw_tap, pmos_implant
from tech import template as T
from tech.sg13g2_rhd import RULES as R

CONT = R["Cnt.a"]
DR1_SITES = 26
DR1_STRAP = 6.0                   # inner strap, from the left edge of the core


# HELPERS
def _write(layout, cell, folder, mode="cell"):
    path = Path(folder) / f"{cell.name}.gds"
    options = kdb.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return Target(cell.name, path, cell.name, mode)


def _shapes_at(layout, cell, name, left, width):
    """Boxes of layer NAME whose left edge and width are LEFT and WIDTH."""
    shapes = cell.shapes(layer(layout, name))
    return [shape for shape in shapes.each()
            if shape.bbox().left == nm(left) and shape.bbox().width() == nm(width)]


def _replace(layout, cell, name, old, new):
    """Swap the box OLD of layer NAME for the boxes NEW, all in um."""
    shapes = cell.shapes(layer(layout, name))
    found = [shape for shape in shapes.each() if shape.is_box() and shape.box == box(*old)]
    if len(found) != 1:
        raise ValueError(f"{cell.name}: {len(found)} {name} boxes at {old}")
    shapes.erase(found[0])
    for corners in new:
        add_box(layout, cell, name, *corners)


def _width(cell_sites):
    return cell_sites * T.SITE_WIDTH


def _contact_on_stripes(layout, cell, centre):
    """A contact on each stripe at CENTRE, strapped to its rail as the template straps its own."""
    for stripe, rail in ((T.PSTRIPE, T.VSS_Y), (T.NSTRIPE, T.VDD_Y)):
        bottom = (stripe[0] + stripe[1] - CONT) / 2
        add_box(layout, cell, "Cont", centre - CONT / 2, bottom, centre + CONT / 2, bottom + CONT)
        low, high = sorted((rail, bottom - R["M1.c1"] if rail > bottom else bottom + CONT + R["M1.c1"]))
        add_box(layout, cell, "Metal1", centre - CONT / 2, low, centre + CONT / 2, high)


def _devices(layout, cell, width, pmos_low=False):
    """An NMOS in its zone, and a PMOS in its own zone or, with PMOS_LOW, beside the NMOS on an NWell island."""
    add_box(layout, cell, "Activ", 0.60, 0.60, 1.40, 1.20)
    add_box(layout, cell, "GatPoly", 0.935, 0.42, 1.065, 1.38)
    if pmos_low:
        add_box(layout, cell, "Activ", 2.20, 0.60, 3.00, 1.20)
        add_box(layout, cell, "GatPoly", 2.535, 0.42, 2.665, 1.38)
        add_box(layout, cell, "pSD", 1.90, 0.40, 3.30, 1.40)
        add_box(layout, cell, "NWell", 1.80, 0.30, 3.40, 1.50)
    else:
        add_box(layout, cell, "Activ", 0.60, 3.50, 1.40, 4.40)
        add_box(layout, cell, "GatPoly", 0.935, 3.32, 1.065, 4.58)
        pmos_implant(layout, cell, width)


# RH.GR.a
def stripe_width(folder, height):
    layout = new_layout()
    cell = apply_template(layout, None, f"stripe_{round(height * 1000)}", 4)
    width = _width(4)
    _replace(layout, cell, "Activ", (0, T.NSTRIPE[0], width, T.NSTRIPE[1]),
             [(0, T.NSTRIPE[0], width, T.NSTRIPE[0] + height)])
    return _write(layout, cell, folder)


# RH.GR.b
def short_stripe(folder, side, short):
    layout = new_layout()
    cell = apply_template(layout, None, f"short_{side}_{round(short * 1000)}", 4)
    width = _width(4)
    left, right = (short, width) if side == "left" else (0, width - short)
    _replace(layout, cell, "Activ", (0, T.NSTRIPE[0], width, T.NSTRIPE[1]),
             [(left, T.NSTRIPE[0], right, T.NSTRIPE[1])])
    return _write(layout, cell, folder)


def missing_stripe(folder):
    layout = new_layout()
    cell = apply_template(layout, None, "missing_stripe", 4)
    width = _width(4)
    _replace(layout, cell, "Activ", (0, T.NSTRIPE[0], width, T.NSTRIPE[1]), [])
    for shape in _shapes_at(layout, cell, "Cont", T.STRAP_EDGE, CONT) + \
            _shapes_at(layout, cell, "Cont", width - T.STRAP_REACH, CONT):
        if shape.bbox().bottom > nm(T.NSTRIPE[0]) - 1:
            cell.shapes(layer(layout, "Cont")).erase(shape)
    return _write(layout, cell, folder)


# RH.GR.d
def contact_gap(folder, gap, sites=44):
    """Stripe contacts GAP apart, centred in the cell, so either edge lies under 5.52 from a contact."""
    layout = new_layout()
    cell = apply_template(layout, None, f"gap_{round(gap * 1000)}", sites, strap_contacts=False)
    first = int(round((_width(sites) - gap) / 2 * 1000)) // 5 * 5 / 1000
    for centre in (first, first + gap):
        _contact_on_stripes(layout, cell, centre)
    return _write(layout, cell, folder)


def edge_reach(folder, reach, sites=23):
    """One contact on each stripe, REACH from the left edge and less from the right one."""
    layout = new_layout()
    cell = apply_template(layout, None, f"reach_{round(reach * 1000)}", sites, strap_contacts=False)
    _contact_on_stripes(layout, cell, reach)
    return _write(layout, cell, folder)


# RH.CS.b
def devices(folder, joint):
    layout = new_layout()
    cell = apply_template(layout, None, "devices_joint" if joint else "devices_apart", 8)
    _devices(layout, cell, _width(8), pmos_low=joint)
    return _write(layout, cell, folder)


# RH.GR.c
def ring_row(folder, gap):
    """Tap, a cell with an NMOS and a PMOS, tap; with GAP, a cut of that width in the cell's N+ stripe."""
    layout = new_layout()
    name = f"ring_gap_{round(gap * 1000)}" if gap else "ring_closed"
    tap = draw_tap(layout, f"{name}_tap", 2)
    middle = apply_template(layout, None, f"{name}_cell", 8)
    width = _width(8)
    _devices(layout, middle, width)
    if gap:
        cut = (width - gap) / 2
        _replace(layout, middle, "Activ", (0, T.NSTRIPE[0], width, T.NSTRIPE[1]),
                 [(0, T.NSTRIPE[0], cut, T.NSTRIPE[1]), (cut + gap, T.NSTRIPE[0], width, T.NSTRIPE[1])])
    top = layout.create_cell(name)
    x = 0
    for part, part_width in ((tap, _width(2)), (middle, width), (tap, _width(2))):
        top.insert(kdb.CellInstArray(part.cell_index(), kdb.Trans(nm(x), 0)))
        x += part_width
    return _write(layout, top, folder, mode="row")


# DR1
def dr1_cell(folder, strap_removed, floating=False):
    """A 26-site cell of the template with one inner strap, or with that strap's contacts and Metal1 taken out.
    With FLOATING the contacts stay and the strap gives way to Metal1 pads over them, cut from both rails."""
    layout = new_layout()
    name = "dr1_strap_floating" if floating else "dr1_strap_removed" if strap_removed else "dr1_intact"
    cell = apply_template(layout, None, name, DR1_SITES, inner_straps=(DR1_STRAP,))
    strap_left = DR1_STRAP + T.PADDING - CONT / 2
    contacts = _shapes_at(layout, cell, "Cont", strap_left, CONT)
    straps = _shapes_at(layout, cell, "Metal1", strap_left, CONT)
    if len(contacts) != 2 or len(straps) != 2:
        raise ValueError(f"{name}: {len(contacts)} contacts and {len(straps)} straps at the inner strap, not 2 and 2")
    if strap_removed or floating:
        for shape in straps:
            cell.shapes(layer(layout, "Metal1")).erase(shape)
    if floating:
        for shape in contacts:
            pad = shape.bbox().enlarged(0, nm(R["M1.c1"]))
            cell.shapes(layer(layout, "Metal1")).insert(pad)
    elif strap_removed:
        for shape in contacts:
            cell.shapes(layer(layout, "Cont")).erase(shape)
    return _write(layout, cell, folder)
