"""rhd_div2_1: column placement with empty row ends, the drawn cell, its node list and its division."""

import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from benches.qcrit import load_nodes
from char.spice import parse_records, run_deck
from layout.cells import load_cell
from layout.columns import ColumnError, place, stretch_for_area
from layout.draw import build
from layout.geometry import layer, nm, read_cell, region
from tech import template as T
from tech.sg13g2_rhd import RULES as R

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "rhd_div2_1"
SITES = 15
PAD = (R["V1.a"] + 2 * R["V1.c"], R["V1.a"] + 2 * R["V1.c1"])
VIA_Y = 4.20
PIN_TOP = 4.60
PIN_SPACING = 0.80
METAL2 = (0.43, 3.73)
ACTIV_KEEP = 0.18                 # pSD.c and pSD.d beside rhd_tap


# COLUMN PLACEMENT

STRIP = [("d", "VSS", "VDD"), ("g", "A", "A"), ("d", "Y", "Y"), ("g", "B", None), ("d", "Z", None)]


def test_one_width_for_all_strips_is_unchanged():
    dfftg = load_cell("rhd_dfftg_1")
    module = {}
    exec((ROOT / "cells" / "rhd_dfftg_1" / "placement.py").read_text(), module)
    strips = module["STRIPS"]
    stacks, centres = place(strips, start=0.16, n_width=0.88, p_width=1.24,
                            widths=[(0.88, 1.24)] * len(strips))
    assert stacks == dfftg.stacks
    assert centres == module["X"]


def test_empty_end_columns_shorten_one_row():
    stacks, centres = place([STRIP], start=0.16, n_width=None, p_width=None, widths=[(0.52, 1.24)])
    n, p = stacks
    assert n["items"] == ["VSS", "A", "Y", "B", "Z"] and n["w"] == 0.52
    assert p["items"] == ["VDD", "A", "Y"] and p["w"] == 1.24
    assert n["x"] == p["x"] == 0.16


def test_empty_leading_columns_move_the_row_start():
    strip = [("d", "Z", None), ("g", "B", None)] + STRIP[:3]
    stacks, centres = place([strip], start=0.16, n_width=0.88, p_width=1.24)
    p = stacks[1]
    assert p["items"] == ["VDD", "A", "Y"]
    assert p["x"] == pytest.approx(centres[(0, 2)] - R["Cnt.a"] / 2 - R["Cnt.c"])
    assert p["x"] == pytest.approx(0.16 + 2 * 0.40)


@pytest.mark.parametrize("strip, wording", [
    ([("d", "A", "A"), ("g", "B", None), ("d", "C", "C")], "empty between devices"),
    ([("d", "A", "A"), ("g", "B", "B"), ("d", "C", None)], "begin and end its pMOS row with a diffusion"),
    ([("d", "A", None), ("g", "B", None), ("d", "C", None)], "no pMOS device"),
])
def test_broken_rows_fail(strip, wording):
    with pytest.raises(ColumnError, match=wording):
        place([strip], start=0.16, n_width=0.88, p_width=1.24)


def test_width_count_must_match_the_strips():
    with pytest.raises(ColumnError, match="2 widths given for 1 strips"):
        place([STRIP], start=0.16, n_width=None, p_width=None, widths=[(0.88, 1.24), (0.88, 1.24)])


@pytest.mark.parametrize("row, before, after", [
    ("p", (3.34, 3.60), (3.34, 3.905)),    # under M1.d at Cnt.a wide: a PMOS wire grows upward, on the grid
    ("n", (0.88, 1.14), (0.575, 1.14)),    # any other wire grows downward
    ("p", (3.34, 3.91), (3.34, 3.91)),     # long enough: left as it is
])
def test_a_wire_too_short_for_its_area_is_stretched_away_from_its_track(row, before, after):
    segments = {(0, 1, row): ["K", *before]}
    stretch_for_area(segments)
    assert segments[(0, 1, row)][1:] == pytest.approx(list(after))


def test_a_narrow_gate_gives_its_stack_a_width_list():
    strip = [("d", "VSS", "QB"), ("g", "A", "CLK"), ("d", "Y", "K"), ("g", "B", "Q"), ("d", "Z", "VDD")]
    n, p = place([strip], start=0.16, n_width=0.88, p_width=1.24, narrow={(0, 3, "p"): 0.30})[0]
    assert "widths" not in n
    assert p["widths"] == [1.24, 0.30] and p["w"] == 1.24


@pytest.mark.parametrize("key", [(0, 2, "p"), (0, 3, "p"), (0, 1, "x"), (1, 1, "n"), (0, 9, "n"), (0, 1), "g1"])
def test_narrow_gate_off_the_strips_fails(key):
    with pytest.raises(ColumnError, match="no gate"):
        place([STRIP], start=0.16, n_width=0.88, p_width=1.24, narrow={key: 0.30})


# DRAWN CELL

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = tmp_path_factory.mktemp("div2")
    build("rhd_div2_1", core_dir=root / "core", gds_dir=root / "gds")
    layout, cell = read_cell(root / "gds" / "rhd_div2_1.gds", "rhd_div2_1", AssertionError)
    return layout, cell


def labels(layout, cell):
    found = {}
    texts = cell.begin_shapes_rec(layer(layout, "Metal1.text"))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text():
            text = shape.text.transformed(texts.trans())
            found[text.string] = (text.x, text.y)
        texts.next()
    return found


def pin_metal(layout, cell, spot):
    metal = region(layout, cell, "Metal1").merged()
    return metal.interacting(kdb.Region(kdb.Box(spot[0] - 1, spot[1] - 1, spot[0] + 1, spot[1] + 1)))


def test_width(drawn):
    layout, cell = drawn
    width = cell.bbox_per_layer(layer(layout, "prBoundary")).width() * layout.dbu
    assert width == pytest.approx(SITES * T.SITE_WIDTH)


def test_pins_reach_the_via_row_and_stand_apart(drawn):
    layout, cell = drawn
    spots = labels(layout, cell)
    assert {"CLK", "Q"} <= set(spots)
    for net in ("CLK", "Q"):
        assert pin_metal(layout, cell, spots[net]).bbox().top >= nm(PIN_TOP)
    assert abs(spots["CLK"][0] - spots["Q"][0]) >= nm(PIN_SPACING)


@pytest.mark.parametrize("net", ["CLK", "Q"])
def test_each_pin_takes_a_via1_pad_with_space_on_both_sides(drawn, net):
    layout, cell = drawn
    spot = labels(layout, cell)[net]
    pin = pin_metal(layout, cell, spot)
    others = region(layout, cell, "Metal1").merged() - pin
    x = pin.bbox().center().x
    pad = kdb.Region(kdb.Box(x - nm(PAD[0] / 2), nm(VIA_Y - PAD[1] / 2), x + nm(PAD[0] / 2), nm(VIA_Y + PAD[1] / 2)))
    assert (pad & others).is_empty()
    assert pad.separation_check(others, nm(R["M1.b"])).is_empty()


def pmos_gate_widths(layout, cell):
    zone = kdb.Region(kdb.Box(0, nm(T.PMOS_ZONE[0]), cell.bbox().right, nm(T.PMOS_ZONE[1])))
    gates = (region(layout, cell, "GatPoly") & region(layout, cell, "Activ") & zone).merged()
    return sorted(round(gate.bbox().height() * layout.dbu, 3) for gate in gates.each())


def test_pmos_gates_with_the_narrow_keepers(drawn):
    assert pmos_gate_widths(*drawn) == [0.30] * 2 + [1.24] * 5


def test_metal2_stays_in_its_band(drawn):
    layout, cell = drawn
    extent = region(layout, cell, "Metal2").bbox()
    assert not extent.empty()
    assert extent.bottom >= nm(METAL2[0]) and extent.top <= nm(METAL2[1])


def test_device_activ_keeps_off_the_side_edges(drawn):
    layout, cell = drawn
    width = nm(SITES * T.SITE_WIDTH)
    devices = region(layout, cell, "Activ") & region(layout, cell, "GatPoly").sized(nm(1.0))
    devices = region(layout, cell, "Activ").interacting(devices)
    zones = kdb.Region(kdb.Box(0, nm(T.NMOS_ZONE[0]), width, nm(T.NMOS_ZONE[1])))
    zones.insert(kdb.Box(0, nm(T.PMOS_ZONE[0]), width, nm(T.PMOS_ZONE[1])))
    devices = devices.interacting(zones) - region(layout, cell, "Activ").interacting(
        kdb.Region(kdb.Box(0, nm(T.PSTRIPE[0]), width, nm(T.PSTRIPE[1]))))
    extent = devices.bbox()
    assert extent.left >= nm(ACTIV_KEEP) and extent.right <= width - nm(ACTIV_KEEP)


# DYNAMIC NODES

def schematic_nets():
    nets = set()
    for line in (CELL / "rhd_div2_1.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            nets.update(words[1:5])
    return nets


def test_dynamic_nodes_are_schematic_nets():
    nodes, ties = load_nodes(CELL / "hardening.toml")
    assert {node.net: node.holds_at_clk for node in nodes} == {"A": 1, "B": 1, "QB": 0}
    assert {node.net for node in nodes} <= schematic_nets()
    assert ties == {}


# DIVISION FROM EVERY STATE OF THE THREE DYNAMIC NODES, tt, 1 GHz, schematic devices

PERIOD_NS = 1.0
SAMPLES = range(8, 24)            # before each CLK rise, after a lock window of four output periods


def division_deck(schematic, kit):
    inverter = ROOT / "cells" / "rhd_inv_1" / "rhd_inv_1.spice"
    lines = [
        "* rhd_div2_1 division from every start state",
        f".lib {kit / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} mos_tt",
        ".temp 25",
        f".include {schematic}",
        f".include {inverter}",
        ".param ia=0 ib=0 iqb=0",
        "vdd vdd 0 1.2",
        f"vin in 0 pulse(1.2 0 {PERIOD_NS / 2}n 20p 20p {PERIOD_NS / 2 - 0.02}n {PERIOD_NS}n)",
        "xdrv in clk vdd 0 rhd_inv_1",
        "xdut clk q vdd 0 rhd_div2_1",
        "xl0 q l0 vdd 0 rhd_inv_1",
        "xl1 q l1 vdd 0 rhd_inv_1",
        ".ic v(xdut.a)={ia} v(xdut.b)={ib} v(xdut.qb)={iqb}",
        ".control",
        "set num_threads=1",
    ]
    for code in range(8):
        a, b, qb = ((code >> bit) & 1 for bit in range(3))
        lines += [f"alterparam ia={1.2 * a}", f"alterparam ib={1.2 * b}", f"alterparam iqb={1.2 * qb}",
                  "reset", f"tran 10p {PERIOD_NS * (SAMPLES[-1] + 1)}n"]
        fields = [f"code={code}"]
        for index in SAMPLES:
            at = PERIOD_NS * (index + 0.5) - 0.001
            lines.append(f"meas tran s{index} find v(q) at={at}n")
            fields.append(f"s{index}=$&s{index}")
        lines.append("echo CHAR " + " ".join(fields))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def division_errors(record, vdd=1.2):
    """Samples off by more than 10% of VDD from a rail, or equal to the one before."""
    errors, last = 0, None
    for index in SAMPLES:
        value = record[f"s{index}"]
        level = 1 if value > 0.9 * vdd else 0 if value < 0.1 * vdd else None
        if level is None or level == last:
            errors += 1
        last = level
    return errors


def run_division(tmp_path, schematic):
    from char.spice import kit_root
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = run_deck(division_deck(schematic, kit_root()), tmp_path, "division")
    return {int(record["code"]): division_errors(record) for record in parse_records(text, 8)}


def test_division_errors_count_a_stuck_and_a_slow_output():
    divided = {f"s{index}": 1.2 * (index % 2) for index in SAMPLES}
    assert division_errors(divided) == 0
    stuck = {f"s{index}": 1.2 for index in SAMPLES}
    assert division_errors(stuck) == len(SAMPLES) - 1
    assert division_errors(dict(divided, s12=0.13)) == 1
    assert division_errors(dict(divided, s12=0.11)) == 0
    assert division_errors(dict(divided, s13=1.07)) == 1


def test_schematic_divides_from_every_state(tmp_path):
    errors = run_division(tmp_path, CELL / "rhd_div2_1.spice")
    assert errors == {code: 0 for code in range(8)}


def test_cut_feedback_is_caught(tmp_path):
    text = (CELL / "rhd_div2_1.spice").read_text()
    cut, count = re.subn(r"^(XP0 PA) QB ", r"\1 QBCUT ", text, flags=re.M)
    cut, more = re.subn(r"^(XN0 A) QB ", r"\1 QBCUT ", cut, flags=re.M)
    assert count == more == 1
    schematic = tmp_path / "cut.spice"
    schematic.write_text(cut)
    errors = run_division(tmp_path / "run", schematic)
    assert all(count > 0 for count in errors.values())
