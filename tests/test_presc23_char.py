"""Prescaler characteriser: logic view, state table, mode constraints, Liberty and the shipped Verilog model."""

import itertools
import re
import subprocess
from pathlib import Path

import pytest

from char import prescaler as P
from char.corners import Corner
from char.liberty import library
from char.liberty_read import numbers, read
from char.spice import CharError
from char.verilog import VerilogError, module

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELL = "presc23_case"
NETLIST = CASES / "presc23_case.spice"
START = {"S1": "0", "S2": "0"}
TT = Corner("tt", "tt", 1.2, 25.0)
SLEW = 0.025
LOAD = 0.0025
MARGIN = 0.003                   # ns either side of a found constraint
VIEW = """description = "prescaler"

[pins]
CLK = "input"
MC = "input"
Q = "output"

[prescaler]
clocked_on = "CLK"
mode = "MC"
states = ["IS1", "IS2"]
nets = {IS1 = "S1", IS2 = "S2"}
next_state = {IS1 = "!(IS1 | (!IS2 & MC))", IS2 = "!IS1"}
output = {Q = "!IS1"}
"""


def logic_view(tmp_path, text=VIEW):
    folder = tmp_path / "cells" / "cell"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text(text)
    return P.logic_view("cell", tmp_path)


@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    return logic_view(tmp_path_factory.mktemp("view"))


# LOGIC VIEW AND STATE TABLE

def test_shipped_view_is_the_tested_one(logic):
    assert P.logic_view("rhd_presc23_1") == logic


@pytest.mark.parametrize("change, message", [
    (('mode = "MC"', 'mode = "CLK"'), "clock and its mode pin"),
    (('states = ["IS1", "IS2"]', 'states = ["IS1"]'), "two state bits"),
    (('states = ["IS1", "IS2"]', 'states = ["IS1", "Q"]'), "two state bits"),
    (('nets = {IS1 = "S1", IS2 = "S2"}', 'nets = {IS1 = "S1"}'), "schematic net of each state bit"),
    (('IS2 = "!IS1"}', 'IS3 = "!IS1"}'), "next value"),
    (('output = {Q = "!IS1"}', 'output = {QX = "!IS1"}'), "no output"),
    (('output = {Q = "!IS1"}', 'output = {Q = "!IS3"}'), "reads IS3"),
    (('!(IS1 | (!IS2 & MC))', '!(IS1 | (!IS2 & MC)'), "IS1"),
    (('mode = "MC"\n', ''), "needs exactly"),
    (('[prescaler]', '[divider]\nclocked_on = "CLK"\noutput = {Q = "IQ"}\n\n[prescaler]'), "not two"),
    (('[pins]', '[pins\n'), "cell.toml"),
])
def test_garbled_logic_view_fails(tmp_path, change, message):
    assert change[0] in VIEW
    with pytest.raises(CharError, match=message):
        logic_view(tmp_path, VIEW.replace(*change))


def test_cells_without_a_prescaler_table():
    assert P.logic_view("rhd_div2_1") == {}
    assert P.logic_view("rhd_inv_1") == {}


def test_missing_view_fails(tmp_path):
    with pytest.raises(CharError, match="no logic view"):
        P.logic_view("none", tmp_path)


# the state table worked by hand from S1' = not (S1 or (not S2 and MC)), S2' = not S1
BY_HAND = {(0, (0, 0)): (1, 1), (0, (0, 1)): (1, 1), (0, (1, 0)): (0, 0), (0, (1, 1)): (0, 0),
           (1, (0, 0)): (0, 1), (1, (0, 1)): (1, 1), (1, (1, 0)): (0, 0), (1, (1, 1)): (0, 0)}


def test_next_states_match_the_hand_table(logic):
    for (mode, state), after in BY_HAND.items():
        assert P.next_states(logic, state, mode) == after


def test_cycles_of_both_modes(logic):
    assert P.cycle(logic, 0, (0, 0)) == ([], [(0, 0), (1, 1)])
    assert P.cycle(logic, 0, (1, 0)) == ([(1, 0)], [(0, 0), (1, 1)])
    assert P.cycle(logic, 1, (0, 0)) == ([], [(0, 0), (0, 1), (1, 1)])
    assert P.cycle(logic, 1, (1, 0)) == ([(1, 0)], [(0, 0), (0, 1), (1, 1)])
    assert [P.output_level(logic, state) for state in P.cycle(logic, 1, (0, 0))[1]] == [1, 1, 0]


def test_statetable_rows(logic):
    rows = P.statetable(logic)

    assert rows[0] == ("~R", "-", "-", "-", "N", "N")
    assert ("R", "H", "L", "L", "L", "H") in rows
    assert ("R", "L", "L", "H", "H", "H") in rows
    assert len(rows) == 9


@pytest.mark.parametrize("start, message", [
    ({"S1": "0"}, "not the state bits' nets"),
    ({"S1": "0", "S2": "0", "A1": "0"}, "not the state bits' nets"),
    ({"S1": "0.6", "S2": "0"}, "not a rail"),
    ({"S1": "low", "S2": "0"}, "not vdd or a number"),
])
def test_garbled_start_fails(logic, start, message):
    with pytest.raises(CharError, match=message):
        P.start_state(logic, start)


def test_start_in_the_state_where_the_mode_decides_is_accepted(logic):
    assert P.start_state(logic, {"s1": "0", "S2": "0"}) == (0, 0)
    P.check_modes(logic, (0, 0))


@pytest.mark.parametrize("state, message", [((1, 1), "does not decide the next state"),
                                            ((0, 1), "does not lie on a cycle of two"),
                                            ((1, 0), "does not lie on a cycle of two")])
def test_start_elsewhere_is_refused(logic, state, message):
    with pytest.raises(CharError, match=message):
        P.check_modes(logic, state)


def test_view_where_the_mode_never_acts_is_refused(tmp_path):
    view = logic_view(tmp_path, VIEW.replace("!(IS1 | (!IS2 & MC))", "!IS1"))
    with pytest.raises(CharError, match="does not decide"):
        P.check_modes(view, (0, 0))


# NGSPICE

def characterise(folder, logic, netlist=NETLIST, start=START):
    return P.characterise(CELL, logic, start, TT, netlist, folder, slews=(SLEW,), loads=(LOAD,),
                          constraint_slews=(SLEW,), constraint_load=LOAD)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory, logic):
    return characterise(tmp_path_factory.mktemp("presc23"), logic)


def test_one_grid_point_from_the_declared_start(characterised):
    assert 0.02 < characterised.delay_rise[0][0] < 0.5
    assert 0.02 < characterised.delay_fall[0][0] < 0.5
    assert characterised.capacitance["MC"][0] > 0
    assert characterised.capacitance["CLK"][0] > characterised.capacitance["MC"][0]
    assert all(energy > 0 for edge in ("rise", "fall") for energy in characterised.mode_energy[edge])
    assert sorted(tuple(state.values()) for state, _ in characterised.leakage) == sorted(
        itertools.product((0, 1), repeat=3))
    # the first-bit stage must lift A1 through three PMOS in series after the mode falls
    assert characterised.setup["fall"][0][0] > characterised.setup["rise"][0][0]


@pytest.mark.parametrize("kind", P.CONSTRAINTS)
def test_mode_level_is_taken_just_past_the_found_constraint_and_not_just_short(characterised, logic, kind, tmp_path):
    value = (characterised.setup if kind.startswith("setup") else characterised.hold)[kind.split("_")[1]][0][0]
    passes = P.probe(CELL, TT, NETLIST, tmp_path, START, logic, kind, SLEW, SLEW, [value + MARGIN, value - MARGIN])

    assert passes == [True, False]


def test_cut_mode_gate_never_takes_the_mode(tmp_path, logic):
    # PLANTED BUG: the mode transistors of the first stage read VSS in place of MC, so MC reaches no gate
    text = NETLIST.read_text().replace("XP1 P1 MC VDD", "XP1 P1 VSS VDD").replace("XN2 N1 MC VSS", "XN2 N1 VSS VSS")
    assert text != NETLIST.read_text()
    netlist = tmp_path / "cut.spice"
    netlist.write_text(text)

    with pytest.raises(CharError, match="pin MC has capacitance 0.0, so its input edge moved no charge"):
        characterise(tmp_path / "run", logic, netlist=netlist)


def test_netlist_with_other_ports_fails(logic):
    with pytest.raises(CharError, match="not CLK MC Q VDD VSS"):
        P.deck(CELL, ["CLK", "Q", "VDD", "VSS"], TT, NETLIST, START, logic)


# ASSEMBLY OF RECORDS

PULSES = ((7e-11, 7.5e-11, 6e-11, 9e-11, 6.5e-11), (2e-11, 1e-11, 3e-11, 2.5e-11, -1e-11))


def records(constraints=(1e-10, 2e-10, 3e-11, -5e-11), pulses=PULSES, mode_q=1.2):
    """Records of one grid point; PULSES gives the high and the low widths from each of the five positions."""
    levels = {f"l{number}": 1.2 * level for number, level in enumerate((1, 0, 0, 1, 1))}
    grid = {"grid": 1, "i": 0, "j": 0, "d1": 1.3e-10, "s1": 2.6e-11, "d2": 8e-11, "s2": 2.5e-11,
            "pw1": -1.6e-14, "pw2": 1.2e-14, **levels}
    for number in range(1, 5):
        grid[f"qw{number}"] = -1e-14 * number
    found = [grid]
    for number, (_, _, _, (clk, held)) in enumerate(P.WINDOWS):
        found.append({"hold": number, "clk": clk, "state": held, "i": -1e-9, "iclk": 0.0, "q": 1.2 * (1 - held)})
    found.append({"mode": 1, "i": 0, "qr": -4e-15, "pr": -3.9e-15, "ir": -2e-7, "spanr": 1.5e-9,
                  "qf": -7e-15, "pf": 3.8e-15, "if": -3e-8, "spanf": 1.5e-9, "q": mode_q})
    for clk, mode in itertools.product((0, 1), repeat=2):
        found.append({"dc": clk, "mc": mode, "i": -1e-7 * (1 + 100 * clk + mode), "iclk": 0.0, "imc": 0.0})
    for number, value in enumerate(constraints):
        found.append({"constraint": number, "a": 0, "b": 0, "value": value, "bad": value - 1e-12,
                      "okgood": 1, "okbad": 1})
    for number, values in enumerate(pulses):
        for a, value in enumerate(values):
            found.append({"pulse": number, "a": a, "b": 0, "value": value, "bad": value - 1e-12, "okgood": 1,
                          "okbad": 1})
    return found


def assemble(found, logic):
    return P.assemble(CELL, TT, found, logic, START, (SLEW,), (LOAD,), (SLEW,))


def test_records_give_constraints_by_mode_edge(logic):
    result = assemble(records(), logic)

    assert result.setup == {"rise": [[pytest.approx(0.1)]], "fall": [[pytest.approx(0.2)]]}
    assert result.hold == {"rise": [[pytest.approx(0.03)]], "fall": [[pytest.approx(-0.05)]]}
    assert result.delay_fall == [[pytest.approx(0.13)]]
    assert result.delay_rise == [[pytest.approx(0.08)]]


def test_pulse_positions_of_both_cycles(logic):
    positions, before_each, labels = P.pulse_plan(logic, START, 1.2)

    # MC low runs 00 11, MC high 00 01 11; a low pulse acting on the start follows a whole cycle
    assert labels == [(0, 0), (0, 1), (0, 2), (0, 1), (1, 0), (1, 1), (1, 2), (1, 3), (1, 1), (1, 2)]
    assert [kind for kind, _, _ in positions] == ["high", "high", "low", "low"] + ["high"] * 3 + ["low"] * 3
    assert positions[4][2][:4] == [1, 1, 0, 1]
    assert before_each["high", 2] == ["alter @vinmc[pwl] = [ 0 1.2 1 1.2 ]"]
    assert before_each["low", 1] == ["alter @vinmc[pwl] = [ 0 0 1 0 ]"]


@pytest.mark.parametrize("order", [1, -1])
def test_stated_pulse_is_the_greatest_over_both_cycles_and_no_less_than_zero_in_either_order(logic, order):
    high, low = PULSES
    result = assemble(records(pulses=(high[::order], low[::order])), logic)

    assert result.pulse == {"high": [pytest.approx(0.09)], "low": [pytest.approx(0.03)]}
    labels = [label for (kind, _, _), label in zip(*P.pulse_plan(logic, START, 1.2)[::2]) if kind == "high"]
    assert result.found["pulse"]["high"] == {label: [pytest.approx(value * 1e9)]
                                             for label, value in zip(labels, high[::order])}


def test_mode_energy_is_the_supply_charge_less_the_held_current(logic):
    result = assemble(records(), logic)

    assert result.mode_energy["rise"][0] == pytest.approx((4e-15 * 1.2 - 2e-7 * 1.2 * 1.5e-9) * 1e12)
    assert result.mode_energy["fall"][0] == pytest.approx((7e-15 * 1.2 - 3e-8 * 1.2 * 1.5e-9) * 1e12)
    assert result.capacitance["MC"] == pytest.approx((3.9e-15 / 1.2 * 1e12, 3.8e-15 / 1.2 * 1e12))


@pytest.mark.parametrize("levels", [(0, 1), (1, 0)])
def test_leakage_is_the_operating_point_at_each_clock_and_mode_level_in_either_order(logic, levels):
    found = records()
    if levels == (1, 0):
        stops = [record for record in found if "dc" in record]
        found = [record for record in found if "dc" not in record] + stops[::-1]
    result = assemble(found, logic)
    powers = {(state["CLK"], state["MC"], state["Q"]): power for state, power in result.leakage}

    assert powers[0, 0, 0] == powers[0, 0, 1] == pytest.approx(1.2e5)
    assert powers[1, 1, 1] == pytest.approx(1.2e-7 * 102 * 1e12)
    assert powers[1, 0, 0] > powers[0, 1, 0]


def test_q_that_moves_with_the_mode_alone_fails(logic):
    with pytest.raises(CharError, match="while only MC moved"):
        assemble(records(mode_q=0.0), logic)


@pytest.mark.parametrize("drop, message", [("dc", "operating points"), ("constraint", "lacks grid points"),
                                           ("pulse", "lacks grid points"), ("mode", "runs of the MC edges"),
                                           ("hold", "hold states"), ("grid", "grid lacks points")])
def test_missing_records_fail(logic, drop, message):
    found = [record for record in records() if not (drop in record and record[drop] in (0, 1))]

    with pytest.raises(CharError, match=message):
        assemble(found, logic)


def test_bracket_that_holds_no_edge_fails(logic):
    found = records()
    next(record for record in found if "constraint" in record)["okgood"] = 0

    with pytest.raises(CharError, match="holds no edge"):
        assemble(found, logic)


# LIBERTY

GRID = ((0.005, 0.07), (0.001, 0.01))


def prescaler_library(tmp_path, logic):
    found = records()
    point = found[0]
    pulses = [record for record in found if "pulse" in record]
    constraints = [record for record in found if "constraint" in record]
    rest = [record for record in found[1:] if "pulse" not in record and "constraint" not in record]
    found = [{**point, "i": i, "j": j} for i in range(2) for j in range(2)] + rest
    found += [{**modes, "i": 1} for modes in rest if "mode" in modes]
    found += [{**record, "a": a, "b": b} for record in constraints for a in range(2) for b in range(2)]
    found += [{**pulse, "b": b} for pulse in pulses for b in range(2)]
    result = P.assemble(CELL, TT, found, logic, START, *GRID, GRID[0])
    result.area = 60.5
    path = tmp_path / f"{TT.liberty}.lib"
    path.write_text(library(TT, [result], [], "make liberty", slews=GRID[0], loads=GRID[1]))
    return read(path).one("cell", CELL)


def test_liberty_prescaler_groups(tmp_path, logic):
    cell = prescaler_library(tmp_path, logic)

    table = cell.one("statetable")
    assert table.args == ["CLK MC", "IS1 IS2"]
    rows = [row.replace("\\", " ").split() for row in table.attributes["table"].strip('"').split(",")]
    assert rows[0] == ["~R", "-", ":", "-", "-", ":", "N", "N"]
    assert ["R", "H", ":", "L", "L", ":", "L", "H"] in rows
    assert [pin.attributes for pin in cell.find("pin") if pin.attributes.get("direction") == "internal"] == [
        {"direction": "internal", "internal_node": "IS1"}, {"direction": "internal", "internal_node": "IS2"}]
    mode = cell.one("pin", "MC")
    kinds = {timing.attributes["timing_type"]: timing for timing in mode.find("timing")}
    assert sorted(kinds) == ["hold_rising", "setup_rising"]
    assert numbers(kinds["setup_rising"].one("fall_constraint").complex["values"][0][0]) == [0.2, 0.2]
    assert numbers(kinds["hold_rising"].one("fall_constraint").complex["values"][0][0]) == [-0.05, -0.05]
    assert [group.kind for group in mode.one("internal_power").groups] == ["rise_power", "fall_power"]
    assert cell.one("pin", "CLK").attributes["clock"] == "true"
    output = cell.one("pin", "Q")
    assert output.attributes["function"] == "!IS1"
    assert output.one("timing").attributes["timing_type"] == "rising_edge"
    assert len(cell.find("leakage_power")) == 8


# VERILOG

def test_verilog_prescaler_starts_at_its_parameter(tmp_path, logic):
    text = module(prescaler_library(tmp_path, logic), "Divide-by-2/3", START)

    assert "  parameter [1:0] START = 2'b00;" in text
    assert "  initial {IS1, IS2} = START;" in text
    assert "      3'b100: {IS1, IS2} <= 2'b01;" in text
    assert "  assign Q = ~IS1;" in text
    assert "$setuphold(posedge CLK, MC, 0.2000, 0.0300);" in text


def test_verilog_prescaler_without_a_start_fails(tmp_path, logic):
    with pytest.raises(VerilogError, match="no declared start"):
        module(prescaler_library(tmp_path, logic), "Divide-by-2/3")


def test_verilog_prescaler_with_a_missing_row_fails(tmp_path, logic):
    cell = prescaler_library(tmp_path, logic)
    table = cell.one("statetable")
    table.attributes["table"] = table.attributes["table"].rsplit(",", 1)[0]

    with pytest.raises(VerilogError, match="8 rising-edge rows"):
        module(cell, "Divide-by-2/3", START)


# SHIPPED MODEL

SHIPPED = ROOT / "verilog" / "rhd_presc23_1.v"
EDGES = 12                        # clock periods of 10 ns, Q sampled 5 ns after each rising edge

BENCH = """`timescale 1ns/1ps
module bench;
  reg clock = 1'b0;
  wire q;
  rhd_presc23_1 #(.START(2'b{start})) dut (.CLK(clock), .MC(1'b{mode}), .Q(q));
  integer edge_count;
  initial begin
    #2 $display("SAMPLE 0 %b", q);
    for (edge_count = 1; edge_count <= {edges}; edge_count = edge_count + 1) begin
      #3 clock = 1'b1;
      #5 $display("SAMPLE %0d %b", edge_count, q);
      #2 clock = 1'b0;
    end
    $finish;
  end
endmodule
"""


def simulate(tmp_path, start, mode, flags=("-g2012",), model=None):
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.replace("{start}", f"{start[0]}{start[1]}").replace("{mode}", str(mode))
                     .replace("{edges}", str(EDGES)))
    subprocess.run(["iverilog", *flags, "-o", str(tmp_path / "bench.vvp"), str(bench), str(model or SHIPPED)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True, capture_output=True, text=True)
    samples = [(int(count), level) for count, level in re.findall(r"^SAMPLE (\d+) (\S)$", run.stdout, re.M)]
    assert [count for count, _ in samples] == list(range(EDGES + 1))
    return "".join(level for _, level in samples)


def expected(start, mode):
    """Q before the first edge and after each, stepped through the hand-worked table with Q = not S1."""
    state, levels = start, []
    for _ in range(EDGES + 1):
        levels.append(str(1 - state[0]))
        state = BY_HAND[mode, state]
    return "".join(levels)


def test_hand_table_gives_both_ratios():
    assert expected((0, 0), 0) == "1010101010101"
    assert expected((0, 0), 1) == "1101101101101"
    assert expected((1, 0), 1) == "0110110110110"


@pytest.mark.parametrize("flags", [("-g2012",), ("-g2012", "-gspecify")])
@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("start", list(itertools.product((0, 1), repeat=2)))
def test_shipped_model_divides_from_every_state_in_both_modes(tmp_path, start, mode, flags):
    samples = simulate(tmp_path, start, mode, flags)

    assert samples == expected(start, mode)
    period = 2 + mode
    tail = samples[-2 * period:]
    assert tail[:period] == tail[period:] and tail.count("1") == 2 * (1 + mode)


@pytest.mark.parametrize("change", [("initial {IS1, IS2} = START;", "initial {IS1, IS2} = 2'b00;"),
                                    ("3'b100: {IS1, IS2} <= 2'b01;", "3'b100: {IS1, IS2} <= 2'b11;")])
def test_model_that_ignores_its_start_or_its_mode_is_caught(tmp_path, change):
    # PLANTED BUG: a copy of the shipped model with one line changed
    text = SHIPPED.read_text()
    assert change[0] in text
    model = tmp_path / "planted.v"
    model.write_text(text.replace(change[0], change[1]))

    assert any(simulate(tmp_path, start, 1, model=model) != expected(start, 1) for start in ((0, 0), (1, 1)))


def test_shipped_model_defaults_to_the_declared_start(tmp_path):
    bench = tmp_path / "default.v"
    bench.write_text("`timescale 1ns/1ps\nmodule bench; reg clock = 1'b0; wire q;\n"
                     "rhd_presc23_1 dut (.CLK(clock), .MC(1'b0), .Q(q));\n"
                     'initial begin #1 $display("SAMPLE %b", q); $finish; end endmodule\n')
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "default.vvp"), str(bench), str(SHIPPED)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "default.vvp")], check=True, capture_output=True, text=True)

    assert P.start_state(P.logic_view("rhd_presc23_1"), P.divider.declared_start("rhd_presc23_1")) == (0, 0)
    assert re.findall(r"^SAMPLE (\S)$", run.stdout, re.M) == [expected((0, 0), 0)[0]]
