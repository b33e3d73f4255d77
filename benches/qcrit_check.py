"""Second method for the critical-charge bench, on one storage node and on one strike on DB across the capturing
edge: the delivered charge, and the charge that swings the node's capacitance to mid-supply against its restoring
current.

The estimate treats the struck node as one capacitance C, the extracted wiring of its nets, the gates on them (per
width from the inverter's Liberty pin) and the junction and overlap capacitances of the devices on them at mid-supply
(from the models in ngspice), against the restoring current I(V) that the cell drives into the node when the node is
held at V in an operating point, with the gate of the restoring device held at its rail. The strike's own
double-exponential current is integrated against I(V) until the node reaches mid-supply. The model leaves out the
regeneration of the latch and the dynamic charge of the other nodes, so a figure lies near the estimate, within
[1/1.4, 1.4] of it, and a figure wrong by a factor of 2 either way cannot.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.qcrit import (  # noqa: E402
    DURATION, HIGH_FC, LOW_FC, SHAPES, STEPS, Case, QcritError, State, bisect, bracket_lines, circuit_lines,
    control_start, delivered_share, held_nodes, hold_lines, initial_lines, judged_level, level_of, load_nodes, moved,
    netlist_nets, nodes_file, parse_records, replay, run_ngspice, settle, strike_lines, strike_times, subckt_lines,
)
from char.corners import load_corners  # noqa: E402
from char.liberty_read import LibertyError, read  # noqa: E402
from char.spice import CharError, kit_root  # noqa: E402
from char.table import TableError  # noqa: E402
from char.table import bisect as bisect_bracket  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
INVERTER = "rhd_inv_1"
CURRENT_FILE = "qc_current.txt"
RESTORING_FILE = "qc_restoring.txt"
DELIVERED_TOLERANCE = 0.01
RATIO_BOUNDS = (1 / 1.4, 1.4)    # figure over estimate; its ends lie less than a factor of 2 apart
SWEEP_STEP = 0.01                # V, of the restoring current's sweep
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclass(frozen=True)
class Check:
    """A struck NET of CELL, the NETS that carry its charge, and nets HELD at a level in the restoring-current run.

    CLOCK and DATA are the CLK and D levels of that run; CASE is the bench's case that the strike repeats.
    """
    cell: str
    net: str
    nets: tuple
    held: tuple
    clock: int
    data: int
    case: Case


# CHECKS OF rhd_dfftg_1
def storage_check(cell, net, data):
    """A slave node: the transmission gate that holds it joins SF to S, and SB is the input of SF's inverter."""
    nodes, _ = load_nodes(nodes_file(cell))
    index, node = next(((index, node) for index, node in enumerate(nodes) if node.net.lower() == net.lower()),
                       (None, None))
    if node is None:
        raise QcritError(f"{net} is not a storage node of {cell}")
    if (cell, node.net) != ("rhd_dfftg_1", "S"):
        raise QcritError(f"the hand check knows the restoring path of S of rhd_dfftg_1 only, not {net} of {cell}")
    case = Case(node.net, f"iqc{index}", State("storage", node.holds_at_clk, data))
    return Check(cell, node.net, ("S", "SF"), (("SB", 1 - data),), node.holds_at_clk, data, case)


def input_check(cell, data):
    """DB after the capturing edge, where the master's transmission gate has opened and D's inverter holds DB."""
    if cell != "rhd_dfftg_1":
        raise QcritError(f"the hand check knows DB of rhd_dfftg_1 only, not {cell}")
    return Check(cell, "DB", ("DB",), (), 1, data, Case("DB", "iqi0", State("input", 0, data)))


# CAPACITANCE
def si_value(text):
    text = text.lower()
    scale = SUFFIX.get(text[-1:], None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise QcritError(f"unreadable value {text}") from None


def wire_capacitance(netlist, cell, *nets):
    """Sum of the extracted capacitors with one end on NETS and the other off them, in F."""
    group = {net.lower() for net in nets}
    total = 0.0
    for words in subckt_lines(netlist, cell)[1:]:
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise QcritError(f"unreadable capacitor line: {' '.join(words)}")
        ends = [word.lower() in group for word in words[1:3]]
        if ends.count(True) == 1:
            total += si_value(words[3])
    return total


def gate_width(netlist, cell, *nets):
    """Summed width of the transistors whose gate is on NETS, in m."""
    group = {net.lower() for net in nets}
    total = 0.0
    for words in subckt_lines(netlist, cell)[1:]:
        if words[0][0].lower() == "x" and len(words) > 2 and words[2].lower() in group:
            widths = [word[2:] for word in words if word.lower().startswith("w=")]
            if len(widths) != 1:
                raise QcritError(f"transistor without one width: {' '.join(words)}")
            total += si_value(widths[0])
    return total


def gate_capacitance_per_width(liberty, inverter_netlist):
    """Pin A of the inverter from Liberty, less its own wiring on A, over its gate width, in F/m."""
    try:
        pin = read(liberty).one("cell", INVERTER).one("pin", "A")
        pin_capacitance = float(pin.attributes["capacitance"]) * 1e-12
    except (LibertyError, KeyError, ValueError) as error:
        raise QcritError(f"{liberty}: no capacitance of {INVERTER} pin A ({error})") from None
    wiring = wire_capacitance(inverter_netlist, INVERTER, "A")
    width = gate_width(inverter_netlist, INVERTER, "A")
    if width <= 0 or pin_capacitance <= wiring:
        raise QcritError(f"{INVERTER}: pin capacitance {pin_capacitance:g} F leaves no gate capacitance")
    return (pin_capacitance - wiring) / width, pin_capacitance, wiring, width


def device_terminals(netlist, cell, *nets):
    """ngspice names of the model instances, and terminal letter, of each drain or source on NETS."""
    group = {net.lower() for net in nets}
    terminals = []
    for words in subckt_lines(netlist, cell)[1:]:
        if words[0][0].lower() != "x":
            continue
        if len(words) < 6:
            raise QcritError(f"unreadable transistor line: {' '.join(words)}")
        instance = f"n.xdut.{words[0].lower()}.n{words[5].lower()}"
        for terminal, net in (("d", words[1]), ("s", words[3])):
            if net.lower() in group:
                terminals.append((instance, terminal))
    return terminals


# RESTORING CURRENT
def restoring_deck(header, netlist, check, ports, ties, vdd, terminals):
    """Operating point with the struck net at mid-supply, then a sweep of it from rail to rail."""
    lines = circuit_lines(header, netlist, check.cell, ports, ties, vdd, [f"xdut.{check.net.lower()}"],
                          save=("i(vforce)",))
    lines[4:6] = [f"vd d 0 {check.data * vdd:g}", f"vclk clk 0 {check.clock * vdd:g}"]
    lines.append(f"vforce xdut.{check.net.lower()} 0 {vdd / 2:g}")
    lines += [f"vheld{index} xdut.{net.lower()} 0 {level * vdd:g}" for index, (net, level) in enumerate(check.held)]
    lines += [".control", "set num_threads=1", "let qc_junction = 0", "let qc_overlap = 0", "op"]
    for instance, terminal in terminals:
        lines += [f"let qc_junction = @{instance}[cj{terminal}]", f"let qc_overlap = @{instance}[cg{terminal}ol]",
                  f'echo "qc_device {instance} {terminal} $&qc_junction $&qc_overlap"']
    lines += ["destroy all", f"dc vforce 0 {vdd:g} {SWEEP_STEP:g}", f"wrdata {RESTORING_FILE} i(vforce)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def device_capacitance(text, terminals):
    """Junction and overlap capacitance of each listed terminal, summed, in F."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "qc_device":
            continue
        try:
            if len(words) != 5:
                raise ValueError
            values = (float(words[3]), float(words[4]))
        except ValueError:
            raise QcritError(f"unreadable device record: {line.strip()}") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise QcritError(f"device record without capacitances: {line.strip()}")
        found[(words[1], words[2])] = sum(values)
    missing = [f"{instance} {terminal}" for instance, terminal in terminals if (instance, terminal) not in found]
    if missing:
        raise QcritError(f"ngspice printed no capacitance of {', '.join(missing)}")
    return sum(found.values())


def read_columns(path, what):
    """Pairs of the first two columns that wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise QcritError(f"ngspice wrote no {what} file {path}")
    points = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            points.append((float(words[0]), float(words[1])))
        except (IndexError, ValueError):
            raise QcritError(f"unreadable {what} line in {path}: {line.strip()}") from None
    if len(points) < 3:
        raise QcritError(f"{path} holds {len(points)} points, too few")
    return points


def restoring_current(points, held, vdd):
    """Current towards the rail HELD that the cell drives into the node at each swept voltage, as a function."""
    sign = 1 if held == 1 else -1
    voltages = [voltage for voltage, _ in points]
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])) or voltages[-1] < vdd - SWEEP_STEP:
        raise QcritError("the restoring-current sweep does not rise from rail to rail")

    def current(voltage):
        voltage = min(max(voltage, voltages[0]), voltages[-1])
        for (v0, i0), (v1, i1) in zip(points, points[1:]):
            if voltage <= v1:
                return sign * (i0 + (i1 - i0) * (voltage - v0) / (v1 - v0))
        return sign * points[-1][1]

    return current


# ESTIMATE
def reaches_mid_supply(charge, capacitance, current, held, vdd, shape):
    """Whether a strike of CHARGE in C swings CAPACITANCE from rail HELD past mid-supply against CURRENT(V)."""
    rise, fall, _ = SHAPES[shape]
    step = rise / 100
    amplitude = charge / (fall - rise)
    voltage = held * vdd
    towards = -1 if held == 1 else 1
    for index in range(int(DURATION * fall / step)):
        time = index * step
        strike = amplitude * (math.exp(-time / fall) - math.exp(-time / rise))
        voltage += step * (towards * strike - towards * current(voltage)) / capacitance
        if (voltage - vdd / 2) * towards > 0:
            return True
    return False


def estimate(capacitance, current, held, vdd, shape):
    """Least charge in fC that swings the node to mid-supply, to HIGH_FC / 2**STEPS."""
    def holds(charge_fc):
        return not reaches_mid_supply(charge_fc * 1e-15, capacitance, current, held, vdd, shape)

    try:
        found = bisect_bracket(holds, LOW_FC, HIGH_FC, STEPS, failing=True)
    except TableError as error:
        raise QcritError(f"the estimate has no bracket: {error}") from None
    if found is None:
        raise QcritError(f"the estimate does not reach mid-supply at {HIGH_FC:g} fC")
    return found


# INTEGRAL OF THE STRIKE CURRENT
def integrate(path):
    """Trapezoidal integral of wrdata's time and current columns, in C."""
    points = read_columns(path, "current")
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


# RUN
def check_strike_lines(number, check, held, final, vdd, shape, start, stop):
    """The bench's case, bisected on its own outcome for a storage node and on its swing for an input node,
    then struck once more at the least charge found, with the current written out."""
    judged, expected = judged_level(check.case, final, held, vdd)
    level = level_of(check.case, final, held, check.net, vdd)
    swing = level if check.case.state.kind == "input" else None
    record = f"qc_strike {number} {shape} 0"
    strike = strike_lines(check.case, shape, start, stop, judged, expected, record, vdd, swing=swing)
    keep = (f"wrdata {CURRENT_FILE} @{check.case.source}[current]",)
    return [*hold_lines(number, check.case, held, final, vdd), *bracket_lines(strike), "let qc_q = qc_hi",
            *strike_lines(check.case, shape, start, stop, judged, expected, record, vdd, keep=keep, swing=swing)]


def prepare(workdir, corner_name):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        corner = load_corners()[corner_name]
        models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    except (CharError, KeyError) as error:
        raise QcritError(f"no corner {corner_name} to simulate ({error})") from None
    header = workdir / "header.spice"
    header.write_text(f".lib {models} mos_{corner.process}\n.temp {corner.temp:g}\n")
    return corner, header.resolve()


def hand_check(check, shape, corner_name, workdir, netlist=None, liberty=None, start=None):
    """Figure, delivered charge and estimate of CHECK, its strike starting at START (the bench's time by default)."""
    workdir = Path(workdir)
    corner, header = prepare(workdir, corner_name)
    vdd = corner.vdd
    netlist = Path(netlist or ROOT / "build" / "extracted" / f"{check.cell}.spice").resolve()
    liberty = Path(liberty or ROOT / "build" / "lib" / corner.name / f"{corner.liberty}.lib")
    _, ties = load_nodes(nodes_file(check.cell))
    ports, nets = netlist_nets(netlist, check.cell)
    missing = [net for net in check.nets + tuple(net for net, _ in check.held) if net.lower() not in nets]
    if missing:
        raise QcritError(f"{', '.join(missing)} is not a net of {check.cell} in {netlist}")
    held = held_nodes(ports, nets)
    state = check.case.state

    # SIMULATED FIGURE
    finals = settle(check.cell, netlist, header, vdd, workdir, ports, ties, held, [state], spiceinit=True)
    final = finals[state]
    starts, stop = strike_times(check.case, shape)
    start = starts[-1] if start is None else start
    lines = circuit_lines(header, netlist, check.cell, ports, ties, vdd, held, [check.case])
    lines += [*initial_lines(held), ".control", *control_start(held),
              *check_strike_lines(0, check, held, final, vdd, shape, start, stop), "quit", ".endc", ".end", ""]
    records = parse_records(run_ngspice("\n".join(lines), workdir, f"qcrit_check_{check.cell}", True), len(held))
    level = level_of(check.case, final, held, check.net, vdd)
    _, expected = judged_level(check.case, final, held, vdd)
    strikes = records["qc_strike"].get((0, shape, 0), [])
    flips, left = replay(strikes, level, expected, vdd, swing=state.kind == "input",
                         share=delivered_share(shape, stop - start))
    figure = bisect(flips)
    if figure is None:
        raise QcritError(f"{check.net} is not upset at the upper end of the bracket")
    if len(left) != 1 or not flips(figure):
        raise QcritError("the run at the least charge is missing or does not upset the node")
    if not moved(strikes[1], level, vdd):
        raise QcritError(f"a strike of {HIGH_FC:g} fC does not drive {check.net} past mid-supply")
    delivered = integrate(workdir / CURRENT_FILE)

    # CAPACITANCE AND RESTORING CURRENT
    per_width, pin, inverter_wiring, inverter_width = gate_capacitance_per_width(
        liberty, ROOT / "build" / "extracted" / f"{INVERTER}.spice")
    wiring = wire_capacitance(netlist, check.cell, *check.nets)
    gates = gate_width(netlist, check.cell, *check.nets)
    terminals = device_terminals(netlist, check.cell, *check.nets)
    deck = restoring_deck(header, netlist, check, ports, ties, vdd, terminals)
    devices = device_capacitance(run_ngspice(deck, workdir, f"qcrit_restoring_{check.cell}", True), terminals)
    capacitance = wiring + per_width * gates + devices
    current = restoring_current(read_columns(workdir / RESTORING_FILE, "restoring current"), level, vdd)
    expected_fc = estimate(capacitance, current, level, vdd, shape)
    return {
        "figure_fc": figure,
        "delivered_fc": abs(delivered) * 1e15,
        "delivered_ratio": abs(delivered) * 1e15 / figure,
        "state": level,
        "start_ps": start * 1e12,
        "wiring_ff": wiring * 1e15,
        "gate_width_um": gates * 1e6,
        "inverter_pin_ff": pin * 1e15,
        "inverter_wiring_ff": inverter_wiring * 1e15,
        "inverter_width_um": inverter_width * 1e6,
        "gate_ff_per_um": per_width * 1e9,
        "gate_ff": per_width * gates * 1e15,
        "device_ff": devices * 1e15,
        "node_ff": capacitance * 1e15,
        "restoring_mid_ua": current(vdd / 2) * 1e6,
        "restoring_far_ua": current((1 - level) * vdd) * 1e6,
        "half_bound_fc": capacitance * vdd / 2 * 1e15,
        "estimate_fc": expected_fc,
        "estimate_ratio": figure / expected_fc,
    }


def failures(figures):
    """What the figures of a hand check miss, by name."""
    found = []
    if abs(figures["delivered_ratio"] - 1) > DELIVERED_TOLERANCE:
        found.append(f"delivered charge is {figures['delivered_ratio']:.4f} of the figure")
    low, high = RATIO_BOUNDS
    if not low <= figures["estimate_ratio"] <= high:
        found.append(f"figure over estimate is {figures['estimate_ratio']:.3f}, outside [{low:.3f}, {high:.3f}]")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand check of the critical-charge bench on rhd_dfftg_1")
    parser.add_argument("--cell", default="rhd_dfftg_1")
    parser.add_argument("--net", default="S", help="a storage node, or DB for the strike across the capturing edge")
    parser.add_argument("--data", type=int, choices=(0, 1), default=1)
    parser.add_argument("--shape", choices=tuple(SHAPES), default="short")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "qcrit_check"))
    args = parser.parse_args(argv)
    try:
        check = (input_check(args.cell, args.data) if args.net.upper() == "DB"
                 else storage_check(args.cell, args.net, args.data))
        figures = hand_check(check, args.shape, args.corner, args.dir)
    except QcritError as error:
        print(f"qcrit_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    missed = failures(figures)
    for line in missed:
        print(f"qcrit_check: {line}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
