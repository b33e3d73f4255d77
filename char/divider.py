"""Characterisation of a divide-by-2 with no reset, from the start state that signoff is told of."""

import itertools
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from char.combinational import LOADS, NOMINAL, SLEWS, START, greatest_capacitance
from char.sequential import (CONSTRAINT_LOAD, CONSTRAINT_SLEWS, EDGE, FIRST, FIRST_STEPS, LEAK_PHASE, PROBE_STEP,
                             SPAN, STEPS, _phase, _widen, bisected, ramp)
from char.spice import CharError, header, parse_records, run_deck, subckt_lines, subckt_ports

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rhd.toml"

PULSES = ("high", "low")
SETTLED = 0.1                     # share of the supply within which Q must sit at a rail
BAND = (0.2, 0.8)                 # of the supply: Q in between is mid-rail
DWELL = 0.5e-9                    # longest time in all that Q may spend mid-rail after a pulse
SHALLOWEST = 0.8                  # narrowest pulse tried, below zero, in clock ramps: a dip to 10% of the swing
GRID_STEP = 2e-12                 # longest time step of a delay run; at 10 ps a 20 ps Q edge reads 11% slow
LEAD = 2                          # full clock cycles before the measured edges, a whole cycle of a divide-by-2
LEAD_EDGES = tuple(f"j{number}" for number in range(1, 2 * LEAD + 1))

# WINDOWS OF THE GRID RUN, each from an edge to the next, and the (CLK, state) that it ends in
WINDOWS = (("w1", "k1", "k2", (1, 1)), ("w2", "k2", "k3", (0, 1)), ("w3", "k3", "k4", (1, 0)),
           ("w4", "k4", "stop", (0, 0)))


@dataclass
class DividerResult:
    name: str
    corner: object
    slews: tuple
    loads: tuple
    constraint_slews: tuple
    clock: str
    output: dict                  # output pin: IQ or IQN
    start: dict                   # net: level at power-up, which is state 0
    delay_rise: list
    delay_fall: list
    slew_rise: list
    slew_fall: list
    energy_rise: list             # pJ of a Q edge, clock slew by load
    energy_fall: list
    clock_energy: dict            # fall, pJ by clock slew with Q steady
    pulse: dict                   # high and low, ns by clock slew, no less than zero
    capacitance: dict             # pin: (rise, fall) in pF
    leakage: list                 # (state as a dict, power in pW with the clock stopped)
    found: dict = field(default_factory=dict)     # pulse widths as bisected from each state, kind: {full edges
                                                  # before it: [ns by clock slew]}, below zero where a dip moves it
    area: float = 0.0


# DECLARATIONS

def read_view(cell, root=ROOT):
    """cells/CELL/cell.toml as a table, and its path."""
    path = Path(root) / "cells" / cell / "cell.toml"
    if not path.is_file():
        raise CharError(f"no logic view at {path}")
    try:
        return tomllib.loads(path.read_text()), path
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None


def logic_view(cell, root=ROOT):
    """The [divider] table of cells/CELL/cell.toml, or {} for a cell that has none."""
    view, path = read_view(cell, root)
    table = view.get("divider")
    if table is None:
        return {}
    pins = view.get("pins", {})
    if not isinstance(table, dict) or set(table) != {"clocked_on", "output"}:
        raise CharError(f"{path}: [divider] needs exactly clocked_on and output")
    if pins.get(table["clocked_on"]) != "input" or [pin for pin, kind in pins.items() if kind == "input"] != [table["clocked_on"]]:
        raise CharError(f"{path}: divider clocked_on must name the only input pin, not {table['clocked_on']!r}")
    outputs = table["output"]
    if not isinstance(outputs, dict) or len(outputs) != 1:
        raise CharError(f"{path}: divider output must map its one output pin to IQ or IQN")
    for pin, state in outputs.items():
        if pins.get(pin) != "output" or pin in view.get("functions", {}):
            raise CharError(f"{path}: divider output {pin} is no output, or has a function too")
        if state not in ("IQ", "IQN"):
            raise CharError(f"{path}: divider output {pin} reads {state!r}, not IQ or IQN")
    if "flipflop" in view:
        raise CharError(f"{path}: a cell is a flipflop or a divider, not both")
    return {"clocked_on": table["clocked_on"], "output": dict(outputs)}


def declared_start(cell, config=CONFIG):
    """The start of CELL's [[cell]] entry in the signoff configuration: {net: level}."""
    config = Path(config)
    if not config.is_file():
        raise CharError(f"signoff configuration {config} is missing")
    try:
        entries = tomllib.loads(config.read_text()).get("cell", [])
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{config}: {error}") from None
    found = [entry for entry in entries if isinstance(entry, dict) and entry.get("name") == cell]
    if len(found) != 1:
        raise CharError(f"{config} has {len(found)} [[cell]] entries for {cell}, not one that declares its start")
    start = found[0].get("start")
    if not isinstance(start, dict) or not start:
        raise CharError(f"{config}: the [[cell]] entry of {cell} declares no start, so the divider has no known state")
    for net, level in start.items():
        volts(level, math.inf, f"{config}: start of {cell} at {net}")
    return dict(start)


def volts(level, vdd, what="start level"):
    """A start level: vdd, or a number of volts from 0 to the supply."""
    if isinstance(level, str) and level.strip().lower() == "vdd":
        return vdd
    try:
        value = float(level)
    except (TypeError, ValueError):
        raise CharError(f"{what} is {level!r}, not vdd or a number of volts") from None
    if not 0 <= value <= vdd:
        raise CharError(f"{what} is {value:g} V, outside the supply")
    return value


def state_level(output, state):
    """Level of an output that reads IQ or IQN, with IQ at STATE."""
    return state if output == "IQ" else 1 - state


# TIMELINES

def grid_timeline(slew_ns, load_pf, phase=None):
    """LEAD full clock cycles from the start, so that the divider runs as in use, then two more: Q leaves its start
    level at k1 and comes back at k3. Edges j1, j3, ... rise and j2, j4, ... fall."""
    rc = ramp(slew_ns)
    h = _phase(load_pf, rc) if phase is None else phase
    t = {"rc": rc}
    for number, key in enumerate(LEAD_EDGES):
        t[key] = START + number * (rc + h)
    t["k1"] = START + len(LEAD_EDGES) * (rc + h)
    t["k2"] = t["k1"] + rc + h
    t["k3"] = t["k2"] + rc + h
    t["k4"] = t["k3"] + rc + h
    t["stop"] = t["k4"] + rc + h
    return t


def pulse_positions(length):
    """(kind, full rising edges before the pulse) of each pulse trial on a cycle of LENGTH states: a high pulse
    from each state, and a low pulse whose rising edge acts on each state, after at least one full edge."""
    return [(kind, position if kind == "high" or position else length) for kind in PULSES
            for position in range(length)]


def pulse_timeline(kind, clock_slew, load_pf, before=None):
    """BEFORE full clock pulses from the start, then a narrow high pulse in the low phase, or a narrow low pulse in
    the high phase after the last full rising edge; a full edge follows each. By default a high pulse comes first
    and a low pulse after one full edge."""
    rc = ramp(clock_slew)
    h = _phase(load_pf, rc)
    period = 2 * (rc + h)
    before = (0 if kind == "high" else 1) if before is None else before
    t = {"rc": rc, "kind": kind, "before": before, "clock": [(0.0, 0)]}
    if kind not in PULSES:
        raise CharError(f"no pulse {kind!r}")
    if kind == "low" and before < 1:
        raise CharError("a low pulse follows at least one full rising edge")
    full = before if kind == "high" else before - 1
    for n in range(full):
        rise = START + n * period
        t["clock"] += [(rise, 0), (rise + rc, 1), (rise + rc + h, 1), (rise + 2 * rc + h, 0)]
    if kind == "high":
        t["pulse"] = START + before * period
        t["clock"].append((t["pulse"], 0))
        t["check"] = t["pulse"] + rc + SPAN + h
        t["after"] = [(t["check"], 0), (t["check"] + rc, 1)]
        t["stop"] = t["check"] + rc + h
    else:
        rise = START + full * period
        t["pulse"] = rise + rc + h
        t["clock"] += [(rise, 0), (rise + rc, 1), (t["pulse"], 1)]
        t["check"] = t["pulse"] + rc + SPAN + h
        t["after"] = [(t["check"], 1), (t["check"] + rc, 0), (t["check"] + rc + h, 0), (t["check"] + 2 * rc + h, 1)]
        t["stop"] = t["check"] + 2 * rc + 2 * h
    # Q is read at the end of each phase between the pulse and the next rising edge: a low pulse that leaves B
    # part way precharged lets XP3 lift the floating QB once CLK falls, so Q sags in the low phase after it.
    t["reads"] = [t["check"]] if kind == "high" else [t["check"], t["check"] + rc + h]
    return t


def divider_levels(output, count):
    """Q of a divide-by-2 after 0 to COUNT - 1 rising edges from the start."""
    return [state_level(output, number % 2) for number in range(count)]


# DECK

def _points(points, vdd):
    return " ".join(f"{time:.9g} {level * vdd:g}" if isinstance(time, float) else f"{time} {level * vdd:g}"
                    for time, level in points)


KEPT = ("good", "bad", "trial", "prev", "pass", "okgood", "okbad", "a", "e", "f", "g", "level")
EDGES = (*LEAD_EDGES, "k1", "k2", "k3", "k4")      # clock edges of a grid run, rising first


def preamble(cell, ports, corner, netlist, start, pins, sources=(), saved=(), kept=KEPT):
    """The clocked cell with its start, the clock on node clk and Q loaded on node q; PINS maps each signal port
    to its node, SOURCES drive the nodes of other inputs and SAVED names their vectors."""
    vdd = corner.vdd
    names = {"VDD": "vdd", "VSS": "0", **pins}
    if sorted(ports) != sorted(names):
        raise CharError(f"{cell} has ports {' '.join(ports)}, not {' '.join(pins)} VDD VSS")
    nets = {word.lower() for words, _ in subckt_lines(netlist, cell) for word in words[1:]}
    lines = [f"* characterisation of {cell} at {corner.name}"] + header(corner, netlist)
    lines += [
        f".param vdd={vdd} rc=10p " + " ".join(f"{key}={number + 1}n" for number, key in enumerate(EDGES)) + " cq=0",
        "vsupply vdd 0 {vdd}",
        "vinCLK clk 0 pwl(0 0 " + " ".join(f"{{{key}}} {level} {{{key}+rc}} {other}" for key, (level, other) in
                                            zip(EDGES, itertools.cycle((("0", "{vdd}"), ("{vdd}", "0"))))) + ")",
        *sources,
        "cloadQ q 0 {cq+1e-18}",
        "xdut " + " ".join(names[port] for port in ports) + f" {cell}",
    ]
    for net, level in start.items():
        if net.lower() not in nets:
            raise CharError(f"{cell}: start names {net}, which is no net of {netlist}")
        lines.append(f".ic v(xdut.{net.lower()})={volts(level, vdd, f'start of {cell} at {net}'):.9g}")
    lines += [".control", "set num_threads=1", "save " + " ".join(["clk", *saved[:1], "q", "vsupply#branch",
                                                                  "vinclk#branch", *saved[1:]])]
    return lines + [f"let {name} = 0" for name in kept]


def _preamble(cell, ports, corner, netlist, start, clock, output):
    return preamble(cell, ports, corner, netlist, start, {clock: "clk", output: "q"})


def _settings(t, load_pf):
    lines = [f"alterparam {key}={t[key]:.9g}" for key in ("rc", *EDGES)]
    step = min(max(t["rc"] / 5, 0.5e-12), GRID_STEP)
    return lines + [f"alterparam cq={load_pf * 1e-12:.6g}", "reset", f"tran 1p {t['stop']:.9g} 0 {step:.6g}"]


def _levels(t):
    """Q just before each clock edge and at the end, the proof that every edge acted."""
    lines, fields = [], []
    for number, key in enumerate(("k1", "k2", "k3", "k4", "stop")):
        lines.append(f"meas tran m_l{number} find v(q) at={t[key] - EDGE:.9g}")
        fields.append(f"l{number}=$&m_l{number}")
    return lines, fields


def _grid_lines(t, corner, i, j, load, first):
    vdd = corner.vdd
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    second = "fall" if first == "rise" else "rise"
    lines = _settings(t, load)
    levels, fields = _levels(t)
    lines += levels

    # The edges are measured only where Q toggled, so that a Q that did not is reported as such.
    above = [first == "fall", first == "rise", first == "rise", first == "fall", first == "fall"]
    lines.append("let toggled = " + " and ".join(f"(m_l{number} {'gt' if high_level else 'lt'} {half})"
                                                 for number, high_level in enumerate(above)))
    lines.append("if toggled")
    names = []
    for number, (edge, sense) in enumerate(((t["k1"], first), (t["k3"], second)), 1):
        start, end = (low, high) if sense == "rise" else (high, low)
        lines += [
            f"meas tran m_d{number} trig v(clk) val={half} td={edge - EDGE:.9g} rise=1 "
            f"targ v(q) val={half} td={edge:.9g} {sense}=1",
            f"meas tran m_s{number} trig v(q) val={start} td={edge:.9g} {sense}=1 "
            f"targ v(q) val={end} td={edge:.9g} {sense}=1",
        ]
        names += [f"d{number}", f"s{number}"]
    lines += ["else"] + [f"let m_{name} = 0" for name in names] + ["end"]
    fields += [f"{name}=$&m_{name}" for name in names]
    for name, begin, end, _ in WINDOWS:
        span = f"from={t[begin] - EDGE:.9g} to={t[end] - EDGE:.9g}"
        lines.append(f"meas tran m_q{name} integ i(vsupply) {span}")
        fields.append(f"q{name}=$&m_q{name}")
        if name in ("w1", "w2"):
            lines.append(f"meas tran m_p{name} integ i(vinCLK) {span}")
            fields.append(f"p{name}=$&m_p{name}")
    lines.append(f'echo "CHAR grid=1 i={i} j={j} {" ".join(fields)}"')
    return lines + ["destroy all"]


def _leak_lines(t, corner):
    """The current that holds each state through a long phase, and the operating point with the clock stopped."""
    vdd = corner.vdd
    lines = _settings(t, 0.0)
    for number, (name, begin, end, (clk, state)) in enumerate(WINDOWS):
        span = f"from={t[end] - 0.4 * LEAK_PHASE:.9g} to={t[end] - EDGE:.9g}"
        lines += [f"meas tran m_ls avg i(vsupply) {span}", f"meas tran m_lc avg i(vinCLK) {span}",
                  f"meas tran m_lq find v(q) at={t[end] - EDGE:.9g}"]
        lines.append(f'echo "CHAR hold={number} clk={clk} state={state} i=$&m_ls iclk=$&m_lc q=$&m_lq"')
    lines.append("destroy all")
    for clk in (0, 1):
        lines += [f"alter @vinclk[pwl] = [ 0 {clk * vdd:g} 1 {clk * vdd:g} ]", "op",
                  "let m_ls = i(vsupply)", "let m_lc = i(vinclk)",
                  f'echo "CHAR dc={clk} i=$&m_ls iclk=$&m_lc"', "destroy all"]
    return lines


def _pulse_source(t, corner, trial):
    """The clock with a pulse of TRIAL seconds between its 50% points, worked out in the control language."""
    vdd = corner.vdd
    rc, start = t["rc"], t["pulse"]
    high = t["kind"] == "high"
    lines = [f"let a = ({rc:.9g} + {trial}) / 2 - 1e-13", f"if a gt {rc - 1e-13:.9g}", f"let a = {rc - 1e-13:.9g}", "end",
             f"let e = {start:.9g} + a", f"let f = {start + rc:.9g} + {trial} - a", f"let g = {start + rc:.9g} + {trial}",
             f"let level = {vdd:g} * a / {rc:.9g}" if high else f"let level = {vdd:g} - {vdd:g} * a / {rc:.9g}"]
    points = _points(t["clock"], vdd) + f" $&e $&level $&f $&level $&g {0 if high else vdd:g}"
    if t["after"]:
        points += " " + _points(t["after"], vdd)
    return lines + [f"alter @vinclk[pwl] = [ {points} ]"]


def _relation(level, vdd):
    """The test of a Q that has settled within SETTLED of the rail of LEVEL."""
    return f"gt {(1 - SETTLED) * vdd:.6g}" if level else f"lt {SETTLED * vdd:.6g}"


def _probe(t, corner, trial, levels):
    """One trial: PASS is 1 where Q sits at the rail of LEVELS[0] before the pulse (the lead-in reached its
    state), at that of LEVELS[1] at the end of each phase after the pulse, and at that of LEVELS[2] after the next
    full rising edge, and spends less than DWELL in all between the BAND levels from the pulse to the end.

    A marginal pulse can leave the state node part way, and Q floating near mid-rail through the next phase, so
    Q must reach its rail, not merely cross 50%, and must not linger on the way.
    """
    vdd = corner.vdd
    lines = _pulse_source(t, corner, trial)
    lines += [f"tran 1p {t['stop']:.9g} 0 {PROBE_STEP:.6g}",
              f"meas tran m_b find v(q) at={t['pulse'] - EDGE:.9g}",
              f"meas tran m_e find v(q) at={t['stop'] - EDGE:.9g}",
              f"let band = (v(q) gt {BAND[0] * vdd:.6g}) and (v(q) lt {BAND[1] * vdd:.6g})",
              f"meas tran m_w integ band from={t['pulse']:.9g} to={t['stop'] - EDGE:.9g}",
              f"let pass = (m_b {_relation(levels[0], vdd)}) and (m_e {_relation(levels[2], vdd)})",
              f"let pass = pass and (m_w lt {DWELL:.6g})"]
    for read in t["reads"]:
        lines += [f"meas tran m_v find v(q) at={read - EDGE:.9g}", f"let pass = pass and (m_v {_relation(levels[1], vdd)})"]
    return lines + ["destroy all"]


def _bisection(t, corner, record, width, steps, levels, least):
    lines = []
    if isinstance(width, tuple):
        lines += [f"let good = {width[0]:.6g}", f"let bad = {width[1]:.6g}"]
    else:
        lines += [f"let good = prev + {width:.6g}", f"let bad = prev - {width:.6g}"]
    lines += [f"if bad lt {least:.6g}", f"let bad = {least:.6g}", "end"]
    lines += ["let trial = good"] + _probe(t, corner, "trial", levels) + ["let okgood = pass"]
    lines += ["let trial = bad"] + _probe(t, corner, "trial", levels) + ["let okbad = 1 - pass"]
    lines += [f"repeat {steps}", "let trial = (good + bad) / 2"] + _probe(t, corner, "trial", levels)
    lines += ["if pass", "let good = trial", "else", "let bad = trial", "end", "end"]
    return lines + [f'echo "CHAR {record} value=$&good bad=$&bad okgood=$&okgood okbad=$&okbad"', "let prev = good"]


def deck(cell, ports, corner, netlist, start, clock, output, slews=SLEWS, loads=LOADS,
         constraint_slews=CONSTRAINT_SLEWS, constraint_load=CONSTRAINT_LOAD, pulses=PULSES, first=FIRST,
         steps=(FIRST_STEPS, STEPS)):
    """Deck text and the count of records that it prints; OUTPUT is (pin, IQ or IQN)."""
    if constraint_load not in loads:
        raise CharError("the pulse width load must lie on the delay grid")
    pin, state = output
    lines = _preamble(cell, ports, corner, netlist, start, clock, pin)
    sense = "rise" if state_level(state, 1) else "fall"
    count = 0
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            lines += _grid_lines(grid_timeline(slew, load), corner, i, j, load, sense)
            count += 1
    lines += _leak_lines(grid_timeline(SLEWS[1], 0.0, phase=LEAK_PHASE), corner)
    count += len(WINDOWS) + 2
    lines += [f"alterparam cq={constraint_load * 1e-12:.6g}", "reset"]
    levels = divider_levels(state, 2 + 3)
    lines += pulse_lines(corner, [(kind, before, levels) for kind, before in pulse_positions(2)], pulses,
                         constraint_slews, constraint_load, first, steps)
    count += len(pulse_positions(2)) * len(constraint_slews)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), count


def pulse_lines(corner, positions, pulses, constraint_slews, constraint_load, first, steps, before_each=None):
    """Bisections of each pulse kind from each of POSITIONS, (kind, full edges before it, Q after each number of
    acting edges from the start), at each clock slew; record a is the position's number among those of its kind.
    BEFORE_EACH maps a position's number to control lines run before its bisections."""
    lines = []
    for number, kind in enumerate(pulses):
        mine = [(before, levels) for other, before, levels in positions if other == kind]
        for a, (before, levels) in enumerate(mine):
            lines += (before_each or {}).get((kind, a), [])
            previous = None
            for b, slew in enumerate(constraint_slews):
                t = pulse_timeline(kind, slew, constraint_load, before)
                width = first["pulse"] if previous is None else _widen((previous,), (slew,))
                # A slow clock can move the divider with a pulse that never reaches 50%, a width below zero.
                least = min(first["pulse"][1], -SHALLOWEST * ramp(slew))
                lines += _bisection(t, corner, f"pulse={number} a={a} b={b}", width,
                                    steps[0] if previous is None else steps[1], levels[before:before + 3], least)
                previous = slew
    return lines


def probe_deck(cell, ports, corner, netlist, start, clock, output, kind, clock_slew, values, load=CONSTRAINT_LOAD,
               before=None):
    """Deck of single pulse trials at VALUES in seconds, after BEFORE full edges; prints pass=1 or 0 each."""
    pin, state = output
    lines = _preamble(cell, ports, corner, netlist, start, clock, pin)
    t = pulse_timeline(kind, clock_slew, load, before)
    levels = divider_levels(state, t["before"] + 3)[t["before"]:]
    lines += [f"alterparam cq={load * 1e-12:.6g}", "reset"]
    for value in values:
        lines += [f"let trial = {value:.9g}"] + _probe(t, corner, "trial", levels)
        lines.append('echo "CHAR trial=$&trial pass=$&pass"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), len(values)


def probe(cell, corner, netlist, folder, start, logic, kind, clock_slew, values, before=None):
    """Whether the divider keeps counting through a pulse of each of VALUES (ns) after BEFORE full edges."""
    ports = subckt_ports(netlist, cell)
    output = next(iter(logic["output"].items()))
    text, count = probe_deck(cell, ports, corner, netlist, start, logic["clocked_on"], output, kind, clock_slew,
                             [value * 1e-9 for value in values], before=before)
    records = parse_records(run_deck(text, folder, f"{cell}_{corner.name}_{kind}"), count)
    return [bool(record["pass"]) for record in records]


# RUN AND ASSEMBLY

def pulse_widths(records, positions, size):
    """The bisected widths by kind, as {label: [ns by clock slew]} with POSITIONS giving (kind, label) in the order
    of the bisections, and the width that Liberty states, the greatest over the positions and no less than zero."""
    befores = {kind: [label for other, label in positions if other == kind] for kind in PULSES}
    if len({len(values) for values in befores.values()}) != 1:
        raise CharError("each pulse kind needs as many positions as the other")
    widths = bisected(records, "pulse", len(befores[PULSES[0]]) * size, PULSES, "pulse")
    found, pulse = {}, {}
    for kind in PULSES:
        found[kind] = {before: [widths[kind][a, b] for b in range(size)] for a, before in enumerate(befores[kind])}
        pulse[kind] = [max(0.0, *(found[kind][before][b] for before in befores[kind])) for b in range(size)]
    return found, pulse


def characterise(cell, logic, start, corner, netlist, folder, slews=SLEWS, loads=LOADS,
                 constraint_slews=CONSTRAINT_SLEWS, constraint_load=CONSTRAINT_LOAD):
    """Tables, pulse widths, pin capacitance and leakage of a divide-by-2 at one corner."""
    if not logic:
        raise CharError(f"{cell} has no divider in its logic view")
    ports = subckt_ports(netlist, cell)
    output = next(iter(logic["output"].items()))
    text, count = deck(cell, ports, corner, netlist, start, logic["clocked_on"], output, slews, loads,
                       constraint_slews, constraint_load)
    records = parse_records(run_deck(text, folder, f"{cell}_{corner.name}"), count)
    return assemble(cell, corner, records, logic, start, slews, loads, constraint_slews)


def _level(value, vdd):
    if value <= SETTLED * vdd:
        return 0
    if value >= (1 - SETTLED) * vdd:
        return 1
    return None


def toggles(record, state, vdd, where):
    """Q at its start level before the first edge, toggled by each rising edge and held by each falling one."""
    expected = [state_level(state, level) for level in (0, 1, 1, 0, 0)]
    found = [_level(record[f"l{number}"], vdd) for number in range(5)]
    if found[0] != expected[0]:
        raise CharError(f"{where}: Q sits at {record['l0']:.3g} V at the declared start, where {state} at state 0 "
                        f"gives {expected[0]}; the start or the output's polarity is wrong")
    for number, (got, wanted) in enumerate(zip(found, expected)):
        if got != wanted:
            raise CharError(f"{where}: Q is {record[f'l{number}']:.3g} V before clock edge {number + 1} where it must "
                            f"be at {wanted}, so the divider did not toggle on every rising edge")


def edge_tables(grid, holding, state, vdd, slews, loads):
    """Delay, slew and energy tables of Q's two edges from the grid records, and the clock's falling energy."""
    if state_level(state, 1):
        edges = {"rise": ("1", "w1"), "fall": ("2", "w3")}
    else:
        edges = {"rise": ("2", "w3"), "fall": ("1", "w1")}
    tables = {name: [[0.0] * len(loads) for _ in slews] for name in
              ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_rise", "energy_fall")}
    clock_fall = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            record, t = grid[i, j], grid_timeline(slew, load)
            energy = {}
            for name, begin, end, after in WINDOWS:
                energy[name] = -record[f"q{name}"] * vdd - holding[after] * (t[end] - t[begin])
            for edge, (number, window) in edges.items():
                tables[f"delay_{edge}"][i][j] = record[f"d{number}"] * 1e9
                tables[f"slew_{edge}"][i][j] = record[f"s{number}"] * 1e9
                charged = load * 1e-12 * vdd * vdd if edge == "rise" else 0.0
                tables[f"energy_{edge}"][i][j] = (energy[window] - charged) * 1e12
            if j == 0:
                # Every rising edge moves Q, so the clock's own energy is that of its falling edges, one in each state.
                clock_fall.append((energy["w2"] + energy["w4"]) / 2 * 1e12)
    return tables, clock_fall


def assemble(cell, corner, records, logic, start, slews, loads, constraint_slews):
    vdd = corner.vdd
    pin, state = next(iter(logic["output"].items()))

    grid = {}
    for record in records:
        if "grid" in record:
            grid[int(record["i"]), int(record["j"])] = record
    if len(grid) != len(slews) * len(loads):
        raise CharError(f"{cell}: clock-to-Q grid lacks points")
    for (i, j), record in sorted(grid.items()):
        toggles(record, state, vdd, f"{cell} at {corner.name}, {slews[i]} ns and {loads[j]} pF")

    stopped = {}
    for record in (record for record in records if "dc" in record):
        clk = int(record["dc"])
        if clk in stopped:
            raise CharError(f"{cell}: operating point with CLK={clk} appears twice")
        stopped[clk] = (-record["i"] * vdd - record["iclk"] * vdd * clk) * 1e12
    if sorted(stopped) != [0, 1]:
        raise CharError(f"{cell}: {len(stopped)} operating points where one at each clock level was due")

    leakage, holding, seen = [], {}, set()
    for record in (record for record in records if "hold" in record):
        clk, held = int(record["clk"]), int(record["state"])
        level = _level(record["q"], vdd)
        if level != state_level(state, held):
            raise CharError(f"{cell}: Q is {record['q']:.3g} V at the end of hold phase {int(record['hold'])}, "
                            f"where state {held} gives {state_level(state, held)}")
        if (clk, held) in seen:
            raise CharError(f"hold state CLK={clk} {pin}={level} appears twice")
        seen.add((clk, held))
        holding[clk, held] = -record["i"] * vdd - record["iclk"] * vdd * clk
        leakage.append(({logic["clocked_on"]: clk, pin: level}, stopped[clk]))
    if len(leakage) != len(WINDOWS):
        raise CharError(f"{cell}: {len(leakage)} hold states where {len(WINDOWS)} were due")

    tables, clock_fall = edge_tables(grid, holding, state, vdd, slews, loads)
    nominal = grid[min(NOMINAL[0], len(slews) - 1), min(NOMINAL[1], len(loads) - 1)]
    capacitance = greatest_capacitance([(logic["clocked_on"], abs(nominal["pw1"]) / vdd * 1e12,
                                         abs(nominal["pw2"]) / vdd * 1e12)])

    found, pulse = pulse_widths(records, pulse_positions(2), len(constraint_slews))
    return DividerResult(cell, corner, tuple(slews), tuple(loads), tuple(constraint_slews), logic["clocked_on"],
                         dict(logic["output"]), dict(start), tables["delay_rise"], tables["delay_fall"],
                         tables["slew_rise"], tables["slew_fall"], tables["energy_rise"], tables["energy_fall"],
                         {"fall": clock_fall}, pulse, capacitance, leakage, found)
