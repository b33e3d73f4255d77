"""Critical charge of each storage node of a flip-flop, and of its internal clock and input nodes,
bisected inside one ngspice run per cell."""

import argparse
import math
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# STRIKE
LOW_FC = 0.1
HIGH_FC = 200.0
STEPS = 14
SHAPES = {                       # rise, fall and the largest time step, in s
    "short": (5e-12, 50e-12, 2e-12),
    "long": (50e-12, 200e-12, 10e-12),
}

# WRITE SEQUENCE, in s
CLOCK_RISE = 0.2e-9
CLOCK_FALL = 0.6e-9
EDGE = 20e-12
STRIKE = 1.0e-9
JUDGED_AFTER = 2.0e-9
RAIL_MARGIN = 0.1                # a written node lies within this fraction of VDD of its rail
SENTINEL = 9.99e9                # left in place of a voltage when a run gives none

# CLOCK AND INPUT NODES, in s
DATA_CHANGE = 0.4e-9             # D turns to the opposite of the written value, 180 ps past the write edge
CAPTURE = 1.2e-9                 # start of the capturing edge; the clock runs at a 1 ns period
CAPTURE_JUDGED = 2.1e-9          # Q read after the capture, before the next rising edge at 2.2 ns
# strike starts from the middle of the capturing edge; each least lies inside its sweep at tt and ss
STRIKE_OFFSETS = {
    "short": (-175e-12, -125e-12, -75e-12, -25e-12, 25e-12),
    "long": (-500e-12, -400e-12, -300e-12, -200e-12, -100e-12),
}

PORTS = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "0"}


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


# STORAGE NODES
def nodes_file(cell):
    """cells/CELL/hardening.toml for our cells, benches/qcrit_nodes/CELL.toml for kit cells."""
    for path in (ROOT / "cells" / cell / "hardening.toml", ROOT / "benches" / "qcrit_nodes" / f"{cell}.toml"):
        if path.is_file():
            return path
    raise QcritError(f"{cell} has no list of storage nodes (cells/{cell}/hardening.toml)")


def load_nodes(path):
    """Storage nodes and tied ports of a cell."""
    path = Path(path)
    if not path.is_file():
        raise QcritError(f"storage node list {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise QcritError(f"{path}: {error}") from None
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
    path = Path(path)
    if not path.is_file():
        raise QcritError(f"clock node list {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise QcritError(f"{path}: {error}") from None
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


# DECK
def circuit_lines(header, netlist, cell, ports, nodes, ties, vdd, save=()):
    lines = [
        f"* critical charge of {cell}",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd:g}",
        "vd d 0 0",
        f"vclk clk 0 pulse(0 {vdd:g} {CLOCK_RISE:g} {EDGE:g} {EDGE:g} 1e-06 2e-06)",
        f"xdut {connections(cell, ports, ties)} {cell}",
    ]
    for index, node in enumerate(nodes):
        lines.append(f"iqc{index} xdut.{node.net.lower()} 0 exp(0 0 {STRIKE:g} 5e-12 {STRIKE:g} 5e-11)")
    probes = " ".join(f"v(xdut.{node.net.lower()})" for node in nodes)
    lines.append(f".save {probes} {' '.join(save)}".rstrip())
    return lines


def control_start():
    """Control vectors made before the first run, so that they live in the const plot across runs."""
    names = ("qc_pre", "qc_sign", "qc_q", "qc_amp", "qc_n", "qc_end", "qc_flip", "qc_lo", "qc_hi",
             "qc_lowflip", "qc_highflip", "qc_out")
    return ["set num_threads=1"] + [f"let {name} = 0" for name in names]


def settle_lines(index, node, data, vdd):
    """Writes DATA by the clock sequence and reads the node at the strike time; sets the strike's sign."""
    width = CLOCK_FALL - CLOCK_RISE - EDGE if node.holds_at_clk == 0 else 1e-6
    net = f"v(xdut.{node.net.lower()})"
    return [
        f"* NODE {node.net.upper()}, DATA {data}",
        f"alter @vd[dc] = {data * vdd:g}",
        f"alter @vclk[pulse] = [ 0 {vdd:g} {CLOCK_RISE:g} {EDGE:g} {EDGE:g} {width:g} 2e-06 ]",
        f"alter @iqc{index}[exp] = [ 0 0 {STRIKE:g} 5e-12 {STRIKE:g} 5e-11 ]",
        f"let qc_pre = {SENTINEL:g}",
        f"tran {SHAPES['long'][2]:g} {STRIKE:g}",
        f"let qc_n = length({net})",
        f"let qc_pre = {net}[qc_n - 1]",
        f'echo "qc_settle {index} {data} $&qc_pre"',
        "destroy all",
        f"if qc_pre > {vdd / 2:g}",
        "let qc_sign = 1",
        "else",
        "let qc_sign = -1",
        "end",
    ]


def strike_lines(index, node, data, shape, vdd, keep=()):
    """One strike of charge qc_q; sets qc_flip from the node's voltage JUDGED_AFTER the strike."""
    rise, fall, step = SHAPES[shape]
    net = f"v(xdut.{node.net.lower()})"
    return [
        f"let qc_amp = qc_sign * qc_q / {fall - rise:g}",
        f"alter @iqc{index}[exp] = [ 0 $&qc_amp {STRIKE:g} {rise:g} {STRIKE:g} {fall:g} ]",
        f"let qc_end = {SENTINEL:g}",
        f"tran {step:g} {STRIKE + JUDGED_AFTER:g}",
        f"let qc_n = length({net})",
        f"let qc_end = {net}[qc_n - 1]",
        f'echo "qc_run {index} {data} {shape} $&qc_q $&qc_end"',
        *keep,
        "destroy all",
        "let qc_flip = 0",
        "if qc_sign > 0",
        f"if qc_end < {vdd / 2:g}",
        "let qc_flip = 1",
        "end",
        "else",
        f"if qc_end > {vdd / 2:g}",
        "let qc_flip = 1",
        "end",
        "end",
    ]


def bracket_lines(strike):
    """Both ends of the bracket, then STEPS halvings if the lower end holds and the upper end flips."""
    return [
        f"let qc_q = {LOW_FC * 1e-15:g}",
        *strike,
        "let qc_lowflip = qc_flip",
        f"let qc_q = {HIGH_FC * 1e-15:g}",
        *strike,
        "let qc_highflip = qc_flip",
        f"let qc_lo = {LOW_FC * 1e-15:g}",
        f"let qc_hi = {HIGH_FC * 1e-15:g}",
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


def idle_lines(source):
    return [f"alter @{source}[exp] = [ 0 0 {STRIKE:g} 5e-12 {STRIKE:g} 5e-11 ]"]


def bisection_lines(index, node, data, shape, vdd):
    strike = strike_lines(index, node, data, shape, vdd)
    return [f"* {shape.upper()} PULSE", *bracket_lines(strike), *idle_lines(f"iqc{index}")]


# CLOCK AND INPUT DECK
def clock_circuit_lines(table):
    """Idle strike sources on the clock and input nodes, timed as those on the storage nodes."""
    sources = [(f"iqk{index}", node.net) for index, node in enumerate(table.clock_nodes)]
    sources += [(f"iqi{index}", net) for index, net in enumerate(table.input_nodes)]
    return [f"{source} xdut.{net.lower()} 0 exp(0 0 {STRIKE:g} 5e-12 {STRIKE:g} 5e-11)" for source, net in sources]


def clock_probes(table):
    nets = [node.net for node in table.clock_nodes] + list(table.input_nodes)
    return ("v(q)", *(f"v(xdut.{net.lower()})" for net in nets))


def read_lines(net, stop, record, vdd):
    """Runs to STOP without a strike, prints NET and Q there, and sets the strike's sign from NET."""
    probe = f"v(xdut.{net.lower()})"
    return [
        f"let qc_pre = {SENTINEL:g}",
        f"let qc_out = {SENTINEL:g}",
        f"tran {SHAPES['long'][2]:g} {stop:g}",
        f"let qc_n = length({probe})",
        f"let qc_pre = {probe}[qc_n - 1]",
        "let qc_out = v(q)[qc_n - 1]",
        f'echo "{record} $&qc_pre $&qc_out"',
        "destroy all",
        f"if qc_pre > {vdd / 2:g}",
        "let qc_sign = 1",
        "else",
        "let qc_sign = -1",
        "end",
    ]


def clock_settle_lines(index, node, level, data, vdd):
    """Writes DATA on a rising edge, turns D to the opposite and leaves CLK at LEVEL until past the judgement."""
    width = CLOCK_FALL - CLOCK_RISE - EDGE if level == 0 else 1e-6
    return [
        f"* CLOCK NODE {node.net.upper()}, CLK {level}, DATA {data}",
        f"alter @vd[pulse] = [ {data * vdd:g} {(1 - data) * vdd:g} {DATA_CHANGE:g} {EDGE:g} {EDGE:g} 1e-06 2e-06 ]",
        f"alter @vclk[pulse] = [ 0 {vdd:g} {CLOCK_RISE:g} {EDGE:g} {EDGE:g} {width:g} 2e-06 ]",
        *idle_lines(f"iqk{index}"),
        *read_lines(node.net, STRIKE, f"qc_clock_settle {index} {level} {data}", vdd),
    ]


def input_settle_lines(index, net, data, vdd):
    """Writes the opposite of DATA on a first edge and sets D to DATA well before the capturing edge."""
    width = CLOCK_FALL - CLOCK_RISE - EDGE
    return [
        f"* INPUT NODE {net.upper()}, DATA {data}",
        f"alter @vd[pulse] = [ {(1 - data) * vdd:g} {data * vdd:g} {DATA_CHANGE:g} {EDGE:g} {EDGE:g} 1e-06 2e-06 ]",
        f"alter @vclk[pulse] = [ 0 {vdd:g} {CLOCK_RISE:g} {EDGE:g} {EDGE:g} {width:g} {CAPTURE - CLOCK_RISE:g} ]",
        *idle_lines(f"iqi{index}"),
        *read_lines(net, CAPTURE, f"qc_input_settle {index} {data}", vdd),
    ]


def judged_strike_lines(source, start, shape, stop, data, record, vdd):
    """One strike of charge qc_q from START; sets qc_flip when Q at STOP is not DATA."""
    rise, fall, step = SHAPES[shape]
    return [
        f"let qc_amp = qc_sign * qc_q / {fall - rise:g}",
        f"alter @{source}[exp] = [ 0 $&qc_amp {start:g} {rise:g} {start:g} {fall:g} ]",
        f"let qc_end = {SENTINEL:g}",
        f"tran {step:g} {stop:g}",
        "let qc_n = length(v(q))",
        "let qc_end = v(q)[qc_n - 1]",
        f'echo "{record} $&qc_q $&qc_end"',
        "destroy all",
        "let qc_flip = 0",
        f"if qc_end {'<' if data else '>'} {vdd / 2:g}",
        "let qc_flip = 1",
        "end",
    ]


def clock_deck_lines(table, vdd):
    lines = []
    for index, node in enumerate(table.clock_nodes):
        for level in node.at_clk:
            for data in (0, 1):
                lines += clock_settle_lines(index, node, level, data, vdd)
                for shape in SHAPES:
                    strike = judged_strike_lines(f"iqk{index}", STRIKE, shape, STRIKE + JUDGED_AFTER, data,
                                                 f"qc_clock_run {index} {level} {data} {shape}", vdd)
                    lines += [f"* {shape.upper()} PULSE", *bracket_lines(strike), *idle_lines(f"iqk{index}")]
    for index, net in enumerate(table.input_nodes):
        for data in (0, 1):
            lines += input_settle_lines(index, net, data, vdd)
            for shape in SHAPES:
                for step, offset in enumerate(STRIKE_OFFSETS[shape]):
                    strike = judged_strike_lines(f"iqi{index}", CAPTURE + EDGE / 2 + offset, shape, CAPTURE_JUDGED,
                                                 data, f"qc_input_run {index} {data} {shape} {step}", vdd)
                    lines += [f"* {shape.upper()} PULSE, STRIKE {offset * 1e12:+g} PS", *bracket_lines(strike),
                              *idle_lines(f"iqi{index}")]
    return lines


def strike_deck(header, netlist, cell, ports, nodes, ties, vdd, table=None):
    """Storage nodes first, D held by a dc source; the clock and input nodes then turn D into a pulse."""
    if table is None:
        lines = circuit_lines(header, netlist, cell, ports, nodes, ties, vdd)
    else:
        lines = circuit_lines(header, netlist, cell, ports, nodes, ties, vdd, save=clock_probes(table))
        lines += clock_circuit_lines(table)
    lines += [".control", *control_start()]
    for index, node in enumerate(nodes):
        for data in (0, 1):
            lines += settle_lines(index, node, data, vdd)
            for shape in SHAPES:
                lines += bisection_lines(index, node, data, shape, vdd)
    if table is not None:
        lines += clock_deck_lines(table, vdd)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck, workdir, name):
    workdir = Path(workdir)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True)
    except OSError as error:
        raise QcritError(f"ngspice did not run: {error}") from None
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise QcritError(f"ngspice failed on {path} ({run.returncode}): {run.stderr.strip()[-400:]}")
    for line in (run.stdout + run.stderr).splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(("error", "fatal")) or "aborted" in lowered or "too small" in lowered:
            raise QcritError(f"ngspice on {path}: {line.strip()}")
    return run.stdout


# RECORDS
def parse_records(text):
    """Settled node voltages by (node, data) and strike records (C, V) by (node, data, shape)."""
    settled, strikes = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("qc_settle", "qc_run"):
            continue
        try:
            if words[0] == "qc_settle" and len(words) == 4:
                key, values = (int(words[1]), int(words[2])), [float(words[3])]
            elif words[0] == "qc_run" and len(words) == 6 and words[3] in SHAPES:
                key, values = (int(words[1]), int(words[2]), words[3]), [float(words[4]), float(words[5])]
            else:
                raise ValueError
        except ValueError:
            raise QcritError(f"unreadable ngspice record: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise QcritError(f"ngspice record is not finite: {line.strip()}")
        if words[0] == "qc_settle":
            if key in settled:
                raise QcritError(f"ngspice printed a second settled state: {line.strip()}")
            settled[key] = values[0]
        else:
            strikes.setdefault(key, []).append(tuple(values))
    return settled, strikes


RECORD_KEYS = {                  # words between a record's name and its two values: i an integer, s a shape
    "qc_clock_settle": "iii",    # clock node, CLK level, data; node and Q voltages
    "qc_clock_run": "iiis",      # clock node, CLK level, data, shape; charge and Q voltage
    "qc_input_settle": "ii",     # input node, captured data; node and Q voltages
    "qc_input_run": "iisi",      # input node, captured data, shape, strike time; charge and Q voltage
}


def key_word(kind, word):
    if kind == "i":
        return int(word)
    if word not in SHAPES:
        raise ValueError
    return word


def parse_clock_records(text):
    """Records of the clock and input nodes by name: settled pairs by key, lists of strikes by key."""
    records = {name: {} for name in RECORD_KEYS}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in RECORD_KEYS:
            continue
        kinds = RECORD_KEYS[words[0]]
        try:
            if len(words) != len(kinds) + 3:
                raise ValueError
            key = tuple(key_word(kind, word) for kind, word in zip(kinds, words[1:]))
            values = (float(words[-2]), float(words[-1]))
        except ValueError:
            raise QcritError(f"unreadable ngspice record: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise QcritError(f"ngspice record is not finite: {line.strip()}")
        if words[0].endswith("_settle"):
            if key in records[words[0]]:
                raise QcritError(f"ngspice printed a second settled state: {line.strip()}")
            records[words[0]][key] = values
        else:
            records[words[0]].setdefault(key, []).append(values)
    return records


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


# BISECTION
def bisect(flips, low=LOW_FC, high=HIGH_FC, steps=STEPS):
    """Least charge in fC that flips, to (HIGH - LOW) / 2**STEPS; None when HIGH does not flip."""
    if flips(low):
        raise QcritError(f"the lower end of the bracket, {low:g} fC, already flips the state")
    if not flips(high):
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


def replay(records, state, vdd):
    """A stand-in simulator that answers each charge from ngspice's record of the same strike."""
    queue = list(records)

    def flips(charge_fc):
        if not queue:
            raise QcritError(f"ngspice stopped before a strike of {charge_fc:.6g} fC")
        charge, voltage = queue.pop(0)
        if not math.isclose(charge * 1e15, charge_fc, rel_tol=2e-5):
            raise QcritError(f"ngspice struck {charge * 1e15:.6g} fC where the bisection asks {charge_fc:.6g} fC")
        return flipped(voltage, state, vdd)

    return flips, queue


def least(figures):
    """Name and value of the least figure."""
    if not figures:
        raise QcritError("no critical charge to take the least of")
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def bisected(name, records, state, vdd):
    """Critical charge from ngspice's strikes of one case, or None when the upper end does not flip."""
    flips, left = replay(records, state, vdd)
    try:
        charge = bisect(flips)
    except QcritError as error:
        raise QcritError(f"{name}: {error}") from None
    if left:
        raise QcritError(f"{name}: ngspice ran {len(left)} strikes past the bisection")
    return charge


def least_over_offsets(charges):
    """Strike offset and charge of the least over a sweep of strike times; None when no time flips."""
    found = {offset: charge for offset, charge in charges.items() if charge is not None}
    if not found:
        return None
    offset = min(found, key=found.get)
    return offset, found[offset]


def with_least(figures, notes, name, struck):
    """FIGURES followed by NAME, their least; HIGH_FC with a note when no strike flips."""
    if figures:
        return {**figures, name: least(figures)[1]}, notes
    note = f"{name} is a lower bound: no strike up to {HIGH_FC:g} fC flips {struck}"
    return {**figures, name: HIGH_FC}, notes + [note]


def left_out(name):
    return f"{name} left out: {HIGH_FC:g} fC does not flip it, so its critical charge is above {HIGH_FC:g} fC"


# FIGURES
def judge(cell, nodes, settled, strikes, vdd):
    """Figures in fC by name, and notes on bisections whose upper end did not flip."""
    figures, notes = {}, []
    for index, node in enumerate(nodes):
        states = set()
        for data in (0, 1):
            if (index, data) not in settled:
                raise QcritError(f"ngspice printed no settled state of {node.net} with D = {data}")
            state = stored_state(settled[(index, data)], vdd)
            if state is None:
                raise QcritError(f"the write of D = {data} left {node.net} of {cell} at "
                                 f"{settled[(index, data)]:.3f} V, off both rails")
            states.add(state)
            for shape in SHAPES:
                # STATE is the node's own level before the strike
                name = f"{cell}_qcrit_{node.net.lower()}_{state}_{shape}_fc"
                charge = bisected(name, strikes.get((index, data, shape), []), state, vdd)
                if charge is None:
                    notes.append(left_out(name))
                else:
                    figures[name] = charge
        if states != {0, 1}:
            raise QcritError(f"{node.net} of {cell} holds {states.pop()} for both values of D")
    return figures, notes


def check_settled(case, settled, q_expected, vdd):
    """The struck node lies on a rail and Q holds Q_EXPECTED before the strike."""
    if settled is None:
        raise QcritError(f"{case}: ngspice printed no settled state")
    node, q = settled
    if stored_state(node, vdd) is None:
        raise QcritError(f"{case}: the struck node is at {node:.3f} V before the strike, off both rails")
    if stored_state(q, vdd) != q_expected:
        raise QcritError(f"{case}: Q is at {q:.3f} V before the strike where the write leaves {q_expected}")


def judge_clock(cell, table, records, vdd):
    """Figures in fC of the clock and input nodes by name, and notes; Q is judged in every case."""
    figures, notes = {}, []
    for index, node in enumerate(table.clock_nodes):
        for level in node.at_clk:
            for data in (0, 1):
                case = f"{cell}_qcrit_{node.net.lower()}_clk{level}_q{data}"
                check_settled(case, records["qc_clock_settle"].get((index, level, data)), data, vdd)
                for shape in SHAPES:
                    name = f"{case}_{shape}_fc"
                    charge = bisected(name, records["qc_clock_run"].get((index, level, data, shape), []), data, vdd)
                    if charge is None:
                        notes.append(left_out(name))
                    else:
                        figures[name] = charge
    for index, net in enumerate(table.input_nodes):
        for data in (0, 1):
            case = f"{cell}_qcrit_{net.lower()}_d{data}"
            # Q holds the opposite of DATA until the capturing edge
            check_settled(case, records["qc_input_settle"].get((index, data)), 1 - data, vdd)
            for shape in SHAPES:
                name = f"{case}_{shape}_fc"
                charges = {}
                for step, offset in enumerate(STRIKE_OFFSETS[shape]):
                    charges[offset] = bisected(f"{name} at {offset * 1e12:+g} ps",
                                               records["qc_input_run"].get((index, data, shape, step), []), data, vdd)
                found = least_over_offsets(charges)
                if found is None:
                    notes.append(f"{name} left out: {HIGH_FC:g} fC flips it at no strike time")
                    continue
                offset, figures[name] = found
                notes.append(f"{name} is least with the strike {offset * 1e12:+g} ps from the capturing edge")
                if offset in (min(charges), max(charges)):
                    notes.append(f"{name} is least at an end of the strike times; the sweep may not bracket it")
    return figures, notes


def cell_figures(cell, netlist, header, vdd, workdir, nodes_path=None, clock_path=None):
    nodes, ties = load_nodes(nodes_path or nodes_file(cell))
    clock_path = clock_path or clock_nodes_file(cell)
    table = load_clock_nodes(clock_path) if clock_path else None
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
    deck = strike_deck(header, netlist, cell, ports, nodes, ties, vdd, table)
    text = run_ngspice(deck, workdir, f"qcrit_{cell}")
    figures, notes = with_least(*judge(cell, nodes, *parse_records(text), vdd), f"{cell}_qcrit_min_fc", "a node")
    if table is not None:
        clock_figures, clock_notes = with_least(*judge_clock(cell, table, parse_clock_records(text), vdd),
                                                f"{cell}_qcrit_clock_min_fc", "the stored state")
        figures, notes = {**figures, **clock_figures}, notes + clock_notes
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="critical charge of each storage node, by bisection in ngspice")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        environment = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("NETLIST", "HEADER", "VDD", "DIR")}
        unset = [f"SIGNOFF_{key}" for key, value in environment.items() if not value]
        if unset:
            raise QcritError(f"{', '.join(unset)} not set; the bench runs under signoff")
        try:
            vdd = float(environment["VDD"])
        except ValueError:
            raise QcritError(f"SIGNOFF_VDD is no number: {environment['VDD']}") from None
        results = [cell_figures(cell, environment["NETLIST"], environment["HEADER"], vdd, environment["DIR"])
                   for cell in args.cells]
    except QcritError as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    for figures, notes in results:
        for name, value in figures.items():
            print(f"{name} = {value:.2f}")
        for note in notes:
            print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
