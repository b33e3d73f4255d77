import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ratio, ratio_presc  # noqa: E402
from benches.environment import BenchEnvironmentError, signoff_environment  # noqa: E402
from char.spice import CharError, run_deck  # noqa: E402

DIV2_DECK = ROOT / "benches" / "ratio.sp"
FATAL = ("aborted", "too small")
JOBS = 1                          # ngspice processes at a time, one thread each


def with_includes(deck, header, netlist):
    """DECK with the models and cells of the run placed after its title line."""
    title, _, body = deck.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(job):
    """One deck in its own ngspice process and folder; returns its name and run time."""
    deck, folder, name, spiceinit = job
    began = time.monotonic()
    run_deck(deck, Path(folder) / name, name, spiceinit=spiceinit, fatal=FATAL)
    return f"{name} {time.monotonic() - began:.0f} s"


def read(folder, name, file):
    return (Path(folder) / name / file).read_text()


def run_bench(header, netlist, vdd, folder, spiceinit=False, jobs=JOBS):
    """Runs the divide-by-2 deck, then the prescaler's decks JOBS at a time, the longest first, and returns the
    printed lines. Two at a time made signoff slower on 2 cores, beside its own checks.

    When rhd_div2_1 divides wrongly the prescaler's decks are not run, so that a run with a broken divider, the
    planted fault cut_div2_feedback among them, costs the divide-by-2 deck alone. Its prescaler rows then fail as
    not measured.
    """
    cell = ratio_presc.CELL
    timings = [simulate((with_includes(DIV2_DECK.read_text(), header, netlist), folder, "ratio_rhd_div2_1",
                         spiceinit))]

    # DIVIDE-BY-2
    starts = ratio.divider_figures(read(folder, "ratio_rhd_div2_1", "ratio_rhd_div2_1.txt"),
                                   read(folder, "ratio_rhd_div2_1", "ratio_rhd_div2_1_start.txt"), vdd, 2, 1)
    lines = ratio.report("rhd_div2_1", starts)
    picked = ratio.worst(starts)
    if picked["ratio_error"].ratio_error or picked["glitches"].glitches:
        lines.append(f"note: rhd_div2_1 divides wrongly, so the decks of {cell} were not run and none of its "
                     "figures is printed")
        lines.append("run times: " + ", ".join(timings))
        return lines

    # PRESCALER FROM POWER-UP AND AFTER EACH CHANGE OF MC
    decks = [(ratio_presc.change_deck(header, netlist, direction), f"ratio_{cell}_{direction}")
             for direction in ratio_presc.DIRECTIONS]
    decks += [(ratio_presc.power_up_deck(header, netlist, mode), f"ratio_{cell}_{mode}") for mode in ratio_presc.MODES]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        timings += list(pool.map(simulate, [(deck, folder, name, spiceinit) for deck, name in decks]))
    power_up = {}
    for mode in ratio_presc.MODES:
        name = f"ratio_{cell}_{mode}"
        power_up[mode] = ratio_presc.power_up_figures(read(folder, name, f"{name}.txt"),
                                                      read(folder, name, f"{name}_start.txt"),
                                                      read(folder, name, f"{name}_held.txt"), vdd, mode)
    records = [read(folder, f"ratio_{cell}_{direction}", f"ratio_{cell}_{direction}.txt")
               for direction in ratio_presc.DIRECTIONS]
    lines += ratio_presc.report(power_up, ratio_presc.changes_of(records, vdd))
    lines.append("run times: " + ", ".join(timings))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="divide ratio, lock and breaches of rhd_div2_1 and rhd_presc23_1, "
                                                 "run under signoff as a command bench")
    parser.parse_args(argv)
    try:
        environment = signoff_environment()
        lines = run_bench(environment["HEADER"], environment["NETLIST"], environment["VDD"], environment["DIR"])
    except (BenchEnvironmentError, CharError, ratio.RatioError, OSError, UnicodeDecodeError) as error:
        print(f"ratio: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
