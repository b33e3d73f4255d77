import re
import shutil

import pytest

from benches import ratio_presc
from benches.ratio import LOCK_PERIODS, RatioError, mid_samples, start_figures
from benches.ratio_presc import (DIRECTIONS, MODES, OFFSET_TOLERANCE, change_cycles, change_deck, change_edge,
                                 change_figures, changes_of, crossing_time, power_up_deck, read_cases, report, worst)
from char.spice import kit_root, run_deck
from tests.test_ratio import (CYCLES, FIRST_RISE, PERIOD, ROOT, VDD, clock_points, output_points, sampled, steps,
                              times_of, with_pulse, wrdata)

DELAY = 60e-12                    # CLK to S1, S2 and Q


# STATE TABLE OF THE CELL, from cells/rhd_presc23_1/cell.toml
def next_state(state, mode):
    s1, s2 = (int(bit) for bit in state)
    return f"{int(not (s1 or (not s2 and mode)))}{int(not s1)}"


def run_states(start, modes):
    """States after each rising CLK edge, from START, the edge taking MC at the level MODES gives."""
    states, state = [], start
    for mode in modes:
        state = next_state(state, mode)
        states.append(state)
    return states


# MADE-UP RECORDS OF ONE CHANGE
def stop_of(direction):
    return FIRST_RISE + PERIOD * (change_edge(direction) + change_cycles(direction) + 1) + 0.5e-9


def level_points(levels, start):
    """Breakpoints of a net at LEVELS[i] from DELAY after rising edge i, at START before the first."""
    changes, level = [], start
    for index, bit in enumerate(levels):
        if bit != level:
            changes.append(FIRST_RISE + PERIOD * index + DELAY)
            level = bit
    return steps(start, changes)


def case_states(name):
    """States of case NAME after each edge, MC taken at its new level from the first edge after the change."""
    direction, state, _ = ratio_presc.parse_case(name)
    old, new = (MODES[mode][0] for mode in DIRECTIONS[direction])
    first = change_edge(direction)
    states = run_states(state, [old] * first)
    return states + run_states(states[-1], [new] * (change_cycles(direction) + 2))


def case_record(name, states=None, output=None, mode=None, without=(), stop=None):
    """Columns of case NAME as a change deck writes them, for a cell that follows the state table."""
    direction, start, offset = ratio_presc.parse_case(name)
    states = states or case_states(name)
    times = times_of(stop or stop_of(direction))
    crossing = crossing_time(direction, offset)
    old = MODES[DIRECTIONS[direction][0]][0]
    s1 = level_points([int(state[0]) for state in states], int(start[0]))
    s2 = level_points([int(state[1]) for state in states], int(start[1]))
    q = output or level_points([1 - int(state[0]) for state in states], 1 - int(start[0]))
    mode = mode or steps(old, [crossing])
    columns = {"clk": clock_points(), "mc": mode, "q": q, "s1": s1, "s2": s2}
    return times, {kind: sampled(points, times) for kind, points in columns.items() if kind not in without}


def record_text(cases):
    """Text as wrdata writes it, for {name: (times, columns)} on one time scale."""
    times = next(iter(cases.values()))[0]
    names, columns = ["time"], [times]
    for name, (_, nets) in cases.items():
        for kind, column in nets.items():
            names.append(f"v(xdut_{name}.{kind})" if kind in ("s1", "s2") else f"v({kind}_{name})")
            columns.append(column)
    rows = [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    return " ".join(names) + "\n" + "\n".join(rows) + "\n"


def figures_of(name, **changes):
    times, nets = case_record(name, **changes)
    return change_figures(name, times, nets, VDD)


# A CELL THAT FOLLOWS THE STATE TABLE
@pytest.mark.parametrize("name", ["up_00_0", "up_11_3", "down_00_7", "down_01_1", "down_11_4"])
def test_change_that_follows_the_table_locks_at_once(name):
    change = figures_of(name)

    assert (change.ratio_error, change.lock_periods, change.glitches) == (0, 0, 0)
    assert (change.direction, change.state, change.offset) == ratio_presc.parse_case(name)


# LOCK
def q_after(name, bits):
    """Q from the states of NAME, with BITS in place of its levels from the first edge after the change."""
    states = case_states(name)
    levels = [1 - int(state[0]) for state in states]
    first = change_edge(ratio_presc.parse_case(name)[0])
    levels[first:first + len(bits)] = bits
    return level_points(levels, 1 - int(name.split("_")[1][0]))


def test_change_taken_one_period_late_locks_one_period_later():
    # MC rises in state 00. By the table Q reads 1 0 1 from the first edge after the change (states 01 11 00).
    # A cell that misses the first divide-by-3 period holds Q low through it, so cycles 0 and 2 are wrong and
    # the first right cycle from which every later one is right is cycle 3, one output period on.
    on_time = figures_of("up_00_2")
    late = figures_of("up_00_2", output=q_after("up_00_2", [0, 0, 0]))

    assert on_time.lock_periods == 0
    assert late.lock_periods == on_time.lock_periods + 1
    assert late.ratio_error == 0


@pytest.mark.parametrize("periods", [LOCK_PERIODS, LOCK_PERIODS + 1])
def test_lock_at_and_past_the_window(periods):
    # MC falls in state 11, so by the table Q reads 1 0 1 0 from the first edge after the change. Held high for
    # whole divide-by-2 periods instead, the last wrong cycle is 2 * periods - 1.
    name = "down_11_5"
    change = figures_of(name, output=q_after(name, [1] * (2 * periods)))

    assert change.lock_periods == periods
    assert change.ratio_error == (0 if periods == LOCK_PERIODS else 1)


@pytest.mark.parametrize("phase", [0, 1, 2])
def test_cell_that_keeps_dividing_by_three_after_mc_falls_fails(phase):
    # Q goes on 1 1 0 after MC falls, at each phase. Two sampled divide-by-2 periods hold four samples, and no four
    # of 1 1 0 1 1 0 alternate, so some sample is wrong.
    bits = [(1, 1, 0)[(cycle + phase) % 3] for cycle in range(change_cycles("down") + 2)]
    change = figures_of("down_01_4", output=q_after("down_01_4", bits))

    assert change.ratio_error > 0


# BREACHES AFTER THE LOCK WINDOW
def pulse_figures(name, *cycles, bump=None):
    """A 60 ps full pulse 300 ps into the first low cycle at or after each of CYCLES, counted from the first edge
    after the change, and with BUMP a pulse to 40% of VDD 600 ps into the first low cycle at or after that cycle."""
    states = case_states(name)
    first = change_edge(ratio_presc.parse_case(name)[0])
    times, nets = case_record(name)
    points = level_points([1 - int(state[0]) for state in states], 1 - int(name.split("_")[1][0]))
    pulses = [(cycle, 300e-12, VDD) for cycle in cycles] + ([(bump, 600e-12, 0.4 * VDD)] if bump is not None else [])
    for cycle, delay, height in pulses:
        low = next(index for index in range(first + cycle, len(states)) if states[index][0] == "1")
        points = with_pulse(points, FIRST_RISE + PERIOD * low + delay, 60e-12, height)
    return change_figures(name, times, dict(nets, q=sampled(points, times)), VDD)


def test_false_pulse_after_the_lock_window_is_counted():
    window = LOCK_PERIODS * MODES["div3"][1]
    change = pulse_figures("up_11_6", window + 1)

    assert change.ratio_error == 0 and change.lock_periods == 0
    assert change.figures.glitch_periods == 1
    assert change.glitches == 1


def test_false_pulse_inside_the_lock_window_is_not_counted():
    change = pulse_figures("up_11_6", 1)

    assert change.glitches == 0


# WORST OF SEVERAL RUNS
def power_up(bits, ratio, high):
    times = times_of()
    return start_figures("s00", times, sampled(clock_points(), times), sampled(output_points(bits), times), VDD,
                         ratio, high, ratio_presc.POWER_UP_SAMPLED)


def clean_power_up():
    return {"div2": [power_up([cycle % 2 for cycle in range(CYCLES)], 2, 1)],
            "div3": [power_up([int(cycle % 3 < 2) for cycle in range(CYCLES)], 3, 2)]}


def two_changes():
    """Two changes into divide-by-3, locked after 1 and after 2 output periods."""
    early = figures_of("up_11_1", output=q_after("up_11_1", [1, 1, 1]))
    late = figures_of("up_00_5", output=q_after("up_00_5", [0, 0, 0, 0, 0, 0]))
    return early, late


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_lock_of_two_changes(order):
    runs = two_changes()
    changes = [runs[index] for index in order]
    lines = report(clean_power_up(), changes)

    assert (runs[0].lock_periods, runs[1].lock_periods) == (1, 2)
    assert "rhd_presc23_1_lock_periods = 2" in lines
    assert worst(clean_power_up(), changes)["lock_periods"] is runs[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_ratio_error_and_breaches_of_two_changes(order):
    late = figures_of("down_11_5", output=q_after("down_11_5", [1] * (2 * LOCK_PERIODS + 2)))
    pulsed = pulse_figures("down_00_1", LOCK_PERIODS * 2 + 1, bump=LOCK_PERIODS * 2 + 1)
    runs = [late, pulsed]
    lines = report(clean_power_up(), [runs[index] for index in order])

    assert (late.ratio_error, late.glitches, pulsed.ratio_error, pulsed.glitches) == (1, 1, 0, 2)
    assert "rhd_presc23_1_div2_ratio_error = 1" in lines
    assert "rhd_presc23_1_div3_ratio_error = 0" in lines
    assert "rhd_presc23_1_glitches = 2" in lines


@pytest.mark.parametrize("stuck_mode, other", [("div2", "div3"), ("div3", "div2")])
def test_power_up_counts_in_its_own_mode(stuck_mode, other):
    runs = clean_power_up()
    ratio = MODES[stuck_mode][1]
    runs[stuck_mode].append(power_up([1] * CYCLES, ratio, MODES[stuck_mode][2]))
    lines = report(runs, [figures_of("up_00_1"), figures_of("down_01_6")])

    assert f"rhd_presc23_1_{other}_ratio_error = 0" in lines
    assert f"rhd_presc23_1_{stuck_mode}_ratio_error = 0" not in lines
    assert any(line.startswith("rhd_presc23_1_lock_periods = ") and float(line.split()[-1]) > LOCK_PERIODS
               for line in lines)


def test_mode_without_a_run_fails():
    with pytest.raises(RatioError, match="no run"):
        worst({"div2": clean_power_up()["div2"], "div3": []}, [figures_of("down_01_6")])


def test_case_lines_carry_no_figure():
    lines = report(clean_power_up(), [figures_of("up_00_1"), figures_of("down_01_6")])
    cases = [line for line in lines if " MC " in line or " start " in line]

    assert len(cases) == 4
    assert all("=" not in line for line in cases)
    assert cases[2].startswith("rhd_presc23_1 MC low to high in state 00 at 1/8 (+0 ps): locked after 0 output periods")


# RECORDS THAT MUST FAIL
@pytest.mark.parametrize("name", ["down_01_4", "up_11_0"])
@pytest.mark.parametrize("shift, breaks", [(0.9, False), (1.1, True), (-0.9, False), (-1.1, True)])
def test_mode_crossing_off_its_offset(name, shift, breaks):
    direction, _, offset = ratio_presc.parse_case(name)
    crossing = crossing_time(direction, offset) + shift * OFFSET_TOLERANCE
    mode = steps(MODES[DIRECTIONS[direction][0]][0], [crossing])
    if breaks:
        with pytest.raises(RatioError, match=f"not at {offset}/8"):
            figures_of(name, mode=mode)
    else:
        change = figures_of(name, mode=mode)
        assert change.offset == offset
        assert change.skew == pytest.approx(shift * OFFSET_TOLERANCE, abs=0.1e-12)


@pytest.mark.parametrize("mode, message", [
    (steps(0, []), "not low to high"),
    (steps(1, []), "not low to high"),
    (steps(0, [5.7e-9, 5.8e-9, 5.9e-9]), "2 times rising and 1 falling"),
    (steps(0, [5.7e-9, 5.8e-9, 5.9e-9, 6.0e-9, 6.1e-9]), "not once low to high"),
])
def test_garbled_mode_record_fails(mode, message):
    with pytest.raises(RatioError, match=message):
        figures_of("up_11_2", mode=mode)


def test_mode_column_that_is_not_a_number_fails():
    text = record_text({"up_11_2": case_record("up_11_2")})
    lines = text.splitlines()
    words = lines[40].split()
    words[2] = "1.2.3e-01"
    lines[40] = " ".join(words)

    with pytest.raises(RatioError, match="not a number"):
        read_cases("\n".join(lines))


def test_missing_mode_column_fails():
    with pytest.raises(RatioError, match="holds no mc"):
        read_cases(record_text({"up_11_2": case_record("up_11_2", without=("mc",))}))


def test_unknown_column_fails():
    text = record_text({"up_11_2": case_record("up_11_2")}).replace("v(q_up_11_2)", "v(qb_up_11_2)", 1)

    with pytest.raises(RatioError, match="none of"):
        read_cases(text)


@pytest.mark.parametrize("name, wrong", [("up_00_3", "11"), ("down_11_7", "00"), ("down_01_0", "11")])
def test_wrong_state_before_the_change_fails(name, wrong):
    # the cell starts one edge on in its old cycle, so it reaches the change in the state after the intended one
    direction, state, offset = ratio_presc.parse_case(name)
    old = MODES[DIRECTIONS[direction][0]][0]
    first = change_edge(direction)
    states = run_states(next_state(state, old), [old] * first)
    states += run_states(states[-1], [MODES[DIRECTIONS[direction][1]][0]] * (change_cycles(direction) + 2))

    assert states[first - 1] == wrong
    with pytest.raises(RatioError, match=f"S1 S2 are {wrong} before the change of MC, not {state}"):
        figures_of(name, states=states)


def test_state_at_neither_level_fails():
    name = "down_00_2"
    times, nets = case_record(name)
    crossing = crossing_time("down", 2)
    nets["s2"] = [0.5 * VDD if abs(at - crossing) < 100e-12 else value for at, value in zip(times, nets["s2"])]

    with pytest.raises(RatioError, match="S2 is at 0.6 V .* at neither level and still"):
        change_figures(name, times, nets, VDD)


def swing(name, node, rise, start, span):
    """Case NAME with NODE swinging to the level RISE from START over SPAN, around the MC crossing."""
    times, nets = case_record(name)
    low, high = (0.0, VDD) if rise else (VDD, 0.0)
    points = [(0.0, low), (start, low), (start + span, high), (times[-1], high)]
    crossing = crossing_time(ratio_presc.parse_case(name)[0], ratio_presc.parse_case(name)[2])
    window = [index for index, at in enumerate(times) if crossing - 300e-12 <= at <= crossing + 300e-12]
    swung = sampled(points, [times[index] for index in window])
    nets[node] = nets[node][:window[0]] + swung + nets[node][window[-1] + 1:]
    return times, nets


@pytest.mark.parametrize("span, rises", [(220e-12, True), (220e-12, False)])
def test_state_in_its_swing_is_read_by_the_way_it_moves(span, rises):
    # S1 of up_11_1 swings high through the MC crossing, as at ss, and is read as high; a swing the other way is
    # read as low, and so as the wrong state
    name = "up_11_1"
    crossing = crossing_time("up", 1)
    times, nets = swing(name, "s1", rises, crossing - 150e-12, span)
    if rises:
        assert change_figures(name, times, nets, VDD).state == "11"
    else:
        with pytest.raises(RatioError, match="S1 S2 are 01 before the change of MC, not 11"):
            change_figures(name, times, nets, VDD)


@pytest.mark.parametrize("moved, breaks", [(0.06, False), (0.04, True)])
def test_slow_drift_between_the_bands_fails(moved, breaks):
    # a node that moves less than MOVING of VDD in MOVE_WINDOW between the rail bands is taken as undecided
    name = "up_11_1"
    crossing = crossing_time("up", 1)
    rate = moved * VDD / ratio_presc.MOVE_WINDOW
    span = VDD / rate
    at = crossing - ratio_presc.READ_BEFORE
    times, nets = swing(name, "s1", True, at - 0.5 * span, span)
    if breaks:
        with pytest.raises(RatioError, match="at neither level and still"):
            change_figures(name, times, nets, VDD)
    else:
        assert change_figures(name, times, nets, VDD).state == "11"


def test_record_too_short_for_the_sampled_periods_fails():
    direction = "up"
    stop = stop_of(direction) - 2 * PERIOD

    with pytest.raises(RatioError, match=f"fewer than the {change_cycles(direction) + 2} that sampling needs"):
        figures_of("up_00_6", stop=stop)


def header_record(names, rows=3):
    """A record of NAMES with a few time points, enough for the checks that come before any figure."""
    times = [index * 5e-12 for index in range(rows)]
    columns = {name: (times, {kind: [0.0] * rows for kind in ("clk", "mc", "q", "s1", "s2")}) for name in names}
    return record_text(columns)


def test_missing_case_fails():
    names = ratio_presc.case_names()
    records = [header_record([name for name in names if name.startswith("up_")]),
               header_record([name for name in names if name.startswith("down_") and name != "down_01_5"])]

    with pytest.raises(RatioError, match="no record of 1 changes of MC: down_01_5"):
        changes_of(records, VDD)


def test_case_in_two_records_fails():
    names = ratio_presc.case_names()
    records = [header_record([name for name in names if name.startswith("up_")] + ["down_00_0"]),
               header_record([name for name in names if name.startswith("down_")])]

    with pytest.raises(RatioError, match="two records"):
        changes_of(records, VDD)


@pytest.mark.parametrize("name", ["up_01_3", "down_10_0", "up_00_8", "sideways_00_1"])
def test_case_outside_the_cycles_fails(name):
    with pytest.raises(RatioError, match=name):
        ratio_presc.parse_case(name)


# ONE CHANGE SIMULATED, SET BESIDE THE STATE TABLE
def simulate_case(tmp_path, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = kit_root()
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} mos_tt\n"
                      ".temp 25\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / cell / f"{cell}.spice").read_text()
                               for cell in ("rhd_inv_1", "rhd_presc23_1")))
    direction = ratio_presc.parse_case(name)[0]
    run_deck(change_deck(header, netlist, direction, [name]), tmp_path, "case")
    return read_cases((tmp_path / f"ratio_rhd_presc23_1_{direction}.txt").read_text())


def test_simulated_change_follows_the_state_table(tmp_path):
    # MC rises 3/8 of a period after the edge that brings the cell back to 00, with MC low from power-up:
    #   start 00, edge 0 (MC 0) 11, edge 1 (MC 0) 00, MC rises, edge 2 (MC 1) 01, edge 3 11, edge 4 00, ...
    # Q = not S1 reads in the middle of each cycle from edge 0:
    expected = [0, 1] + [1, 0, 1] * (LOCK_PERIODS + ratio_presc.CHANGE_SAMPLED) + [1]
    times, cases = simulate_case(tmp_path, "up_00_3")
    nets = cases["up_00_3"]
    edges = ratio_presc.clock_edges("up_00_3", times, nets["clk"], VDD, len(expected) + 1)

    assert mid_samples(times, edges, nets["q"], VDD, len(expected)) == expected
    change = change_figures("up_00_3", times, nets, VDD)
    assert (change.lock_periods, change.ratio_error, change.glitches) == (0, 0, 0)


# DECKS
def deck_lines(text):
    return text.splitlines()


@pytest.mark.parametrize("mode", ["div2", "div3"])
def test_power_up_deck_starts_from_every_state_with_mc_held(mode):
    lines = deck_lines(power_up_deck("header.spice", "cells.spice", mode))
    held = "vdd" if MODES[mode][0] else "0"
    started = set()
    for state in ("00", "01", "10", "11"):
        name = f"s{state}"
        assert f"xdut_{name} clk_{name} {held} q_{name} vdd 0 rhd_presc23_1" in lines
        assert f"xclock_{name} clock clk_{name} vdd 0 rhd_inv_1" in lines
        assert [line for line in lines if line.split()[1:2] == [f"q_{name}"]] == [f"cload_{name} q_{name} 0 7.8f"]
        start = next(line for line in lines if line.startswith(f".ic v(xdut_{name}.a1)"))
        levels = dict(re.findall(rf"v\(xdut_{name}\.(\w+)\)=(\{{vdd\}}|0)", start))
        assert (levels["s1"], levels["s2"]) == tuple("{vdd}" if bit == "1" else "0" for bit in state)
        assert levels["b1"] != levels["s1"] and levels["b2"] != levels["s2"] and levels["a1"] == "0"
        started.add(state)
        for node, bit in zip(("s1", "s2"), state):
            level = "high" if bit == "1" else "low"
            assert f'echo "{name} {node} {level} $&{name}_{node}" >> ratio_rhd_presc23_1_{mode}_start.txt' in lines
            assert f'echo "{name} {node} {level} $&{name}_{node}_held" >> ratio_rhd_presc23_1_{mode}_held.txt' in lines
            assert f"meas tran {name}_{node}_held find v(xdut_{name}.{node}) at=1.4n" in lines
    assert started == {"00", "01", "10", "11"}
    assert "vclock clock 0 pulse(0 {vdd} 0.49n 20p 20p 0.98n 2n)" in lines
    assert "set num_threads=1" in lines
    tran = next(line for line in lines if line.startswith("tran ")).split()
    assert tran[1] == "5p" and tran[4] == "5p"
    cycles = LOCK_PERIODS * MODES[mode][1] + ratio_presc.POWER_UP_SAMPLED
    assert float(tran[2][:-1]) * 1e-9 > FIRST_RISE + PERIOD * (cycles + 1)


@pytest.mark.parametrize("direction", ["up", "down"])
def test_change_deck_steps_mc_at_each_offset_in_each_state(direction):
    lines = deck_lines(change_deck("header.spice", "cells.spice", direction))
    names = [name for name in ratio_presc.case_names() if name.startswith(direction)]
    old, new = (MODES[mode][0] for mode in DIRECTIONS[direction])
    for name in names:
        _, state, offset = ratio_presc.parse_case(name)
        source = next(line for line in lines if line.startswith(f"vmode_{name} "))
        points = re.fullmatch(rf"vmode_{name} mode_{name} 0 pwl\(0 (\S+) ([\d.]+)p (\S+) ([\d.]+)p (\S+)\)", source)
        assert points, source
        # the source is inverted on its way to MC, as the clock is
        assert points.group(1) == points.group(3) == ("0" if old else "{vdd}")
        assert points.group(5) == ("0" if new else "{vdd}")
        middle = (float(points.group(2)) + float(points.group(4))) / 2 * 1e-12
        edge = FIRST_RISE + PERIOD * (change_edge(direction) - 1)
        assert middle == pytest.approx(edge + PERIOD * (offset or 8) / 8, abs=1e-13)
        assert f"xmode_{name} mode_{name} mc_{name} vdd 0 rhd_inv_1" in lines
        assert f"xdut_{name} clk_{name} mc_{name} q_{name} vdd 0 rhd_presc23_1" in lines
        start = next(line for line in lines if line.startswith(f".ic v(xdut_{name}.a1)"))
        assert f"v(xdut_{name}.s1)={'{vdd}' if state[0] == '1' else 0}" in start
        assert f"v(xdut_{name}.s2)={'{vdd}' if state[1] == '1' else 0}" in start
    assert len(names) == 8 * len(ratio_presc.CYCLE_STATES[DIRECTIONS[direction][0]])
    written = next(line for line in lines if line.startswith("wrdata ")).split()
    assert written[1] == f"ratio_rhd_presc23_1_{direction}.txt"
    assert len(written) == 2 + 5 * len(names)
    tran = next(line for line in lines if line.startswith("tran ")).split()
    assert tran[1] == "5p" and tran[4] == "5p"


def test_decks_cover_forty_cases():
    assert len(ratio_presc.case_names()) == 40
    assert len(set(ratio_presc.case_names())) == 40


# POWER-UP RECORDS
def start_text(names, volts=None):
    lines = ["start node set volts"]
    for name in names:
        for node, bit in zip(("s1", "s2"), name[1:]):
            value = (volts or {}).get((name, node), VDD if bit == "1" else 0.0)
            lines.append(f"{name} {node} {'high' if bit == '1' else 'low'} {value:g}")
    return "\n".join(lines) + "\n"


def power_up_texts(mode, volts=None, held=None):
    """The record, the start levels at 0 s and the levels before the first edge, with VOLTS and HELD in place."""
    _, ratio, high = MODES[mode]
    bits = [int(cycle % ratio < high) for cycle in range(CYCLES)]
    names = [f"s{state}" for state in ("00", "01", "10", "11")]
    text = wrdata({name: output_points(bits) for name in names})
    return text, start_text(names, volts), start_text(names, held)


@pytest.mark.parametrize("mode", ["div2", "div3"])
def test_power_up_in_each_mode(mode):
    starts = ratio_presc.power_up_figures(*power_up_texts(mode), VDD, mode)

    assert [start.name for start in starts] == ["s00", "s01", "s10", "s11"]
    assert all((start.ratio_error, start.lock_periods, start.glitches) == (0, 0, 0) for start in starts)
    assert starts[0].rises == starts[0].rises_expected == ratio_presc.POWER_UP_SAMPLED // MODES[mode][1]


def test_power_up_judged_against_the_other_mode_is_wrong():
    starts = ratio_presc.power_up_figures(*power_up_texts("div3"), VDD, "div2")

    assert all(start.ratio_error > 0 for start in starts)


def test_power_up_start_level_that_did_not_take_fails():
    with pytest.raises(RatioError, match="s2 began at"):
        ratio_presc.power_up_figures(*power_up_texts("div2", volts={("s01", "s2"): 0.6}), VDD, "div2")


@pytest.mark.parametrize("node, volts, breaks", [
    ("s2", 0.09 * VDD, False), ("s2", 0.11 * VDD, True), ("s2", -0.2 * VDD, False),
    ("s1", 0.91 * VDD, False), ("s1", 0.89 * VDD, True), ("s1", 1.2 * VDD, False),
])
def test_power_up_start_level_lost_before_the_first_edge_fails(node, volts, breaks):
    # s10 holds S1 high and S2 low; a floating node may be pushed past its rail, never towards the other
    texts = power_up_texts("div3", held={("s10", node): volts})
    if breaks:
        with pytest.raises(RatioError, match=f"before the first rising CLK edge: start s10: {node} began at"):
            ratio_presc.power_up_figures(*texts, VDD, "div3")
    else:
        assert len(ratio_presc.power_up_figures(*texts, VDD, "div3")) == 4
