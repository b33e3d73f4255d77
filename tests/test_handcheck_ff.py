"""Second methods for rhd_dfftg_1: a swept data edge for one setup time, stage sums for one clock-to-Q delay."""

from pathlib import Path

import pytest

from char.corners import load_corners
from char.handcheck import HandCheckError
from char.handcheck_ff import compare, setup_from_sweep

ROOT = Path(__file__).resolve().parent.parent

# BOUNDS, each tighter than a factor of 2
SETUP = (0.10, 0.005)             # relative, or ns where larger: the sweep steps by 5 ps
CLOCK_TO_Q = (0.9, 1.6)           # Liberty over the stage sum, which leaves out junctions and the feedback fight


def test_setup_between_sweep_points():
    offsets = [0.3, 0.2, 0.1, 0.0]
    delays = [0.100, 0.105, 0.115, 1.0]

    assert setup_from_sweep(offsets, delays, 0.100) == pytest.approx(0.15)


def test_setup_just_past_a_sweep_point():
    assert setup_from_sweep([0.3, 0.2, 0.1], [0.100, 0.1099, 0.1101], 0.100) == pytest.approx(0.1 + 0.1 * 0.1 / 0.2)


def test_setup_at_a_failed_capture_is_the_last_pass():
    assert setup_from_sweep([0.3, 0.2, 0.1], [0.100, 0.104, 1.0], 0.100) == pytest.approx(0.2)


def test_sweep_without_pushout_fails():
    with pytest.raises(HandCheckError, match="never grows"):
        setup_from_sweep([0.3, 0.2, 0.1], [0.100, 0.101, 0.102], 0.100)


def test_sweep_pushed_out_from_the_start_fails():
    with pytest.raises(HandCheckError, match="earliest"):
        setup_from_sweep([0.3, 0.2], [0.2, 0.3], 0.100)


def test_flipflop_against_second_methods(tmp_path):
    corner = load_corners()["tt"]
    figures = compare("rhd_dfftg_1", "tt", ROOT / "build" / "extracted" / "rhd_dfftg_1.spice",
                      ROOT / "build" / "lib" / "tt" / f"{corner.liberty}.lib", tmp_path)

    swept, liberty = figures["setup"]
    assert abs(liberty - swept) <= max(SETUP[0] * swept, SETUP[1])
    estimate, liberty = figures["clock_to_q"]
    assert CLOCK_TO_Q[0] <= liberty / estimate <= CLOCK_TO_Q[1]
