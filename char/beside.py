"""One of our cells beside a kit cell, read from both Liberty files at a common point."""

import argparse
import sys

from char.corners import load_corners
from char.liberty_read import LibertyError, read, table
from char.reference import KIT_LIBERTY
from char.spice import CharError, kit_root
from char.table import TableError, interpolate

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY = ("rise_power", "fall_power")


def figures(cell_group, output, related, slew, load):
    """Area, leakage, input capacitance, delays and slews in ps, and energies in fJ at (SLEW, LOAD)."""
    pin = cell_group.one("pin", output)
    timing = [group for group in pin.find("timing") if group.attributes.get("related_pin") == related]
    power = [group for group in pin.find("internal_power") if group.attributes.get("related_pin") == related]
    if len(timing) != 1 or len(power) != 1:
        raise LibertyError(f"{cell_group.args[0]} has no single arc from {related} to {output}")
    values = {
        "area_um2": float(cell_group.attributes["area"]),
        "leakage_pw": float(cell_group.attributes["cell_leakage_power"]),
        "input_ff": float(cell_group.one("pin", related).attributes["capacitance"]) * 1000,
    }
    for name in TIMING:
        values[f"{name}_ps"] = interpolate(*table(timing[0].one(name)), slew, load) * 1000
    for name in ENERGY:
        values[f"{name}_fj"] = interpolate(*table(power[0].one(name)), slew, load) * 1000
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="our cell beside a kit cell at one point of both tables")
    parser.add_argument("cell")
    parser.add_argument("kit_cell")
    parser.add_argument("--output", default="Y")
    parser.add_argument("--related", default="A")
    parser.add_argument("--slew", type=float, default=0.0966, help="ns, a point of the kit's index")
    parser.add_argument("--load", type=float, default=0.0234, help="pF, a point of the kit's index")
    args = parser.parse_args(argv)
    try:
        ours = read(f"build/lib/tt/{load_corners()['tt'].liberty}.lib").one("cell", args.cell)
        kit = read(kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY["tt"]).one("cell", args.kit_cell)
        mine = figures(ours, args.output, args.related, args.slew, args.load)
        theirs = figures(kit, args.output, args.related, args.slew, args.load)
    except (LibertyError, TableError, CharError) as error:
        print(f"beside: {error}", file=sys.stderr)
        return 1
    print(f"| figure at {args.slew} ns, {args.load} pF, tt | {args.cell} | {args.kit_cell} |")
    print("|---|---|---|")
    for name in mine:
        print(f"| {name} | {mine[name]:.4g} | {theirs[name]:.4g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
