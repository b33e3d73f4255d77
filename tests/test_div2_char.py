"""Divide-by-2 characteriser: declared start, toggles, pulse widths, Liberty and the shipped Verilog model."""

import re
import subprocess
from pathlib import Path

import pytest

from char import divider as D
from char.corners import Corner
from char.liberty import library
from char.liberty_read import numbers, read
from char.spice import CharError
from char.verilog import VerilogError, module

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELL = "div2_case"
NETLIST = CASES / "div2_case.spice"
LOGIC = {"clocked_on": "CLK", "output": {"Q": "IQ"}}
START = {"QB": "vdd"}
TT = Corner("tt", "tt", 1.2, 25.0)
SLEW = 0.025
LOAD = 0.0025
MARGIN = 0.002                   # ns either side of a found pulse width


def characterise(folder, netlist=NETLIST, start=START, logic=LOGIC):
    return D.characterise(CELL, logic, start, TT, netlist, folder, slews=(SLEW,), loads=(LOAD,),
                          constraint_slews=(SLEW,), constraint_load=LOAD)


# NGSPICE

@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    return characterise(tmp_path_factory.mktemp("div2"))


def test_one_grid_point_from_the_declared_start(characterised):
    assert 0.02 < characterised.delay_rise[0][0] < 0.5
    assert 0.02 < characterised.delay_fall[0][0] < 0.5
    assert characterised.delay_rise[0][0] != pytest.approx(characterised.delay_fall[0][0], rel=0.05)
    assert 0.005 < characterised.pulse["high"][0] < 0.3
    assert 0.005 < characterised.pulse["low"][0] < 0.3
    assert sorted((state["CLK"], state["Q"]) for state, _ in characterised.leakage) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert all(power > 0 for _, power in characterised.leakage)
    assert characterised.capacitance["CLK"][0] > 0


@pytest.mark.parametrize("kind", ["high", "low"])
def test_divider_counts_just_past_the_stated_pulse_from_each_state_and_not_just_short_of_it_from_the_worst(
        characterised, kind, tmp_path):
    value = characterised.pulse[kind][0]
    found = characterised.found[kind]
    assert sorted(found) == ([0, 1] if kind == "high" else [1, 2])
    worst = max(found, key=lambda before: found[before][0])
    assert value == pytest.approx(found[worst][0])
    for before in found:
        assert D.probe(CELL, TT, NETLIST, tmp_path / str(before), START, LOGIC, kind, SLEW, [value + MARGIN],
                       before=before) == [True]
    assert D.probe(CELL, TT, NETLIST, tmp_path / "short", START, LOGIC, kind, SLEW, [value - MARGIN],
                   before=worst) == [False]


def test_a_pulse_that_leaves_q_mid_rail_for_longer_than_the_dwell_fails(characterised, tmp_path, monkeypatch):
    value = characterised.pulse["high"][0] + MARGIN
    assert D.probe(CELL, TT, NETLIST, tmp_path / "full", START, LOGIC, "high", SLEW, [value], before=0) == [True]
    # every edge of Q spends more than 1 ps between 20% and 80% of the supply
    monkeypatch.setattr(D, "DWELL", 1e-12)
    assert D.probe(CELL, TT, NETLIST, tmp_path / "short", START, LOGIC, "high", SLEW, [value], before=0) == [False]


def test_the_two_states_of_the_cycle_need_different_high_pulses(characterised):
    # from the start QB is high and the edge only discharges it; from the other state B must fall first
    found = characterised.found["high"]
    assert found[1][0] > 1.1 * found[0][0]


def test_cut_feedback_never_toggles(tmp_path):
    # PLANTED BUG: the first stage reads VSS in place of the fed-back state
    text = NETLIST.read_text().replace("XP0 PA QB VDD", "XP0 PA VSS VDD").replace("XN0 A QB VSS", "XN0 A VSS VSS")
    assert text != NETLIST.read_text()
    netlist = tmp_path / "cut.spice"
    netlist.write_text(text)

    with pytest.raises(CharError, match="did not toggle on every rising edge"):
        characterise(tmp_path / "run", netlist=netlist)


def test_start_at_the_other_level_contradicts_the_output(tmp_path):
    with pytest.raises(CharError, match="Q sits at .* at the declared start"):
        characterise(tmp_path, start={"QB": "0"})


def test_start_on_no_net_of_the_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="start names QX, which is no net"):
        characterise(tmp_path, start={"QX": "vdd"})


def test_netlist_with_other_ports_fails():
    with pytest.raises(CharError, match="not CLK Q VDD VSS"):
        D.deck(CELL, ["CLK", "D", "Q", "VDD", "VSS"], TT, NETLIST, START, "CLK", ("Q", "IQ"))


# DECLARATIONS

def config(tmp_path, text):
    path = tmp_path / "rhd.toml"
    path.write_text('name = "rhd"\n\n' + text)
    return path


def test_start_is_read_from_the_cell_entry(tmp_path):
    path = config(tmp_path, '[[cell]]\nname = "other"\nstart = {X = "0"}\n\n'
                            '[[cell]]\nname = "div2_case"\nstart = {QB = "vdd"}\n')

    assert D.declared_start(CELL, path) == {"QB": "vdd"}


@pytest.mark.parametrize("text, message", [
    ('[[cell]]\nname = "other"\nstart = {QB = "vdd"}\n', "0 \\[\\[cell\\]\\] entries"),
    ('[[cell]]\nname = "div2_case"\nbench = "ratio"\n', "declares no start"),
    ('[[cell]]\nname = "div2_case"\nstart = {}\n', "declares no start"),
    ('[[cell]]\nname = "div2_case"\nstart = {QB = "high"}\n', "not vdd or a number"),
    ('[[cell]]\nname = "div2_case"\nstart = {QB = "-0.1"}\n', "outside the supply"),
    ('[[cell]]\nname = "div2_case"\nstart = {QB = "vdd"}\n\n[[cell]]\nname = "div2_case"\nstart = {QB = "0"}\n',
     "2 \\[\\[cell\\]\\] entries"),
    ('[[cell]\nname = "div2_case"\n', "rhd.toml"),
])
def test_missing_or_garbled_start_fails(tmp_path, text, message):
    with pytest.raises(CharError, match=message):
        D.declared_start(CELL, config(tmp_path, text))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(CharError, match="is missing"):
        D.declared_start(CELL, tmp_path / "none.toml")


@pytest.mark.parametrize("level, volts", [("vdd", 1.2), ("VDD", 1.2), ("0", 0.0), (0, 0.0), ("1.2", 1.2)])
def test_start_levels(level, volts):
    assert D.volts(level, 1.2) == pytest.approx(volts)


def test_start_level_just_above_the_supply_fails():
    with pytest.raises(CharError, match="outside the supply"):
        D.volts("1.2001", 1.2)


def logic_view(tmp_path, text):
    folder = tmp_path / "cells" / "cell"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text('description = "divider"\n\n[pins]\nCLK = "input"\nQ = "output"\n\n' + text)
    return D.logic_view("cell", tmp_path)


def test_divider_logic_view_is_read(tmp_path):
    assert logic_view(tmp_path, '[divider]\nclocked_on = "CLK"\noutput = {Q = "IQN"}\n') == {
        "clocked_on": "CLK", "output": {"Q": "IQN"}}


def test_cell_without_a_divider_table_is_no_divider(tmp_path):
    assert logic_view(tmp_path, "") == {}


@pytest.mark.parametrize("text, message", [
    ('[divider]\nclocked_on = "CLK"\n', "needs exactly"),
    ('[divider]\nclocked_on = "CK"\noutput = {Q = "IQ"}\n', "only input pin"),
    ('[divider]\nclocked_on = "CLK"\noutput = {Q = "IQX"}\n', "not IQ or IQN"),
    ('[divider]\nclocked_on = "CLK"\noutput = {CLK = "IQ"}\n', "is no output"),
    ('[divider]\nclocked_on = "CLK"\noutput = "Q"\n', "must map"),
    ('[divider]\nclocked_on = "CLK"\noutput = {Q = "IQ"}\n\n[flipflop]\nclocked_on = "CLK"\n', "not both"),
    ('[divider\nclocked_on = "CLK"\n', "cell.toml"),
])
def test_garbled_divider_logic_view_fails(tmp_path, text, message):
    with pytest.raises(CharError, match=message):
        logic_view(tmp_path, text)


def test_real_cells_are_no_dividers():
    assert D.logic_view("rhd_dfftg_1") == {}
    assert D.logic_view("rhd_inv_1") == {}


# ASSEMBLY OF RECORDS

def levels(state, stuck=False):
    """Q before each edge and at the end, for Q reading STATE; STUCK keeps it at its start level."""
    states = (0, 0, 0, 0, 0) if stuck else (0, 1, 1, 0, 0)
    return {f"l{number}": 1.2 * D.state_level(state, level) for number, level in enumerate(states)}


def records(state="IQ", stuck=False, pulses=((4.4e-11, 5.1e-11), (2.8e-11, 2.2e-11))):
    """Records of one grid point; PULSES gives the high and the low widths from each of the two positions."""
    grid = {"grid": 1, "i": 0, "j": 0, "d1": 7e-11, "s1": 2.7e-11, "d2": 1.1e-10, "s2": 2.2e-11,
            "pw1": -6.6e-15, "pw2": 8.3e-15, **levels(state, stuck)}
    for number in range(1, 5):
        grid[f"qw{number}"] = -1e-14 * number
    found = [grid]
    for number, (_, _, _, (clk, held)) in enumerate(D.WINDOWS):
        found.append({"hold": number, "clk": clk, "state": held, "i": -1e-9, "iclk": 0.0,
                      "q": 1.2 * D.state_level(state, held)})
    found += [{"dc": 0, "i": -1e-7, "iclk": 0.0}, {"dc": 1, "i": -1e-5, "iclk": -1e-9}]
    for number, values in enumerate(pulses):
        for a, value in enumerate(values):
            found.append({"pulse": number, "a": a, "b": 0, "value": value, "bad": value - 1e-12, "okgood": 1,
                          "okbad": 1})
    return found


def assemble(found, state="IQ"):
    logic = {"clocked_on": "CLK", "output": {"Q": state}}
    return D.assemble(CELL, TT, found, logic, START, (SLEW,), (LOAD,), (SLEW,))


@pytest.mark.parametrize("state, rise, fall", [("IQ", 0.07, 0.11), ("IQN", 0.11, 0.07)])
def test_first_edge_is_the_rise_of_an_iq_output_and_the_fall_of_an_iqn_one(state, rise, fall):
    result = assemble(records(state), state)

    assert result.delay_rise == [[pytest.approx(rise)]]
    assert result.delay_fall == [[pytest.approx(fall)]]
    assert result.slew_rise == [[pytest.approx(0.027 if state == "IQ" else 0.022)]]


def test_energy_of_each_q_edge_and_of_the_clock_falls():
    result = assemble(records())
    hold = 1e-9 * 1.2
    t = D.grid_timeline(SLEW, LOAD)

    def window(number, begin, end):
        return 1e-14 * number * 1.2 - hold * (t[end] - t[begin])

    assert result.energy_rise[0][0] == pytest.approx((window(1, "k1", "k2") - LOAD * 1e-12 * 1.44) * 1e12)
    assert result.energy_fall[0][0] == pytest.approx(window(3, "k3", "k4") * 1e12)
    assert result.clock_energy["fall"][0] == pytest.approx((window(2, "k2", "k3") + window(4, "k4", "stop")) / 2 * 1e12)


def test_leakage_is_the_operating_point_at_each_clock_level():
    result = assemble(records())
    powers = {(state["CLK"], state["Q"]): power for state, power in result.leakage}

    assert powers[0, 0] == powers[0, 1] == pytest.approx(1.2e5)
    assert powers[1, 0] == powers[1, 1] == pytest.approx(1.2e7 + 1.2e3)


def test_q_that_never_toggles_fails():
    with pytest.raises(CharError, match="did not toggle on every rising edge"):
        assemble(records(stuck=True))


def test_q_that_starts_at_the_wrong_level_fails():
    with pytest.raises(CharError, match="Q sits at 1.2 V at the declared start"):
        assemble(records("IQN"), "IQ")


def test_q_that_drifts_in_a_hold_phase_fails():
    found = records()
    next(record for record in found if record.get("hold") == 1)["q"] = 0.6

    with pytest.raises(CharError, match="end of hold phase 1"):
        assemble(found)


@pytest.mark.parametrize("drop, message", [("dc", "operating points"), ("pulse", "lacks grid points"),
                                           ("hold", "hold states"), ("grid", "grid lacks points")])
def test_missing_records_fail(drop, message):
    found = [record for record in records() if not (drop in record and record[drop] in (0, 1))]

    with pytest.raises(CharError, match=message):
        assemble(found)


@pytest.mark.parametrize("high, low", [((4.4e-11, 5.1e-11), (-3e-11, -1e-11)), ((5.1e-11, 4.4e-11), (-1e-11, -3e-11))])
def test_stated_pulse_is_the_greatest_over_the_states_and_no_less_than_zero_in_either_order(high, low):
    result = assemble(records(pulses=(high, low)))

    # a high pulse acts on state 0 after no full edge and on state 1 after one, a low one on state 0 after two
    assert result.found == {"high": {0: [pytest.approx(high[0] * 1e9)], 1: [pytest.approx(high[1] * 1e9)]},
                            "low": {2: [pytest.approx(low[0] * 1e9)], 1: [pytest.approx(low[1] * 1e9)]}}
    assert result.pulse == {"high": [pytest.approx(0.051)], "low": [0.0]}


def test_bracket_that_holds_no_edge_fails():
    found = records()
    found[-1]["okbad"] = 0

    with pytest.raises(CharError, match="passes too"):
        assemble(found)


# LIBERTY AND VERILOG

GRID = ((0.005, 0.07), (0.001, 0.01))


def divider_library(tmp_path, state="IQ"):
    """A divider on a grid of two slews and two loads, each point as the one of records()."""
    found = records(state)
    point, pulses = found[0], [record for record in found if "pulse" in record]
    found = [{**point, "i": i, "j": j} for i in range(2) for j in range(2)] + found[1:-2]
    found += [{**pulse, "b": b} for pulse in pulses for b in range(2)]
    logic = {"clocked_on": "CLK", "output": {"Q": state}}
    result = D.assemble(CELL, TT, found, logic, START, *GRID, GRID[0])
    result.area = 12.1
    path = tmp_path / f"{TT.liberty}.lib"
    path.write_text(library(TT, [result], [], "make liberty", slews=GRID[0], loads=GRID[1]))
    return read(path).one("cell", CELL)


@pytest.mark.parametrize("state", ["IQ", "IQN"])
def test_liberty_divider_groups(tmp_path, state):
    cell = divider_library(tmp_path, state)

    assert cell.one("ff").args == ["IQ", "IQN"]
    assert cell.one("ff").attributes == {"clocked_on": "CLK", "next_state": "IQN"}
    clock = cell.one("pin", "CLK")
    assert clock.attributes["clock"] == "true"
    assert clock.one("timing").attributes["timing_type"] == "min_pulse_width"
    assert numbers(clock.one("timing").one("rise_constraint").complex["values"][0][0]) == [0.051, 0.051]
    assert [group.kind for group in clock.one("internal_power").groups] == ["fall_power"]
    output = cell.one("pin", "Q")
    assert output.attributes["function"] == state
    assert output.one("timing").attributes["timing_type"] == "rising_edge"
    assert sorted(group.attributes["when"] for group in cell.find("leakage_power")) == ["!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q"]


def test_verilog_divider_starts_at_its_parameter(tmp_path):
    text = module(divider_library(tmp_path), "Divide-by-2", START)

    assert "  parameter START = 1'b0;          // IQ at power-up; 0 is the declared start, QB at vdd" in text
    assert "  initial IQ = START;" in text
    assert "    IQ <= IQN;" in text
    assert "  buf (Q, IQ);" in text
    assert "(posedge CLK => (Q : IQN))" in text


def test_verilog_divider_without_a_start_fails(tmp_path):
    with pytest.raises(VerilogError, match="no declared start"):
        module(divider_library(tmp_path), "Divide-by-2")


# SHIPPED MODEL

SHIPPED = ROOT / "verilog" / "rhd_div2_1.v"
EDGES = 16                        # clock periods of 10 ns, Q sampled 5 ns after each rising edge

BENCH = """`timescale 1ns/1ps
module bench;
  reg clock = 1'b0;
  wire q;
  rhd_div2_1 #(.START(1'b{start})) dut (.CLK(clock), .Q(q));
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


def shipped_function():
    """The declared polarity of Q, which the model must follow."""
    return D.logic_view("rhd_div2_1")["output"]["Q"]


def simulate(tmp_path, start, flags, model=None):
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.replace("{start}", str(start)).replace("{edges}", str(EDGES)))
    subprocess.run(["iverilog", *flags, "-o", str(tmp_path / "bench.vvp"), str(bench), str(model or SHIPPED)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True, capture_output=True, text=True)
    samples = [(int(count), level) for count, level in re.findall(r"^SAMPLE (\d+) (\S)$", run.stdout, re.M)]
    assert [count for count, _ in samples] == list(range(EDGES + 1))
    return [level for _, level in samples]


def expected(start):
    """Q before the first rising edge and after each: the state toggles from START, Q reads it as declared."""
    function = shipped_function()
    return [str((start + count) % 2 if function == "IQ" else 1 - (start + count) % 2) for count in range(EDGES + 1)]


@pytest.mark.parametrize("flags", [["-g2012"], ["-g2012", "-gspecify"]])
@pytest.mark.parametrize("start", [0, 1])
def test_shipped_model_divides_by_two_from_either_state(tmp_path, start, flags):
    samples = simulate(tmp_path, start, flags)

    assert samples == expected(start)
    rises = sum(1 for before, after in zip(samples, samples[1:]) if (before, after) == ("0", "1"))
    assert rises == EDGES // 2


@pytest.mark.parametrize("change", [("initial IQ = START;", "initial IQ = 1'b0;"), ("IQ <= IQN;", "IQ <= IQ;")])
def test_model_that_ignores_its_start_or_holds_its_state_is_caught(tmp_path, change):
    # PLANTED BUG: a copy of the shipped model with one line changed
    text = SHIPPED.read_text()
    assert change[0] in text
    model = tmp_path / "planted.v"
    model.write_text(text.replace(change[0], change[1]))

    assert simulate(tmp_path, 1, ["-g2012"], model) != expected(1)


def test_shipped_model_defaults_to_the_declared_start(tmp_path):
    bench = tmp_path / "default.v"
    bench.write_text("`timescale 1ns/1ps\nmodule bench; reg clock = 1'b0; wire q; rhd_div2_1 dut (.CLK(clock), .Q(q));\n"
                     'initial begin #1 $display("SAMPLE %b", q); $finish; end endmodule\n')
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "default.vvp"), str(bench), str(SHIPPED)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "default.vvp")], check=True, capture_output=True, text=True)

    assert "parameter START = 1'b0;" in SHIPPED.read_text()
    assert D.declared_start("rhd_div2_1")
    assert re.findall(r"^SAMPLE (\S)$", run.stdout, re.M) == [expected(0)[0]]
