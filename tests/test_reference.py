"""Our own bounds on the characteriser: the kit's tables of sg13g2_inv_1, and our grid between its points."""

from pathlib import Path

import pytest

from char.midpoints import check, within
from char.reference import ReferenceError, compare, summary

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
KIT_MEDIAN = 0.10                 # our bound, since signoff compares with the kit only for a library of kind models


# BOUNDS OF THE MIDPOINT CHECK
@pytest.mark.parametrize("table, spice, expected", [
    (0.105, 0.100, True),
    (0.10501, 0.100, False),
    (0.0951, 0.100, True),
    (0.09499, 0.100, False),
    (0.022, 0.020, True),
    (0.02201, 0.020, False),
    (0.0181, 0.020, True),
    (0.01799, 0.020, False),
])
def test_within_five_percent_or_two_ps(table, spice, expected):
    assert within(table, spice) is expected


def test_summary_of_no_entry_fails():
    with pytest.raises(ReferenceError):
        summary([])


def test_summary_is_median_and_largest_of_magnitudes():
    rows = [("cell_rise", "A-Y", 0, 0, 1.0, 1.0, error) for error in (-0.30, 0.02, -0.05)]

    assert summary(rows) == (pytest.approx(0.05), pytest.approx(0.30))


# KIT CELL
def test_kit_inverter_median_error_within_ten_percent(tmp_path):
    rows = compare("sg13g2_inv_1", "tt", EXTRACTED / "sg13g2_inv_1.spice", tmp_path)
    median, largest = summary(rows)

    assert len(rows) == 4 * 7 * 7
    assert median <= KIT_MEDIAN


# OUR GRID BETWEEN ITS POINTS, which signoff checks only at grid points
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_inverter_tables_hold_between_grid_points(corner, tmp_path):
    rows = check("rhd_inv_1", corner, EXTRACTED / "rhd_inv_1.spice", tmp_path)

    assert [row for row in rows if not row[6]] == []


# BESIDE THE KIT
def _our_inverter():
    from char.corners import load_corners
    from char.liberty_read import read

    return read(ROOT / "build" / "lib" / "tt" / f"{load_corners()['tt'].liberty}.lib").one("cell", "rhd_inv_1")


def test_beside_reads_a_point_of_the_tables():
    from char.beside import figures

    values = figures(_our_inverter(), "Y", "A", 0.07, 0.008)

    assert values["area_um2"] == pytest.approx(7.2576)
    assert 0 < values["cell_fall_ps"] < values["cell_fall_ps"] + values["fall_transition_ps"]


def test_beside_without_the_arc_fails():
    from char.beside import figures
    from char.liberty_read import LibertyError

    with pytest.raises(LibertyError, match="no single arc"):
        figures(_our_inverter(), "Y", "B", 0.07, 0.008)


@pytest.mark.parametrize("slew, load", [(0.46, 0.008), (0.07, 0.046)])
def test_beside_just_past_our_tables_fails(slew, load):
    from char.beside import figures
    from char.table import TableError

    with pytest.raises(TableError):
        figures(_our_inverter(), "Y", "A", slew, load)
