"""Patterns of the energy bench and the hand estimate of rhd_dfftg_1's clock energy."""

from pathlib import Path

import pytest

from benches.energy_check import (BOUND, EnergyCheckError, clock_estimates, deck_bits, pattern_cycles,
                                  prbs7, within_bound)
from char.handcheck import HandCheckError
from char.liberty_read import parse

ROOT = Path(__file__).resolve().parent.parent

CELL = """.subckt rhd_dfftg_1 CLK D Q VDD VSS
Cw0 CLK clkb 2e-15
Cw1 CLK VSS 3e-15
Cw2 clkb VDD {clkb_vdd}
Cw3 clkb m 5e-15
.ends rhd_dfftg_1
"""
INVERTER = """.subckt rhd_inv_1 A Y VDD VSS
Cw0 A VSS 0.02e-15
Cw1 VDD Y 1e-15
.ends rhd_inv_1
"""
LIBERTY = "library (test) { cell (rhd_inv_1) { pin (A) { capacitance : 0.00398; } } }"


@pytest.fixture
def netlists(tmp_path):
    def write(clkb_vdd="3e-15"):
        (tmp_path / "cell.spice").write_text(CELL.format(clkb_vdd=clkb_vdd))
        (tmp_path / "inverter.spice").write_text(INVERTER)
        return tmp_path / "cell.spice", tmp_path / "inverter.spice"
    return write


def estimates(cell, inverter):
    return clock_estimates(cell, inverter, parse(LIBERTY).one("library"), 1.2)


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
