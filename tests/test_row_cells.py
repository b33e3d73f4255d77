"""The buffer, tie and wider filler cells: edge keep-outs, pin reach and Via1 room on every pin."""

import klayout.db as kdb
import pytest

from layout.draw import DrawError, build, draw_stack
from layout.geometry import add_box, box, layer, new_layout, nm, read_cell, region
from tech import template as T
from tech.sg13g2_rhd import RULES as R

CELLS = ("rhd_buf_1", "rhd_tiehi", "rhd_tielo", "rhd_fill_2", "rhd_fill_4")
PINS = {"rhd_buf_1": ("A", "X"), "rhd_tiehi": ("HI",), "rhd_tielo": ("LO",)}
SITES = {"rhd_buf_1": 5, "rhd_tiehi": 3, "rhd_tielo": 4, "rhd_fill_2": 2, "rhd_fill_4": 4}

SIGNAL_KEEP = 0.47                # M1.e from two abutted edge straps of 0.25
SUPPLY_REACH = 0.39               # a narrow strap and the supply Metal1 joined to it stay within 0.30
CONTACT_REACH = 0.41              # a source contact 0.18 from the edge (pSD.c, pSD.d beside rhd_tap)
WIDE_RUN = 1.0                    # M1.e applies to runs longer than this
PAD = (R["V1.a"] + 2 * R["V1.c"], R["V1.a"] + 2 * R["V1.c1"])
VIA_Y = 4.20
PIN_TOP = 4.60
PIN_SPACING = 0.80


class Cell:
    def __init__(self, gds, name):
        self.layout, self.cell = read_cell(gds, name, AssertionError)
        self.width = self.cell.bbox_per_layer(layer(self.layout, "prBoundary")).width() * self.layout.dbu
        self.metal = region(self.layout, self.cell, "Metal1").merged()
        rails = kdb.Region()
        for y in (T.VSS_Y, T.VDD_Y):
            rails.insert(box(0, y - 0.01, self.width, y + 0.01))
        self.supply = self.metal.interacting(rails)
        self.signal = self.metal.not_interacting(rails)

    def pin(self, net):
        texts = self.cell.begin_shapes_rec(layer(self.layout, "Metal1.text"))
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text() and shape.text.string == net:
                text = shape.text.transformed(texts.trans())
                return self.signal.interacting(kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
            texts.next()
        raise AssertionError(f"{self.cell.name} has no label {net}")


def pad_spots(metal, pin, width, y, keep=SIGNAL_KEEP):
    """Via1 centres at height Y on PIN whose Metal1 pad keeps M1.b from all other METAL and KEEP from the edges."""
    others = metal - pin
    spots = []
    low, high = pin.bbox().left, pin.bbox().right
    for x in range(low, high + 1, 5):
        if kdb.Region(kdb.Box(x - 1, nm(y) - 1, x + 1, nm(y) + 1)).inside(pin).is_empty():
            continue
        pad = kdb.Box(x - nm(PAD[0] / 2), nm(y - PAD[1] / 2), x + nm(PAD[0] / 2), nm(y + PAD[1] / 2))
        if pad.left < nm(keep) or pad.right > nm(width - keep):
            continue
        area = kdb.Region(pad)
        if (area & others).is_empty() and area.separation_check(others, nm(R["M1.b"])).is_empty():
            spots.append(x * 0.001)
    return spots


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("row_cells")
    for name in CELLS:
        build(name, core_dir=root / "core", gds_dir=root / "gds")
    return {name: Cell(root / "gds" / f"{name}.gds", name) for name in CELLS}


# BUILT CELLS

@pytest.mark.parametrize("name", CELLS)
def test_width(built, name):
    assert built[name].width == pytest.approx(SITES[name] * T.SITE_WIDTH)


@pytest.mark.parametrize("name", CELLS)
def test_signal_metal_keeps_off_the_side_edges(built, name):
    cell = built[name]
    extent = cell.signal.bbox()

    assert (extent.empty() and name.startswith("rhd_fill")) or (
        extent.left >= nm(SIGNAL_KEEP) and extent.right <= nm(cell.width - SIGNAL_KEEP))


@pytest.mark.parametrize("name", CELLS)
def test_supply_metal_stays_beside_its_strap(built, name):
    cell = built[name]
    middle = cell.supply & kdb.Region(box(SUPPLY_REACH, T.RAIL_WIDTH / 2, cell.width - SUPPLY_REACH,
                                          T.VDD_Y - T.RAIL_WIDTH / 2))
    for piece in middle.each():
        extent = piece.bbox()
        near_left = extent.right <= nm(CONTACT_REACH)
        near_right = extent.left >= nm(cell.width - CONTACT_REACH)
        assert near_left or near_right, f"supply Metal1 at {extent} of {name}"
        assert extent.height() < nm(WIDE_RUN)


@pytest.mark.parametrize("name, net", [(name, net) for name, nets in PINS.items() for net in nets])
def test_pin_reaches_the_via_row(built, name, net):
    assert built[name].pin(net).bbox().top >= nm(PIN_TOP)


@pytest.mark.parametrize("name, net", [(name, net) for name, nets in PINS.items() for net in nets])
def test_pin_takes_a_via_pad_at_the_via_row(built, name, net):
    cell = built[name]

    assert pad_spots(cell.metal, cell.pin(net), cell.width, VIA_Y)


def test_buffer_pins_stand_apart(built):
    cell = built["rhd_buf_1"]
    row = kdb.Region(box(0, VIA_Y - 0.01, cell.width, VIA_Y + 0.01))
    centres = [(cell.pin(net) & row).bbox().center().x for net in PINS["rhd_buf_1"]]

    assert abs(centres[1] - centres[0]) >= nm(PIN_SPACING)


# PAD SEARCH, on a pin column at x 0.59..0.75 with other Metal1 ending at 0.41 on its left

def pad_case(right_edge):
    layout = new_layout()
    cell = layout.create_cell("case")
    add_box(layout, cell, "Metal1", 0.59, 3.40, 0.75, 4.60)
    add_box(layout, cell, "Metal1", 0.25, 3.40, 0.41, 4.40)
    add_box(layout, cell, "Metal1", right_edge, 3.40, right_edge + 0.16, 4.40)
    metal = region(layout, cell, "Metal1").merged()
    pin = metal.interacting(kdb.Region(box(0.60, 4.50, 0.61, 4.51)))
    return metal, pin


def test_pad_fits_with_m1b_on_both_sides():
    metal, pin = pad_case(0.59 + PAD[0] + R["M1.b"])

    assert pad_spots(metal, pin, 2.40, VIA_Y) == [pytest.approx(0.695)]


def test_pad_misses_just_short_of_m1b():
    metal, pin = pad_case(0.59 + PAD[0] + R["M1.b"] - 0.005)

    assert pad_spots(metal, pin, 2.40, VIA_Y) == []


@pytest.mark.parametrize("keep", [0.59, 0.595])
def test_pad_keeps_off_the_side_edge(keep):
    metal, pin = pad_case(0.59 + PAD[0] + R["M1.b"])

    assert bool(pad_spots(metal, pin, 2.40, VIA_Y, keep=keep)) == (keep <= 0.59)


def test_pad_search_off_the_pin_finds_nothing():
    metal, pin = pad_case(1.20)

    assert pad_spots(metal, pin, 2.40, 3.00) == []


# STACK OPTIONS OF THE GENERATOR

def drawn(stack):
    layout = new_layout()
    cell = layout.create_cell("case")
    draw_stack(layout, cell, stack)
    return layout, cell


def test_gaps_of_their_own_on_each_side_of_a_gate():
    layout, cell = drawn({"row": "n", "x": 0.0, "w": 0.60, "items": ["VSS", "A", "Y"], "gaps": [0.11, 0.32]})
    contacts = sorted({contact.bbox().left for contact in region(layout, cell, "Cont").each()
                       if contact.bbox().top < nm(T.NMOS_ZONE[1])})
    gate = (region(layout, cell, "GatPoly") & region(layout, cell, "Activ")).bbox()

    assert contacts == [nm(0.07), nm(0.07 + 0.16 + 0.11 + 0.13 + 0.32)]
    assert (gate.left, gate.right) == (nm(0.34), nm(0.47))


@pytest.mark.parametrize("gaps", [[0.11], [0.11, 0.32, 0.11], [0.11, 0.105]])
def test_gaps_of_the_wrong_count_or_under_cnt_f_fail(gaps):
    with pytest.raises(DrawError, match="Cnt.f"):
        drawn({"row": "n", "x": 0.0, "w": 0.60, "items": ["VSS", "A", "Y"], "gaps": gaps})


@pytest.mark.parametrize("rail, reaches", [(True, True), (False, False)])
def test_source_metal_reaches_the_rail_unless_told(rail, reaches):
    layout, cell = drawn({"row": "p", "x": 0.0, "w": 0.74, "items": ["VDD", "A", "Y"], "rail": rail})
    source = region(layout, cell, "Metal1").merged().interacting(kdb.Region(box(0.14, 3.60, 0.16, 3.62)))

    assert (source.bbox().top >= nm(T.VDD_Y)) == reaches


# NARROW GATES

KEEPER = {"row": "p", "x": 0.0, "w": 1.24, "gap": 0.255, "items": ["QB", "CLK", "K", "Q", "VDD"],
          "widths": [1.24, 0.30]}


def contact_columns(layout, cell):
    columns = {}
    for contact in region(layout, cell, "Cont").each():
        if contact.bbox().bottom >= nm(T.PMOS_ZONE[0]):
            columns.setdefault(contact.bbox().left, []).append(contact.bbox().bottom)
    return [len(rows) for _, rows in sorted(columns.items())]


def test_narrow_gate_steps_down_at_its_contacted_diffusion():
    layout, cell = drawn(KEEPER)
    activ = region(layout, cell, "Activ").merged()
    poly = region(layout, cell, "GatPoly")
    narrow_gate = poly.interacting(kdb.Region(box(1.345, 3.30, 1.355, 3.40)))
    wide = activ - kdb.Region(box(0.0, T.PMOS_ZONE[0], 5.0, T.PMOS_ZONE[0] + 0.30))
    k_contact = 0.07 + 0.16 + 0.255 + 0.13 + 0.255

    assert activ.count() == 1
    assert contact_columns(layout, cell) == [3, 3, 1]
    assert wide.bbox().right == nm(k_contact + 0.16 + 0.07)
    assert (narrow_gate & activ).bbox().height() == nm(0.30)
    assert narrow_gate.bbox().top == nm(T.PMOS_ZONE[0] + 0.30 + R["Gat.c"])
    assert narrow_gate.separation_check(wide, nm(0.185)).is_empty()
    assert not narrow_gate.separation_check(wide, nm(0.186)).is_empty()


def test_narrow_gate_may_come_first():
    layout, cell = drawn(dict(KEEPER, items=["VDD", "Q", "K", "CLK", "QB"], widths=[0.30, 1.24]))

    assert contact_columns(layout, cell) == [1, 3, 3]


@pytest.mark.parametrize("gap, fits", [(R["Cnt.c"] + R["Gat.d"], True), (R["Cnt.c"] + R["Gat.d"] - 0.005, False)])
def test_step_holds_gat_d_from_the_narrow_gate(gap, fits):
    stack = dict(KEEPER, gap=gap)
    if fits:
        drawn(stack)
    else:
        with pytest.raises(DrawError, match="Gat.d"):
            drawn(stack)


@pytest.mark.parametrize("width, fits", [(0.30, True), (0.295, False), (1.24, True), (1.245, False)])
def test_narrow_width_lies_between_one_contact_and_the_stack(width, fits):
    stack = dict(KEEPER, widths=[1.24, width])
    if fits:
        drawn(stack)
    else:
        with pytest.raises(DrawError, match="outside"):
            drawn(stack)


@pytest.mark.parametrize("widths", [[0.30], [1.24, 0.30, 0.30], [1.24, "0.30"], [1.24, None], [1.24, True], "1.24 0.30"])
def test_garbled_width_lists_fail(widths):
    with pytest.raises(DrawError, match="one width"):
        drawn(dict(KEEPER, widths=widths))


def test_step_at_a_diffusion_without_contact_fails():
    with pytest.raises(DrawError, match="no contact"):
        drawn(dict(KEEPER, items=["QB", "CLK", "~K", "Q", "VDD"]))
