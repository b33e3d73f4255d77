import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.geometry import layer, new_layout, read_cell  # noqa: E402

CONFIG = Path("signoff/rhd.toml")
TAP = "rhd_tap"
ROW = "rhd_row"


class RowError(Exception):
    pass


def library_cells(config=CONFIG):
    """Cells of the [library] table, taps and fills included."""
    config = Path(config)
    if not config.is_file():
        raise RowError(f"configuration {config} is missing")
    try:
        cells = tomllib.loads(config.read_text())["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise RowError(f"{config} holds no readable [library] cells: {error}") from None
    if not cells or not all(isinstance(name, str) for name in cells):
        raise RowError(f"{config} lists no cell names under [library] cells")
    return list(cells)


def _copy_cell(layout, layouts, name, copied):
    if name in copied:
        return copied[name]
    source_layout, source = read_cell(Path(layouts) / f"{name}.gds", name, RowError)
    if source_layout.dbu != layout.dbu:
        raise RowError(f"{name}: database unit {source_layout.dbu} differs from {layout.dbu}")
    boundary = kdb.Region(source.begin_shapes_rec(source_layout.layer(189, 0))).merged()
    if boundary.count() != 1 or not boundary[0].is_box():
        raise RowError(f"{name}: prBoundary is no single box")
    target = layout.create_cell(name)
    target.copy_tree(source)
    copied[name] = (target, boundary.bbox())
    return copied[name]


def build_row(layouts, out, cells):
    """Three abutted rows of CELLS between two taps, as the routed block stacks its rows.

    The block's first row stands upright, the second is flipped about the VDD rail that it shares
    with the first, and the third stands upright on the VSS rail that it shares with the second.
    """
    layout = new_layout()
    top = layout.create_cell(ROW)
    copied = {}
    sequence = [TAP] + list(cells) + [TAP]

    # ONE ROW
    placed = []
    x = 0
    height = None
    for name in sequence:
        cell, boundary = _copy_cell(layout, layouts, name, copied)
        if height is None:
            height = boundary.height()
        elif boundary.height() != height:
            raise RowError(f"{name} is {boundary.height()} dbu tall, unlike the {height} dbu of {sequence[0]}")
        placed.append((cell, x - boundary.left, boundary.bottom))
        x += boundary.width()

    # STACK
    for row, (mirror, shift) in enumerate(((False, 0), (True, 2 * height), (False, 2 * height))):
        for cell, dx, bottom in placed:
            if mirror:
                trans = kdb.Trans(kdb.Trans.M0, dx, shift + bottom)
            else:
                trans = kdb.Trans(kdb.Trans.R0, dx, shift - bottom)
            top.insert(kdb.CellInstArray(cell.cell_index(), trans))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def boundary_pieces(gds):
    """Merged prBoundary of a built test row, as (width, height, is a box) in um for each piece."""
    layout, cell = read_cell(gds, ROW, RowError)
    boundary = kdb.Region(cell.begin_shapes_rec(layer(layout, "prBoundary"))).merged()
    return [(piece.bbox().width() * layout.dbu, piece.bbox().height() * layout.dbu, piece.is_box())
            for piece in boundary.each()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="abutted test rows of every library cell")
    parser.add_argument("layouts", nargs="?", default="build/gds")
    parser.add_argument("--out", default="build/hardening/row.gds")
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    try:
        print(build_row(args.layouts, args.out, library_cells(args.config)))
    except RowError as error:
        print(f"row: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
