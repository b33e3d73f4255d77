import re
from dataclasses import dataclass

from benches.ratio import (HALF, HELD, LOCK_PERIODS, RatioError, Start, check_starts, clock_edges, crossings,
                           edge_figures, read_columns, read_waveforms, start_figures, value_at)

CELL = "rhd_presc23_1"

# CLOCK, as the divide-by-2 deck drives it
PERIOD = 2e-9
FIRST_RISE = 1.5e-9               # first rising CLK edge at the cell; CLK is high at power-up
EDGE = 20e-12
Q_LOAD = "7.8f"                   # two rhd_inv_1 inputs, from the tt Liberty
STOP_MARGIN = 0.5e-9              # run past the last edge that sampling needs
HELD_UNTIL = 1.4e-9               # start levels are read again here, after CLK has been low for 0.9 ns

# MODES AND STATES, states written as the levels of S1 and S2
MODES = {                         # MC level, ratio, input periods of a high Q
    "div2": (0, 2, 1),
    "div3": (1, 3, 2),
}
CYCLE_STATES = {"div2": ("00", "11"), "div3": ("00", "01", "11")}
DIRECTIONS = {"up": ("div2", "div3"), "down": ("div3", "div2")}    # MC low to high, MC high to low
WORDS = {"up": "low to high", "down": "high to low"}

# RUN LENGTHS
OFFSETS = 8                       # MC crossings at k/8 of a period after a rising CLK edge
POWER_UP_SAMPLED = 36             # input periods after the lock window
CHANGE_SAMPLED = 2                # new-mode output periods after the lock window
# A quarter of the spacing of the offsets, so that each case keeps its own. MC reaches the cell early, because the
# inverter that drives CLK carries more load than the one that drives MC (Results note, section Prescaler).
OFFSET_TOLERANCE = PERIOD / OFFSETS / 4
READ_BEFORE = 30e-12              # s, S1 and S2 are read this long before the MC crossing
MOVE_WINDOW = 20e-12              # s, a node between the rail bands is read by its move over this time
MOVING = 0.05                     # of VDD, the least move of a node in its swing over MOVE_WINDOW

CASE = re.compile(r"(up|down)_([01]{2})_([0-7])$")
COLUMN = re.compile(r"v\((clk|mc|q)_(\w+)\)$|v\(xdut_(\w+)\.(s1|s2)\)$")
KINDS = ("clk", "mc", "q", "s1", "s2")


@dataclass
class Change:
    """Figures of one change of MC, counted from the first rising CLK edge after it."""
    name: str
    direction: str
    state: str
    offset: int
    skew: float                   # s, MC crossing against its intended place
    figures: Start

    @property
    def lock_periods(self):
        return self.figures.lock_periods

    @property
    def ratio_error(self):
        return self.figures.ratio_error

    @property
    def glitches(self):
        return self.figures.glitches


# CASES
def case_names():
    return [f"{direction}_{state}_{offset}" for direction, (old, _) in DIRECTIONS.items()
            for state in CYCLE_STATES[old] for offset in range(OFFSETS)]


def parse_case(name):
    match = CASE.match(name)
    if not match:
        raise RatioError(f"{name} is no case DIRECTION_S1S2_OFFSET")
    direction, state, offset = match.group(1), match.group(2), int(match.group(3))
    if state not in CYCLE_STATES[DIRECTIONS[direction][0]]:
        raise RatioError(f"{name}: state {state} is not in the {DIRECTIONS[direction][0]} cycle")
    return direction, state, offset


def power_up_cycles(mode):
    return LOCK_PERIODS * MODES[mode][1] + POWER_UP_SAMPLED


def change_cycles(direction):
    return (LOCK_PERIODS + CHANGE_SAMPLED) * MODES[DIRECTIONS[direction][1]][1]


def change_edge(direction):
    """Index of the first rising CLK edge after the change: one whole old-mode output period comes first."""
    return MODES[DIRECTIONS[direction][0]][1]


def crossing_time(direction, offset):
    """Intended MC crossing. Offset 0 falls on the edge that ends the state, the others inside it."""
    first = change_edge(direction)
    return FIRST_RISE + PERIOD * (first - 1) + PERIOD * (offset or OFFSETS) / OFFSETS


# DECKS
def deck_head(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}", "", "vsupply vdd 0 {vdd}",
            "vclock clock 0 pulse(0 {vdd} 0.49n 20p 20p 0.98n 2n)"]


def dut_lines(name, mode_net):
    return [
        f"xclock_{name} clock clk_{name} vdd 0 rhd_inv_1",
        f"xdut_{name} clk_{name} {mode_net} q_{name} vdd 0 {CELL}",
        f"cload_{name} q_{name} 0 {Q_LOAD}",
    ]


def start_line(name, state):
    """S1 and S2 at STATE, and the first two stages of each flip-flop as they hold it with CLK high after the edge
    that stored it. Set alone, S1 and S2 do not hold, because each third stage is driven from its B while CLK is
    high."""
    s1, s2 = (int(bit) for bit in state)
    levels = {"a1": 0, "b1": 1 - s1, "s1": s1, "a2": s2 * (1 - s1), "b2": 1 - s2, "s2": s2}
    return ".ic " + " ".join(f"v(xdut_{name}.{node})={'{vdd}' if level else 0}" for node, level in levels.items())


def control_lines(saved, written, stop, record):
    """Every solver point is written, at most 5 ps apart."""
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        f"tran 5p {stop * 1e9:.3f}n 0 5p",
        f"wrdata {record} " + " ".join(written),
    ]


def power_up_deck(header, netlist, mode):
    """The prescaler from each of the four start states of S1 and S2, MC held at the level of MODE."""
    level, ratio, _ = MODES[mode]
    names = [f"s{state}" for state in ("00", "01", "10", "11")]
    lines = deck_head(f"divide ratio of {CELL} from every start state, MC held {'high' if level else 'low'}",
                      header, netlist)
    mode_net = "vdd" if level else "0"
    for name in names:
        lines += dut_lines(name, mode_net)
    lines += [""] + [start_line(name, name[1:]) for name in names]

    record = f"ratio_{CELL}_{mode}"
    vectors = [f"v({kind}_{name})" for name in names for kind in ("clk", "q")]
    stop = FIRST_RISE + PERIOD * (power_up_cycles(mode) + 1) + STOP_MARGIN
    states = [f"v(xdut_{name}.{node})" for name in names for node in ("s1", "s2")]
    lines += [""] + control_lines(vectors + states, vectors, stop, f"{record}.txt")

    # START LEVELS at 0 s and just before the first rising CLK edge
    lines += [f'echo "start node set volts" > {record}_start.txt', f'echo "start node set volts" > {record}_held.txt']
    for name in names:
        for node, bit in zip(("s1", "s2"), name[1:]):
            level = "high" if bit == "1" else "low"
            lines += [f"let {name}_{node} = v(xdut_{name}.{node})[0]",
                      f'echo "{name} {node} {level} $&{name}_{node}" >> {record}_start.txt',
                      f"meas tran {name}_{node}_held find v(xdut_{name}.{node}) at={HELD_UNTIL * 1e9:g}n",
                      f'echo "{name} {node} {level} $&{name}_{node}_held" >> {record}_held.txt']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def change_deck(header, netlist, direction, names=None):
    """One prescaler for each state of the old mode's cycle and each offset, or for each case of NAMES, MC changed
    once through its own inverter, as CLK is."""
    lines = deck_head(f"lock of {CELL} after MC goes {WORDS[direction]}", header, netlist)
    names = names or [name for name in case_names() if name.startswith(direction + "_")]
    source_start, source_end = ("{vdd}", "0") if direction == "up" else ("0", "{vdd}")
    for name in names:
        _, state, offset = parse_case(name)
        crossing = crossing_time(direction, offset)
        lines.append(f"vmode_{name} mode_{name} 0 pwl(0 {source_start} {(crossing - EDGE / 2) * 1e12:.1f}p "
                     f"{source_start} {(crossing + EDGE / 2) * 1e12:.1f}p {source_end})")
        lines.append(f"xmode_{name} mode_{name} mc_{name} vdd 0 rhd_inv_1")
        lines += dut_lines(name, f"mc_{name}")
    lines += [""] + [start_line(name, parse_case(name)[1]) for name in names]

    vectors = [vector for name in names for vector in (f"v(clk_{name})", f"v(mc_{name})", f"v(q_{name})",
                                                       f"v(xdut_{name}.s1)", f"v(xdut_{name}.s2)")]
    stop = FIRST_RISE + PERIOD * (change_edge(direction) + change_cycles(direction) + 1) + STOP_MARGIN
    lines += [""] + control_lines(vectors, vectors, stop, f"ratio_{CELL}_{direction}.txt") + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# POWER-UP
def power_up_figures(text, start_text, held_text, vdd, mode):
    _, ratio, high = MODES[mode]
    waveforms = read_waveforms(text)
    check_starts(start_text, list(waveforms), vdd)
    try:
        check_starts(held_text, list(waveforms), vdd, past_rail=True)
    except RatioError as error:
        raise RatioError(f"at {HELD_UNTIL:g} s, before the first rising CLK edge: {error}") from None
    return [start_figures(name, *waveform, vdd, ratio, high, POWER_UP_SAMPLED) for name, waveform in waveforms.items()]


# CHANGES OF MC
def read_cases(text):
    """{case: {clk, mc, q, s1, s2: column}} and the times, from a record of a change deck."""
    names, columns = read_columns(text)
    cases = {}
    for vector, column in zip(names[1:], columns[1:]):
        match = COLUMN.match(vector)
        if not match:
            raise RatioError(f"header: {vector} is none of v(clk|mc|q_CASE) or v(xdut_CASE.s1|s2)")
        kind, name = (match.group(1), match.group(2)) if match.group(1) else (match.group(4), match.group(3))
        parse_case(name)
        cases.setdefault(name, {})[kind] = column
    for name, found in cases.items():
        missing = [kind for kind in KINDS if kind not in found]
        if missing:
            raise RatioError(f"{name}: the record holds no {', '.join(missing)}")
    return columns[0], cases


def mode_crossing(name, times, mode, vdd, direction):
    """The one crossing of half VDD by MC, after checks that MC starts and ends at the rails of DIRECTION."""
    start, end = (0.0, vdd) if direction == "up" else (vdd, 0.0)
    if abs(mode[0] - start) > HELD * vdd or abs(mode[-1] - end) > HELD * vdd:
        raise RatioError(f"{name}: MC runs from {mode[0]:g} to {mode[-1]:g} V, not {WORDS[direction]}")
    rises, falls = crossings(times, mode, HALF * vdd)
    wanted, other = (rises, falls) if direction == "up" else (falls, rises)
    if len(wanted) != 1 or other:
        raise RatioError(f"{name}: MC crosses half VDD {len(rises)} times rising and {len(falls)} falling, "
                         f"not once {WORDS[direction]}")
    return wanted[0]


def offset_edge(name, edges, crossing, offset):
    """Index of the first rising CLK edge after the change, and the MC crossing against its intended place, once
    the crossing is found at OFFSET."""
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    first = next((index for index, at in enumerate(edges) if at > crossing - period / (2 * OFFSETS)), None)
    if not first:
        raise RatioError(f"{name}: no rising CLK edge before the MC crossing at {crossing:g} s")
    found = (crossing - edges[first - 1]) / period * OFFSETS
    if found > OFFSETS - 0.5:
        found -= OFFSETS
    skew = (found - offset) * period / OFFSETS
    if abs(skew) > OFFSET_TOLERANCE:
        raise RatioError(f"{name}: MC crosses at {found:.2f}/{OFFSETS} of a period after a rising CLK edge, "
                         f"not at {offset}/{OFFSETS}")
    return first, skew


def state_at(name, times, nets, at, vdd):
    """S1 and S2 at AT. A node between the rail bands is read by the way it moves, because at ss an offset of 1/8
    comes before the third stages have finished their swing."""
    bits = ""
    for node in ("s1", "s2"):
        volts = value_at(times, nets[node], at)
        if HELD * vdd < volts < (1 - HELD) * vdd:
            moved = volts - value_at(times, nets[node], at - MOVE_WINDOW)
            if abs(moved) < MOVING * vdd:
                raise RatioError(f"{name}: {node.upper()} is at {volts:g} V at {at:g} s, at neither level "
                                 f"and still")
            bits += "1" if moved > 0 else "0"
        else:
            bits += "1" if volts >= HALF * vdd else "0"
    return bits


def change_figures(name, times, nets, vdd):
    direction, state, offset = parse_case(name)
    new = DIRECTIONS[direction][1]
    _, ratio, high = MODES[new]
    edges = clock_edges(name, times, nets["clk"], vdd, 2)
    crossing = mode_crossing(name, times, nets["mc"], vdd, direction)
    first, skew = offset_edge(name, edges, crossing, offset)
    found = state_at(name, times, nets, crossing - READ_BEFORE, vdd)
    if found != state:
        raise RatioError(f"{name}: S1 S2 are {found} before the change of MC, not {state}")
    cycles = change_cycles(direction)
    if len(edges) - first < cycles + 2:
        raise RatioError(f"{name}: {len(edges) - first} rising CLK edges after the change of MC, "
                         f"fewer than the {cycles + 2} that sampling needs")
    figures = edge_figures(name, times, edges[first:], nets["q"], vdd, ratio, high,
                           CHANGE_SAMPLED * ratio)
    return Change(name, direction, state, offset, skew, figures)


def changes_of(texts, vdd):
    """Figures of every change of MC in the records TEXTS, after checking that they hold every case once."""
    records, found = [], []
    for text in texts:
        times, cases = read_cases(text)
        records.append((times, cases))
        found += list(cases)
    if len(set(found)) != len(found):
        raise RatioError("a case appears in two records")
    missing = [name for name in case_names() if name not in found]
    if missing:
        raise RatioError(f"no record of {len(missing)} changes of MC: {', '.join(missing[:6])}"
                         f"{' and more' if len(missing) > 6 else ''}")
    return [change_figures(name, times, nets, vdd) for times, cases in records for name, nets in cases.items()]


# FIGURES
def worst(power_up, changes):
    """The worst run for each figure; the first listed wins a tie. POWER_UP is {mode: [Start]}."""
    by_mode = {mode: list(power_up.get(mode, [])) for mode in MODES}
    for change in changes:
        by_mode[DIRECTIONS[change.direction][1]].append(change)
    for mode, runs in by_mode.items():
        if not runs:
            raise RatioError(f"no run of {CELL} in {mode}, so its ratio is not measured")
    every = [run for runs in power_up.values() for run in runs] + list(changes)
    return {
        "div2_ratio_error": max(by_mode["div2"], key=lambda run: run.ratio_error),
        "div3_ratio_error": max(by_mode["div3"], key=lambda run: run.ratio_error),
        "lock_periods": max(every, key=lambda run: run.lock_periods),
        "glitches": max(every, key=lambda run: run.glitches),
    }


def report(power_up, changes):
    lines = []
    for mode, starts in power_up.items():
        for start in starts:
            lines.append(f"{CELL} {mode} start {start.name}: {start.ratio_error} wrong samples, locked after "
                         f"{start.lock_periods:g} output periods, {start.glitch_periods} periods without one "
                         f"rise and one fall, {start.excursions} excursions, largest move out and back "
                         f"{start.largest_move * 1000:.1f} mV")
    for change in changes:
        figures = change.figures
        lines.append(f"{CELL} MC {WORDS[change.direction]} in state {change.state} at {change.offset}/{OFFSETS} "
                     f"({change.skew * 1e12:+.0f} ps): "
                     f"locked after {figures.lock_periods:g} output periods, {figures.ratio_error} wrong samples, "
                     f"{figures.glitches} breaches ({figures.glitch_periods} periods without one rise and one fall, "
                     f"{figures.excursions} excursions)")
    picked = worst(power_up, changes)
    lines.append(f"{CELL}_div2_ratio_error = {picked['div2_ratio_error'].ratio_error}")
    lines.append(f"{CELL}_div3_ratio_error = {picked['div3_ratio_error'].ratio_error}")
    lines.append(f"{CELL}_lock_periods = {picked['lock_periods'].lock_periods:g}")
    lines.append(f"{CELL}_glitches = {picked['glitches'].glitches}")
    return lines
