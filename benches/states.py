"""Clock pulses of the dividers from every state of their cycle, and their clock-to-Q in continuous operation,
each against the Liberty of the corner. Run under signoff as the command bench `states`.

A divider with no reset has several states on its cycle, and its Liberty gives one min_pulse_width for all of them
and one clock-to-Q table for every edge. This bench judges both claims:

- Each stated min_pulse_width of CLK (high and low, at each clock slew of its table) is tried 5% or 2 ps above it,
  whichever is more, from each state of the cycle, in both modes of the prescaler. The pulse
  sits in the middle of a phase of an 8 ns clock, Q loaded by the load of the pulse-width tables. A trial fails
  where Q, read just before each later CLK rise, is not within 10% of the rail that the state sequence gives, or
  where Q stays between 20% and 80% of VDD for more than 0.5 ns at a stretch after the pulse.
- Q's rise and fall at the greatest clock slew of the tables, at each of their loads, are read on every edge after
  one full cycle of the divider (the prescaler with MC low), and set beside the Liberty's cell_rise, cell_fall,
  rise_transition and fall_transition there. The slowest clock edge is where the history of the cycle shows most.
  The figures are the worst error in percent of the simulated value.
- Q's rise and fall delays with unequal clock edges, the greatest slew of the tables rising and the least falling
  and the other way round, at the least and the greatest load. Liberty indexes an arc by its rising clock edge
  alone, so each delay must lie within 5% or 2 ps (whichever is more) of the table at the rising edge's slew. The
  figure is the count of delays outside that band.

The trials take the declared start of signoff/rhd.toml, as signoff and the characteriser do, and reach each other
state through full clock cycles. The lead-in is checked: a divider that does not count there is an error of the
run, never a figure.
"""

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.environment import BENCH_KEYS, BenchEnvironmentError, signoff_environment  # noqa: E402
from benches.ratio import RatioError, crossings, read_columns, value_at  # noqa: E402
from char import divider, prescaler  # noqa: E402
from char.corners import CornerError, load_corners  # noqa: E402
from char.liberty_read import LibertyError, numbers, read, table  # noqa: E402
from char.sequential import CONSTRAINT_LOAD  # noqa: E402
from char.spice import CharError, run_deck, subckt_ports  # noqa: E402

CELLS = ("rhd_div2_1", "rhd_presc23_1")
PERIOD = 8e-9                     # clock period of every run
FIRST_RISE = 4e-9                 # 50% point of the first full rising edge; the low phase before it holds a pulse
TOLERANCE = (0.05, 2e-12)         # a pulse 5% or 2 ps above the stated width, whichever is more
MATCH = (0.05, 0.002)             # a delay within 5% or 2 ps (ns) of the table, whichever is more
SETTLED = 0.1                     # share of the supply within which Q must sit at its rail when read
BAND = (0.2, 0.8)                 # of the supply: Q in between is mid-rail
DWELL = 0.5e-9                    # longest stretch mid-rail after a pulse; an edge of Q at this load takes < 0.1 ns
PULSE_STEP = 5e-12                # longest time step of a pulse trial
DELAY_STEP = 2e-12                # of a delay run
READ_BEFORE = 1e-12               # Q is read this long before a clock ramp starts
KINDS = ("high", "low")
TABLES = (("delay", "rise", "cell_rise"), ("delay", "fall", "cell_fall"),
          ("slew", "rise", "rise_transition"), ("slew", "fall", "fall_transition"))


class StatesError(Exception):
    pass


# THE STATE SEQUENCE

@dataclass(frozen=True)
class Machine:
    """The state sequence of a divider in one mode: NEXT maps a state to the next, OUT gives Q of a state."""
    cell: str
    mode: object                  # None for rhd_div2_1, else the level of MC
    start: tuple
    next: dict
    out: dict

    def states(self, count):
        """The states after 0 to COUNT acting edges from the start."""
        found = [self.start]
        for _ in range(count):
            found.append(self.next[found[-1]])
        return found

    def cycle(self):
        """The cycle's states in order from the start, which must lie on it."""
        seen = [self.start]
        while self.next[seen[-1]] not in seen:
            seen.append(self.next[seen[-1]])
        if self.next[seen[-1]] != self.start:
            raise StatesError(f"{self.cell}: the start {self.start} does not lie on the cycle of mode {self.mode}")
        return seen


def machines(cell, config=divider.CONFIG, root=ROOT):
    """The state machines of CELL from its logic view and declared start: one, or one a mode."""
    start = divider.declared_start(cell, config)
    logic = divider.logic_view(cell, root)
    if logic:
        if len(start) != 1:
            raise StatesError(f"{cell}: a divide-by-2 declares the one state net, not {', '.join(start)}")
        level = divider.volts(next(iter(start.values())), 1.0, f"start of {cell}")
        if level not in (0.0, 1.0):
            raise StatesError(f"{cell}: the declared start is {level:g} of the supply, not a rail")
        output = next(iter(logic["output"].values()))
        # state 0 is the start; Q reads IQ or IQN of it
        return [Machine(cell, None, 0, {0: 1, 1: 0}, {state: divider.state_level(output, state) for state in (0, 1)})]
    logic = prescaler.logic_view(cell, root)
    if not logic:
        raise StatesError(f"{cell} is neither a divider nor a prescaler in its logic view")
    first = prescaler.start_state(logic, start)
    found = []
    for mode in (0, 1):
        states = list(itertools.product((0, 1), repeat=len(logic["states"])))
        found.append(Machine(cell, mode, first, {state: prescaler.next_states(logic, state, mode) for state in states},
                             {state: prescaler.output_level(logic, state) for state in states}))
    return found


# TRIALS

@dataclass(frozen=True)
class Trial:
    cell: str
    mode: object
    kind: str                     # high or low
    slew: float                   # ns, of the clock
    stated: float                 # ns, the Liberty's width
    width: float                  # ns, the trial's width
    before: int                   # full rising edges before the pulse
    edges: int                    # full rising edges in all
    expected: tuple               # Q's level (0 or 1) read before each full rising edge and at the end

    @property
    def label(self):
        mode = "" if self.mode is None else f", MC {'high' if self.mode else 'low'}"
        return (f"{self.cell} {self.kind} pulse at {self.slew:g} ns{mode}, {self.width * 1e3:.1f} ps "
                f"(stated {self.stated * 1e3:.1f} ps) after {self.before} full edges")


def trial_width(stated):
    """The width tried for a stated one, in ns."""
    if stated < 0:
        raise StatesError(f"a stated pulse width of {stated:g} ns is below zero")
    return stated + max(TOLERANCE[0] * stated, TOLERANCE[1] * 1e9)


def edges_before(kind, position, length):
    """Full rising edges before a pulse whose acting edge meets the state at POSITION of a cycle of LENGTH. A low
    pulse sits in a high phase, so at least one full edge comes first."""
    if kind == "high":
        return position
    if kind == "low":
        return position if position else length
    raise StatesError(f"no pulse {kind!r}")


def trials(machine, widths):
    """Every trial of one machine: WIDTHS maps a kind to [(slew, stated)]."""
    found = []
    length = len(machine.cycle())
    for kind in KINDS:
        for slew, stated in widths[kind]:
            for position in range(length):
                before = edges_before(kind, position, length)
                edges = before + length             # Q is read on a whole cycle and one state after the pulse
                states = machine.states(edges + 1)
                # before full edge n (from 1) n - 1 edges acted, and the pulse adds one once it has come
                expected = tuple(machine.out[states[n - 1 if n <= before else n]] for n in range(1, edges + 2))
                found.append(Trial(machine.cell, machine.mode, kind, slew, stated, trial_width(stated), before,
                                   edges, expected))
    return found


def rise_time(n):
    """The 50% point of full rising edge N, from 1."""
    return FIRST_RISE + (n - 1) * PERIOD


def ramp(slew_ns, share):
    """Seconds of a straight ramp from rail to rail whose SHARE of the swing takes SLEW_NS."""
    return slew_ns * 1e-9 / share


def pulse_points(kind, centre, width, rc):
    """Corners of a pulse about CENTRE (s) whose 50% crossings lie WIDTH (s) apart, as (time, level); a pulse
    narrower than the ramp turns before the rail."""
    away = 1 if kind == "high" else 0
    if width >= rc:
        points = [(centre - width / 2 - rc / 2, 1 - away), (centre - width / 2 + rc / 2, away),
                  (centre + width / 2 - rc / 2, away), (centre + width / 2 + rc / 2, 1 - away)]
    else:
        depth = 0.5 + width / (2 * rc)
        points = [(centre - width / 2 - rc / 2, 1 - away), (centre, depth if away else 1 - depth),
                  (centre + width / 2 + rc / 2, 1 - away)]
    return points


def clock_points(edges, rc, pulse=None, fall=None):
    """The clock as (time, level): full rising edges 1 to EDGES at rise_time(n), falling edges half a period later
    with a ramp of FALL (RC where none is given), and PULSE, (kind, centre, width), in its phase."""
    fall = rc if fall is None else fall
    points = [(0.0, 0)]
    for n in range(1, edges + 1):
        rise = rise_time(n)
        points += [(rise - rc / 2, 0), (rise + rc / 2, 1), (rise + PERIOD / 2 - fall / 2, 1),
                   (rise + PERIOD / 2 + fall / 2, 0)]
    if pulse:
        extra = pulse_points(*pulse, rc)
        begin, end, base = extra[0][0], extra[-1][0], extra[0][1]
        flat = [(t0, t1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == v1 == base]
        if begin < 0 or not any(t0 < begin and end < t1 for t0, t1 in flat):
            raise StatesError("the pulse overlaps a full clock edge")
        points = sorted(points + extra)
    return points


def pulse_centre(trial):
    """A high pulse in the middle of the low phase before full edge before + 1, a low one in the middle of the high
    phase after full edge before."""
    if trial.kind == "high":
        return rise_time(trial.before + 1) - PERIOD / 4
    return rise_time(trial.before) + PERIOD / 4


def read_times(edges, rc):
    """Times at which Q is read: before each full rising edge's ramp, and a period after the last edge."""
    return [rise_time(n) - rc / 2 - READ_BEFORE for n in range(1, edges + 1)] + [rise_time(edges + 1) - rc / 2]


# WAVEFORMS

def read_waves(path, names, max_step):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: time, then NAMES; read by the ratio
    bench's reader, which also holds every time step to MAX_STEP."""
    path = Path(path)
    if not path.is_file():
        raise StatesError(f"waveform file {path} is missing")
    header, columns = read_columns(path.read_text(), max_step)
    if [word.lower() for word in header] != ["time", *names]:
        raise StatesError(f"{path}: the header reads {' '.join(header)!r}, not time {' '.join(names)}")
    return columns


def crossing(times, values, level, sense, after):
    """The first time after AFTER at which VALUES cross LEVEL rising or falling, or None."""
    rises, falls = crossings(times, values, level)
    return next((at for at in (rises if sense == "rise" else falls) if at >= after), None)


def _inside(t0, v0, t1, v1, low, high):
    """The part of the straight piece from (T0, V0) to (T1, V1) that lies strictly between LOW and HIGH."""
    if v1 == v0:
        return (t0, t1) if low < v0 < high else None
    ta = t0 + (t1 - t0) * (low - v0) / (v1 - v0)
    tb = t0 + (t1 - t0) * (high - v0) / (v1 - v0)
    begin, end = max(t0, min(ta, tb)), min(t1, max(ta, tb))
    return (begin, end) if begin < end else None


def longest_stretch(times, values, low, high, after):
    """The longest stretch after AFTER in which VALUES lie strictly between LOW and HIGH, in seconds."""
    longest, begun = 0.0, None
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t1 <= after:
            continue
        if t0 < after:
            v0, t0 = v0 + (v1 - v0) * (after - t0) / (t1 - t0), after
        part = _inside(t0, v0, t1, v1, low, high)
        if part is None:
            begun = None
            continue
        if begun is None or part[0] > t0:
            begun = part[0]
        longest = max(longest, part[1] - begun)
        if part[1] < t1:
            begun = None
    return longest


def judge(trial, times, clock, q, vdd, rc):
    """Reasons why the trial failed, none where it passed. A lead-in that did not count raises."""
    reasons = []
    for n, (at, wanted) in enumerate(zip(read_times(trial.edges, rc), trial.expected), 1):
        level = value_at(times, q, at)
        settled = level >= (1 - SETTLED) * vdd if wanted else level <= SETTLED * vdd
        if settled:
            continue
        where = f"before full edge {n}" if n <= trial.edges else "at the end"
        if n <= trial.before:
            raise StatesError(f"{trial.label}: Q is {level:.3g} V {where}, in the lead-in where it must be at "
                              f"{wanted}; the divider did not count before the pulse")
        reasons.append(f"Q is {level:.3g} V {where}, where {wanted} was due")
    centre = pulse_centre(trial)
    end = centre + trial.width * 1e-9 / 2 + rc / 2
    if abs(value_at(times, clock, centre) - value_at(times, clock, end)) < 0.4 * vdd:
        raise StatesError(f"{trial.label}: the clock did not move in the pulse")
    dwell = longest_stretch(times, q, BAND[0] * vdd, BAND[1] * vdd, end)
    if dwell > DWELL:
        reasons.append(f"Q stays mid-rail for {dwell * 1e9:.2f} ns")
    return reasons


# LIBERTY

def liberty_path(corner_name, build=ROOT / "build" / "lib"):
    try:
        corners = load_corners()
    except CornerError as error:
        raise StatesError(str(error)) from None
    if corner_name not in corners:
        raise StatesError(f"no corner {corner_name!r} in the locked specification")
    return Path(build) / corner_name / f"{corners[corner_name].liberty}.lib"


def thresholds(library):
    """The Liberty's delay and slew thresholds as shares of the swing; rise and fall must agree."""
    found = {}
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                 "slew_upper_threshold_pct"):
        values = {library.attributes.get(f"{name}_{sense}") for sense in ("rise", "fall")}
        if None in values or len(values) != 1:
            raise StatesError(f"the Liberty does not give one {name} for rise and fall")
        try:
            found[name] = float(values.pop()) / 100
        except ValueError:
            raise StatesError(f"the Liberty's {name} is no number") from None
    if library.attributes.get("slew_derate_from_library", "1").strip() not in ("1", "1.0"):
        raise StatesError("the Liberty derates its slews, which this bench does not read")
    return found


def cell_group(library, cell):
    found = library.find("cell", cell)
    if len(found) != 1:
        raise StatesError(f"the Liberty holds {len(found)} cells {cell}, not one")
    return found[0]


def pulse_widths(library, cell, clock="CLK"):
    """{high: [(slew, width)], low: [...]} in ns from the min_pulse_width group of the clock pin."""
    try:
        pin = cell_group(library, cell).one("pin", clock)
    except LibertyError as error:
        raise StatesError(str(error)) from None
    groups = [group for group in pin.find("timing") if group.attributes.get("timing_type") == "min_pulse_width"]
    if len(groups) != 1:
        raise StatesError(f"{cell}: {len(groups)} min_pulse_width groups on {clock}, not one")
    found = {}
    for kind, name in (("high", "rise_constraint"), ("low", "fall_constraint")):
        tables = groups[0].find(name)
        if len(tables) != 1:
            raise StatesError(f"{cell}: min_pulse_width of {clock} has no {name}")
        try:
            index = numbers(tables[0].complex["index_1"][0][0])
            values = numbers(tables[0].complex["values"][0][0])
        except (KeyError, IndexError, LibertyError) as error:
            raise StatesError(f"{cell}: {name} of min_pulse_width is garbled ({error})") from None
        if not index or len(index) != len(values):
            raise StatesError(f"{cell}: {name} of min_pulse_width does not match its index")
        found[kind] = list(zip(index, values))
    return found


def arc_tables(library, cell, output="Q", clock="CLK"):
    """{(kind, sense): (slews, loads, rows)} of the arc from CLK to Q, every table on the same indices."""
    try:
        pin = cell_group(library, cell).one("pin", output)
    except LibertyError as error:
        raise StatesError(str(error)) from None
    groups = [group for group in pin.find("timing") if group.attributes.get("related_pin") == clock]
    if len(groups) != 1:
        raise StatesError(f"{cell}: {len(groups)} timing groups of {output} from {clock}, not one")
    found, indices = {}, None
    for kind, sense, name in TABLES:
        tables = groups[0].find(name)
        if len(tables) != 1:
            raise StatesError(f"{cell}: {output} has no {name} table")
        try:
            slews, loads, rows = table(tables[0])
        except (KeyError, IndexError, LibertyError) as error:
            raise StatesError(f"{cell}: {name} is garbled ({error})") from None
        if indices not in (None, (slews, loads)):
            raise StatesError(f"{cell}: the tables of {output} have different indices")
        indices = (slews, loads)
        found[kind, sense] = (slews, loads, rows)
    return found


def edge_tables(library, cell, output="Q", clock="CLK"):
    """{(kind, sense, load): value in ns} at the greatest slew and every load, that slew (ns) and the loads (pF)."""
    tables = arc_tables(library, cell, output, clock)
    found = {}
    for (kind, sense), (slews, loads, rows) in tables.items():
        for load, value in zip(loads, rows[slews.index(max(slews))]):
            found[kind, sense, load] = value
    slews, loads, _ = next(iter(tables.values()))
    return found, max(slews), list(loads)


def edge_pairs(tables):
    """Unequal clock edges as (rise slew, fall slew) in ns, and the loads in pF, at the ends of the indices."""
    slews, loads, _ = tables["delay", "rise"]
    least, greatest = min(slews), max(slews)
    if least == greatest:
        raise StatesError("the tables have one clock slew, so no unequal edges lie within them")
    return [(greatest, least), (least, greatest)], sorted({min(loads), max(loads)})


def stated_delay(tables, sense, slew, load):
    """cell_rise or cell_fall at an index point of the tables."""
    slews, loads, rows = tables["delay", sense]
    if slew not in slews or load not in loads:
        raise StatesError(f"no index point at {slew:g} ns and {load:g} pF")
    return rows[slews.index(slew)][loads.index(load)]


def outside(simulated, stated):
    """Whether STATED lies further from SIMULATED (ns) than MATCH allows."""
    if simulated <= 0:
        raise StatesError(f"a simulated delay of {simulated:g} ns is not above zero")
    return abs(stated - simulated) > max(MATCH[0] * simulated, MATCH[1])


def pair_misses(points):
    """Points (label, simulated, stated) outside the band, and the point furthest outside or nearest to it,
    as a share of its band."""
    if not points:
        raise StatesError("no delay was measured on unequal edges")
    misses = [point for point in points if outside(point[1], point[2])]
    worst = max(points, key=lambda point: abs(point[2] - point[1]) / max(MATCH[0] * point[1], MATCH[1]))
    return misses, worst


# DECKS

def _pwl(points, vdd):
    return " ".join(f"{time:.12g} {level * vdd:.6g}" for time, level in points)


def preamble(cell, ports, header, netlist, start, vdd, load_pf, mode):
    names = {"CLK": "clk", "Q": "q", "MC": "mc", "VDD": "vdd", "VSS": "0"}
    if sorted(ports) != sorted(port for port in names if port != "MC" or mode is not None):
        raise StatesError(f"{cell} has ports {' '.join(ports)}, not those of a divider")
    lines = [f"* states bench: {cell}", f".include {header}", f".include {netlist}",
             f"vsupply vdd 0 {vdd:g}", "vclk clk 0 pwl(0 0 1 0)", f"cload q 0 {load_pf * 1e-12:.6g}",
             "xdut " + " ".join(names[port] for port in ports) + f" {cell}"]
    if mode is not None:
        lines.append(f"vmc mc 0 {mode * vdd:g}")
    for net, level in start.items():
        lines.append(f".ic v(xdut.{net.lower()})={divider.volts(level, vdd, f'start of {cell} at {net}'):.9g}")
    return lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def run(points, stop, step, vdd, file):
    return [f"alter @vclk[pwl] = [ {_pwl(points, vdd)} ]", f"tran 1p {stop:.12g} 0 {step:.6g}",
            f"wrdata {file} v(clk) v(q)", "destroy all"]


def pulse_step(trial, share):
    """The longest time step of a pulse trial: PULSE_STEP, or less for a quick ramp or a narrow pulse."""
    rc = ramp(trial.slew, share)
    return min(PULSE_STEP, max(rc / 5, 0.5e-12), max(trial.width * 1e-9 / 4, 0.5e-12))


def pulse_deck(cell, ports, header, netlist, start, vdd, share, mode, cases):
    lines = preamble(cell, ports, header, netlist, start, vdd, CONSTRAINT_LOAD, mode)
    for number, trial in enumerate(cases):
        rc = ramp(trial.slew, share)
        points = clock_points(trial.edges, rc, (trial.kind, pulse_centre(trial), trial.width * 1e-9))
        lines += run(points, read_times(trial.edges, rc)[-1] + READ_BEFORE, pulse_step(trial, share), vdd,
                     f"trial_{number}.txt")
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def delay_deck(cell, ports, header, netlist, start, vdd, share, mode, runs, edges):
    """A continuous run for each of RUNS, (rise slew, fall slew, load) in ns and pF, written to delay_N.txt."""
    lines = preamble(cell, ports, header, netlist, start, vdd, runs[0][2], mode)
    for number, (slew, fall, load) in enumerate(runs):
        rc = ramp(slew, share)
        lines.append(f"alter cload = {load * 1e-12:.6g}")
        lines += run(clock_points(edges, rc, fall=ramp(fall, share)), read_times(edges, rc)[-1] + READ_BEFORE,
                     DELAY_STEP, vdd, f"delay_{number}.txt")
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


# FIGURES

def edge_figures(machine, times, clock, q, vdd, share, levels, edges):
    """{(kind, sense): [ns on each measured edge]} from a continuous run: every rising edge after one full cycle."""
    length = len(machine.cycle())
    states = machine.states(edges)
    half, low, high = levels["output_threshold_pct"] * vdd, levels["slew_lower_threshold_pct"] * vdd, \
        levels["slew_upper_threshold_pct"] * vdd
    found = {}
    for n in range(1, edges + 1):
        before, after = machine.out[states[n - 1]], machine.out[states[n]]
        rise = rise_time(n)
        ready = rise - PERIOD / 4
        at = value_at(times, q, ready)
        if not (at >= (1 - SETTLED) * vdd if before else at <= SETTLED * vdd):
            raise StatesError(f"{machine.cell}: Q is {at:.3g} V before clock edge {n}, where {before} was due; the "
                              "divider does not count in the delay run")
        if n <= length or before == after:
            continue
        sense = "rise" if after else "fall"
        trigger = crossing(times, clock, levels["input_threshold_pct"] * vdd, "rise", ready)
        target = crossing(times, q, half, sense, ready)
        start, end = (low, high) if after else (high, low)
        first = crossing(times, q, start, sense, ready)
        last = crossing(times, q, end, sense, ready)
        if None in (trigger, target, first, last) or not trigger < target < rise + PERIOD / 2:
            raise StatesError(f"{machine.cell}: Q does not cross its levels after clock edge {n}")
        found.setdefault(("delay", sense), []).append((target - trigger) * 1e9)
        # slew_derate_from_library is 1: a transition is the time between the slew thresholds
        found.setdefault(("slew", sense), []).append((last - first) * 1e9)
    if sorted(found) != sorted((kind, sense) for kind, sense, _ in TABLES):
        raise StatesError(f"{machine.cell}: the delay run gave no {' and no '.join(sorted(set(TABLES) - set(found)))}")
    return found


def worst_error(measured, stated):
    """The greatest error in percent of the simulated value, over kinds and edges, and where it lies."""
    worst = None
    for key, values in sorted(measured.items()):
        for value in values:
            if value <= 0:
                raise StatesError(f"a simulated {key[0]} of {value:g} ns is not above zero")
            error = abs(stated[key] - value) / value * 100
            if worst is None or error > worst[0]:
                worst = (error, key, value)
    if worst is None:
        raise StatesError("no edge was measured")
    return worst


def cell_figures(cell, header, netlist, vdd, folder, library):
    """Printed lines of one cell."""
    ports = subckt_ports(netlist, cell)
    start = divider.declared_start(cell)
    levels = thresholds(library)
    share = levels["slew_upper_threshold_pct"] - levels["slew_lower_threshold_pct"]
    widths = pulse_widths(library, cell)
    lines, failures, count = [], 0, 0
    for machine in machines(cell):
        cases = trials(machine, widths)
        name = f"states_{cell}" + ("" if machine.mode is None else f"_mc{machine.mode}")
        text = pulse_deck(cell, ports, header, netlist, start, vdd, share, machine.mode, cases)
        run_deck(text, Path(folder) / name, name, spiceinit=False, source_stepping=True)
        for number, trial in enumerate(cases):
            times, clock, q = read_waves(Path(folder) / name / f"trial_{number}.txt", ["v(clk)", "v(q)"],
                                         pulse_step(trial, share))
            reasons = judge(trial, times, clock, q, vdd, ramp(trial.slew, share))
            count += 1
            if reasons:
                failures += 1
                lines.append(f"note: {trial.label}: " + "; ".join(reasons))
    lines += [f"{cell}_pulse_trials = {count}", f"{cell}_pulse_failures = {failures}"]

    stated, slew, loads = edge_tables(library, cell)
    tables = arc_tables(library, cell)
    pairs, pair_loads = edge_pairs(tables)
    runs = [(slew, slew, load) for load in loads] + [(*pair, load) for pair in pairs for load in pair_loads]
    machine = machines(cell)[0]                   # the divide-by-2, or the prescaler with MC low
    edges = 3 * len(machine.cycle())
    name = f"states_{cell}_delay"
    run_deck(delay_deck(cell, ports, header, netlist, start, vdd, share, machine.mode, runs, edges),
             Path(folder) / name, name, spiceinit=False, source_stepping=True)
    measured, points = {}, []
    for number, (rise, fall, load) in enumerate(runs):
        times, clock, q = read_waves(Path(folder) / name / f"delay_{number}.txt", ["v(clk)", "v(q)"], DELAY_STEP)
        for (kind, sense), values in edge_figures(machine, times, clock, q, vdd, share, levels, edges).items():
            if rise == fall:
                measured[kind, sense, load] = values
            elif kind == "delay":
                label = f"Q {sense} at CLK rise {rise:g} ns, fall {fall:g} ns, {load:g} pF"
                points += [(label, value, stated_delay(tables, sense, rise, load)) for value in values]
    for kind in ("delay", "slew"):
        error, (_, sense, load), value = worst_error(
            {key: values for key, values in measured.items() if key[0] == kind}, stated)
        lines.append(f"note: {cell} {kind} at {slew:g} ns, worst on Q {sense} at {load:g} pF: {value * 1e3:.1f} ps "
                     f"simulated after a full cycle, {stated[kind, sense, load] * 1e3:.1f} ps in the Liberty")
        lines.append(f"{cell}_{kind}_error_pct = {error:.3f}")
    misses, worst = pair_misses(points)
    shown = {}
    for point in misses or [worst]:
        if point[0] not in shown or abs(point[2] - point[1]) > abs(shown[point[0]][2] - shown[point[0]][1]):
            shown[point[0]] = point
    for label, value, table_value in shown.values():
        side = "below" if table_value < value else "above"
        lines.append(f"note: {cell} {label}: {value * 1e3:.1f} ps simulated, {table_value * 1e3:.1f} ps in the "
                     f"Liberty, {abs(table_value - value) / value * 100:.1f}% {side}")
    lines.append(f"{cell}_edge_pair_misses = {len(misses)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="pulse widths from every state and clock-to-Q in continuous "
                                                 "operation of the dividers, run under signoff as a command bench")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    try:
        environment = signoff_environment((*BENCH_KEYS, "CORNER"))
        library = read(liberty_path(environment["CORNER"]))
        lines = []
        for cell in args.cells:
            lines += cell_figures(cell, environment["HEADER"], environment["NETLIST"], environment["VDD"],
                                  environment["DIR"], library)
    except (BenchEnvironmentError, StatesError, RatioError, CharError, LibertyError, OSError,
            UnicodeDecodeError) as error:
        print(f"states: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
