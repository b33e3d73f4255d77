"""Second method for one critical charge: the delivered charge, and the node's C VDD/2 and C VDD."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.qcrit import (  # noqa: E402
    SHAPES, QcritError, bisect, bisection_lines, circuit_lines, control_start, load_nodes, netlist_nets,
    nodes_file, parse_records, replay, run_ngspice, settle_lines, stored_state, strike_lines, subckt_lines,
)
from char.corners import load_corners  # noqa: E402
from char.liberty_read import LibertyError, read  # noqa: E402
from char.spice import CharError, kit_root, write_spiceinit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
INVERTER = "rhd_inv_1"
CURRENT_FILE = "qc_current.txt"
DELIVERED_TOLERANCE = 0.01
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# CAPACITANCE
def si_value(text):
    text = text.lower()
    scale = SUFFIX.get(text[-1:], None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise QcritError(f"unreadable value {text}") from None


def wire_capacitance(netlist, cell, net):
    """Sum of the extracted capacitors with NET at either end, in F."""
    total = 0.0
    for words in subckt_lines(netlist, cell)[1:]:
        if words[0][0].lower() == "c" and net.lower() in (word.lower() for word in words[1:3]):
            if len(words) < 4:
                raise QcritError(f"unreadable capacitor line: {' '.join(words)}")
            total += si_value(words[3])
    return total


def gate_width(netlist, cell, net):
    """Summed width of the transistors whose gate is NET, in m."""
    total = 0.0
    for words in subckt_lines(netlist, cell)[1:]:
        if words[0][0].lower() == "x" and len(words) > 2 and words[2].lower() == net.lower():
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


# DELIVERED CHARGE
def integrate(path):
    """Trapezoidal integral of wrdata's time and current columns, in C."""
    path = Path(path)
    if not path.is_file():
        raise QcritError(f"ngspice wrote no current file {path}")
    points = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            time, current = float(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise QcritError(f"unreadable current line in {path}: {line.strip()}") from None
        points.append((time, current))
    if len(points) < 3:
        raise QcritError(f"{path} holds {len(points)} points, too few to integrate")
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


# RUN
def check_deck(header, netlist, cell, ports, node, ties, data, shape, vdd):
    lines = circuit_lines(header, netlist, cell, ports, [node], ties, vdd, save=("@iqc0[current]",))
    lines += [".control", *control_start(), *settle_lines(0, node, data, vdd)]
    lines += bisection_lines(0, node, data, shape, vdd)
    lines += ["let qc_q = qc_hi"]
    lines += strike_lines(0, node, data, shape, vdd, keep=(f"wrdata {CURRENT_FILE} @iqc0[current]",))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def hand_check(cell, net, data, shape, corner_name, workdir, netlist=None, liberty=None):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        corner = load_corners()[corner_name]
        models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
        write_spiceinit(workdir)
    except (CharError, KeyError) as error:
        raise QcritError(f"no corner {corner_name} to simulate ({error})") from None
    netlist = Path(netlist or ROOT / "build" / "extracted" / f"{cell}.spice")
    liberty = Path(liberty or ROOT / "build" / "lib" / corner.name / f"{corner.liberty}.lib")
    header = workdir / "header.spice"
    header.write_text(f".lib {models} mos_{corner.process}\n.temp {corner.temp:g}\n")
    nodes, ties = load_nodes(nodes_file(cell))
    node = next((node for node in nodes if node.net.lower() == net.lower()), None)
    if node is None:
        raise QcritError(f"{net} is not a storage node of {cell}")
    ports, nets = netlist_nets(netlist, cell)
    if node.net.lower() not in nets:
        raise QcritError(f"storage node {node.net} is not a net of {cell} in {netlist}")

    deck = check_deck(header.resolve(), netlist.resolve(), cell, ports, node, ties, data, shape, corner.vdd)
    settled, strikes = parse_records(run_ngspice(deck, workdir, f"qcrit_check_{cell}"))
    state = stored_state(settled.get((0, data), math.nan), corner.vdd)
    if state is None:
        raise QcritError(f"the write of D = {data} left {node.net} off both rails")
    flips, left = replay(strikes.get((0, data, shape), []), state, corner.vdd)
    qcrit = bisect(flips)
    if qcrit is None:
        raise QcritError(f"{node.net} does not flip at the upper end of the bracket")
    if len(left) != 1 or not flips(qcrit):
        raise QcritError("the run at the critical charge is missing or does not flip")
    delivered = integrate(workdir / CURRENT_FILE)

    per_width, pin, inverter_wiring, inverter_width = gate_capacitance_per_width(
        liberty, ROOT / "build" / "extracted" / f"{INVERTER}.spice")
    wiring = wire_capacitance(netlist, cell, node.net)
    gates = gate_width(netlist, cell, node.net)
    capacitance = wiring + per_width * gates
    return {
        "qcrit_fc": qcrit,
        "delivered_fc": abs(delivered) * 1e15,
        "delivered_ratio": abs(delivered) * 1e15 / qcrit,
        "state": state,
        "wiring_ff": wiring * 1e15,
        "gate_width_um": gates * 1e6,
        "inverter_pin_ff": pin * 1e15,
        "inverter_wiring_ff": inverter_wiring * 1e15,
        "inverter_width_um": inverter_width * 1e6,
        "gate_ff_per_um": per_width * 1e9,
        "gate_ff": per_width * gates * 1e15,
        "node_ff": capacitance * 1e15,
        "half_bound_fc": capacitance * corner.vdd / 2 * 1e15,
        "full_bound_fc": capacitance * corner.vdd * 1e15,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand check of one critical charge of a flip-flop")
    parser.add_argument("--cell", default="rhd_dfftg_1")
    parser.add_argument("--net", default="S")
    parser.add_argument("--data", type=int, choices=(0, 1), default=1)
    parser.add_argument("--shape", choices=tuple(SHAPES), default="short")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "qcrit_check"))
    args = parser.parse_args(argv)
    try:
        figures = hand_check(args.cell, args.net, args.data, args.shape, args.corner, args.dir)
    except QcritError as error:
        print(f"qcrit_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if abs(figures["delivered_ratio"] - 1) > DELIVERED_TOLERANCE:
        print(f"qcrit_check: delivered charge is {figures['delivered_ratio']:.4f} of Q", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
