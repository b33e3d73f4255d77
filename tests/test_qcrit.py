"""Critical-charge bench: bisection, least node, inputs and ngspice records, and its hand check."""

from pathlib import Path

import pytest

from benches.qcrit import (
    HIGH_FC, LOW_FC, STEPS, Node, QcritError, bisect, cell_figures, judge, least, load_nodes, main,
    netlist_nets, parse_records, replay, strike_lines,
)
from benches.qcrit_check import gate_width, hand_check, integrate, wire_capacitance

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RESOLUTION = (HIGH_FC - LOW_FC) / 2 ** STEPS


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
