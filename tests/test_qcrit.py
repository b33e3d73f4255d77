"""Critical-charge bench: bisection, strike checks, settling, least node, clock and input nodes, inputs and records,
planted bugs and the hand checks."""

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches.qcrit import (
    CAPTURE, CAPTURE_JUDGED, DELIVERED_TOLERANCE, EDGE, HIGH_FC, LOW_FC, SETTLE_TOLERANCE, SHAPES, STEPS, STRIKE,
    STRIKE_OFFSETS, Case, ClockNode, ClockTable, Node, QcritError, State, bisect, bisected, case_lines, cases,
    cell_figures, check_hold, check_strike, delivered_share, held_nodes, hold_sources, judge, least,
    least_over_offsets, load_clock_nodes, load_nodes, main, moved, netlist_nets, nodes_file, parse_records, replay,
    settle, settled_finals, states_of, strike_lines, strike_times, with_least, write_sources,
)
from benches.qcrit_check import (
    RATIO_BOUNDS, device_capacitance, device_terminals, estimate, failures, gate_width, hand_check, input_check,
    integrate, prepare, restoring_current, storage_check, wire_capacitance,
)
from char.spice import kit_root
from char.table import bisect as bisect_bracket

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "rhd_dfftg_1_schematic.spice"
RESOLUTION = (HIGH_FC - LOW_FC) / 2 ** STEPS
VDD = 1.2
HELD = ["xdut.clkb", "xdut.db", "xdut.m", "xdut.mb", "xdut.mf", "q", "xdut.s", "xdut.sb", "xdut.sf"]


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
    with pytest.raises(QcritError, match="bracket end 0.1 does not pass"):
        bisect(threshold(charge, []))


def test_flip_just_past_the_upper_end_is_no_figure():
    assert bisect(threshold(HIGH_FC * 1.0001, [])) is None


def test_flip_just_inside_the_upper_end():
    found = bisect(threshold(HIGH_FC * 0.9999, []))

    assert HIGH_FC * 0.9999 <= found <= HIGH_FC


def test_shared_bisection_gives_the_failing_end_only_when_asked():
    def passes(value):
        return value < 3.3

    assert bisect_bracket(passes, 0.0, 8.0, 10, failing=True) == pytest.approx(3.3, abs=8 / 2 ** 10)
    assert bisect_bracket(passes, 0.0, 8.0, 10, failing=True) >= 3.3
    assert bisect_bracket(passes, 0.0, 8.0, 10) < 3.3
    assert bisect_bracket(passes, 0.0, 3.0, 10, failing=True) is None


@pytest.mark.parametrize("figures", [{"a_m_1_short_fc": 20.5, "a_s_1_short_fc": 18.2},
                                     {"a_s_1_short_fc": 18.2, "a_m_1_short_fc": 20.5}])
def test_least_in_both_orders(figures):
    assert least(figures) == ("a_s_1_short_fc", 18.2)


def test_least_of_nothing_fails():
    with pytest.raises(QcritError, match="no critical charge"):
        least({})


# STRIKE CHECKS
def record(charge_fc, state, end=None, swing=True, delivered=1.0, towards=True):
    """One strike record of a node holding STATE: charge, judged voltage, least and greatest voltage, delivery."""
    charge = charge_fc * 1e-15
    sign = (1 if state == 1 else -1) * (1 if towards else -1)
    low, high = (0.2, VDD) if state == 1 else (0.0, 1.0)
    if not swing:
        low, high = (0.7, VDD) if state == 1 else (0.0, 0.5)
    return charge, state * VDD if end is None else end, low, high, sign * charge * delivered


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("ratio", [1 - DELIVERED_TOLERANCE * 0.99, 1 + DELIVERED_TOLERANCE * 0.99])
def test_delivered_charge_just_inside_the_tolerance(state, ratio):
    check_strike("s", record(50.0, state, delivered=ratio), state)


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("ratio", [1 - DELIVERED_TOLERANCE * 1.01, 1 + DELIVERED_TOLERANCE * 1.01, 0.5])
def test_delivered_charge_past_the_tolerance_fails(state, ratio):
    with pytest.raises(QcritError, match="delivered"):
        check_strike("s", record(50.0, state, delivered=ratio), state)


def test_share_due_by_the_end_of_a_run_that_cuts_the_tail():
    # the last long input strike starts 0.99 ns before Q is read, and 0.94% of its charge comes after
    assert delivered_share("long", CAPTURE_JUDGED - CAPTURE - EDGE / 2 - STRIKE_OFFSETS["long"][-1]) == \
        pytest.approx(0.99056, abs=1e-5)
    assert delivered_share("short", 2e-9) == pytest.approx(1.0, abs=1e-12)
    check_strike("s", record(50.0, 1, delivered=0.99056 * 1.0099), 1, share=0.99056)
    with pytest.raises(QcritError, match="were due by the end of the run"):
        check_strike("s", record(50.0, 1, delivered=0.99056 * 0.9899), 1, share=0.99056)


@pytest.mark.parametrize("state", [0, 1])
def test_strike_towards_the_own_rail_fails(state):
    with pytest.raises(QcritError, match=f"holding {state} towards its own rail"):
        check_strike("s", record(50.0, state, towards=False), state)


@pytest.mark.parametrize("state, low, high, past", [
    (1, VDD / 2 - 0.001, VDD, True), (1, VDD / 2 + 0.001, VDD, False),
    (0, 0.0, VDD / 2 + 0.001, True), (0, 0.0, VDD / 2 - 0.001, False),
])
def test_node_moved_past_mid_supply_towards_the_other_rail(state, low, high, past):
    assert moved((2e-13, 0.0, low, high, 2e-13), state, VDD) is past


def bisection_records(threshold_fc, state, top_swing=True):
    """Records of one storage bisection in which THRESHOLD_FC or more flips the node; None never flips."""
    records = []

    def flips(charge):
        flip = threshold_fc is not None and charge >= threshold_fc
        swing = flip or (charge == HIGH_FC and top_swing)
        records.append(record(charge, state, end=(1 - state if flip else state) * VDD, swing=swing))
        return flip

    bisect(flips)
    return records


@pytest.mark.parametrize("state", [0, 1])
def test_top_strike_that_moves_nothing_fails(state):
    with pytest.raises(QcritError, match="does not act on its node"):
        bisected("c_qcrit_s", bisection_records(None, state, top_swing=False), state, state, VDD)


@pytest.mark.parametrize("state", [0, 1])
def test_top_strike_that_moves_the_node_but_upsets_nothing_is_no_figure(state):
    assert bisected("c_qcrit_s", bisection_records(None, state), state, state, VDD) is None


@pytest.mark.parametrize("state", [0, 1])
def test_strike_that_upsets_gives_its_threshold(state):
    assert bisected("c", bisection_records(30.0, state), state, state, VDD) == pytest.approx(30.0, abs=RESOLUTION)


def test_least_of_no_upset_fails():
    with pytest.raises(QcritError, match="nothing to be judged on"):
        with_least({}, [], "c_qcrit_min_fc", "a storage node")


def test_pulse_amplitude_is_charge_over_fall_less_rise():
    case = Case("S", "iqc0", State("storage", 0, 1))

    assert "let qc_amp = qc_sign * qc_q / 4.5e-11" in strike_lines(case, "short", STRIKE, 2e-9, "v(q)", 1, "r", VDD)
    assert "let qc_amp = qc_sign * qc_q / 1.5e-10" in strike_lines(case, "long", STRIKE, 2e-9, "v(q)", 1, "r", VDD)


def test_strike_records_its_swing_over_four_fall_times_and_its_delivered_charge():
    lines = strike_lines(Case("S", "iqc3", State("storage", 0, 1)), "short", STRIKE, 2.1e-9, "v(xdut.s)", 1, "r",
                         VDD)

    assert "let qc_window = (time ge 1e-10) * (time le 3e-10)" in lines
    assert "let qc_charge = integ(@iqc3[current])" in lines
    assert 'echo "r $&qc_q $&qc_end $&qc_low $&qc_high $&qc_given"' in lines


# SETTLING
def settle_records(decade, final):
    return parse_records(f"qc_decade 0 {decade} 1.2\nqc_final 0 {final} 1.2\n", 2)


@pytest.mark.parametrize("move, settles", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_node_moving_over_the_last_decade_of_the_hold(move, settles, sign):
    state = State("storage", 1, 0)
    records = settle_records(1.0, 1.0 + sign * move * SETTLE_TOLERANCE * VDD)
    held = ["xdut.net9", "q"]

    if settles:
        assert settled_finals("c", [state], held, records, VDD)[state][0] == pytest.approx(1.0, abs=0.03)
    else:
        with pytest.raises(QcritError, match="xdut.net9 of c moved .* so it has not settled"):
            settled_finals("c", [state], held, records, VDD)


@pytest.mark.parametrize("move, settles", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_node_at_the_strike_time_against_its_settled_value(move, settles, sign):
    hold = (1.03 + sign * move * SETTLE_TOLERANCE * VDD, 0.0)

    if settles:
        check_hold("c", ["xdut.net9", "q"], (1.03, 0.0), hold, VDD)
    else:
        with pytest.raises(QcritError, match="xdut.net9 is at"):
            check_hold("c", ["xdut.net9", "q"], (1.03, 0.0), hold, VDD)


def test_strike_times_follow_the_settled_read_and_bracket_the_capture():
    starts = [CAPTURE + EDGE / 2 + offset for offsets in STRIKE_OFFSETS.values() for offset in offsets]

    assert STRIKE <= min(starts) < CAPTURE < max(starts) < CAPTURE_JUDGED
    assert strike_times(Case("S", "iqc0", State("storage", 0, 1)), "short") == ([STRIKE], pytest.approx(2.1e-9))
    assert strike_times(Case("DB", "iqi0", State("input", 0, 1)), "long")[1] == CAPTURE_JUDGED


def test_sources_write_then_hold_each_kind_of_state():
    clock = State("clock", 0, 1)
    assert write_sources(clock, VDD) == ["alter @vd[pulse] = [ 1.2 0 4e-10 2e-11 2e-11 1 2 ]",
                                         "alter @vclk[pulse] = [ 0 1.2 2e-10 2e-11 2e-11 3.8e-10 2 ]"]
    assert hold_sources(clock, VDD) == ["alter @vd[pulse] = [ 0 0 0 2e-11 2e-11 1 2 ]",
                                        "alter @vclk[pulse] = [ 0 0 0 2e-11 2e-11 1 2 ]"]
    capture = "alter @vclk[pulse] = [ 0 1.2 6e-10 2e-11 2e-11 3.8e-10 2 ]"
    assert hold_sources(State("input", 0, 1), VDD)[1] == capture
    assert hold_sources(State("storage", 1, 0), VDD)[1] == "alter @vclk[pulse] = [ 1.2 1.2 0 2e-11 2e-11 1 2 ]"


def test_case_starts_from_the_settled_values_and_takes_its_sign_from_the_node():
    final = (0.0, 0.0, 1.2, 0.0, 1.2, 0.0, 0.0, 1.2, 0.0)
    lines = case_lines(0, Case("MB", "iqc1", State("storage", 1, 1)), HELD, final, VDD)

    assert lines[1:4] == ["alterparam qc_ic0 = 0", "alterparam qc_ic1 = 0", "alterparam qc_ic2 = 1.2"]
    assert "reset" in lines and "tran 1e-11 1e-10" in lines
    assert lines[lines.index("if qc_pre > 0.6"):][:5] == ["if qc_pre > 0.6", "let qc_sign = 1", "else",
                                                          "let qc_sign = -1", "end"]


# STORAGE NODES AND NETLIST
@pytest.fixture
def schematic_figures(tmp_path):
    """The bench on the schematic of rhd_dfftg_1 with node lists from PATHS; it fails before any simulation."""
    def run(nodes_path=None, clock_path=None):
        return cell_figures("rhd_dfftg_1", SCHEMATIC, tmp_path / "header.spice", VDD, tmp_path, nodes_path,
                            clock_path)
    return run


def test_hardening_nodes_are_nets_of_the_cell():
    nodes, ties = load_nodes(ROOT / "cells" / "rhd_dfftg_1" / "hardening.toml")
    _, nets = netlist_nets(SCHEMATIC, "rhd_dfftg_1")

    assert [node.net for node in nodes] == ["M", "MB", "MF", "S", "SB", "SF"]
    assert all(node.net.lower() in nets for node in nodes) and ties == {}


def test_held_nets_are_q_and_the_inner_nets():
    ports, nets = netlist_nets(SCHEMATIC, "rhd_dfftg_1")

    assert held_nodes(ports, nets) == HELD


def test_node_missing_from_the_netlist_fails(schematic_figures):
    with pytest.raises(QcritError, match="MX is not a net of rhd_dfftg_1"):
        schematic_figures(CASES / "qcrit_missing_net.toml")


def test_bad_clock_level_fails():
    with pytest.raises(QcritError, match="holds_at_clk = 0 or 1"):
        load_nodes(CASES / "qcrit_bad_level.toml")


def test_missing_node_list_fails(tmp_path):
    with pytest.raises(QcritError, match="storage node list .* is missing"):
        load_nodes(tmp_path / "hardening.toml")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)

    assert main(["rhd_dfftg_1"]) == 1


# NGSPICE RECORDS
S_CASES = [Case("S", "iqc3", State("storage", 0, 0)), Case("S", "iqc3", State("storage", 0, 1))]


def recorded(text):
    records = parse_records(text, len(HELD))
    return settled_finals("rhd_dfftg_1", states_of(S_CASES), HELD, records, VDD), records


def test_recorded_run_of_node_s():
    finals, records = recorded((CASES / "qcrit_s_node.out").read_text())

    figures, clock_figures, notes = judge("rhd_dfftg_1", S_CASES, HELD, finals, records, VDD)

    assert figures == pytest.approx({"rhd_dfftg_1_qcrit_s_0_short_fc": 25.929, "rhd_dfftg_1_qcrit_s_0_long_fc": 64.765,
                                     "rhd_dfftg_1_qcrit_s_1_short_fc": 20.915, "rhd_dfftg_1_qcrit_s_1_long_fc": 44.316},
                                    abs=1e-3)
    assert clock_figures == {} and notes == []


def test_garbled_record_fails():
    with pytest.raises(QcritError, match="unreadable ngspice record"):
        parse_records((CASES / "qcrit_garbled.out").read_text(), len(HELD))


def test_record_cut_short_fails():
    text = "\n".join((CASES / "qcrit_s_node.out").read_text().splitlines()[:-3])

    with pytest.raises(QcritError, match="stopped before"):
        judge("rhd_dfftg_1", S_CASES, HELD, *recorded(text), VDD)


def test_write_off_the_rails_fails():
    lines = (CASES / "qcrit_s_node.out").read_text().splitlines()
    lines = [line.replace(" 1.2 1.2 7.79178E-08", " 1.2 0.6 7.79178E-08") for line in lines]

    with pytest.raises(QcritError, match="left S at 0.600 V, off both rails"):
        judge("rhd_dfftg_1", S_CASES, HELD, *recorded("\n".join(lines)), VDD)


def test_settled_record_printed_twice_fails():
    text = (CASES / "qcrit_s_node.out").read_text()
    first = next(line for line in text.splitlines() if line.startswith("qc_final"))

    with pytest.raises(QcritError, match="second qc_final record"):
        parse_records(text + "\n" + first, len(HELD))


def test_run_without_a_voltage_fails():
    flips, _ = replay([(1e-16, 9.99e9, 0.0, 1.2, 1e-16)], 1, 1, VDD)

    with pytest.raises(QcritError, match="no node voltage"):
        flips(LOW_FC)


def test_strike_other_than_asked_fails():
    flips, _ = replay([(2e-16, 1.2, 1.1, 1.2, 2e-16)], 1, 1, VDD)

    with pytest.raises(QcritError, match="where the bisection asks"):
        flips(LOW_FC)


# CLOCK AND INPUT NODES
CLOCK_TABLE = ClockTable((ClockNode("CLKB", (0, 1)),), ("DB",))


def clock_records(case_list, thresholds, settled=None):
    """Records of every case; THRESHOLDS in fC by (case number, shape, step), a case not given never flips.

    The struck net settles at 1 and Q as written, all else at 0, unless SETTLED gives other voltages by net.
    """
    lines = []
    for number, case in enumerate(case_list):
        q = case.state.data if case.state.kind == "clock" else 1 - case.state.data
        levels = {"q": q * VDD, f"xdut.{case.net.lower()}": VDD, **(settled or {})}
        voltages = " ".join(f"{levels.get(node, 0):g}" for node in HELD)
        lines += [f"qc_decade {number} {voltages}", f"qc_final {number} {voltages}", f"qc_hold {number} {voltages}"]
        for shape in SHAPES:
            for step, _ in enumerate(strike_times(case, shape)[0]):
                limit = thresholds.get((number, shape, step))

                def flips(charge):
                    flip = limit is not None and charge >= limit
                    charge_c, _, low, high, given = record(charge, 1)
                    end = (1 - case.state.data if flip else case.state.data) * VDD
                    lines.append(f"qc_strike {number} {shape} {step} {charge_c:.9e} {end:g} {low:g} {high:g} "
                                 f"{given:.9e}")
                    return flip

                bisect(flips)
    return "\n".join(lines)


def judge_clock(case_list, text):
    """Judged as the bench does, with each case's settle numbered by its own case."""
    records = parse_records(text, len(HELD))
    finals = settled_finals("c", [case.state for case in case_list], HELD, records, VDD)
    return judge("c", case_list, HELD, finals, records, VDD)


def test_clock_table_of_the_cell_names_its_nets():
    table = load_clock_nodes(ROOT / "benches" / "qcrit_nodes" / "rhd_dfftg_1_clock.toml")
    _, nets = netlist_nets(SCHEMATIC, "rhd_dfftg_1")

    assert table == CLOCK_TABLE
    assert all(net.lower() in nets for net in ("CLKB", "DB"))


def test_cases_of_the_cell():
    found = cases([Node("S", 0)], CLOCK_TABLE)

    assert [(case.net, case.source, case.state) for case in found] == [
        ("S", "iqc0", State("storage", 0, 0)), ("S", "iqc0", State("storage", 0, 1)),
        ("CLKB", "iqk0", State("clock", 0, 0)), ("CLKB", "iqk0", State("clock", 0, 1)),
        ("CLKB", "iqk0", State("clock", 1, 0)), ("CLKB", "iqk0", State("clock", 1, 1)),
        ("DB", "iqi0", State("input", 0, 0)), ("DB", "iqi0", State("input", 0, 1))]


@pytest.mark.parametrize("levels", [(0, 1), (1, 0)])
@pytest.mark.parametrize("charges", [(30.0, 25.0), (25.0, 30.0)])
def test_least_over_clock_cases_in_both_orders(levels, charges):
    case_list = [Case("CLKB", "iqk0", State("clock", levels[0], 0)), Case("CLKB", "iqk0", State("clock", levels[1], 1))]
    thresholds = {(0, "short", 0): charges[0], (1, "long", 0): charges[1]}

    _, figures, notes = judge_clock(case_list, clock_records(case_list, thresholds))
    figures, notes = with_least(figures, notes, "c_qcrit_clock_min_fc", "the stored state")

    assert figures[f"c_qcrit_clkb_clk{levels[0]}_q0_short_fc"] == pytest.approx(charges[0], abs=RESOLUTION)
    assert figures[f"c_qcrit_clkb_clk{levels[1]}_q1_long_fc"] == pytest.approx(charges[1], abs=RESOLUTION)
    assert figures["c_qcrit_clock_min_fc"] == pytest.approx(25.0, abs=RESOLUTION)
    assert len(figures) == 3 and len(notes) == 2 and all("not upset" in note for note in notes)


def test_clock_cases_that_never_upset_give_no_least():
    case_list = [Case("CLKB", "iqk0", State("clock", 1, 1))]

    _, figures, notes = judge_clock(case_list, clock_records(case_list, {}))

    assert figures == {} and len(notes) == 2
    with pytest.raises(QcritError, match="nothing to be judged on"):
        with_least(figures, notes, "c_qcrit_clock_min_fc", "the stored state")


@pytest.mark.parametrize("charges", [{-1: 60.0, -2: 45.0, -3: None}, {-3: None, -2: 45.0, -1: 60.0}])
def test_least_over_strike_times_in_both_orders(charges):
    assert least_over_offsets(charges) == (-2, 45.0)


def test_least_over_strike_times_that_never_flip_is_none():
    assert least_over_offsets({-1: None, -2: None}) is None


@pytest.mark.parametrize("sweep", [(60.0, 45.0, 50.0, 70.0, None), (None, 70.0, 50.0, 45.0, 60.0)])
def test_input_figure_is_the_least_over_strike_times(sweep):
    case_list = [Case("DB", "iqi0", State("input", 0, 1))]
    thresholds = {(0, "short", step): charge for step, charge in enumerate(sweep)}
    least_step = sweep.index(45.0)

    _, figures, notes = judge_clock(case_list, clock_records(case_list, thresholds))

    assert figures == pytest.approx({"c_qcrit_db_d1_short_fc": 45.0}, abs=RESOLUTION)
    offset = STRIKE_OFFSETS["short"][least_step] * 1e12
    assert f"c_qcrit_db_d1_short_fc is least with the strike {offset:+g} ps from the capturing edge" in notes
    assert not any("an end of the strike times" in note for note in notes)


def test_input_least_at_an_end_of_the_sweep_is_noted():
    case_list = [Case("DB", "iqi0", State("input", 0, 0))]
    thresholds = {(0, "long", 0): 40.0, (0, "long", 1): 40.5}

    _, _, notes = judge_clock(case_list, clock_records(case_list, thresholds))

    assert "c_qcrit_db_d0_long_fc is least at an end of the strike times; the sweep may not bracket it" in notes


def test_input_write_that_did_not_hold_fails():
    case_list = [Case("DB", "iqi0", State("input", 0, 1))]
    text = clock_records(case_list, {}, {"q": VDD})

    with pytest.raises(QcritError, match="c_qcrit_db_d1: Q settled at 1 where the write leaves 0"):
        judge_clock(case_list, text)


def test_clock_node_off_the_rails_fails():
    case_list = [Case("CLKB", "iqk0", State("clock", 1, 1))]
    text = clock_records(case_list, {}, {"xdut.clkb": 0.5})

    with pytest.raises(QcritError, match="left CLKB at 0.500 V, off both rails"):
        judge_clock(case_list, text)


def test_clock_record_cut_short_fails():
    case_list = [Case("CLKB", "iqk0", State("clock", 1, 1))]
    text = "\n".join(clock_records(case_list, {(0, "long", 0): 50.0}).splitlines()[:-1])

    with pytest.raises(QcritError, match="c_qcrit_clkb_clk1_q1_long_fc: ngspice stopped before"):
        judge_clock(case_list, text)


@pytest.mark.parametrize("line", ["qc_strike 0 medium 2 1e-14 1.2 0 1.2 1e-14", "qc_strike 0 short 0 1e-14 1.2",
                                  "qc_hold x 1.2 0", "qc_final 0 1.2"])
def test_garbled_clock_record_fails(line):
    with pytest.raises(QcritError, match="unreadable ngspice record"):
        parse_records(line, 2)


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
    with pytest.raises(QcritError, match="clock node list .* is missing"):
        load_clock_nodes(tmp_path / "rhd_dfftg_1_clock.toml")


@pytest.mark.parametrize("text, message", [
    ('[[input_node]]\nnet = "DX"\n', "DX is not a net of rhd_dfftg_1"),
    ('[[clock_node]]\nnet = "CLK"\nat_clk = [0]\n', "CLK is a port of rhd_dfftg_1"),
])
def test_clock_node_outside_the_cell_fails(schematic_figures, tmp_path, text, message):
    path = tmp_path / "rhd_dfftg_1_clock.toml"
    path.write_text(text)

    with pytest.raises(QcritError, match=message):
        schematic_figures(clock_path=path)


# HAND CHECK
def test_wiring_and_gate_width_of_a_net():
    assert wire_capacitance(CASES / "inv_wires.spice", "inv_wires", "A") == pytest.approx(0.7e-15)
    assert gate_width(CASES / "inv_wires.spice", "inv_wires", "A") == pytest.approx(1.98e-6)


def test_wiring_of_joined_nets_leaves_out_the_capacitor_between_them():
    assert wire_capacitance(CASES / "inv_wires.spice", "inv_wires", "A", "Y") == pytest.approx(0.8e-15)
    assert device_terminals(CASES / "inv_wires.spice", "inv_wires", "Y") == [
        ("n.xdut.x0.nsg13_lv_nmos", "d"), ("n.xdut.x1.nsg13_lv_pmos", "d")]


def test_integral_of_the_current():
    assert integrate(CASES / "qcrit_current.txt") == pytest.approx(2e-12)


def test_garbled_current_fails():
    with pytest.raises(QcritError, match="unreadable current line"):
        integrate(CASES / "qcrit_current_garbled.txt")


def test_estimate_of_a_bare_node_is_its_charge_to_mid_supply():
    # no restoring current: the strike must bring C VDD / 2 within the four fall times that the model runs
    found = estimate(10e-15, lambda voltage: 0.0, 1, VDD, "short")

    assert found == pytest.approx(10e-15 * VDD / 2 / delivered_share("short", 4 * 50e-12) * 1e15, rel=2e-3)


@pytest.mark.parametrize("held", [0, 1])
def test_estimate_grows_with_the_restoring_current(held):
    weak = estimate(5e-15, lambda voltage: 100e-6, held, VDD, "short")
    strong = estimate(5e-15, lambda voltage: 200e-6, held, VDD, "short")

    assert 5e-15 * VDD / 2 * 1e15 < weak < strong


@pytest.mark.parametrize("points, message", [
    ([(0.0, 1e-4), (0.6, 2e-4), (0.5, 3e-4), (1.2, 4e-4)], "does not rise from rail to rail"),
    ([(0.0, 1e-4), (0.3, 2e-4), (0.6, 3e-4)], "does not rise from rail to rail"),
])
def test_restoring_sweep_that_is_not_rail_to_rail_fails(points, message):
    with pytest.raises(QcritError, match=message):
        restoring_current(points, 1, VDD)


def test_restoring_current_points_towards_the_held_rail():
    points = [(0.0, 2e-4), (0.6, 1e-4), (1.2, 0.0)]

    assert restoring_current(points, 1, VDD)(0.3) == pytest.approx(1.5e-4)
    assert restoring_current(points, 0, VDD)(0.9) == pytest.approx(-0.5e-4)


@pytest.mark.parametrize("text, message", [
    ("qc_device n.x1 d 1e-16 2e-16\n", "no capacitance of n.x2 s"),
    ("qc_device n.x1 d 1e-16 2e-16\nqc_device n.x2 s 1e-16 two\n", "unreadable device record"),
    ("qc_device n.x1 d 1e-16 2e-16\nqc_device n.x2 s -1e-16 2e-16\n", "without capacitances"),
])
def test_device_capacitance_missing_or_garbled_fails(text, message):
    with pytest.raises(QcritError, match=message):
        device_capacitance(text, [("n.x1", "d"), ("n.x2", "s")])


def test_device_capacitance_sums_junction_and_overlap():
    text = "qc_device n.x1 d 1e-16 2e-16\nqc_device n.x2 s 3e-16 4e-16\n"

    assert device_capacitance(text, [("n.x1", "d"), ("n.x2", "s")]) == pytest.approx(1e-15)


def test_ratio_bounds_let_no_factor_of_two_through():
    low, high = RATIO_BOUNDS

    assert high / low < 2
    assert failures({"delivered_ratio": 1.0, "estimate_ratio": high * 1.001}) != []
    assert failures({"delivered_ratio": 1.0, "estimate_ratio": low * 0.999}) != []
    assert failures({"delivered_ratio": 1.011, "estimate_ratio": 1.0}) != []
    assert failures({"delivered_ratio": 0.991, "estimate_ratio": high * 0.999}) == []


@pytest.fixture
def checked(tmp_path):
    """Figures of a hand check at tt: the bench's strike bisected, and its estimate from the extracted netlist."""
    def run(check, shape="short"):
        figures = hand_check(check, shape, "tt", tmp_path)
        assert failures(figures) == [], figures
        return figures
    return run


def test_hand_check_of_node_s_at_tt(checked):
    # Estimate: S with SF, joined by the slave's open transmission gate, carries C = wiring 3.44 fF + gates 3.45 fF
    # + junctions and overlaps 6.45 fF = 13.3 fF, against the restoring current of SF's inverter through that gate
    # with SB held at 0 (110 uA with S at mid-supply, 243 uA with S at 0). A short strike needs 19.1 fC to swing
    # that to mid-supply; the bench's 20.91 fC is 1.09 of it, within [0.71, 1.4], which no factor of 2 meets.
    figures = checked(storage_check("rhd_dfftg_1", "S", 1))

    assert figures["figure_fc"] > figures["half_bound_fc"] * 2
    assert figures["estimate_fc"] == pytest.approx(19.1, rel=0.05)


def test_hand_check_of_db_across_the_capturing_edge_at_tt(checked):
    # Estimate: DB, 25 ps after the capturing edge, carries C = wiring 1.02 fF + junctions and overlaps 2.95 fF =
    # 3.96 fF against D's inverter (306 uA with DB at mid-supply). A short strike needs 24.5 fC to swing DB to
    # mid-supply; the bench's strike needs 26.0 fC, 1.06 of it, within [0.71, 1.4].
    figures = checked(input_check("rhd_dfftg_1", 1))

    assert figures["start_ps"] == pytest.approx((CAPTURE + EDGE / 2 + STRIKE_OFFSETS["short"][-1]) * 1e12)
    assert figures["estimate_fc"] == pytest.approx(24.5, rel=0.05)


# SETTLED STATE OF THE KIT'S FLIP-FLOP
def test_kit_feedback_stack_settles_far_later_than_the_old_strike(tmp_path, monkeypatch):
    # net9 between the master's feedback devices charges through an nmos to 1.03 V in about 100 us. The old strike,
    # 0.8 ns after the write edge, found it at about 0.78 V on the kit's schematic, which the strike-time check refuses.
    import benches.qcrit as bench

    corner, header = prepare(tmp_path, "tt")
    netlist = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    _, ties = load_nodes(nodes_file("sg13g2_dfrbpq_1"))
    ports, nets = netlist_nets(netlist, "sg13g2_dfrbpq_1")
    held = held_nodes(ports, nets)
    state = State("storage", 1, 0)

    final = settle("sg13g2_dfrbpq_1", netlist, header, corner.vdd, tmp_path, ports, ties, held, [state], True)[state]
    assert final[held.index("xdut.net9")] == pytest.approx(1.03, abs=0.02)

    monkeypatch.setattr(bench, "HOLD", 1e-9)
    monkeypatch.setattr(bench, "SETTLE_TOLERANCE", math.inf)
    early = settle("sg13g2_dfrbpq_1", netlist, header, corner.vdd, tmp_path, ports, ties, held, [state], True)[state]
    monkeypatch.undo()
    with pytest.raises(QcritError, match=r"xdut.net9 is at 0\.7\d\d V against a settled 1\.03\d V"):
        check_hold("old strike time", held, final, early, corner.vdd)


# PLANTED BUGS
def planted(tmp_path, patch):
    """benches/qcrit.py copied, with PATCH from tests/cases applied when given, imported as its own module."""
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "qcrit.py", copy / "benches" / "qcrit.py")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(CASES / patch)], check=True)
    name = f"planted_{Path(patch).stem if patch else 'none'}"
    spec = importlib.util.spec_from_file_location(name, copy / "benches" / "qcrit.py")
    module = importlib.util.module_from_spec(spec)
    path = list(sys.path)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    sys.path[:] = path
    return module


def short_run(bench, tmp_path, case_list):
    """CASE_LIST of rhd_dfftg_1 at tt, short strikes only, the input strike at its last time, three halvings."""
    bench.SHAPES = {"short": bench.SHAPES["short"]}
    bench.STRIKE_OFFSETS = {"short": bench.STRIKE_OFFSETS["short"][-1:]}
    bench.STEPS = 3
    corner, header = prepare(tmp_path, "tt")
    netlist = ROOT / "build" / "extracted" / "rhd_dfftg_1.spice"
    ports, nets = bench.netlist_nets(netlist, "rhd_dfftg_1")
    held = bench.held_nodes(ports, nets)
    finals = bench.settle("rhd_dfftg_1", netlist, header, corner.vdd, tmp_path, ports, {}, held,
                          bench.states_of(case_list), True)
    deck = bench.strike_deck(header, netlist, "rhd_dfftg_1", ports, {}, corner.vdd, held, case_list, finals)
    text = bench.run_ngspice(deck, tmp_path, "planted", True)
    return bench.judge("rhd_dfftg_1", case_list, held, finals, bench.parse_records(text, len(held)), corner.vdd)


def planted_cases(bench):
    return [bench.Case("CLKB", "iqk0", bench.State("clock", 1, 0)),
            bench.Case("DB", "iqi0", bench.State("input", 0, 1))]


def test_unplanted_copy_passes_the_short_run(tmp_path):
    bench = planted(tmp_path, None)

    _, figures, _ = short_run(bench, tmp_path, planted_cases(bench))

    assert set(figures) == {"rhd_dfftg_1_qcrit_clkb_clk1_q0_short_fc", "rhd_dfftg_1_qcrit_db_d1_short_fc"}


@pytest.mark.parametrize("which", [0, 1])
def test_planted_inverted_strike_sign_fails_the_bench(tmp_path, which):
    bench = planted(tmp_path, "qcrit_sign_inverted.patch")

    with pytest.raises(bench.QcritError, match="towards its own rail"):
        short_run(bench, tmp_path, planted_cases(bench)[which:which + 1])


def test_planted_halved_strike_charge_fails_the_bench(tmp_path):
    bench = planted(tmp_path, "qcrit_amp_halved.patch")

    with pytest.raises(bench.QcritError, match=r"a strike of 0.1 fC delivered 0.05\d* fC"):
        short_run(bench, tmp_path, planted_cases(bench)[:1])
