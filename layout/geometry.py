"""Shared helpers for drawing on the kit layers with klayout.db."""

from pathlib import Path

import klayout.db as kdb

from tech.sg13g2_rhd import LAYERS

DBU = 0.001


def nm(value):
    return int(round(value / DBU))


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(x0, y0, x1, y1):
    return kdb.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))


def add_box(layout, cell, name, x0, y0, x1, y1):
    cell.shapes(layer(layout, name)).insert(box(x0, y0, x1, y1))


def add_label(layout, cell, net, x, y):
    """Pin label on Metal1 text, as the kit's LVS deck reads it."""
    cell.shapes(layer(layout, "Metal1.text")).insert(kdb.Text(net, kdb.Trans(nm(x), nm(y))))


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layer(layout, name)))


def read_layout(gds, error):
    """The layout of a GDS file; a missing or unreadable file raises ERROR."""
    gds = Path(gds)
    if not gds.is_file():
        raise error(f"layout {gds} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as failure:
        raise error(f"{gds} is no readable layout: {failure}") from None
    return layout


def read_cell(gds, cell_name, error):
    """Layout and cell CELL_NAME of a GDS file; a missing, unreadable or wrong file raises ERROR."""
    layout = read_layout(gds, error)
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(f"{gds} holds no cell {cell_name}")
    return layout, cell
