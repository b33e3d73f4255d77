"""The dq bench's hand check: the comparison at its bounds, the Liberty look-up and the printed figures."""

from pathlib import Path

import pytest

from benches.dq_check import HIGH, LOW, SKEW, DqCheckError, bench_figures, compare, liberty_sums
from char.liberty_read import LibertyError, read

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "build" / "lib" / "tt" / "rhd_tt_1p20V_25C.lib"

SUMS = {"rise": (0.13, 0.24, 0.37), "fall": (0.16, 0.18, 0.34)}


def scaled(rise, fall):
    return {"rise": rise * SUMS["rise"][2], "fall": fall * SUMS["fall"][2]}


def test_inside_both_bounds():
    ratios = compare(scaled(1.07, 1.07), SUMS)

    assert ratios["rise"] == pytest.approx(1.07)
    assert ratios["fall"] == pytest.approx(1.07)


@pytest.mark.parametrize("ratio", [HIGH + 0.001, LOW - 0.001])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_just_past_a_ratio_bound_fails(ratio, edge):
    bench = scaled(1.0, 1.0)
    bench[edge] = ratio * SUMS[edge][2]
    with pytest.raises(DqCheckError, match="outside"):
        compare(bench, SUMS)


def test_factor_of_two_fails():
    with pytest.raises(DqCheckError, match="outside"):
        compare(scaled(2.0, 2.0), SUMS)


def test_skew_just_past_its_bound_fails():
    rise, fall = SUMS["rise"][2], SUMS["fall"][2]
    compare({"rise": rise + SKEW * 0.99, "fall": fall}, SUMS)
    with pytest.raises(DqCheckError, match="rise less fall"):
        compare({"rise": rise + SKEW * 1.01, "fall": fall}, SUMS)
    with pytest.raises(DqCheckError, match="rise less fall"):
        compare({"rise": rise, "fall": fall + SKEW * 1.01}, SUMS)


def test_swapped_data_edges_fail():
    rise, fall = 1.05 * SUMS["rise"][2], 1.05 * SUMS["fall"][2]
    compare({"rise": rise, "fall": fall}, SUMS)
    with pytest.raises(DqCheckError):
        compare({"rise": fall, "fall": rise}, SUMS)


def test_liberty_sums_at_the_grid():
    from char.liberty_read import table

    cell = read(LIBERTY).one("cell", "rhd_dfftg_1")
    setup = [group for group in cell.one("pin", "D").find("timing")
             if group.attributes.get("timing_type") == "setup_rising"][0]
    sums = liberty_sums(read(LIBERTY), d_slews=(0.07, 0.07), clk_slew=0.07)

    assert sums["rise"][0] == pytest.approx(table(setup.one("rise_constraint"))[2][1][1])
    assert sums["fall"][0] == pytest.approx(table(setup.one("fall_constraint"))[2][1][1])
    assert sums["rise"][2] == pytest.approx(sums["rise"][0] + sums["rise"][1])


def test_missing_liberty_cell_fails():
    with pytest.raises(LibertyError, match="rhd_dffc2_1"):
        liberty_sums(read(LIBERTY), cell="rhd_dffc2_1")


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        read(tmp_path / "none.lib")


def test_figures_from_both_printed_forms():
    deck = "rhd_dfftg_1_dq_rise_ps = 397.515\nrhd_dfftg_1_dq_fall_ps = 366.98\n"
    summary = "dq tt: m_vdd=1.2, rhd_dfftg_1_dq_rise_ps=397.51, rhd_dfftg_1_dq_fall_ps=366.98, x=1"

    assert bench_figures(deck) == pytest.approx({"rise": 0.397515, "fall": 0.36698})
    assert bench_figures(summary) == pytest.approx({"rise": 0.39751, "fall": 0.36698})


def test_missing_figure_fails():
    with pytest.raises(DqCheckError, match="0 values of rhd_dfftg_1_dq_fall_ps"):
        bench_figures("rhd_dfftg_1_dq_rise_ps = 397.5\n")


def test_garbled_figure_fails():
    with pytest.raises(DqCheckError, match="not a number"):
        bench_figures("rhd_dfftg_1_dq_rise_ps = 39x7\nrhd_dfftg_1_dq_fall_ps = 367\n")
