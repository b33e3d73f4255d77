"""Our characteriser on a kit cell, entry by entry against the kit's own Liberty tables."""

import argparse
import statistics
import sys
from pathlib import Path
from types import SimpleNamespace

from char.combinational import characterise
from char.corners import load_corners
from char.liberty_read import LibertyError, read, table
from char.spice import CharError, kit_root

KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib"}
TABLES = {"cell_rise": "delay_rise", "cell_fall": "delay_fall",
          "rise_transition": "slew_rise", "fall_transition": "slew_fall"}


class ReferenceError(Exception):
    pass


def kit_cell(cell, corner_name):
    """The kit's Liberty group of CELL, its logic and its index grid."""
    if corner_name not in KIT_LIBERTY:
        raise ReferenceError(f"no kit Liberty is named for corner {corner_name}")
    library = read(kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner_name])
    group = library.one("cell", cell)
    directions, functions = {}, {}
    for pin in group.find("pin"):
        directions[pin.args[0]] = pin.attributes["direction"]
        if "function" in pin.attributes:
            functions[pin.args[0]] = pin.attributes["function"]
    for pin in group.find("pin"):
        for timing in pin.find("timing"):
            slews, loads, _ = table(timing.one("cell_rise"))
            return group, SimpleNamespace(directions=directions, functions=functions), tuple(slews), tuple(loads)
    raise ReferenceError(f"kit cell {cell} has no timing arc")


def compare(cell, corner_name, netlist, folder):
    """Relative error of every delay and slew entry, as (table, arc, i, j, ours, kit, error)."""
    corner = load_corners()[corner_name]
    group, spec, slews, loads = kit_cell(cell, corner_name)
    result = characterise(cell, spec, corner, netlist, folder, slews=slews, loads=loads)
    rows = []
    for arc in result.arcs:
        kit_timing = [timing for timing in group.one("pin", arc.output).find("timing")
                      if timing.attributes.get("related_pin") == arc.related]
        if len(kit_timing) != 1:
            raise ReferenceError(f"kit cell {cell} has {len(kit_timing)} arcs from {arc.related} to {arc.output}")
        for kit_name, ours_name in TABLES.items():
            kit_slews, kit_loads, kit_values = table(kit_timing[0].one(kit_name))
            if (tuple(kit_slews), tuple(kit_loads)) != (slews, loads):
                raise ReferenceError(f"kit table {kit_name} of {cell} has another grid")
            ours = getattr(arc, ours_name)
            for i, row in enumerate(kit_values):
                for j, kit in enumerate(row):
                    error = (ours[i][j] - kit) / kit
                    rows.append((kit_name, f"{arc.related}-{arc.output}", i, j, ours[i][j], kit, error))
    return rows


def summary(rows):
    errors = [abs(row[-1]) for row in rows]
    if not errors:
        raise ReferenceError("no entry was compared")
    return statistics.median(errors), max(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare our tables of a kit cell with the kit's")
    parser.add_argument("cell", nargs="?", default="sg13g2_inv_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist-dir", default="build/extracted")
    parser.add_argument("--work", default="build/char/reference")
    parser.add_argument("--csv", help="write every entry to this file")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.cell, args.corner, Path(args.netlist_dir) / f"{args.cell}.spice", Path(args.work))
        median, largest = summary(rows)
    except (ReferenceError, CharError, LibertyError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    if args.csv:
        lines = ["table,arc,slew_index,load_index,ours_ns,kit_ns,error"]
        lines += [f"{a},{b},{i},{j},{ours:.6g},{kit:.6g},{error:.4f}" for a, b, i, j, ours, kit, error in rows]
        Path(args.csv).write_text("\n".join(lines) + "\n")
    for name in TABLES:
        part = [abs(row[-1]) for row in rows if row[0] == name]
        print(f"{name}: median {statistics.median(part) * 100:.1f}%, largest {max(part) * 100:.1f}%")
    print(f"all {len(rows)} entries: median {median * 100:.1f}%, largest {largest * 100:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
