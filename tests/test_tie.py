"""Tie cells: characterisation, Liberty and Verilog of a cell with an output and no input."""

import types
from pathlib import Path

import pytest

from char.combinational import CellResult, assemble, characterise
from char.corners import Corner, load_corners
from char.liberty import library
from char.liberty_read import read
from char.logic import arcs
from char.spice import CharError
from char.verilog import module

CASES = Path(__file__).resolve().parent / "cases"
TIE = "tiehi_case"
TIE_NETLIST = CASES / "tiehi_case.spice"
TIE_SPEC = types.SimpleNamespace(directions={"HI": "output"}, functions={"HI": "1"})
TT = Corner("tt", "tt", 1.2, 25.0)


def tie_result(name, pin, function):
    result = CellResult(name, TT, (0.01, 0.1), (0.001, 0.01), [], {}, [({}, 18.0)])
    result.area = 7.26
    result.functions = {pin: function}
    return result


@pytest.fixture
def tie_library(tmp_path):
    results = [tie_result("rhd_tiehi", "HI", "1"), tie_result("rhd_tielo", "LO", "0")]
    path = tmp_path / f"{TT.liberty}.lib"
    path.write_text(library(TT, results, [], "make liberty", slews=(0.01, 0.1), loads=(0.001, 0.01)))
    return read(path)


# CHARACTERISATION

def test_tie_is_characterised_by_its_leakage_alone(tmp_path):
    result = characterise(TIE, TIE_SPEC, load_corners()["tt"], TIE_NETLIST, tmp_path)

    assert result.arcs == []
    assert result.capacitance == {}
    assert [state for state, _ in result.leakage] == [{}]
    assert 0 < result.leakage[0][1] < 1e4
    assert result.functions == {"HI": "1"}


def test_constant_output_beside_an_input_still_needs_an_arc():
    records = [{"leak": float(number), "i": -1e-10, "iA": 0.0} for number in range(2)]

    with pytest.raises(CharError, match="no arc"):
        assemble("rhd_odd", TT, ["A"], arcs({"Y": "1"}, ["A"]), records, (0.02, 0.2), (0.002, 0.02))


@pytest.mark.parametrize("count", [0, 2])
def test_tie_with_a_wrong_count_of_leakage_records_fails(count):
    records = [{"leak": float(number), "i": -1e-10} for number in range(count)]

    with pytest.raises(CharError, match=f"{count} leakage records where 1"):
        assemble(TIE, TT, [], [], records, (0.02, 0.2), (0.002, 0.02))


# LIBERTY

@pytest.mark.parametrize("name, pin, function", [("rhd_tiehi", "HI", "1"), ("rhd_tielo", "LO", "0")])
def test_tie_output_pin_with_its_constant(tie_library, name, pin, function):
    cell = tie_library.one("cell", name)
    output = cell.one("pin", pin)

    assert output.attributes["direction"] == "output"
    assert output.attributes["function"] == function
    assert output.find("timing") == []
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(18.0)
    assert cell.find("leakage_power") == []


# VERILOG

@pytest.mark.parametrize("name, pin, value", [("rhd_tiehi", "HI", "1'b1"), ("rhd_tielo", "LO", "1'b0")])
def test_tie_module(tie_library, name, pin, value):
    lines = module(tie_library.one("cell", name), "Tie cell").splitlines()

    assert f"module {name} ({pin});" in lines
    assert f"  output {pin};" in lines
    assert f"  assign {pin} = {value};" in lines
    assert not any("input" in line or "specify" in line for line in lines)
