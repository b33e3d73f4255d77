"""Between grid points: ngspice at the centre of every grid cell against the interpolated Liberty table."""

import argparse
import sys
from pathlib import Path

from char.combinational import LOADS, SLEWS, characterise
from char.corners import load_corners
from char.spice import CharError
from char.table import interpolate
from layout.cells import CellError, load_cell

# OUR BOUND BETWEEN GRID POINTS
# signoff compares a cell library's tables with ngspice only at grid points, so the centres are bounded here.
RELATIVE = 0.05
ABSOLUTE_NS = 0.002
KINDS = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")


def within(table_ns, spice_ns):
    """True where the table value is within 5% or 2 ps of ngspice, whichever is looser."""
    return abs(table_ns - spice_ns) <= max(RELATIVE * abs(spice_ns), ABSOLUTE_NS)


def midpoints(index):
    return tuple((low + high) / 2 for low, high in zip(index, index[1:]))


def check(cell, corner_name, netlist, folder, slews=SLEWS, loads=LOADS):
    """Rows (arc, kind, slew, load, table, ngspice, within) at every grid cell centre."""
    corner = load_corners()[corner_name]
    spec = load_cell(cell)
    grid = characterise(cell, spec, corner, netlist, Path(folder) / "grid", slews=slews, loads=loads)
    centres = characterise(cell, spec, corner, netlist, Path(folder) / "centres",
                           slews=midpoints(slews), loads=midpoints(loads))
    rows = []
    for grid_arc, centre_arc in zip(grid.arcs, centres.arcs):
        for kind in KINDS:
            table, measured = getattr(grid_arc, kind), getattr(centre_arc, kind)
            for i, slew in enumerate(midpoints(slews)):
                for j, load in enumerate(midpoints(loads)):
                    value = interpolate(slews, loads, table, slew, load)
                    spice = measured[i][j]
                    rows.append((f"{grid_arc.related}-{grid_arc.output}", kind, slew, load, value, spice,
                                 within(value, spice)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the grid between its points")
    parser.add_argument("cell")
    parser.add_argument("--corner", action="append", dest="corners")
    parser.add_argument("--netlist-dir", default="build/extracted")
    parser.add_argument("--work", default="build/char/midpoints")
    args = parser.parse_args(argv)
    missed = 0
    try:
        for name in args.corners or list(load_corners()):
            rows = check(args.cell, name, Path(args.netlist_dir) / f"{args.cell}.spice", Path(args.work) / name)
            worst = max(rows, key=lambda row: abs(row[4] - row[5]) / max(RELATIVE * abs(row[5]), ABSOLUTE_NS))
            bad = [row for row in rows if not row[6]]
            missed += len(bad)
            print(f"{args.cell} {name}: {len(rows) - len(bad)} of {len(rows)} centres within 5% or 2 ps; "
                  f"nearest the bound {worst[1]} at {worst[2]:.4g} ns, {worst[3]:.4g} pF: "
                  f"table {worst[4] * 1000:.2f} ps, ngspice {worst[5] * 1000:.2f} ps")
            for row in bad:
                print(f"  miss {row[0]} {row[1]} at {row[2]:.4g} ns, {row[3]:.4g} pF: "
                      f"table {row[4] * 1000:.2f} ps, ngspice {row[5] * 1000:.2f} ps")
    except (CharError, CellError) as error:
        print(f"midpoints: {error}", file=sys.stderr)
        return 1
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
