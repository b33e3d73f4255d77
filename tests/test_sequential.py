"""Flip-flop characteriser: bisections, constraints against single trials, picks, Liberty and Verilog."""

from pathlib import Path

import pytest

from char import sequential as S
from char.corners import Corner
from char.liberty import library
from char.liberty_read import read, table
from char.spice import CharError, parse_records, run_deck, subckt_ports
from char.verilog import VerilogError, latest, module
from layout.cells import CellError, _logic

CASES = Path(__file__).resolve().parent / "cases"
CELL = "rhd_dfftg_1"
NETLIST = CASES / "rhd_dfftg_1_schematic.spice"
TT = Corner("tt", "tt", 1.2, 25.0)
SLEW = 0.025
LOAD = 0.0025
MARGIN = 0.002                   # ns either side of a found constraint


def small_deck(constraints, pulses=(), first=S.FIRST, steps=(S.FIRST_STEPS, S.STEPS)):
    """One grid point of every table, and the constraints asked for."""
    ports = subckt_ports(NETLIST, CELL)
    return S.deck(CELL, ports, TT, NETLIST, (SLEW,), (LOAD,), (SLEW,), LOAD, constraints, pulses, first, steps)


# BISECTION IN NGSPICE

@pytest.fixture(scope="module")
def found(tmp_path_factory):
    """Setup of a falling data edge and hold of a rising one, bisected at one grid point."""
    kinds = ("setup_fall", "hold_rise")
    text, count = small_deck(kinds)
    records = parse_records(run_deck(text, tmp_path_factory.mktemp("bisect"), "bisect"), count)
    values = S.bisected(records, "constraint", 1, kinds, "constraint")
    return {kind: values[kind][0, 0] for kind in kinds}


@pytest.mark.parametrize("kind", ["setup_fall", "hold_rise"])
def test_flip_flop_passes_just_past_the_found_value_and_fails_just_short(found, kind, tmp_path):
    value = found[kind]
    passes = S.probe(CELL, TT, NETLIST, tmp_path, kind, SLEW, SLEW, [value + MARGIN, value - MARGIN])

    assert passes == [True, False]


def test_setup_is_positive_and_hold_below_setup(found):
    assert 0 < found["setup_fall"] < 0.5
    assert found["hold_rise"] < found["setup_fall"]


def test_bracket_with_no_pass_fails(tmp_path):
    first = {**S.FIRST, "setup": (-0.3e-9, -0.4e-9)}
    text, count = small_deck(("setup_rise",), first=first, steps=(1, 1))
    records = parse_records(run_deck(text, tmp_path, "nopass"), count)

    with pytest.raises(CharError, match="does not pass, so the bracket holds no edge"):
        S.bisected(records, "constraint", 1, ("setup_rise",), "constraint")


# ASSEMBLY OF RECORDS

def grid_record():
    fields = {"grid": 1, "i": 0, "j": 0, "dr": 1.5e-10, "sr": 2.7e-11, "df": 1.2e-10, "sf": 2.6e-11}
    for window in ("qr", "cf", "cr", "dr", "df", "qf"):
        fields[f"q{window}"] = -1e-14
    for window in ("cf", "cr", "dr", "df"):
        fields[f"p{window}"] = -5e-15
    return fields


def records(pulse_widths=(9e-11, 8e-11, 1.0e-10, 1.1e-10), ok=(1, 1)):
    found = [grid_record()]
    for number, (_, (clk, data, q)) in enumerate(S.LEAK_PHASES):
        found.append({"leak": number, "clk": clk, "d": data, "q": q, "i": -6e-10, "iclk": 0.0, "id": 0.0})
    for number, value in enumerate((1.0e-10, 1.2e-10, -3e-11, -7e-11)):
        found.append({"constraint": number, "a": 0, "b": 0, "value": value, "bad": value - 1e-12,
                      "okgood": ok[0], "okbad": ok[1]})
    for number, value in enumerate(pulse_widths):
        found.append({"pulse": number, "b": 0, "value": value, "bad": value - 1e-12, "okgood": 1, "okbad": 1})
    return found


def assemble(found):
    return S.assemble(CELL, TT, found, (SLEW,), (LOAD,), (SLEW,), LOAD)


@pytest.mark.parametrize("widths", [(9e-11, 8e-11, 1.0e-10, 1.1e-10), (8e-11, 9e-11, 1.1e-10, 1.0e-10)])
def test_pulse_width_is_the_worse_q_edge_in_either_order(widths):
    result = assemble(records(widths))

    assert result.pulse["high"] == [pytest.approx(0.09)]
    assert result.pulse["low"] == [pytest.approx(0.11)]


def test_assembled_tables_and_leakage():
    result = assemble(records())

    assert result.delay_rise == [[pytest.approx(0.15)]]
    assert result.setup == {"rise": [[pytest.approx(0.1)]], "fall": [[pytest.approx(0.12)]]}
    assert result.hold["fall"] == [[pytest.approx(-0.07)]]
    assert len(result.leakage) == 8
    assert result.leakage[0][1] == pytest.approx(720.0)
    assert result.capacitance["D"] == (pytest.approx(5e-3 / 1.2), pytest.approx(5e-3 / 1.2))


def test_data_edge_that_moves_no_charge_fails():
    found = records()
    found[0]["pdr"] = 0.0

    with pytest.raises(CharError, match="pin D has capacitance 0.0"):
        assemble(found)


@pytest.mark.parametrize("ok, message", [((0, 1), "does not pass"), ((1, 0), "passes too")])
def test_bracket_with_no_edge_in_the_records_fails(ok, message):
    with pytest.raises(CharError, match=message):
        assemble(records(ok=ok))


def test_constraint_beyond_the_span_fails():
    found = records()
    found[-5]["value"] = 2 * S.SPAN

    with pytest.raises(CharError, match="lies beyond"):
        assemble(found)


def test_missing_constraint_record_fails():
    found = [record for record in records() if record.get("constraint") != 2]

    with pytest.raises(CharError, match="hold_rise lacks grid points"):
        assemble(found)


def test_leakage_state_twice_fails():
    found = records()
    found[2].update(clk=found[1]["clk"], d=found[1]["d"], q=found[1]["q"])

    with pytest.raises(CharError, match="appears twice"):
        assemble(found)


def test_garbled_deck_output_fails():
    text = ("CHAR grid=1 i=0 j=0 dr=1.5E-10 sr=2.7E-11\n"
            "CHAR constraint=0 a=0 b=0 value=m_good bad=1e-11 okgood=1 okbad=1\n")

    with pytest.raises(CharError, match="value of value is no number"):
        parse_records(text, 2)


def test_netlist_with_other_ports_fails():
    with pytest.raises(CharError, match="not CLK D Q VDD VSS"):
        S.deck(CELL, subckt_ports(CASES / "rhd_dfftg_1_wrong_ports.spice", CELL), TT, NETLIST)


def test_constraint_slews_off_the_grid_fail():
    with pytest.raises(CharError, match="must lie on the delay grid"):
        S.deck(CELL, ["CLK", "D", "Q", "VDD", "VSS"], TT, NETLIST, (0.025,), (0.0025,), (0.07,), 0.0025)


def test_snake_steps_between_neighbours():
    order = S.snake(3, 3)

    assert sorted(order) == [(a, b) for a in range(3) for b in range(3)]
    assert all(abs(a1 - a2) + abs(b1 - b2) == 1 for (a1, b1), (a2, b2) in zip(order, order[1:]))


# LOGIC VIEW

def logic_view(tmp_path, flipflop):
    path = tmp_path / "cell.toml"
    path.write_text('description = "flip-flop"\n\n[pins]\nCLK = "input"\nD = "input"\nQ = "output"\n\n' + flipflop)
    return _logic(path)


def test_flip_flop_logic_view_is_read():
    view = _logic(Path("cells/rhd_dfftg_1/cell.toml"))

    assert view["flipflop"] == {"clocked_on": "CLK", "next_state": "D", "output": {"Q": "IQ"}}
    assert view["functions"] == {}


@pytest.mark.parametrize("flipflop, message", [
    ('[flipflop]\nclocked_on = "CLK"\nnext_state = "D"\n', "needs exactly"),
    ('[flipflop]\nclocked_on = "CK"\nnext_state = "D"\noutput = {Q = "IQ"}\n', "clocked_on must name an input"),
    ('[flipflop]\nclocked_on = "CLK"\nnext_state = "Q"\noutput = {Q = "IQ"}\n', "next_state must name an input"),
    ('[flipflop]\nclocked_on = "CLK"\nnext_state = "D"\noutput = {Q = "IQX"}\n', "not IQ or IQN"),
    ('[flipflop]\nclocked_on = "CLK"\nnext_state = "D"\noutput = {D = "IQ"}\n', "is no output"),
    ('[flipflop]\nclocked_on = "CLK"\nnext_state = "CLK"\noutput = {Q = "IQ"}\n', "its own data pin"),
    ('[flipflop]\nclocked_on = "CLK"\nnext_state = "D"\noutput = "Q"\n', "must map output pins"),
])
def test_garbled_flip_flop_logic_view_fails(tmp_path, flipflop, message):
    with pytest.raises(CellError, match=message):
        logic_view(tmp_path, flipflop)


# LIBERTY AND VERILOG

def flip_flop_result(setup=((0.1, 0.12),), hold=((-0.03, -0.07),)):
    slews, loads, constraint = (0.005, 0.07), (0.001, 0.01), (0.005, 0.07)
    two = [[0.15, 0.2], [0.17, 0.22]]
    result = S.FlipFlopResult(
        CELL, TT, slews, loads, constraint, "CLK", "D", "Q", two, two, two, two, two, two,
        {"rise": [-0.001, -0.001], "fall": [0.012, 0.013]}, {"rise": [-0.0008, -0.0009], "fall": [0.006, 0.007]},
        {"rise": [[setup[0][0]] * 2] * 2, "fall": [[setup[0][1]] * 2] * 2},
        {"rise": [[hold[0][0]] * 2] * 2, "fall": [[hold[0][1]] * 2] * 2},
        {"high": [0.09, 0.1], "low": [0.1, 0.11]}, {"CLK": (0.0099, 0.0099), "D": (0.0043, 0.0043)},
        [({"CLK": clk, "D": data, "Q": q}, 700.0) for _, (clk, data, q) in S.LEAK_PHASES],
        {"clocked_on": "CLK", "next_state": "D", "output": {"Q": "IQ"}}, 65.32)
    return result


def liberty_file(tmp_path, result):
    text = library(TT, [result], [], "make liberty", slews=result.slews, loads=result.loads)
    path = tmp_path / f"{TT.liberty}.lib"
    path.write_text(text)
    return path


def test_liberty_flip_flop_groups(tmp_path):
    cell = read(liberty_file(tmp_path, flip_flop_result())).one("cell", CELL)

    assert cell.one("ff").args == ["IQ", "IQN"]
    assert cell.one("ff").attributes == {"clocked_on": "CLK", "next_state": "D"}
    data = cell.one("pin", "D")
    kinds = sorted(timing.attributes["timing_type"] for timing in data.find("timing"))
    assert kinds == ["hold_rising", "setup_rising"]
    setup = next(timing for timing in data.find("timing") if timing.attributes["timing_type"] == "setup_rising")
    assert table(setup.one("rise_constraint"))[2] == [[0.1, 0.1], [0.1, 0.1]]
    output = cell.one("pin", "Q")
    assert output.attributes["function"] == "IQ"
    assert output.one("timing").attributes["timing_type"] == "rising_edge"
    assert cell.one("pin", "CLK").one("timing").attributes["timing_type"] == "min_pulse_width"


@pytest.mark.parametrize("setup, hold, expected", [
    (((0.1, 0.12),), ((-0.03, -0.07),), ("0.1200", "-0.0300")),
    (((0.12, 0.1),), ((-0.07, -0.03),), ("0.1200", "-0.0300")),
])
def test_verilog_takes_the_later_data_edge_in_either_order(tmp_path, setup, hold, expected):
    cell = read(liberty_file(tmp_path, flip_flop_result(setup, hold))).one("cell", CELL)
    text = module(cell, "Rising-edge D flip-flop")

    assert text.splitlines()[0].startswith("// Rising-edge D flip-flop, written by char/verilog.py")
    assert f"$setuphold(posedge CLK, D, {expected[0]}, {expected[1]});" in text
    assert "(posedge CLK => (Q +: D)) = (0.1728, 0.1728);" in text
    assert "always @(posedge CLK)" in text


@pytest.mark.parametrize("values, expected", [({"rise": 0.1, "fall": 0.12}, (0.12, "fall")),
                                               ({"fall": 0.12, "rise": 0.1}, (0.12, "fall")),
                                               ({"rise": -0.03, "fall": -0.07}, (-0.03, "rise"))])
def test_latest_data_edge(values, expected):
    assert latest(values) == expected


def test_latest_of_nothing_fails():
    with pytest.raises(VerilogError, match="no data edge"):
        latest({})


def test_liberty_without_setup_gives_no_verilog(tmp_path):
    path = liberty_file(tmp_path, flip_flop_result())
    text = path.read_text().replace("timing_type : setup_rising;", "timing_type : recovery_rising;")
    path.write_text(text)

    with pytest.raises(VerilogError, match="setup_rising"):
        module(read(path).one("cell", CELL), "Rising-edge D flip-flop")
