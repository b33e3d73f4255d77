"""Hand check of the energy bench: the all-ones energy of rhd_dfftg_1 against C V^2 of its clock nets."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char.spice import subckt_lines  # noqa: E402
from char.handcheck import HandCheckError, wire_capacitance  # noqa: E402
from char.liberty_read import LibertyError, read  # noqa: E402

# PATTERNS OF THE DECK
PERIOD = 10e-9                    # s
SEED = 1
PATTERNS = ("zeros", "ones", "p0101", "prbs")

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
def gate_pair_capacitance(netlist, liberty):
    """Gate capacitance of one clock gate pair, in pF: rhd_inv_1's pin A less its input wiring, scaled by width."""
    pin = float(liberty.one("cell", INVERTER).one("pin", "A").attributes["capacitance"])
    gate = pin - wire_capacitance(netlist, INVERTER, "A")
    if gate <= 0:
        raise EnergyCheckError(f"{INVERTER} pin A of {pin} pF is no more than its wiring")
    return gate * sum(CLOCK_PAIR) / sum(INVERTER_GATE)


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


def within_bound(measured, estimate, bound=BOUND):
    if estimate <= 0:
        raise EnergyCheckError(f"an estimate of {estimate} fJ is no energy")
    ratio = measured / estimate
    return bound[0] <= ratio <= bound[1], ratio


def figures_from_log(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="all-ones energy of rhd_dfftg_1 against C V^2 of its clock nets")
    parser.add_argument("log", help="run.log of the energy bench at tt")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--liberty", default="build/lib/tt/rhd_tt_1p20V_25C.lib")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    folder = Path(args.netlists)
    try:
        estimates = clock_estimates(folder / f"{CELL}.spice", folder / f"{INVERTER}.spice",
                                    read(args.liberty), args.vdd)
        figures = figures_from_log(args.log)
        results = []
        for part, (estimate, terms) in estimates.items():
            name = f"{CELL}_e_ones_{part}_fj"
            if name not in figures:
                raise EnergyCheckError(f"{args.log} prints no {name}")
            results.append((name, estimate, terms, *within_bound(figures[name], estimate)))
    except (EnergyCheckError, HandCheckError, LibertyError, OSError) as error:
        print(f"energy_check: {error}", file=sys.stderr)
        return 1
    for name, estimate, terms, passed, ratio in results:
        listed = ", ".join(f"{term} {value * 1e3:.2f} fF" for term, value in terms.items())
        print(f"{name}: estimate {estimate:.2f} fJ ({listed}), bench {figures[name]:.2f} fJ, "
              f"ratio {ratio:.3f}, bound {BOUND[0]} to {BOUND[1]}: {'pass' if passed else 'FAIL'}")
    return 0 if all(result[3] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
