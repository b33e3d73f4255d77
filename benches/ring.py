"""Lift of each guard stripe at 1 mA of collected current, from the layout's worst stripe point."""

import argparse
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.environment import BenchEnvironmentError, signoff_environment  # noqa: E402
from tech import template as T  # noqa: E402
from char.spice import CharError, subckt_ports  # noqa: E402
from layout.geometry import read_cell, region  # noqa: E402

# PROCESS VALUES, maxima of "SG13G2 Process Specification", sections 2.7, 2.13 and 2.14
ACTIV_OHM_SQ = 7.8       # salicided Activ, taken as the Rsil sheet
CONT_OHM = 22.0          # Metal1 to silicide, per contact
METAL1_OHM_SQ = 0.135

STRIPES = {"pstripe": (T.PSTRIPE, T.VSS_Y), "nstripe": (T.NSTRIPE, T.VDD_Y)}


class RingError(Exception):
    pass


def stripe_resistance(length, contacts, width):
    """Worst stripe path to the nearest contact, in squares times ohm, and how many contacts share it.

    CONTACTS are contact centres along a stripe of LENGTH, open at both ends. A point between two
    contacts has two paths in parallel; a point past the last one has a single path.
    """
    if not contacts:
        raise RingError("stripe has no contact")
    if width <= 0 or length <= 0:
        raise RingError(f"stripe of {length} um by {width} um has no extent")
    xs = sorted(contacts)
    if xs[0] < 0 or xs[-1] > length:
        raise RingError(f"a contact at {xs[0] if xs[0] < 0 else xs[-1]} um lies off a stripe of {length} um")
    cases = [(xs[0] * ACTIV_OHM_SQ / width, 1), ((length - xs[-1]) * ACTIV_OHM_SQ / width, 1)]
    for left, right in zip(xs, xs[1:]):
        cases.append(((right - left) / 2 * ACTIV_OHM_SQ / width / 2, 2))
    return max(cases, key=lambda case: case[0] + CONT_OHM / case[1])


def cell_figures(gds, cell_name):
    layout, cell = read_cell(gds, cell_name, RingError)
    dbu = layout.dbu
    boundary = region(layout, cell, "prBoundary").bbox()
    if boundary.empty():
        raise RingError(f"{cell_name} has no prBoundary")
    metal = region(layout, cell, "Metal1").merged()
    contacts = region(layout, cell, "Cont")
    activ = region(layout, cell, "Activ")

    figures = {}
    for name, ((low, high), rail_y) in STRIPES.items():
        band = kdb.Region(kdb.Box(boundary.left, int(round(low / dbu)), boundary.right, int(round(high / dbu))))
        stripe = activ & band
        if stripe.is_empty():
            raise RingError(f"{cell_name}: no {name} Activ between y {low} and {high}")
        stripe_box = stripe.bbox()
        width = stripe_box.height() * dbu
        on_stripe = contacts.inside(stripe)
        rail = kdb.Region(kdb.Box(boundary.left, int(round(rail_y / dbu)) - 1, boundary.right, int(round(rail_y / dbu)) + 1))
        centres = []
        worst_strap = 0.0
        for contact in on_stripe.each():
            box = contact.bbox()
            piece = metal.interacting(kdb.Region(box))
            if piece.interacting(rail).is_empty():
                raise RingError(f"{cell_name}: {name} contact at x {box.center().x * dbu:.3f} is not strapped to its rail")
            row = piece & kdb.Region(kdb.Box(boundary.left, box.bottom, boundary.right, box.top))
            strap = [part for part in row.each() if part.bbox().contains(box.center())][0].bbox()
            length = abs(rail_y - box.center().y * dbu)
            worst_strap = max(worst_strap, METAL1_OHM_SQ * length / (strap.width() * dbu))
            centres.append((box.center().x - stripe_box.left) * dbu)
        path, shared = stripe_resistance(stripe_box.width() * dbu, centres, width)
        figures[f"{cell_name}_{name}_ohm"] = path + CONT_OHM / shared + worst_strap
    return figures


def ports(netlist, cell):
    """Port names of CELL's subckt in the extracted netlist."""
    try:
        return subckt_ports(netlist, cell)
    except CharError as error:
        raise RingError(str(error)) from None


def lift_deck(header, netlist, cell, names, resistances, vdd, current):
    """ngspice deck: CURRENT driven into the worst point of each stripe of the extracted cell."""
    nodes = {"VDD": "vdd", "VSS": "0"}
    missing = [supply for supply in nodes if supply not in names]
    if missing:
        raise RingError(f"{cell} has no port {', '.join(missing)}")
    connections = " ".join(nodes.get(name, f"float_{name}") for name in names)
    p_name, n_name = f"{cell}_pstripe_lift_mv", f"{cell}_nstripe_lift_mv"
    return "\n".join([
        f"* ring lift of {cell}",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd}",
        f"xdut {connections} {cell}",
        f"rpstripe pstripe 0 {resistances[f'{cell}_pstripe_ohm']:.4f}",
        f"ipstripe 0 pstripe {current}",
        f"rnstripe nstripe vdd {resistances[f'{cell}_nstripe_ohm']:.4f}",
        f"instripe nstripe 0 {current}",
        ".control",
        "set num_threads=1",
        "op",
        "let plift = abs(v(pstripe)) * 1000",
        "let nlift = abs(v(vdd) - v(nstripe)) * 1000",
        f'echo "{p_name} = $&plift"',
        f'echo "{n_name} = $&nlift"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                figures[words[0].strip()] = float(words[1])
            except ValueError:
                raise RingError(f"unreadable ngspice line: {line.strip()}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise RingError(f"ngspice printed no {', '.join(missing)}")
    return figures


def lift_figures(gds, cell, netlist, header, vdd, workdir, current=1e-3):
    resistances = cell_figures(gds, cell)
    deck = Path(workdir) / f"ring_{cell}.sp"
    deck.write_text(lift_deck(header, netlist, cell, ports(netlist, cell), resistances, vdd, current))
    try:
        run = subprocess.run(["ngspice", deck.name], cwd=workdir, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RingError(f"ngspice did not run: {error}") from None
    if run.returncode != 0:
        raise RingError(f"ngspice failed on {deck}: {run.stderr.strip()[-400:]}")
    return parse_figures(run.stdout, [f"{cell}_pstripe_lift_mv", f"{cell}_nstripe_lift_mv"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="guard stripe lift at 1 mA, from the layout and the extracted cell")
    parser.add_argument("gds_dir")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        environment = signoff_environment()
        figures = lift_figures(Path(args.gds_dir).resolve() / f"{args.cell}.gds", args.cell, environment["NETLIST"],
                               environment["HEADER"], environment["VDD"], environment["DIR"])
    except (BenchEnvironmentError, RingError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
