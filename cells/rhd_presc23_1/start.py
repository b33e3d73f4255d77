"""rhd_presc23_1 sizing check: division from every rail combination of its six dynamic nodes, in both modes."""

import argparse
import itertools
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from benches.ratio import RatioError, read_waveforms, start_figures  # noqa: E402
from char.corners import load_corners  # noqa: E402
from char.spice import CharError, kit_root, run_deck  # noqa: E402

CELL = "rhd_presc23_1"
NODES = ("a1", "b1", "s1", "a2", "b2", "s2")
MODES = {"div2": (0, 2, 1), "div3": (1, 3, 2)}            # MC level, ratio, input periods of a high Q
SAMPLED = 12                      # input periods after the lock window of four output periods
GROUP = 16                        # cells a deck
LOCK_LIMIT = 4                    # output periods


def starts():
    return ["".join(str(bit) for bit in levels) for levels in itertools.product((0, 1), repeat=len(NODES))]


def deck(netlist, corner, mode, clock_high, names):
    """One deck of NAMES, each a start of the six nodes, clocked at 500 MHz through rhd_inv_1 from power-up."""
    level, ratio, _ = MODES[mode]
    vdd = corner.vdd
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    # CLK at the cell starts at the given level and first rises 1 ns or 1.5 ns in
    delay = "0.49n" if clock_high else "0.99n"
    lines = [f"* {CELL} from every start of its dynamic nodes, MC {'high' if level else 'low'}",
             f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}", f".include {netlist}",
             f".include {ROOT / 'cells' / 'rhd_inv_1' / 'rhd_inv_1.spice'}",
             f"vsupply vdd 0 {vdd}", f"vclock clock 0 pulse(0 {vdd} {delay} 20p 20p 0.98n 2n)"]
    if not clock_high:
        lines[-1] = f"vclock clock 0 pulse({vdd} 0 {delay} 20p 20p 0.98n 2n)"
    mode_net = "vdd" if level else "0"
    for name in names:
        lines += [f"xclock_{name} clock clk_{name} vdd 0 rhd_inv_1",
                  f"xdut_{name} clk_{name} {mode_net} q_{name} vdd 0 {CELL}",
                  f"xload1_{name} q_{name} load1_{name} vdd 0 rhd_inv_1",
                  f"xload2_{name} q_{name} load2_{name} vdd 0 rhd_inv_1"]
        lines.append(".ic " + " ".join(f"v(xdut_{name}.{node})={vdd if bit == '1' else 0}"
                                       for node, bit in zip(NODES, name[1:])))
    cycles = 4 * ratio + SAMPLED + 3
    vectors = " ".join(f"v(clk_{name}) v(q_{name})" for name in names)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
              f"tran 5p {1.5 + 2 * cycles:.1f}n 0 5p", f"wrdata starts.txt {vectors}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_group(job):
    netlist, corner, mode, clock_high, names, folder = job
    _, ratio, high = MODES[mode]
    run_deck(deck(netlist, corner, mode, clock_high, names), folder, "starts")
    waveforms = read_waveforms((Path(folder) / "starts.txt").read_text())
    return [(mode, clock_high, start_figures(name, *waveform, corner.vdd, ratio, high, SAMPLED))
            for name, waveform in waveforms.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"division of {CELL} from every start of its dynamic nodes")
    parser.add_argument("--netlist", default=str(ROOT / "cells" / CELL / f"{CELL}.spice"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "start_presc23"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corner = load_corners()[args.corner]
    names = [f"s{start}" for start in starts()]
    jobs = []
    for mode, clock_high in itertools.product(MODES, (True, False)):
        for number in range(0, len(names), GROUP):
            folder = Path(args.out) / f"{mode}_{'high' if clock_high else 'low'}_{number // GROUP}"
            jobs.append((str(Path(args.netlist).resolve()), corner, mode, clock_high, names[number:number + GROUP],
                         folder))
    try:
        with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = [start for group in pool.map(run_group, jobs) for start in group]
    except (CharError, RatioError) as error:
        print(f"start: {error}", file=sys.stderr)
        return 1
    failing = [(mode, clock_high, start) for mode, clock_high, start in results
               if start.ratio_error or start.lock_periods > LOCK_LIMIT]
    for mode, clock_high, start in failing:
        print(f"{mode} CLK {'high' if clock_high else 'low'} at power-up, start {start.name[1:]} of {' '.join(NODES)}: "
              f"{start.ratio_error} wrong samples, lock {start.lock_periods:g} output periods")
    worst = max(start.lock_periods for _, _, start in results)
    print(f"starts that divide: {len(results) - len(failing)} of {len(results)}, longest lock {worst:g} output periods")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
