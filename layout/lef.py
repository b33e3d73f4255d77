"""LEF abstracts written from the finished GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from layout.geometry import layer, nm, read_cell, region
from tech import template as T

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
INNER_LAYERS = ("Metal2",)         # cell wiring above the pin layer, all obstruction
CLASSES = {"drawn": "CORE", "lclayout": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


class LefError(Exception):
    pass


def schematic_ports(path, cell):
    """Ports of CELL's subckt, in order, from a SPICE schematic."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"schematic {path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise LefError(f"{path} has no .subckt {cell}")


def _um(value):
    text = f"{value * 0.001:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _rects(polygon):
    for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
        box = part.bbox()
        if part.num_points() != 4 or kdb.Polygon(box) != part:
            raise LefError(f"metal shape at {box} is not rectilinear")
        yield box


def read_pins(gds, cell_name, ports):
    """Metal1 polygons by pin name, and the rest as obstruction."""
    layout, cell = read_cell(gds, cell_name, LefError)
    metal = region(layout, cell, "Metal1").merged()
    boundary = region(layout, cell, "prBoundary").bbox()
    if boundary.empty():
        raise LefError(f"{cell_name} has no prBoundary")

    owners = {}
    texts = cell.begin_shapes_rec(layer(layout, "Metal1.text"))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text():
            text = shape.text.transformed(texts.trans())
            net = text.string
            point = kdb.Point(text.x, text.y)
            hits = [index for index, polygon in enumerate(metal.each()) if polygon.inside(point)]
            if net not in ports:
                raise LefError(f"{cell_name}: label {net} is no port of the schematic")
            if not hits:
                raise LefError(f"{cell_name}: label {net} does not lie on Metal1")
            if hits[0] in owners and owners[hits[0]] != net:
                raise LefError(f"{cell_name}: label {net} lies on the metal of {owners[hits[0]]}")
            if net in owners.values() and owners.get(hits[0]) != net:
                raise LefError(f"{cell_name}: label {net} lies on two unjoined pieces of Metal1")
            owners[hits[0]] = net
        texts.next()
    missing = [port for port in ports if port not in owners.values()]
    if missing:
        raise LefError(f"{cell_name}: no label for {', '.join(missing)}")

    pins = {port: [] for port in ports}
    obstruction = {T.PIN_LAYER: []}
    for index, polygon in enumerate(metal.each()):
        rects = list(_rects(polygon))
        (pins[owners[index]] if index in owners else obstruction[T.PIN_LAYER]).extend(rects)
    for name in INNER_LAYERS:
        rects = [rect for polygon in region(layout, cell, name).merged().each() for rect in _rects(polygon)]
        if rects:
            obstruction[name] = rects
    return boundary, pins, obstruction


def macro_lef(gds, cell_name, ports, directions, kind):
    boundary, pins, obstruction = read_pins(gds, cell_name, ports)
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{cell_name}: prBoundary does not start at the origin")
    if boundary.height() != nm(T.CELL_HEIGHT) or boundary.width() % nm(T.SITE_WIDTH):
        raise LefError(f"{cell_name}: outline {boundary} is not a whole number of {T.SITE_NAME} sites")
    lines = [
        f"MACRO {cell_name}",
        f"  CLASS {CLASSES[kind]} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_um(boundary.width())} BY {_um(boundary.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {T.SITE_NAME} ;",
    ]
    for port in ports:
        if port in SUPPLIES:
            head = ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[port]} ;", "    SHAPE ABUTMENT ;"]
        elif port in directions:
            head = [f"    DIRECTION {directions[port].upper()} ;", "    USE SIGNAL ;"]
        else:
            raise LefError(f"{cell_name}: no direction for pin {port}")
        lines += [f"  PIN {port}"] + head + ["    PORT", f"      LAYER {T.PIN_LAYER} ;"]
        lines += [f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in pins[port]]
        lines += ["    END", f"  END {port}"]
    if any(obstruction.values()):
        lines.append("  OBS")
        for name, rects in obstruction.items():
            if rects:
                lines.append(f"    LAYER {name} ;")
                lines += [f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in rects]
        lines += ["  END"]
    lines.append(f"END {cell_name}")
    return _file(lines)


def site_lef():
    return _file([
        f"SITE {T.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {T.SITE_WIDTH:.2f} BY {T.CELL_HEIGHT:.2f} ;",
        f"END {T.SITE_NAME}",
    ])


def _file(lines):
    head = ["# Written by layout/lef.py (`make lef`) from the built GDS. Do not edit.", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(head + lines + ["", "END LIBRARY", ""])


def write_cell(name, gds_dir="build/gds", out_dir="build/lef"):
    from layout.cells import load_cell
    spec = load_cell(name)
    ports = schematic_ports(Path("cells") / name / f"{name}.spice", name)
    text = macro_lef(Path(gds_dir) / f"{name}.gds", name, ports, spec.directions, spec.kind)
    out = Path(out_dir) / f"{name}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write LEF abstracts from the built GDS")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/lef")
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "rhd_site.lef").write_text(site_lef())
    for name in args.cells:
        try:
            write_cell(name, out_dir=args.out)
        except LefError as error:
            print(f"lef: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
