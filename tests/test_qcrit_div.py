import math
from pathlib import Path

import pytest

from benches import qcrit_div
from benches.qcrit import HIGH_FC, LOW_FC, STEPS, Node, QcritError
from benches.qcrit_check import gate_capacitance_per_width, gate_width, prepare, wire_capacitance
from benches.qcrit_div import (
    Case, Locked, bisected, bits, check_delivered, check_ratio, judge_runs, least, load_pairs, lower_single,
    pair_cases, pair_figures, parse_lines, single_cases, upset,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PAIRS = CASES / "qcrit_div_pairs.toml"
VDD = 1.2
DIV2 = qcrit_div.DIVIDERS["rhd_div2_1"]
NODES = [Node("A", 1), Node("B", 1), Node("QB", 0)]
SAMPLES = (1, 0) * 3
RESOLUTION = (HIGH_FC - LOW_FC) / 2 ** STEPS

# LEVELS OF A, B AND QB of the locked rhd_div2_1 at tt, 300 ps into each phase
LEVELS = {
    (0, 0): {"a": 1, "b": 1, "qb": 0},
    (0, 1): {"a": 0, "b": 1, "qb": 0},
    (1, 0): {"a": 0, "b": 1, "qb": 1},
    (1, 1): {"a": 0, "b": 0, "qb": 1},
}


def locked(levels=LEVELS):
    return {"div2": Locked((), SAMPLES, levels)}


# PAIR TABLE
def write_pairs(tmp_path, old, new):
    text = PAIRS.read_text()
    assert old in text
    path = tmp_path / "hardening.toml"
    path.write_text(text.replace(old, new))
    return path


def test_pair_table_reads():
    pairs = load_pairs(PAIRS, "rhd_div2_1")

    assert len(pairs) == 1
    assert pairs[0]["nets"] == ["A", "B"] and pairs[0]["joint_fc"] == 9.1 and pairs[0]["single_fc"] == 14.2
    assert (pairs[0]["mode"], pairs[0]["cycle"], pairs[0]["level"]) == ("div2", 0, 1)


@pytest.mark.parametrize("cell", ["rhd_div2_1", "rhd_presc23_1"])
def test_committed_pair_tables_read(cell):
    for pair in load_pairs(ROOT / "cells" / cell / "hardening.toml", cell):
        assert pair["joint_fc"] < pair["single_fc"]


def test_joint_just_below_single_reads(tmp_path):
    path = write_pairs(tmp_path, "joint_fc = 9.1", "joint_fc = 14.19")

    assert load_pairs(path, "rhd_div2_1")[0]["joint_fc"] == 14.19


@pytest.mark.parametrize("old, new, message", [
    ("joint_fc = 9.1", "joint_fc = 14.2", "not below single_fc"),
    ("joint_fc = 9.1", "joint_fc = 0", "joint_fc above 0"),
    ("single_fc = 14.2", "single_fc = 200.01", "single_fc above 0 and at most 200"),
    ("single_fc = 14.2", 'single_fc = "14.2"', "single_fc above 0"),
    ("single_fc = 14.2", "single_fc = true", "single_fc above 0"),
    ('nets = ["A", "B"]', 'nets = ["A", "A"]', "not two different"),
    ('nets = ["A", "B"]', 'nets = ["A", "NB"]', "not two different"),
    ('nets = ["A", "B"]', 'nets = ["A", "B", "QB"]', "not two different"),
    ('nets = ["A", "B"]', 'nets = "A B"', "not two different"),
    ('polarity = "n"', 'polarity = "np"', "polarity"),
    ('shape = "short"', 'shape = "medium"', "shape short or long"),
    ('phase = "div2_c0_clk1"', 'phase = "div2_c2_clk1"', "not MODE_cCYCLE_clkLEVEL"),
    ('phase = "div2_c0_clk1"', 'phase = "div3_c0_clk1"', "not MODE_cCYCLE_clkLEVEL"),
    ('phase = "div2_c0_clk1"', 'phase = "div2_c1_clk2"', "not MODE_cCYCLE_clkLEVEL"),
    ('phase = "div2_c0_clk1"', "phase = 1", "not MODE_cCYCLE_clkLEVEL"),
    ('shape = "short"', 'shape = "short"\nweight = 1', "unknown key weight"),
    ('shape = "short"\n', "", "no shape"),
    ("[[pair]]", "[pair]", "array of tables"),
    ("[[pair]]", "[[pair]", "hardening.toml"),
])
def test_garbled_pair_table_fails(tmp_path, old, new, message):
    path = write_pairs(tmp_path, old, new)

    with pytest.raises(QcritError, match=message):
        load_pairs(path, "rhd_div2_1")


def test_pair_listed_twice_fails(tmp_path):
    text = PAIRS.read_text()
    second = text[text.index("[[pair]]"):].replace('["A", "B"]', '["B", "A"]')
    path = tmp_path / "hardening.toml"
    path.write_text(text + "\n" + second)

    with pytest.raises(QcritError, match="listed twice"):
        load_pairs(path, "rhd_div2_1")


def test_missing_pair_table_fails(tmp_path):
    with pytest.raises(QcritError, match="is missing"):
        load_pairs(tmp_path / "hardening.toml", "rhd_div2_1")


def test_cell_without_pairs_gives_a_note_and_no_run(tmp_path):
    path = tmp_path / "hardening.toml"
    path.write_text(PAIRS.read_text().split("[[pair]]")[0])

    figures, notes = pair_figures("rhd_div2_1", tmp_path / "none.spice", tmp_path / "none.spice", VDD, tmp_path,
                                  "tt", path)

    assert figures == {} and notes == ["rhd_div2_1 lists no charge-sharing pair"]


# CASES
def test_single_cases_strike_each_node_in_its_holding_phase_at_each_cycle():
    found = single_cases("rhd_div2_1", NODES, DIV2, locked())

    assert [(case.nets, case.cycle, case.level, case.signs) for case in found] == [
        (("A",), 0, 1, (-1,)), (("A",), 1, 1, (-1,)),
        (("B",), 0, 1, (1,)), (("B",), 1, 1, (-1,)),
        (("QB",), 0, 0, (-1,)), (("QB",), 1, 0, (1,)),
    ]


def test_single_case_of_a_node_off_both_rails_fails():
    levels = {**LEVELS, (1, 0): {"a": 0, "b": 1, "qb": None}}

    with pytest.raises(QcritError, match="QB floats off both rails at cycle 1, CLK 0"):
        single_cases("rhd_div2_1", NODES, DIV2, locked(levels))


def test_pair_cases_run_where_a_floating_node_sits_at_the_level_pulled_from():
    found = {(case.nets, case.polarity, case.phase) for case in pair_cases(NODES, DIV2, locked())}

    assert found == {
        # CLK 1: A floats low (p), B floats high (n) at cycle 0 and low (p) at cycle 1
        (("A", "B"), "n", "div2_c0_clk1"), (("A", "B"), "p", "div2_c0_clk1"), (("A", "B"), "p", "div2_c1_clk1"),
        (("A", "QB"), "p", "div2_c0_clk1"), (("A", "QB"), "p", "div2_c1_clk1"),
        (("B", "QB"), "n", "div2_c0_clk1"), (("B", "QB"), "p", "div2_c1_clk1"),
        # CLK 0: QB alone floats, low at cycle 0 (p), high at cycle 1 (n)
        (("A", "QB"), "p", "div2_c0_clk0"), (("A", "QB"), "n", "div2_c1_clk0"),
        (("B", "QB"), "p", "div2_c0_clk0"), (("B", "QB"), "n", "div2_c1_clk0"),
    }


def test_pair_of_nodes_that_float_in_neither_phase_at_the_level_is_skipped():
    levels = {key: {"a": 0, "b": 0, "qb": 0} for key in LEVELS}

    found = pair_cases(NODES[:2], DIV2, locked(levels))

    assert {case.polarity for case in found} == {"p"}
    assert {case.level for case in found} == {1}


def test_pair_strikes_pull_both_nodes_one_way():
    for case in pair_cases(NODES, DIV2, locked()):
        assert case.signs == ((1, 1) if case.polarity == "n" else (-1, -1))


# UPSET JUDGE
def test_equal_sequences_are_no_upset():
    assert not upset(SAMPLES, list(SAMPLES))


def test_sequence_differing_at_one_sample_is_an_upset():
    struck = list(SAMPLES)
    struck[3] = 1 - struck[3]

    assert upset(SAMPLES, struck)


def test_sequence_shifted_by_one_input_period_is_an_upset():
    assert upset(SAMPLES, SAMPLES[1:] + SAMPLES[:1])


def test_sequence_shifted_by_one_output_period_is_the_same_sequence():
    assert not upset(SAMPLES, SAMPLES[2:] + SAMPLES[:2])


@pytest.mark.parametrize("struck", [SAMPLES[:-1], SAMPLES + (0,), ()])
def test_sequences_of_other_lengths_fail(struck):
    with pytest.raises(QcritError, match="samples of a struck run"):
        upset(SAMPLES, struck)


def test_samples_at_half_supply_read_high():
    assert bits([0.6, 0.5999, 1.2, 0.0], VDD) == (1, 0, 1, 0)


def test_unstruck_run_that_does_not_divide_fails():
    check_ratio("rhd_div2_1", "div2", SAMPLES, 2, 1)
    with pytest.raises(QcritError, match="not a division by 2"):
        check_ratio("rhd_div2_1", "div2", (1, 0, 1, 1, 0, 1), 2, 1)
    with pytest.raises(QcritError, match="not a division by 3"):
        check_ratio("rhd_presc23_1", "div3", SAMPLES, 3, 2)


def lock_text(samples=SAMPLES, skip=""):
    lines = [("qd_saved", "div2", 0.0, 1.2), ("qd_lock", "div2", *(bit * VDD for bit in samples))]
    lines += [("qd_levels", "div2", cycle, clk, *(VDD * LEVELS[(cycle, clk)][net] for net in ("a", "b", "qb")))
              for cycle, clk in LEVELS]
    return "\n".join(line for line in printed(lines).split("\n") if not skip or not line.startswith(skip))


def test_locked_state_reads():
    states = qcrit_div.locked_states("rhd_div2_1", DIV2, ["a", "b", "qb"], ["clk", "q"], lock_text(), VDD)

    assert states["div2"].saved == (0.0, 1.2) and states["div2"].samples == SAMPLES
    assert states["div2"].levels == LEVELS


@pytest.mark.parametrize("skip, samples, message", [
    ("qd_saved", SAMPLES, "no saved state"),
    ("qd_levels div2 1 0", SAMPLES, "no levels at cycle 1, CLK 0"),
    ("", SAMPLES[:-1], "5 unstruck samples, not 6"),
    ("", (1, 1, 0, 0, 1, 1), "not a division by 2"),
])
def test_garbled_lock_run_fails(skip, samples, message):
    with pytest.raises(QcritError, match=message):
        qcrit_div.locked_states("rhd_div2_1", DIV2, ["a", "b", "qb"], ["clk", "q"], lock_text(samples, skip), VDD)


# LEAST
@pytest.mark.parametrize("charges", [{"x": 12.0, "y": 11.0}, {"y": 11.0, "x": 12.0}])
def test_least_takes_the_lower_in_both_orders(charges):
    assert least(charges) == ("y", 11.0)


def test_least_leaves_out_runs_not_upset():
    assert least({"x": None, "y": 30.0}) == ("y", 30.0)
    assert least({"x": None}) is None


@pytest.mark.parametrize("nets", [("A", "B"), ("B", "A")])
def test_lower_single_in_both_orders(nets):
    singles = {"A": (14.2, None), "B": (17.0, None), "QB": (None, None)}

    assert lower_single(singles, nets) == 14.2
    assert lower_single(singles, ("QB", nets[0])) == singles[nets[0]][0]


# PAIRS TO LIST
def pair_charges(joint_short, joint_long):
    first = Case(("A", "B"), (1, 1), "div2", 0, 1, "n")
    second = Case(("A", "B"), (-1, -1), "div2", 0, 1, "p")
    return {(first, "short"): joint_short, (second, "long"): joint_long, (SINGLE, "short"): 1.0}


@pytest.mark.parametrize("singles", [{"A": (14.2, None), "B": (17.0, None)}, {"A": (17.0, None), "B": (14.2, None)}])
@pytest.mark.parametrize("joints", [(14.19, 20.0), (20.0, 14.19)])
def test_pair_just_below_the_lower_single_is_listed(singles, joints):
    listed, ratios = qcrit_div.pairs_to_list(NODES[:2], singles, pair_charges(*joints))

    assert [(nets, joint, lower) for nets, _, joint, lower in listed] == [(("A", "B"), 14.19, 14.2)]
    assert listed[0][1][1] == ("short" if joints[0] < joints[1] else "long")
    assert ratios[("A", "B")] == pytest.approx(14.19 / 14.2)


def test_pair_at_the_lower_single_is_not_listed():
    listed, ratios = qcrit_div.pairs_to_list(NODES[:2], {"A": (14.2, None), "B": (17.0, None)},
                                             pair_charges(14.2, None))

    assert listed == [] and ratios == {("A", "B"): 1.0}


def test_pair_without_an_upset_is_neither_listed_nor_rated():
    listed, ratios = qcrit_div.pairs_to_list(NODES[:2], {"A": (14.2, None), "B": (None, None)},
                                             pair_charges(None, None))

    assert listed == [] and ratios == {}


def test_node_never_upset_counts_at_the_top_charge():
    listed, _ = qcrit_div.pairs_to_list(NODES[:2], {"A": (None, None), "B": (None, None)},
                                        pair_charges(199.0, None))

    assert [(joint, lower) for _, _, joint, lower in listed] == [(199.0, HIGH_FC)]


def test_search_prints_the_pair_to_list(monkeypatch):
    single = {"A": 6.0, "B": 9.0, "QB": 8.0}
    monkeypatch.setattr(qcrit_div, "setup", lambda *args, **kwargs: (DIV2, [], NODES, [], [], locked()))
    monkeypatch.setattr(qcrit_div, "strike_runs", lambda cell, prepared, runs, *args, **kwargs: {
        (case, shape): single[case.nets[0]] if len(case.nets) == 1 else 5.5 if case.nets == ("A", "B") else 20.0
        for case, shape in runs})
    lines = []

    listed = qcrit_div.search("rhd_div2_1", "cells.spice", "header.spice", VDD, ".", out=lines.append)

    assert [(nets, joint, lower) for nets, _, joint, lower in listed] == [(("A", "B"), 5.5, 6.0)]
    assert "rhd_div2_1_qcrit_a_fc = 6.00 fC (div2_c0_clk1, short)" in lines
    assert any(line.startswith("list rhd_div2_1 A B: joint_fc = 5.50, single_fc = 6.00, polarity = n, phase = "
                               "div2_c0_clk1, shape = short") for line in lines)


# STRIKE RECORDS
SINGLE = Case(("QB",), (1,), "div2", 1, 0)
PAIR = Case(("A", "B"), (-1, -1), "div2", 1, 1, "p")


def record(case, charge_fc, upsets, swings=None):
    """What ngspice prints for one strike of CASE: each net swings between the (least, greatest) of SWINGS, and
    the samples are those of SAMPLES a cycle late when UPSETS."""
    charge = charge_fc * 1e-15
    samples = [bit * VDD for bit in (SAMPLES[1:] + SAMPLES[:1] if upsets else SAMPLES)]
    nets = []
    for sign, (low, high) in zip(case.signs, swings or [(0.0, 1.2)] * len(case.nets)):
        nets += [low, high, sign * charge]
    return (charge, 6.0 if upsets else 0.0, *nets, *samples)


def strikes(case, threshold, swings=None):
    """Records of the bisection that ngspice runs when every charge from THRESHOLD up upsets."""
    records, low, high = [], LOW_FC, HIGH_FC
    for charge in (LOW_FC, HIGH_FC):
        records.append(record(case, charge, threshold is not None and charge >= threshold, swings))
    if threshold is None or threshold <= LOW_FC or threshold > HIGH_FC:
        return records
    for _ in range(STEPS):
        middle = (low + high) / 2
        records.append(record(case, middle, middle >= threshold, swings))
        low, high = (low, middle) if middle >= threshold else (middle, high)
    return records


def test_bisection_from_records_finds_the_threshold():
    found = bisected("qb", SINGLE, strikes(SINGLE, 20.0), SAMPLES, VDD, {"QB"})

    assert 20.0 <= found <= 20.0 + RESOLUTION


def test_no_upset_with_a_top_strike_that_acted_is_none():
    assert bisected("qb", SINGLE, strikes(SINGLE, None), SAMPLES, VDD, {"QB"}) is None


@pytest.mark.parametrize("threshold", [20.0, None])
def test_top_strike_that_moved_no_node_fails(threshold):
    records = strikes(SINGLE, threshold, [(0.61, 1.2)])

    with pytest.raises(QcritError, match="left QB between 0.610 V and 1.200 V, short of mid-supply"):
        bisected("qb", SINGLE, records, SAMPLES, VDD, {"QB"})


def test_top_strike_just_past_mid_supply_acted():
    records = strikes(SINGLE, None, [(0.5999, 1.2)])

    assert bisected("qb", SINGLE, records, SAMPLES, VDD, {"QB"}) is None


def test_pair_needs_only_its_acting_nets_to_move():
    records = strikes(PAIR, 15.0, [(-0.1, 1.1), (-0.1, 0.1)])

    assert bisected("ab", PAIR, records, SAMPLES, VDD, {"A"}) == pytest.approx(30.0, abs=2 * RESOLUTION)
    with pytest.raises(QcritError, match="left B between"):
        bisected("ab", PAIR, records, SAMPLES, VDD, {"A", "B"})


def test_upset_at_the_lowest_charge_fails():
    with pytest.raises(QcritError, match="no bracket"):
        bisected("qb", SINGLE, strikes(SINGLE, LOW_FC), SAMPLES, VDD, {"QB"})


def test_ngspice_count_that_disagrees_with_the_judge_fails():
    records = strikes(SINGLE, 20.0)
    records[0] = (records[0][0], 1.0) + records[0][2:]

    with pytest.raises(QcritError, match="which the judge does not"):
        bisected("qb", SINGLE, records, SAMPLES, VDD, {"QB"})


@pytest.mark.parametrize("given, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_delivered_charge_within_one_percent(given, passes):
    if passes:
        check_delivered("qb", 1e-14, given * 1e-14, 1)
    else:
        with pytest.raises(QcritError, match="delivered"):
            check_delivered("qb", 1e-14, given * 1e-14, 1)


def test_charge_delivered_the_wrong_way_fails():
    with pytest.raises(QcritError, match="wrong way"):
        check_delivered("qb", 1e-14, -1e-14, 1)


def test_each_net_of_a_pair_takes_the_whole_charge():
    records = strikes(PAIR, 15.0)
    records[2] = records[2][:4] + (records[2][4] * 2,) + records[2][5:]

    with pytest.raises(QcritError, match="on A: a strike of .* delivered"):
        bisected("ab", PAIR, records, SAMPLES, VDD, {"A"})


def test_strike_records_cut_short_fail():
    records = strikes(SINGLE, 20.0)

    with pytest.raises(QcritError, match="stopped before"):
        bisected("qb", SINGLE, records[:-1], SAMPLES, VDD, {"QB"})
    with pytest.raises(QcritError, match="wrong length"):
        bisected("qb", SINGLE, [records[0][:-1]] + records[1:], SAMPLES, VDD, {"QB"})


def printed(lines):
    return "\n".join(" ".join(str(word) for word in line) for line in lines)


def clean_line():
    return ("qd_clean", "div2", *(bit * VDD for bit in SAMPLES))


def strike_text(case, threshold):
    return printed([clean_line()] + [("qd_strike", case.name, "short", *values)
                                     for values in strikes(case, threshold)])


def test_judge_of_printed_runs():
    states = locked()

    charges = judge_runs("rhd_div2_1", [(SINGLE, "short")], NODES, states, strike_text(SINGLE, 30.0), VDD)

    assert charges[(SINGLE, "short")] == pytest.approx(30.0, abs=RESOLUTION)


def test_missing_strike_record_fails():
    text = printed([clean_line()])

    with pytest.raises(QcritError, match="qb_div2_c1_clk0 short: ngspice printed no strike record"):
        judge_runs("rhd_div2_1", [(SINGLE, "short")], NODES, locked(), text, VDD)


def test_missing_unstruck_run_fails():
    text = strike_text(SINGLE, 30.0).split("\n", 1)[1]

    with pytest.raises(QcritError, match="printed no unstruck run"):
        judge_runs("rhd_div2_1", [(SINGLE, "short")], NODES, locked(), text, VDD)


def test_unstruck_run_unlike_the_locked_run_fails():
    text = strike_text(SINGLE, 30.0).replace("qd_clean div2 1.2 0.0", "qd_clean div2 0.0 1.2", 1)

    with pytest.raises(QcritError, match="from the saved state gives Q 01"):
        judge_runs("rhd_div2_1", [(SINGLE, "short")], NODES, locked(), text, VDD)


@pytest.mark.parametrize("line", ["qd_strike x short 1e-16 0 nan", "qd_strike x short 1e-16 zero",
                                  "qd_saved div2 1.0 9.99e9"])
def test_garbled_record_fails(line):
    name = line.split()[0]
    keys = 2 if name == "qd_strike" else 1

    with pytest.raises(QcritError, match="ngspice record"):
        parse_lines(line, name, keys)


def test_second_saved_state_fails():
    with pytest.raises(QcritError, match="second qd_saved"):
        parse_lines("qd_saved div2 1.0\nqd_saved div2 1.1", "qd_saved", 1, 1)


# NODE FIGURES
@pytest.mark.parametrize("order", [("A", "B", "QB"), ("QB", "B", "A")])
def test_node_figures_take_the_least_node_in_both_orders(monkeypatch, order):
    charges = {"A": 5.5, "B": 4.1, "QB": None}
    monkeypatch.setattr(qcrit_div, "single_figures", lambda *args, **kwargs: (
        {net: (charges[net], None if charges[net] is None else (SINGLE, "short")) for net in order}, {}))

    figures, notes = qcrit_div.node_figures("rhd_div2_1", "cells.spice", "header.spice", VDD, ".")

    assert figures == {"rhd_div2_1_qcrit_a_fc": 5.5, "rhd_div2_1_qcrit_b_fc": 4.1, "rhd_div2_1_qcrit_min_fc": 4.1}
    assert any(note.startswith("rhd_div2_1_qcrit_qb_fc: no strike up to 200 fC") for note in notes)


def test_node_figures_without_any_upset_fail(monkeypatch):
    monkeypatch.setattr(qcrit_div, "single_figures", lambda *args, **kwargs: ({"A": (None, None)}, {}))

    with pytest.raises(QcritError, match="nothing to be judged on"):
        qcrit_div.node_figures("rhd_div2_1", "cells.spice", "header.spice", VDD, ".")


# RE-CHECK OF THE LISTED PAIRS
@pytest.fixture
def recheck(monkeypatch, tmp_path):
    """pair_figures with the lock and strike runs replaced: the listed pair's double strike gives CHARGE."""
    def run(charge, corner):
        monkeypatch.setattr(qcrit_div, "setup", lambda *args, **kwargs: (DIV2, [], NODES, [], [], locked()))
        monkeypatch.setattr(qcrit_div, "strike_runs",
                            lambda cell, prepared, runs, *args, **kwargs: {run: charge for run in runs})
        return pair_figures("rhd_div2_1", tmp_path / "cells.spice", tmp_path / "header.spice", VDD, tmp_path,
                            corner, PAIRS)
    return run


def test_recheck_gives_the_total_charge_of_each_pair(recheck):
    figures, notes = recheck(9.2, "tt")

    assert figures == {"rhd_div2_1_pair_a_b_fc": 9.2} and notes == []


@pytest.mark.parametrize("charge", [14.2, 14.21, None])
def test_recheck_at_tt_not_below_single_fails(recheck, charge):
    with pytest.raises(QcritError, match="not below the committed single_fc 14.2 fC"):
        recheck(charge, "tt")


def test_recheck_at_another_corner_gives_the_figure(recheck):
    figures, _ = recheck(14.3, "ss")

    assert figures == {"rhd_div2_1_pair_a_b_fc": 14.3}


def test_listed_case_that_no_longer_applies_fails(monkeypatch):
    levels = {**LEVELS, (0, 1): {"a": 0, "b": 0, "qb": 0}}
    monkeypatch.setattr(qcrit_div, "setup", lambda *args, **kwargs: (DIV2, [], NODES, [], [], locked(levels)))

    with pytest.raises(QcritError, match="no longer applies"):
        pair_figures("rhd_div2_1", "cells.spice", "header.spice", VDD, ".", "tt", PAIRS)


# HAND CHECK ON THE EXTRACTED NETLIST
QB_LOW = Case(("QB",), (-1,), "div2", 0, 0)


def test_qb_critical_charge_against_its_capacitance(tmp_path):
    """QB of rhd_div2_1 floats low through the low phase of cycle 0, with no device to restore it, since the keeper
    holds only a high QB. Its extracted wire capacitance alone takes C VDD / 2 to reach mid-supply, so that is a
    lower bound. With the gate capacitance of its four loads (Liberty's rhd_inv_1 pin A over its gate width) the
    same charge is an estimate that leaves out the drain junctions of XP3, XP5 and XN3, and the bisected figure lies
    within a factor of 2 above it."""
    netlists = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("rhd_div2_1", "rhd_inv_1")]
    corner, header = prepare(tmp_path, "tt")
    liberty = ROOT / "build" / "lib" / "tt" / f"{corner.liberty}.lib"
    per_width = gate_capacitance_per_width(liberty, netlists[1])[0]
    wire = wire_capacitance(netlists[0], "rhd_div2_1", "QB")
    gate = gate_width(netlists[0], "rhd_div2_1", "QB") * per_width
    bound, estimate = wire * corner.vdd / 2 * 1e15, (wire + gate) * corner.vdd / 2 * 1e15

    prepared = qcrit_div.setup("rhd_div2_1", netlists, header, corner.vdd, tmp_path, None, True)
    charges = qcrit_div.strike_runs("rhd_div2_1", prepared, [(QB_LOW, "short")], header, corner.vdd, tmp_path,
                                    "hand", spiceinit=True)
    found = charges[(QB_LOW, "short")]
    print(f"QB: wire to mid-supply {bound:.2f} fC, wire and gates {estimate:.2f} fC, bisected {found:.2f} fC")

    assert found is not None and math.isfinite(found)
    assert bound < found
    assert estimate < found < 2 * estimate
