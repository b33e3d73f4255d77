"""Hand check of the dq bench: its minimum D-Q delay against setup plus clock-to-Q from our Liberty.

At the Liberty setup offset S (clock-to-Q pushed out by 10%) the bench's D-Q is S + 1.1 C, so its
minimum is at most L + 0.1 C, with L = S + C the Liberty sum; for any earlier data edge D-Q is at
least L. The minimum lies close to S, so the bench over the Liberty sum runs from a little under 1
to 1 + 0.1 C / L, 1.05 to 1.07 at tt, where C / L is 0.52 to 0.65. The bench's inverter-shaped edges and the Miller
load of two inverter gates on Q, which the Liberty ramp and lumped pin capacitance leave out, add
about 5% more. The ratio bound [0.92, 1.12] holds that, and a factor of 2 lies far outside it.

A swapped data edge shifts each ratio by the rise-fall gap, about 2% at tt, which the ratio bound
cannot see, so the rise less fall difference is held to its Liberty value within SKEW as well.
The common errors cancel there: in the run named at the slews below, the bench gives 6.2 ps and
Liberty 5.1 ps, and a swap moves the bench by twice its gap, to 11.3 ps from Liberty.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char.liberty_read import LibertyError, read, table  # noqa: E402
from char.table import TableError, interpolate  # noqa: E402

# BENCH SLEWS AT THE PINS, 20-80% in ns, tt
# tg_*_slew of benches/dq.sp at its 300 ps point, from 'signoff sim signoff/rhd.toml dq --corner tt'
# inside 'make test' at commit 3e1074f, with the redrawn rhd_inv_1 as driver
D_RISE_SLEW = 0.062
D_FALL_SLEW = 0.042
CLK_SLEW_D_RISE = 0.060           # the clock edge that takes D rising
CLK_SLEW_D_FALL = 0.068           # the clock edge that takes D falling
LOAD_GATES = 2                    # rhd_inv_1 inputs on Q

# BOUNDS
LOW, HIGH = 0.92, 1.12            # bench minimum over the Liberty sum
SKEW = 0.005                      # ns, on rise less fall

CELL = "rhd_dfftg_1"
LIBERTY = Path("build/lib/tt/rhd_tt_1p20V_25C.lib")
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class DqCheckError(Exception):
    pass


def timing_group(pin, kind):
    groups = [timing for timing in pin.find("timing") if timing.attributes.get("timing_type") == kind]
    if len(groups) != 1:
        raise DqCheckError(f"pin {pin.args[0]} has {len(groups)} {kind} timing groups, not one")
    return groups[0]


def liberty_sums(liberty, cell=CELL, d_slews=(D_RISE_SLEW, D_FALL_SLEW), clk_slews=(CLK_SLEW_D_RISE, CLK_SLEW_D_FALL),
                 load=None):
    """Setup, clock-to-Q and their sum in ns for D rising and D falling, at the bench's slews and load (pF)."""
    if load is None:
        load = LOAD_GATES * float(liberty.one("cell", "rhd_inv_1").one("pin", "A").attributes["capacitance"])
    group = liberty.one("cell", cell)
    setup = timing_group(group.one("pin", "D"), "setup_rising")
    edge = timing_group(group.one("pin", "Q"), "rising_edge")
    sums = {}
    for name, constraint, delay, d_slew, clk_slew in (
            ("rise", "rise_constraint", "cell_rise", d_slews[0], clk_slews[0]),
            ("fall", "fall_constraint", "cell_fall", d_slews[1], clk_slews[1])):
        s = interpolate(*table(setup.one(constraint)), d_slew, clk_slew)
        c = interpolate(*table(edge.one(delay)), clk_slew, load)
        sums[name] = (s, c, s + c)
    return sums


def compare(bench, sums):
    """Ratios of the bench minima (ns) to the Liberty sums; fails outside [LOW, HIGH] or off by SKEW."""
    ratios = {}
    for name in ("rise", "fall"):
        if name not in bench:
            raise DqCheckError(f"no bench figure for D {name}")
        ratios[name] = bench[name] / sums[name][2]
        if not LOW <= ratios[name] <= HIGH:
            raise DqCheckError(f"D {name}: bench {bench[name] * 1000:.1f} ps over Liberty "
                               f"{sums[name][2] * 1000:.1f} ps is {ratios[name]:.3f}, outside [{LOW}, {HIGH}]")
    bench_skew = bench["rise"] - bench["fall"]
    liberty_skew = sums["rise"][2] - sums["fall"][2]
    if abs(bench_skew - liberty_skew) > SKEW:
        raise DqCheckError(f"rise less fall: bench {bench_skew * 1000:.1f} ps, Liberty {liberty_skew * 1000:.1f} ps, "
                           f"more than {SKEW * 1000:.0f} ps apart")
    return ratios


def bench_figures(text, cell=CELL):
    """The rise and fall minima in ns from what the bench printed, as 'name = number' or 'name=number'."""
    figures = {}
    for name in ("rise", "fall"):
        found = re.findall(rf"\b{cell}_dq_{name}_ps\s*=\s*(\S+?)(?:,|\s|$)", text)
        if len(found) != 1:
            raise DqCheckError(f"{len(found)} values of {cell}_dq_{name}_ps, not one")
        if not re.fullmatch(NUMBER, found[0]):
            raise DqCheckError(f"{cell}_dq_{name}_ps is {found[0]!r}, not a number")
        figures[name] = float(found[0]) / 1000
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the dq bench against setup plus clock-to-Q from Liberty, tt")
    parser.add_argument("log", help="what the bench printed at tt: the post.log of its run or the output of signoff sim")
    parser.add_argument("--liberty", default=str(LIBERTY))
    args = parser.parse_args(argv)
    try:
        bench = bench_figures(Path(args.log).read_text())
        sums = liberty_sums(read(args.liberty))
        ratios = compare(bench, sums)
    except (DqCheckError, LibertyError, TableError, OSError) as error:
        print(f"dq_check: {error}", file=sys.stderr)
        return 1
    print("| D edge | setup (ps) | clock-to-Q (ps) | Liberty sum (ps) | bench minimum (ps) | ratio |")
    print("|---|---|---|---|---|---|")
    for name in ("rise", "fall"):
        s, c, total = sums[name]
        print(f"| {name} | {s * 1000:.1f} | {c * 1000:.1f} | {total * 1000:.1f} | "
              f"{bench[name] * 1000:.1f} | {ratios[name]:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
