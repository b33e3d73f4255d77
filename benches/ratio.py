import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

LOCK_PERIODS = 4                  # expected output periods skipped before sampling
SAMPLED = 64                      # input periods sampled after the lock window
MAX_STEP = 5e-12                  # s, the deck's largest time step
STEP_SLACK = 1e-15                # s, rounding of the written times
PERIOD_SPREAD = 0.01              # each CLK period lies within this fraction of the median
HALF = 0.5                        # of VDD, the threshold of samples and crossings
HELD = 0.1                        # of VDD, a level this near a rail is held
MOVE = 0.2                        # of VDD, a larger move away from a held level is a breach
START_HEADER = "start node set volts"
CLOCK = re.compile(r"v\(clk_(\w+)\)$")
OUTPUT = re.compile(r"v\(q_(\w+)\)$")


class RatioError(Exception):
    pass


@dataclass
class Start:
    """Figures of one start state."""
    name: str
    ratio_error: int
    lock_periods: float
    glitch_periods: int
    excursions: int
    largest_move: float               # V
    rises: int
    rises_expected: int

    @property
    def glitches(self):
        return self.glitch_periods + self.excursions


# READING
def read_columns(text, max_step=MAX_STEP):
    """Vector names and columns of a file of wrdata with one time column, the time steps checked."""
    lines = [line for line in text.split("\n") if line.strip()]
    if not lines:
        raise RatioError("the file is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise RatioError(f"line 1 is no header of vector names: {lines[0][:80]!r}")
    if len(set(names)) != len(names):
        raise RatioError("header: a vector appears twice")

    columns = [[] for _ in names]
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise RatioError(f"line {line_number}: {len(words)} fields, not {len(names)}")
        for column, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise RatioError(f"line {line_number}: {word!r} is not a number")
            column.append(value)
    times = columns[0]
    if len(times) < 2:
        raise RatioError("the file holds fewer than two time points")
    for line_number, (before, after) in enumerate(zip(times, times[1:]), start=3):
        if not 0 < after - before <= max_step + STEP_SLACK:
            raise RatioError(f"line {line_number}: a time step of {after - before:g} s, "
                             f"not within 0 and {max_step:g} s")
    return names, columns


def read_waveforms(text):
    """{start state: (times, CLK, Q)} from a file of wrdata with one time column and vector names."""
    names, columns = read_columns(text)
    if len(names) < 3 or len(names) % 2 == 0:
        raise RatioError(f"the header holds {len(names) - 1} vectors, not pairs of CLK and Q")
    starts = []
    for clock, output in zip(names[1::2], names[2::2]):
        clock_match, output_match = CLOCK.match(clock), OUTPUT.match(output)
        if not clock_match or not output_match or clock_match.group(1) != output_match.group(1):
            raise RatioError(f"header: {clock} {output} is not a pair v(clk_NAME) v(q_NAME)")
        starts.append(clock_match.group(1))
    if len(set(starts)) != len(starts):
        raise RatioError("header: a start state appears twice")
    times = columns[0]
    return {start: (times, columns[1 + 2 * index], columns[2 + 2 * index]) for index, start in enumerate(starts)}


def check_starts(text, names, vdd, past_rail=False):
    """Checks that the start states of NAMES are every combination of levels of their nodes, and that each
    began at the levels that the deck set, as it wrote them at 0 s. With PAST_RAIL, a level may lie beyond its
    rail by any amount, as a floating node does once CLK has coupled into it."""
    lines = [line.split() for line in text.split("\n") if line.strip()]
    if not lines or lines[0] != START_HEADER.split():
        raise RatioError(f"the start levels do not begin with the header {START_HEADER!r}")
    found = {}
    for line_number, words in enumerate(lines[1:], start=2):
        if len(words) != 4 or words[2] not in ("low", "high"):
            raise RatioError(f"start levels, line {line_number}: {' '.join(words)!r} is not START NODE low|high VOLTS")
        try:
            volts = float(words[3])
        except ValueError:
            volts = math.nan
        if not math.isfinite(volts):
            raise RatioError(f"start levels, line {line_number}: {words[3]!r} is not a number")
        start, node, level = words[:3]
        target = vdd if level == "high" else 0.0
        away = (target - volts if level == "high" else volts - target) if past_rail else abs(volts - target)
        if away > HELD * vdd:
            raise RatioError(f"start {start}: {node} began at {volts:g} V, not {level}")
        found.setdefault(start, {})[node] = level
    if set(found) != set(names):
        raise RatioError(f"start levels are given for {', '.join(sorted(found)) or 'no state'}, "
                         f"waveforms for {', '.join(sorted(names))}")
    nodes = sorted(next(iter(found.values())))
    if any(sorted(levels) != nodes for levels in found.values()):
        raise RatioError("the start states set different nodes")
    combinations = {tuple(levels[node] for node in nodes) for levels in found.values()}
    if len(combinations) != len(found) or len(found) != 2 ** len(nodes):
        raise RatioError(f"{len(combinations)} different start states of {', '.join(nodes)}, "
                         f"not all {2 ** len(nodes)} combinations")


# WAVEFORM
def crossings(times, values, level):
    """Times of rising and of falling crossings of LEVEL, by linear interpolation; a point at LEVEL is above it."""
    rises, falls = [], []
    for index in range(1, len(times)):
        before, after = values[index - 1] >= level, values[index] >= level
        if before == after:
            continue
        fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
        at = times[index - 1] + fraction * (times[index] - times[index - 1])
        (rises if after else falls).append(at)
    return rises, falls


def value_at(times, values, at):
    index = _index_after(times, at)
    if index == 0 or index == len(times):
        raise RatioError(f"no waveform at {at:g} s")
    fraction = (at - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def _index_after(times, at):
    """Index of the first time point at or after AT."""
    low, high = 0, len(times)
    while low < high:
        middle = (low + high) // 2
        if times[middle] < at:
            low = middle + 1
        else:
            high = middle
    return low


def clock_edges(name, times, clock, vdd, needed):
    """Rising CLK edges at the cell, after the checks that the clock ran as the deck drives it."""
    if min(clock) > HELD * vdd or max(clock) < (1 - HELD) * vdd:
        raise RatioError(f"{name}: CLK spans {min(clock):g} to {max(clock):g} V, not both rails of {vdd:g} V")
    edges, _ = crossings(times, clock, HALF * vdd)
    if len(edges) < needed:
        raise RatioError(f"{name}: {len(edges)} rising CLK edges, fewer than the {needed} that sampling needs")
    periods = sorted(after - before for before, after in zip(edges, edges[1:]))
    median = periods[len(periods) // 2]
    if periods[0] < (1 - PERIOD_SPREAD) * median or periods[-1] > (1 + PERIOD_SPREAD) * median:
        raise RatioError(f"{name}: CLK periods run from {periods[0]:g} to {periods[-1]:g} s, "
                         f"not one period within {PERIOD_SPREAD:.0%}")
    return edges


def excursions(times, values, start, stop, vdd):
    """Moves of more than MOVE of VDD away from a level held near a rail that do not end at the other rail,
    and the largest move, in V, of those that left the rail's band and came back to it."""
    low, high = HELD * vdd, (1 - HELD) * vdd
    held, level, away, count, largest = None, 0.0, 0.0, 0, 0.0
    for index in range(_index_after(times, start), _index_after(times, stop)):
        value = values[index]
        if held == "low" and value >= high or held == "high" and value <= low:
            held, level, away = ("high" if value >= high else "low"), value, 0.0
        elif held is not None and (value <= low if held == "low" else value >= high):
            largest = max(largest, away)
            if away > MOVE * vdd:
                count += 1
                level = value
            away = 0.0
            level = min(level, value) if held == "low" else max(level, value)
        elif held is not None:
            away = max(away, value - level if held == "low" else level - value)
        elif value <= low or value >= high:
            held, level = ("low" if value <= low else "high"), value
    return count + (1 if away > MOVE * vdd else 0), largest


# FIGURES
def expected(cycle, phase, ratio, high):
    return 1 if (cycle + phase) % ratio < high else 0


def mid_samples(times, edges, output, vdd, count):
    """Q at the middle of each of COUNT cycles from EDGES[0], 1 at or above half VDD."""
    return [1 if value_at(times, output, (edges[cycle] + edges[cycle + 1]) / 2) >= HALF * vdd else 0
            for cycle in range(count)]


def start_figures(name, times, clock, output, vdd, ratio, high, sampled=SAMPLED):
    edges = clock_edges(name, times, clock, vdd, LOCK_PERIODS * ratio + sampled + 2)
    return edge_figures(name, times, edges, output, vdd, ratio, high, sampled)


def edge_figures(name, times, edges, output, vdd, ratio, high, sampled=SAMPLED):
    """Figures of Q over the cycles that begin at EDGES[0]: the lock window, then SAMPLED cycles."""
    window = LOCK_PERIODS * ratio
    cycles = window + sampled
    if len(edges) < cycles + 2:
        raise RatioError(f"{name}: {len(edges)} rising CLK edges, fewer than the {cycles + 2} that sampling needs")
    middles = [(edges[cycle] + edges[cycle + 1]) / 2 for cycle in range(cycles + 1)]
    samples = mid_samples(times, edges, output, vdd, cycles + 1)

    # RATIO AT THE BEST PHASE
    judged = range(window, cycles)
    wrong = {phase: sum(samples[cycle] != expected(cycle, phase, ratio, high) for cycle in judged)
             for phase in range(ratio)}
    phase = min(wrong, key=lambda candidate: (wrong[candidate], candidate))

    # LOCK, the first cycle from which every sample is right
    first = cycles
    while first > 0 and samples[first - 1] == expected(first - 1, phase, ratio, high):
        first -= 1

    # WAVEFORM
    rises, falls = crossings(times, output, HALF * vdd)
    bad_periods = 0
    for period in range(sampled // ratio):
        begin, end = middles[window + period * ratio], middles[window + (period + 1) * ratio]
        inside_rises = sum(begin <= at < end for at in rises)
        inside_falls = sum(begin <= at < end for at in falls)
        bad_periods += inside_rises != 1 or inside_falls != 1

    # RISING EDGES, the second method
    begin, end = middles[window], middles[cycles]
    counted = sum(begin <= at < end for at in rises)
    due = sum(expected(cycle, phase, ratio, high) > expected(cycle - 1, phase, ratio, high)
              for cycle in range(window + 1, cycles + 1))

    return Start(name, wrong[phase], first / ratio, bad_periods,
                 *excursions(times, output, begin, end, vdd), counted, due)


def worst(starts):
    """The worst start state for each figure; the first listed wins a tie."""
    return {
        "ratio_error": max(starts, key=lambda start: start.ratio_error),
        "lock_periods": max(starts, key=lambda start: start.lock_periods),
        "glitches": max(starts, key=lambda start: start.glitches),
        "rising_edges": max(starts, key=lambda start: abs(start.rises - start.rises_expected)),
    }


def divider_figures(text, start_text, vdd, ratio, high):
    if ratio < 2 or not 0 < high < ratio:
        raise RatioError(f"a ratio of {ratio} with {high} periods high is no divider")
    waveforms = read_waveforms(text)
    check_starts(start_text, list(waveforms), vdd)
    return [start_figures(name, *waveform, vdd, ratio, high) for name, waveform in waveforms.items()]


def report(prefix, starts):
    lines = []
    for start in starts:
        lines.append(f"{prefix} start {start.name}: {start.ratio_error} wrong samples, locked after "
                     f"{start.lock_periods:g} output periods, {start.glitch_periods} periods without one rise "
                     f"and one fall, {start.excursions} excursions, largest move out and back "
                     f"{start.largest_move * 1000:.1f} mV, {start.rises} rising edges against "
                     f"{start.rises_expected}")
    picked = worst(starts)
    lines.append(f"{prefix}_ratio_error = {picked['ratio_error'].ratio_error}")
    lines.append(f"{prefix}_lock_periods = {picked['lock_periods'].lock_periods:g}")
    lines.append(f"{prefix}_glitches = {picked['glitches'].glitches}")
    lines.append(f"{prefix}_rising_edges = {picked['rising_edges'].rises}")
    lines.append(f"{prefix}_rising_edges_expected = {picked['rising_edges'].rises_expected}")
    return lines


def divider(word):
    """NAME:RATIO or NAME:RATIO:HIGH, HIGH being the input periods of a high output, half the ratio by default."""
    parts = word.split(":")
    try:
        if len(parts) not in (2, 3):
            raise ValueError
        ratio = int(parts[1])
        high = int(parts[2]) if len(parts) == 3 else ratio // 2
    except ValueError:
        raise argparse.ArgumentTypeError(f"{word!r} is not NAME:RATIO or NAME:RATIO:HIGH") from None
    return parts[0], ratio, high


def main(argv=None):
    parser = argparse.ArgumentParser(description="divide ratio, lock and breaches from the waveforms of "
                                                 "benches/ratio.sp")
    parser.add_argument("dividers", nargs="+", type=divider,
                        help="NAME:RATIO[:HIGH], read from ratio_NAME.txt and ratio_NAME_start.txt and printed "
                             "as NAME_ratio_error and so on")
    parser.add_argument("--dir", help="folder of the waveform files; $SIGNOFF_DIR without it")
    parser.add_argument("--vdd", type=float, help="supply in V; $SIGNOFF_VDD without it")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if folder is None or vdd is None:
        print("ratio: give --dir and --vdd, or set SIGNOFF_DIR and SIGNOFF_VDD", file=sys.stderr)
        return 1
    try:
        vdd = float(vdd)
    except ValueError:
        print(f"ratio: supply {vdd!r} is not a number", file=sys.stderr)
        return 1
    if not vdd > 0:
        print(f"ratio: supply {vdd:g} V is not positive", file=sys.stderr)
        return 1

    lines = []
    for name, ratio, high in args.dividers:
        path = Path(folder) / f"ratio_{name}.txt"
        try:
            start_text = (Path(folder) / f"ratio_{name}_start.txt").read_text()
            lines += report(name, divider_figures(path.read_text(), start_text, vdd, ratio, high))
        except (RatioError, OSError, UnicodeDecodeError) as error:
            print(f"ratio: {path}: {error}", file=sys.stderr)
            return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
