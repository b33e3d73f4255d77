"""Characterisation of a divide-by-2/3 prescaler with no reset, from the start state that signoff is told of.

The clock-to-Q tables and clock energy come from divide-by-2 mode, where every rising edge moves Q, so the
divider's grid runs apply unchanged. The pulse widths are bisected from every state of both cycles.
"""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from char import divider
from char.combinational import LOADS, NOMINAL, SLEWS, START, greatest_capacitance
from char.divider import (PULSES, SETTLED, WINDOWS, _grid_lines, _level, _settings, grid_timeline, pulse_lines,
                          pulse_positions, pulse_widths, state_level, toggles, volts)
from char.logic import LogicError, parse
from char.sequential import (CONSTRAINT_LOAD, CONSTRAINT_SLEWS, EDGE, FIRST, FIRST_STEPS, LEAK_PHASE, PROBE_STEP,
                             PUSHOUT, SPAN, STEPS, _phase, _widen, bisected, ramp, snake)
from char.spice import CharError, header, parse_records, run_deck, subckt_lines, subckt_ports

ROOT = Path(__file__).resolve().parent.parent

# MODE PIN EDGES: setup and hold of each edge, with Q's level after the clock edge when the cell took the level
# that the constraint asks for. From state 00 a high mode keeps the first bit low, so Q stays high.
CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
EXPECT = {"setup_rise": 1, "setup_fall": 0, "hold_rise": 0, "hold_fall": 1}
MODE_PHASE = 1e-9                 # each level of the mode pin in its energy run, with the clock low
HOLD_HIGH = 2.5e-9                # added high phase of a hold run
MODE_SETTLE = 0.5e-9              # after the first mode edge of a hold run
KEPT = ("good", "bad", "trial", "prev", "pass", "okgood", "okbad", "tcheck", "a", "e", "f", "g", "level")


@dataclass
class PrescalerResult:
    name: str
    corner: object
    slews: tuple
    loads: tuple
    constraint_slews: tuple
    clock: str
    mode: str
    output: dict                  # output pin: its function of the states
    table: list                   # statetable rows
    states: tuple                 # internal nodes
    start: dict                   # net: level at power-up, which is state 0
    delay_rise: list
    delay_fall: list
    slew_rise: list
    slew_fall: list
    energy_rise: list             # pJ of a Q edge, clock slew by load
    energy_fall: list
    clock_energy: dict            # fall, pJ by clock slew with Q steady
    mode_energy: dict             # rise and fall, pJ by mode slew with the clock low
    setup: dict                   # rise and fall mode edge, ns, mode slew by clock slew
    hold: dict
    pulse: dict                   # high and low, ns by clock slew, no less than zero
    capacitance: dict             # pin: (rise, fall) in pF
    leakage: list                 # (state as a dict, power in pW with the clock stopped)
    found: dict = field(default_factory=dict)
    area: float = 0.0


# DECLARATION

def logic_view(cell, root=ROOT):
    """The [prescaler] table of cells/CELL/cell.toml, or {} for a cell that has none."""
    view, path = divider.read_view(cell, root)
    table = view.get("prescaler")
    if table is None:
        return {}
    keys = {"clocked_on", "mode", "states", "nets", "next_state", "output"}
    if not isinstance(table, dict) or set(table) != keys:
        raise CharError(f"{path}: [prescaler] needs exactly {', '.join(sorted(keys))}")
    pins = view.get("pins", {})
    inputs = sorted(pin for pin, kind in pins.items() if kind == "input")
    if inputs != sorted([table["clocked_on"], table["mode"]]) or table["clocked_on"] == table["mode"]:
        raise CharError(f"{path}: the prescaler's inputs must be its clock and its mode pin, not {', '.join(inputs)}")
    states = table["states"]
    if (not isinstance(states, list) or len(states) != 2 or len(set(states)) != 2
            or any(state in pins for state in states)):
        raise CharError(f"{path}: a prescaler names two state bits that are no pins")
    if not isinstance(table["nets"], dict) or sorted(table["nets"]) != sorted(states):
        raise CharError(f"{path}: nets must give the schematic net of each state bit")
    if not isinstance(table["next_state"], dict) or sorted(table["next_state"]) != sorted(states):
        raise CharError(f"{path}: next_state must give each state bit's next value")
    outputs = table["output"]
    if not isinstance(outputs, dict) or len(outputs) != 1:
        raise CharError(f"{path}: a prescaler has one output, given as a function of its states")
    for pin in outputs:
        if pins.get(pin) != "output" or pin in view.get("functions", {}):
            raise CharError(f"{path}: prescaler output {pin} is no output, or has a function too")
    if "flipflop" in view or "divider" in view:
        raise CharError(f"{path}: a cell is a prescaler, a divider or a flip-flop, not two of them")
    logic = {"clocked_on": table["clocked_on"], "mode": table["mode"], "states": tuple(states),
             "nets": dict(table["nets"]), "next_state": dict(table["next_state"]), "output": dict(outputs)}
    for state in states:
        evaluate(logic["next_state"][state], {name: 0 for name in (*states, logic["mode"])}, f"{path}: {state}")
    pin, function = next(iter(outputs.items()))
    evaluate(function, {name: 0 for name in states}, f"{path}: output {pin}")
    return logic


def evaluate(function, values, what="function"):
    """Value of a Liberty function at VALUES, a dict of 0 and 1 by name."""
    try:
        tree = parse(function)
    except LogicError as error:
        raise CharError(f"{what}: {error}") from None

    def value(node):
        kind, body = node
        if kind == "pin":
            if body not in values:
                raise CharError(f"{what}: {function!r} reads {body}, which is no state bit or input here")
            return values[body]
        if kind == "const":
            return int(body)
        if kind == "not":
            return 1 - value(body)
        if kind == "and":
            return int(all(value(term) for term in body))
        if kind == "or":
            return int(any(value(term) for term in body))
        if kind == "xor":
            return sum(value(term) for term in body) % 2
        raise CharError(f"{what}: cannot evaluate {kind}")

    return value(tree)


def next_states(logic, state, mode):
    """The state after a rising clock edge from STATE, a tuple of 0 and 1, with the mode pin at MODE."""
    values = dict(zip(logic["states"], state))
    values[logic["mode"]] = mode
    return tuple(evaluate(logic["next_state"][name], values, name) for name in logic["states"])


def output_level(logic, state):
    pin, function = next(iter(logic["output"].items()))
    return evaluate(function, dict(zip(logic["states"], state)), f"output {pin}")


def statetable(logic):
    """Rows of a Liberty statetable over (clock, mode) and the state bits; edges other than a rising one keep it."""
    rows = [("~R", "-", "-", "-", "N", "N")]
    for mode in (0, 1):
        for state in itertools.product((0, 1), repeat=2):
            after = next_states(logic, state, mode)
            rows.append(("R", "LH"[mode], *("LH"[bit] for bit in state), *("LH"[bit] for bit in after)))
    return rows


def cycle(logic, mode, start):
    """States visited from START with the mode held, until one repeats: (lead-in, cycle)."""
    seen, state = [], tuple(start)
    while state not in seen:
        seen.append(state)
        state = next_states(logic, state, mode)
    at = seen.index(state)
    return seen[:at], seen[at:]


def start_state(logic, start):
    """The declared start as a state: every state bit's net must be given a level at a rail."""
    nets = {net.lower(): name for name, net in logic["nets"].items()}
    given = {net.lower(): level for net, level in start.items()}
    if sorted(given) != sorted(nets):
        raise CharError(f"the declared start sets {', '.join(sorted(given)) or 'nothing'}, not the state bits' nets "
                        f"{', '.join(sorted(nets))}")
    state = []
    for name in logic["states"]:
        level = volts(given[logic["nets"][name].lower()], 1.0, f"start of {name}")
        if level not in (0.0, 1.0):
            raise CharError(f"the declared start of {name} is {level:g}, not a rail")
        state.append(int(level))
    return tuple(state)


def check_modes(logic, start):
    """The start must lie on the divide-by-2 cycle of mode low, toggle Q on every edge there, and be the state in
    which the mode pin decides the next one, as the runs below assume."""
    lead, loop = cycle(logic, 0, start)
    if lead or len(loop) != 2:
        raise CharError(f"with the mode low, the start {start} does not lie on a cycle of two states")
    if output_level(logic, loop[0]) == output_level(logic, loop[1]):
        raise CharError("with the mode low, Q does not toggle on every rising edge")
    if next_states(logic, start, 0) == next_states(logic, start, 1):
        raise CharError(f"the mode pin does not decide the next state of the start {start}")
    _, loop = cycle(logic, 1, start)
    if len(loop) != 3:
        raise CharError("with the mode high, the states do not run a cycle of three")
    for mode in (0, 1):
        if output_level(logic, next_states(logic, start, mode)) != mode:
            raise CharError("Q after the first edge from the start is not the level of the mode pin that the edge "
                            "took, as the constraint runs expect")


def polarity(logic, start):
    """Q at the start read as a divider's output (IQ when Q is low there), and the sense of Q's first edge."""
    low = output_level(logic, start_state(logic, start)) == 0
    return ("IQ", "rise") if low else ("IQN", "fall")


# DECK

def _preamble(cell, ports, corner, netlist, start, logic):
    pins = {logic["clocked_on"]: "clk", logic["mode"]: "mc", next(iter(logic["output"])): "q"}
    references = tuple(f"ref{number}" for number in range(len(CONSTRAINT_SLEWS)))
    return divider.preamble(cell, ports, corner, netlist, start, pins, sources=("vinMC mc 0 pwl(0 0 1 0)",),
                            saved=("mc", "vinmc#branch"), kept=KEPT + references)


def _points(points, vdd):
    return " ".join(f"{time:.9g} {level * vdd:g}" if isinstance(time, float) else f"{time} {level * vdd:g}"
                    for time, level in points)


def _hold_lines(t):
    """The current that holds each state of divide-by-2 mode through a long phase."""
    lines = _settings(t, 0.0)
    for number, (name, begin, end, (clk, state)) in enumerate(WINDOWS):
        span = f"from={t[end] - 0.4 * LEAK_PHASE:.9g} to={t[end] - EDGE:.9g}"
        lines += [f"meas tran m_ls avg i(vsupply) {span}", f"meas tran m_lc avg i(vinCLK) {span}",
                  f"meas tran m_lq find v(q) at={t[end] - EDGE:.9g}"]
        lines.append(f'echo "CHAR hold={number} clk={clk} state={state} i=$&m_ls iclk=$&m_lc q=$&m_lq"')
    return lines + ["destroy all"]


def mode_timeline(slew_ns):
    """The mode pin up and down with the clock low, from the start state."""
    rm = ramp(slew_ns)
    t = {"rm": rm, "m1": START + MODE_PHASE}
    t["m2"] = t["m1"] + rm + MODE_PHASE
    t["stop"] = t["m2"] + rm + MODE_PHASE
    return t


def _mode_lines(corner, i, slew):
    """Charge from the supply and the mode source over each mode edge, the clock held low."""
    vdd = corner.vdd
    t = mode_timeline(slew)
    points = [(0.0, 0), (t["m1"], 0), (t["m1"] + t["rm"], 1), (t["m2"], 1), (t["m2"] + t["rm"], 0)]
    lines = ["alter @vinclk[pwl] = [ 0 0 1 0 ]", f"alter @vinmc[pwl] = [ {_points(points, vdd)} ]",
             f"tran 1p {t['stop']:.9g} 0 {min(max(t['rm'] / 5, 0.5e-12), 10e-12):.6g}"]
    fields = []
    for name, begin, end in (("r", t["m1"] - 0.5 * MODE_PHASE, t["m2"] - EDGE),
                             ("f", t["m2"] - 0.5 * MODE_PHASE, t["stop"] - EDGE)):
        span = f"from={begin:.9g} to={end:.9g}"
        lines += [f"meas tran m_q{name} integ i(vsupply) {span}", f"meas tran m_p{name} integ i(vinMC) {span}",
                  f"meas tran m_i{name} avg i(vsupply) from={end - 0.3 * MODE_PHASE:.9g} to={end:.9g}"]
        fields += [f"q{name}=$&m_q{name}", f"p{name}=$&m_p{name}", f"i{name}=$&m_i{name}"]
        fields.append(f"span{name}={end - begin:.9g}")
    lines += [f"meas tran m_v find v(q) at={t['stop'] - EDGE:.9g}", 'echo "CHAR mode=1 i=' + str(i) + " "
              + " ".join(fields) + ' q=$&m_v"']
    return lines + ["destroy all"]


def _stopped_lines(corner):
    """Operating points with the clock and the mode pin stopped at each level."""
    vdd = corner.vdd
    lines = []
    for clk, mode in itertools.product((0, 1), repeat=2):
        lines += [f"alter @vinclk[pwl] = [ 0 {clk * vdd:g} 1 {clk * vdd:g} ]",
                  f"alter @vinmc[pwl] = [ 0 {mode * vdd:g} 1 {mode * vdd:g} ]", "op",
                  "let m_ls = i(vsupply)", "let m_lc = i(vinclk)", "let m_lm = i(vinmc)",
                  f'echo "CHAR dc={clk} mc={mode} i=$&m_ls iclk=$&m_lc imc=$&m_lm"', "destroy all"]
    return lines


def constraint_timeline(kind, mode_slew, clock_slew, load_pf):
    """One rising clock edge k1 from the start, with room for the mode edge SPAN either side of it."""
    rc, rm = ramp(clock_slew), ramp(mode_slew)
    h = _phase(load_pf, rc, rm)
    t = {"rc": rc, "rm": rm, "kind": kind}
    t["k1"] = START + rm + SPAN
    if kind.startswith("hold"):
        # The mode pin first moves the other way and back, as it may in use. That swings A1 and the first
        # stage's stack nodes, whose coupling leaves the floating S1 below its rail and A1 quicker to follow the
        # held level's opposite.
        t["early"] = START
        t["k1"] = START + rm + MODE_SETTLE + rm + SPAN
    t["edge"] = t["k1"] + rc / 2 - rm / 2              # the mode edge's start that puts its 50% on the clock's
    # A mode edge just inside the hold window leaves A1 part way, and the second stage then discharges slowly for
    # as long as the clock stays high, so a hold run keeps it high long enough for that to show.
    t["k2"] = t["k1"] + rc + SPAN + rm + h + (HOLD_HIGH if kind.startswith("hold") else 0.0)
    t["stop"] = t["k2"] + rc + h
    t["check"] = t["k1"] + rc / 2
    t["clock"] = [(0.0, 0), (t["k1"], 0), (t["k1"] + rc, 1), (t["k2"], 1), (t["k2"] + rc, 0)]
    t["levels"] = (0, 1) if kind.endswith("rise") else (1, 0)
    if kind.startswith("hold"):
        t["levels"] = (t["levels"][1], *t["levels"])
    t["expect"] = EXPECT[kind]
    return t


def _relation(level, vdd):
    return f"gt {(1 - SETTLED) * vdd:.6g}" if level else f"lt {SETTLED * vdd:.6g}"


def _constraint_probe(t, corner, trial):
    """One trial: PASS where Q is past half the supply toward the level that the constraint's mode level gives, a
    little after its reference delay, and sits at that rail at the end of the high phase and of the next low one."""
    vdd = corner.vdd
    sign = "-" if t["kind"].startswith("setup") else "+"
    lines = [f"let e = {t['edge']:.9g} {sign} {trial}", f"let f = e + {t['rm']:.9g}"]
    if t["kind"].startswith("hold"):
        first, second, third = t["levels"]
        points = _points([(0.0, first), (t["early"], first), (t["early"] + t["rm"], second), ("$&e", second),
                          ("$&f", third)], vdd)
    else:
        first, second = t["levels"]
        points = _points([(0.0, first), ("$&e", first), ("$&f", second)], vdd)
    lines += [f"alter @vinmc[pwl] = [ {points} ]", f"tran 1p {t['stop']:.9g} 0 {PROBE_STEP:.6g}",
              "meas tran m_v find v(q) at=$&tcheck", f"meas tran m_h find v(q) at={t['k2'] - EDGE:.9g}",
              f"meas tran m_e find v(q) at={t['stop'] - EDGE:.9g}",
              f"let pass = (m_v {'gt' if t['expect'] else 'lt'} {vdd / 2:.6g}) and (m_h {_relation(t['expect'], vdd)})"
              f" and (m_e {_relation(t['expect'], vdd)})"]
    return lines + ["destroy all"]


def _constraint_bisection(t, corner, record, width, steps, reference):
    vdd = corner.vdd
    lines = [f"alter @vinclk[pwl] = [ {_points(t['clock'], vdd)} ]",
             f"let tcheck = {t['check']:.9g} + {PUSHOUT} * {reference}"]
    if isinstance(width, tuple):
        lines += [f"let good = {width[0]:.6g}", f"let bad = {width[1]:.6g}"]
    else:
        lines += [f"let good = prev + {width:.6g}", f"let bad = prev - {width:.6g}"]
    lines += ["let trial = good"] + _constraint_probe(t, corner, "trial") + ["let okgood = pass"]
    lines += ["let trial = bad"] + _constraint_probe(t, corner, "trial") + ["let okbad = 1 - pass"]
    lines += [f"repeat {steps}", "let trial = (good + bad) / 2"] + _constraint_probe(t, corner, "trial")
    lines += ["if pass", "let good = trial", "else", "let bad = trial", "end", "end"]
    return lines + [f'echo "CHAR {record} value=$&good bad=$&bad okgood=$&okgood okbad=$&okbad"', "let prev = good"]


def deck(cell, ports, corner, netlist, start, logic, slews=SLEWS, loads=LOADS, constraint_slews=CONSTRAINT_SLEWS,
         constraint_load=CONSTRAINT_LOAD, constraints=CONSTRAINTS, pulses=PULSES, first=FIRST,
         steps=(FIRST_STEPS, STEPS)):
    """Deck text and the count of records that it prints."""
    missing = [slew for slew in constraint_slews if slew not in slews]
    if missing or constraint_load not in loads:
        raise CharError("constraint slews and their load must lie on the delay grid")
    lines = _preamble(cell, ports, corner, netlist, start, logic)
    count = 0
    reference = {slews.index(slew): number for number, slew in enumerate(constraint_slews)}

    # CLOCK TO Q IN DIVIDE-BY-2 MODE
    state, first_edge = polarity(logic, start)
    for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
        grid = _grid_lines(grid_timeline(slew, load), corner, i, j, load, first_edge)
        if i in reference and load == constraint_load:
            grid.insert(-1, f"let ref{reference[i]} = m_d1")
        lines += grid
        count += 1
    lines += _hold_lines(grid_timeline(SLEWS[1], 0.0, phase=LEAK_PHASE))
    count += len(WINDOWS)

    # MODE PIN, STOPPED CLOCK
    for i, slew in enumerate(slews):
        lines += _mode_lines(corner, i, slew)
        count += 1
    lines += _stopped_lines(corner)
    count += 4

    # MODE SETUP AND HOLD FROM THE START
    lines += [f"alterparam cq={constraint_load * 1e-12:.6g}", "reset"]
    for number, kind in enumerate(constraints):
        previous = None
        for a, b in snake(len(constraint_slews), len(constraint_slews)):
            point = (constraint_slews[a], constraint_slews[b])
            t = constraint_timeline(kind, *point, constraint_load)
            width = first[kind.split("_")[0]] if previous is None else _widen(previous, point)
            lines += _constraint_bisection(t, corner, f"constraint={number} a={a} b={b}", width,
                                           steps[0] if previous is None else steps[1], f"ref{b}")
            previous = point
            count += 1

    # CLOCK PULSES FROM EACH STATE OF BOTH CYCLES
    positions, before_each, _ = pulse_plan(logic, start, corner.vdd)
    lines += pulse_lines(corner, positions, pulses, constraint_slews, constraint_load, first, steps, before_each)
    count += len(positions) * len(constraint_slews)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), count


def pulse_plan(logic, start, vdd):
    """The pulse positions of both modes, MC low first, as (kind, full edges before, Q after each number of acting
    edges from the start), the line that sets MC before the bisections of each position, and each position's
    (MC, full edges before)."""
    first = start_state(logic, start)
    positions, before_each, labels = [], {}, []
    for mode in (0, 1):
        _, loop = cycle(logic, mode, first)
        states = [first]
        for _ in range(len(loop) + 2):
            states.append(next_states(logic, states[-1], mode))
        levels = [output_level(logic, state) for state in states]
        for kind, before in pulse_positions(len(loop)):
            number = sum(other == kind for other, _, _ in positions)
            positions.append((kind, before, levels))
            labels.append((mode, before))
            before_each[kind, number] = [f"alter @vinmc[pwl] = [ 0 {mode * vdd:g} 1 {mode * vdd:g} ]"]
    return positions, before_each, labels


def probe_deck(cell, ports, corner, netlist, start, logic, kind, mode_slew, clock_slew, values,
               load=CONSTRAINT_LOAD):
    """Deck of single trials of a mode setup or hold at VALUES in seconds, after the grid point that gives the
    reference delay; prints pass=1 or 0 each."""
    if kind not in CONSTRAINTS:
        raise CharError(f"no mode constraint {kind!r}")
    lines = _preamble(cell, ports, corner, netlist, start, logic)
    grid = _grid_lines(grid_timeline(clock_slew, load), corner, 0, 0, load, polarity(logic, start)[1])
    grid.insert(-1, "let ref0 = m_d1")
    lines += grid + [f"alterparam cq={load * 1e-12:.6g}", "reset"]
    t = constraint_timeline(kind, mode_slew, clock_slew, load)
    lines += [f"alter @vinclk[pwl] = [ {_points(t['clock'], corner.vdd)} ]",
              f"let tcheck = {t['check']:.9g} + {PUSHOUT} * ref0"]
    for value in values:
        lines += [f"let trial = {value:.9g}"] + _constraint_probe(t, corner, "trial")
        lines.append('echo "CHAR trial=$&trial pass=$&pass"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), 1 + len(values)


def probe(cell, corner, netlist, folder, start, logic, kind, mode_slew, clock_slew, values):
    """Whether the prescaler takes the level that KIND asks for at each of VALUES (ns)."""
    check_modes(logic, start_state(logic, start))
    ports = subckt_ports(netlist, cell)
    text, count = probe_deck(cell, ports, corner, netlist, start, logic, kind, mode_slew, clock_slew,
                             [value * 1e-9 for value in values])
    records = parse_records(run_deck(text, folder, f"{cell}_{corner.name}_{kind}"), count)
    toggles(records[0], polarity(logic, start)[0], corner.vdd, f"{cell} reference point")
    return [bool(record["pass"]) for record in records if "trial" in record]


# RUN AND ASSEMBLY

def characterise(cell, logic, start, corner, netlist, folder, slews=SLEWS, loads=LOADS,
                 constraint_slews=CONSTRAINT_SLEWS, constraint_load=CONSTRAINT_LOAD):
    """Tables, mode constraints, pulse widths, pin capacitance and leakage of a prescaler at one corner."""
    if not logic:
        raise CharError(f"{cell} has no prescaler in its logic view")
    check_modes(logic, start_state(logic, start))
    ports = subckt_ports(netlist, cell)
    text, count = deck(cell, ports, corner, netlist, start, logic, slews, loads, constraint_slews, constraint_load)
    records = parse_records(run_deck(text, folder, f"{cell}_{corner.name}", source_stepping=True), count)
    return assemble(cell, corner, records, logic, start, slews, loads, constraint_slews)


def assemble(cell, corner, records, logic, start, slews, loads, constraint_slews):
    vdd = corner.vdd
    state, _ = polarity(logic, start)
    clock, mode = logic["clocked_on"], logic["mode"]
    pin = next(iter(logic["output"]))

    grid = {}
    for record in records:
        if "grid" in record:
            grid[int(record["i"]), int(record["j"])] = record
    if len(grid) != len(slews) * len(loads):
        raise CharError(f"{cell}: clock-to-Q grid lacks points")
    for (i, j), record in sorted(grid.items()):
        toggles(record, state, vdd, f"{cell} at {corner.name}, {slews[i]} ns and {loads[j]} pF")

    holding, seen = {}, set()
    for record in (record for record in records if "hold" in record):
        clk, held = int(record["clk"]), int(record["state"])
        if _level(record["q"], vdd) != state_level(state, held):
            raise CharError(f"{cell}: Q is {record['q']:.3g} V at the end of hold phase {int(record['hold'])}, "
                            f"where state {held} gives {state_level(state, held)}")
        if (clk, held) in seen:
            raise CharError(f"{cell}: hold state CLK={clk} state={held} appears twice")
        seen.add((clk, held))
        holding[clk, held] = -record["i"] * vdd - record["iclk"] * vdd * clk
    if len(holding) != len(WINDOWS):
        raise CharError(f"{cell}: {len(holding)} hold states where {len(WINDOWS)} were due")

    stopped = {}
    for record in (record for record in records if "dc" in record):
        key = (int(record["dc"]), int(record["mc"]))
        if key in stopped:
            raise CharError(f"{cell}: operating point with CLK={key[0]} {mode}={key[1]} appears twice")
        clk, level = key
        stopped[key] = (-record["i"] * vdd - record["iclk"] * vdd * clk - record["imc"] * vdd * level) * 1e12
    if sorted(stopped) != list(itertools.product((0, 1), repeat=2)):
        raise CharError(f"{cell}: {len(stopped)} operating points where one at each level of CLK and {mode} was due")
    leakage = []
    for (clk, level), power in sorted(stopped.items()):
        for q in (0, 1):
            leakage.append(({clock: clk, mode: level, pin: q}, power))

    tables, clock_fall = divider.edge_tables(grid, holding, state, vdd, slews, loads)

    modes = {}
    for record in (record for record in records if "mode" in record):
        i = int(record["i"])
        if i in modes:
            raise CharError(f"{cell}: the {mode} edge run at slew {i} appears twice")
        if _level(record["q"], vdd) != output_level(logic, start_state(logic, start)):
            raise CharError(f"{cell}: Q moved to {record['q']:.3g} V while only {mode} moved, with the clock low")
        modes[i] = record
    if sorted(modes) != list(range(len(slews))):
        raise CharError(f"{cell}: {len(modes)} runs of the {mode} edges where {len(slews)} were due")
    mode_energy = {"rise": [], "fall": []}
    for i in range(len(slews)):
        record = modes[i]
        for edge, key in (("rise", "r"), ("fall", "f")):
            # the supply's charge less what the settled state draws over the same span
            held = -record[f"i{key}"] * vdd * record[f"span{key}"]
            mode_energy[edge].append((-record[f"q{key}"] * vdd - held) * 1e12)
    nominal = grid[min(NOMINAL[0], len(slews) - 1), min(NOMINAL[1], len(loads) - 1)]
    at = modes[min(NOMINAL[0], len(slews) - 1)]
    capacitance = greatest_capacitance([
        (clock, abs(nominal["pw1"]) / vdd * 1e12, abs(nominal["pw2"]) / vdd * 1e12),
        (mode, abs(at["pr"]) / vdd * 1e12, abs(at["pf"]) / vdd * 1e12),
    ])

    size = len(constraint_slews)
    found = bisected(records, "constraint", size * size, CONSTRAINTS, "constraint")
    constraint = {kind: [[found[kind][a, b] for b in range(size)] for a in range(size)] for kind in CONSTRAINTS}
    positions, _, labels = pulse_plan(logic, start, vdd)
    pulses, pulse = pulse_widths(records, [(kind, label) for (kind, _, _), label in zip(positions, labels)], size)
    return PrescalerResult(
        cell, corner, tuple(slews), tuple(loads), tuple(constraint_slews), clock, mode, dict(logic["output"]),
        statetable(logic), logic["states"], dict(start), tables["delay_rise"], tables["delay_fall"],
        tables["slew_rise"], tables["slew_fall"], tables["energy_rise"], tables["energy_fall"], {"fall": clock_fall},
        mode_energy, {"rise": constraint["setup_rise"], "fall": constraint["setup_fall"]},
        {"rise": constraint["hold_rise"], "fall": constraint["hold_fall"]}, pulse, capacitance, leakage,
        {"pulse": pulses, "constraint": constraint})
