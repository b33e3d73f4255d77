"""Guard stripe resistance to the rails, from contact spacing and from a cell's GDS."""

import math
from pathlib import Path

import klayout.db as kdb
import pytest

from benches.ring import CONT_OHM, RingError, cell_figures, stripe_resistance
from layout.geometry import box, layer
from tests.planted import patched_module

LIMIT = 70.0                      # ohm, the ring rows (70 mV at 1 mA)
CASES = Path(__file__).parent / "cases"
WIDTH = 0.39                      # 20 ohm per um of stripe with ACTIV_OHM_SQ 7.8


def total(length, contacts, width=WIDTH):
    path, shared = stripe_resistance(length, contacts, width)
    return path + CONT_OHM / shared


# SPACING
@pytest.mark.parametrize("length, contacts, expected", [
    (2.6, [2.425], 70.5),
    (2.6, [2.375], 69.5),
    (12.1, [0.1, 12.0], 70.5),
    (11.9, [0.1, 11.8], 69.5),
])
def test_gap_either_side_of_the_limit(length, contacts, expected):
    figure = total(length, contacts)

    assert figure == pytest.approx(expected)
    assert (figure > LIMIT) == (expected > LIMIT)


@pytest.mark.parametrize("contacts", [[0.1, 2.1, 5.1], [0.1, 3.1, 5.1], [5.1, 0.1, 3.1]])
def test_longer_inner_gap_is_worst_in_any_order(contacts):
    assert stripe_resistance(5.2, contacts, WIDTH) == pytest.approx((15.0, 2))


@pytest.mark.parametrize("contacts", [[1.0], [0.5]])
def test_longer_open_end_is_worst_at_either_end(contacts):
    assert stripe_resistance(1.5, contacts, WIDTH) == pytest.approx((20.0, 1))


def test_open_end_and_inner_gap_weigh_their_contact_share():
    assert stripe_resistance(5.0, [0.5, 4.5], WIDTH) == pytest.approx((10.0, 1))
    assert stripe_resistance(5.6, [0.5, 5.1], WIDTH) == pytest.approx((23.0, 2))


def test_no_contact():
    with pytest.raises(RingError, match="no contact"):
        stripe_resistance(2.6, [], WIDTH)


@pytest.mark.parametrize("width", [-WIDTH, 0.0])
def test_stripe_without_width(width):
    with pytest.raises(RingError):
        stripe_resistance(2.6, [1.3], width)


@pytest.mark.parametrize("contacts", [[3.0], [-0.5, 1.3]])
def test_contact_off_the_stripe(contacts):
    with pytest.raises(RingError):
        stripe_resistance(2.6, contacts, WIDTH)


# CELL FIGURES
def edited(gds_dir, tmp_path, name, cut=(), add=()):
    """Copy of a built cell with (layer, box) pieces cut from or added to it."""
    layout = kdb.Layout()
    layout.read(str(gds_dir / f"{name}.gds"))
    cell = layout.cell(name)
    for layer_name, corners in cut:
        index = layer(layout, layer_name)
        shapes = kdb.Region(cell.shapes(index)) - kdb.Region(box(*corners))
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes)
    for layer_name, corners in add:
        cell.shapes(layer(layout, layer_name)).insert(box(*corners))
    target = tmp_path / f"{name}.gds"
    layout.write(str(target))
    return target


@pytest.mark.parametrize("name", ["rhd_fill_1", "rhd_tap", "rhd_inv_1"])
def test_built_cells_give_both_figures(gds_dir, name):
    figures = cell_figures(gds_dir / f"{name}.gds", name)

    assert sorted(figures) == [f"{name}_nstripe_ohm", f"{name}_pstripe_ohm"]
    assert all(math.isfinite(value) and value > CONT_OHM for value in figures.values())


# The inverter's straps are 0.16 wide at the P+ contacts, at x 0.09..0.25 and 1.19..1.35
@pytest.mark.parametrize("widened", [(1.00, 1.80, 1.19, 2.10), (0.25, 1.80, 0.44, 2.10)])
def test_narrower_strap_is_worst_on_either_side(gds_dir, tmp_path, widened):
    plain = cell_figures(gds_dir / "rhd_inv_1.gds", "rhd_inv_1")["rhd_inv_1_pstripe_ohm"]
    gds = edited(gds_dir, tmp_path, "rhd_inv_1", add=[("Metal1", widened)])

    assert cell_figures(gds, "rhd_inv_1")["rhd_inv_1_pstripe_ohm"] == pytest.approx(plain)


def test_missing_gds(tmp_path):
    with pytest.raises(RingError, match="missing"):
        cell_figures(tmp_path / "rhd_fill_1.gds", "rhd_fill_1")


def test_garbled_gds(tmp_path):
    gds = tmp_path / "rhd_fill_1.gds"
    gds.write_text("not a layout\n")

    with pytest.raises(RingError, match="no readable layout"):
        cell_figures(gds, "rhd_fill_1")


def test_gds_without_the_cell(gds_dir):
    with pytest.raises(RingError, match="holds no cell"):
        cell_figures(gds_dir / "rhd_fill_1.gds", "rhd_inv_1")


# The filler's P+ stripe contact is at x 0.16..0.32, y 1.87..2.03
def test_contact_without_strap_metal(gds_dir, tmp_path):
    gds = edited(gds_dir, tmp_path, "rhd_fill_1", cut=[("Metal1", (0.13, 1.84, 0.35, 2.06))])

    with pytest.raises(RingError, match="pstripe contact at x 0.240 is not strapped"):
        cell_figures(gds, "rhd_fill_1")


def test_strap_cut_from_its_rail(gds_dir, tmp_path):
    gds = edited(gds_dir, tmp_path, "rhd_inv_1", cut=[("Metal1", (0.00, 1.30, 0.25, 1.40))])

    with pytest.raises(RingError, match="pstripe contact at x 0.170 is not strapped"):
        cell_figures(gds, "rhd_inv_1")


def test_stripe_without_contact(gds_dir, tmp_path):
    gds = edited(gds_dir, tmp_path, "rhd_fill_1", cut=[("Cont", (0.00, 2.58, 0.48, 2.88))])

    with pytest.raises(RingError, match="no contact"):
        cell_figures(gds, "rhd_fill_1")


# HAND SUM OF THE FILLER'S P+ STRIPE
# Drawn sizes of rhd_fill_1, in um: stripe Activ 0.48 long and 0.30 high (y 1.80..2.10), one contact
# centred at x 0.24, y 1.95, strapped by Metal1 0.16 wide (x 0.16..0.32) down to the VSS rail centre at y 0.
FILL_STRIPE = 0.24 * 7.8 / 0.30                   # half the stripe on each side of the contact, one path
FILL_STRAP = 0.135 * 1.95 / 0.16
FILL_HAND = FILL_STRIPE + 22.0 + FILL_STRAP       # 29.89 ohm

# Tighter than the strap term, which is 5.5% of the sum, so a doubled strap fails as well.
HAND_TOLERANCE = 0.005


def test_filler_pstripe_beside_its_hand_sum(gds_dir):
    figure = cell_figures(gds_dir / "rhd_fill_1.gds", "rhd_fill_1")["rhd_fill_1_pstripe_ohm"]

    assert figure == pytest.approx(FILL_HAND, rel=HAND_TOLERANCE)


@pytest.mark.parametrize("patch", ["ring_strap_doubled", "ring_stripe_halved"])
def test_planted_ring_bugs_miss_the_hand_sum(gds_dir, tmp_path, patch):
    planted = patched_module(CASES / f"{patch}.patch", "benches/ring.py", tmp_path)

    figure = planted.cell_figures(gds_dir / "rhd_fill_1.gds", "rhd_fill_1")["rhd_fill_1_pstripe_ohm"]

    assert figure != pytest.approx(FILL_HAND, rel=HAND_TOLERANCE)
