"""Critical charge of each storage node of a flip-flop, and of its internal clock and input nodes,
bisected inside ngspice from the cell's settled holding state."""

import argparse
import itertools
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.environment import BENCH_KEYS, BenchEnvironmentError, signoff_environment  # noqa: E402
from char.spice import CharError, run_deck  # noqa: E402
from char.table import TableError  # noqa: E402
from char.table import bisect as bisect_bracket  # noqa: E402

# STRIKE
LOW_FC = 0.1
HIGH_FC = 200.0
STEPS = 14
SHAPES = {                       # rise, fall and the largest time step, in s
    "short": (5e-12, 50e-12, 2e-12),
    "long": (50e-12, 200e-12, 10e-12),
}
DURATION = 4                     # a strike lasts this many fall time constants, in which it delivers 98% of its charge
DELIVERED_TOLERANCE = 0.01       # delivered charge against the stated charge

# WRITE SEQUENCE, in s
CLOCK_RISE = 0.2e-9
CLOCK_FALL = 0.6e-9
EDGE = 20e-12
DATA_CHANGE = 0.4e-9             # D turns 180 ps past the write edge
NEVER = 1.0                      # pulse width of an edge that does not come back within a run

# HOLD
HOLD = 1.0                       # a settle run holds the written state this long, and its last values are final
HOLD_STEP = 1e-2                 # largest time step of a settle run
SETTLE_TOLERANCE = 0.02          # of VDD, for every net at the strike time and over the last decade of the hold
RAIL_MARGIN = 0.1                # a written node lies within this fraction of VDD of its rail
SENTINEL = 9.99e9                # left in place of a voltage when a run gives none

# STRIKES FROM THE SETTLED STATE, in s
STRIKE = 0.1e-9                  # every net is read here, and the storage and clock nodes are struck
READ_STEP = 10e-12               # largest time step of the run that reads the nets before the strikes
JUDGED_AFTER = 2.0e-9
CAPTURE = 0.6e-9                 # start of the capturing edge of the input strikes
CAPTURE_JUDGED = 1.5e-9          # Q read 0.9 ns after the capturing edge, with CLK low again
# strike starts from the middle of the capturing edge; each least lies inside its sweep at tt and ss
STRIKE_OFFSETS = {
    "short": (-175e-12, -125e-12, -75e-12, -25e-12, 25e-12),
    "long": (-500e-12, -400e-12, -300e-12, -200e-12, -100e-12),
}

# CHARGE-SHARING PAIRS
# One ion's charge is collected by the same-type drains of both nodes of a pair, so both are struck at once with the
# same shape, start and charge, pulled down by NMOS drains (n) or up by PMOS drains (p). A joint figure is the total
# charge, twice the charge on each node, that flips the stored state for good, judged on Q.
POLARITIES = {"n": 1, "p": 0}    # level that each polarity pulls a node away from
# Top charge on each net of a pair. The strike on one node can overdrive the gate that holds the other: with M held
# at 1 and pushed to 2.1 V, a long p strike of 200 fC on each net lifts MB from 0 to only 0.37 V, and 300 fC to 0.73 V.
PAIR_HIGH_FC = 2 * HIGH_FC
PAIR_KEYS = ("nets", "joint_fc", "single_fc", "polarity", "clk", "data", "shape")
SEARCH_CORNER = "tt"
SEARCH_PROCESSES = 2

PORTS = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "0"}
DIVIDER_CELLS = ("rhd_div2_1", "rhd_presc23_1")     # struck by benches/qcrit_div.py
DRIVEN = ("CLK", "D", "VDD", "VSS")


class QcritError(Exception):
    pass


@dataclass(frozen=True)
class Node:
    net: str
    holds_at_clk: int


@dataclass(frozen=True)
class ClockNode:
    net: str
    at_clk: tuple


@dataclass(frozen=True)
class ClockTable:
    clock_nodes: tuple
    input_nodes: tuple


@dataclass(frozen=True)
class State:
    """A written state and how it is held: KIND storage, clock or input, CLK LEVEL and the DATA written."""
    kind: str
    level: int
    data: int


@dataclass(frozen=True)
class Case:
    """One internal NET struck from one settled STATE by the current source SOURCE."""
    net: str
    source: str
    state: State

    @property
    def struck(self):
        return ((self.source, self.net),)

    @property
    def shapes(self):
        return tuple(SHAPES)


@dataclass(frozen=True)
class Pair:
    """Both NETS struck at once by their SOURCES from one settled STATE, pulled the way POLARITY says, with SHAPES."""
    nets: tuple
    sources: tuple
    state: State
    polarity: str
    shapes: tuple = tuple(SHAPES)

    @property
    def struck(self):
        return tuple(zip(self.sources, self.nets))


@dataclass(frozen=True)
class ListedPair:
    """A [[pair]] of hardening.toml: the case in which the search found it, and its figures at tt in fC."""
    nets: tuple
    joint_fc: float
    single_fc: float
    polarity: str
    clk: int
    data: int
    shape: str


# NODE LISTS
def read_table(path, what):
    """The TOML table at PATH; WHAT names the list in errors."""
    path = Path(path)
    if not path.is_file():
        raise QcritError(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise QcritError(f"{path}: {error}") from None


def nodes_file(cell):
    """cells/CELL/hardening.toml for our cells, benches/qcrit_nodes/CELL.toml for kit cells."""
    for path in (ROOT / "cells" / cell / "hardening.toml", ROOT / "benches" / "qcrit_nodes" / f"{cell}.toml"):
        if path.is_file():
            return path
    raise QcritError(f"{cell} has no list of storage nodes (cells/{cell}/hardening.toml)")


def load_nodes(path):
    """Storage nodes and tied ports of a cell."""
    table = read_table(path, "storage node list")
    nodes = []
    for entry in table.get("node", []):
        net, level = entry.get("net"), entry.get("holds_at_clk")
        if not isinstance(net, str) or not net:
            raise QcritError(f"{path}: a [[node]] has no net")
        if level not in (0, 1) or isinstance(level, bool):
            raise QcritError(f"{path}: node {net} needs holds_at_clk = 0 or 1")
        if net.lower() in (node.net.lower() for node in nodes):
            raise QcritError(f"{path}: node {net} is listed twice")
        nodes.append(Node(net, level))
    if not nodes:
        raise QcritError(f"{path} lists no [[node]]")
    ties = table.get("tie", {})
    for port, level in ties.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise QcritError(f"{path}: tie {port} must be 0 or 1")
    return nodes, ties


def clock_nodes_file(cell):
    """benches/qcrit_nodes/CELL_clock.toml, or None for a cell without one."""
    path = ROOT / "benches" / "qcrit_nodes" / f"{cell}_clock.toml"
    return path if path.is_file() else None


def load_clock_nodes(path):
    """Internal clock nodes, each with the CLK levels at which it is struck, and input inverter outputs."""
    table = read_table(path, "clock node list")
    unknown = sorted(set(table) - {"clock_node", "input_node"})
    if unknown:
        raise QcritError(f"{path}: unknown table {', '.join(unknown)}; only [[clock_node]] and [[input_node]]")
    fields = {"clock_node": {"net", "at_clk"}, "input_node": {"net"}}
    clock_nodes, input_nodes, seen = [], [], set()
    for kind, entries in table.items():
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise QcritError(f"{path}: {kind} must be an array of tables, [[{kind}]]")
        for entry in entries:
            net = entry.get("net")
            if not isinstance(net, str) or not net:
                raise QcritError(f"{path}: a [[{kind}]] has no net")
            extra = sorted(set(entry) - fields[kind])
            if extra:
                raise QcritError(f"{path}: {kind} {net} has unknown key {', '.join(extra)}")
            if net.lower() in seen:
                raise QcritError(f"{path}: node {net} is listed twice")
            seen.add(net.lower())
            if kind == "input_node":
                input_nodes.append(net)
                continue
            levels = entry.get("at_clk")
            if (not isinstance(levels, list) or not levels or len(set(levels)) != len(levels)
                    or any(level not in (0, 1) or isinstance(level, bool) for level in levels)):
                raise QcritError(f"{path}: clock node {net} needs at_clk = [0], [1] or [0, 1]")
            clock_nodes.append(ClockNode(net, tuple(levels)))
    if not clock_nodes and not input_nodes:
        raise QcritError(f"{path} lists no [[clock_node]] or [[input_node]]")
    return ClockTable(tuple(clock_nodes), tuple(input_nodes))


def load_pairs(path, nodes):
    """The [[pair]] entries of the storage node list, each checked against NODES."""
    table = read_table(path, "storage node list")
    entries = table.get("pair", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise QcritError(f"{path}: pair must be an array of tables, [[pair]]")
    known = {node.net.lower(): node for node in nodes}
    pairs, seen = [], set()
    for entry in entries:
        nets = entry.get("nets")
        if not isinstance(nets, list) or len(nets) != 2 or not all(isinstance(net, str) and net for net in nets):
            raise QcritError(f"{path}: a [[pair]] needs nets = two net names")
        label = f"{path}: pair {nets[0]} {nets[1]}"
        missing = [key for key in PAIR_KEYS if key not in entry]
        if missing:
            raise QcritError(f"{label} has no {', '.join(missing)}")
        extra = sorted(set(entry) - set(PAIR_KEYS))
        if extra:
            raise QcritError(f"{label} has unknown key {', '.join(extra)}")
        unknown = [net for net in nets if net.lower() not in known]
        if unknown:
            raise QcritError(f"{label}: {', '.join(unknown)} is not a [[node]] of the list")
        if nets[0].lower() == nets[1].lower():
            raise QcritError(f"{label} names {nets[0]} twice")
        key = frozenset(net.lower() for net in nets)
        if key in seen:
            raise QcritError(f"{label} is listed twice")
        seen.add(key)
        for name in ("joint_fc", "single_fc"):
            value = entry[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
                raise QcritError(f"{label}: {name} must be a positive number of fC")
        if not isinstance(entry["polarity"], str) or entry["polarity"] not in POLARITIES:
            raise QcritError(f'{label}: polarity must be "n" or "p"')
        for name in ("clk", "data"):
            if not isinstance(entry[name], int) or isinstance(entry[name], bool) or entry[name] not in (0, 1):
                raise QcritError(f"{label}: {name} must be 0 or 1")
        if not isinstance(entry["shape"], str) or entry["shape"] not in SHAPES:
            raise QcritError(f"{label}: shape must be one of {', '.join(SHAPES)}")
        first, second = (known[net.lower()] for net in nets)
        if entry["clk"] not in (first.holds_at_clk, second.holds_at_clk):
            raise QcritError(f"{label}: neither node holds with CLK at {entry['clk']}")
        if entry["joint_fc"] >= entry["single_fc"]:
            raise QcritError(f"{label}: joint_fc is not below single_fc, so the rule does not list the pair")
        pairs.append(ListedPair((first.net, second.net), float(entry["joint_fc"]), float(entry["single_fc"]),
                                entry["polarity"], entry["clk"], entry["data"], entry["shape"]))
    return pairs


# NETLIST
def subckt_lines(netlist, cell):
    """The .subckt line of CELL and the lines inside it, continuations joined."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise QcritError(f"netlist {netlist} is missing")
    joined = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                body.append(words)
        elif words[0].lower().startswith(".ends"):
            if inside:
                return body
        elif inside:
            body.append(words)
    raise QcritError(f"{netlist} has no complete .subckt {cell}")


def netlist_nets(netlist, cell):
    """Ports and the lower-case nets of CELL's devices; ngspice takes node names without case."""
    lines = subckt_lines(netlist, cell)
    ports = lines[0][2:]
    nets = {port.lower() for port in ports}
    for words in lines[1:]:
        kind = words[0][0].lower()
        if kind in "xm" and len(words) >= 6:
            nets.update(word.lower() for word in words[1:5])
        elif kind in "crd" and len(words) >= 4:
            nets.update(word.lower() for word in words[1:3])
        else:
            raise QcritError(f"unreadable device line in {cell}: {' '.join(words)}")
    return ports, nets


def connections(cell, ports, ties):
    nodes = []
    for port in ports:
        if port in PORTS:
            nodes.append(PORTS[port])
        elif port in ties:
            nodes.append("vdd" if ties[port] else "0")
        else:
            raise QcritError(f"port {port} of {cell} has no connection; tie it in the storage node list")
    missing = [port for port in ties if port not in ports]
    if missing:
        raise QcritError(f"{cell} has no port {', '.join(missing)} to tie")
    for port in ("CLK", "D", "VDD", "VSS"):
        if port not in ports:
            raise QcritError(f"{cell} has no port {port}")
    return " ".join(nodes)


def held_nodes(ports, nets):
    """ngspice names of every net of the cell that no source drives: Q and the inner nets."""
    names = {port.lower(): port for port in ports}
    held = []
    for net in sorted(nets):
        port = names.get(net)
        if port is None:
            held.append(f"xdut.{net}")
        elif port in PORTS and port not in DRIVEN:
            held.append(PORTS[port])
    return held


def probe(net):
    return f"v(xdut.{net.lower()})"


# SOURCES
def pulse(source, low, high, delay, width):
    return f"alter @{source}[pulse] = [ {low:g} {high:g} {delay:g} {EDGE:g} {EDGE:g} {width:g} {2 * NEVER:g} ]"


def write_sources(state, vdd):
    """D and CLK of a settle run: the clock writes DATA on its rising edge and leaves CLK at the held level."""
    data, other = state.data * vdd, (1 - state.data) * vdd
    low_width = CLOCK_FALL - CLOCK_RISE - EDGE
    if state.kind == "storage":
        d = pulse("vd", data, data, 0, NEVER)
    elif state.kind == "clock":
        d = pulse("vd", data, other, DATA_CHANGE, NEVER)         # D turns after the write
    else:
        d = pulse("vd", other, data, DATA_CHANGE, NEVER)         # the opposite is written, D then waits for capture
    width = low_width if state.level == 0 else NEVER
    return [d, pulse("vclk", 0, vdd, CLOCK_RISE, width)]


def hold_sources(state, vdd):
    """D and CLK as the settle run leaves them; an input state's CLK pulses again from CAPTURE, as it did to write."""
    data = state.data if state.kind != "clock" else 1 - state.data
    d = pulse("vd", data * vdd, data * vdd, 0, NEVER)
    if state.kind == "input":
        return [d, pulse("vclk", 0, vdd, CAPTURE, CLOCK_FALL - CLOCK_RISE - EDGE)]
    level = state.level * vdd
    return [d, pulse("vclk", level, level, 0, NEVER)]


# CASES
def cases(nodes, table=None):
    """Storage nodes at both data values, clock nodes at their CLK levels, input nodes at both captured values."""
    found = []
    for index, node in enumerate(nodes):
        for data in (0, 1):
            found.append(Case(node.net, f"iqc{index}", State("storage", node.holds_at_clk, data)))
    if table is not None:
        for index, node in enumerate(table.clock_nodes):
            for level in node.at_clk:
                for data in (0, 1):
                    found.append(Case(node.net, f"iqk{index}", State("clock", level, data)))
        for index, net in enumerate(table.input_nodes):
            for data in (0, 1):
                found.append(Case(net, f"iqi{index}", State("input", 0, data)))
    return found


def storage_sources(nodes):
    return {node.net: f"iqc{index}" for index, node in enumerate(nodes)}


def pair_candidates(nodes):
    """Every two storage nodes, at each CLK level at which one of them holds, both data values and polarities."""
    sources = storage_sources(nodes)
    found = []
    for first, second in itertools.combinations(nodes, 2):
        for level in sorted({first.holds_at_clk, second.holds_at_clk}):
            for data in (0, 1):
                for polarity in POLARITIES:
                    found.append(Pair((first.net, second.net), (sources[first.net], sources[second.net]),
                                      State("storage", level, data), polarity))
    return found


def listed_case(listed, nodes):
    """The case of a listed pair, with its one shape."""
    sources = storage_sources(nodes)
    return Pair(listed.nets, tuple(sources[net] for net in listed.nets), State("storage", listed.clk, listed.data),
                listed.polarity, (listed.shape,))


def pair_levels(pair, final, held, vdd):
    return tuple(level_of(pair, final, held, net, vdd) for net in pair.nets)


def struck_pairs(candidates, finals, held, vdd):
    """The pair cases in which a node sits at the level that the polarity pulls away from, and the rest, which
    would move no node."""
    run, skipped = [], []
    for pair in candidates:
        levels = pair_levels(pair, finals[pair.state], held, vdd)
        (run if POLARITIES[pair.polarity] in levels else skipped).append(pair)
    return run, skipped


def states_of(case_list):
    return list(dict.fromkeys(case.state for case in case_list))


def strike_times(case, shape):
    """Start of each strike of CASE with SHAPE, and the time at which its outcome is read."""
    if case.state.kind == "input":
        return [CAPTURE + EDGE / 2 + offset for offset in STRIKE_OFFSETS[shape]], CAPTURE_JUDGED
    return [STRIKE], STRIKE + JUDGED_AFTER


# DECKS
def circuit_lines(header, netlist, cell, ports, ties, vdd, held, case_list=(), save=()):
    """The cell with D and CLK sources, an idle strike source on each struck net, and every held net saved."""
    lines = [
        f"* critical charge of {cell}",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd:g}",
        "vd d 0 pulse(0 0 0 1e-11 1e-11 1 2)",
        "vclk clk 0 pulse(0 0 0 1e-11 1e-11 1 2)",
        f"xdut {connections(cell, ports, ties)} {cell}",
    ]
    sources = dict.fromkeys(struck for case in case_list for struck in case.struck)
    for source, net in sources:
        lines.append(f"{source} xdut.{net.lower()} 0 exp(0 0 {STRIKE:g} 5e-12 {STRIKE:g} 5e-11)")
    currents = [f"@{source}[current]" for source, _ in sources]
    lines.append(f".save {' '.join(f'v({node})' for node in held)} {' '.join(currents + list(save))}".rstrip())
    return lines


def initial_lines(held):
    """Each held net starts from a parameter, which a strike case sets to the net's settled value."""
    lines = [".param " + " ".join(f"qc_ic{index}=0" for index, _ in enumerate(held))]
    lines.append(".ic " + " ".join(f"v({node})={{qc_ic{index}}}" for index, node in enumerate(held)))
    return lines


def control_start(held):
    """Control vectors made before the first run, so that they live in the const plot across runs."""
    names = ("qc_pre", "qc_sign", "qc_q", "qc_amp", "qc_n", "qc_end", "qc_flip", "qc_lo", "qc_hi",
             "qc_lowflip", "qc_highflip", "qc_low", "qc_high", "qc_given", "qc_low2", "qc_high2", "qc_given2")
    names += tuple(f"qc_v{index}" for index, _ in enumerate(held))
    return ["set num_threads=1"] + [f"let {name} = 0" for name in names]


def read_lines(held, record):
    """Prints every held net at the end of the run just made."""
    lines = [f"let qc_n = length(v({held[0]}))"]
    lines += [f"let qc_v{index} = v({node})[qc_n - 1]" for index, node in enumerate(held)]
    values = " ".join(f"$&qc_v{index}" for index, _ in enumerate(held))
    return lines + [f'echo "{record} {values}"']


def settle_lines(number, state, held, vdd):
    """Writes STATE, holds it for a tenth of HOLD and for HOLD, and prints every held net at both ends."""
    lines = [f"* STATE {number}: {state.kind.upper()}, CLK {state.level}, DATA {state.data}",
             *write_sources(state, vdd)]
    for stop, record in ((HOLD / 10, "qc_decade"), (HOLD, "qc_final")):
        lines += [f"let qc_v{index} = {SENTINEL:g}" for index, _ in enumerate(held)]
        lines += [f"tran 1e-11 {stop:g} 0 {HOLD_STEP:g}", *read_lines(held, f"{record} {number}"), "destroy all"]
    return lines


def settle_deck(header, netlist, cell, ports, ties, vdd, held, states):
    lines = circuit_lines(header, netlist, cell, ports, ties, vdd, held)
    # trapezoidal steps of 10 ms leave quiet nets ringing by tens of mV from point to point, and Gear does not
    lines += [".option method=gear", ".control", *control_start(held)]
    for number, state in enumerate(states):
        lines += settle_lines(number, state, held, vdd)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def hold_lines(number, case, held, final, vdd):
    """Starts from the settled values FINAL, prints every held net at STRIKE and sets the strike's sign."""
    pair = isinstance(case, Pair)
    struck = " AND ".join(net.upper() for _, net in case.struck)
    kind = f"POLARITY {case.polarity.upper()}" if pair else case.state.kind.upper()
    lines = [f"* CASE {number}: {struck}, {kind}, CLK {case.state.level}, DATA {case.state.data}"]
    lines += [f"alterparam qc_ic{index} = {value:.9g}" for index, value in enumerate(final)]
    lines += ["reset", *hold_sources(case.state, vdd), f"let qc_pre = {SENTINEL:g}"]
    lines += [f"let qc_v{index} = {SENTINEL:g}" for index, _ in enumerate(held)]
    lines += [f"tran {READ_STEP:g} {STRIKE:g}", *read_lines(held, f"qc_hold {number}")]
    if pair:
        return lines + ["destroy all", f"let qc_sign = {1 if POLARITIES[case.polarity] else -1}"]
    lines += [f"let qc_pre = {probe(case.net)}[qc_n - 1]", "destroy all"]
    return lines + sign_lines(vdd)


def sign_lines(vdd):
    """A positive strike pulls its node down: it strikes a node that holds 1 with qc_sign = 1."""
    return [
        f"if qc_pre > {vdd / 2:g}",
        "let qc_sign = 1",
        "else",
        "let qc_sign = -1",
        "end",
    ]


def strike_lines(case, shape, start, stop, judged, expected, record, vdd, keep=(), swing=None):
    """One strike of charge qc_q on each struck net from START; sets qc_flip when JUDGED at STOP is not EXPECTED.

    Prints the charge, the judged voltage, then for each struck net its least and greatest voltage while the strike
    lasts and the charge that its source delivered. With SWING, the level of the struck net, qc_flip is set instead
    when the strike drives that net past mid-supply.
    """
    rise, fall, step = SHAPES[shape]
    suffixes = [""] + [str(number) for number in range(2, len(case.struck) + 1)]
    lines = [f"let qc_amp = qc_sign * qc_q / {fall - rise:g}"]
    lines += [f"alter @{source}[exp] = [ 0 $&qc_amp {start:g} {rise:g} {start:g} {fall:g} ]"
              for source, _ in case.struck]
    lines.append(f"let qc_end = {SENTINEL:g}")
    for suffix in suffixes:
        lines += [f"let qc_low{suffix} = {SENTINEL:g}", f"let qc_high{suffix} = {SENTINEL:g}",
                  f"let qc_given{suffix} = {SENTINEL:g}"]
    lines += [
        f"tran {step:g} {stop:g}",
        f"let qc_n = length({judged})",
        f"let qc_end = {judged}[qc_n - 1]",
        f"let qc_window = (time ge {start:g}) * (time le {start + DURATION * fall:g})",
    ]
    for suffix, (source, net) in zip(suffixes, case.struck):
        lines += [
            f"let qc_low{suffix} = vecmin({probe(net)} + 1e3 * (1 - qc_window))",
            f"let qc_high{suffix} = vecmax({probe(net)} - 1e3 * (1 - qc_window))",
            f"let qc_charge = integ(@{source}[current])",
            f"let qc_given{suffix} = qc_charge[qc_n - 1]",
        ]
    values = " ".join(f"$&qc_low{suffix} $&qc_high{suffix} $&qc_given{suffix}" for suffix in suffixes)
    return lines + [
        f'echo "{record} $&qc_q $&qc_end {values}"',
        *keep,
        "destroy all",
        "let qc_flip = 0",
        flip_test(expected, vdd) if swing is None else swing_test(swing, vdd),
        "let qc_flip = 1",
        "end",
    ]


def flip_test(expected, vdd):
    return f"if qc_end {'<' if expected else '>'} {vdd / 2:g}"


def swing_test(level, vdd):
    return f"if qc_low < {vdd / 2:g}" if level else f"if qc_high > {vdd / 2:g}"


def bracket_lines(strike, high=HIGH_FC):
    """Both ends of the bracket, then STEPS halvings if the lower end holds and the upper end HIGH flips."""
    return [
        f"let qc_q = {LOW_FC * 1e-15:g}",
        *strike,
        "let qc_lowflip = qc_flip",
        f"let qc_q = {high * 1e-15:g}",
        *strike,
        "let qc_highflip = qc_flip",
        f"let qc_lo = {LOW_FC * 1e-15:g}",
        f"let qc_hi = {high * 1e-15:g}",
        "if qc_lowflip < 0.5",
        "if qc_highflip > 0.5",
        f"repeat {STEPS}",
        "let qc_q = (qc_lo + qc_hi) / 2",
        *strike,
        "if qc_flip > 0.5",
        "let qc_hi = qc_q",
        "else",
        "let qc_lo = qc_q",
        "end",
        "end",
        "end",
        "end",
    ]


def judged_level(case, final, held, vdd):
    """Net judged after a strike of CASE, and the level that it holds when the strike does not upset the cell."""
    if isinstance(case, Pair):
        return "v(q)", level_of(case, final, held, "Q", vdd)
    if case.state.kind == "storage":
        return probe(case.net), level_of(case, final, held, case.net, vdd)
    return "v(q)", case.state.data


def case_lines(number, case, held, final, vdd):
    judged, expected = judged_level(case, final, held, vdd)
    lines = hold_lines(number, case, held, final, vdd)
    record, high = ("qc_pair", PAIR_HIGH_FC) if isinstance(case, Pair) else ("qc_strike", HIGH_FC)
    for shape in case.shapes:
        starts, stop = strike_times(case, shape)
        for step, start in enumerate(starts):
            strike = strike_lines(case, shape, start, stop, judged, expected, f"{record} {number} {shape} {step}",
                                  vdd)
            lines += [f"* {shape.upper()} PULSE FROM {start * 1e12:g} PS", *bracket_lines(strike, high)]
    return lines


def strike_deck(header, netlist, cell, ports, ties, vdd, held, case_list, finals, first=0):
    """One case after another, each from the settled values of its state in FINALS, numbered from FIRST."""
    lines = circuit_lines(header, netlist, cell, ports, ties, vdd, held, case_list)
    lines += initial_lines(held)
    lines += [".control", *control_start(held)]
    for number, case in enumerate(case_list, first):
        lines += case_lines(number, case, held, finals[case.state], vdd)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck, workdir, name, spiceinit=False):
    """One ngspice process through the characteriser's runner; a time step too small voids the run."""
    try:
        return run_deck(deck, workdir, name, spiceinit=spiceinit, fatal=("aborted", "too small"))
    except CharError as error:
        raise QcritError(str(error)) from None


# RECORDS
RECORD_KEYS = {                  # words between a record's name and its values: i an integer, s a shape
    "qc_decade": "i",            # state; every held net a tenth of the hold after the write
    "qc_final": "i",             # state; every held net at the end of the hold
    "qc_hold": "i",              # case; every held net at the strike time
    "qc_strike": "isi",          # case, shape, strike time; charge, judged voltage, least and greatest
                                 # voltage of the struck net during the strike, delivered charge
    "qc_pair": "isi",            # as qc_strike, with the voltages and delivered charge of each of two nets
}
STRIKE_VALUES = {"qc_strike": 5, "qc_pair": 8}


def key_word(kind, word):
    if kind == "i":
        return int(word)
    if word not in SHAPES:
        raise ValueError
    return word


def parse_records(text, count):
    """Records by name: net records of COUNT values by key, lists of strike records by key."""
    records = {name: {} for name in RECORD_KEYS}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in RECORD_KEYS:
            continue
        kinds = RECORD_KEYS[words[0]]
        values_due = STRIKE_VALUES.get(words[0], count)
        try:
            if len(words) != 1 + len(kinds) + values_due:
                raise ValueError
            key = tuple(key_word(kind, word) for kind, word in zip(kinds, words[1:]))
            values = tuple(float(word) for word in words[1 + len(kinds):])
        except ValueError:
            raise QcritError(f"unreadable ngspice record: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise QcritError(f"ngspice record is not finite: {line.strip()}")
        if words[0] in STRIKE_VALUES:
            records[words[0]].setdefault(key, []).append(values)
        elif key in records[words[0]]:
            raise QcritError(f"ngspice printed a second {words[0]} record: {line.strip()}")
        else:
            records[words[0]][key] = values
    return records


# STATES
def stored_state(voltage, vdd):
    if voltage == SENTINEL or not -0.5 * vdd < voltage < 1.5 * vdd:
        raise QcritError(f"the simulation gave no node voltage ({voltage:g})")
    if voltage >= (1 - RAIL_MARGIN) * vdd:
        return 1
    if voltage <= RAIL_MARGIN * vdd:
        return 0
    return None


def flipped(voltage, state, vdd):
    if voltage == SENTINEL or not -0.5 * vdd < voltage < 1.5 * vdd:
        raise QcritError(f"the simulation gave no node voltage ({voltage:g})")
    return voltage < vdd / 2 if state == 1 else voltage > vdd / 2


def level_of(case, final, held, net, vdd):
    """Rail on which NET settled in the state of CASE."""
    node = f"xdut.{net.lower()}" if net != "Q" else "q"
    voltage = final[held.index(node)]
    state = stored_state(voltage, vdd)
    if state is None:
        raise QcritError(f"the {case.state.kind} write of D = {case.state.data} with CLK at {case.state.level} left "
                         f"{net} at {voltage:.3f} V, off both rails")
    return state


def settled_finals(cell, states, held, records, vdd):
    """Final value of every held net in each state, once every net has settled over the last decade of the hold."""
    finals = {}
    for number, state in enumerate(states):
        decade, final = records["qc_decade"].get((number,)), records["qc_final"].get((number,))
        if decade is None or final is None:
            raise QcritError(f"ngspice printed no settled values of {cell} in state {number}")
        for node, early, late in zip(held, decade, final):
            if abs(late - early) > SETTLE_TOLERANCE * vdd:
                raise QcritError(f"{node} of {cell} moved from {early:.3f} V to {late:.3f} V over the last decade of "
                                 f"the {state.kind} hold with CLK at {state.level} and D = {state.data}, so it has "
                                 "not settled")
        finals[state] = final
    return finals


def check_hold(name, held, final, hold, vdd):
    """Every held net lies within SETTLE_TOLERANCE of VDD of its settled value at the strike time."""
    if hold is None:
        raise QcritError(f"{name}: ngspice printed no voltages at the strike time")
    off = [f"{node} is at {voltage:.3f} V against a settled {settled:.3f} V"
           for node, settled, voltage in zip(held, final, hold) if abs(voltage - settled) > SETTLE_TOLERANCE * vdd]
    if off:
        raise QcritError(f"{name}: at the strike time {', '.join(off)}")


# STRIKES
def delivered_share(shape, duration):
    """Share of a strike's charge that it delivers within DURATION of its start."""
    rise, fall, _ = SHAPES[shape]
    return (fall * (1 - math.exp(-duration / fall)) - rise * (1 - math.exp(-duration / rise))) / (fall - rise)


def check_strike(name, record, state, share=1.0):
    """The source delivered SHARE of the stated charge, within DELIVERED_TOLERANCE, towards the rail that STATE is
    not on. SHARE falls short of 1 where the run ends before the strike's tail, by 0.94% for the last long strike
    on an input node."""
    charge, _, _, _, given = record
    if given == SENTINEL:
        raise QcritError(f"{name}: ngspice gave no delivered charge")
    toward = 1 if state == 1 else -1
    if given * toward <= 0:
        raise QcritError(f"{name}: a strike of {charge * 1e15:.4g} fC drove the node holding {state} towards its own "
                         "rail")
    if abs(abs(given) / (charge * share) - 1) > DELIVERED_TOLERANCE:
        raise QcritError(f"{name}: a strike of {charge * 1e15:.4g} fC delivered {abs(given) * 1e15:.4g} fC where "
                         f"{charge * share * 1e15:.4g} fC were due by the end of the run")


def moved(record, state, vdd):
    """The struck net passed mid-supply, towards the rail that STATE is not on, while the strike lasted."""
    _, _, low, high, _ = record
    if SENTINEL in (low, high):
        raise QcritError("ngspice gave no voltage of the struck node during the strike")
    return low < vdd / 2 if state == 1 else high > vdd / 2


def per_source(record):
    """A strike record as one record of charge, judged voltage, least and greatest voltage and delivered charge for
    each struck net."""
    charge, judged, *rest = record
    return [(charge, judged, *rest[index:index + 3]) for index in range(0, len(rest), 3)]


def replay(records, state, expected, vdd, swing=False, share=1.0, nets=None):
    """A stand-in simulator that answers each charge from ngspice's record of the same strike.

    STATE is the struck net's level before the strike, EXPECTED the judged net's level when nothing flips. With
    SWING a strike counts when it drives the struck net past mid-supply. SHARE is the share of each charge due
    by the end of the run. A pair's record carries both NETS, and STATE is then the level that its polarity pulls
    away from, so each source is held to the polarity's sense whatever level its own node sits at.
    """
    queue = list(records)

    def flips(charge_fc):
        if not queue:
            raise QcritError(f"ngspice stopped before a strike of {charge_fc:.6g} fC")
        record = queue.pop(0)
        if not math.isclose(record[0] * 1e15, charge_fc, rel_tol=2e-5):
            raise QcritError(f"ngspice struck {record[0] * 1e15:.6g} fC where the bisection asks {charge_fc:.6g} fC")
        for net, source in zip(nets or ("",), per_source(record), strict=True):
            check_strike(f"strike of {charge_fc:.6g} fC" + (f" on {net}" if net else ""), source, state, share)
        return moved(record, state, vdd) if swing else flipped(record[1], expected, vdd)

    return flips, queue


def bisect(flips, low=LOW_FC, high=HIGH_FC):
    """Least charge in fC that flips, to (HIGH - LOW) / 2**STEPS; None when HIGH does not flip."""
    try:
        return bisect_bracket(lambda charge: not flips(charge), low, high, STEPS, failing=True)
    except TableError as error:
        raise QcritError(f"no bracket from {low:g} to {high:g} fC: {error}") from None


def bisected(name, records, state, expected, vdd, share=1.0, nets=None, levels=None, high=HIGH_FC):
    """Critical charge from ngspice's strikes of one case, or None when the top charge does not upset the cell.

    The strike of HIGH must drive the struck net past mid-supply, else the strike does not act on its node. Of a
    pair, the NETS whose LEVELS are the polarity's STATE are pulled away from their rail, and one of them must pass.
    """
    flips, left = replay(records, state, expected, vdd, share=share, nets=nets)
    try:
        charge = bisect(flips, high=high)
    except QcritError as error:
        raise QcritError(f"{name}: {error}") from None
    if left:
        raise QcritError(f"{name}: ngspice ran {len(left)} strikes past the bisection")
    top = per_source(records[1])
    swings = [moved(source, state, vdd) for source in top]
    pulled = [(net, source, swing) for net, source, swing, level
              in zip(nets or ("the struck node",), top, swings, levels or (state,), strict=True) if level == state]
    if not pulled:
        raise QcritError(f"{name}: no struck node sits at {state}, so the strike moves nothing")
    if not any(swing for _, _, swing in pulled):
        where = " and ".join(f"{net} between {source[2]:.3f} V and {source[3]:.3f} V" for net, source, _ in pulled)
        each = " on each node" if nets else ""
        raise QcritError(f"{name}: a strike of {high:g} fC{each} left {where}, short of mid-supply, so the strike "
                         "does not act on its node")
    return charge


def least(figures):
    """Name and value of the least figure."""
    if not figures:
        raise QcritError("no critical charge to take the least of")
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def least_over_offsets(charges):
    """Strike offset and charge of the least over a sweep of strike times; None when no time flips."""
    found = {offset: charge for offset, charge in charges.items() if charge is not None}
    if not found:
        return None
    offset = min(found, key=found.get)
    return offset, found[offset]


def with_least(figures, notes, name, struck):
    """FIGURES followed by NAME, their least, which is judged on the cases that were upset."""
    if not figures:
        raise QcritError(f"no strike up to {HIGH_FC:g} fC upsets {struck}, so {name} has nothing to be judged on")
    return {**figures, name: least(figures)[1]}, notes


def not_upset(name, net):
    return (f"{name} not upset: {HIGH_FC:g} fC drove {net} past mid-supply and the cell recovered, so its "
            f"critical charge lies above {HIGH_FC:g} fC and the least leaves it out")


# FIGURES
def case_name(cell, case, state):
    net = case.net.lower()
    if case.state.kind == "storage":
        return f"{cell}_qcrit_{net}_{state}"
    if case.state.kind == "clock":
        return f"{cell}_qcrit_{net}_clk{case.state.level}_q{case.state.data}"
    return f"{cell}_qcrit_{net}_d{case.state.data}"


def judge(cell, case_list, held, finals, records, vdd):
    """Storage figures and clock figures in fC by name, and notes."""
    figures, clock_figures, notes, levels = {}, {}, [], {}
    for number, case in enumerate(case_list):
        final = finals[case.state]
        state = level_of(case, final, held, case.net, vdd)
        name = case_name(cell, case, state)
        check_hold(name, held, final, records["qc_hold"].get((number,)), vdd)
        _, expected = judged_level(case, final, held, vdd)
        if case.state.kind == "storage":
            levels.setdefault(case.net, set()).add(state)
        else:
            q = level_of(case, final, held, "Q", vdd)
            q_written = case.state.data if case.state.kind == "clock" else 1 - case.state.data
            if q != q_written:
                raise QcritError(f"{name}: Q settled at {q} where the write leaves {q_written}")
        for shape in SHAPES:
            starts, stop = strike_times(case, shape)
            charges = {}
            for step, start in enumerate(starts):
                label = f"{name}_{shape}_fc" + (f" from {start * 1e12:g} ps" if len(starts) > 1 else "")
                charges[step] = bisected(label, records["qc_strike"].get((number, shape, step), []), state,
                                         expected, vdd, delivered_share(shape, stop - start))
            target = figures if case.state.kind == "storage" else clock_figures
            figure = f"{name}_{shape}_fc"
            if len(starts) == 1:
                if charges[0] is None:
                    notes.append(not_upset(figure, case.net))
                else:
                    target[figure] = charges[0]
                continue
            found = least_over_offsets(charges)
            if found is None:
                notes.append(f"{figure} not upset at any strike time: {HIGH_FC:g} fC drove {case.net} past "
                             "mid-supply each time and the cell recovered")
                continue
            step, target[figure] = found
            offset = STRIKE_OFFSETS[shape][step] * 1e12
            notes.append(f"{figure} is least with the strike {offset:+g} ps from the capturing edge")
            if step in (0, len(starts) - 1):
                notes.append(f"{figure} is least at an end of the strike times; the sweep may not bracket it")
    for net, seen in levels.items():
        if seen != {0, 1}:
            raise QcritError(f"{net} of {cell} holds {seen.pop()} for both values of D")
    return figures, clock_figures, notes


# PAIR FIGURES
def pair_name(cell, nets):
    return f"{cell}_pair_{nets[0].lower()}_{nets[1].lower()}_fc"


def case_text(pair, shape):
    return f"polarity {pair.polarity}, CLK {pair.state.level}, D {pair.state.data}, {shape}"


def judge_pairs(cell, pair_list, first, held, finals, records, vdd):
    """Joint critical charge in fC, the total over both nets, by pair case and shape; None where the top charge
    upsets nothing. The cases are numbered from FIRST in the records."""
    joints = {}
    for number, pair in enumerate(pair_list, first):
        final = finals[pair.state]
        name = f"{pair_name(cell, pair.nets)[:-3]}_{pair.polarity}_clk{pair.state.level}_d{pair.state.data}"
        check_hold(name, held, final, records["qc_hold"].get((number,)), vdd)
        _, expected = judged_level(pair, final, held, vdd)
        levels = pair_levels(pair, final, held, vdd)
        for shape in pair.shapes:
            charge = bisected(f"{name}_{shape}", records["qc_pair"].get((number, shape, 0), []),
                              POLARITIES[pair.polarity], expected, vdd, nets=pair.nets, levels=levels,
                              high=PAIR_HIGH_FC)
            joints[(pair, shape)] = None if charge is None else 2 * charge
    return joints


def single_charge(figures, cell, net, polarity, shape):
    """Critical charge of NET struck alone the way POLARITY pulls, with SHAPE; None when no strike upset it."""
    return figures.get(f"{cell}_qcrit_{net.lower()}_{POLARITIES[polarity]}_{shape}_fc")


def lower_single(figures, cell, pair, shape):
    """The lower single-node critical charge of the two nets of PAIR, each struck alone with the same drain type and
    SHAPE. A net that no strike upset lies above every figure, so the other one's is taken."""
    charges = [single_charge(figures, cell, net, pair.polarity, shape) for net in pair.nets]
    found = [charge for charge in charges if charge is not None]
    if not found:
        raise QcritError(f"neither {pair.nets[0]} nor {pair.nets[1]} of {cell} is upset alone with polarity "
                         f"{pair.polarity} and the {shape} shape, so the pair has nothing to be compared with")
    return min(found)


def listed(joint, single):
    """The rule that lists a pair: the double strike flips with less total charge than the lower single one."""
    return joint is not None and joint < single


def pair_results(cell, joints, figures):
    """For each two nets, every upset case as (ratio of joint to lower single charge, joint, single, pair, shape),
    least ratio first, and the nets that no case upset."""
    results, quiet = {}, []
    for (pair, shape), joint in joints.items():
        results.setdefault(pair.nets, [])
        if joint is not None:
            single = lower_single(figures, cell, pair, shape)
            results[pair.nets].append((joint / single, joint, single, pair, shape))
    for nets, found in results.items():
        found.sort(key=lambda row: row[:3])
        if not found:
            quiet.append(nets)
    return {nets: found for nets, found in results.items() if found}, quiet


def pair_table(rows):
    """[[pair]] entries for hardening.toml from each pair's least-ratio row."""
    lines = []
    for _, joint, single, pair, shape in rows:
        lines += ["[[pair]]", f'nets = ["{pair.nets[0]}", "{pair.nets[1]}"]', f"joint_fc = {joint:.2f}",
                  f"single_fc = {single:.2f}", f'polarity = "{pair.polarity}"', f"clk = {pair.state.level}",
                  f"data = {pair.state.data}", f'shape = "{shape}"', ""]
    return lines


def search_report(cell, joints, figures):
    """Lines that give each pair's least joint charge and least ratio with their cases, then the pairs to list."""
    results, quiet = pair_results(cell, joints, figures)
    lines = []
    for nets, found in results.items():
        least_joint = min(found, key=lambda row: (row[1], row[0]))
        ratio, joint, single, pair, shape = found[0]
        lines.append(f"{cell} {nets[0]} {nets[1]}: least joint charge {least_joint[1]:.2f} fC "
                     f"({case_text(least_joint[3], least_joint[4])}), least joint/single {ratio:.3f} "
                     f"({joint:.2f} fC against {single:.2f} fC, {case_text(pair, shape)})")
    lines += [f"{cell} {nets[0]} {nets[1]}: no double strike up to {2 * PAIR_HIGH_FC:g} fC upsets the cell"
              for nets in quiet]
    to_list = [found[0] for found in results.values() if listed(found[0][1], found[0][2])]
    if to_list:
        lines += [f"# pairs of {cell} to list", *pair_table(to_list)]
    elif results:
        ratio, joint, single, pair, shape = min((found[0] for found in results.values()), key=lambda row: row[:3])
        lines.append(f"# {cell} has no pair to list; the least joint/single ratio is {ratio:.3f} "
                     f"({pair.nets[0]} {pair.nets[1]}, {case_text(pair, shape)})")
    else:
        lines.append(f"# {cell} has no pair to list; no double strike upsets it")
    return lines


def recheck(cell, listed_pairs, cases_run, joints, corner):
    """Figures of the listed pairs, notes, and at tt the pairs whose joint charge no longer lies below single_fc."""
    figures, notes, stale = {}, [], []
    for entry, pair in zip(listed_pairs, cases_run, strict=True):
        joint = joints[(pair, entry.shape)]
        name = pair_name(cell, entry.nets)
        if joint is None:
            notes.append(f"{name} not upset: {PAIR_HIGH_FC:g} fC on each net moved a node past mid-supply and the cell "
                         "recovered")
        else:
            figures[name] = joint
        if corner == SEARCH_CORNER and not listed(joint, entry.single_fc):
            found = "no upset" if joint is None else f"{joint:.2f} fC"
            stale.append(f"{name}: the double strike ({case_text(pair, entry.shape)}) gives {found}, not below the "
                         f"listed single_fc = {entry.single_fc:g} fC, so the [[pair]] list of {cell} is out of date; "
                         "run the search again")
    return figures, notes, stale


def check_cell(cell, netlist, nodes, table):
    ports, nets = netlist_nets(netlist, cell)
    missing = [node.net for node in nodes if node.net.lower() not in nets]
    if missing:
        raise QcritError(f"storage node {', '.join(missing)} is not a net of {cell} in {netlist}")
    if table is not None:
        struck = [node.net for node in table.clock_nodes] + list(table.input_nodes)
        missing = [net for net in struck if net.lower() not in nets]
        if missing:
            raise QcritError(f"clock or input node {', '.join(missing)} is not a net of {cell} in {netlist}")
        driven = [net for net in struck if net.lower() in (port.lower() for port in ports)]
        if driven:
            raise QcritError(f"clock or input node {', '.join(driven)} is a port of {cell}; strike inner nets")
        if "Q" not in ports:
            raise QcritError(f"{cell} has no port Q to judge the clock and input strikes by")
    return ports, nets


def settle(cell, netlist, header, vdd, workdir, ports, ties, held, states, spiceinit=False):
    """Final values of every held net in each state, from one ngspice run of the settle deck."""
    deck = settle_deck(header, netlist, cell, ports, ties, vdd, held, states)
    text = run_ngspice(deck, workdir, f"qcrit_settle_{cell}", spiceinit)
    return settled_finals(cell, states, held, parse_records(text, len(held)), vdd)


def check_pairs(cell, ports, pair_list, finals, held, vdd):
    """Every pair case moves a node; a listed case that would move none is an error of the list."""
    if pair_list and "Q" not in ports:
        raise QcritError(f"{cell} has no port Q to judge the double strikes by")
    run, skipped = struck_pairs(pair_list, finals, held, vdd)
    if skipped:
        pair = skipped[0]
        raise QcritError(f"pair {pair.nets[0]} {pair.nets[1]} of {cell} with polarity {pair.polarity}, CLK "
                         f"{pair.state.level} and D {pair.state.data}: neither node sits at "
                         f"{POLARITIES[pair.polarity]}, so the strike moves no node")
    return run


def cell_figures(cell, netlist, header, vdd, workdir, nodes_path=None, clock_path=None, spiceinit=False,
                 corner=None):
    """Figures and notes of CELL, and the listed pairs that fail their re-check at tt."""
    nodes_path = nodes_path or nodes_file(cell)
    nodes, ties = load_nodes(nodes_path)
    listed_pairs = load_pairs(nodes_path, nodes)
    clock_path = clock_path or clock_nodes_file(cell)
    table = load_clock_nodes(clock_path) if clock_path else None
    ports, nets = check_cell(cell, netlist, nodes, table)
    held = held_nodes(ports, nets)
    case_list = cases(nodes, table)
    pair_list = [listed_case(entry, nodes) for entry in listed_pairs]
    states = states_of(case_list + pair_list)
    finals = settle(cell, netlist, header, vdd, workdir, ports, ties, held, states, spiceinit)
    pair_list = check_pairs(cell, ports, pair_list, finals, held, vdd)
    deck = strike_deck(header, netlist, cell, ports, ties, vdd, held, case_list + pair_list, finals)
    records = parse_records(run_ngspice(deck, workdir, f"qcrit_{cell}", spiceinit), len(held))
    figures, clock_figures, notes = judge(cell, case_list, held, finals, records, vdd)
    figures, notes = with_least(figures, notes, f"{cell}_qcrit_min_fc", "a storage node")
    if table is not None:
        clock_figures, notes = with_least(clock_figures, notes, f"{cell}_qcrit_clock_min_fc", "the stored state")
    joints = judge_pairs(cell, pair_list, len(case_list), held, finals, records, vdd)
    pair_figures, pair_notes, stale = recheck(cell, listed_pairs, pair_list, joints, corner)
    return {**figures, **clock_figures, **pair_figures}, notes + pair_notes, stale


def search(cell, netlist, header, vdd, workdir, spiceinit=False):
    """Single-node figures and the joint charge of every pair case of CELL's storage nodes, the pair cases split
    over SEARCH_PROCESSES ngspice processes, the first of which also strikes each node alone."""
    nodes, ties = load_nodes(nodes_file(cell))
    ports, nets = check_cell(cell, netlist, nodes, None)
    held = held_nodes(ports, nets)
    case_list = cases(nodes)
    candidates = pair_candidates(nodes)
    finals = settle(cell, netlist, header, vdd, workdir, ports, ties, held, states_of(case_list + candidates),
                    spiceinit)
    pair_list = check_pairs(cell, ports, struck_pairs(candidates, finals, held, vdd)[0], finals, held, vdd)
    parts = [pair_list[index::SEARCH_PROCESSES] for index in range(SEARCH_PROCESSES)]
    ordered = case_list + [pair for part in parts for pair in part]
    decks, first = [], 0
    for number, part in enumerate(parts):
        struck = case_list + part if number == 0 else part
        decks.append((strike_deck(header, netlist, cell, ports, ties, vdd, held, struck, finals, first),
                      f"qcrit_search_{cell}_{number}"))
        first += len(struck)
    with ThreadPoolExecutor(SEARCH_PROCESSES) as pool:
        texts = list(pool.map(lambda deck: run_ngspice(deck[0], workdir, deck[1], spiceinit), decks))
    records = parse_records("\n".join(texts), len(held))
    figures, _, notes = judge(cell, case_list, held, finals, records, vdd)
    joints = judge_pairs(cell, ordered[len(case_list):], len(case_list), held, finals, records, vdd)
    return figures, notes, joints


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="critical charge of each storage node, by bisection in ngspice, and a re-check of each "
                    "charge-sharing pair listed in the cell's hardening.toml; runs under signoff, which sets "
                    "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_VDD, SIGNOFF_DIR and SIGNOFF_CORNER")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--search", action="store_true",
                        help=f"find the charge-sharing pairs instead, at {SEARCH_CORNER} only: strike every two "
                             "storage nodes at once in every case, in two ngspice processes, and print each "
                             "pair's least joint charge and the [[pair]] entries to copy into hardening.toml by "
                             "hand; nothing in the repository is written")
    args = parser.parse_args(argv)
    try:
        environment = signoff_environment((*BENCH_KEYS, "CORNER"))
        where = (environment["NETLIST"], environment["HEADER"], environment["VDD"], environment["DIR"])
        if args.search:
            return search_main(args.cells, where, environment["CORNER"])
        results = [divider_figures(cell, where, environment["CORNER"]) if cell in DIVIDER_CELLS
                   else cell_figures(cell, *where, corner=environment["CORNER"]) for cell in args.cells]
    except (BenchEnvironmentError, QcritError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    stale = []
    for figures, notes, failed in results:
        for name, value in figures.items():
            print(f"{name} = {value:.2f}")
        for note in notes:
            print(f"note: {note}")
        stale += failed
    for line in stale:
        print(f"qcrit: {line}", file=sys.stderr)
    return 1 if stale else 0


def divider_figures(cell, where, corner):
    """The re-check of each charge-sharing pair that a divider lists, struck while the divider runs."""
    from benches import qcrit_div
    figures, notes = qcrit_div.pair_figures(cell, *where, corner=corner)
    return figures, notes, []


def search_main(cells, where, corner):
    if corner != SEARCH_CORNER:
        raise QcritError(f"the pair search runs at {SEARCH_CORNER}, not at {corner}")
    for cell in cells:
        started = time.monotonic()
        figures, notes, joints = search(cell, *where)
        print(f"# pair search of {cell} at {corner}, {len(joints)} bisections of double strikes in "
              f"{time.monotonic() - started:.0f} s")
        for line in search_report(cell, joints, figures):
            print(line)
        for note in notes:
            print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
