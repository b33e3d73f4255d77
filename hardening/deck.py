import argparse
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hardening.row import ROW, RowError, build_row, library_cells  # noqa: E402
from layout.geometry import read_layout  # noqa: E402

DECK = Path(__file__).resolve().with_name("rhd_hardening.drc")
BLOCK = Path("build/block/6_final.gds")
RULES = {
    "cell": ("RH.GR.a", "RH.GR.b", "RH.GR.d", "RH.CS.b"),
    "row": ("RH.GR.a", "RH.GR.c", "RH.CS.b"),
}
KLAYOUT_LIMIT = 600                   # seconds; a run that takes longer is a failure, never a pass

# Runs the deck once for each line of the jobs file inside one KLayout process, since starting
# KLayout costs about 4 s against a few tenths for the deck itself. The engine calls mirror those of
# KLayout's own DRC macro runner. A failing target is reported and the process exits non-zero.
BATCH = """\
text = File.read($deck)
failed = []
File.readlines($jobs).each do |line|
  next if line.strip.empty?
  $input, $topcell, $report, $mode = line.split("\\t").map(&:strip)
  engine = DRC::DRCEngine.new
  begin
    engine._start("rhd hardening #{$topcell}")
    engine.instance_eval(text, $deck)
    engine._finish
  rescue => error
    failed << $topcell
    $stderr.puts "#{$topcell}: #{error}"
  end
end
exit(1) unless failed.empty?
"""


class HardeningError(Exception):
    pass


@dataclass
class Target:
    name: str
    gds: Path
    topcell: str
    mode: str


def read_report(path, mode, topcell=None):
    """Marker count of each rule of MODE in a KLayout report; a missing, garbled or partial one raises."""
    path = Path(path)
    if mode not in RULES:
        raise HardeningError(f"mode is cell or row, not {mode}")
    if not path.is_file():
        raise HardeningError(f"report {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise HardeningError(f"report {path} is no readable XML: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise HardeningError(f"report {path} is no KLayout report database")
    if topcell is not None and root.findtext("top-cell") != topcell:
        raise HardeningError(f"report {path} is of {root.findtext('top-cell')!r}, not {topcell}")

    names = [category.findtext("name") for category in root.find("categories").findall("category")]
    if sorted(names) != sorted(RULES[mode]):
        raise HardeningError(f"report {path} holds rules {names}, not those of mode {mode}: {list(RULES[mode])}")
    counts = dict.fromkeys(RULES[mode], 0)
    for item in root.find("items").findall("item"):
        rule = item.findtext("category", "").strip("'")
        if rule not in counts:
            raise HardeningError(f"report {path} has a marker of unknown rule {rule!r}")
        multiplicity = item.findtext("multiplicity", "1")
        try:
            counts[rule] += int(multiplicity)
        except ValueError:
            raise HardeningError(f"report {path} has a marker of multiplicity {multiplicity!r}") from None
    return counts


def _klayout(arguments, what):
    try:
        done = subprocess.run(["klayout", "-b", *arguments], capture_output=True, text=True,
                              timeout=KLAYOUT_LIMIT)
    except FileNotFoundError:
        raise HardeningError("klayout is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise HardeningError(f"{what} took more than {KLAYOUT_LIMIT} s") from None
    if done.returncode != 0:
        lines = [line for line in (done.stderr + done.stdout).splitlines() if line.strip()]
        raise HardeningError(f"{what} failed ({done.returncode}): " + " | ".join(lines[-6:]))


def run_deck(gds, topcell, report, mode):
    """The deck alone on one layout, as a user runs it; marker count of each rule."""
    report = Path(report).resolve()
    report.unlink(missing_ok=True)
    _klayout(["-r", str(DECK), "-rd", f"input={Path(gds).resolve()}", "-rd", f"topcell={topcell}",
              "-rd", f"report={report}", "-rd", f"mode={mode}"], f"hardening deck on {gds}")
    return read_report(report, mode, topcell)


def run_targets(targets, folder):
    """The deck on every target in one KLayout process; marker counts by target name."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = [target.name for target in targets]
    if len(set(names)) != len(names):
        raise HardeningError(f"target names repeat: {names}")
    lines = []
    for target in targets:
        if target.mode not in RULES:
            raise HardeningError(f"{target.name}: mode is cell or row, not {target.mode}")
        report = folder / f"{target.name}.lyrdb"
        report.unlink(missing_ok=True)
        lines.append("\t".join([str(Path(target.gds).resolve()), target.topcell, str(report), target.mode]))
    jobs = folder / "jobs.txt"
    jobs.write_text("\n".join(lines) + "\n")
    batch = folder / "batch.rb"
    batch.write_text(BATCH)
    _klayout(["-r", str(batch), "-rd", f"deck={DECK}", "-rd", f"jobs={jobs}"], "hardening deck")
    return {target.name: read_report(folder / f"{target.name}.lyrdb", target.mode, target.topcell)
            for target in targets}


def top_cell(gds):
    """Name of the one top cell of a layout."""
    layout = read_layout(gds, HardeningError)
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise HardeningError(f"{gds} has top cells {tops}, not one")
    return tops[0]


def check_netlist(netlist, cells):
    """Under signoff, every judged cell must be a subcircuit of the netlist extracted from the same layouts."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise HardeningError(f"netlist {netlist} is missing")
    subckts = {words[1] for words in (line.split() for line in netlist.read_text(errors="replace").splitlines())
               if len(words) > 1 and words[0].lower() == ".subckt"}
    absent = [name for name in cells if name not in subckts]
    if absent:
        raise HardeningError(f"{netlist} has no subcircuit of {', '.join(absent)}; "
                             "the bench's cell list must name every library cell")


def bench_targets(layouts, cells, row_gds, block_gds):
    targets = [Target(name, Path(layouts) / f"{name}.gds", name, "cell") for name in cells]
    targets.append(Target("row", Path(row_gds), ROW, "row"))
    targets.append(Target("block", Path(block_gds), top_cell(block_gds), "row"))
    return targets


def figures(results):
    """Printed lines: a figure for each target and rule with markers, then the total."""
    lines = []
    total = 0
    for name, counts in results.items():
        for rule, count in counts.items():
            total += count
            if count:
                lines.append(f"{name}_{rule.lower().replace('.', '_')} = {count}")
    lines.append(f"violations = {total}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="hardening deck on every row cell, an abutted row and the block")
    parser.add_argument("layouts", nargs="?", default="build/gds")
    parser.add_argument("--block", default=str(BLOCK))
    parser.add_argument("--config", default="signoff/rhd.toml")
    parser.add_argument("--work", help="folder of the row and the reports; $SIGNOFF_DIR/hardening "
                                       "or build/hardening without it")
    args = parser.parse_args(argv)
    work = Path(args.work or (Path(os.environ["SIGNOFF_DIR"]) / "hardening" if os.environ.get("SIGNOFF_DIR")
                              else "build/hardening"))
    start = time.monotonic()
    try:
        cells = library_cells(args.config)
        if os.environ.get("SIGNOFF_NETLIST"):
            check_netlist(os.environ["SIGNOFF_NETLIST"], cells)
        row = build_row(args.layouts, work / "row.gds", cells)
        results = run_targets(bench_targets(args.layouts, cells, row, args.block), work / "reports")
    except (HardeningError, RowError) as error:
        print(f"hardening: {error}", file=sys.stderr)
        return 1
    for line in figures(results):
        print(line)
    print(f"hardening: {len(results)} targets in {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
