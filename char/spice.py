"""ngspice runs of the characteriser: netlists, decks, one process and one thread a run."""

import math
import os
import re
import subprocess
from pathlib import Path

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
RECORD = re.compile(r"^CHAR\s+(.*)$")


class CharError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise CharError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root) / "ihp-sg13g2"


def subckt_ports(netlist, cell):
    """Ports of CELL in a SPICE netlist, in order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharError(f"netlist {netlist} is missing; run signoff extract first")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharError(f"{netlist} has no .subckt {cell}")


def subckt_lines(netlist, cell):
    """Words of each line inside CELL's subckt, after checking that the netlist holds it."""
    subckt_ports(netlist, cell)
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            yield words, line


def header(corner, netlist):
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return [
        f".lib {models} mos_{corner.process}",
        f".temp {corner.temp:g}",
        ".option reltol=1e-4",
        f".include {Path(netlist).resolve()}",
    ]


def write_spiceinit(folder):
    """Loads the kit's compiled models, as its own .spiceinit does."""
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


GMIN_FAILED = ("dynamic gmin stepping failed", "true gmin stepping failed")
SOURCE_STEPPED = "source stepping completed"


def run_deck(deck, folder, name, spiceinit=True, fatal=(), source_stepping=False):
    """Runs one deck in FOLDER and returns its standard output.

    With SPICEINIT false the folder gets no .spiceinit, so that ngspice reads the caller's own (signoff's, in a
    bench). A line holding any of the lower-case words FATAL voids the run as well. With SOURCE_STEPPING an
    operating point may fail both gmin steppings, as one with floating dynamic nodes does, where source
    stepping then completes it, once for each such failure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if spiceinit:
        write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        run = subprocess.run(["ngspice", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"ngspice did not start: {error}") from None
    (folder / f"{name}.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CharError(f"ngspice failed on {path} ({run.returncode}): {run.stderr.strip()[-300:]}")
    lines = [line.strip().lower() for line in (run.stdout + run.stderr).splitlines()]
    stepped = sum(SOURCE_STEPPED in line for line in lines)
    if source_stepping and sum(GMIN_FAILED[1] in line for line in lines) > stepped:
        raise CharError(f"ngspice on {path}: an operating point failed gmin stepping, and source stepping did not "
                        "complete it")
    for line in (run.stdout + run.stderr).splitlines():
        lowered = line.strip().lower()
        if source_stepping and lowered.startswith("warning") and any(text in lowered for text in GMIN_FAILED):
            continue
        if lowered.startswith(("error", "fatal", "warning")) or "measurement failed" in lowered:
            raise CharError(f"ngspice on {path}: {line.strip()}")
        if any(word in lowered for word in fatal):
            raise CharError(f"ngspice on {path}: {line.strip()}")
    return run.stdout


def parse_records(text, expected):
    """Records printed as 'CHAR key=value ...'; every value must be a number."""
    records = []
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match:
            continue
        record = {}
        for field in match.group(1).split():
            key, _, value = field.partition("=")
            if not key or not value:
                raise CharError(f"garbled record field {field!r} in: {line.strip()}")
            try:
                record[key] = float(value)
            except ValueError:
                raise CharError(f"value of {key} is no number in: {line.strip()}") from None
            if not math.isfinite(record[key]):
                raise CharError(f"value of {key} is not finite in: {line.strip()}")
        records.append(record)
    if len(records) != expected:
        raise CharError(f"ngspice printed {len(records)} records where {expected} were due")
    return records
