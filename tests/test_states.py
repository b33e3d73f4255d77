"""The states bench: trial widths, state sequences, the judgement of a trial, waveform and Liberty reading."""

from pathlib import Path

import pytest

from benches import states as S
from benches.ratio import RatioError
from char.corners import Corner
from char.liberty_read import parse
from char.spice import header, run_deck

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
TT = Corner("tt", "tt", 1.2, 25.0)
DIV2 = S.Machine("div2", None, 0, {0: 1, 1: 0}, {0: 0, 1: 1})


def presc_machine(mode):
    """rhd_presc23_1's sequence from its own logic view and declared start."""
    return S.machines("rhd_presc23_1")[mode]


# WIDTHS AND STATES

@pytest.mark.parametrize("stated, width", [(0.1, 0.105), (0.01, 0.012), (0.0, 0.002), (0.039, 0.041),
                                           (0.041, 0.04305)])
def test_a_width_is_tried_5_percent_or_2_ps_above_whichever_is_more(stated, width):
    assert S.trial_width(stated) == pytest.approx(width)


def test_a_width_below_zero_fails():
    with pytest.raises(S.StatesError, match="below zero"):
        S.trial_width(-0.001)


def test_machines_of_the_shipped_cells():
    div2, = S.machines("rhd_div2_1")
    assert div2.cycle() == [0, 1] and div2.out == {0: 0, 1: 1}
    low, high = S.machines("rhd_presc23_1")
    assert low.cycle() == [(0, 0), (1, 1)]
    assert high.cycle() == [(0, 0), (0, 1), (1, 1)]
    assert [high.out[state] for state in high.cycle()] == [1, 1, 0]


def test_start_off_the_cycle_fails():
    machine = S.Machine("case", 0, (1, 0), {(1, 0): (0, 0), (0, 0): (1, 1), (1, 1): (0, 0)}, {})
    with pytest.raises(S.StatesError, match="does not lie on the cycle"):
        machine.cycle()


@pytest.mark.parametrize("kind, position, before", [("high", 0, 0), ("high", 1, 1), ("low", 1, 1), ("low", 0, 2)])
def test_full_edges_before_the_pulse(kind, position, before):
    assert S.edges_before(kind, position, 2) == before


def test_unknown_pulse_kind_fails():
    with pytest.raises(S.StatesError, match="no pulse"):
        S.edges_before("middle", 0, 2)


def test_trials_of_the_divide_by_2_cover_both_states_and_count_the_pulse_as_an_edge():
    cases = S.trials(DIV2, {"high": [(0.005, 0.04)], "low": [(0.005, 0.02)]})
    assert len(cases) == 2 * 2
    found = {(case.kind, case.before): case.expected for case in cases}
    # from the start Q is 0; the high pulse before edge 1 takes it to 1
    assert found["high", 0] == (1, 0, 1)
    # one full edge takes Q to 1, and the pulse back to 0 before edge 2
    assert found["high", 1] == (0, 0, 1, 0)
    assert found["low", 1] == (0, 0, 1, 0)
    assert found["low", 2] == (0, 1, 1, 0, 1)


def test_trials_of_divide_by_3_read_a_whole_cycle_after_the_pulse():
    machine = presc_machine(1)
    cases = S.trials(machine, {"high": [(0.005, 0.03)], "low": []})
    assert [case.before for case in cases] == [0, 1, 2]
    # Q over the states (0,0) (0,1) (1,1) reads 1 1 0; the pulse in the first low phase is edge 1
    assert cases[0].expected == (1, 0, 1, 1)


# ONE TRIAL, JUDGED ON STRAIGHT PIECES

def level_at(points, time):
    """The level of straight pieces through POINTS, (time, level) in order, held before the first and after the last."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def sampled(clock, q, extra):
    """Times at every corner of CLOCK and Q and at EXTRA, and both waveforms there in volts."""
    times = sorted({time for time, _ in clock} | {time for time, _ in q} | set(extra))
    return times, [level_at(clock, time) * VDD for time in times], [level_at(q, time) * VDD for time in times]


def waves(trial, rc, q_points):
    """Times, clock and Q on a fine grid from corner points of each."""
    clock_points = S.clock_points(trial.edges, rc, (trial.kind, S.pulse_centre(trial), trial.width * 1e-9))
    stop = S.read_times(trial.edges, rc)[-1] + 1e-12
    return sampled(clock_points, q_points, {0.0, stop})


def high_trial():
    return S.Trial("div2", None, "high", 0.005, 0.04, 0.042, 0, 3, (1, 0, 1, 0))


def pulse_q(stretch, final=1.0):
    """Q after the high pulse before edge 1: up to mid-rail 10 ps after the pulse, held there STRETCH, then to FINAL."""
    trial = high_trial()
    rc = S.ramp(trial.slew, 0.6)
    end = S.pulse_centre(trial) + trial.width * 1e-9 / 2 + rc / 2
    return trial, rc, [(end, 0), (end + 10e-12, 0.5), (end + 10e-12 + stretch, 0.5), (end + 30e-12 + stretch, final)]


@pytest.mark.parametrize("dwell, failed", [(0.495e-9, False), (0.505e-9, True)])
def test_q_mid_rail_just_past_the_dwell_fails(dwell, failed):
    # Q spends 6 ps of its rise to mid-rail and 12 ps of its rise from there inside the band
    trial, rc, moves = pulse_q(dwell - 18e-12)
    # after edge 1 Q was 1 by the pulse, so each later edge takes it the other way
    points = [(0.0, 0)] + moves
    level = 1
    for n in range(1, trial.edges + 1):
        time = S.rise_time(n) + 50e-12
        points += [(time, level), (time + 20e-12, 1 - level)]
        level = 1 - level
    times, clock, q = waves(trial, rc, sorted(points))
    reasons = S.judge(trial, times, clock, q, VDD, rc)
    assert bool(reasons) is failed
    assert all("mid-rail" in reason for reason in reasons)


@pytest.mark.parametrize("level, failed", [(0.91, False), (0.89, True)])
def test_q_just_outside_10_percent_of_its_rail_when_read_fails(level, failed):
    trial, rc, moves = pulse_q(0.1e-9, final=level)
    points = [(0.0, 0)] + moves
    first = S.rise_time(1) + 50e-12
    points += [(first, level), (first + 20e-12, 0)]
    for n, (start, end) in zip(range(2, trial.edges + 1), ((0, 1), (1, 0))):
        time = S.rise_time(n) + 50e-12
        points += [(time, start), (time + 20e-12, end)]
    times, clock, q = waves(trial, rc, sorted(points))
    reasons = S.judge(trial, times, clock, q, VDD, rc)
    assert bool(reasons) is failed
    assert all("before full edge 1" in reason for reason in reasons)


def test_a_lead_in_that_does_not_count_is_an_error_of_the_run():
    trial = S.Trial("div2", None, "high", 0.005, 0.04, 0.042, 1, 4, (0, 0, 1, 0, 1))
    rc = S.ramp(trial.slew, 0.6)
    times, clock, q = waves(trial, rc, [(0.0, 1), (1.0, 1)])
    with pytest.raises(S.StatesError, match="did not count before the pulse"):
        S.judge(trial, times, clock, q, VDD, rc)


@pytest.mark.parametrize("width", [0.002, 0.2])
def test_pulse_crossings_lie_the_width_apart(width):
    rc = S.ramp(0.07, 0.6)
    points = S.pulse_points("low", 5e-9, width * 1e-9, rc)
    times, levels = [time for time, _ in points], [level for _, level in points]
    down = S.crossing(times, levels, 0.5, "fall", 0.0)
    up = S.crossing(times, levels, 0.5, "rise", 0.0)
    assert up - down == pytest.approx(width * 1e-9, rel=1e-6)


def test_a_pulse_over_a_full_edge_fails():
    with pytest.raises(S.StatesError, match="overlaps"):
        S.clock_points(2, 10e-12, ("high", S.rise_time(2), 20e-12))


@pytest.mark.parametrize("levels, longest", [([0, 0.5, 0.5, 1], 2.2), ([0, 0.5, 0.1, 0.5, 0.5, 1], 2.35),
                                             ([0.5, 0.5, 0.5, 0.5], 3.0), ([0, 1, 0, 1], 0.6)])
def test_longest_stretch_mid_rail(levels, longest):
    # pieces of 1 s: a swing from 0 to 1 spends 0.6 s between 0.2 and 0.8, one from 0 to 0.5 the last 0.6 s
    times = [float(number) for number in range(len(levels))]
    assert S.longest_stretch(times, levels, 0.2, 0.8, 0.0) == pytest.approx(longest)


# CONTINUOUS EDGES AGAINST THE TABLE

LEVELS = {"input_threshold_pct": 0.5, "output_threshold_pct": 0.5, "slew_lower_threshold_pct": 0.2,
          "slew_upper_threshold_pct": 0.8}


def continuous(rise_delay, fall_delay, edges=6, rc=50e-12, swing=100e-12):
    """A clock of EDGES full edges and a Q that toggles on each, its 50% point RISE_DELAY or FALL_DELAY after the
    clock's and its rail-to-rail ramp SWING long."""
    clock = S.clock_points(edges, rc)
    q, level = [(0.0, 0)], 0
    for n in range(1, edges + 1):
        delay = rise_delay if level == 0 else fall_delay
        middle = S.rise_time(n) + delay
        q += [(middle - swing / 2, level), (middle + swing / 2, 1 - level)]
        level = 1 - level
    stop = S.read_times(edges, rc)[-1] + 1e-12
    q.append((stop, level))
    return sampled(clock, q, {stop})


def test_edges_after_a_full_cycle_give_delay_and_slew_of_each_sense():
    times, clock, q = continuous(150e-12, 250e-12)
    found = S.edge_figures(DIV2, times, clock, q, VDD, 0.6, LEVELS, 6)
    # Q rises on edges 3 and 5 and falls on 4 and 6; a 100 ps swing spends 60 ps between 20% and 80%
    assert found["delay", "rise"] == pytest.approx([0.15, 0.15], rel=1e-6)
    assert found["delay", "fall"] == pytest.approx([0.25, 0.25], rel=1e-6)
    assert found["slew", "rise"] == pytest.approx([0.06, 0.06], rel=1e-6)


def test_a_divider_that_stops_in_the_delay_run_is_an_error():
    times, clock, q = continuous(150e-12, 250e-12)
    stuck = [min(value, 0.0) for value in q]
    with pytest.raises(S.StatesError, match="does not count in the delay run"):
        S.edge_figures(DIV2, times, clock, stuck, VDD, 0.6, LEVELS, 6)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_error_is_the_greatest_in_either_order(order):
    measured = [(("delay", "rise", 0.045), [0.200, 0.190]), (("delay", "fall", 0.045), [0.300]),
                (("delay", "rise", 0.0005), [0.100])]
    if order:
        measured.reverse()
    stated = {("delay", "rise", 0.045): 0.2, ("delay", "fall", 0.045): 0.3, ("delay", "rise", 0.0005): 0.104}
    error, key, value = S.worst_error(dict(measured), stated)
    assert key == ("delay", "rise", 0.045) and value == 0.190
    assert error == pytest.approx(10 / 19 * 10)


def test_worst_error_of_nothing_or_of_a_negative_edge_fails():
    with pytest.raises(S.StatesError, match="no edge"):
        S.worst_error({}, {})
    with pytest.raises(S.StatesError, match="not above zero"):
        S.worst_error({("delay", "rise"): [-0.1]}, {("delay", "rise"): 0.1})


# UNEQUAL CLOCK EDGES

def test_a_clock_with_a_slower_fall_keeps_its_rising_edges():
    even = S.clock_points(2, 50e-12)
    slow = S.clock_points(2, 50e-12, fall=700e-12)
    assert [point for point in even if point[1] == 0 and point[0] > 0][::2] == \
        [point for point in slow if point[1] == 0 and point[0] > 0][::2]
    falls = [(t0, t1) for (t0, v0), (t1, v1) in zip(slow, slow[1:]) if v0 == 1 and v1 == 0]
    assert [t1 - t0 for t0, t1 in falls] == pytest.approx([700e-12, 700e-12])


def test_edge_pairs_are_the_ends_of_the_slew_index_both_ways_round():
    pairs, loads = S.edge_pairs(S.arc_tables(library(), "div2"))
    assert pairs == [(0.45, 0.005), (0.005, 0.45)] and loads == [0.0005, 0.045]


def test_one_slew_gives_no_unequal_edges():
    text = LIBERTY.replace('index_1 ("0.005, 0.45"); index_2 ("0.0005, 0.045"); values ("0.06, 0.18", "0.18, 0.31")',
                           'index_1 ("0.45"); index_2 ("0.0005, 0.045"); values ("0.18, 0.31")')
    text = text.replace('"0.10, 0.25", "0.21, 0.37"', '"0.21, 0.37"').replace(
        '"0.02, 0.17", "0.04, 0.18"', '"0.04, 0.18"').replace('"0.02, 0.21", "0.02, 0.22"', '"0.02, 0.22"')
    text = text.replace('index_1 ("0.005, 0.45")', 'index_1 ("0.45")')
    with pytest.raises(S.StatesError, match="one clock slew"):
        S.edge_pairs(S.arc_tables(library(text), "div2"))


def test_stated_delay_is_read_at_an_index_point_only():
    tables = S.arc_tables(library(), "div2")
    assert S.stated_delay(tables, "rise", 0.005, 0.045) == 0.18
    assert S.stated_delay(tables, "fall", 0.45, 0.0005) == 0.21
    with pytest.raises(S.StatesError, match="no index point"):
        S.stated_delay(tables, "rise", 0.07, 0.045)


@pytest.mark.parametrize("simulated, stated, out", [
    (0.1000, 0.10499, False), (0.1000, 0.10501, True), (0.1000, 0.09501, False), (0.1000, 0.09499, True),
    (0.0200, 0.02199, False), (0.0200, 0.02201, True), (0.0200, 0.01799, True),
])
def test_a_delay_is_matched_within_5_percent_or_2_ps_whichever_is_more(simulated, stated, out):
    assert S.outside(simulated, stated) is out


@pytest.mark.parametrize("order", [0, 1])
def test_pair_misses_count_each_delay_outside_and_name_the_furthest_in_either_order(order):
    points = [("a", 0.1109, 0.0949), ("b", 0.1000, 0.1040), ("c", 0.0380, 0.0421)]
    if order:
        points.reverse()
    misses, worst = S.pair_misses(points)
    assert sorted(point[0] for point in misses) == ["a", "c"] and worst[0] == "a"


def test_pair_misses_of_nothing_or_of_a_negative_delay_fail():
    with pytest.raises(S.StatesError, match="no delay"):
        S.pair_misses([])
    with pytest.raises(S.StatesError, match="not above zero"):
        S.pair_misses([("a", -0.1, 0.1)])


# READERS

def test_waveform_file_is_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(clk) v(q)\n 0 0 0\n 5e-12 1.2 0.6\n")
    assert S.read_waves(path, ["v(clk)", "v(q)"], 5e-12) == [[0.0, 5e-12], [0.0, 1.2], [0.0, 0.6]]


@pytest.mark.parametrize("text, error, message", [
    (None, S.StatesError, "missing"),
    (" time v(clk)\n 0 0\n 1e-12 1\n", S.StatesError, "header"),
    (" time v(clk) v(q)\n 0 0 x\n 1e-12 1 1\n", RatioError, "not a number"),
    (" time v(clk) v(q)\n 0 0\n 1e-12 1 1\n", RatioError, "fields"),
    (" time v(clk) v(q)\n 1e-12 0 0\n 0 1 1\n", RatioError, "time step"),
    (" time v(clk) v(q)\n 0 0 0\n 5.1e-12 1 1\n", RatioError, "time step"),
])
def test_missing_or_garbled_waveform_or_a_step_just_past_the_deck_s_fails(tmp_path, text, error, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(error, match=message):
        S.read_waves(path, ["v(clk)", "v(q)"], 5e-12)


def test_reading_outside_the_waveform_fails():
    with pytest.raises(RatioError, match="no waveform"):
        S.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


@pytest.mark.parametrize("kind, width, step", [("high", 0.2, 1e-12 / 0.6), ("high", 0.002, 0.5e-12),
                                               ("low", 0.2, 5e-12)])
def test_pulse_step_follows_a_quick_ramp_or_a_narrow_pulse(kind, width, step):
    slew = 0.005 if width == 0.2 and kind == "high" else 0.45
    trial = S.Trial("div2", None, kind, slew, width, width, 1, 3, (0, 0, 1, 0))
    assert S.pulse_step(trial, 0.6) == pytest.approx(step)


LIBERTY = """library (case) {
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  cell (div2) {
    pin (CLK) {
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) { index_1 ("0.005, 0.07"); values ("0.038, 0.09"); }
        fall_constraint (width_3) { index_1 ("0.005, 0.07"); values ("0.024, 0.056"); }
      }
    }
    pin (Q) {
      timing () {
        related_pin : "CLK";
        cell_rise (d) { index_1 ("0.005, 0.45"); index_2 ("0.0005, 0.045"); values ("0.06, 0.18", "0.18, 0.31"); }
        cell_fall (d) { index_1 ("0.005, 0.45"); index_2 ("0.0005, 0.045"); values ("0.10, 0.25", "0.21, 0.37"); }
        rise_transition (d) { index_1 ("0.005, 0.45"); index_2 ("0.0005, 0.045"); values ("0.02, 0.17", "0.04, 0.18"); }
        fall_transition (d) { index_1 ("0.005, 0.45"); index_2 ("0.0005, 0.045"); values ("0.02, 0.21", "0.02, 0.22"); }
      }
    }
  }
}
"""


def library(text=LIBERTY):
    return parse(text).one("library")


def test_liberty_widths_thresholds_and_the_corner_of_the_tables():
    assert S.pulse_widths(library(), "div2") == {"high": [(0.005, 0.038), (0.07, 0.09)],
                                                  "low": [(0.005, 0.024), (0.07, 0.056)]}
    assert S.thresholds(library())["slew_upper_threshold_pct"] == 0.8
    stated, slew, loads = S.edge_tables(library(), "div2")
    assert (slew, loads) == (0.45, [0.0005, 0.045])
    assert stated["delay", "rise", 0.045] == 0.31 and stated["delay", "fall", 0.0005] == 0.21
    assert stated["slew", "fall", 0.045] == 0.22


@pytest.mark.parametrize("change, message", [
    (("timing_type : min_pulse_width;", "timing_type : setup_rising;"), "0 min_pulse_width groups"),
    (('fall_constraint (width_3) { index_1 ("0.005, 0.07"); values ("0.024, 0.056"); }', ""), "no fall_constraint"),
    (('values ("0.038, 0.09")', 'values ("0.038")'), "does not match its index"),
    (("cell (div2)", "cell (other)"), "0 cells div2"),
    (("cell_fall (d)", "cell_other (d)"), "no cell_fall"),
    (("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 70"), "one slew_upper"),
])
def test_garbled_liberty_fails(change, message):
    text = LIBERTY.replace(*change)
    assert text != LIBERTY
    with pytest.raises(S.StatesError, match=message):
        lib = library(text)
        S.thresholds(lib)
        S.pulse_widths(lib, "div2")
        S.edge_tables(lib, "div2")


def test_liberty_of_an_unknown_corner_fails():
    with pytest.raises(S.StatesError, match="no corner 'nokit'"):
        S.liberty_path("nokit")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for key in ("NETLIST", "HEADER", "VDD", "DIR", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert S.main([]) == 1
    assert "not set" in capsys.readouterr().err


# NGSPICE, ON THE CHARACTERISER'S DIVIDE-BY-2 CASE

@pytest.mark.parametrize("width, failed", [(0.001, True), (0.3, False)])
def test_a_pulse_far_too_short_fails_and_a_wide_one_passes_from_the_state_after_the_start(tmp_path, width, failed):
    netlist = CASES / "div2_case.spice"
    (tmp_path / "header.spice").write_text("\n".join(line for line in header(TT, netlist)
                                                     if not line.startswith(".include")) + "\n")
    trial = next(case for case in S.trials(DIV2, {"high": [(0.005, width)], "low": []}) if case.before == 1)
    trial = S.Trial("div2_case", None, "high", 0.005, width, width, 1, trial.edges, trial.expected)
    deck = S.pulse_deck("div2_case", ["CLK", "Q", "VDD", "VSS"], tmp_path / "header.spice", netlist, {"QB": "vdd"},
                        VDD, 0.6, None, [trial])
    run_deck(deck, tmp_path, "trial", source_stepping=True)
    times, clock, q = S.read_waves(tmp_path / "trial_0.txt", ["v(clk)", "v(q)"], S.pulse_step(trial, 0.6))
    reasons = S.judge(trial, times, clock, q, VDD, S.ramp(0.005, 0.6))
    assert bool(reasons) is failed
