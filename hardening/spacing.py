import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.geometry import read_cell  # noqa: E402

CHANNELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KIT_LVS = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")

# The kit's schematic reader takes only M devices, so X lines of kit devices become M lines in a copy.
DEVICE_LINE = re.compile(r"^X(\S+(?:[ \t]+\S+){4}[ \t]+sg13_lv_[np]mos\b)", re.MULTILINE | re.IGNORECASE)


class SpacingError(Exception):
    pass


# PAIR LISTS
def read_pairs(path):
    """Pairs of a hardening.toml as (net, net) tuples; a file that does not exist lists none."""
    path = Path(path)
    if not path.is_file():
        return []
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpacingError(f"{path} is garbled: {error}") from None
    entries = table.get("pair", [])
    if not isinstance(entries, list):
        raise SpacingError(f"{path}: pair must be a [[pair]] table array")
    pairs = []
    for number, entry in enumerate(entries, 1):
        nets = entry.get("nets") if isinstance(entry, dict) else None
        if not (isinstance(nets, list) and len(nets) == 2 and all(isinstance(net, str) and net for net in nets)):
            raise SpacingError(f"{path}: pair {number} needs nets = two net names")
        if nets[0].upper() == nets[1].upper():
            raise SpacingError(f"{path}: pair {number} names {nets[0]} twice")
        if tuple(nets) in pairs or tuple(reversed(nets)) in pairs:
            raise SpacingError(f"{path}: pair {nets[0]} {nets[1]} is listed twice")
        pairs.append(tuple(nets))
    return pairs


def library(config):
    """Cell names and schematic path pattern of a signoff configuration."""
    config = Path(config)
    try:
        table = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise SpacingError(f"configuration {config} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpacingError(f"{config} is garbled: {error}") from None
    section = table.get("library", {})
    cells, schematic = section.get("cells"), section.get("schematic")
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise SpacingError(f"{config} has no [library] cells list")
    if not isinstance(schematic, str) or "{cell}" not in schematic:
        raise SpacingError(f"{config} has no [library] schematic pattern with {{cell}}")
    return cells, schematic


# LVS
def write_cdl(schematic, target):
    schematic = Path(schematic)
    if not schematic.is_file():
        raise SpacingError(f"schematic {schematic} is missing")
    Path(target).write_text(DEVICE_LINE.sub(r"M\1", schematic.read_text()))
    return Path(target)


def check_layout(gds, cell):
    read_cell(gds, cell, SpacingError)


def run_lvs(gds, cdl, run_dir, cell, python=sys.executable):
    """The kit's LVS of CELL in RUN_DIR; the path of its fresh lvsdb.

    run_lvs.py needs only klayout.db and a klayout on PATH, so it runs on this interpreter by default.
    .ci/run neither sets nor checks PYTHON_EXE, which the kit's own instructions use.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpacingError("PDK_ROOT is not set, so the kit's LVS cannot be found")
    script = Path(pdk_root) / KIT_LVS
    if not script.is_file():
        raise SpacingError(f"the kit's LVS script {script} is missing")
    if not python or not Path(python).is_file():
        raise SpacingError(f"no Python interpreter at {python!r} to run the kit's LVS")
    if shutil.which("klayout") is None:
        raise SpacingError("klayout is not on PATH, and the kit's LVS runs klayout -b")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    lvsdb = run_dir / f"{Path(gds).name.split('.')[0]}.lvsdb"     # as run_lvs.py names its report
    lvsdb.unlink(missing_ok=True)
    command = [str(python), str(script), f"--layout={Path(gds).resolve()}", f"--netlist={Path(cdl).resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={cell}"]
    with open(run_dir / "lvs.out", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)
    if result.returncode != 0:
        raise SpacingError(f"the kit's LVS of {cell} exited with {result.returncode}, see {run_dir / 'lvs.out'}")
    if not lvsdb.is_file():
        raise SpacingError(f"the kit's LVS of {cell} wrote no {lvsdb}")
    return lvsdb


def read_drains(lvsdb, cell, nets):
    """Drain regions and drain counts by channel of each net by schematic name, from an lvsdb whose
    comparison passed, and the dbu."""
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as failure:
        raise SpacingError(f"{lvsdb} is no readable lvsdb: {failure}") from None
    try:
        found = {net: _net_drains(lvs, cell, net) for net in nets}
        return ({net: regions for net, (regions, _) in found.items()},
                {net: counts for net, (_, counts) in found.items()}, lvs.internal_layout().dbu)
    except SpacingError as error:
        raise SpacingError(f"{lvsdb}: {error}") from None


# Only names and regions leave these functions. Nets of the circuit pair kept past the read made
# klayout.db 0.30.12 abort the interpreter at exit.
def _circuit_pair(lvs, cell):
    xref = lvs.xref()
    if xref is None or lvs.reference is None:
        raise SpacingError("no comparison in the lvsdb")
    for pair in xref.each_circuit_pair():
        if pair.first() is not None and pair.first().name == cell:
            if pair.second() is None or pair.status() != kdb.NetlistCrossReference.Match:
                raise SpacingError(f"LVS of {cell} did not pass ({pair.status()})")
            return xref, pair
    raise SpacingError(f"layout cell {cell} has no schematic circuit")


def _net_drains(lvs, cell, name):
    xref, pair = _circuit_pair(lvs, cell)
    reference = pair.second().net_by_name(name.upper()) or pair.second().net_by_name(name)
    if reference is None:
        raise SpacingError(f"net {name} is not in the schematic of {cell}")
    statuses = [net_pair.status() for net_pair in xref.each_net_pair(pair)
                if net_pair.second() is not None and net_pair.second().name == reference.name]
    layout_net = xref.other_net_for(reference)
    if statuses != [kdb.NetlistCrossReference.Match] or layout_net is None:
        raise SpacingError(f"net {name} of {cell} is not matched in the layout ({statuses or 'missing'})")

    regions, counts = {}, {}
    for terminal in layout_net.each_terminal():
        if terminal.terminal_def().name not in ("S", "D"):
            continue
        device = terminal.device().device_class().name
        channel = CHANNELS.get(device.lower())
        if channel is None:
            raise SpacingError(f"net {name} of {cell} has a drain of device class {device}")
        counts[channel] = counts.get(channel, 0) + 1
        region = regions.setdefault(channel, kdb.Region())
        for shapes in lvs.shapes_of_terminal(terminal).values():
            region += shapes
    empty = [channel for channel, region in regions.items() if region.is_empty()]
    if empty:
        raise SpacingError(f"net {name} of {cell} has {'/'.join(empty)} drains without shapes")
    return {channel: region.merged() for channel, region in regions.items()}, counts


# EXTRACTED NETLIST
def extracted_drains(netlist, cell):
    """Drain counts by channel of every net of CELL in a SPICE netlist, by upper-case net name."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpacingError(f"extracted netlist {netlist} is missing")
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    counts, inside, closed = {}, False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif inside and keyword[0] in "xm":
            model = words[5].lower() if len(words) > 5 else None
            if model not in CHANNELS:
                raise SpacingError(f"{netlist}: {cell} has a device line that is no kit MOSFET: {line}")
            for net in (words[1], words[3]):
                net_counts = counts.setdefault(net.upper(), {})
                net_counts[CHANNELS[model]] = net_counts.get(CHANNELS[model], 0) + 1
    if not closed:
        raise SpacingError(f"{netlist} holds no complete subcircuit {cell}")
    return counts


# DISTANCE
def _point_segment(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length))
    x, y = start[0] + t * dx - point[0], start[1] + t * dy - point[1]
    return math.hypot(x, y)


def _edges(region):
    for polygon in region.each():
        for edge in polygon.each_edge():
            yield (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)


def region_distance(first, second):
    """Least Euclidean distance between two regions, in database units; 0 where they touch or overlap."""
    if first.is_empty() or second.is_empty():
        raise SpacingError("distance to an empty region")
    if not first.interacting(second).is_empty():
        return 0.0

    # Disjoint polygons are closest at an end point of one of their edges.
    best = math.inf
    second_edges = list(_edges(second))
    for a in _edges(first):
        for b in second_edges:
            best = min(best, _point_segment(a[0], *b), _point_segment(a[1], *b),
                       _point_segment(b[0], *a), _point_segment(b[1], *a))
    return best


def pair_space(first, second, dbu):
    """Least same-type drain space of two nets in um, from their drains by channel type."""
    common = sorted(set(first) & set(second))
    if not common:
        raise SpacingError(f"no drain type in common ({'/'.join(sorted(first)) or 'none'} against "
                           f"{'/'.join(sorted(second)) or 'none'})")
    return min(region_distance(first[channel], second[channel]) for channel in common) * dbu


def cell_spaces(lvsdb, cell, pairs, extracted):
    """Figure name and space in um of each pair of one cell.

    EXTRACTED holds the drain counts of the cell's nets in the netlist that signoff extracted. Each
    pair net must have as many drains of each channel there as in the kit's LVS, so that both tools
    name the same layout net.
    """
    nets = sorted({net for pair in pairs for net in pair})
    drains, counts, dbu = read_drains(lvsdb, cell, nets)
    for net in nets:
        if counts[net] != extracted.get(net.upper(), {}):
            raise SpacingError(f"{cell} net {net}: the kit's LVS gives drains {counts[net]}, "
                               f"the extracted netlist {extracted.get(net.upper(), 'none')}")
    figures = []
    for net_a, net_b in pairs:
        try:
            space = pair_space(drains[net_a], drains[net_b], dbu)
        except SpacingError as error:
            raise SpacingError(f"{cell} pair {net_a} {net_b}: {error}") from None
        figures.append((f"{cell}_{net_a}_{net_b}_space_um".lower(), space))
    return figures


def measure(config, layouts, out, netlist):
    cells, schematic_pattern = library(config)
    listed = []
    for cell in cells:
        schematic = Path(schematic_pattern.replace("{cell}", cell))
        pairs = read_pairs(schematic.parent / "hardening.toml")
        if pairs:
            listed.append((cell, schematic, pairs))
    if not listed:
        raise SpacingError(f"no cell of {config} lists a [[pair]] in its hardening.toml")

    figures = []
    for cell, schematic, pairs in listed:
        gds = Path(layouts) / f"{cell}.gds"
        check_layout(gds, cell)
        run_dir = Path(out) / cell
        run_dir.mkdir(parents=True, exist_ok=True)
        extracted = extracted_drains(netlist, cell)
        cdl = write_cdl(schematic, run_dir / f"{cell}.cdl")
        figures += cell_spaces(run_lvs(gds, cdl, run_dir, cell), cell, pairs, extracted)
    figures.append(("pair_space_min_um", min(space for _, space in figures)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="drain space of charge-sharing pairs (RH.CS.a)")
    parser.add_argument("--config", default="signoff/rhd.toml")
    parser.add_argument("--layouts", default="build/gds")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/spacing")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist of the cells (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise SpacingError("no extracted netlist: run under signoff, which sets SIGNOFF_NETLIST, or give --netlist")
        figures = measure(args.config, args.layouts, args.out, args.netlist)
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
