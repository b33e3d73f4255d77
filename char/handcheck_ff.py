"""Second methods for a flip-flop: a swept data edge for one setup time, and stage sums for one clock-to-Q delay."""

import sys
from pathlib import Path

from char.corners import load_corners
from char.handcheck import HandCheckError, command_line, gate_width, wire_capacitance
from char.liberty_read import read, table
from char.spice import header, parse_records, run_deck, subckt_ports
from char.table import interpolate

# SETUP SWEEP
CLOCK_SLEW = 0.005                # ns
DATA_SLEW = 0.07                  # ns
LOAD = 0.0025                     # pF, the load of the constraint tables
EARLY = 1.0e-9                    # s, a data edge that leaves clock-to-Q untouched
OFFSETS = [step * 5e-12 for step in range(60, -1, -1)]   # data 50% before clock 50%, 300 ps to 0
PUSHOUT = 1.1

# CLOCK-TO-Q STAGES
DELAY_LOAD = 0.0025               # pF on Q
SLEW = 0.005                      # ns at CLK


def setup_deck(cell, ports, corner, netlist, rising):
    vdd = corner.vdd
    clock_ramp, data_ramp = CLOCK_SLEW * 1e-9 / 0.6, DATA_SLEW * 1e-9 / 0.6
    edge = 2.4e-9
    before, after = (0.0, vdd) if rising else (vdd, 0.0)
    nodes = {"VDD": "vdd", "VSS": "0", "CLK": "clk", "D": "d", "Q": "q"}
    if sorted(ports) != sorted(nodes):
        raise HandCheckError(f"{cell} has ports {' '.join(ports)}, not CLK D Q VDD VSS")
    lines = [f"* setup sweep of {cell} at {corner.name}"] + header(corner, netlist) + [
        f".param vdd={vdd} tdata=1n",
        "vsupply vdd 0 {vdd}",
        f"vclk clk 0 pwl(0 0 0.2n 0 {0.2e-9 + clock_ramp:.6g} {vdd} 1.2n {vdd} {1.2e-9 + clock_ramp:.6g} 0 "
        f"{edge:.6g} 0 {edge + clock_ramp:.6g} {vdd})",
        f"vd d 0 pwl(0 {before} {{tdata}} {before} {{tdata+{data_ramp:.6g}}} {after})",
        f"cq q 0 {LOAD}p",
        "xdut " + " ".join(nodes[port] for port in ports) + f" {cell}",
        ".control", "set num_threads=1",
    ]
    clock_half = edge + clock_ramp / 2
    target = "rise" if rising else "fall"
    for number, offset in enumerate([EARLY] + OFFSETS):
        data_start = clock_half - offset - data_ramp / 2
        lines += [
            f"alterparam tdata={data_start:.6g}", "reset", f"tran 1p {edge + 1.5e-9:.6g} 0 5p",
            f"meas tran m_end find v(q) at={edge + 1.4e-9:.6g}",
            f"if m_end {'>' if rising else '<'} {vdd / 2}",
            f"  meas tran m_cq trig v(clk) val={vdd / 2} rise=1 td={edge - 0.1e-9:.6g} "
            f"targ v(q) val={vdd / 2} {target}=1 td={edge - 0.1e-9:.6g}",
            "else",
            "  let m_cq = 1",
            "end",
            f'echo "CHAR point={number} cq=$&m_cq"',
        ]
    return "\n".join(lines + ["quit", ".endc", ".end", ""]), len(OFFSETS) + 1


def setup_from_sweep(offsets, delays, baseline):
    """The offset at which clock-to-Q grows to PUSHOUT times BASELINE, between the sweep points that bracket it."""
    limit = PUSHOUT * baseline
    pairs = list(zip(offsets, delays))
    if not pairs or pairs[0][1] > limit:
        raise HandCheckError("the earliest data edge of the sweep already pushes clock-to-Q out")
    for (early, early_delay), (late, late_delay) in zip(pairs, pairs[1:]):
        if late_delay > limit:
            if late_delay >= 1:
                return early
            return early + (limit - early_delay) / (late_delay - early_delay) * (late - early)
    raise HandCheckError("clock-to-Q never grows by 10% over the sweep, so it holds no setup edge")


def sweep_setup(cell, corner, netlist, folder, rising=True):
    text, count = setup_deck(cell, subckt_ports(netlist, cell), corner, netlist, rising)
    records = sorted(parse_records(run_deck(text, folder, f"{cell}_setup_sweep"), count), key=lambda r: r["point"])
    delays = [record["cq"] for record in records]
    return setup_from_sweep(OFFSETS, delays[1:], delays[0])


def inverter_drive(liberty, inverter_netlist):
    """Intrinsic delay (ns) and drive resistance (ns/pF) of rhd_inv_1's pull-down and pull-up, and the gate
    capacitance (pF) an um of gate width, from its pin capacitance less its own input wiring."""
    cell = liberty.one("cell", "rhd_inv_1")
    timing = cell.one("pin", "Y").one("timing")
    drive = {}
    for edge in ("rise", "fall"):
        slews, loads, rows = table(timing.one(f"cell_{edge}"))
        low, high = loads[1], loads[-1]
        slope = (interpolate(slews, loads, rows, SLEW, high) - interpolate(slews, loads, rows, SLEW, low)) / (high - low)
        drive[edge] = (interpolate(slews, loads, rows, SLEW, low) - slope * low, slope)
    pin = float(cell.one("pin", "A").attributes["capacitance"])
    width = gate_width(inverter_netlist, "rhd_inv_1", "A")
    if width <= 0:
        raise HandCheckError("rhd_inv_1 has no gate on A in its netlist")
    return drive, (pin - wire_capacitance(inverter_netlist, "rhd_inv_1", "A")) / width


def estimate_clock_to_q(netlist, cell, liberty, inverter_netlist):
    """Q rising after D = 1: CLKB falls, S charges from MB through the slave gate, SB falls, Q rises.

    CLKB is on the path, because the slave's input gate conducts fully, and its feedback gate lets go,
    only once CLKB has fallen. Each stage is an rhd_inv_1-sized stage: intrinsic delay plus drive
    resistance times the node's load, taken as its extracted wiring plus the gates on it, at rhd_inv_1's
    gate capacitance an um. Junction capacitance and the fight with the feedback are left out.
    """
    drive, per_um = inverter_drive(liberty, inverter_netlist)
    (rise_t0, rise_r), (fall_t0, fall_r) = drive["rise"], drive["fall"]
    gate_pass = rise_r * fall_r / (rise_r + fall_r)

    def load(net):
        return wire_capacitance(netlist, cell, net) + per_um * gate_width(netlist, cell, net)

    return ((fall_t0 + fall_r * load("CLKB")) + (rise_t0 + (rise_r + gate_pass) * load("S"))
            + (fall_t0 + fall_r * load("SB")) + (rise_t0 + rise_r * (load("Q") + DELAY_LOAD)))


def compare(cell, corner_name, netlist, liberty_path, folder):
    corner = load_corners()[corner_name]
    liberty = read(liberty_path)
    group = liberty.one("cell", cell)
    setup_groups = [timing for timing in group.one("pin", "D").find("timing")
                    if timing.attributes.get("timing_type") == "setup_rising"]
    if len(setup_groups) != 1:
        raise HandCheckError(f"{cell} has {len(setup_groups)} setup_rising groups on D")
    table_setup = interpolate(*table(setup_groups[0].one("rise_constraint")), DATA_SLEW, CLOCK_SLEW)
    swept = sweep_setup(cell, corner, netlist, folder) * 1e9
    edge_groups = [timing for timing in group.one("pin", "Q").find("timing")
                   if timing.attributes.get("timing_type") == "rising_edge"]
    table_delay = interpolate(*table(edge_groups[0].one("cell_rise")), SLEW, DELAY_LOAD)
    estimate = estimate_clock_to_q(netlist, cell, liberty, Path(netlist).parent / "rhd_inv_1.spice")
    return {"setup": (swept, table_setup), "clock_to_q": (estimate, table_delay)}


def main(argv=None):
    return command_line(argv, "handcheck_ff", "second methods for a flip-flop's setup and clock-to-Q", "rhd_dfftg_1",
                        compare, lambda value: f"{value * 1000:.1f} ps")


if __name__ == "__main__":
    sys.exit(main())
