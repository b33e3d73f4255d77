"""Hand check of the energy bench: rhd_dfftg_1 against C V^2 of its clock and data nets, and the clock part's spread."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char.spice import CharError, subckt_lines  # noqa: E402
from char.handcheck import HandCheckError, gate_width, wire_capacitance  # noqa: E402
from char.liberty_read import LibertyError, read, table  # noqa: E402
from char.table import TableError, interpolate  # noqa: E402

# PATTERNS OF THE DECK
PERIOD = 10e-9                    # s
SEED = 1
PATTERNS = ("zeros", "ones", "p0101", "prbs")
DATA_PATTERNS = ("p0101", "prbs")
EDGE_SLEW = 0.012                 # ns, 20 % to 80 % of the 20 ps edge of the data driver's input
DATA_LOADS = 2                    # rhd_inv_1 inputs on D, whose charge the bench leaves out

# CLOCK NETS OF RHD_DFFTG_1
CELL = "rhd_dfftg_1"
INVERTER = "rhd_inv_1"
INVERTER_GATE = (0.74, 1.24)      # um, NMOS and PMOS of rhd_inv_1
CLOCK_PAIR = (0.88, 1.24)         # um, each gate pair of the flip-flop's clock nets
BOUND = (0.8, 1.4)                # bench over estimate


class EnergyCheckError(Exception):
    pass


def prbs7(seed=SEED):
    """127 bits of the LFSR x^7 + x^6 + 1: each bit is register bit 7 xor bit 6, shifted in at bit 1."""
    if not 0 < seed < 128:
        raise EnergyCheckError(f"seed {seed} is no non-zero 7-bit state")
    state, bits = seed, []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pattern_cycles():
    """Every cycle of the deck in order, as (pattern, bit, measured).

    Each pattern opens with one settling cycle that holds its last bit, so the measured cycles run as
    one period of a repeating pattern.
    """
    sequence = prbs7()
    measured = {"zeros": [0] * 8, "ones": [1] * 8, "p0101": [1, 0] * 8, "prbs": sequence}
    cycles = []
    for name in PATTERNS:
        bits = measured[name]
        cycles.append((name, bits[-1], False))
        cycles += [(name, bit, True) for bit in bits]
    return cycles


def rises(pattern):
    """Rising edges of D in the measured cycles of PATTERN, counting the step from its settling cycle."""
    cycles = [(bit, measured) for name, bit, measured in pattern_cycles() if name == pattern]
    if not cycles:
        raise EnergyCheckError(f"the deck has no pattern {pattern}")
    count = sum(1 for (before, _), (bit, measured) in zip(cycles, cycles[1:]) if measured and bit > before)
    return count, sum(1 for _, measured in cycles if measured)


def deck_bits(text):
    """The bit of each cycle of the deck's vpattern source, read at the end of the cycle."""
    match = re.search(r"^vpattern\s+\S+\s+\S+\s+pwl\s*\((.*?)\)", text, re.M | re.S | re.I)
    if not match:
        raise EnergyCheckError("the deck has no vpattern pwl source")
    try:
        values = [float(word) for word in match.group(1).replace("\n+", " ").replace("n", "e-9").split()]
    except ValueError:
        raise EnergyCheckError("the vpattern pwl holds a word that is no number") from None
    points = list(zip(values[::2], values[1::2]))
    if len(values) % 2 or any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
        raise EnergyCheckError("the vpattern pwl is no list of rising times and values")
    end = points[-1][0]
    bits = []
    for cycle in range(round(end / PERIOD)):
        sample = (cycle + 1) * PERIOD
        value = [level for time, level in points if time <= sample + 1e-15][-1]
        bits.append(round(value))
    return bits


# HAND ESTIMATE
def pin_capacitance(liberty, cell, pin):
    text = liberty.one("cell", cell).one("pin", pin).attributes.get("capacitance")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise EnergyCheckError(f"{cell} pin {pin} has no capacitance that is a number: {text}") from None


def gate_capacitance(netlist, liberty):
    """Gate capacitance per um of width, in pF: rhd_inv_1's pin A less its input wiring."""
    pin = pin_capacitance(liberty, INVERTER, "A")
    gate = pin - wire_capacitance(netlist, INVERTER, "A")
    if gate <= 0:
        raise EnergyCheckError(f"{INVERTER} pin A of {pin} pF is no more than its wiring")
    return gate / sum(INVERTER_GATE)


def gate_pair_capacitance(netlist, liberty):
    """Gate capacitance of one clock gate pair, in pF."""
    return gate_capacitance(netlist, liberty) * sum(CLOCK_PAIR)


def coupling(netlist, cell, first, second):
    """Extracted wiring capacitance between two nets, in pF; names are taken without case."""
    total = 0.0
    wanted = {first.lower(), second.lower()}
    for words, line in subckt_lines(netlist, cell):
        if words[0].lower().startswith("c"):
            try:
                nets, value = {words[1].lower(), words[2].lower()}, float(words[3])
            except (IndexError, ValueError):
                raise HandCheckError(f"unreadable capacitor line: {line.strip()}") from None
            if nets == wanted:
                total += value
    return total * 1e12


def clock_estimates(cell_netlist, inverter_netlist, liberty, vdd):
    """Energy per cycle in fJ with D and Q held, for CLKB from the flip-flop's supply and CLK from the clock driver.

    Each net swings once a cycle, and every capacitor on it counts once. CLKB follows CLK, so the
    coupling between them is charged once more by the clock driver and not by the clock inverter,
    whose NMOS takes that share from VSS. CLKB gates two pairs (the master's feedback gate and the
    slave's input gate), CLK three (the clock inverter and the other two transmission gates). Drain
    junctions and short-circuit current are left out.
    """
    pair = gate_pair_capacitance(inverter_netlist, liberty)
    clkb = {"wire": wire_capacitance(cell_netlist, CELL, "clkb"), "gates": 2 * pair}
    clk = {"wire": wire_capacitance(cell_netlist, CELL, "CLK"),
           "coupling": coupling(cell_netlist, CELL, "CLK", "clkb"),
           "gates": 3 * pair,
           "driver": wire_capacitance(inverter_netlist, INVERTER, "Y")}
    return {part: (sum(terms.values()) * vdd ** 2 * 1e3, terms)
            for part, terms in (("internal", clkb), ("clock", clk))}


def data_estimate(cell_netlist, inverter_netlist, liberty, vdd):
    """Energy in fJ that the data driver draws for one rise and one fall of D, load inverters left out.

    The driver's supply pays C V^2 of the D net on the rise and nothing on the fall. DB falls as D
    rises, so the coupling between them counts twice. The driver's own part (its output wiring, drain
    junctions and short-circuit current) is taken from rhd_inv_1's rise and fall internal energy at the
    deck's edge and the whole load on D.
    """
    terms = {"wire": wire_capacitance(cell_netlist, CELL, "D"),
             "coupling": coupling(cell_netlist, CELL, "D", "db"),
             "gates": gate_width(cell_netlist, CELL, "D") * gate_capacitance(inverter_netlist, liberty)}
    if terms["gates"] <= 0:
        raise EnergyCheckError(f"{CELL} has no gate on D")
    load = sum(terms.values()) + DATA_LOADS * pin_capacitance(liberty, INVERTER, "A")
    power = liberty.one("cell", INVERTER).one("pin", "Y").one("internal_power")
    driver = sum(interpolate(*table(power.one(kind)), EDGE_SLEW, load) for kind in ("rise_power", "fall_power"))
    return sum(terms.values()) * vdd ** 2 * 1e3 + driver * 1e3, terms, driver * 1e3


def data_estimates(cell_netlist, inverter_netlist, liberty, vdd):
    """Data energy per cycle in fJ of each pattern that moves D, with the terms of one rise."""
    energy, terms, driver = data_estimate(cell_netlist, inverter_netlist, liberty, vdd)
    estimates = {}
    for pattern in DATA_PATTERNS:
        count, cycles = rises(pattern)
        estimates[pattern] = (energy * count / cycles, terms, driver, count, cycles)
    return estimates


def within_bound(measured, estimate, bound=BOUND):
    if estimate <= 0:
        raise EnergyCheckError(f"an estimate of {estimate} fJ is no energy")
    ratio = measured / estimate
    return bound[0] <= ratio <= bound[1], ratio


# LOG OF THE BENCH
def figures_from_log(path):
    """Every 'name = number' line of the log; a value that is no finite number or a name printed twice fails."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=(.*)$", line)
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise EnergyCheckError(f"{path}: {name} = {text!r} is no number")
        if name in figures:
            raise EnergyCheckError(f"{path}: {name} is printed twice")
        figures[name] = value
    return figures


def clock_spreads(figures):
    """For each cell in the log, the spread of its clock part over the patterns in percent of the least."""
    cells = sorted({match.group(1) for name in figures
                    if (match := re.fullmatch(rf"(\w+)_e_(?:{'|'.join(PATTERNS)})_clock_fj", name))})
    if not cells:
        raise EnergyCheckError("the log prints no clock part")
    spreads = {}
    for cell in cells:
        names = [f"{cell}_e_{pattern}_clock_fj" for pattern in PATTERNS]
        missing = [name for name in names if name not in figures]
        if missing:
            raise EnergyCheckError(f"the log prints no {', '.join(missing)}")
        clocks = [figures[name] for name in names]
        least, greatest = min(clocks), max(clocks)
        if least <= 0:
            raise EnergyCheckError(f"{cell} has a clock part of {least} fJ, so its clock did not act")
        spreads[cell] = (greatest - least) / least * 100
    return spreads


def print_spreads(log):
    try:
        spreads = clock_spreads(figures_from_log(log))
    except (EnergyCheckError, OSError) as error:
        print(f"energy_check: {error}", file=sys.stderr)
        return 1
    for cell, spread in spreads.items():
        print(f"{cell}_e_clock_spread_pct = {spread:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="energy of rhd_dfftg_1 against C V^2 of its clock and data nets")
    parser.add_argument("log", help="run.log of the energy bench at tt")
    parser.add_argument("--spread", action="store_true",
                        help="print only the spread of each cell's clock part over the patterns, as the bench's post")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--liberty", default="build/lib/tt/rhd_tt_1p20V_25C.lib")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    if args.spread:
        return print_spreads(args.log)
    folder = Path(args.netlists)
    cell, inverter = folder / f"{CELL}.spice", folder / f"{INVERTER}.spice"
    try:
        liberty = read(args.liberty)
        figures = figures_from_log(args.log)
        compared = [(f"{CELL}_e_ones_{part}_fj", estimate, terms, "")
                    for part, (estimate, terms) in clock_estimates(cell, inverter, liberty, args.vdd).items()]
        for pattern, (estimate, terms, driver, count, cycles) in data_estimates(cell, inverter, liberty,
                                                                               args.vdd).items():
            compared.append((f"{CELL}_e_{pattern}_data_fj", estimate, terms,
                             f", driver {driver:.2f} fJ, {count} rises in {cycles} cycles"))
        results = []
        for name, estimate, terms, more in compared:
            if name not in figures:
                raise EnergyCheckError(f"{args.log} prints no {name}")
            results.append((name, estimate, terms, more, *within_bound(figures[name], estimate)))
    except (EnergyCheckError, HandCheckError, CharError, LibertyError, TableError, OSError) as error:
        print(f"energy_check: {error}", file=sys.stderr)
        return 1
    for name, estimate, terms, more, passed, ratio in results:
        listed = ", ".join(f"{term} {value * 1e3:.2f} fF" for term, value in terms.items())
        print(f"{name}: estimate {estimate:.2f} fJ ({listed}{more}), bench {figures[name]:.2f} fJ, "
              f"ratio {ratio:.3f}, bound {BOUND[0]} to {BOUND[1]}: {'pass' if passed else 'FAIL'}")
    return 0 if all(result[4] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
