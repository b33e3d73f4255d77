import argparse
import itertools
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.qcrit import (DELIVERED_TOLERANCE, DURATION, HIGH_FC, LOW_FC, SENTINEL, SHAPES, STEPS,  # noqa: E402
                           QcritError, load_nodes, netlist_nets, read_table, run_ngspice)
from benches.environment import BenchEnvironmentError, signoff_environment  # noqa: E402
from benches.ratio import expected as expected_sample  # noqa: E402
from char.table import TableError  # noqa: E402
from char.table import bisect as bisect_bracket  # noqa: E402

# DIVIDERS
@dataclass(frozen=True)
class Divider:
    modes: dict                   # mode: (MC level or None, ratio, input periods of a high Q)
    start: dict                   # net: level of the power-up state, as the ratio bench sets it with CLK high


DIVIDERS = {
    "rhd_div2_1": Divider({"div2": (None, 2, 1)}, {"a": 1, "b": 0, "qb": 1}),
    "rhd_presc23_1": Divider({"div2": (0, 2, 1), "div3": (1, 3, 2)},
                             {"a1": 0, "b1": 1, "s1": 0, "a2": 0, "b2": 1, "s2": 0}),
}
PORTS = {"CLK": "clk", "MC": "mc", "Q": "q", "VDD": "vdd", "VSS": "0"}

# CLOCK, as the ratio bench drives it: 500 MHz through rhd_inv_1, CLK high at power-up
PERIOD = 2e-9
EDGE = 20e-12
LOCK_CYCLES = 12                  # four output periods of divide-by-3, six of divide-by-2
SAVED = 1.0e-9 + LOCK_CYCLES * PERIOD    # middle of a low CLK phase, where the saved state is read
FIRST_RISE = 0.5e-9               # first rising CLK edge after the saved state, in the strike runs
STRIKE_DELAY = 0.3e-9             # a strike starts this long after the CLK edge that begins its phase
# Output periods sampled after the struck one. A flipped node reaches Q by the second rising edge after the
# strike and the prescaler is back in its cycle by the third, so a lasting change of phase shows in the last
# whole period and a passing one in the samples before it.
JUDGED_PERIODS = 2
SAMPLE_STEP = 5e-12               # largest time step of the runs without a strike
# Of VDD, a held level lies this near its rail. A floating node shares charge with its stack node and is lifted
# off its rail, A1 of rhd_presc23_1 by 0.19 V at tt.
RAIL_MARGIN = 0.25
HALF = 0.5

POLARITIES = {"n": 1, "p": -1}    # sign of the strike current out of each node: n pulls both nodes down
AWAY = {"n": 1, "p": 0}           # level that each polarity pulls a node away from
PHASE = re.compile(r"(div2|div3)_c(\d+)_clk([01])$")
PAIR_KEYS = {"nets", "joint_fc", "single_fc", "polarity", "phase", "shape"}
# Halvings of the search's first pass of the pairs. With fewer than STEPS, a second pass runs all STEPS on the
# cases that may list. Every case at full resolution took 83 minutes on one core for divide-by-3 of the
# prescaler, while 4 halvings resolve only 25 fC in total against single charges of 2.5 to 8.2 fC.
FIRST_PASS_STEPS = STEPS
# The 2 ps step of the flip-flop bench makes a run of 12 to 18 ns four times as long. At 5 ps the short strike
# still delivers its charge within 0.4%.
MAX_STEPS = {"short": 5e-12, "long": 10e-12}


@dataclass(frozen=True)
class Case:
    """NETS struck at once in cycle CYCLE of MODE with CLK at LEVEL, each with current SIGNS, 1 pulling down."""
    nets: tuple
    signs: tuple
    mode: str
    cycle: int
    level: int
    polarity: str = ""

    @property
    def phase(self):
        return f"{self.mode}_c{self.cycle}_clk{self.level}"

    @property
    def name(self):
        nets = "_".join(net.lower() for net in self.nets)
        return f"{nets}_{self.polarity + '_' if self.polarity else ''}{self.phase}"


# TIMES
def strike_start(cycle, level):
    """Start of a strike in CYCLE, in the phase with CLK at LEVEL, counted from the saved state."""
    return FIRST_RISE + cycle * PERIOD + (0 if level else PERIOD / 2) + STRIKE_DELAY


def samples_of(ratio):
    """Middles of the cycles of the struck output period and of JUDGED_PERIODS more."""
    return [FIRST_RISE + (cycle + 0.5) * PERIOD for cycle in range((1 + JUDGED_PERIODS) * ratio)]


def run_stop(ratio):
    return samples_of(ratio)[-1] + 0.1e-9


# CELL
def divider_of(cell):
    if cell not in DIVIDERS:
        raise QcritError(f"{cell} is no divider of this bench ({', '.join(DIVIDERS)})")
    return DIVIDERS[cell]


def cell_nets(cell, netlist):
    """Ports, inner nets and the held nets of CELL in the testbench, in ngspice names."""
    ports, nets = netlist_nets(netlist, cell)
    unknown = [port for port in ports if port not in PORTS]
    if unknown:
        raise QcritError(f"{cell} has port {', '.join(unknown)}, which the bench does not drive")
    inner = sorted(net for net in nets if net not in {port.lower() for port in ports})
    held = ["clk", "q", "load1", "load2"] + [f"xdut.{net}" for net in inner]
    return ports, inner, held


def circuit_lines(cell, ports, netlists, header, vdd, held, sources, start=None):
    """The divider clocked through rhd_inv_1 with Q on two rhd_inv_1 inputs, an idle strike source on each net
    of SOURCES and every held net set from a parameter, or from START."""
    lines = [f"* dynamic node strikes of {cell}", f".include {header}"]
    lines += [f".include {netlist}" for netlist in netlists]
    lines += [
        f"vsupply vdd 0 {vdd:g}",
        "vmc mc 0 0",
        f"vclock clock 0 pulse(0 {vdd:g} {FIRST_RISE - EDGE / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        "xclock clock clk vdd 0 rhd_inv_1",
        f"xdut {' '.join(PORTS[port] for port in ports)} {cell}",
        "xload1 q load1 vdd 0 rhd_inv_1",
        "xload2 q load2 vdd 0 rhd_inv_1",
    ]
    for number, net in enumerate(sources):
        lines.append(f"is{number} xdut.{net.lower()} 0 exp(0 0 1e-9 5e-12 1e-9 5e-11)")
    currents = " ".join(f"@is{number}[current]" for number, _ in enumerate(sources))
    lines.append(f".save {' '.join(f'v({node})' for node in held)} {currents}".rstrip())
    if start is not None:
        lines.append(".ic " + " ".join(f"v(xdut.{net})={level * vdd:g}" for net, level in start.items()))
    else:
        lines.append(".param " + " ".join(f"qd_ic{index}=0" for index, _ in enumerate(held)))
        lines.append(".ic " + " ".join(f"v({node})={{qd_ic{index}}}" for index, node in enumerate(held)))
    return lines


def mode_lines(divider, mode, vdd):
    level = divider.modes[mode][0]
    return [f"alter vmc dc = {(level or 0) * vdd:g}"]


def sample_lines(times, record):
    """Q at each time of TIMES, printed after RECORD."""
    lines = [f"meas tran qd_s{index} find v(q) at={at:g}" for index, at in enumerate(times)]
    values = " ".join(f"$&qd_s{index}" for index, _ in enumerate(times))
    return lines + [f'echo "{record} {values}"']


# LOCK DECK
def lock_deck(cell, ports, netlists, header, vdd, held, inner, divider):
    """From the power-up state, each mode runs LOCK_CYCLES, prints every held net at SAVED, then Q in the middle of
    each judged cycle and every inner net at each strike time."""
    lines = circuit_lines(cell, ports, netlists, header, vdd, held, (), divider.start)
    lines += [".control", "set num_threads=1"]
    for mode, (_, ratio, _) in divider.modes.items():
        lines += [f"* MODE {mode.upper()}", *mode_lines(divider, mode, vdd)]
        lines += [f"tran {SAMPLE_STEP:g} {SAVED + run_stop(ratio):g} 0 {SAMPLE_STEP:g}"]
        lines += [f"meas tran qd_v{index} find v({node}) at={SAVED:g}" for index, node in enumerate(held)]
        values = " ".join(f"$&qd_v{index}" for index, _ in enumerate(held))
        lines.append(f'echo "qd_saved {mode} {values}"')
        lines += sample_lines([SAVED + at for at in samples_of(ratio)], f"qd_lock {mode}")
        for cycle in range(ratio):
            for level in (0, 1):
                at = SAVED + strike_start(cycle, level)
                lines += [f"meas tran qd_n{index} find v(xdut.{net}) at={at:g}" for index, net in enumerate(inner)]
                values = " ".join(f"$&qd_n{index}" for index, _ in enumerate(inner))
                lines.append(f'echo "qd_levels {mode} {cycle} {level} {values}"')
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# RECORDS
def parse_lines(text, name, keys, count=None):
    """{key: values} of the lines that begin with NAME, KEYS words of key and COUNT values."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != name:
            continue
        try:
            if len(words) < 1 + keys or count is not None and len(words) != 1 + keys + count:
                raise ValueError
            values = tuple(float(word) for word in words[1 + keys:])
        except ValueError:
            raise QcritError(f"unreadable ngspice record: {line.strip()}") from None
        if not all(math.isfinite(value) and value != SENTINEL for value in values):
            raise QcritError(f"ngspice record is not finite: {line.strip()}")
        key = tuple(words[1:1 + keys])
        if name != "qd_strike" and key in found:
            raise QcritError(f"ngspice printed a second {name} record: {line.strip()}")
        if name == "qd_strike":
            found.setdefault(key, []).append(values)
        else:
            found[key] = values
    return found


def bits(volts, vdd):
    return tuple(1 if value >= HALF * vdd else 0 for value in volts)


def level(volts, vdd):
    """1 or 0 for a net within RAIL_MARGIN of a rail, else None."""
    if volts >= (1 - RAIL_MARGIN) * vdd:
        return 1
    if volts <= RAIL_MARGIN * vdd:
        return 0
    return None


def check_ratio(cell, mode, samples, ratio, high):
    """The sampled sequence of the unstruck run is the divider's at one phase."""
    for phase in range(ratio):
        if all(sample == expected_sample(cycle, phase, ratio, high) for cycle, sample in enumerate(samples)):
            return phase
    raise QcritError(f"{cell} {mode}: the unstruck run gives Q {''.join(map(str, samples))}, not a division by "
                     f"{ratio}")


@dataclass
class Locked:
    saved: tuple                  # every held net at SAVED
    samples: tuple                # Q bits of the unstruck run
    levels: dict                  # (cycle, CLK level): {inner net: 0, 1 or None}


def locked_states(cell, divider, inner, held, text, vdd):
    saved = parse_lines(text, "qd_saved", 1, len(held))
    lock = parse_lines(text, "qd_lock", 1)
    levels = parse_lines(text, "qd_levels", 3, len(inner))
    states = {}
    for mode, (_, ratio, high) in divider.modes.items():
        if (mode,) not in saved or (mode,) not in lock:
            raise QcritError(f"{cell} {mode}: ngspice printed no saved state or no unstruck samples")
        if len(lock[(mode,)]) != len(samples_of(ratio)):
            raise QcritError(f"{cell} {mode}: {len(lock[(mode,)])} unstruck samples, not {len(samples_of(ratio))}")
        samples = bits(lock[(mode,)], vdd)
        check_ratio(cell, mode, samples, ratio, high)
        found = {}
        for cycle in range(ratio):
            for clk in (0, 1):
                values = levels.get((mode, str(cycle), str(clk)))
                if values is None:
                    raise QcritError(f"{cell} {mode}: ngspice printed no levels at cycle {cycle}, CLK {clk}")
                found[(cycle, clk)] = {net: level(value, vdd) for net, value in zip(inner, values)}
        states[mode] = Locked(saved[(mode,)], samples, found)
    return states


# CASES
def single_cases(cell, nodes, divider, states):
    """Each node in its holding phase at each cycle of each mode, pulled towards the rail it is not on."""
    found = []
    for node in nodes:
        for mode, (_, ratio, _) in divider.modes.items():
            for cycle in range(ratio):
                held = states[mode].levels[(cycle, node.holds_at_clk)][node.net.lower()]
                if held is None:
                    raise QcritError(f"{cell} {mode}: {node.net} floats off both rails at cycle {cycle}, "
                                     f"CLK {node.holds_at_clk}")
                found.append(Case((node.net,), (1 if held else -1,), mode, cycle, node.holds_at_clk))
    return found


def pair_cases(nodes, divider, states, pairs=None):
    """Both nodes of each pair in each polarity, at each cycle and CLK level where one of them floats at the level
    that the polarity pulls away from. PAIRS limits the search to those pairs of nets."""
    found = []
    for first, second in pairs or itertools.combinations(nodes, 2):
        for polarity, sign in POLARITIES.items():
            for mode, (_, ratio, _) in divider.modes.items():
                for cycle in range(ratio):
                    for clk in (1, 0):
                        if struck_away(first, second, polarity, states[mode].levels[(cycle, clk)], clk):
                            found.append(Case((first.net, second.net), (sign, sign), mode, cycle, clk, polarity))
    return found


def struck_away(first, second, polarity, levels, clk):
    """Nets of the pair that float with CLK at CLK and sit at the level POLARITY pulls away from."""
    return [node.net for node in (first, second)
            if node.holds_at_clk == clk and levels[node.net.lower()] == AWAY[polarity]]


# STRIKE DECK
def strike_lines(case, shape, sources, ratio, vdd, record):
    """One strike of charge qd_q on each net of CASE; sets qd_flip when the sampled Q differs from the unstruck
    run. Prints the charge, the count of differing samples, for each net its least and
    greatest voltage while the strike lasts and its delivered charge, then every sample."""
    rise, fall, _ = SHAPES[shape]
    step = MAX_STEPS[shape]
    start = strike_start(case.cycle, case.level)
    times = samples_of(ratio)
    lines = []
    for net, sign in zip(case.nets, case.signs):
        lines += [f"let qd_amp = {sign / (fall - rise):.9g} * qd_q",
                  f"alter @is{sources.index(net)}[exp] = [ 0 $&qd_amp {start:g} {rise:g} {start:g} {fall:g} ]"]
    lines += [f"tran {step:g} {run_stop(ratio):g} 0 {step:g}",
              f"let qd_window = (time ge {start:g}) * (time le {start + DURATION * fall:g})"]
    values = ["$&qd_q", "$&qd_wrong"]
    for index, net in enumerate(case.nets):
        source, probe = sources.index(net), f"v(xdut.{net.lower()})"
        lines += [f"let qd_low{index} = vecmin({probe} + 1e3 * (1 - qd_window))",
                  f"let qd_high{index} = vecmax({probe} - 1e3 * (1 - qd_window))",
                  f"let qd_charge = integ(@is{source}[current])",
                  f"let qd_given{index} = qd_charge[length(qd_charge) - 1]"]
        values += [f"$&qd_low{index}", f"$&qd_high{index}", f"$&qd_given{index}"]
    lines += [f"meas tran qd_s{index} find v(q) at={at:g}" for index, at in enumerate(times)]
    lines.append("let qd_wrong = 0")
    lines += [f"let qd_wrong = qd_wrong + ((qd_s{index} ge {HALF * vdd:g}) ne qd_r{index})"
              for index, _ in enumerate(times)]
    values += [f"$&qd_s{index}" for index, _ in enumerate(times)]
    lines += [f'echo "{record} {" ".join(values)}"', "destroy all", "let qd_flip = 0", "if qd_wrong > 0.5",
              "let qd_flip = 1", "end"]
    return lines


def bracket_lines(strike, steps):
    """Both ends of the bracket, then STEPS halvings if the lower end holds and the upper end upsets."""
    return [
        f"let qd_q = {LOW_FC * 1e-15:g}", *strike, "let qd_lowflip = qd_flip",
        f"let qd_q = {HIGH_FC * 1e-15:g}", *strike, "let qd_highflip = qd_flip",
        f"let qd_lo = {LOW_FC * 1e-15:g}", f"let qd_hi = {HIGH_FC * 1e-15:g}",
        "if qd_lowflip < 0.5", "if qd_highflip > 0.5", f"repeat {steps}",
        "let qd_q = (qd_lo + qd_hi) / 2", *strike,
        "if qd_flip > 0.5", "let qd_hi = qd_q", "else", "let qd_lo = qd_q", "end",
        "end", "end", "end",
    ]


def strike_deck(cell, ports, netlists, header, vdd, held, divider, states, runs, steps):
    """RUNS is a list of (case, shape). Each mode starts from its saved state, runs once unstruck to keep its
    samples, then bisects each of its runs."""
    sources = list(dict.fromkeys(net for case, _ in runs for net in case.nets))
    lines = circuit_lines(cell, ports, netlists, header, vdd, held, sources)
    longest = max(len(samples_of(ratio)) for _, ratio, _ in divider.modes.values())
    names = ["qd_q", "qd_flip", "qd_wrong", "qd_lo", "qd_hi", "qd_lowflip", "qd_highflip"]
    names += [f"qd_r{index}" for index in range(longest)]
    lines += [".control", "set num_threads=1"] + [f"let {name} = 0" for name in names]
    for mode, (_, ratio, _) in divider.modes.items():
        mode_runs = [(case, shape) for case, shape in runs if case.mode == mode]
        if not mode_runs:
            continue
        lines += [f"* MODE {mode.upper()} FROM ITS SAVED STATE"]
        lines += [f"alterparam qd_ic{index} = {value:.9g}" for index, value in enumerate(states[mode].saved)]
        lines += ["reset", *mode_lines(divider, mode, vdd),
                  f"alter @vclock[pulse] = [ {vdd:g} 0 {FIRST_RISE - EDGE / 2:g} {EDGE:g} {EDGE:g} "
                  f"{PERIOD / 2 - EDGE:g} {PERIOD:g} ]"]
        lines += [f"alter @is{number}[exp] = [ 0 0 1e-9 5e-12 1e-9 5e-11 ]" for number, _ in enumerate(sources)]
        lines += [f"tran {SAMPLE_STEP:g} {run_stop(ratio):g} 0 {SAMPLE_STEP:g}"]
        lines += sample_lines(samples_of(ratio), f"qd_clean {mode}")
        lines += [f"let qd_r{index} = qd_s{index} ge {HALF * vdd:g}" for index, _ in enumerate(samples_of(ratio))]
        lines.append("destroy all")
        for case, shape in mode_runs:
            strike = strike_lines(case, shape, sources, ratio, vdd, f"qd_strike {case.name} {shape}")
            lines += [f"* {case.name.upper()}, {shape.upper()}", *bracket_lines(strike, steps)]
            lines += [f"alter @is{sources.index(net)}[exp] = [ 0 0 1e-9 5e-12 1e-9 5e-11 ]" for net in case.nets]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# JUDGING
def upset(reference, samples):
    """A strike upsets the divider when its sampled Q differs anywhere from the unstruck run's."""
    if len(reference) != len(samples) or not reference:
        raise QcritError(f"{len(samples)} samples of a struck run against {len(reference)} of the unstruck run")
    return tuple(samples) != tuple(reference)


def check_delivered(name, charge, given, sign):
    """Each net received its share of the stated charge within DELIVERED_TOLERANCE, in the direction of SIGN."""
    if given * sign <= 0:
        raise QcritError(f"{name}: a strike of {charge * 1e15:.4g} fC drove its node the wrong way")
    if abs(abs(given) / charge - 1) > DELIVERED_TOLERANCE:
        raise QcritError(f"{name}: a strike of {charge * 1e15:.4g} fC delivered {abs(given) * 1e15:.4g} fC")


def crossed(low, high, sign, vdd):
    """The net passed mid-supply in the direction of SIGN while the strike lasted."""
    return low < HALF * vdd if sign > 0 else high > HALF * vdd


def split(record, count):
    """Charge, count of differing samples, (least, greatest, delivered) of each of COUNT nets, and the samples."""
    nets = [record[2 + 3 * index:5 + 3 * index] for index in range(count)]
    return record[0], record[1], nets, record[2 + 3 * count:]


def bisected(name, case, records, reference, vdd, acting, steps=STEPS):
    """Least total charge in fC that upsets the divider in CASE, or None when HIGH_FC on each net does not. The
    bisection is of the charge on each net, so that the top strike of a pair is that of a single strike on each
    of its nets. ACTING are the nets that the top strike must drive past mid-supply."""
    queue = list(records)
    count = len(case.nets)

    def upsets(charge_fc):
        if not queue:
            raise QcritError(f"{name}: ngspice stopped before a strike of {charge_fc:.6g} fC")
        charge, wrong, nets, samples = split(queue.pop(0), count)
        if not math.isclose(charge * 1e15, charge_fc, rel_tol=2e-5):
            raise QcritError(f"{name}: ngspice struck {charge * 1e15:.6g} fC where the bisection asks "
                             f"{charge_fc:.6g} fC")
        for net, sign, (_, _, given) in zip(case.nets, case.signs, nets):
            check_delivered(f"{name} on {net}", charge, given, sign)
        found = upset(reference, bits(samples, vdd))
        if found != (wrong > 0.5):
            raise QcritError(f"{name}: ngspice counted {wrong:g} differing samples at {charge_fc:.6g} fC, "
                             f"which the judge {'finds upset' if found else 'does not'}")
        return found

    if any(len(record) != 2 + 3 * count + len(reference) for record in records):
        raise QcritError(f"{name}: a strike record of the wrong length")
    try:
        charge = bisect_bracket(lambda value: not upsets(value), LOW_FC, HIGH_FC, steps, failing=True)
    except TableError as error:
        raise QcritError(f"{name}: no bracket from {LOW_FC:g} to {HIGH_FC:g} fC: {error}") from None
    if queue:
        raise QcritError(f"{name}: ngspice ran {len(queue)} strikes past the bisection")
    _, _, nets, _ = split(records[1], count)
    for net, sign, (low, high, _) in zip(case.nets, case.signs, nets):
        if net in acting and not crossed(low, high, sign, vdd):
            raise QcritError(f"{name}: a strike of {HIGH_FC:g} fC left {net} between {low:.3f} V and "
                             f"{high:.3f} V, short of mid-supply, so the strike did not act on its node")
    return None if charge is None else charge * count


def acting_nets(case, nodes, states):
    """Nets that the top strike of CASE must move past mid-supply: the struck net of a single strike, and the nets
    of a pair that float at the level its polarity pulls away from."""
    if not case.polarity:
        return set(case.nets)
    by_net = {node.net: node for node in nodes}
    levels = states[case.mode].levels[(case.cycle, case.level)]
    return set(struck_away(by_net[case.nets[0]], by_net[case.nets[1]], case.polarity, levels, case.level))


def judge_runs(cell, runs, nodes, states, text, vdd, steps=STEPS):
    """{(case, shape): least upsetting charge in fC or None}, after checking each mode's unstruck run."""
    clean = parse_lines(text, "qd_clean", 1)
    for mode in dict.fromkeys(case.mode for case, _ in runs):
        if (mode,) not in clean:
            raise QcritError(f"{cell} {mode}: ngspice printed no unstruck run from the saved state")
        if bits(clean[(mode,)], vdd) != states[mode].samples:
            raise QcritError(f"{cell} {mode}: the unstruck run from the saved state gives Q "
                             f"{''.join(map(str, bits(clean[(mode,)], vdd)))}, the locked run "
                             f"{''.join(map(str, states[mode].samples))}")
    records = parse_lines(text, "qd_strike", 2)
    charges = {}
    for case, shape in runs:
        found = records.get((case.name, shape))
        if not found:
            raise QcritError(f"{cell} {case.name} {shape}: ngspice printed no strike record")
        charges[(case, shape)] = bisected(f"{cell} {case.name} {shape}", case, found, states[case.mode].samples,
                                          vdd, acting_nets(case, nodes, states), steps)
    return charges


def least(charges):
    """The (key, charge) of the least charge that upsets; None when none does. A tie goes to the first listed."""
    found = [(key, charge) for key, charge in charges.items() if charge is not None]
    if not found:
        return None
    return min(found, key=lambda item: item[1])


# RUNNING
def setup(cell, netlists, header, vdd, workdir, nodes_path, spiceinit, modes=None):
    """Nodes, ports, inner and held nets and the locked states of CELL in MODES (every mode by default), from one
    ngspice run of the lock deck."""
    divider = divider_of(cell)
    if modes:
        unknown = [mode for mode in modes if mode not in divider.modes]
        if unknown:
            raise QcritError(f"{cell} has no mode {', '.join(unknown)}")
        divider = Divider({mode: divider.modes[mode] for mode in modes}, divider.start)
    netlists = [Path(path) for path in ([netlists] if isinstance(netlists, (str, Path)) else netlists)]
    nodes_path = Path(nodes_path or ROOT / "cells" / cell / "hardening.toml")
    nodes, _ = load_nodes(nodes_path)
    ports, inner, held = cell_nets(cell, netlists[0])
    missing = [node.net for node in nodes if node.net.lower() not in inner]
    if missing:
        raise QcritError(f"dynamic node {', '.join(missing)} is not an inner net of {cell} in {netlists[0]}")
    deck = lock_deck(cell, ports, netlists, header, vdd, held, inner, divider)
    text = run_ngspice(deck, workdir, f"qcrit_div_lock_{cell}", spiceinit)
    states = locked_states(cell, divider, inner, held, text, vdd)
    return divider, netlists, nodes, ports, held, states


def strike_runs(cell, setup_values, runs, header, vdd, workdir, name, steps=STEPS, spiceinit=False):
    divider, netlists, nodes, ports, held, states = setup_values
    deck = strike_deck(cell, ports, netlists, header, vdd, held, divider, states, runs, steps)
    text = run_ngspice(deck, workdir, name, spiceinit)
    return judge_runs(cell, runs, nodes, states, text, vdd, steps)


def single_figures(cell, netlists, header, vdd, workdir, nodes_path=None, steps=STEPS, spiceinit=False,
                   prepared=None):
    """{net: (least charge in fC or None, its case and shape)} and every case's charge, both pulse shapes."""
    prepared = prepared or setup(cell, netlists, header, vdd, workdir, nodes_path, spiceinit)
    divider, _, nodes, _, _, states = prepared
    runs = [(case, shape) for case in single_cases(cell, nodes, divider, states) for shape in SHAPES]
    charges = strike_runs(cell, prepared, runs, header, vdd, workdir, f"qcrit_div_single_{cell}", steps, spiceinit)
    by_net = {}
    for node in nodes:
        found = least({key: charge for key, charge in charges.items() if key[0].nets == (node.net,)})
        by_net[node.net] = (found[1], found[0]) if found else (None, None)
    return by_net, charges


def node_figures(cell, netlist, header, vdd, workdir, nodes_path=None, spiceinit=False):
    """CELL_qcrit_NET_fc of each dynamic node, least over its cases and both shapes, and CELL_qcrit_min_fc."""
    by_net, _ = single_figures(cell, netlist, header, vdd, workdir, nodes_path, spiceinit=spiceinit)
    figures, notes = {}, []
    for net, (charge, key) in by_net.items():
        name = f"{cell}_qcrit_{net.lower()}_fc"
        if charge is None:
            notes.append(f"{name}: no strike up to {HIGH_FC:g} fC upsets {cell}, though each moved {net} past "
                         "mid-supply")
            continue
        figures[name] = charge
        notes.append(f"{name} is least in {key[0].phase} with the {key[1]} pulse")
    if not figures:
        raise QcritError(f"no strike up to {HIGH_FC:g} fC upsets {cell}, so {cell}_qcrit_min_fc has nothing to be "
                         "judged on")
    return {**figures, f"{cell}_qcrit_min_fc": min(figures.values())}, notes


# PAIR TABLE
def load_pairs(path, cell):
    """Listed pairs of CELL's hardening.toml; the nets must be two of its [[node]] nets."""
    table = read_table(path, "hardening table")
    nodes, _ = load_nodes(path)
    names = {node.net for node in nodes}
    divider = divider_of(cell)
    entries = table.get("pair", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise QcritError(f"{path}: pair must be an array of tables, [[pair]]")
    pairs, seen = [], set()
    for entry in entries:
        extra, absent = sorted(set(entry) - PAIR_KEYS), sorted(PAIR_KEYS - set(entry))
        if extra or absent:
            raise QcritError(f"{path}: a [[pair]] has {'unknown key ' + ', '.join(extra) if extra else ''}"
                             f"{'; ' if extra and absent else ''}{'no ' + ', '.join(absent) if absent else ''}")
        nets = entry["nets"]
        if (not isinstance(nets, list) or len(nets) != 2 or nets[0] == nets[1]
                or not all(isinstance(net, str) and net in names for net in nets)):
            raise QcritError(f"{path}: pair nets {nets!r} are not two different [[node]] nets of {cell}")
        label = "_".join(nets)
        for key in ("joint_fc", "single_fc"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= HIGH_FC:
                raise QcritError(f"{path}: pair {label} needs {key} above 0 and at most {HIGH_FC:g} fC")
        if entry["joint_fc"] >= entry["single_fc"]:
            raise QcritError(f"{path}: pair {label} has joint_fc {entry['joint_fc']:g} not below single_fc "
                             f"{entry['single_fc']:g}, so it is no pair to list")
        if entry["polarity"] not in POLARITIES:
            raise QcritError(f"{path}: pair {label} needs polarity \"n\" or \"p\"")
        if entry["shape"] not in SHAPES:
            raise QcritError(f"{path}: pair {label} needs shape {' or '.join(SHAPES)}")
        match = PHASE.match(entry["phase"]) if isinstance(entry["phase"], str) else None
        if not match or match.group(1) not in divider.modes or int(match.group(2)) >= divider.modes[match.group(1)][1]:
            raise QcritError(f"{path}: pair {label} has phase {entry['phase']!r}, not MODE_cCYCLE_clkLEVEL of "
                             f"{cell}")
        key = frozenset(nets)
        if key in seen:
            raise QcritError(f"{path}: pair {label} is listed twice")
        seen.add(key)
        pairs.append(dict(entry, mode=match.group(1), cycle=int(match.group(2)), level=int(match.group(3))))
    return pairs


def pair_figures(cell, netlist, header, vdd, workdir, corner=None, nodes_path=None, spiceinit=False):
    """CELL_pair_NETA_NETB_fc, the total charge of one double-strike bisection per listed pair in its listed case.
    At tt a figure that is not below the committed single_fc raises."""
    corner = corner if corner is not None else os.environ.get("SIGNOFF_CORNER", "")
    nodes_path = Path(nodes_path or ROOT / "cells" / cell / "hardening.toml")
    pairs = load_pairs(nodes_path, cell)
    if not pairs:
        return {}, [f"{cell} lists no charge-sharing pair"]
    modes = list(dict.fromkeys(pair["mode"] for pair in pairs))
    prepared = setup(cell, netlist, header, vdd, workdir, nodes_path, spiceinit, modes)
    _, _, nodes, _, _, states = prepared
    by_net = {node.net: node for node in nodes}
    runs = []
    for pair in pairs:
        first, second = (by_net[net] for net in pair["nets"])
        case = Case(tuple(pair["nets"]), (POLARITIES[pair["polarity"]],) * 2, pair["mode"], pair["cycle"],
                    pair["level"], pair["polarity"])
        levels = states[case.mode].levels[(case.cycle, case.level)]
        if not struck_away(first, second, case.polarity, levels, case.level):
            raise QcritError(f"{cell} pair {case.name}: neither net floats at the level that polarity "
                             f"{case.polarity} pulls away from, so the listed case no longer applies")
        runs.append((case, pair["shape"]))
    charges = strike_runs(cell, prepared, runs, header, vdd, workdir, f"qcrit_div_pairs_{cell}", STEPS, spiceinit)
    figures, notes = {}, []
    for pair, run in zip(pairs, runs):
        name = f"{cell}_pair_{'_'.join(net.lower() for net in pair['nets'])}_fc"
        charge = charges[run]
        if charge is None:
            notes.append(f"{name}: the double strike does not upset {cell} up to {HIGH_FC:g} fC on each net in "
                         f"{pair['phase']}")
        else:
            figures[name] = charge
        if corner == "tt" and (charge is None or charge >= pair["single_fc"]):
            found = f"above {2 * HIGH_FC:g}" if charge is None else f"{charge:.2f}"
            raise QcritError(f"{name} is {found} fC at tt, not below the committed single_fc "
                             f"{pair['single_fc']:g} fC")
    return figures, notes


# SEARCH
def search(cell, netlists, header, vdd, workdir, first_steps=FIRST_PASS_STEPS, spiceinit=False, out=print,
           modes=None):
    """Every node's critical charge and every pair's joint charge, a first pass of FIRST_STEPS halvings then all
    STEPS on the pairs that may list; returns the pairs to list. Limited to MODES, the listing is judged against
    the singles of those modes alone."""
    began = time.monotonic()
    prepared = setup(cell, netlists, header, vdd, workdir, None, spiceinit, modes)
    divider, _, nodes, _, _, states = prepared
    singles, charges = single_figures(cell, netlists, header, vdd, workdir, steps=STEPS, spiceinit=spiceinit,
                                      prepared=prepared)
    for (case, shape), charge in charges.items():
        out(f"{cell} single {case.name} {shape}: {format_charge(charge)}")
    for net, (charge, key) in singles.items():
        out(f"{cell}_qcrit_{net.lower()}_fc = {format_charge(charge)}"
            + (f" ({key[0].phase}, {key[1]})" if key else ""))
    out(f"{cell} singles took {time.monotonic() - began:.0f} s")

    runs = [(case, shape) for case in pair_cases(nodes, divider, states) for shape in SHAPES]
    first_steps = min(first_steps, STEPS)
    out(f"{cell}: {len(runs)} pair bisections, first pass of {first_steps} halvings")
    rough = strike_runs(cell, prepared, runs, header, vdd, workdir, f"qcrit_div_pairs_first_{cell}", first_steps,
                        spiceinit)
    resolution = 2 * (HIGH_FC - LOW_FC) / 2 ** first_steps
    candidates = []
    for pair in itertools.combinations(nodes, 2):
        nets = (pair[0].net, pair[1].net)
        lower = lower_single(singles, nets)
        found = {key: charge for key, charge in rough.items() if key[0].nets == nets}
        for (case, shape), charge in found.items():
            out(f"{cell} pair {'first pass ' if first_steps < STEPS else ''}{case.name} {shape}: "
                f"{format_charge(charge)}")
        candidates += [key for key, charge in found.items()
                       if charge is not None and charge - resolution < lower]
    if first_steps == STEPS:
        fine = {key: rough[key] for key in candidates}
    else:
        out(f"{cell}: {len(candidates)} pair cases within {resolution:.2f} fC of listing, run with {STEPS} halvings")
        fine = strike_runs(cell, prepared, candidates, header, vdd, workdir, f"qcrit_div_pairs_{cell}", STEPS,
                           spiceinit) if candidates else {}
    final = {**rough, **fine}
    listed, ratios = pairs_to_list(nodes, singles, final)
    for pair in itertools.combinations(nodes, 2):
        nets = (pair[0].net, pair[1].net)
        best = least({key: charge for key, charge in final.items() if key[0].nets == nets})
        rough_only = best is not None and best[0] not in fine and first_steps < STEPS
        out(f"{cell} pair {nets[0]} {nets[1]}: joint {format_charge(best[1] if best else None)}"
            + (f" ({best[0][0].polarity}, {best[0][0].phase}, {best[0][1]}{', first pass' if rough_only else ''})"
               if best else "") + f", lower single {lower_single(singles, nets):.2f} fC")
    for nets, (case, shape), joint, lower in listed:
        out(f"list {cell} {nets[0]} {nets[1]}: joint_fc = {joint:.2f}, single_fc = {lower:.2f}, polarity = "
            f"{case.polarity}, phase = {case.phase}, shape = {shape}")
    if not listed and ratios:
        nets = min(ratios, key=ratios.get)
        out(f"{cell}: no pair to list; least joint over lower single {ratios[nets]:.2f} ({nets[0]} {nets[1]})")
    out(f"{cell} search took {time.monotonic() - began:.0f} s")
    return listed


def pairs_to_list(nodes, singles, charges):
    """Pairs whose least joint charge over CHARGES lies below the lower of their single charges, as (nets, (case,
    shape), joint, lower), and the joint over the lower single of every pair with an upset."""
    listed, ratios = [], {}
    for pair in itertools.combinations(nodes, 2):
        nets = (pair[0].net, pair[1].net)
        lower = lower_single(singles, nets)
        best = least({key: charge for key, charge in charges.items() if set(key[0].nets) == set(nets)})
        if best is None:
            continue
        ratios[nets] = best[1] / lower
        if best[1] < lower:
            listed.append((nets, best[0], best[1], lower))
    return listed, ratios


def lower_single(singles, nets):
    """Lower of the two nets' critical charges; a net not upset up to HIGH_FC counts as HIGH_FC, and a pair
    bisects up to twice that."""
    return min(HIGH_FC if singles[net][0] is None else singles[net][0] for net in nets)


def format_charge(charge):
    return f"not upset up to {HIGH_FC:g} fC a net" if charge is None else f"{charge:.2f} fC"


def main(argv=None):
    parser = argparse.ArgumentParser(description="critical charge of the dividers' dynamic nodes, alone and in "
                                                 "pairs, run under signoff as a command bench")
    parser.add_argument("--search", metavar="CELL", action="append", required=True,
                        help="search every node and pair of CELL")
    parser.add_argument("--first-steps", type=int, default=FIRST_PASS_STEPS)
    parser.add_argument("--mode", action="append", help="search this mode alone, to share the search between "
                                                        "processes")
    args = parser.parse_args(argv)
    try:
        environment = signoff_environment(what="the search")
        for cell in args.search:
            search(cell, environment["NETLIST"], environment["HEADER"], environment["VDD"], environment["DIR"],
                   args.first_steps, out=lambda line: print(line, flush=True), modes=args.mode)
    except (BenchEnvironmentError, QcritError) as error:
        print(f"qcrit_div: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
