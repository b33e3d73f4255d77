"""Characteriser: tables, logic, ngspice runs, corners, Liberty and Verilog views."""

import os
import types
from pathlib import Path

import pytest

from char.combinational import ArcTables, CellResult, assemble, characterise, greatest_capacitance
from char.corners import Corner, CornerError, load_corners
from char.liberty import library
from char.liberty_read import LibertyError, parse, read, table
from char.logic import LogicError, arcs
from char.spice import CharError, parse_records, run_deck, subckt_ports
from char.table import TableError, bisect, interpolate, worst
from char.verilog import NOMINAL_LOAD, NOMINAL_SLEW, module

CASES = Path(__file__).resolve().parent / "cases"
INV = "inv_case"
INV_NETLIST = CASES / "inv_case.spice"
INV_SPEC = types.SimpleNamespace(directions={"A": "input", "Y": "output"}, functions={"Y": "!A"})
TT = Corner("tt", "tt", 1.2, 25.0)


# INTERPOLATE

INDEX_1 = (0.01, 0.1, 0.5)
INDEX_2 = (0.001, 0.01)
VALUES = [[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]]


def test_interpolate_is_exact_at_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert interpolate(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_interpolate_midpoint():
    x = (INDEX_1[0] + INDEX_1[1]) / 2
    y = (INDEX_2[0] + INDEX_2[1]) / 2

    assert interpolate(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx((1.0 + 2.0 + 3.0 + 5.0) / 4)


@pytest.mark.parametrize("x, y", [
    (INDEX_1[-1] + 1e-9, INDEX_2[0]),
    (INDEX_1[0] - 1e-9, INDEX_2[0]),
    (INDEX_1[0], INDEX_2[-1] + 1e-9),
    (INDEX_1[0], INDEX_2[0] - 1e-9),
])
def test_interpolate_just_outside_an_index_raises(x, y):
    with pytest.raises(TableError, match="outside index"):
        interpolate(INDEX_1, INDEX_2, VALUES, x, y)


@pytest.mark.parametrize("index_1, index_2", [
    ((0.01, 0.1, 0.1), INDEX_2),
    (INDEX_1, (0.01, 0.001)),
])
def test_interpolate_refuses_an_index_that_does_not_rise(index_1, index_2):
    with pytest.raises(TableError, match="does not rise"):
        interpolate(index_1, index_2, VALUES, 0.1, 0.005)


@pytest.mark.parametrize("values", [VALUES[:2], [[1.0, 2.0], [3.0, 5.0], [7.0]]])
def test_interpolate_refuses_values_of_another_shape(values):
    with pytest.raises(TableError, match="do not match"):
        interpolate(INDEX_1, INDEX_2, values, 0.1, 0.005)


# WORST

def record(delay, slew):
    return {"delay": delay, "slew": slew}


SLOW = [[record(0.5, 0.05), record(0.9, 0.09)]]
FAST = [[record(0.3, 0.03), record(0.4, 0.04)]]


@pytest.mark.parametrize("tables", [{"slow": SLOW, "fast": FAST}, {"fast": FAST, "slow": SLOW}])
def test_worst_picks_the_slower_state_in_either_order(tables):
    picked, chosen = worst(tables, "delay")

    assert chosen == [["slow", "slow"]]
    assert picked == SLOW
    assert [entry["slew"] for entry in picked[0]] == [0.05, 0.09]


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_worst_picks_entry_by_entry(order):
    states = {"one": [[record(0.5, 0.05), record(0.2, 0.02)]],
              "two": [[record(0.3, 0.03), record(0.6, 0.06)]]}
    picked, chosen = worst({state: states[state] for state in order}, "delay")

    assert chosen == [["one", "two"]]
    assert picked == [[record(0.5, 0.05), record(0.6, 0.06)]]


def test_worst_of_nothing_raises():
    with pytest.raises(TableError, match="no state"):
        worst({}, "delay")


def test_worst_refuses_tables_of_different_sizes():
    with pytest.raises(TableError, match="different sizes"):
        worst({"slow": SLOW, "short": [[record(0.3, 0.03)]]}, "delay")


# BISECT

EDGE = 3.7


def below_edge(value):
    return value <= EDGE


def test_bisect_lands_within_a_step_below_the_edge():
    steps = 20
    found = bisect(below_edge, 0.0, 10.0, steps)

    assert EDGE - 10.0 / 2 ** steps <= found <= EDGE


def test_bisect_with_the_edge_just_inside_both_ends():
    steps = 10
    good, bad = EDGE - 1e-6, EDGE + 1e-6
    found = bisect(below_edge, good, bad, steps)

    assert EDGE - (bad - good) / 2 ** steps <= found <= EDGE


def test_bisect_from_above():
    steps = 20
    found = bisect(lambda value: value >= EDGE, 10.0, 0.0, steps)

    assert EDGE <= found <= EDGE + 10.0 / 2 ** steps


def test_bisect_of_one_step():
    assert bisect(below_edge, 0.0, 6.0, 1) == 3.0


def test_bisect_refuses_a_good_end_that_fails():
    with pytest.raises(TableError, match="does not pass"):
        bisect(below_edge, EDGE + 1e-6, 10.0, 10)


def test_bisect_refuses_a_bad_end_that_passes():
    with pytest.raises(TableError, match="passes too"):
        bisect(below_edge, 0.0, EDGE, 10)


def test_bisect_refuses_no_steps():
    with pytest.raises(TableError, match="at least one step"):
        bisect(below_edge, 0.0, 10.0, 0)


# LOGIC

def test_inverter_has_one_negative_arc():
    found = arcs({"Y": "!A"}, ["A"])

    assert len(found) == 1
    assert (found[0].related, found[0].output, found[0].sense) == ("A", "Y", "negative_unate")
    assert found[0].side_states == ((),)


def test_and_arc_is_positive_with_the_other_input_high():
    found = {arc.related: arc for arc in arcs({"Y": "A&B"}, ["A", "B"])}

    assert found["A"].sense == "positive_unate"
    assert found["A"].side_states == ((("B", 1),),)
    assert found["B"].side_states == ((("A", 1),),)


def test_nor_arc_is_negative_with_the_other_input_low():
    found = {arc.related: arc for arc in arcs({"Y": "!(A|B)"}, ["A", "B"])}

    assert found["A"].sense == "negative_unate"
    assert found["A"].side_states == ((("B", 0),),)
    assert found["B"].sense == "negative_unate"


def test_exclusive_or_is_refused():
    with pytest.raises(LogicError, match="not unate"):
        arcs({"Y": "A^B"}, ["A", "B"])


def test_function_of_a_pin_that_is_no_input_raises():
    with pytest.raises(LogicError, match="reads C"):
        arcs({"Y": "A&C"}, ["A", "B"])


@pytest.mark.parametrize("function", ["A&&", "(A", "A)", "A&", ""])
def test_garbled_function_raises(function):
    with pytest.raises(LogicError):
        arcs({"Y": function}, ["A"])


# SPICE

def test_records_are_read():
    text = "noise\nCHAR arc=0 d1=1.5e-11 s1=2E-11\n CHAR leak=1 i=-4.2e-11 \nmore noise\n"

    assert parse_records(text, 2) == [{"arc": 0.0, "d1": 1.5e-11, "s1": 2e-11}, {"leak": 1.0, "i": -4.2e-11}]


def test_garbled_record_field_raises():
    with pytest.raises(CharError, match="garbled record field 'd1='"):
        parse_records("CHAR arc=0 d1= s1=2e-11\n", 1)


def test_record_value_that_is_no_number_raises():
    with pytest.raises(CharError, match="value of d1 is no number"):
        parse_records("CHAR arc=0 d1=d1 s1=2e-11\n", 1)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_record_value_that_is_not_finite_raises(value):
    with pytest.raises(CharError, match="d1"):
        parse_records(f"CHAR arc=0 d1={value} s1=2e-11\n", 1)


@pytest.mark.parametrize("expected", [1, 3])
def test_wrong_record_count_raises(expected):
    text = "CHAR arc=0 d1=1e-11\nCHAR arc=1 d1=2e-11\n"

    with pytest.raises(CharError, match=f"2 records where {expected} were due"):
        parse_records(text, expected)


def test_ports_of_the_case_netlist():
    assert subckt_ports(INV_NETLIST, INV) == ["A", "Y", "VDD", "VSS"]


def test_ports_of_a_missing_netlist_raise(tmp_path):
    with pytest.raises(CharError, match="signoff extract"):
        subckt_ports(tmp_path / "rhd_inv_1.spice", "rhd_inv_1")


def test_ports_of_a_missing_cell_raise():
    with pytest.raises(CharError, match="no .subckt rhd_nand2_1"):
        subckt_ports(INV_NETLIST, "rhd_nand2_1")


def divider(element="r1 in out 1k", level=0.25, node="out"):
    """Resistor divider driven by a pulse, with one measurement on NODE."""
    return "\n".join([
        "* divider",
        "vin in 0 pulse(0 1 0.1n 0.1n 0.1n 1n 2n)",
        element,
        "r2 out 0 1k",
        ".control",
        "tran 10p 2n",
        f"meas tran t1 when v({node})={level} rise=1",
        'echo "CHAR t1=$&t1"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


def test_deck_runs_and_prints_its_record(tmp_path):
    records = parse_records(run_deck(divider(), tmp_path, "divider"), 1)

    assert records[0]["t1"] == pytest.approx(0.15e-9, rel=0.05)


def test_measurement_that_never_crosses_raises(tmp_path):
    with pytest.raises(CharError, match="t1"):
        run_deck(divider(level=0.9), tmp_path, "divider")


def test_element_with_an_unknown_parameter_raises(tmp_path):
    with pytest.raises(CharError, match="ngspice failed"):
        run_deck(divider("r1 in out abc"), tmp_path, "divider")


def test_element_without_a_value_raises(tmp_path):
    with pytest.raises(CharError):
        run_deck(divider("r1 in out", level=0.5, node="in"), tmp_path, "divider")


def test_deck_without_the_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nothing"))

    with pytest.raises(CharError, match="PDK_ROOT"):
        run_deck(divider(), tmp_path, "divider")


def fake_ngspice(tmp_path, monkeypatch, lines):
    """An ngspice on PATH that prints LINES and a record."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines + ["CHAR t1=1"]))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


GMIN = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
        "Note: Starting true gmin stepping", "Warning: True gmin stepping failed", "Note: Starting source stepping"]


def test_operating_point_that_source_stepping_completes_is_taken(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, GMIN + ["Note: Source stepping completed"])

    assert parse_records(run_deck(divider(), tmp_path, "divider", source_stepping=True), 1)[0]["t1"] == 1


@pytest.mark.parametrize("lines, stepping, message", [
    (GMIN + ["Note: Source stepping completed"], False, "Warning: Dynamic gmin stepping failed"),
    (GMIN, True, "source stepping did not complete it"),
    (GMIN + ["Note: Source stepping completed"] + GMIN, True, "source stepping did not complete it"),
    (["Warning: singular matrix", "Note: Source stepping completed"], True, "singular matrix"),
])
def test_gmin_failure_without_its_source_stepping_raises(tmp_path, monkeypatch, lines, stepping, message):
    fake_ngspice(tmp_path, monkeypatch, lines)

    with pytest.raises(CharError, match=message):
        run_deck(divider(), tmp_path, "divider", source_stepping=stepping)


def test_deck_without_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))

    with pytest.raises(CharError, match="did not start"):
        run_deck(divider(), tmp_path, "divider")


# CORNERS

def test_locked_corners_and_their_liberty_names():
    corners = load_corners()

    assert sorted(corners) == ["ff", "ss", "tt"]
    assert corners["tt"].liberty == "rhd_tt_1p20V_25C"
    assert corners["ss"].liberty == "rhd_ss_1p08V_125C"
    assert corners["ff"].liberty == "rhd_ff_1p32V_m40C"


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(CornerError, match="missing"):
        load_corners(tmp_path / "rhd.limits.toml")


def test_limits_without_a_corner_raise(tmp_path):
    path = tmp_path / "rhd.limits.toml"
    path.write_text('kind = "cells"\n\n[[spec]]\nname = "area"\nmax = 1\n')

    with pytest.raises(CornerError, match="names no corner"):
        load_corners(path)


def test_corner_without_a_supply_raises(tmp_path):
    path = tmp_path / "rhd.limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')

    with pytest.raises(CornerError, match="corner tt lacks"):
        load_corners(path)


def test_garbled_limits_file_raises(tmp_path):
    path = tmp_path / "rhd.limits.toml"
    path.write_text('[[corner]\nname = "tt"\n')

    with pytest.raises(CornerError, match="rhd.limits.toml"):
        load_corners(path)


# LIBERTY AND VERILOG

SLEWS = (0.01, 0.1)
LOADS = (0.001, 0.01)
DELAY_RISE = [[0.02, 0.06], [0.05, 0.11]]
DELAY_FALL = [[0.015, 0.045], [0.04, 0.09]]


def inverter_result():
    arc = ArcTables("A", "Y", "negative_unate", [()],
                    delay_rise=DELAY_RISE, delay_fall=DELAY_FALL,
                    slew_rise=[[0.012, 0.07], [0.04, 0.1]], slew_fall=[[0.01, 0.06], [0.035, 0.09]],
                    energy_rise=[[0.0046, 0.0049], [0.0048, 0.0047]], energy_fall=[[0.0013, 0.001], [0.0012, 0.0011]])
    result = CellResult(INV, TT, SLEWS, LOADS, [arc], {"A": (0.004, 0.0042)}, [({"A": 0}, 43.0), ({"A": 1}, 84.0)])
    result.area = 7.26
    result.functions = {"Y": "!A"}
    return result


@pytest.fixture
def liberty_text():
    return library(TT, [inverter_result()], [("rhd_fill_1", 1.8144, "fill")], "make liberty", slews=SLEWS, loads=LOADS)


@pytest.fixture
def inverter_cell(liberty_text, tmp_path):
    path = tmp_path / f"{TT.liberty}.lib"
    path.write_text(liberty_text)
    return read(path).one("cell", INV)


def test_liberty_round_trip(liberty_text, tmp_path):
    path = tmp_path / f"{TT.liberty}.lib"
    path.write_text(liberty_text)
    found = read(path)

    assert found.args == ["rhd_tt_1p20V_25C"]
    cell = found.one("cell", INV)
    assert float(cell.attributes["area"]) == pytest.approx(7.26)
    assert float(cell.one("pin", "A").attributes["capacitance"]) == pytest.approx(0.0041)
    output = cell.one("pin", "Y")
    assert output.attributes["function"] == "!A"
    timing = output.one("timing")
    assert timing.attributes["timing_sense"] == "negative_unate"
    assert table(timing.one("cell_rise")) == (list(SLEWS), list(LOADS), DELAY_RISE)
    assert table(timing.one("cell_fall"))[2][1][0] == pytest.approx(0.04)
    assert found.one("cell", "rhd_fill_1").attributes["is_filler_cell"] == "true"


@pytest.mark.parametrize("cut", [0.5, 0.999])
def test_truncated_liberty_raises(liberty_text, cut):
    with pytest.raises(LibertyError):
        parse(liberty_text[:int(len(liberty_text) * cut)])


def test_liberty_cut_inside_a_string_raises(liberty_text):
    with pytest.raises(LibertyError):
        parse(liberty_text[:liberty_text.index('"!A"') + 2])


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        read(tmp_path / "rhd_tt_1p20V_25C.lib")


def test_verilog_of_the_inverter(inverter_cell):
    text = module(inverter_cell, "Inverter")
    rise = interpolate(SLEWS, LOADS, DELAY_RISE, NOMINAL_SLEW, NOMINAL_LOAD)
    fall = interpolate(SLEWS, LOADS, DELAY_FALL, NOMINAL_SLEW, NOMINAL_LOAD)

    assert f"{rise:.4f}" != f"{fall:.4f}"
    assert "  assign Y = ~A;" in text.splitlines()
    assert f"    (A => Y) = ({rise:.4f}, {fall:.4f});" in text.splitlines()


# REAL RUN

GRID_SLEWS = (0.02, 0.2)
GRID_LOADS = (0.002, 0.008, 0.02)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """The case inverter characterised at tt on a small grid, in one ngspice run."""
    corner = load_corners()["tt"]
    folder = tmp_path_factory.mktemp("char")
    return characterise(INV, INV_SPEC, corner, INV_NETLIST, folder, slews=GRID_SLEWS, loads=GRID_LOADS)


def test_inverter_delays(inverter):
    arc, = inverter.arcs

    assert arc.sense == "negative_unate"
    for row in arc.delay_fall:
        assert row[-1] > row[0]
    for delays in (arc.delay_rise, arc.delay_fall):
        for value in (value for row in delays for value in row):
            assert 0 < value < 1


def test_inverter_leakage_and_capacitance(inverter):
    assert sorted(state["A"] for state, _ in inverter.leakage) == [0, 1]
    assert all(power > 0 for _, power in inverter.leakage)
    for value in inverter.capacitance["A"]:
        assert 0.001 < value < 0.01
    assert inverter.functions == {"Y": "!A"}


def leakage_records(inputs):
    return [{"leak": float(number), "i": -1e-10, **{f"i{pin}": 0.0 for pin in inputs}} for number in range(2)]


def grid_records(arc, charges):
    """Records of one arc on a grid of two slews and two loads; CHARGES are the input's (p1, p2) in C."""
    return [{"arc": float(arc), "state": 0.0, "i": float(i), "j": float(j), "d1": 2e-11, "d2": 3e-11,
             "s1": 1e-11, "s2": 1e-11, "q1": -1e-14, "q2": -1e-15, "p1": charges[0], "p2": charges[1],
             "w1": 1e-9, "w2": 1e-9}
            for i in range(2) for j in range(2)]


def test_assemble_on_a_grid_of_two_loads():
    arc_list = arcs({"Y": "!A"}, ["A"])
    records = grid_records(0, (5e-15, -5e-15)) + leakage_records(["A"])
    result = assemble(INV, TT, ["A"], arc_list, records, (0.02, 0.2), (0.002, 0.02))

    assert result.capacitance["A"][0] == pytest.approx(5e-15 / TT.vdd * 1e12)


# PIN CAPACITANCE

@pytest.mark.parametrize("entries", [
    [("A", 0.004, 0.005), ("B", 0.009, 0.002), ("A", 0.006, 0.003)],
    [("A", 0.006, 0.003), ("B", 0.009, 0.002), ("A", 0.004, 0.005)],
])
def test_greatest_capacitance_in_either_order(entries):
    assert greatest_capacitance(entries) == {"A": (0.006, 0.005), "B": (0.009, 0.002)}


@pytest.mark.parametrize("value", [0.0, -0.004, float("nan"), float("inf"), None, "0.004"])
def test_garbled_capacitance_fails(value):
    with pytest.raises(CharError, match="moved no charge"):
        greatest_capacitance([("A", 0.004, 0.005), ("A", 0.006, value)])


def test_no_capacitance_fails():
    with pytest.raises(CharError, match="no arc"):
        greatest_capacitance([])


@pytest.mark.parametrize("first, second", [((5e-15, -7e-15), (6e-15, -4e-15)), ((6e-15, -4e-15), (5e-15, -7e-15))])
def test_assemble_takes_the_greatest_capacitance_over_arcs(first, second):
    arc_list = arcs({"Y": "!A", "Z": "A"}, ["A"])
    records = grid_records(0, first) + grid_records(1, second) + leakage_records(["A"])
    result = assemble(INV, TT, ["A"], arc_list, records, (0.02, 0.2), (0.002, 0.02))

    assert result.capacitance == {"A": (pytest.approx(6e-3 / TT.vdd), pytest.approx(7e-3 / TT.vdd))}


def test_assemble_with_an_input_edge_that_moves_no_charge_fails():
    arc_list = arcs({"Y": "!A", "Z": "A"}, ["A"])
    records = grid_records(0, (5e-15, -7e-15)) + grid_records(1, (0.0, -4e-15)) + leakage_records(["A"])

    with pytest.raises(CharError, match="moved no charge"):
        assemble(INV, TT, ["A"], arc_list, records, (0.02, 0.2), (0.002, 0.02))
