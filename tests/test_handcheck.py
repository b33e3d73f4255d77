"""Second methods for rhd_inv_1: C dV / I for a delay and a constant-current ramp for the pin capacitance."""

import importlib
from pathlib import Path

import pytest

from char.corners import load_corners
from char.handcheck import HandCheckError, command_line, compare, estimate_delay, wire_capacitance

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# BOUNDS, each tighter than a factor of 2
DELAY = (0.8, 1.5)                # Liberty over C dV / I, which leaves out the junction capacitance
RISE_OVER_FALL = 0.08             # the Liberty rise/fall ratio against the drive-current ratio; a swap moves it by 22%
CAPACITANCE = (0.7, 1.3)          # Liberty over the constant-current ramp


def test_estimate_delay():
    assert estimate_delay(0.02, 1.2, 400e-6, 200e-6) == pytest.approx(0.02e-12 * 0.6 / 300e-6 * 1e9)


@pytest.mark.parametrize("full, half", [(0.0, 1e-4), (1e-4, -1e-6)])
def test_estimate_without_drive_fails(full, half):
    with pytest.raises(HandCheckError):
        estimate_delay(0.02, 1.2, full, half)


def test_wire_capacitance_of_a_net():
    assert wire_capacitance(CASES / "inv_wires.spice", "inv_wires", "Y") == pytest.approx(0.0009)
    assert wire_capacitance(CASES / "inv_wires.spice", "inv_wires", "A") == pytest.approx(0.0007)


def test_garbled_capacitor_fails():
    with pytest.raises(HandCheckError, match="unreadable"):
        wire_capacitance(CASES / "inv_wires_garbled.spice", "inv_wires", "Y")


def test_inverter_against_second_methods(tmp_path):
    corner = load_corners()["tt"]
    figures = compare("rhd_inv_1", "tt", ROOT / "build" / "extracted" / "rhd_inv_1.spice",
                      ROOT / "build" / "lib" / "tt" / f"{corner.liberty}.lib", tmp_path)

    for edge in ("rise", "fall"):
        estimate, liberty = figures[edge]
        assert DELAY[0] <= liberty / estimate <= DELAY[1], edge
    estimate, liberty = figures["rise_over_fall"]
    assert abs(liberty / estimate - 1) <= RISE_OVER_FALL
    for edge in ("cap_rise", "cap_fall"):
        estimate, liberty = figures[edge]
        assert CAPACITANCE[0] <= liberty / estimate <= CAPACITANCE[1], edge


def test_gate_width_of_a_net():
    from char.handcheck import gate_width

    assert gate_width(CASES / "inv_wires.spice", "inv_wires", "A") == pytest.approx(1.98)
    assert gate_width(CASES / "inv_wires.spice", "inv_wires", "Y") == 0.0


def test_device_without_a_width_fails(tmp_path):
    from char.handcheck import gate_width

    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt inv A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos l=0.13u\n.ends inv\n")
    with pytest.raises(HandCheckError, match="no width"):
        gate_width(netlist, "inv", "A")


# COMMAND LINE

def test_command_line_prints_each_figure(capsys):
    seen = []

    def stand_in(*args):
        seen.append(args)
        return {"fall": (0.02, 0.025), "cap_rise": (0.004, 0.0038)}

    code = command_line(["--work", "work"], "handcheck", "a test", "rhd_inv_1", stand_in, lambda value: f"{value:.5g}")

    assert code == 0
    assert capsys.readouterr().out == ("fall: second method 0.02, Liberty 0.025, ratio 1.250\n"
                                       "cap_rise: second method 0.004, Liberty 0.0038, ratio 0.950\n")
    assert seen == [("rhd_inv_1", "tt", Path("build/extracted/rhd_inv_1.spice"),
                     Path("build/lib/tt/rhd_tt_1p20V_25C.lib"), Path("work"))]


def test_command_line_with_a_failed_compare_fails(capsys):
    def stand_in(*args):
        raise HandCheckError("no drive")

    assert command_line([], "handcheck_ff", "a test", "rhd_dfftg_1", stand_in, str) == 1
    assert capsys.readouterr() == ("", "handcheck_ff: no drive\n")


@pytest.mark.parametrize("program", ["handcheck", "handcheck_ff"])
def test_unknown_corner_fails(program, capsys):
    main = importlib.import_module(f"char.{program}").main

    assert main(["--corner", "nocorner"]) == 1
    assert capsys.readouterr().err == f"{program}: no corner nocorner in the locked specification\n"


@pytest.mark.parametrize("program", ["handcheck", "handcheck_ff"])
def test_cell_missing_from_the_liberty_fails(program, capsys, monkeypatch, tmp_path):
    main = importlib.import_module(f"char.{program}").main
    monkeypatch.chdir(ROOT)

    assert main(["--cell", "rhd_nothing", "--work", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith(f"{program}: ")
