"""Verilog models written from the typical Liberty file, with specify delays at a stated point."""

import argparse
import sys
from pathlib import Path

from char.corners import CornerError, load_corners
from char.liberty_read import LibertyError, read, table
from char.logic import LogicError, parse
from char.table import TableError, interpolate
from layout.cells import CellError, load_cell

# NOMINAL POINT OF THE SPECIFY DELAYS
NOMINAL_SLEW = 0.025              # ns, 20% to 80%, a grid point
NOMINAL_LOAD = 0.004              # pF, about one rhd_inv_1 input
COMMAND = "make verilog"


class VerilogError(Exception):
    pass


def expression(tree):
    kind, body = tree
    if kind == "pin":
        return body
    if kind == "const":
        return f"1'b{body}"
    if kind == "not":
        return f"~{expression(body)}" if body[0] in ("pin", "const") else f"~({expression(body)})"
    joiner = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
    return "(" + joiner.join(expression(term) for term in body) + ")"


def _delay(timing, kind):
    index_1, index_2, rows = table(timing.one(kind))
    return interpolate(index_1, index_2, rows, NOMINAL_SLEW, NOMINAL_LOAD)


def module(cell_group, description):
    name = cell_group.args[0]
    pins = cell_group.find("pin")
    inputs = [pin.args[0] for pin in pins if pin.attributes.get("direction") == "input"]
    outputs = [pin.args[0] for pin in pins if pin.attributes.get("direction") == "output"]
    lines = [f"// {description}, written by char/verilog.py from the typical Liberty; do not edit.",
             "`timescale 1ns/1ps", f"module {name} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {pin};" for pin in inputs] + [f"  output {pin};" for pin in outputs]
    paths = []
    for pin in pins:
        if pin.attributes.get("direction") != "output":
            continue
        function = pin.attributes.get("function")
        if not function:
            raise VerilogError(f"{name}: output {pin.args[0]} has no function")
        text = expression(parse(function))
        if text.startswith("(") and text.endswith(")"):
            text = text[1:-1]
        lines += ["", f"  assign {pin.args[0]} = {text};"]
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            rise, fall = _delay(timing, "cell_rise"), _delay(timing, "cell_fall")
            paths.append(f"    ({related} => {pin.args[0]}) = ({rise:.4f}, {fall:.4f});")
    if paths:
        lines += ["", "  specify",
                  f"    // rise and fall at {NOMINAL_SLEW} ns input slew and {NOMINAL_LOAD} pF load", *paths,
                  "  endspecify"]
    return "\n".join(lines + ["endmodule", ""])


def write(liberty, cells, out_dir):
    library = read(liberty)
    for cell in cells:
        groups = library.find("cell", cell)
        if len(groups) != 1:
            raise VerilogError(f"{liberty} has no cell {cell}")
        out = Path(out_dir) / f"{cell}.v"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(module(groups[0], load_cell(cell).description))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write Verilog models from the typical Liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", help="Liberty file (default build/lib/tt/ of the typical corner)")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)
    try:
        corners = load_corners()
        if "tt" not in corners:
            raise VerilogError("the locked specification has no typical corner tt")
        liberty = args.lib or f"build/lib/tt/{corners['tt'].liberty}.lib"
        write(liberty, args.cells, args.out)
    except (VerilogError, LibertyError, LogicError, TableError, CellError, CornerError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
