"""rhd_presc23_1: the drawn cell, its pins, its Metal2 band and its inner strap."""

import importlib.util

import klayout.db as kdb
import pytest

from benches.qcrit import load_nodes
from char.corners import load_corners
from layout.cells import ROOT
from layout.draw import build
from layout.geometry import layer, nm, read_cell, region
from layout.template import TemplateError, strap_contacts
from tech import template as T
from tech.sg13g2_rhd import RULES as R
from tests.test_div2_cell import labels, pin_metal, pmos_gate_widths

SITES = 32
PAD = (R["V1.a"] + 2 * R["V1.c"], R["V1.a"] + 2 * R["V1.c1"])
VIA_Y = 4.20
PIN_TOP = 4.60
PIN_SPACING = 1.50
METAL2 = (0.43, 3.73)
ACTIV_KEEP = 0.18                 # pSD.c and pSD.d beside rhd_tap
PITCH = 0.40


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = tmp_path_factory.mktemp("presc23")
    build("rhd_presc23_1", core_dir=root / "core", gds_dir=root / "gds")
    return read_cell(root / "gds" / "rhd_presc23_1.gds", "rhd_presc23_1", AssertionError)


def test_width(drawn):
    layout, cell = drawn
    width = cell.bbox_per_layer(layer(layout, "prBoundary")).width() * layout.dbu
    assert width == pytest.approx(SITES * T.SITE_WIDTH)


def placement():
    module = {}
    exec((ROOT / "cells" / "rhd_presc23_1" / "placement.py").read_text(), module)
    return module


def test_rows_line_up_on_the_column_pitch(drawn):
    module = placement()
    for strip, columns in enumerate(module["STRIPS"]):
        xs = [module["X"][(strip, index)] for index in range(len(columns))]
        assert [b - a for a, b in zip(xs, xs[1:])] == pytest.approx([PITCH] * (len(xs) - 1))
    layout, cell = drawn
    width = nm(SITES * T.SITE_WIDTH)
    zones = kdb.Region(kdb.Box(0, nm(T.NMOS_ZONE[0]), width, nm(T.NMOS_ZONE[1])))
    zones.insert(kdb.Box(0, nm(T.PMOS_ZONE[0]), width, nm(T.PMOS_ZONE[1])))
    contacts = region(layout, cell, "Cont").inside(zones)
    columns = {nm(x + T.PADDING) for x in module["X"].values()}
    assert not contacts.is_empty()
    assert {shape.bbox().center().x for shape in contacts.each()} <= columns


def test_pins_reach_the_via_row_and_stand_apart(drawn):
    layout, cell = drawn
    spots = labels(layout, cell)
    assert {"CLK", "MC", "Q"} <= set(spots)
    for net in ("CLK", "MC", "Q"):
        assert pin_metal(layout, cell, spots[net]).bbox().top >= nm(PIN_TOP)
    for a, b in (("CLK", "MC"), ("CLK", "Q"), ("MC", "Q")):
        assert abs(spots[a][0] - spots[b][0]) >= nm(PIN_SPACING)


@pytest.mark.parametrize("net", ["CLK", "MC", "Q"])
def test_each_pin_takes_a_via1_pad_with_space_on_both_sides(drawn, net):
    layout, cell = drawn
    pin = pin_metal(layout, cell, labels(layout, cell)[net])
    others = region(layout, cell, "Metal1").merged() - pin
    x = pin.bbox().center().x
    pad = kdb.Region(kdb.Box(x - nm(PAD[0] / 2), nm(VIA_Y - PAD[1] / 2), x + nm(PAD[0] / 2), nm(VIA_Y + PAD[1] / 2)))
    assert (pad & others).is_empty()
    assert pad.separation_check(others, nm(R["M1.b"])).is_empty()


def test_pmos_gates_with_the_narrow_keepers(drawn):
    assert pmos_gate_widths(*drawn) == [0.30] * 4 + [1.24] * 12


def test_metal2_stays_in_its_band(drawn):
    layout, cell = drawn
    extent = region(layout, cell, "Metal2").bbox()
    assert not extent.empty()
    assert extent.bottom >= nm(METAL2[0]) and extent.top <= nm(METAL2[1])


def test_device_activ_keeps_off_the_side_edges(drawn):
    layout, cell = drawn
    width = nm(SITES * T.SITE_WIDTH)
    zones = kdb.Region(kdb.Box(0, nm(T.NMOS_ZONE[0]), width, nm(T.NMOS_ZONE[1])))
    zones.insert(kdb.Box(0, nm(T.PMOS_ZONE[0]), width, nm(T.PMOS_ZONE[1])))
    devices = region(layout, cell, "Activ").interacting(region(layout, cell, "GatPoly")).interacting(zones)
    devices -= region(layout, cell, "Activ").interacting(kdb.Region(kdb.Box(0, nm(T.PSTRIPE[0]), width, nm(T.PSTRIPE[1]))))
    extent = devices.bbox()
    assert extent.left >= nm(ACTIV_KEEP) and extent.right <= width - nm(ACTIV_KEEP)


def test_inner_strap_sits_on_a_supply_column_and_holds_the_contact_gap(drawn):
    module = placement()
    width = SITES * T.SITE_WIDTH
    with pytest.raises(TemplateError, match="RH.GR.d"):
        strap_contacts(width)
    (strap,) = module["INNER_STRAPS"]
    assert len(strap_contacts(width, [strap + T.PADDING])) == 3
    column = [key for key, x in module["X"].items() if x == strap]
    assert [module["STRIPS"][strip][index] for strip, index in column] == [("d", "VSS", "VDD")]

    layout, cell = drawn
    x = nm(strap + T.PADDING)
    line = kdb.Region(kdb.Box(x - 1, 0, x + 1, nm(T.CELL_HEIGHT)))
    assert region(layout, cell, "Metal1").merged().interacting(line).count() == 2
    stripes = kdb.Region(kdb.Box(0, nm(T.PSTRIPE[0]), nm(width), nm(T.PSTRIPE[1])))
    stripes.insert(kdb.Box(0, nm(T.NSTRIPE[0]), nm(width), nm(T.NSTRIPE[1])))
    assert region(layout, cell, "Cont").inside(stripes).interacting(line).count() == 2


# DYNAMIC NODES

def test_dynamic_nodes_are_schematic_nets():
    folder = ROOT / "cells" / "rhd_presc23_1"
    nets = set()
    for line in (folder / "rhd_presc23_1.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            nets.update(words[1:5])
    nodes, ties = load_nodes(folder / "hardening.toml")

    assert {node.net: node.holds_at_clk for node in nodes} == {"A1": 1, "B1": 1, "S1": 0, "A2": 1, "B2": 1, "S2": 0}
    assert {node.net for node in nodes} <= nets
    assert ties == {}


# DIVISION FROM EVERY START OF THE DYNAMIC NODES, a design check on the schematic

def start_check():
    spec = importlib.util.spec_from_file_location("presc23_start", ROOT / "cells" / "rhd_presc23_1" / "start.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_start_of_the_six_nodes_is_listed():
    starts = start_check().starts()

    assert len(starts) == len(set(starts)) == 64
    assert all(len(start) == 6 and set(start) <= {"0", "1"} for start in starts)


def test_start_deck_sets_every_node_and_the_mode():
    check = start_check()
    text = check.deck(ROOT / "cells" / "rhd_presc23_1" / "rhd_presc23_1.spice", load_corners()["tt"], "div3", False,
                      ["s101010"])

    assert ".ic v(xdut_s101010.a1)=1.2 v(xdut_s101010.b1)=0 v(xdut_s101010.s1)=1.2 v(xdut_s101010.a2)=0 " \
           "v(xdut_s101010.b2)=1.2 v(xdut_s101010.s2)=0" in text
    assert "xdut_s101010 clk_s101010 vdd q_s101010 vdd 0 rhd_presc23_1" in text


@pytest.mark.parametrize("planted, wrong", [(False, False), (True, True)])
def test_schematic_divides_and_a_cut_feedback_does_not(tmp_path, planted, wrong):
    check = start_check()
    netlist = ROOT / "cells" / "rhd_presc23_1" / "rhd_presc23_1.spice"
    if planted:
        # PLANTED BUG: the first stage reads VSS in place of S1, so with MC low S1 never leaves its high level
        text = netlist.read_text().replace("XP2 P2 S1 P1", "XP2 P2 VSS P1").replace("XN0 A1 S1 VSS", "XN0 A1 VSS VSS")
        assert text != netlist.read_text()
        netlist = tmp_path / "cut.spice"
        netlist.write_text(text)
    results = check.run_group((str(netlist), load_corners()["tt"], "div2", True, ["s000000"], tmp_path / "run"))

    assert [(mode, high) for mode, high, _ in results] == [("div2", True)]
    assert (results[0][2].ratio_error > 0) == wrong
