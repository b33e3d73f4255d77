"""Critical-charge bench: bisection, least node, clock and input nodes, inputs and records, and its hand check."""

from pathlib import Path

import pytest

from benches.qcrit import (
    CAPTURE, CAPTURE_JUDGED, CLOCK_RISE, EDGE, HIGH_FC, LOW_FC, SHAPES, STEPS, STRIKE_OFFSETS, ClockNode,
    ClockTable, Node, QcritError, bisect, cell_figures, clock_deck_lines, judge, judge_clock, least,
    least_over_offsets, load_clock_nodes, load_nodes, main, netlist_nets, parse_clock_records, parse_records,
    replay, strike_lines, with_least,
)
from benches.qcrit_check import gate_width, hand_check, integrate, wire_capacitance

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RESOLUTION = (HIGH_FC - LOW_FC) / 2 ** STEPS
VDD = 1.2


def threshold(charge_fc, calls):
    """Stand-in simulator: every strike of CHARGE_FC or more flips."""
    def flips(charge):
        calls.append(charge)
        return charge >= charge_fc
    return flips


# BISECTION
def test_bisection_finds_the_threshold_in_a_fixed_count():
    calls = []

    found = bisect(threshold(20.0, calls))

    assert 20.0 <= found <= 20.0 + RESOLUTION
    assert len(calls) == STEPS + 2


@pytest.mark.parametrize("charge", [LOW_FC, LOW_FC * 0.999])
def test_flip_at_or_below_the_lower_end_fails(charge):
    with pytest.raises(QcritError, match="lower end"):
        bisect(threshold(charge, []))


def test_flip_just_past_the_upper_end_is_no_figure():
    assert bisect(threshold(HIGH_FC * 1.0001, [])) is None


def test_flip_just_inside_the_upper_end():
    found = bisect(threshold(HIGH_FC * 0.9999, []))

    assert HIGH_FC * 0.9999 <= found <= HIGH_FC


@pytest.mark.parametrize("figures", [{"a_m_1_short_fc": 20.5, "a_s_1_short_fc": 18.2},
                                     {"a_s_1_short_fc": 18.2, "a_m_1_short_fc": 20.5}])
def test_least_in_both_orders(figures):
    assert least(figures) == ("a_s_1_short_fc", 18.2)


def test_least_of_nothing_fails():
    with pytest.raises(QcritError, match="no critical charge"):
        least({})


def test_pulse_amplitude_is_charge_over_fall_less_rise():
    assert "let qc_amp = qc_sign * qc_q / 4.5e-11" in strike_lines(0, Node("S", 0), 1, "short", 1.2)
    assert "let qc_amp = qc_sign * qc_q / 1.5e-10" in strike_lines(0, Node("S", 0), 1, "long", 1.2)


# STORAGE NODES AND NETLIST
def test_hardening_nodes_are_nets_of_the_cell():
    nodes, ties = load_nodes(ROOT / "cells" / "rhd_dfftg_1" / "hardening.toml")
    _, nets = netlist_nets(CASES / "rhd_dfftg_1_schematic.spice", "rhd_dfftg_1")

    assert [node.net for node in nodes] == ["M", "MB", "MF", "S", "SB", "SF"]
    assert all(node.net.lower() in nets for node in nodes) and ties == {}


def test_node_missing_from_the_netlist_fails(tmp_path):
    with pytest.raises(QcritError, match="MX is not a net of rhd_dfftg_1"):
        cell_figures("rhd_dfftg_1", CASES / "rhd_dfftg_1_schematic.spice", tmp_path / "header.spice", 1.2,
                     tmp_path, CASES / "qcrit_missing_net.toml")


def test_bad_clock_level_fails():
    with pytest.raises(QcritError, match="holds_at_clk = 0 or 1"):
        load_nodes(CASES / "qcrit_bad_level.toml")


def test_missing_node_list_fails(tmp_path):
    with pytest.raises(QcritError, match="missing"):
        load_nodes(tmp_path / "hardening.toml")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)

    assert main(["rhd_dfftg_1"]) == 1


# NGSPICE RECORDS
def test_recorded_run_of_node_s():
    figures, notes = judge("rhd_dfftg_1", [Node("S", 0)], *parse_records((CASES / "qcrit_s_node.out").read_text()),
                           1.2)

    assert figures == pytest.approx({"rhd_dfftg_1_qcrit_s_0_short_fc": 34.519, "rhd_dfftg_1_qcrit_s_0_long_fc": 86.812,
                                     "rhd_dfftg_1_qcrit_s_1_short_fc": 28.662, "rhd_dfftg_1_qcrit_s_1_long_fc": 60.482},
                                    abs=1e-3)
    assert notes == []


def test_garbled_record_fails():
    with pytest.raises(QcritError, match="unreadable ngspice record"):
        parse_records((CASES / "qcrit_garbled.out").read_text())


def test_record_cut_short_fails():
    text = "\n".join((CASES / "qcrit_s_node.out").read_text().splitlines()[:-3])

    with pytest.raises(QcritError, match="stopped before"):
        judge("rhd_dfftg_1", [Node("S", 0)], *parse_records(text), 1.2)


def test_write_off_the_rails_fails():
    text = (CASES / "qcrit_s_node.out").read_text().replace("qc_settle 0 1 1.2", "qc_settle 0 1 0.6")

    with pytest.raises(QcritError, match="off both rails"):
        judge("rhd_dfftg_1", [Node("S", 0)], *parse_records(text), 1.2)


def test_run_without_a_voltage_fails():
    flips, _ = replay([(1e-16, 9.99e9)], 1, 1.2)

    with pytest.raises(QcritError, match="no node voltage"):
        flips(LOW_FC)


def test_strike_other_than_asked_fails():
    flips, _ = replay([(2e-16, 1.2)], 1, 1.2)

    with pytest.raises(QcritError, match="where the bisection asks"):
        flips(LOW_FC)


# CLOCK AND INPUT NODES
CLOCK_TABLE = ClockTable((ClockNode("CLKB", (0, 1)),), ("DB",))


def strike_records(prefix, threshold, data):
    """The records ngspice prints for one bisection in which THRESHOLD fC or more flips Q away from DATA."""
    lines = []

    def flips(charge):
        flip = threshold is not None and charge >= threshold
        lines.append(f"{prefix} {charge * 1e-15:.9e} {(1 - data if flip else data) * VDD:g}")
        return flip

    bisect(flips)
    return lines


def clock_records(table, clock_thresholds, input_thresholds):
    """Records of every case of TABLE; thresholds in fC by case, a case not given does not flip."""
    lines = []
    for index, node in enumerate(table.clock_nodes):
        for level in node.at_clk:
            for data in (0, 1):
                lines.append(f"qc_clock_settle {index} {level} {data} {(1 - level) * VDD:g} {data * VDD:g}")
                for shape in SHAPES:
                    lines += strike_records(f"qc_clock_run {index} {level} {data} {shape}",
                                            clock_thresholds.get((level, data, shape)), data)
    for index, _ in enumerate(table.input_nodes):
        for data in (0, 1):
            lines.append(f"qc_input_settle {index} {data} {(1 - data) * VDD:g} {(1 - data) * VDD:g}")
            for shape in SHAPES:
                for step, _ in enumerate(STRIKE_OFFSETS[shape]):
                    lines += strike_records(f"qc_input_run {index} {data} {shape} {step}",
                                            input_thresholds.get((data, shape, step)), data)
    return "\n".join(lines)


def test_clock_table_of_the_cell_names_its_nets():
    table = load_clock_nodes(ROOT / "benches" / "qcrit_nodes" / "rhd_dfftg_1_clock.toml")
    _, nets = netlist_nets(CASES / "rhd_dfftg_1_schematic.spice", "rhd_dfftg_1")

    assert table == CLOCK_TABLE
    assert all(net.lower() in nets for net in ("CLKB", "DB"))


@pytest.mark.parametrize("levels", [(0, 1), (1, 0)])
@pytest.mark.parametrize("charges", [(30.0, 25.0), (25.0, 30.0)])
def test_least_over_clock_cases_in_both_orders(levels, charges):
    table = ClockTable((ClockNode("CLKB", levels),), ())
    thresholds = {(1, 0, "short"): charges[0], (0, 1, "long"): charges[1]}

    figures, notes = with_least(*judge_clock("c", table, parse_clock_records(clock_records(table, thresholds, {})),
                                             VDD), "c_qcrit_clock_min_fc", "the stored state")

    assert figures["c_qcrit_clkb_clk1_q0_short_fc"] == pytest.approx(charges[0], abs=RESOLUTION)
    assert figures["c_qcrit_clkb_clk0_q1_long_fc"] == pytest.approx(charges[1], abs=RESOLUTION)
    assert figures["c_qcrit_clock_min_fc"] == pytest.approx(25.0, abs=RESOLUTION)
    assert len(figures) == 3 and len(notes) == 6


def test_clock_cases_that_never_flip_give_a_lower_bound():
    table = ClockTable((ClockNode("CLKB", (1,)),), ())

    figures, notes = with_least(*judge_clock("c", table, parse_clock_records(clock_records(table, {}, {})), VDD),
                                "c_qcrit_clock_min_fc", "the stored state")

    assert figures == {"c_qcrit_clock_min_fc": HIGH_FC}
    assert "lower bound" in notes[-1]


@pytest.mark.parametrize("charges", [{-1: 60.0, -2: 45.0, -3: None}, {-3: None, -2: 45.0, -1: 60.0}])
def test_least_over_strike_times_in_both_orders(charges):
    assert least_over_offsets(charges) == (-2, 45.0)


def test_least_over_strike_times_that_never_flip_is_none():
    assert least_over_offsets({-1: None, -2: None}) is None


@pytest.mark.parametrize("sweep", [(60.0, 45.0, 50.0, 70.0, None), (None, 70.0, 50.0, 45.0, 60.0)])
def test_input_figure_is_the_least_over_strike_times(sweep):
    table = ClockTable((), ("DB",))
    thresholds = {(1, "short", step): charge for step, charge in enumerate(sweep)}
    least_step = sweep.index(45.0)

    figures, notes = judge_clock("c", table, parse_clock_records(clock_records(table, {}, thresholds)), VDD)

    assert figures == pytest.approx({"c_qcrit_db_d1_short_fc": 45.0}, abs=RESOLUTION)
    offset = STRIKE_OFFSETS["short"][least_step] * 1e12
    assert f"c_qcrit_db_d1_short_fc is least with the strike {offset:+g} ps from the capturing edge" in notes
    assert not any("an end of the strike times" in note for note in notes)


def test_input_least_at_an_end_of_the_sweep_is_noted():
    table = ClockTable((), ("DB",))
    thresholds = {(0, "long", 0): 40.0, (0, "long", 1): 40.5}

    _, notes = judge_clock("c", table, parse_clock_records(clock_records(table, {}, thresholds)), VDD)

    assert "c_qcrit_db_d0_long_fc is least at an end of the strike times; the sweep may not bracket it" in notes


def test_strike_times_bracket_the_capture_and_end_before_the_next_edge():
    period = CAPTURE - CLOCK_RISE
    starts = [CAPTURE + EDGE / 2 + offset for offsets in STRIKE_OFFSETS.values() for offset in offsets]

    assert min(starts) < CAPTURE < max(starts) < CAPTURE_JUDGED < CAPTURE + period
    deck = "\n".join(clock_deck_lines(ClockTable((), ("DB",)), VDD))
    assert "alter @vd[pulse] = [ 0 1.2 4e-10 2e-11 2e-11 1e-06 2e-06 ]" in deck
    assert "alter @vclk[pulse] = [ 0 1.2 2e-10 2e-11 2e-11 3.8e-10 1e-09 ]" in deck


def test_clock_node_deck_turns_d_after_the_write():
    deck = "\n".join(clock_deck_lines(ClockTable((ClockNode("CLKB", (1,)),), ()), VDD))

    assert "alter @vd[pulse] = [ 1.2 0 4e-10 2e-11 2e-11 1e-06 2e-06 ]" in deck
    assert "alter @vclk[pulse] = [ 0 1.2 2e-10 2e-11 2e-11 1e-06 2e-06 ]" in deck
    assert "tran 2e-12 3e-09" in deck


def test_garbled_clock_table_fails():
    with pytest.raises(QcritError, match="qcrit_clock_garbled.toml"):
        load_clock_nodes(CASES / "qcrit_clock_garbled.toml")


def test_clock_level_past_one_fails():
    with pytest.raises(QcritError, match=r"CLKB needs at_clk = \[0\], \[1\] or \[0, 1\]"):
        load_clock_nodes(CASES / "qcrit_clock_bad_level.toml")


@pytest.mark.parametrize("text, message", [
    ('[[clock_nodes]]\nnet = "CLKB"\nat_clk = [1]\n', "unknown table clock_nodes"),
    ('[[input_node]]\nnet = "DB"\nat_clk = [1]\n', "input_node DB has unknown key at_clk"),
    ('[[clock_node]]\nnet = "CLKB"\n', "CLKB needs at_clk"),
    ('[[input_node]]\nnet = "DB"\n[[input_node]]\nnet = "db"\n', "listed twice"),
    ("# nothing struck\n", "lists no"),
])
def test_wrong_clock_table_fails(tmp_path, text, message):
    path = tmp_path / "cell_clock.toml"
    path.write_text(text)

    with pytest.raises(QcritError, match=message):
        load_clock_nodes(path)


def test_missing_clock_table_fails(tmp_path):
    with pytest.raises(QcritError, match="missing"):
        load_clock_nodes(tmp_path / "rhd_dfftg_1_clock.toml")


@pytest.mark.parametrize("text, message", [
    ('[[input_node]]\nnet = "DX"\n', "DX is not a net of rhd_dfftg_1"),
    ('[[clock_node]]\nnet = "CLK"\nat_clk = [0]\n', "CLK is a port of rhd_dfftg_1"),
])
def test_clock_node_outside_the_cell_fails(tmp_path, text, message):
    path = tmp_path / "rhd_dfftg_1_clock.toml"
    path.write_text(text)

    with pytest.raises(QcritError, match=message):
        cell_figures("rhd_dfftg_1", CASES / "rhd_dfftg_1_schematic.spice", tmp_path / "header.spice", VDD,
                     tmp_path, clock_path=path)


def test_input_write_that_did_not_hold_fails():
    table = ClockTable((), ("DB",))
    text = clock_records(table, {}, {}).replace("qc_input_settle 0 1 0 0", "qc_input_settle 0 1 0 1.2")

    with pytest.raises(QcritError, match="c_qcrit_db_d1: Q is at 1.200 V"):
        judge_clock("c", table, parse_clock_records(text), VDD)


def test_clock_node_off_the_rails_fails():
    table = ClockTable((ClockNode("CLKB", (1,)),), ())
    text = clock_records(table, {}, {}).replace("qc_clock_settle 0 1 1 0 1.2", "qc_clock_settle 0 1 1 0.5 1.2")

    with pytest.raises(QcritError, match="c_qcrit_clkb_clk1_q1: the struck node is at 0.500 V"):
        judge_clock("c", table, parse_clock_records(text), VDD)


def test_clock_record_cut_short_fails():
    table = ClockTable((ClockNode("CLKB", (1,)),), ())
    text = "\n".join(clock_records(table, {(1, 1, "long"): 50.0}, {}).splitlines()[:-1])

    with pytest.raises(QcritError, match="c_qcrit_clkb_clk1_q1_long_fc: ngspice stopped before"):
        judge_clock("c", table, parse_clock_records(text), VDD)


@pytest.mark.parametrize("line", ["qc_input_run 0 1 medium 2 1e-14 1.2", "qc_clock_run 0 1 1 short 1e-14",
                                  "qc_clock_settle 0 x 1 0 1.2"])
def test_garbled_clock_record_fails(line):
    with pytest.raises(QcritError, match="unreadable ngspice record"):
        parse_clock_records(line)


# HAND CHECK
def test_wiring_and_gate_width_of_a_net():
    assert wire_capacitance(CASES / "inv_wires.spice", "inv_wires", "A") == pytest.approx(0.7e-15)
    assert gate_width(CASES / "inv_wires.spice", "inv_wires", "A") == pytest.approx(1.98e-6)


def test_integral_of_the_current():
    assert integrate(CASES / "qcrit_current.txt") == pytest.approx(2e-12)


def test_garbled_current_fails():
    with pytest.raises(QcritError, match="unreadable current line"):
        integrate(CASES / "qcrit_current_garbled.txt")


def test_hand_check_of_node_s_at_tt(tmp_path):
    figures = hand_check("rhd_dfftg_1", "S", 1, "short", "tt", tmp_path)

    assert figures["delivered_ratio"] == pytest.approx(1, abs=0.01)
    assert figures["qcrit_fc"] > figures["full_bound_fc"] > figures["half_bound_fc"]
