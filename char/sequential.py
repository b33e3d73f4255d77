"""Characterisation of a rising-edge D flip-flop: one ngspice process a corner, bisections inside it."""

import itertools
from dataclasses import dataclass, field

from char.combinational import (LOADS, NOMINAL, SETTLE, SETTLE_PER_FARAD, SLEW_SHARE, SLEWS, START,
                                greatest_capacitance)
from char.spice import CharError, header, parse_records, run_deck, subckt_ports
from char.table import worst

# CONSTRAINT GRID, data slew by clock slew in ns, at one load in pF
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4])
CONSTRAINT_LOAD = LOADS[1]
PULSE_DATA_SLEW = SLEWS[1]

PUSHOUT = 1.1                     # clock-to-Q over its value with an early data edge
SPAN = 0.8e-9                     # furthest data edge or pulse from its clock edge
FIRST = {"setup": (0.5e-9, -0.3e-9), "hold": (0.5e-9, -0.3e-9), "pulse": (0.5e-9, 2e-12)}
FIRST_STEPS = 10
STEPS = 6
BRACKET = 20e-12                  # half width of a bracket about the neighbour's result
BRACKET_PER_RAMP = 0.6            # added per second of change in either ramp
LEAK_PHASE = 2e-9
EDGE = 1e-12
GRID_STEP = 10e-12                # longest time step of a delay run
PROBE_STEP = 20e-12               # of a bisection trial

# vectors made before the first run live in the const plot and outlast every run
KEPT = ("good", "bad", "trial", "prev", "pass", "okgood", "okbad", "tcheck", "ref_r", "ref_f",
        "a", "e", "f", "g", "level")

# setup and hold by data edge; pulses by clock level and Q edge
CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
PULSES = ("high_rise", "high_fall", "low_rise", "low_fall")

# leakage states (CLK, D, Q) at the end of the phases of the leakage run
LEAK_PHASES = (("t1", (1, 0, 0)), ("k2", (1, 1, 0)), ("k3", (0, 1, 0)), ("k4", (1, 1, 1)),
               ("k5", (0, 1, 1)), ("k6", (1, 0, 1)), ("k7", (0, 0, 1)), ("stop", (0, 0, 0)))


@dataclass
class FlipFlopResult:
    name: str
    corner: object
    slews: tuple
    loads: tuple
    constraint_slews: tuple
    clock: str
    data: str
    output: str
    delay_rise: list
    delay_fall: list
    slew_rise: list
    slew_fall: list
    energy_rise: list             # pJ of a Q edge, clock slew by load
    energy_fall: list
    clock_energy: dict            # rise and fall, pJ by clock slew with Q steady
    data_energy: dict             # rise and fall, pJ by data slew with the clock high
    setup: dict                   # rise and fall data edge, ns, data slew by clock slew
    hold: dict
    pulse: dict                   # high and low, ns by clock slew
    capacitance: dict             # pin: (rise, fall) in pF
    leakage: list                 # (state as a dict, power in pW)
    flipflop: dict = field(default_factory=dict)
    area: float = 0.0


def ramp(slew_ns):
    return slew_ns * 1e-9 / SLEW_SHARE


def _phase(load_pf, *ramps):
    return SETTLE + SETTLE_PER_FARAD * load_pf * 1e-12 + 2 * max(ramps)


def _step_max(*ramps):
    return min(max(min(ramps) / 5, 2e-12), GRID_STEP)


def grid_timeline(slew_ns, load_pf, phase=None):
    """Four clock pulses: capture 0, Q rises, Q steady, Q falls; D moves while the clock is high."""
    rc = ramp(slew_ns)
    h = _phase(load_pf, rc) if phase is None else phase
    t = {"rc": rc, "rd": rc, "k1": START}
    t["t1"] = t["k1"] + rc + h
    t["k2"] = t["t1"] + rc + h
    t["k3"] = t["k2"] + rc + h
    t["k4"] = t["k3"] + rc + h
    t["k5"] = t["k4"] + rc + h
    t["t2"] = t["k5"] + rc + h
    t["k6"] = t["t2"] + rc + h
    t["k7"] = t["k6"] + rc + h
    t["k8"] = t["k7"] + rc + h
    t["stop"] = t["k8"] + rc + h
    return t


def _start(t, load_pf):
    """Fast first clock pulse that stores the old level, whatever the slew under test."""
    t["ri"] = ramp(SLEWS[1])
    t["k1"] = START
    t["k2"] = t["k1"] + t["ri"] + _phase(load_pf, t["ri"])
    return t


def constraint_timeline(kind, data_slew, clock_slew, load_pf):
    """The clock edge k3 that the data edge is measured against, after a pulse that stores the old level."""
    rc, rd = ramp(clock_slew), ramp(data_slew)
    h = _phase(load_pf, rc, rd)
    rising = kind.endswith("rise")
    t = _start({"rc": rc, "rd": rd, "kind": kind}, load_pf)
    t["k3"] = t["k2"] + t["ri"] + rd + h + SPAN
    t["stop"] = t["k3"] + rc + rd + SPAN + h
    t["clock"] = [(0, 0), (t["k1"], 0), (t["k1"] + t["ri"], 1), (t["k2"], 1), (t["k2"] + t["ri"], 0),
                  (t["k3"], 0), (t["k3"] + rc, 1)]
    t["levels"] = (0.0, 1.0) if rising else (1.0, 0.0)
    if kind.startswith("hold"):
        t["early"] = t["k2"] + t["ri"]
        t["levels"] = (1.0, 0.0, 1.0) if rising else (0.0, 1.0, 0.0)
    t["edge"], t["expect"] = t["k3"] + rc / 2 - rd / 2, t["levels"][1]
    t["check"] = t["k3"] + rc / 2
    t["reference"] = "r" if t["expect"] else "f"
    return t


def pulse_timeline(kind, clock_slew, load_pf):
    """A narrow high pulse after the master took the new level, or a narrow low pulse for the master."""
    rc, rd = ramp(clock_slew), ramp(PULSE_DATA_SLEW)
    h = _phase(load_pf, rc, rd)
    rising = kind.endswith("rise")
    t = _start({"rc": rc, "rd": rd, "kind": kind}, load_pf)
    t["levels"] = (0.0, 1.0) if rising else (1.0, 0.0)
    t["expect"] = t["levels"][1]
    if kind.startswith("high"):
        t["early"] = t["k2"] + t["ri"]
        t["pulse"] = t["early"] + rd + h
        t["clock"] = [(0, 0), (t["k1"], 0), (t["k1"] + t["ri"], 1), (t["k2"], 1), (t["k2"] + t["ri"], 0),
                      (t["pulse"], 0)]
    else:
        t["early"] = t["k1"] + t["ri"] + h
        t["pulse"] = t["early"] + rd + h
        t["clock"] = [(0, 0), (t["k1"], 0), (t["k1"] + t["ri"], 1), (t["pulse"], 1)]
    t["stop"] = t["pulse"] + rc + SPAN + h
    return t


def _preamble(cell, ports, corner, netlist, references=1):
    vdd = corner.vdd
    lines = [f"* characterisation of {cell} at {corner.name}"] + header(corner, netlist)
    lines += [
        f".param vdd={vdd} rc=10p rd=10p k1=20p k2=1n k3=2n k4=3n k5=4n k6=5n k7=6n k8=7n",
        ".param dv0=0 dv1=0 dv2=0 t1=0.5n t2=3n cq=0",
        "vsupply vdd 0 {vdd}",
        "vinCLK clk 0 pwl(0 0 " + " ".join(f"{{k{2 * n + 1}}} 0 {{k{2 * n + 1}+rc}} {{vdd}} {{k{2 * n + 2}}} {{vdd}} "
                                           f"{{k{2 * n + 2}+rc}} 0" for n in range(4)) + ")",
        "vinD d 0 pwl(0 {vdd*dv0} {t1} {vdd*dv0} {t1+rd} {vdd*dv1} {t2} {vdd*dv1} {t2+rd} {vdd*dv2})",
        "cloadQ q 0 {cq+1e-18}",
    ]
    nodes = {"VDD": "vdd", "VSS": "0", "CLK": "clk", "D": "d", "Q": "q"}
    if sorted(ports) != sorted(nodes):
        raise CharError(f"{cell} has ports {' '.join(ports)}, not CLK D Q VDD VSS")
    lines.append("xdut " + " ".join(nodes[port] for port in ports) + f" {cell}")
    lines += [".control", "set num_threads=1", "save clk d q vsupply#branch vinclk#branch vind#branch"]
    kept = list(KEPT) + [f"ref_{edge}{number}" for number in range(references) for edge in "rf"]
    return lines + [f"let {name} = 0" for name in kept]


def _settings(values, load_pf):
    keys = ("rc", "rd", "k1", "k2", "k3", "k4", "k5", "k6", "k7", "k8", "dv0", "dv1", "dv2", "t1", "t2")
    lines = [f"alterparam {key}={values[key]:.9g}" for key in keys]
    return lines + [f"alterparam cq={load_pf * 1e-12:.6g}"]


def _tran(t):
    return ["reset", f"tran 1p {t['stop']:.9g} 0 {_step_max(t['rc'], t['rd']):.6g}"]


def _grid_lines(t, corner, i, j, load):
    vdd = corner.vdd
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    windows = {
        "qr": ("k3", "k4"), "cf": ("k4", "k5"), "cr": ("k5", "t2"),
        "dr": ("t1", "k2"), "df": ("t2", "k6"), "qf": ("k7", "k8"),
    }
    lines = _settings({**t, "dv0": 0.0, "dv1": 1.0, "dv2": 0.0}, load) + _tran(t)
    for edge, start in (("r", t["k3"]), ("f", t["k7"])):
        sense = "rise" if edge == "r" else "fall"
        first, second = (low, high) if edge == "r" else (high, low)
        lines += [
            f"meas tran m_d{edge} trig v(clk) val={half} td={start - EDGE:.9g} rise=1 "
            f"targ v(q) val={half} td={start:.9g} {sense}=1",
            f"meas tran m_s{edge} trig v(q) val={first} td={start:.9g} {sense}=1 "
            f"targ v(q) val={second} td={start:.9g} {sense}=1",
        ]
    fields = []
    for name, (begin, end) in windows.items():
        span = f"from={t[begin] - EDGE:.9g} to={t[end] - EDGE:.9g}"
        lines.append(f"meas tran m_q{name} integ i(vsupply) {span}")
        fields.append(f"q{name}=$&m_q{name}")
        if name[0] in "cd":
            source = "vinCLK" if name[0] == "c" else "vinD"
            lines.append(f"meas tran m_p{name} integ i({source}) {span}")
            fields.append(f"p{name}=$&m_p{name}")
    lines.append(f'echo "CHAR grid=1 i={i} j={j} dr=$&m_dr sr=$&m_sr df=$&m_df sf=$&m_sf {" ".join(fields)}"')
    return lines + ["let ref_r = m_dr", "let ref_f = m_df", "destroy all"]


def _leak_lines(corner):
    t = grid_timeline(SLEWS[1], 0.0, phase=LEAK_PHASE)
    lines = _settings({**t, "dv0": 0.0, "dv1": 1.0, "dv2": 0.0}, 0.0) + _tran(t)
    for number, (end, state) in enumerate(LEAK_PHASES):
        span = f"from={t[end] - 0.4 * LEAK_PHASE:.9g} to={t[end] - EDGE:.9g}"
        lines += [f"meas tran m_ls avg i(vsupply) {span}", f"meas tran m_lc avg i(vinCLK) {span}",
                  f"meas tran m_ld avg i(vinD) {span}"]
        clk, data, q = state
        lines.append(f'echo "CHAR leak={number} clk={clk} d={data} q={q} i=$&m_ls iclk=$&m_lc id=$&m_ld"')
    return lines + ["destroy all"]


def _points(points, vdd):
    return " ".join(f"{time:.9g} {level * vdd:g}" if isinstance(time, float) else f"{time} {level * vdd:g}"
                    for time, level in points)


def _fixed_source(t, corner):
    """The source that stays put through a bisection."""
    vdd = corner.vdd
    if t["kind"] in PULSES:
        low, high = t["levels"]
        data = [(0.0, low), (t["early"], low), (t["early"] + t["rd"], high)]
        return f"alter @vind[pwl] = [ {_points(data, vdd)} ]"
    return f"alter @vinclk[pwl] = [ {_points([(float(time), level) for time, level in t['clock']], vdd)} ]"


def _moved_source(t, corner, trial):
    """The source that a trial moves, its pwl points worked out in the control language."""
    vdd = corner.vdd
    rc, rd = t["rc"], t["rd"]
    if t["kind"].startswith("setup"):
        low, high = t["levels"]
        lines = [f"let e = {t['edge']:.9g} - {trial}", f"let f = e + {rd:.9g}"]
        points = _points([(0.0, low), ("$&e", low), ("$&f", high)], vdd)
        return lines + [f"alter @vind[pwl] = [ {points} ]"]
    if t["kind"].startswith("hold"):
        first, second, third = t["levels"]
        lines = [f"let e = {t['edge']:.9g} + {trial}", f"let f = e + {rd:.9g}"]
        points = _points([(0.0, first), (t["early"], first), (t["early"] + rd, second), ("$&e", second),
                          ("$&f", third)], vdd)
        return lines + [f"alter @vind[pwl] = [ {points} ]"]
    high = t["kind"].startswith("high")
    start = t["pulse"]
    lines = [f"let a = ({rc:.9g} + {trial}) / 2 - 1e-13", f"if a gt {rc - 1e-13:.9g}", f"let a = {rc - 1e-13:.9g}", "end",
             f"let e = {start:.9g} + a", f"let f = {start + rc:.9g} + {trial} - a", f"let g = {start + rc:.9g} + {trial}",
             f"let level = {vdd:g} * a / {rc:.9g}" if high else f"let level = {vdd:g} - {vdd:g} * a / {rc:.9g}"]
    points = _points([(float(time), level) for time, level in t["clock"]], vdd)
    points += f" $&e $&level $&f $&level $&g {0 if high else vdd:g}"
    return lines + [f"alter @vinclk[pwl] = [ {points} ]"]


def _probe(t, corner, trial, check):
    """One trial of a bisection: sets PASS to 1 where Q settles at its new level in time."""
    half = corner.vdd / 2
    relation = "gt" if t["expect"] else "lt"
    lines = _moved_source(t, corner, trial)
    lines.append(f"tran 1p {t['stop']:.9g} 0 {PROBE_STEP:.6g}")
    ending = f"meas tran m_e find v(q) at={t['stop'] - EDGE:.9g}"
    if check:
        lines += [f"meas tran m_v find v(q) at=$&tcheck", ending,
                  f"let pass = (m_v {relation} {half}) and (m_e {relation} {half})"]
    else:
        lines += [ending, f"let pass = m_e {relation} {half}"]
    return lines + ["destroy all"]


def _bisection(t, corner, record, start, half_width, steps, check, least=None):
    lines = [_fixed_source(t, corner)]
    if check:
        lines.append(f"let tcheck = {t['check']:.9g} + {PUSHOUT} * {check}")
    if start is None:
        lines += [f"let good = {half_width[0]:.6g}", f"let bad = {half_width[1]:.6g}"]
    else:
        lines += [f"let good = prev + {half_width:.6g}", f"let bad = prev - {half_width:.6g}"]
    if least is not None:
        lines += [f"if bad lt {least:.6g}", f"let bad = {least:.6g}", "end"]
    lines += ["let trial = good"] + _probe(t, corner, "trial", check) + ["let okgood = pass"]
    lines += ["let trial = bad"] + _probe(t, corner, "trial", check) + ["let okbad = 1 - pass"]
    lines += [f"repeat {steps}", "let trial = (good + bad) / 2"] + _probe(t, corner, "trial", check)
    lines += ["if pass", "let good = trial", "else", "let bad = trial", "end", "end"]
    lines += [f'echo "CHAR {record} value=$&good bad=$&bad okgood=$&okgood okbad=$&okbad"', "let prev = good"]
    return lines


def snake(size_1, size_2):
    """Grid points in an order where each follows a neighbour."""
    order = []
    for a in range(size_1):
        columns = range(size_2) if a % 2 == 0 else reversed(range(size_2))
        order += [(a, b) for b in columns]
    return order


def _widen(previous, current):
    change = sum(abs(ramp(now) - ramp(before)) for now, before in zip(current, previous))
    return BRACKET + BRACKET_PER_RAMP * change


def deck(cell, ports, corner, netlist, slews=SLEWS, loads=LOADS, constraint_slews=CONSTRAINT_SLEWS,
         constraint_load=CONSTRAINT_LOAD, constraints=CONSTRAINTS, pulses=PULSES, first=FIRST,
         steps=(FIRST_STEPS, STEPS)):
    """Deck text and the count of records that it prints."""
    missing = [slew for slew in constraint_slews if slew not in slews]
    if missing or constraint_load not in loads or PULSE_DATA_SLEW not in slews:
        raise CharError("constraint slews, their load and the pulse data slew must lie on the delay grid")
    lines = _preamble(cell, ports, corner, netlist, len(constraint_slews))
    count = 0
    reference = {slews.index(slew): number for number, slew in enumerate(constraint_slews)}
    for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
        lines += _grid_lines(grid_timeline(slew, load), corner, i, j, load)
        if i in reference and load == constraint_load:
            lines += [f"let ref_r{reference[i]} = ref_r", f"let ref_f{reference[i]} = ref_f"]
        count += 1
    lines += _leak_lines(corner)
    count += len(LEAK_PHASES)
    lines += [f"alterparam cq={constraint_load * 1e-12:.6g}", "reset"]

    for number, kind in enumerate(constraints):
        previous = None
        for a, b in snake(len(constraint_slews), len(constraint_slews)):
            point = (constraint_slews[a], constraint_slews[b])
            t = constraint_timeline(kind, *point, constraint_load)
            start = previous is None
            width = first[kind.split("_")[0]] if start else _widen(previous, point)
            lines += _bisection(t, corner, f"constraint={number} a={a} b={b}",
                                None if start else "prev", width, steps[0] if start else steps[1],
                                f"ref_{t['reference']}{b}")
            previous = point
            count += 1

    for number, kind in enumerate(pulses):
        previous = None
        for b, slew in enumerate(constraint_slews):
            t = pulse_timeline(kind, slew, constraint_load)
            start = previous is None
            width = first["pulse"] if start else _widen((previous,), (slew,))
            lines += _bisection(t, corner, f"pulse={number} b={b}", None if start else "prev",
                                width, steps[0] if start else steps[1], None, least=first["pulse"][1])
            previous = slew
            count += 1
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), count


def probe_deck(cell, ports, corner, netlist, kind, data_slew, clock_slew, values, load=CONSTRAINT_LOAD):
    """Deck of single trials of a setup, hold or pulse at VALUES in seconds; prints pass=1 or 0 each."""
    lines = _preamble(cell, ports, corner, netlist)
    lines += _grid_lines(grid_timeline(clock_slew, load), corner, 0, 0, load)
    if kind in CONSTRAINTS:
        t = constraint_timeline(kind, data_slew, clock_slew, load)
        check = f"ref_{t['reference']}"
    elif kind in PULSES:
        t = pulse_timeline(kind, clock_slew, load)
        check = None
    else:
        raise CharError(f"no constraint or pulse {kind!r}")
    lines += [f"alterparam cq={load * 1e-12:.6g}", "reset", _fixed_source(t, corner)]
    if check:
        lines.append(f"let tcheck = {t['check']:.9g} + {PUSHOUT} * {check}")
    for value in values:
        lines += [f"let trial = {value:.9g}"] + _probe(t, corner, "trial", check)
        lines.append(f'echo "CHAR trial=$&trial pass=$&pass"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), 1 + len(values)


def probe(cell, corner, netlist, folder, kind, data_slew, clock_slew, values):
    """Whether the flip-flop captures correctly at each of VALUES (setup, hold or pulse width in ns)."""
    ports = subckt_ports(netlist, cell)
    text, count = probe_deck(cell, ports, corner, netlist, kind, data_slew, clock_slew,
                             [value * 1e-9 for value in values])
    records = parse_records(run_deck(text, folder, f"{cell}_{corner.name}_{kind}"), count)
    return [bool(record["pass"]) for record in records if "trial" in record]


def characterise(cell, spec, corner, netlist, folder, slews=SLEWS, loads=LOADS,
                 constraint_slews=CONSTRAINT_SLEWS, constraint_load=CONSTRAINT_LOAD):
    """Tables, constraints, pin capacitances and leakage of a rising-edge D flip-flop at one corner."""
    flipflop = spec.flipflop
    if not flipflop:
        raise CharError(f"{cell} has no flipflop in its logic view")
    ports = subckt_ports(netlist, cell)
    text, count = deck(cell, ports, corner, netlist, slews, loads, constraint_slews, constraint_load)
    records = parse_records(run_deck(text, folder, f"{cell}_{corner.name}"), count)
    result = assemble(cell, corner, records, slews, loads, constraint_slews, constraint_load)
    result.flipflop = dict(flipflop)
    result.clock, result.data = flipflop["clocked_on"], flipflop["next_state"]
    result.output = next(iter(flipflop["output"]))
    return result


def _leakage(records, vdd):
    leakage, seen = [], set()
    for record in records:
        state = (int(record["clk"]), int(record["d"]), int(record["q"]))
        if state in seen:
            raise CharError(f"leakage state CLK={state[0]} D={state[1]} Q={state[2]} appears twice")
        seen.add(state)
        delivered = -record["i"] * vdd - record["iclk"] * vdd * state[0] - record["id"] * vdd * state[1]
        leakage.append(({"CLK": state[0], "D": state[1], "Q": state[2]}, delivered * 1e12))
    return leakage


def bisected(records, key, size, names, what):
    """Results of bisections by grid point; a bracket with no edge in it fails."""
    found = {}
    for record in records:
        if key not in record:
            continue
        kind = names[int(record[key])]
        point = tuple(int(record[axis]) for axis in ("a", "b") if axis in record)
        if record["okgood"] != 1:
            raise CharError(f"{what} {kind} at {point}: the bracket end {record['value']:.4g} s does not pass, "
                            "so the bracket holds no edge")
        if record["okbad"] != 1:
            raise CharError(f"{what} {kind} at {point}: the bracket end {record['bad']:.4g} s passes too, "
                            "so the edge lies outside the bracket")
        if abs(record["value"]) > SPAN:
            raise CharError(f"{what} {kind} at {point}: {record['value']:.4g} s lies beyond {SPAN:g} s")
        found.setdefault(kind, {})[point] = record["value"] * 1e9
    for kind in names:
        if len(found.get(kind, {})) != size:
            raise CharError(f"{what} {kind} lacks grid points")
    return found


def assemble(cell, corner, records, slews, loads, constraint_slews, constraint_load):
    vdd = corner.vdd
    leakage = _leakage([record for record in records if "leak" in record], vdd)
    if len(leakage) != len(LEAK_PHASES):
        raise CharError(f"{cell}: {len(leakage)} leakage states where {len(LEAK_PHASES)} were due")

    def leak(clk, data, q):
        for state, power in leakage:
            if (state["CLK"], state["D"], state["Q"]) == (clk, data, q):
                return power * 1e-12
        raise CharError(f"no leakage state CLK={clk} D={data} Q={q}")

    grid = {}
    for record in records:
        if "grid" in record:
            grid[int(record["i"]), int(record["j"])] = record
    if len(grid) != len(slews) * len(loads):
        raise CharError(f"{cell}: clock-to-Q grid lacks points")

    def energy(record, t, window, after, load=0.0):
        begin, end = {"qr": ("k3", "k4"), "cf": ("k4", "k5"), "cr": ("k5", "t2"),
                      "dr": ("t1", "k2"), "df": ("t2", "k6"), "qf": ("k7", "k8")}[window]
        return (-record[f"q{window}"] * vdd - leak(*after) * (t[end] - t[begin]) - load * vdd * vdd) * 1e12

    tables = {name: [[0.0] * len(loads) for _ in slews] for name in
              ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_rise", "energy_fall")}
    clock_energy, data_energy = {"rise": [], "fall": []}, {"rise": [], "fall": []}
    for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
        record, t = grid[i, j], grid_timeline(slew, load)
        tables["delay_rise"][i][j] = record["dr"] * 1e9
        tables["delay_fall"][i][j] = record["df"] * 1e9
        tables["slew_rise"][i][j] = record["sr"] * 1e9
        tables["slew_fall"][i][j] = record["sf"] * 1e9
        tables["energy_rise"][i][j] = energy(record, t, "qr", (1, 1, 1), load * 1e-12)
        tables["energy_fall"][i][j] = energy(record, t, "qf", (1, 0, 0))
        if j == 0:
            clock_energy["rise"].append(energy(record, t, "cr", (1, 1, 1)))
            clock_energy["fall"].append(energy(record, t, "cf", (0, 1, 1)))
            data_energy["rise"].append(energy(record, t, "dr", (1, 1, 0)))
            data_energy["fall"].append(energy(record, t, "df", (1, 0, 1)))
    nominal = grid[min(NOMINAL[0], len(slews) - 1), min(NOMINAL[1], len(loads) - 1)]
    capacitance = greatest_capacitance([
        ("CLK", abs(nominal["pcr"]) / vdd * 1e12, abs(nominal["pcf"]) / vdd * 1e12),
        ("D", abs(nominal["pdr"]) / vdd * 1e12, abs(nominal["pdf"]) / vdd * 1e12),
    ])

    size = len(constraint_slews)
    found = bisected(records, "constraint", size * size, CONSTRAINTS, "constraint")
    constraint = {kind: [[found[kind][a, b] for b in range(size)] for a in range(size)] for kind in CONSTRAINTS}
    widths = bisected(records, "pulse", size, PULSES, "pulse")
    pulse = {}
    for level in ("high", "low"):
        by_edge = {edge: [[{"width": widths[f"{level}_{edge}"][(b,)]} for b in range(size)]]
                   for edge in ("rise", "fall")}
        picked, _ = worst(by_edge, "width")
        pulse[level] = [entry["width"] for entry in picked[0]]

    return FlipFlopResult(
        cell, corner, tuple(slews), tuple(loads), tuple(constraint_slews), "CLK", "D", "Q",
        tables["delay_rise"], tables["delay_fall"], tables["slew_rise"], tables["slew_fall"],
        tables["energy_rise"], tables["energy_fall"], clock_energy, data_energy,
        {"rise": constraint["setup_rise"], "fall": constraint["setup_fall"]},
        {"rise": constraint["hold_rise"], "fall": constraint["hold_fall"]},
        pulse, capacitance, leakage)
