"""Characterises the library at its corners and writes one Liberty file a corner."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from char import divider, prescaler, sequential
from char.combinational import characterise
from char.corners import CornerError, load_corners
from char.liberty import library
from char.logic import LogicError
from char.spice import CharError
from char.table import TableError
from layout.cells import CellError, load_cell
from tech import template as T

COMMAND = "make liberty"
ERRORS = (CharError, CornerError, CellError, LogicError, TableError)


def area(spec):
    return round(spec.sites * T.SITE_WIDTH * T.CELL_HEIGHT, 6)


def _job(cell, corner, netlist_dir, work_dir, config):
    spec = load_cell(cell)
    netlist, folder = Path(netlist_dir) / f"{cell}.spice", Path(work_dir) / corner.name / cell
    logic, scaler = divider.logic_view(cell), prescaler.logic_view(cell)
    if logic:
        result = divider.characterise(cell, logic, divider.declared_start(cell, config), corner, netlist, folder)
    elif scaler:
        result = prescaler.characterise(cell, scaler, divider.declared_start(cell, config), corner, netlist, folder)
    else:
        run = sequential.characterise if spec.flipflop else characterise
        result = run(cell, spec, corner, netlist, folder)
    result.area = area(spec)
    return result


def build(cells, corner_names, out_dir, netlist_dir="build/extracted", work_dir="build/char", jobs=2,
          config=divider.CONFIG):
    corners = load_corners()
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise CornerError(f"no corner {', '.join(unknown)} in the locked specification")
    specs = {cell: load_cell(cell) for cell in cells}
    logic = [cell for cell in cells if specs[cell].kind in ("drawn", "lclayout")]
    plain = [(cell, area(specs[cell]), specs[cell].kind) for cell in cells if cell not in logic]
    tasks = [(cell, corners[name]) for name in corner_names for cell in logic]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(_job, cell, corner, netlist_dir, work_dir, config) for cell, corner in tasks]
        results = [future.result() for future in futures]
    for name in corner_names:
        corner = corners[name]
        text = library(corner, [result for result in results if result.corner == corner], plain, COMMAND)
        out = Path(out_dir) / name / f"{corner.liberty}.lib"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise cells and write Liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", dest="corners", help="corner name (default: all locked corners)")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the CELL.spice netlists")
    parser.add_argument("--work", default="build/char", help="folder of the decks and their output")
    parser.add_argument("--config", default=str(divider.CONFIG), help="signoff configuration that declares each divider's start")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        names = args.corners or list(load_corners())
        build(args.cells, names, args.out, netlist_dir=args.netlists, work_dir=args.work, jobs=args.jobs,
              config=args.config)
    except ERRORS as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
