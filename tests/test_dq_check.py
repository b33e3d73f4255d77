"""The dq bench: its hand check against Liberty, and the pick of the least D-Q from the deck's points."""

import re
from pathlib import Path

import pytest

from benches import dq_pick
from benches.dq_check import HIGH, LOW, SKEW, DqCheckError, bench_figures, compare, liberty_sums
from benches.dq_pick import EDGES, HEADER, DqPickError, figures, read_points
from char.liberty_read import LibertyError, read
from tests.planted import patched_module

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBERTY = ROOT / "build" / "lib" / "tt" / "rhd_tt_1p20V_25C.lib"
COMMITTED = ROOT / "lib" / "rhd_tt_1p20V_25C.lib"

SUMS = {"rise": (0.13, 0.24, 0.37), "fall": (0.16, 0.18, 0.34)}


def scaled(rise, fall):
    return {"rise": rise * SUMS["rise"][2], "fall": fall * SUMS["fall"][2]}


# COMPARISON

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


@pytest.mark.parametrize("sums", [SUMS, {"rise": (0.11, 0.21, 0.32), "fall": (0.15, 0.165, 0.315)}])
def test_swapped_data_edges_fail(sums):
    rise, fall = 1.06 * sums["rise"][2], 1.06 * sums["fall"][2]
    compare({"rise": rise, "fall": fall}, sums)
    with pytest.raises(DqCheckError):
        compare({"rise": fall, "fall": rise}, sums)


# LIBERTY LOOK-UP

GRID = (2, 2)                     # 0.07 ns clock slew and 0.008 pF, beside the bench's operating point


def committed_table(kind):
    """index_1, index_2 and rows of one table of rhd_dfftg_1's Q pin, read from the committed text."""
    text = COMMITTED.read_text()
    cell = text[text.index("cell (rhd_dfftg_1)"):]
    pin = cell[cell.index("pin (Q)"):]
    group = pin[pin.index(f"{kind} ("):]
    group = group[:group.index("}")]

    def numbers(words):
        return [float(word) for word in words.split(",")]

    index_1 = numbers(re.search(r'index_1 \("([^"]*)"\)', group)[1])
    index_2 = numbers(re.search(r'index_2 \("([^"]*)"\)', group)[1])
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', group[group.index("values"):])]
    return index_1, index_2, rows


def check_clock_to_q_at_the_grid(sums_of):
    i, j = GRID
    rise, fall = committed_table("cell_rise"), committed_table("cell_fall")
    slew, load = rise[0][i], rise[1][j]
    assert rise[2][i][j] != fall[2][i][j], "the grid point cannot tell a swap"

    sums = sums_of(read(COMMITTED), d_slews=(slew, slew), clk_slews=(slew, slew), load=load)

    assert sums["rise"][1] == rise[2][i][j]
    assert sums["fall"][1] == fall[2][i][j]


def test_clock_to_q_at_a_grid_point():
    check_clock_to_q_at_the_grid(liberty_sums)


@pytest.mark.parametrize("patch", ["dq_check_swapped_clock_to_q", "dq_check_halved_clock_to_q"])
def test_planted_clock_to_q_bugs_miss_the_grid(tmp_path, patch):
    planted = patched_module(CASES / f"{patch}.patch", "benches/dq_check.py", tmp_path)

    with pytest.raises(AssertionError):
        check_clock_to_q_at_the_grid(planted.liberty_sums)


def test_setup_at_a_grid_point():
    from char.liberty_read import table

    cell = read(LIBERTY).one("cell", "rhd_dfftg_1")
    setup = [group for group in cell.one("pin", "D").find("timing")
             if group.attributes.get("timing_type") == "setup_rising"][0]
    sums = liberty_sums(read(LIBERTY), d_slews=(0.07, 0.07), clk_slews=(0.07, 0.07))

    assert sums["rise"][0] == pytest.approx(table(setup.one("rise_constraint"))[2][1][1])
    assert sums["fall"][0] == pytest.approx(table(setup.one("fall_constraint"))[2][1][1])
    assert sums["rise"][2] == pytest.approx(sums["rise"][0] + sums["rise"][1])


def test_missing_liberty_cell_fails():
    with pytest.raises(LibertyError, match="rhd_dffc2_1"):
        liberty_sums(read(LIBERTY), cell="rhd_dffc2_1")


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        read(tmp_path / "none.lib")


# PRINTED FIGURES

def test_figures_from_both_printed_forms():
    post = "rhd_dfftg_1_dq_rise_ps = 397.515\nrhd_dfftg_1_dq_fall_ps = 366.98\n"
    summary = "dq tt: m_vdd=1.2, rhd_dfftg_1_dq_rise_ps=397.51, rhd_dfftg_1_dq_fall_ps=366.98, x=1"

    assert bench_figures(post) == pytest.approx({"rise": 0.397515, "fall": 0.36698})
    assert bench_figures(summary) == pytest.approx({"rise": 0.39751, "fall": 0.36698})


def test_missing_figure_fails():
    with pytest.raises(DqCheckError, match="0 values of rhd_dfftg_1_dq_fall_ps"):
        bench_figures("rhd_dfftg_1_dq_rise_ps = 397.5\n")


def test_garbled_figure_fails():
    with pytest.raises(DqCheckError, match="not a number"):
        bench_figures("rhd_dfftg_1_dq_rise_ps = 39x7\nrhd_dfftg_1_dq_fall_ps = 367\n")


# PICK OF THE LEAST D-Q

COARSE = [(100, 300.0), (80, 290.0), (60, 285.0), (40, 295.0), (20, None), (0, None)]
FINE = [(50, 289.0), (55, 284.0), (60, 285.0), (65, 287.0), (70, 288.0)]


def rows(cell, edge, coarse=COARSE, fine=FINE, supply=1.2):
    """The deck's lines for one edge; a point with a D-Q ends with Q on the new value."""
    new, old = (supply, 1e-7) if edge == "rise" else (1e-7, supply)
    lines = []
    for stage, points in (("coarse", coarse), ("fine", fine)):
        for offset, delay in points:
            line = f"{stage} {cell} {edge} {offset:g} {supply:g} {(old if delay is None else new):g}"
            lines.append(line if delay is None else f"{line} {delay:g}")
    return lines


def points_text(changed=None, end=True):
    """A whole file, with the sweeps of CHANGED {(cell, edge): lines} in place of the default ones."""
    lines = [HEADER]
    for cell in dq_pick.CELLS:
        for edge in dq_pick.EDGES:
            lines += (changed or {}).get((cell, edge), rows(cell, edge))
    return "\n".join(lines + (["end"] if end else [])) + "\n"


def pick(changed=None, cell="rhd_dfftg_1"):
    found, errors = figures(read_points(points_text(changed)))
    if errors:
        raise DqPickError("; ".join(errors))
    return found[f"{cell}_dq_rise_ps"], found[f"{cell}_dq_fall_ps"], found[f"{cell}_dq_ps"]


def test_least_of_a_sweep():
    assert pick() == (284.0, 284.0, 284.0)


@pytest.mark.parametrize("fine, least", [([(50, 283.0), (70, 286.0)], 283.0), ([(50, 286.0), (70, 283.0)], 283.0)])
def test_least_fine_point_in_either_order(fine, least):
    changed = {("rhd_dfftg_1", "rise"): rows("rhd_dfftg_1", "rise", fine=fine)}

    assert pick(changed)[0] == least


@pytest.mark.parametrize("coarse, centre", [
    ([(100, 300.0), (80, 284.5), (60, 284.8), (40, 295.0), (20, None)], 80),
    ([(100, 300.0), (80, 290.0), (60, 284.8), (40, 284.5), (20, None)], 40)])
def test_least_coarse_point_in_either_order(coarse, centre):
    fine = [(centre - 10, 289.0), (centre + 10, 288.0)]
    changed = {("rhd_dfftg_1", "fall"): rows("rhd_dfftg_1", "fall", coarse=coarse, fine=fine)}

    assert pick(changed)[1] == 284.5


def test_edges_and_cells_kept_apart():
    changed = {("rhd_dfftg_1", "rise"): rows("rhd_dfftg_1", "rise", fine=[(50, 280.0), (70, 286.0)]),
               ("rhd_dfftg_1", "fall"): rows("rhd_dfftg_1", "fall", fine=[(50, 286.0), (70, 270.0)]),
               ("sg13g2_dfrbpq_1", "fall"): rows("sg13g2_dfrbpq_1", "fall", fine=[(50, 260.0), (70, 286.0)])}

    assert pick(changed) == (280.0, 270.0, 275.0)
    assert pick(changed, "sg13g2_dfrbpq_1") == (284.0, 260.0, 272.0)


@pytest.mark.parametrize("edge, q_end, captured", [
    ("rise", 0.6001, True), ("rise", 0.6, False), ("rise", 0.5999, False),
    ("fall", 0.5999, True), ("fall", 0.6, False), ("fall", 0.6001, False)])
def test_capture_only_past_mid_supply(edge, q_end, captured):
    sweep = rows("rhd_dfftg_1", edge)
    place = [index for index, line in enumerate(sweep) if line.startswith(f"fine rhd_dfftg_1 {edge} 55 ")][0]
    sweep[place] = f"fine rhd_dfftg_1 {edge} 55 1.2 {q_end}" + (" 284" if captured else "")

    assert pick({("rhd_dfftg_1", edge): sweep})[EDGES.index(edge)] == (284.0 if captured else 285.0)


@pytest.mark.parametrize("line, message", [
    ("fine rhd_dfftg_1 rise 55 1.2 1.2", "has no D-Q"),
    ("fine rhd_dfftg_1 rise 55 1.2 1e-07 284", "has a D-Q"),
    ("fine rhd_dfftg_1 rise 55 1.2 1.2 28x4", "not a number"),
    ("fine rhd_dfftg_1 rise 55 1.2 1.2 nan", "not a number"),
    ("fine rhd_dfftg_1 rise 55 1.2 nan 284", "not a number"),
    ("fine rhd_dfftg_1 rise 55 1.2 1.2 284 1", "8 fields"),
    ("fine rhd_dfftg_1 rise", "3 fields"),
    ("", "0 fields"),
    ("fine rhd_dffc2_1 rise 55 1.2 1.2 284", "unknown"),
    ("middle rhd_dfftg_1 rise 55 1.2 1.2 284", "unknown"),
    ("fine rhd_dfftg_1 rise 55 1.2 1.2 0", "no delay"),
    ("fine rhd_dfftg_1 rise 55 1.2 1.2 -3", "no delay")])
def test_garbled_point_fails(line, message):
    sweep = rows("rhd_dfftg_1", "rise")
    sweep[sweep.index("fine rhd_dfftg_1 rise 55 1.2 1.2 284")] = line
    with pytest.raises(DqPickError, match=message):
        read_points(points_text({("rhd_dfftg_1", "rise"): sweep}))


def test_missing_header_or_end_fails():
    with pytest.raises(DqPickError, match="header"):
        read_points(points_text().split("\n", 1)[1])
    with pytest.raises(DqPickError, match="no end line"):
        read_points(points_text(end=False))
    with pytest.raises(DqPickError, match="header"):
        read_points("")


def test_no_captured_point_fails():
    coarse = [(offset, None) for offset, _ in COARSE]
    with pytest.raises(DqPickError, match="no coarse point captured"):
        pick({("rhd_dfftg_1", "fall"): rows("rhd_dfftg_1", "fall", coarse=coarse, fine=[(-10, None), (10, None)])})


@pytest.mark.parametrize("coarse", [
    [(100, 280.0), (80, 290.0), (60, 285.0), (40, 295.0), (20, None)],
    [(100, 300.0), (80, 290.0), (60, 285.0), (40, 295.0), (20, 281.0)]])
def test_least_at_an_end_of_the_coarse_range_fails(coarse):
    with pytest.raises(DqPickError, match="end of the range"):
        pick({("rhd_dfftg_1", "rise"): rows("rhd_dfftg_1", "rise", coarse=coarse)})


def test_least_next_to_the_end_passes():
    coarse = [(100, 300.0), (80, 280.0), (60, 285.0), (40, 295.0), (20, 299.0)]

    sweep = rows("rhd_dfftg_1", "rise", coarse=coarse, fine=[(70, 281.0), (90, 282.0)])

    assert pick({("rhd_dfftg_1", "rise"): sweep})[0] == 280.0


def test_fine_points_off_the_coarse_least_fail():
    with pytest.raises(DqPickError, match="centre on 62"):
        pick({("rhd_dfftg_1", "rise"): rows("rhd_dfftg_1", "rise", fine=[(52, 284.0), (72, 283.0)])})


@pytest.mark.parametrize("coarse, fine, message", [
    ([], FINE, "no coarse point"),
    (COARSE, [], "no fine point"),
    ([], [], "no coarse point")])
def test_empty_sweep_fails(coarse, fine, message):
    with pytest.raises(DqPickError, match=message):
        pick({("rhd_dfftg_1", "fall"): rows("rhd_dfftg_1", "fall", coarse=coarse, fine=fine)})


def test_empty_file_fails_for_every_cell():
    found, errors = figures(read_points(f"{HEADER}\nend\n"))

    assert found == {}
    assert len(errors) == len(dq_pick.CELLS)


def test_deck_writes_the_header():
    deck = (ROOT / "benches" / "dq.sp").read_text()

    assert f'echo "{HEADER}" > {dq_pick.POINTS}' in deck


# COMMAND LINE

def test_run_folder_prints_every_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / dq_pick.POINTS).write_text(points_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert dq_pick.main([]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert printed == {f"{cell}_dq{part}_ps": "284.000" for cell in dq_pick.CELLS for part in ("_rise", "_fall", "")}


def test_points_of_a_real_run(capsys):
    # the file of the tt run named at the slews of benches/dq_check.py
    assert dq_pick.main([str(CASES / "dq_points_tt.txt")]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert len(printed) == 6
    for cell in dq_pick.CELLS:
        assert float(printed[f"{cell}_dq_ps"]) == pytest.approx(
            (float(printed[f"{cell}_dq_rise_ps"]) + float(printed[f"{cell}_dq_fall_ps"])) / 2, abs=0.001)


def test_one_failed_cell_fails_the_run(tmp_path, capsys):
    coarse = [(offset, None) for offset, _ in COARSE]
    path = tmp_path / dq_pick.POINTS
    path.write_text(points_text({("sg13g2_dfrbpq_1", "rise"): rows("sg13g2_dfrbpq_1", "rise", coarse=coarse)}))

    assert dq_pick.main([str(path)]) == 1
    out, err = capsys.readouterr()
    assert "rhd_dfftg_1_dq_ps = 284.000" in out and "sg13g2_dfrbpq_1" not in out
    assert "sg13g2_dfrbpq_1 D rise: no coarse point captured" in err


def test_missing_file_fails(tmp_path, capsys):
    assert dq_pick.main([str(tmp_path / "none.txt")]) == 1
    assert "none.txt" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert dq_pick.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / dq_pick.POINTS
    path.write_text(points_text().replace("1.2 1.2 284", "1.2 1.2 2;84", 1))

    assert dq_pick.main([str(path)]) == 1
    assert "not a number" in capsys.readouterr().err
