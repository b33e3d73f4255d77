"""Second methods for a Liberty delay and pin capacitance: C dV / I from the extracted cell, and a constant-current ramp."""

import argparse
import sys
from pathlib import Path

from char.corners import CornerError, load_corners
from char.liberty_read import LibertyError, read, table
from char.spice import CharError, header, parse_records, run_deck, subckt_lines, subckt_ports
from char.table import TableError, interpolate

SLEW = 0.005                      # ns, the smallest grid slew, close to a step
LOAD = 0.02                       # pF, a grid load well above the cell's own
RAMP_CURRENT = 2e-6               # A into or out of the input pin


class HandCheckError(Exception):
    pass


def wire_capacitance(netlist, cell, net):
    """Sum of the extracted wiring capacitors on NET, in pF; SPICE names are taken without case."""
    total = 0.0
    for words, line in subckt_lines(netlist, cell):
        if words[0].lower().startswith("c") and net.lower() in (word.lower() for word in words[1:3]):
            try:
                total += float(words[3])
            except (IndexError, ValueError):
                raise HandCheckError(f"unreadable capacitor line: {line.strip()}") from None
    return total * 1e12


def gate_width(netlist, cell, net):
    """Total width in um of the transistor gates on NET, from the device lines of CELL."""
    total = 0.0
    for words, line in subckt_lines(netlist, cell):
        if words[0].lower().startswith(("x", "m")) and len(words) > 5 and words[2].lower() == net.lower():
            widths = [word.split("=", 1)[1] for word in words if word.lower().startswith("w=")]
            if len(widths) != 1 or not widths[0].lower().endswith("u"):
                raise HandCheckError(f"no width in um on device line: {line.strip()}")
            try:
                total += float(widths[0][:-1])
            except ValueError:
                raise HandCheckError(f"unreadable width on device line: {line.strip()}") from None
    return total


def estimate_delay(load_pf, vdd, current_full, current_half):
    """C dV / I for the output to move half the swing, in ns, with the mean of the currents at both ends."""
    if current_full <= 0 or current_half <= 0:
        raise HandCheckError("a drive current that is not positive gives no delay")
    return load_pf * 1e-12 * (vdd / 2) / ((current_full + current_half) / 2) * 1e9


def measure(cell, corner, netlist, folder):
    """Drive currents of the pull-down and pull-up, and the ramp times of the input at a constant current."""
    ports = subckt_ports(netlist, cell)
    nodes = {"VDD": "vdd", "VSS": "0", "A": "a", "Y": "y"}
    if set(ports) != set(nodes):
        raise HandCheckError(f"{cell} is no single-input inverter: ports {ports}")
    vdd = corner.vdd
    lines = [f"* hand check of {cell} at {corner.name}"] + header(corner, netlist) + [
        f".param vdd={vdd} vin=0 vout=0 iramp=0",
        "vsupply vdd 0 {vdd}",
        "vin a 0 {vin}",
        "vout y 0 {vout}",
        "xdut " + " ".join(nodes[port] for port in ports) + f" {cell}",
        ".control", "set num_threads=1",
    ]
    points = [("nfull", vdd, vdd), ("nhalf", vdd, vdd / 2), ("pfull", 0, 0), ("phalf", 0, vdd / 2)]
    for number, (name, vin, vout) in enumerate(points):
        lines += [f"alterparam vin={vin}", f"alterparam vout={vout}", "reset", "op",
                  "let drive = abs(i(vout))", f'echo "CHAR point={number} i=$&drive"']
    lines += [".endc", ".end", ""]
    records = parse_records(run_deck("\n".join(lines), folder, f"{cell}_drive"), len(points))
    currents = {points[int(record["point"])][0]: record["i"] for record in records}

    ramp = [f"* constant-current ramp of {cell} at {corner.name}"] + header(corner, netlist) + [
        f".param vdd={vdd}",
        "vsupply vdd 0 {vdd}",
        f"iup 0 a pwl(0 0 10p {RAMP_CURRENT})",
        f"cload y 0 {LOAD}p",
        "xdut " + " ".join(nodes[port] for port in ports) + f" {cell}",
        ".ic v(a)=0",
        ".control", "set num_threads=1",
        "tran 1p 20n",
        f"meas tran tup trig v(a) val={0.2 * vdd} rise=1 targ v(a) val={0.8 * vdd} rise=1",
        'echo "CHAR tup=$&tup"',
        ".endc", ".end", "",
    ]
    rise = parse_records(run_deck("\n".join(ramp), folder, f"{cell}_ramp_rise"), 1)[0]
    down = [line.replace(f"iup 0 a pwl(0 0 10p {RAMP_CURRENT})", f"idown a 0 pwl(0 0 10p {RAMP_CURRENT})")
            .replace(".ic v(a)=0", f".ic v(a)={vdd}")
            .replace(f"trig v(a) val={0.2 * vdd} rise=1 targ v(a) val={0.8 * vdd} rise=1",
                     f"trig v(a) val={0.8 * vdd} fall=1 targ v(a) val={0.2 * vdd} fall=1")
            .replace("tup", "tdown") for line in ramp]
    fall = parse_records(run_deck("\n".join(down), folder, f"{cell}_ramp_fall"), 1)[0]
    return currents, rise["tup"], fall["tdown"]


def compare(cell, corner_name, netlist, liberty, folder):
    corner = load_corners()[corner_name]
    library = read(liberty)
    group = library.one("cell", cell)
    timing = group.one("pin", "Y").one("timing")
    currents, time_up, time_down = measure(cell, corner, netlist, folder)
    load = LOAD + wire_capacitance(netlist, cell, "Y")
    fall = estimate_delay(load, corner.vdd, currents["nfull"], currents["nhalf"])
    rise = estimate_delay(load, corner.vdd, currents["pfull"], currents["phalf"])
    table_fall = interpolate(*table(timing.one("cell_fall")), SLEW, LOAD)
    table_rise = interpolate(*table(timing.one("cell_rise")), SLEW, LOAD)
    pin = group.one("pin", "A")
    ramp_rise = RAMP_CURRENT * time_up / (0.6 * corner.vdd) * 1e12
    ramp_fall = RAMP_CURRENT * time_down / (0.6 * corner.vdd) * 1e12
    return {
        "fall": (fall, table_fall), "rise": (rise, table_rise),
        "rise_over_fall": (rise / fall, table_rise / table_fall),
        "cap_rise": (ramp_rise, float(pin.attributes["rise_capacitance"])),
        "cap_fall": (ramp_fall, float(pin.attributes["fall_capacitance"])),
    }


def command_line(argv, program, description, cell, compare, show):
    """Runs COMPARE for the cell and corner named in ARGV and prints each figure beside its Liberty value."""
    parser = argparse.ArgumentParser(prog=program, description=description)
    parser.add_argument("--cell", default=cell)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", default=f"build/char/{program}")
    args = parser.parse_args(argv)
    try:
        corners = load_corners()
        if args.corner not in corners:
            raise HandCheckError(f"no corner {args.corner} in the locked specification")
        figures = compare(args.cell, args.corner, Path("build/extracted") / f"{args.cell}.spice",
                          Path("build/lib") / args.corner / f"{corners[args.corner].liberty}.lib", Path(args.work))
    except (HandCheckError, CharError, CornerError, LibertyError, TableError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, (second, liberty) in figures.items():
        print(f"{name}: second method {show(second)}, Liberty {show(liberty)}, ratio {liberty / second:.3f}")
    return 0


def main(argv=None):
    return command_line(argv, "handcheck", "second methods for a delay and a pin capacitance", "rhd_inv_1",
                        compare, lambda value: f"{value:.5g}")


if __name__ == "__main__":
    sys.exit(main())
