"""Characterisation of a combinational cell: one ngspice process loops over every arc, state and grid point."""

import itertools
import math
from dataclasses import dataclass, field

from char.logic import arcs
from char.spice import CharError, header, parse_records, run_deck, subckt_ports
from char.table import worst

# GRID, input slew 20% to 80% in ns by output load in pF
SLEWS = (0.005, 0.025, 0.07, 0.18, 0.45)
LOADS = (0.0005, 0.0025, 0.008, 0.02, 0.045)
NOMINAL = (1, 2)                  # grid point of the pin capacitances

SLEW_SHARE = 0.6                  # 20% to 80% of a straight ramp
START = 20e-12
SETTLE = 0.5e-9
SETTLE_PER_FARAD = 8e4            # 80 ns a pF of load


@dataclass
class ArcTables:
    related: str
    output: str
    sense: str
    states: list
    delay_rise: list = field(default_factory=list)
    delay_fall: list = field(default_factory=list)
    slew_rise: list = field(default_factory=list)
    slew_fall: list = field(default_factory=list)
    energy_rise: list = field(default_factory=list)
    energy_fall: list = field(default_factory=list)


@dataclass
class CellResult:
    name: str
    corner: object
    slews: tuple
    loads: tuple
    arcs: list
    capacitance: dict             # pin: (rise, fall) in pF
    leakage: list                 # (state as a dict, power in pW)
    area: float = 0.0
    functions: dict = field(default_factory=dict)


def _timing(slew_ns, load_pf):
    ramp = slew_ns * 1e-9 / SLEW_SHARE
    settle = SETTLE + SETTLE_PER_FARAD * load_pf * 1e-12 + 2 * ramp
    t2 = START + ramp + settle
    stop = t2 + ramp + settle
    step_max = min(max(ramp / 25, 0.5e-12), 10e-12)
    return ramp, t2, stop, step_max


def deck(cell, ports, inputs, outputs, arc_list, corner, netlist, slews, loads):
    vdd = corner.vdd
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines = [f"* characterisation of {cell} at {corner.name}"] + header(corner, netlist)
    params = [f"v{pin}0=0 v{pin}1=0" for pin in inputs] + [f"c{pin}=0" for pin in outputs]
    lines.append(f".param vdd={vdd} ramp=10p t2=1n stop=2n " + " ".join(params))
    lines.append("vsupply vdd 0 {vdd}")
    for pin in inputs:
        lines.append(f"vin{pin} {pin.lower()} 0 pwl(0 {{v{pin}0}} {START} {{v{pin}0}} {{{START}+ramp}} {{v{pin}1}} "
                     f"{{t2}} {{v{pin}1}} {{t2+ramp}} {{v{pin}0}} {{stop}} {{v{pin}0}})")
    for pin in outputs:
        lines.append(f"cload{pin} {pin.lower()} 0 {{c{pin}+1e-18}}")
    nodes = {"VDD": "vdd", "VSS": "0"}
    missing = [port for port in ports if port not in nodes and port not in inputs + outputs]
    if missing:
        raise CharError(f"{cell} has ports {', '.join(missing)} that its logic view does not name")
    lines.append("xdut " + " ".join(nodes.get(port, port.lower()) for port in ports) + f" {cell}")
    lines += [".control", "set num_threads=1"]

    count = 0
    for number, arc in enumerate(arc_list):
        out_first = "fall" if arc.sense == "negative_unate" else "rise"
        out_second = "rise" if out_first == "fall" else "fall"
        for state_number, state in enumerate(arc.side_states):
            side = dict(state)
            for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
                ramp, t2, stop, step_max = _timing(slew, load)
                settings = {"ramp": ramp, "t2": t2, "stop": stop}
                for pin in inputs:
                    level = vdd * side[pin] if pin in side else None
                    settings[f"v{pin}0"] = 0.0 if level is None else level
                    settings[f"v{pin}1"] = vdd if level is None else level
                for pin in outputs:
                    settings[f"c{pin}"] = load * 1e-12 if pin == arc.output else 0.0
                lines += [f"alterparam {key}={value:.6g}" for key, value in settings.items()]
                node_in, node_out = arc.related.lower(), arc.output.lower()
                w0, w1 = START - 1e-12, t2 - 1e-12
                lines += [
                    "reset",
                    f"tran 1p {stop:.6g} 0 {step_max:.6g}",
                    f"meas tran m_d1 trig v({node_in}) val={half} rise=1 targ v({node_out}) val={half} {out_first}=1",
                    f"meas tran m_d2 trig v({node_in}) val={half} fall=1 targ v({node_out}) val={half} {out_second}=1",
                    _slew_meas("m_s1", node_out, out_first, low, high),
                    _slew_meas("m_s2", node_out, out_second, low, high),
                    f"meas tran m_q1 integ i(vsupply) from={w0:.6g} to={w1:.6g}",
                    f"meas tran m_q2 integ i(vsupply) from={w1:.6g} to={stop:.6g}",
                    f"meas tran m_p1 integ i(vin{arc.related}) from={w0:.6g} to={w1:.6g}",
                    f"meas tran m_p2 integ i(vin{arc.related}) from={w1:.6g} to={stop:.6g}",
                    f'echo "CHAR arc={number} state={state_number} i={i} j={j} d1=$&m_d1 d2=$&m_d2 s1=$&m_s1 s2=$&m_s2 '
                    f'q1=$&m_q1 q2=$&m_q2 p1=$&m_p1 p2=$&m_p2 w1={w1 - w0:.6g} w2={stop - w1:.6g}"',
                ]
                count += 1

    for number, levels in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        for pin, level in zip(inputs, levels):
            lines.append(f"alterparam v{pin}0={vdd * level:.6g}")
            lines.append(f"alterparam v{pin}1={vdd * level:.6g}")
        currents = " ".join(f"i{pin}=$&i{pin.lower()}" for pin in inputs)
        lines += ["reset", "op", "let isupply = i(vsupply)"]
        lines += [f"let i{pin.lower()} = i(vin{pin})" for pin in inputs]
        lines.append(f'echo "CHAR leak={number} i=$&isupply {currents}"')
        count += 1
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), count


def _slew_meas(name, node, edge, low, high):
    first, second = (low, high) if edge == "rise" else (high, low)
    return f"meas tran {name} trig v({node}) val={first} {edge}=1 targ v({node}) val={second} {edge}=1"


def characterise(cell, spec, corner, netlist, folder, slews=SLEWS, loads=LOADS):
    """Tables, pin capacitances and leakage of a combinational cell at one corner."""
    ports = subckt_ports(netlist, cell)
    inputs = [pin for pin, direction in spec.directions.items() if direction == "input"]
    outputs = [pin for pin, direction in spec.directions.items() if direction == "output"]
    arc_list = arcs(spec.functions, inputs)
    text, count = deck(cell, ports, inputs, outputs, arc_list, corner, netlist, slews, loads)
    records = parse_records(run_deck(text, folder, f"{cell}_{corner.name}"), count)
    result = assemble(cell, corner, inputs, arc_list, records, slews, loads)
    result.functions = dict(spec.functions)
    return result


def assemble(cell, corner, inputs, arc_list, records, slews, loads):
    vdd = corner.vdd
    leaks = [record for record in records if "leak" in record]
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    if len(leaks) != len(states):
        raise CharError(f"{cell}: {len(leaks)} leakage records where {len(states)} input states were due")
    leakage = []
    for record in leaks:
        state = dict(zip(inputs, states[int(record["leak"])]))
        delivered = -record["i"] * vdd - sum(record[f"i{pin}"] * vdd * state[pin] for pin in inputs)
        leakage.append((state, delivered * 1e12))

    def leak_power(levels):
        for state, power in leakage:
            if all(state[pin] == level for pin, level in levels.items()):
                return power * 1e-12
        raise CharError(f"no leakage state {levels}")

    nominal_capacitance, results = [], []
    for number, arc in enumerate(arc_list):
        rises_first = arc.sense == "positive_unate"
        per_state = {}
        for state_number, state in enumerate(arc.side_states):
            table = [[None] * len(loads) for _ in slews]
            for record in records:
                if record.get("arc") == number and record.get("state") == state_number:
                    i, j = int(record["i"]), int(record["j"])
                    load = loads[j] * 1e-12
                    side = dict(state)
                    after_first = leak_power({**side, arc.related: 1})
                    after_second = leak_power({**side, arc.related: 0})
                    energy_first = -record["q1"] * vdd - after_first * record["w1"]
                    energy_second = -record["q2"] * vdd - after_second * record["w2"]
                    if rises_first:
                        energy_first -= load * vdd * vdd
                    else:
                        energy_second -= load * vdd * vdd
                    first, second = (record["d1"], record["s1"], energy_first), (record["d2"], record["s2"], energy_second)
                    rise, fall = (first, second) if rises_first else (second, first)
                    table[i][j] = {
                        "delay_rise": rise[0] * 1e9, "slew_rise": rise[1] * 1e9, "energy_rise": rise[2] * 1e12,
                        "delay_fall": fall[0] * 1e9, "slew_fall": fall[1] * 1e9, "energy_fall": fall[2] * 1e12,
                        "cap_rise": abs(record["p1"]) / vdd * 1e12, "cap_fall": abs(record["p2"]) / vdd * 1e12,
                    }
            if any(entry is None for row in table for entry in row):
                raise CharError(f"{cell}: arc {arc.related} to {arc.output} lacks grid points")
            per_state[state_number] = table
        tables = ArcTables(arc.related, arc.output, arc.sense, list(arc.side_states))
        for edge in ("rise", "fall"):
            picked, _ = worst(per_state, f"delay_{edge}")
            for name in ("delay", "slew", "energy"):
                setattr(tables, f"{name}_{edge}", [[entry[f"{name}_{edge}"] for entry in row] for row in picked])
        nominal = per_state[0][min(NOMINAL[0], len(slews) - 1)][min(NOMINAL[1], len(loads) - 1)]
        nominal_capacitance.append((arc.related, nominal["cap_rise"], nominal["cap_fall"]))
        results.append(tables)
    capacitance = greatest_capacitance(nominal_capacitance) if inputs else {}
    return CellResult(cell, corner, tuple(slews), tuple(loads), results, capacitance, leakage)


def greatest_capacitance(entries):
    """Greatest rise and fall capacitance of each pin over its arcs, from (pin, rise, fall) in pF."""
    found = {}
    for pin, rise, fall in entries:
        for value in (rise, fall):
            try:
                positive = math.isfinite(value) and value > 0
            except TypeError:
                positive = False
            if not positive:
                raise CharError(f"pin {pin} has capacitance {value!r}, so its input edge moved no charge")
        old_rise, old_fall = found.get(pin, (rise, fall))
        found[pin] = (max(old_rise, rise), max(old_fall, fall))
    if not found:
        raise CharError("no arc gives a pin capacitance")
    return found
