"""Verilog models written from the typical Liberty file, with specify delays at a stated point."""

import argparse
import sys
from pathlib import Path

from char.corners import CornerError, load_corners
from char.divider import CONFIG, declared_start
from char.liberty_read import LibertyError, read, table
from char.logic import LogicError, parse
from char.spice import CharError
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


def assignment(name, pin):
    """The continuous assignment of an output pin from its Liberty function."""
    function = pin.attributes.get("function")
    if not function:
        raise VerilogError(f"{name}: output {pin.args[0]} has no function")
    text = expression(parse(function))
    if text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    return f"  assign {pin.args[0]} = {text};"


def _delay(timing, kind):
    index_1, index_2, rows = table(timing.one(kind))
    return interpolate(index_1, index_2, rows, NOMINAL_SLEW, NOMINAL_LOAD)


def _constraint(timing, kind):
    index_1, index_2, rows = table(timing.one(kind))
    return interpolate(index_1, index_2, rows, NOMINAL_SLEW, NOMINAL_SLEW)


def latest(values):
    """The greatest of a constraint's values by data edge, with the edge that sets it."""
    if not values:
        raise VerilogError("no data edge to pick a constraint from")
    edge = max(values, key=lambda name: values[name])
    return values[edge], edge


def flipflop(cell_group, description):
    """A rising-edge D flip-flop with its clock-to-Q paths, setup and hold at the nominal point."""
    name = cell_group.args[0]
    ff = cell_group.one("ff")
    clock, data = ff.attributes.get("clocked_on"), ff.attributes.get("next_state")
    if not clock or not data or len(ff.args) != 2:
        raise VerilogError(f"{name}: ff group lacks its states, clocked_on or next_state")
    state, inverse = ff.args
    pins = cell_group.find("pin")
    inputs = [pin.args[0] for pin in pins if pin.attributes.get("direction") == "input"]
    outputs = [pin.args[0] for pin in pins if pin.attributes.get("direction") == "output"]
    if sorted(inputs) != sorted([clock, data]):
        raise VerilogError(f"{name}: inputs {', '.join(inputs)} are not the clock {clock} and data {data}")
    lines = [f"// {description}, written by char/verilog.py from the typical Liberty; do not edit.",
             "`timescale 1ns/1ps", f"module {name} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {pin};" for pin in inputs] + [f"  output {pin};" for pin in outputs]
    lines += [f"  reg {state};", f"  wire {inverse} = ~{state};", "",
              f"  always @(posedge {clock})", f"    {state} <= {data};"]
    paths, checks = [], {}
    for pin in pins:
        direction = pin.attributes.get("direction")
        if direction == "output":
            function = pin.attributes.get("function")
            if function not in (state, inverse):
                raise VerilogError(f"{name}: output {pin.args[0]} reads {function!r}, not {state} or {inverse}")
            lines.append(f"  buf ({pin.args[0]}, {function});")
            for timing in pin.find("timing"):
                if timing.attributes.get("timing_type") != "rising_edge":
                    continue
                rise, fall = _delay(timing, "cell_rise"), _delay(timing, "cell_fall")
                polarity = "+" if function == state else "-"
                paths.append(f"    (posedge {clock} => ({pin.args[0]} {polarity}: {data})) = ({rise:.4f}, {fall:.4f});")
        elif pin.args[0] == data:
            for timing in pin.find("timing"):
                kind = timing.attributes.get("timing_type")
                if kind in ("setup_rising", "hold_rising"):
                    checks[kind] = {edge: _constraint(timing, f"{edge}_constraint") for edge in ("rise", "fall")}
    if not paths or set(checks) != {"setup_rising", "hold_rising"}:
        raise VerilogError(f"{name}: Liberty lacks a rising_edge arc, a setup_rising or a hold_rising table")
    setup, _ = latest(checks["setup_rising"])
    hold, _ = latest(checks["hold_rising"])
    lines += ["", "  specify",
              f"    // delays at {NOMINAL_SLEW} ns clock slew and {NOMINAL_LOAD} pF load; setup and hold at "
              f"{NOMINAL_SLEW} ns data and clock slew, the later data edge", *paths,
              f"    $setuphold(posedge {clock}, {data}, {setup:.4f}, {hold:.4f});", "  endspecify"]
    return "\n".join(lines + ["endmodule", ""])


def divides(cell_group):
    """Whether the cell's one ff group takes the inverse of its own state at each clock edge."""
    groups = cell_group.find("ff")
    return len(groups) == 1 and len(groups[0].args) == 2 and groups[0].attributes.get("next_state") == groups[0].args[1]


def divider(cell_group, description, start):
    """A divide-by-2 whose state starts at the parameter START, by default the declared start (state 0)."""
    name = cell_group.args[0]
    if not start:
        raise VerilogError(f"{name}: a divider with no declared start has no defined initial state")
    ff = cell_group.one("ff")
    clock, (state, inverse) = ff.attributes.get("clocked_on"), ff.args
    pins = cell_group.find("pin")
    inputs = [pin.args[0] for pin in pins if pin.attributes.get("direction") == "input"]
    outputs = [pin.args[0] for pin in pins if pin.attributes.get("direction") == "output"]
    if not clock or inputs != [clock]:
        raise VerilogError(f"{name}: inputs {', '.join(inputs)} are not the clock {clock} alone")
    nets = ", ".join(f"{net} at {level}" for net, level in start.items())
    lines = [f"// {description}, written by char/verilog.py from the typical Liberty; do not edit.",
             "`timescale 1ns/1ps", f"module {name} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {pin};" for pin in inputs] + [f"  output {pin};" for pin in outputs]
    lines += [f"  parameter START = 1'b0;          // {state} at power-up; 0 is the declared start, {nets}",
              f"  reg {state};", f"  wire {inverse} = ~{state};", "",
              f"  initial {state} = START;", f"  always @(posedge {clock})", f"    {state} <= {inverse};"]
    paths = []
    for pin in pins:
        if pin.attributes.get("direction") != "output":
            continue
        function = pin.attributes.get("function")
        if function not in (state, inverse):
            raise VerilogError(f"{name}: output {pin.args[0]} reads {function!r}, not {state} or {inverse}")
        lines.append(f"  buf ({pin.args[0]}, {function});")
        for timing in pin.find("timing"):
            if timing.attributes.get("timing_type") == "rising_edge":
                rise, fall = _delay(timing, "cell_rise"), _delay(timing, "cell_fall")
                paths.append(f"    (posedge {clock} => ({pin.args[0]} : {inverse})) = ({rise:.4f}, {fall:.4f});")
    if not paths:
        raise VerilogError(f"{name}: Liberty lacks a rising_edge arc")
    lines += ["", "  specify", f"    // delays at {NOMINAL_SLEW} ns clock slew and {NOMINAL_LOAD} pF load", *paths, "  endspecify"]
    return "\n".join(lines + ["endmodule", ""])


def statetable_rows(group):
    """Inputs, internal nodes and the rows of a statetable group, each row as (inputs, now, next) word lists."""
    if len(group.args) != 2:
        raise VerilogError("a statetable names its inputs and its internal nodes")
    inputs, nodes = group.args[0].split(), group.args[1].split()
    rows = []
    for text in group.attributes.get("table", "").strip('"').replace("\\", " ").split(","):
        parts = [part.split() for part in text.split(":")]
        if len(parts) != 3 or [len(part) for part in parts] != [len(inputs), len(nodes), len(nodes)]:
            raise VerilogError(f"statetable row {text.strip()!r} does not read INPUTS : NODES : NEXT")
        rows.append(tuple(parts))
    if not rows:
        raise VerilogError("the statetable has no rows")
    return inputs, nodes, rows


def prescaler(cell_group, description, start):
    """A state machine on a rising clock edge, from a statetable whose rows other than rising ones keep the state.

    Its state starts at the parameter START, by default state 0, the one start that signoff is told of.
    """
    name = cell_group.args[0]
    inputs, nodes, rows = statetable_rows(cell_group.one("statetable"))
    pins = cell_group.find("pin")
    clocks = [pin.args[0] for pin in pins if pin.attributes.get("clock") == "true"]
    if len(clocks) != 1 or clocks[0] not in inputs:
        raise VerilogError(f"{name}: the statetable's inputs hold no single clock pin")
    clock = clocks[0]
    column = inputs.index(clock)
    others = [pin for pin in inputs if pin != clock]
    cases = {}
    for row_inputs, now, after in rows:
        if row_inputs[column] == "~R" and set(after) == {"N"}:
            continue
        if row_inputs[column] != "R" or any(word not in ("L", "H") for word in
                                              [*row_inputs[:column], *row_inputs[column + 1:], *now, *after]):
            raise VerilogError(f"{name}: statetable row {' '.join(row_inputs)} : {' '.join(now)} : {' '.join(after)} "
                               "is neither a rising clock edge over known levels nor a row that keeps the state")
        key = "".join("1" if word == "H" else "0" for word in [*(w for k, w in enumerate(row_inputs) if k != column), *now])
        if key in cases:
            raise VerilogError(f"{name}: statetable gives the state after {key} twice")
        cases[key] = "".join("1" if word == "H" else "0" for word in after)
    width = len(others) + len(nodes)
    if len(cases) != 2 ** width:
        raise VerilogError(f"{name}: statetable gives {len(cases)} of the {2 ** width} rising-edge rows")
    if not start:
        raise VerilogError(f"{name}: a prescaler with no declared start has no defined initial state")
    inputs_ordered = [pin.args[0] for pin in pins if pin.attributes.get("direction") == "input"]
    outputs = [pin.args[0] for pin in pins if pin.attributes.get("direction") == "output"]
    size = len(nodes)
    state = "{" + ", ".join(nodes) + "}"
    declared = ", ".join(f"{net} at {level}" for net, level in start.items())
    lines = [f"// {description}, written by char/verilog.py from the typical Liberty; do not edit.",
             "`timescale 1ns/1ps", f"module {name} ({', '.join(inputs_ordered + outputs)});"]
    lines += [f"  input {pin};" for pin in inputs_ordered] + [f"  output {pin};" for pin in outputs]
    lines += [f"  // {state} at power-up. The cell has no reset and can power up in any state; the default is state 0,",
              f"  // the start declared to signoff ({declared}).",
              f"  parameter [{size - 1}:0] START = {size}'b{'0' * size};",
              "  reg " + ", ".join(nodes) + ";", "",
              f"  initial {state} = START;", "",
              f"  always @(posedge {clock})",
              f"    case ({{{', '.join(others + nodes)}}})"]
    for key in sorted(cases):
        lines.append(f"      {width}'b{key}: {state} <= {size}'b{cases[key]};")
    lines += [f"      default: {state} <= {size}'b{'x' * size};", "    endcase"]
    paths, checks = [], {}
    for pin in pins:
        direction = pin.attributes.get("direction")
        if direction == "output":
            lines.append(assignment(name, pin))
            for timing in pin.find("timing"):
                if timing.attributes.get("timing_type") == "rising_edge":
                    rise, fall = _delay(timing, "cell_rise"), _delay(timing, "cell_fall")
                    paths.append(f"    (posedge {clock} => ({pin.args[0]} : {nodes[0]})) = ({rise:.4f}, {fall:.4f});")
        elif direction == "input" and pin.args[0] != clock:
            for timing in pin.find("timing"):
                kind = timing.attributes.get("timing_type")
                if kind in ("setup_rising", "hold_rising"):
                    values = {edge: _constraint(timing, f"{edge}_constraint") for edge in ("rise", "fall")}
                    checks.setdefault(pin.args[0], {})[kind] = latest(values)[0]
    if not paths:
        raise VerilogError(f"{name}: Liberty lacks a rising_edge arc")
    for pin in others:
        if set(checks.get(pin, {})) != {"setup_rising", "hold_rising"}:
            raise VerilogError(f"{name}: Liberty lacks the setup_rising or hold_rising table of {pin}")
    lines += ["", "  specify",
              f"    // delays at {NOMINAL_SLEW} ns clock slew and {NOMINAL_LOAD} pF load; setup and hold at "
              f"{NOMINAL_SLEW} ns slews, the later edge", *paths]
    for pin in others:
        lines.append(f"    $setuphold(posedge {clock}, {pin}, {checks[pin]['setup_rising']:.4f}, "
                     f"{checks[pin]['hold_rising']:.4f});")
    lines.append("  endspecify")
    return "\n".join(lines + ["endmodule", ""])


def module(cell_group, description, start=None):
    name = cell_group.args[0]
    if divides(cell_group):
        return divider(cell_group, description, start)
    if cell_group.find("statetable"):
        return prescaler(cell_group, description, start)
    if cell_group.find("ff"):
        return flipflop(cell_group, description)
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
        lines += ["", assignment(name, pin)]
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            rise, fall = _delay(timing, "cell_rise"), _delay(timing, "cell_fall")
            paths.append(f"    ({related} => {pin.args[0]}) = ({rise:.4f}, {fall:.4f});")
    if paths:
        lines += ["", "  specify",
                  f"    // rise and fall at {NOMINAL_SLEW} ns input slew and {NOMINAL_LOAD} pF load", *paths,
                  "  endspecify"]
    return "\n".join(lines + ["endmodule", ""])


def write(liberty, cells, out_dir, config=CONFIG):
    library = read(liberty)
    for cell in cells:
        groups = library.find("cell", cell)
        if len(groups) != 1:
            raise VerilogError(f"{liberty} has no cell {cell}")
        start = declared_start(cell, config) if divides(groups[0]) or groups[0].find("statetable") else None
        out = Path(out_dir) / f"{cell}.v"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(module(groups[0], load_cell(cell).description, start))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write Verilog models from the typical Liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", help="Liberty file (default build/lib/tt/ of the typical corner)")
    parser.add_argument("--out", default="build/verilog")
    parser.add_argument("--config", default=str(CONFIG), help="signoff configuration that declares each divider's start")
    args = parser.parse_args(argv)
    try:
        corners = load_corners()
        if "tt" not in corners:
            raise VerilogError("the locked specification has no typical corner tt")
        liberty = args.lib or f"build/lib/tt/{corners['tt'].liberty}.lib"
        write(liberty, args.cells, args.out, args.config)
    except (VerilogError, LibertyError, LogicError, TableError, CellError, CornerError, CharError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
