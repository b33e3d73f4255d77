import dataclasses
import math
from pathlib import Path

import pytest

import benches.qcrit as bench
from benches.qcrit import (
    HIGH_FC, JUDGED_AFTER, LOW_FC, PAIR_HIGH_FC, POLARITIES, SHAPES, STEPS, STRIKE, ListedPair, Node, Pair,
    QcritError, State, bisect, bisected, bracket_lines, circuit_lines, control_start, held_nodes, hold_lines,
    initial_lines, judge_pairs, judged_level, listed, listed_case, load_nodes, load_pairs, lower_single, main,
    netlist_nets, nodes_file, pair_candidates, pair_results, parse_records, per_source, recheck, run_ngspice,
    search_report, settle, strike_lines, struck_pairs,
)
from benches.qcrit_check import integrate, prepare

from tests.planted import patched_module

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "rhd_dfftg_1_schematic.spice"
HARDENING = ROOT / "cells" / "rhd_dfftg_1" / "hardening.toml"
RESOLUTION = (PAIR_HIGH_FC - LOW_FC) / 2 ** STEPS
VDD = 1.2
CELL = "rhd_dfftg_1"
HELD = ["xdut.clkb", "xdut.db", "xdut.m", "xdut.mb", "xdut.mf", "q", "xdut.s", "xdut.sb", "xdut.sf"]
NODES = [Node("M", 1), Node("MB", 1), Node("MF", 1), Node("S", 0), Node("SB", 0), Node("SF", 0)]
GOOD = """
[[node]]
net = "M"
holds_at_clk = 1

[[node]]
net = "MF"
holds_at_clk = 1

[[node]]
net = "S"
holds_at_clk = 0
"""
ENTRY = """
[[pair]]
nets = ["M", "MF"]
joint_fc = 9.1
single_fc = 14.2
polarity = "n"
clk = 1
data = 0
shape = "short"
"""
GOOD += ENTRY


def settled(clk, data):
    """Settled values of every held net: the master holds DB's inverse, the slave follows or holds MB."""
    levels = {"clkb": 1 - clk, "db": 1 - data, "m": 1 - data, "mb": data, "mf": 1 - data, "q": data, "s": data,
              "sb": 1 - data, "sf": data}
    return tuple(levels[node.split(".")[-1]] * VDD for node in HELD)


FINALS = {State("storage", clk, data): settled(clk, data) for clk in (0, 1) for data in (0, 1)}


# PAIR TABLE
def pairs_of(tmp_path, text):
    path = tmp_path / "hardening.toml"
    path.write_text(text)
    nodes, _ = load_nodes(path)
    return load_pairs(path, nodes)


def test_pair_table_reads_each_key(tmp_path):
    assert pairs_of(tmp_path, GOOD) == [ListedPair(("M", "MF"), 9.1, 14.2, "n", 1, 0, "short")]


def test_pair_table_takes_the_node_spelling_and_whole_numbers(tmp_path):
    text = GOOD.replace('["M", "MF"]', '["m", "mf"]').replace("14.2", "14")

    assert pairs_of(tmp_path, text) == [ListedPair(("M", "MF"), 9.1, 14.0, "n", 1, 0, "short")]


@pytest.mark.parametrize("old, new, message", [
    ('nets = ["M", "MF"]', 'nets = ["M", "MX"]', "MX is not a \\[\\[node\\]\\]"),
    ('nets = ["M", "MF"]', 'nets = ["M", "m"]', "names M twice"),
    ('nets = ["M", "MF"]', 'nets = ["M"]', "needs nets = two net names"),
    ('nets = ["M", "MF"]', 'nets = "M MF"', "needs nets = two net names"),
    ('nets = ["M", "MF"]', 'nets = ["M", 3]', "needs nets = two net names"),
    ("joint_fc = 9.1\n", "", "has no joint_fc"),
    ("single_fc = 14.2\n", "", "has no single_fc"),
    ('polarity = "n"\n', "", "has no polarity"),
    ("\nclk = 1\n", "\n", "has no clk"),
    ("data = 0\n", "", "has no data"),
    ('shape = "short"\n', "", "has no shape"),
    ('shape = "short"\n', 'shape = "short"\nspace_um = 1.5\n', "unknown key space_um"),
    ("joint_fc = 9.1", 'joint_fc = "9.1"', "joint_fc must be a positive number"),
    ("joint_fc = 9.1", "joint_fc = true", "joint_fc must be a positive number"),
    ("single_fc = 14.2", "single_fc = 0", "single_fc must be a positive number"),
    ("single_fc = 14.2", "single_fc = inf", "single_fc must be a positive number"),
    ('polarity = "n"', 'polarity = "N"', 'polarity must be "n" or "p"'),
    ('polarity = "n"', 'polarity = "np"', 'polarity must be "n" or "p"'),
    ('polarity = "n"', "polarity = 1", 'polarity must be "n" or "p"'),
    ("\nclk = 1", "\nclk = 1.0", "clk must be 0 or 1"),
    ("\nclk = 1", "\nclk = true", "clk must be 0 or 1"),
    ("data = 0", "data = 2", "data must be 0 or 1"),
    ('shape = "short"', 'shape = "medium"', "shape must be one of short, long"),
    ("\nclk = 1", "\nclk = 0", "neither node holds with CLK at 0"),
    ("joint_fc = 9.1", "joint_fc = 14.2", "joint_fc is not below single_fc"),
])
def test_garbled_pair_fails(tmp_path, old, new, message):
    assert GOOD.count(old) == 1

    with pytest.raises(QcritError, match=message):
        pairs_of(tmp_path, GOOD.replace(old, new))


@pytest.mark.parametrize("second", ['["M", "MF"]', '["MF", "M"]', '["mf", "m"]'])
def test_pair_listed_twice_fails(tmp_path, second):
    text = GOOD + ENTRY.replace('["M", "MF"]', second).replace('"n"', '"p"')

    with pytest.raises(QcritError, match="is listed twice"):
        pairs_of(tmp_path, text)


def test_pair_that_is_no_array_of_tables_fails(tmp_path):
    with pytest.raises(QcritError, match=r"pair must be an array of tables"):
        pairs_of(tmp_path, GOOD.split("[[pair]]")[0] + "[pair]\nnets = ['M', 'MF']\n")


def test_listed_pairs_of_the_cell_are_its_nets():
    nodes, _ = load_nodes(HARDENING)
    _, nets = netlist_nets(SCHEMATIC, CELL)

    for entry in load_pairs(HARDENING, nodes):
        assert all(net.lower() in nets for net in entry.nets)
        assert listed(entry.joint_fc, entry.single_fc)


# PAIR CASES
def test_pair_candidates_of_the_cell():
    found = pair_candidates(NODES)

    # 3 pairs inside each latch at one CLK level, 9 across the latches at both, each at 2 data values and polarities
    assert len(found) == (3 + 3 + 9 * 2) * 2 * 2
    assert found[0] == Pair(("M", "MB"), ("iqc0", "iqc1"), State("storage", 1, 0), "n")
    assert {pair.state.level for pair in found if pair.nets == ("MB", "SF")} == {0, 1}
    assert {pair.state.level for pair in found if pair.nets == ("S", "SF")} == {0}
    assert all(pair.shapes == tuple(SHAPES) for pair in found)


def test_pair_case_moves_a_node_or_is_skipped():
    candidates = pair_candidates([Node("M", 1), Node("MF", 1), Node("S", 0)])

    run, skipped = struck_pairs(candidates, FINALS, HELD, VDD)

    # M and MF sit at the same level, so the polarity that pulls away from the other level moves neither
    assert [(pair.nets, pair.state.data, pair.polarity) for pair in skipped] == [
        (("M", "MF"), 0, "p"), (("M", "MF"), 1, "n")]
    assert len(run) == len(candidates) - 2
    assert all(pair.nets != ("M", "MF") or pair.polarity == ("n" if pair.state.data == 0 else "p") for pair in run)


def test_listed_case_strikes_both_nodes_with_its_one_shape():
    entry = ListedPair(("MF", "SB"), 20.0, 30.0, "p", 0, 1, "long")

    assert listed_case(entry, NODES) == Pair(("MF", "SB"), ("iqc2", "iqc4"), State("storage", 0, 1), "p", ("long",))


def test_listed_case_that_moves_no_node_fails():
    pair = listed_case(ListedPair(("M", "MF"), 9.1, 14.2, "p", 1, 0, "short"), NODES)

    with pytest.raises(QcritError, match="neither node sits at 0, so the strike moves no node"):
        bench.check_pairs(CELL, ["CLK", "D", "Q", "VDD", "VSS"], [pair], FINALS, HELD, VDD)


def test_pairs_without_q_fail():
    pair = listed_case(ListedPair(("M", "MF"), 9.1, 14.2, "n", 1, 0, "short"), NODES)

    with pytest.raises(QcritError, match="no port Q"):
        bench.check_pairs(CELL, ["CLK", "D", "QN", "VDD", "VSS"], [pair], FINALS, HELD, VDD)


# DECK
PAIR = Pair(("M", "MF"), ("iqc0", "iqc2"), State("storage", 1, 0), "n")


def test_double_strike_alters_both_sources_and_records_both_nets():
    lines = strike_lines(PAIR, "short", STRIKE, STRIKE + JUDGED_AFTER, "v(q)", 0, "qc_pair 3 short 0", VDD)

    assert "alter @iqc0[exp] = [ 0 $&qc_amp 1e-10 5e-12 1e-10 5e-11 ]" in lines
    assert "alter @iqc2[exp] = [ 0 $&qc_amp 1e-10 5e-12 1e-10 5e-11 ]" in lines
    assert "let qc_given2 = qc_charge[qc_n - 1]" in lines
    assert lines[lines.index("let qc_given2 = qc_charge[qc_n - 1]") - 1] == "let qc_charge = integ(@iqc2[current])"
    assert 'echo "qc_pair 3 short 0 $&qc_q $&qc_end $&qc_low $&qc_high $&qc_given $&qc_low2 $&qc_high2 ' \
           '$&qc_given2"' in lines


@pytest.mark.parametrize("polarity, sign", [("n", 1), ("p", -1)])
def test_double_strike_takes_its_sign_from_the_polarity(polarity, sign):
    pair = Pair(("M", "S"), ("iqc0", "iqc3"), State("storage", 0, 1), polarity)

    lines = hold_lines(7, pair, HELD, settled(0, 1), VDD)

    assert lines[0] == f"* CASE 7: M AND S, POLARITY {polarity.upper()}, CLK 0, DATA 1"
    assert lines[-1] == f"let qc_sign = {sign}"
    assert not any(line.startswith(("if qc_pre", "let qc_pre = v(")) for line in lines)


def test_double_strike_is_judged_on_q():
    assert judged_level(PAIR, settled(1, 0), HELD, VDD) == ("v(q)", 0)
    assert judged_level(PAIR, settled(1, 1), HELD, VDD) == ("v(q)", 1)


def test_double_strike_brackets_up_to_the_pair_top_charge():
    single = bench.case_lines(0, bench.Case("M", "iqc0", State("storage", 1, 0)), HELD, settled(1, 0), VDD)
    pair = bench.case_lines(1, PAIR, HELD, settled(1, 0), VDD)

    assert PAIR_HIGH_FC == 2 * HIGH_FC == 400.0
    assert "let qc_hi = 2e-13" in single and "let qc_hi = 4e-13" not in single
    assert "let qc_hi = 4e-13" in pair and "let qc_hi = 2e-13" not in pair


def test_deck_of_a_pair_case_runs_only_its_shapes():
    pair = Pair(("M", "MF"), ("iqc0", "iqc2"), State("storage", 1, 0), "n", ("long",))
    deck = bench.strike_deck("h", SCHEMATIC, CELL, ["CLK", "D", "Q", "VDD", "VSS"], {}, VDD, HELD, [pair],
                             FINALS, 12)

    assert "* LONG PULSE FROM 100 PS" in deck and "SHORT PULSE" not in deck
    assert 'echo "qc_pair 12 long 0 ' in deck and "qc_hold 12 " in deck
    assert "iqc0 xdut.m 0 exp(" in deck and "iqc2 xdut.mf 0 exp(" in deck


@pytest.mark.parametrize("line", ["qc_pair 0 short 0 1e-14 0 0.1 1.2 1e-14", "qc_pair 0 short 0 1e-14 0 0.1 1.2 "
                                  "1e-14 0 0 1e-14 5", "qc_pair 0 medium 0 1e-14 0 0.1 1.2 1e-14 0 0 1e-14"])
def test_garbled_pair_record_fails(line):
    with pytest.raises(QcritError, match="unreadable ngspice record"):
        parse_records(line, 2)


def test_pair_record_splits_into_one_record_a_net():
    assert per_source((1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0)) == [(1.0, 2.0, 3.0, 4.0, 5.0),
                                                                    (1.0, 2.0, 6.0, 7.0, 8.0)]
    assert per_source((1.0, 2.0, 3.0, 4.0, 5.0)) == [(1.0, 2.0, 3.0, 4.0, 5.0)]


# JOINT CHARGE
def pair_record(charge_fc, polarity, levels, end, swing=True, delivered=(1.0, 1.0), moving=(True, True)):
    """One double-strike record: charge, Q at the end, then each net's least and greatest voltage and delivery.

    A net at the level that POLARITY pulls away from passes mid-supply with SWING (and MOVING for that net), and
    a net at the other level is pushed further into its rail.
    """
    charge = charge_fc * 1e-15
    pulled = POLARITIES[polarity]
    values = [charge, end]
    for level, share, moves in zip(levels, delivered, moving):
        if level != pulled:
            low, high = (-0.1, 0.0) if level == 0 else (VDD, VDD + 0.1)
        elif swing and moves:
            low, high = (0.2, VDD) if level == 1 else (0.0, 1.0)
        else:
            low, high = (0.7, VDD) if level == 1 else (0.0, 0.5)
        values += [low, high, (1 if pulled else -1) * charge * share]
    return tuple(values)


def pair_bisection(threshold_fc, polarity, levels, expected, top_swing=True, moving=(True, True)):
    """Records of one double-strike bisection in which THRESHOLD_FC or more on each net flips Q; None never does."""
    records = []

    def flips(charge):
        flip = threshold_fc is not None and charge >= threshold_fc
        swing = flip or (charge == PAIR_HIGH_FC and top_swing)
        end = (1 - expected if flip else expected) * VDD
        records.append(pair_record(charge, polarity, levels, end, swing, moving=moving))
        return flip

    bisect(flips, high=PAIR_HIGH_FC)
    return records


def pair_text(number, pair, threshold_fc, expected):
    final = " ".join(f"{value:g}" for value in FINALS[pair.state])
    lines = [f"qc_hold {number} {final}"]
    levels = [round(FINALS[pair.state][HELD.index(f"xdut.{net.lower()}")] / VDD) for net in pair.nets]
    for record in pair_bisection(threshold_fc, pair.polarity, levels, expected):
        lines.append(f"qc_pair {number} short 0 " + " ".join(f"{value:.9e}" for value in record))
    return "\n".join(lines)


@pytest.mark.parametrize("threshold", [12.0, 30.0, 95.0])
def test_joint_charge_is_twice_the_charge_on_each_net(threshold):
    pair = Pair(("M", "MF"), ("iqc0", "iqc2"), State("storage", 1, 0), "n", ("short",))
    records = parse_records(pair_text(5, pair, threshold, 0), len(HELD))

    joints = judge_pairs(CELL, [pair], 5, HELD, FINALS, records, VDD)

    assert joints[(pair, "short")] == pytest.approx(2 * threshold, abs=2 * RESOLUTION)
    assert joints[(pair, "short")] >= 2 * threshold


def test_double_strike_that_upsets_nothing_gives_no_joint_charge():
    pair = Pair(("M", "S"), ("iqc0", "iqc3"), State("storage", 1, 0), "p", ("short",))
    records = parse_records(pair_text(0, pair, None, 0), len(HELD))

    assert judge_pairs(CELL, [pair], 0, HELD, FINALS, records, VDD) == {(pair, "short"): None}


@pytest.mark.parametrize("threshold", [None, 30.0])
@pytest.mark.parametrize("polarity, levels", [("n", (1, 0)), ("n", (1, 1)), ("p", (0, 1)), ("p", (0, 0))])
def test_double_strike_whose_top_charge_moves_no_node_fails(threshold, polarity, levels):
    pulled = POLARITIES[polarity]
    records = pair_bisection(threshold, polarity, levels, 1 - pulled, top_swing=False)
    if threshold is not None:
        top = list(records[1])
        for index, level in enumerate(levels):
            if level == pulled:
                top[2 + 3 * index:4 + 3 * index] = (0.7, VDD) if pulled else (0.0, 0.5)
        records[1] = tuple(top)

    with pytest.raises(QcritError, match="a strike of 400 fC on each node left M between .* short of mid-supply"):
        bisected("p", records, pulled, 1 - pulled, VDD, nets=("M", "MF"), levels=levels, high=PAIR_HIGH_FC)


@pytest.mark.parametrize("moving", [(True, False), (False, True)])
def test_double_strike_passes_when_one_pulled_node_moves(moving):
    records = pair_bisection(None, "n", (1, 1), 0, moving=moving)

    assert bisected("p", records, 1, 0, VDD, nets=("M", "MF"), levels=(1, 1), high=PAIR_HIGH_FC) is None


def test_double_strike_with_no_node_to_pull_fails():
    records = pair_bisection(None, "n", (0, 0), 1)

    with pytest.raises(QcritError, match="no struck node sits at 1, so the strike moves nothing"):
        bisected("p", records, 1, 1, VDD, nets=("M", "MF"), levels=(0, 0), high=PAIR_HIGH_FC)


@pytest.mark.parametrize("delivered, net", [((1.0, 0.5), "MF"), ((0.5, 1.0), "M"), ((1.0, 1.02), "MF"),
                                            ((0.98, 1.0), "M")])
def test_delivered_charge_of_each_source_of_a_double_strike(delivered, net):
    record = pair_record(LOW_FC, "n", (1, 0), 0.0, delivered=delivered)
    flips, _ = bench.replay([record], 1, 0, VDD, nets=("M", "MF"))

    with pytest.raises(QcritError, match=f"strike of 0.1 fC on {net}: .* delivered"):
        flips(LOW_FC)


def test_source_of_a_net_at_the_pulled_rail_is_held_to_the_polarity():
    # MF sits at 0 and polarity n pulls it further down: its source delivers in the polarity's sense, and passes
    record = pair_record(LOW_FC, "n", (1, 0), 0.0)
    flips, _ = bench.replay([record], 1, 0, VDD, nets=("M", "MF"))
    assert flips(LOW_FC) is False

    wrong = record[:7] + (-record[7],)
    flips, _ = bench.replay([wrong], 1, 0, VDD, nets=("M", "MF"))
    with pytest.raises(QcritError, match="strike of 0.1 fC on MF: .* towards its own rail"):
        flips(LOW_FC)


# LISTING RULE
@pytest.mark.parametrize("joint, single, found", [(20.9 * (1 - 1e-6), 20.9, True), (20.9, 20.9, False),
                                                  (20.9 * (1 + 1e-6), 20.9, False), (None, 20.9, False)])
def test_pair_is_listed_only_below_the_lower_single_charge(joint, single, found):
    assert listed(joint, single) is found


@pytest.mark.parametrize("nets", [("M", "S"), ("S", "M")])
@pytest.mark.parametrize("charges", [(23.4, 20.9), (20.9, 23.4)])
def test_lower_single_charge_in_both_orders(nets, charges):
    figures = {"c_qcrit_m_1_short_fc": charges[0], "c_qcrit_s_1_short_fc": charges[1],
               "c_qcrit_m_0_short_fc": 5.0, "c_qcrit_s_0_short_fc": 6.0, "c_qcrit_m_1_long_fc": 7.0}

    assert lower_single(figures, "c", Pair(nets, ("a", "b"), State("storage", 1, 0), "n"), "short") == 20.9
    assert lower_single(figures, "c", Pair(nets, ("a", "b"), State("storage", 1, 0), "p"), "short") == 5.0


def test_lower_single_charge_of_a_net_never_upset_alone_is_the_other():
    figures = {"c_qcrit_s_1_short_fc": 31.0}

    assert lower_single(figures, "c", Pair(("M", "S"), ("a", "b"), State("storage", 1, 0), "n"), "short") == 31.0
    with pytest.raises(QcritError, match="neither M nor S of c is upset alone"):
        lower_single(figures, "c", Pair(("M", "S"), ("a", "b"), State("storage", 1, 0), "p"), "short")


SINGLES = {"c_qcrit_m_1_short_fc": 23.4, "c_qcrit_mf_1_short_fc": 38.1, "c_qcrit_s_1_short_fc": 20.9,
           "c_qcrit_m_1_long_fc": 46.7, "c_qcrit_mf_1_long_fc": 87.3}


def search_joints(order):
    one = Pair(("M", "MF"), ("a", "b"), State("storage", 1, 0), "n")
    other = Pair(("M", "MF"), ("a", "b"), State("storage", 0, 0), "n")
    cross = Pair(("MF", "S"), ("b", "c"), State("storage", 0, 1), "n")
    joints = {(one, "short"): 21.0, (other, "short"): 22.5, (one, "long"): 30.0, (other, "long"): None,
              (cross, "short"): 50.0, (cross, "long"): None}
    items = list(joints.items())
    return dict(items if order else reversed(items))


@pytest.mark.parametrize("order", [True, False])
def test_search_report_gives_least_joint_and_ratio_in_both_orders(order):
    results, quiet = pair_results("c", search_joints(order), SINGLES)
    lines = search_report("c", search_joints(order), SINGLES)

    assert quiet == []
    assert results[("M", "MF")][0][1:3] == (30.0, 46.7)
    assert ("c M MF: least joint charge 21.00 fC (polarity n, CLK 1, D 0, short), least joint/single 0.642 "
            "(30.00 fC against 46.70 fC, polarity n, CLK 1, D 0, long)") in lines
    table = lines[lines.index("# pairs of c to list") + 1:]
    assert table == ["[[pair]]", 'nets = ["M", "MF"]', "joint_fc = 30.00", "single_fc = 46.70", 'polarity = "n"',
                     "clk = 1", "data = 0", 'shape = "long"', ""]


def test_search_report_without_a_pair_gives_the_least_ratio():
    lines = search_report("c", {key: value for key, value in search_joints(True).items() if key[0].nets[0] == "MF"},
                          SINGLES)

    assert lines[-1] == "# c has no pair to list; the least joint/single ratio is 2.392 (MF S, polarity n, CLK 0, " \
                        "D 1, short)"


def test_search_report_names_a_pair_that_nothing_upsets():
    pair = Pair(("M", "S"), ("a", "b"), State("storage", 1, 0), "p")

    lines = search_report("c", {(pair, "short"): None}, SINGLES)

    assert lines == ["c M S: no double strike up to 800 fC upsets the cell",
                     "# c has no pair to list; no double strike upsets it"]


# RE-CHECK
LISTED = ListedPair(("M", "MF"), 30.0, 46.7, "n", 1, 0, "long")
LISTED_CASE = listed_case(LISTED, NODES)


@pytest.mark.parametrize("joint, corner, stale", [
    (46.7 * (1 - 1e-6), "tt", False), (46.7, "tt", True), (50.0, "tt", True), (None, "tt", True),
    (46.7, "ss", False), (None, "ss", False),
])
def test_recheck_fails_at_tt_when_the_joint_charge_is_not_below_single(joint, corner, stale):
    figures, notes, failed = recheck(CELL, [LISTED], [LISTED_CASE], {(LISTED_CASE, "long"): joint}, corner)

    assert figures == ({} if joint is None else {"rhd_dfftg_1_pair_m_mf_fc": joint})
    assert len(notes) == (joint is None)
    assert bool(failed) is stale
    if stale:
        assert "not below the listed single_fc = 46.7 fC" in failed[0] and "out of date" in failed[0]


def test_bench_exits_non_zero_on_a_stale_pair(monkeypatch, tmp_path, capsys):
    for key, value in {"NETLIST": "n", "HEADER": "h", "VDD": "1.2", "DIR": str(tmp_path), "CORNER": "tt"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    results = {"fresh": ({"a_pair_m_mf_fc": 30.0}, [], []), "stale": ({"a_pair_m_mf_fc": 50.0}, [], ["m mf stale"])}
    monkeypatch.setattr(bench, "cell_figures", lambda cell, *where, corner: results[cell])

    assert main(["fresh"]) == 0
    assert main(["fresh", "stale"]) == 1
    output = capsys.readouterr()
    assert "a_pair_m_mf_fc = 50.00" in output.out and "qcrit: m mf stale" in output.err


def test_bench_hands_the_dividers_to_their_own_strikes(monkeypatch, tmp_path, capsys):
    from benches import qcrit_div
    for key, value in {"NETLIST": "n", "HEADER": "h", "VDD": "1.2", "DIR": str(tmp_path), "CORNER": "tt"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    seen = []

    def divider(cell, netlist, header, vdd, workdir, corner=None):
        seen.append((cell, netlist, header, vdd, workdir, corner))
        if cell == "rhd_presc23_1":
            raise bench.QcritError("rhd_presc23_1_pair_a2_b2_fc is 9.00 fC at tt, not below the committed single_fc")
        return {"rhd_div2_1_pair_a_b_fc": 5.0}, ["a note"]

    monkeypatch.setattr(qcrit_div, "pair_figures", divider)
    monkeypatch.setattr(bench, "cell_figures", lambda cell, *where, corner: ({"x_qcrit_min_fc": 20.0}, [], []))

    assert main(["rhd_dfftg_1", "rhd_div2_1"]) == 0
    assert seen == [("rhd_div2_1", "n", "h", 1.2, str(tmp_path), "tt")]
    output = capsys.readouterr().out
    assert "rhd_div2_1_pair_a_b_fc = 5.00" in output and "x_qcrit_min_fc = 20.00" in output
    assert main(["rhd_div2_1", "rhd_presc23_1"]) == 1


def test_search_away_from_tt_fails(monkeypatch, tmp_path):
    for key, value in {"NETLIST": "n", "HEADER": "h", "VDD": "1.2", "DIR": str(tmp_path), "CORNER": "ss"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)

    assert main(["--search", CELL]) == 1


# HAND CHECK
LEAST_PAIR = ListedPair(("M", "MF"), 30.03, 23.43, "n", 1, 0, "short")    # of the search at tt, ratio 1.28


def hand_pair():
    """The first pair listed for the cell, else the pair of least joint/single ratio that the search found at tt."""
    nodes, _ = load_nodes(nodes_file(CELL))
    entries = load_pairs(nodes_file(CELL), nodes)
    return nodes, entries[0] if entries else LEAST_PAIR


def test_hand_check_of_both_sources_of_a_double_strike(tmp_path):
    # Each source's current, written by ngspice at the last strike of the bisection, is integrated here and held
    # to the stated charge on its net and to the bench's own integral; the joint charge repeats the search's figure.
    nodes, entry = hand_pair()
    pair = listed_case(entry, nodes)
    corner, header = prepare(tmp_path, "tt")
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    ports, nets = netlist_nets(netlist, CELL)
    held = held_nodes(ports, nets)
    finals = settle(CELL, netlist, header, corner.vdd, tmp_path, ports, {}, held, [pair.state], True)
    final = finals[pair.state]
    judged, expected = judged_level(pair, final, held, corner.vdd)
    keep = [f"wrdata qc_current_{net.lower()}.txt @{source}[current]" for source, net in pair.struck]
    strike = strike_lines(pair, entry.shape, STRIKE, STRIKE + JUDGED_AFTER, judged, expected,
                          f"qc_pair 0 {entry.shape} 0", corner.vdd, keep=keep)
    lines = circuit_lines(header, netlist, CELL, ports, {}, corner.vdd, held, [pair]) + initial_lines(held)
    lines += [".control", *control_start(held), *hold_lines(0, pair, held, final, corner.vdd),
              *bracket_lines(strike, PAIR_HIGH_FC), "quit", ".endc", ".end", ""]
    records = parse_records(run_ngspice("\n".join(lines), tmp_path, "pair_check", True), len(held))

    joint = judge_pairs(CELL, [pair], 0, held, finals, records, corner.vdd)[(pair, entry.shape)]
    last = records["qc_pair"][(0, entry.shape, 0)][-1]
    sign = 1 if POLARITIES[entry.polarity] else -1
    for (_, net), source in zip(pair.struck, per_source(last)):
        delivered = integrate(tmp_path / f"qc_current_{net.lower()}.txt")
        assert sign * delivered == pytest.approx(last[0], rel=bench.DELIVERED_TOLERANCE)
        assert delivered == pytest.approx(source[4], rel=1e-3)
    assert joint == pytest.approx(entry.joint_fc, abs=4 * RESOLUTION)
    assert math.isclose(last[0] * 1e15, joint / 2, abs_tol=RESOLUTION)


# PLANTED BUG
def planted(tmp_path, patch):
    """benches/qcrit.py copied, with PATCH from tests/cases applied, imported as its own module."""
    return patched_module(CASES / patch, "benches/qcrit.py", tmp_path)


def test_planted_half_charge_on_the_second_source_fails_the_bench(tmp_path):
    copy = planted(tmp_path, "qcrit_pair_second_halved.patch")
    copy.STEPS = 1
    _, entry = hand_pair()
    nodes, _ = copy.load_nodes(nodes_file(CELL))
    pair = copy.listed_case(copy.ListedPair(*dataclasses.astuple(entry)), nodes)
    corner, header = prepare(tmp_path, "tt")
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    ports, nets = copy.netlist_nets(netlist, CELL)
    held = copy.held_nodes(ports, nets)
    finals = copy.settle(CELL, netlist, header, corner.vdd, tmp_path, ports, {}, held, [pair.state], True)
    deck = copy.strike_deck(header, netlist, CELL, ports, {}, corner.vdd, held, [pair], finals)
    records = copy.parse_records(copy.run_ngspice(deck, tmp_path, "planted", True), len(held))

    with pytest.raises(copy.QcritError, match=rf"strike of 0.1 fC on {pair.nets[1]}: a strike of 0.1 fC delivered "
                                              r"0.05\d* fC where 0.1 fC were due"):
        copy.judge_pairs(CELL, [pair], 0, held, finals, records, corner.vdd)
