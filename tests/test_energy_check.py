"""Patterns of the energy bench, the hand estimates of rhd_dfftg_1's clock and data energy, and its log."""

from pathlib import Path

import pytest

from benches.energy_check import (BOUND, EnergyCheckError, clock_estimates, clock_spreads, data_estimates, deck_bits,
                                  figures_from_log, main, pattern_cycles, prbs7, rises, within_bound)
from char.handcheck import HandCheckError
from char.liberty_read import LibertyError, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

CELL = """.subckt rhd_dfftg_1 CLK D Q VDD VSS
Cw0 CLK clkb 2e-15
Cw1 CLK VSS 3e-15
Cw2 clkb VDD {clkb_vdd}
Cw3 clkb m 5e-15
X14 db D VSS VSS sg13_lv_nmos w=0.88u l=0.13u
X15 db D VDD VDD sg13_lv_pmos w=1.24u l=0.13u
Cw4 D db 0.5e-15
Cw5 D VSS {d_vss}
.ends rhd_dfftg_1
"""
INVERTER = """.subckt rhd_inv_1 A Y VDD VSS
Cw0 A VSS 0.02e-15
Cw1 VDD Y 1e-15
.ends rhd_inv_1
"""
LIBERTY = """library (test) { cell (rhd_inv_1) {
  pin (A) { capacitance : 0.00398; }
  pin (Y) { internal_power () { related_pin : "A";
    rise_power (energy_2x2) { index_1 ("0.005, 0.025"); index_2 ("0.0005, 0.045");
                              values ("0.005, 0.006", "0.005, 0.006"); }
    fall_power (energy_2x2) { index_1 ("0.005, 0.025"); index_2 ("0.0005, 0.045");
                              values ("-0.0005, 0.0005", "-0.0005, 0.0005"); } } } } }
"""
GATE = (3.98 - 0.02) / 1.98       # fF per um


@pytest.fixture
def netlists(tmp_path):
    def write(clkb_vdd="3e-15", d_vss="1e-15"):
        (tmp_path / "cell.spice").write_text(CELL.format(clkb_vdd=clkb_vdd, d_vss=d_vss))
        (tmp_path / "inverter.spice").write_text(INVERTER)
        return tmp_path / "cell.spice", tmp_path / "inverter.spice"
    return write


def estimates(cell, inverter):
    return clock_estimates(cell, inverter, parse(LIBERTY).one("library"), 1.2)


def data(cell, inverter, liberty=LIBERTY):
    return data_estimates(cell, inverter, parse(liberty).one("library"), 1.2)


# PATTERNS
def test_prbs_is_a_full_period():
    bits = prbs7()

    assert len(bits) == 127
    assert sum(bits) == 64
    assert bits[:8] == [0, 0, 0, 0, 0, 1, 1, 0]


def test_prbs_refuses_an_empty_seed():
    with pytest.raises(EnergyCheckError):
        prbs7(0)


def test_deck_holds_the_patterns():
    expected = [bit for _, bit, _ in pattern_cycles()]

    assert deck_bits((ROOT / "benches" / "energy.sp").read_text()) == expected


@pytest.mark.parametrize("pattern, counted", [("zeros", (0, 8)), ("ones", (0, 8)), ("p0101", (8, 16)),
                                              ("prbs", (32, 127))])
def test_rises_of_each_pattern(pattern, counted):
    assert rises(pattern) == counted


def test_rises_of_an_unknown_pattern_fail():
    with pytest.raises(EnergyCheckError):
        rises("p0011")


def test_deck_without_pattern_fails():
    with pytest.raises(EnergyCheckError):
        deck_bits("* empty\nvclock clock_in 0 0\n.end\n")


# ESTIMATE
def test_clock_estimate_terms(netlists):
    internal, terms = estimates(*netlists())["internal"]
    pair = (3.98 - 0.02) / 1.98 * 2.12

    assert terms["wire"] * 1e3 == pytest.approx(10.0)
    assert terms["gates"] * 1e3 == pytest.approx(2 * pair)
    assert internal == pytest.approx((10.0 + 2 * pair) * 1.44)


def test_clock_pin_counts_its_coupling_twice(netlists):
    clock, terms = estimates(*netlists())["clock"]

    assert terms["coupling"] * 1e3 == pytest.approx(2.0)
    assert clock == pytest.approx((5.0 + 2.0 + 3 * 3.96 / 1.98 * 2.12 + 1.0) * 1.44)


@pytest.mark.parametrize("scale, passes", [
    (BOUND[1], True), (BOUND[1] * 1.001, False), (BOUND[0], True), (BOUND[0] * 0.999, False), (2.0, False),
])
def test_bench_just_either_side_of_the_bound(netlists, scale, passes):
    internal, _ = estimates(*netlists())["internal"]

    assert within_bound(scale * internal, internal)[0] is passes


def test_garbled_capacitor_line_fails(netlists):
    with pytest.raises(HandCheckError, match="unreadable capacitor"):
        estimates(*netlists(clkb_vdd="3e-15x"))


# DATA ESTIMATE
def test_data_estimate_terms(netlists):
    estimate, terms, driver, count, cycles = data(*netlists())["p0101"]
    load = (1.5 + 0.5 + 2.12 * GATE + 2 * 3.98) * 1e-3
    fraction = (load - 0.0005) / 0.0445
    rise, fall = 0.005 + 0.001 * fraction, -0.0005 + 0.001 * fraction

    assert terms["wire"] * 1e3 == pytest.approx(1.5)
    assert terms["coupling"] * 1e3 == pytest.approx(0.5)
    assert terms["gates"] * 1e3 == pytest.approx(2.12 * GATE)
    assert driver == pytest.approx((rise + fall) * 1e3)
    assert (count, cycles) == (8, 16)
    assert estimate == pytest.approx(((2.0 + 2.12 * GATE) * 1.44 + (rise + fall) * 1e3) * 8 / 16)


def test_data_estimate_follows_the_rises(netlists):
    found = data(*netlists())

    assert found["prbs"][0] == pytest.approx(found["p0101"][0] * 2 * 32 / 127)


def test_data_estimate_without_internal_power_fails(netlists):
    with pytest.raises(LibertyError):
        data(*netlists(), liberty="library (test) { cell (rhd_inv_1) { pin (A) { capacitance : 0.00398; } } }")


def test_data_estimate_with_garbled_pin_capacitance_fails(netlists):
    with pytest.raises(EnergyCheckError, match="capacitance"):
        data(*netlists(), liberty=LIBERTY.replace("0.00398", "0.0039x8"))


def test_data_estimate_with_garbled_capacitor_fails(netlists):
    with pytest.raises(HandCheckError, match="unreadable capacitor"):
        data(*netlists(d_vss="1e-15x"))


# WHOLE CHECK
def log_text(cell, inverter, data_scale=1.0):
    """Bench figures equal to the estimates, with the data parts scaled."""
    liberty = parse(LIBERTY).one("library")
    lines = [f"rhd_dfftg_1_e_ones_{part}_fj = {estimate:.6g}"
             for part, (estimate, _) in clock_estimates(cell, inverter, liberty, 1.2).items()]
    lines += [f"rhd_dfftg_1_e_{pattern}_data_fj = {estimate[0] * data_scale:.6g}"
              for pattern, estimate in data_estimates(cell, inverter, liberty, 1.2).items()]
    return "\n".join(lines) + "\n"


@pytest.fixture
def check(netlists, tmp_path):
    cell, inverter = netlists()
    (tmp_path / "rhd_dfftg_1.spice").write_text(cell.read_text())
    (tmp_path / "rhd_inv_1.spice").write_text(inverter.read_text())
    (tmp_path / "test.lib").write_text(LIBERTY)

    def run(text):
        (tmp_path / "run.log").write_text(text)
        return main([str(tmp_path / "run.log"), "--netlists", str(tmp_path), "--liberty", str(tmp_path / "test.lib")])
    return cell, inverter, run


@pytest.mark.parametrize("scale, passes", [
    (1.0, True), (BOUND[1] * 0.999, True), (BOUND[1] * 1.001, False), (BOUND[0] * 1.001, True),
    (BOUND[0] * 0.999, False), (2.0, False), (0.5, False),
])
def test_data_part_either_side_of_the_bound(check, scale, passes):
    cell, inverter, run = check

    assert run(log_text(cell, inverter, scale)) == (0 if passes else 1)


def test_check_without_data_part_fails(check):
    cell, inverter, run = check
    text = "".join(line + "\n" for line in log_text(cell, inverter).splitlines() if "prbs_data" not in line)

    assert run(text) == 1


def test_check_without_liberty_fails(check, tmp_path):
    cell, inverter, _ = check
    (tmp_path / "run.log").write_text(log_text(cell, inverter))

    assert main([str(tmp_path / "run.log"), "--netlists", str(tmp_path), "--liberty", str(tmp_path / "none.lib")]) == 1


# LOG
def test_log_of_a_run():
    figures = figures_from_log(CASES / "energy_run.out")

    assert len(figures) == 34
    assert figures["rhd_dfftg_1_e_prbs_clock_fj"] == pytest.approx(27.2925)


@pytest.mark.parametrize("case, message", [("energy_garbled.out", "no number"), ("energy_twice.out", "twice")])
def test_log_with_a_bad_line_fails(case, message):
    with pytest.raises(EnergyCheckError, match=message):
        figures_from_log(CASES / case)


@pytest.mark.parametrize("value", ["nan", "inf", "", "1.2e-15x"])
def test_log_value_that_is_no_finite_number_fails(tmp_path, value):
    (tmp_path / "run.log").write_text(f"rhd_dfftg_1_e_prbs_fj = {value}\n")

    with pytest.raises(EnergyCheckError, match="no number"):
        figures_from_log(tmp_path / "run.log")


@pytest.mark.parametrize("case", ["energy_garbled.out", "energy_twice.out", "missing.log"])
def test_check_of_a_bad_log_fails(check, tmp_path, case, capsys):
    folder = ["--netlists", str(tmp_path), "--liberty", str(tmp_path / "test.lib")]

    assert main([str(CASES / case), "--spread"]) == 1
    assert main([str(CASES / case), *folder]) == 1
    assert capsys.readouterr().out == ""


# SPREAD OF THE CLOCK PART
def clocks(*values, cell="rhd_dfftg_1"):
    return {f"{cell}_e_{pattern}_clock_fj": value for pattern, value in zip(("zeros", "ones", "p0101", "prbs"), values)}


@pytest.mark.parametrize("values", [(27.0, 27.1, 27.2, 27.27), (27.27, 27.2, 27.1, 27.0), (27.1, 27.27, 27.0, 27.2)])
def test_spread_in_any_order(values):
    assert clock_spreads(clocks(*values))["rhd_dfftg_1"] == pytest.approx(1.0)


@pytest.mark.parametrize("greatest, within", [(27.27, True), (27.2727, False)])
def test_spread_either_side_of_one_percent(greatest, within):
    assert (clock_spreads(clocks(27.0, greatest, 27.0, 27.0))["rhd_dfftg_1"] <= 1.0 + 1e-9) is within


def test_spread_of_each_cell():
    spreads = clock_spreads(clocks(10.0, 10.0, 10.1, 10.0) | clocks(27.0, 27.0, 27.0, 27.54, cell="sg13g2_dfrbpq_1"))

    assert spreads == pytest.approx({"rhd_dfftg_1": 1.0, "sg13g2_dfrbpq_1": 2.0})


def test_spread_without_a_pattern_fails():
    figures = clocks(27.0, 27.0, 27.0, 27.0)
    del figures["rhd_dfftg_1_e_p0101_clock_fj"]

    with pytest.raises(EnergyCheckError, match="p0101"):
        clock_spreads(figures)


@pytest.mark.parametrize("figures", [{}, {"rhd_dfftg_1_e_prbs_fj": 70.0}])
def test_spread_without_clock_parts_fails(figures):
    with pytest.raises(EnergyCheckError, match="no clock part"):
        clock_spreads(figures)


def test_spread_of_a_clock_that_did_not_act_fails():
    with pytest.raises(EnergyCheckError, match="did not act"):
        clock_spreads(clocks(27.0, 0.0, 27.0, 27.0))


def test_spread_printed_as_figures(capsys):
    assert main([str(CASES / "energy_run.out"), "--spread"]) == 0
    printed = capsys.readouterr().out.splitlines()

    assert printed == ["rhd_dfftg_1_e_clock_spread_pct = 0.1011", "sg13g2_dfrbpq_1_e_clock_spread_pct = 0.343"]
