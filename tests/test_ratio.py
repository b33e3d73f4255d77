import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import ratio, ratio_presc
from benches.ratio import LOCK_PERIODS, SAMPLED, RatioError, divider_figures, main, read_waveforms, start_figures
from layout.cells import load_cell
from tests.planted import patched_module

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "ratio.sp"

VDD = 1.2
PERIOD = 2e-9
FIRST_RISE = 1.5e-9               # CLK high at power-up, as the deck drives it
STEP = 5e-12
EDGE = 20e-12
DELAY = 60e-12                    # CLK to Q
STOP = 159e-9                    # room for the lock window of a divide-by-3
CYCLES = 80
WINDOW = LOCK_PERIODS * 2


# MADE-UP WAVEFORMS
def sampled(breakpoints, times):
    """A piecewise linear waveform through BREAKPOINTS, (time, value) in order, at TIMES."""
    values, index = [], 0
    for at in times:
        while index + 1 < len(breakpoints) and breakpoints[index + 1][0] <= at:
            index += 1
        if index + 1 == len(breakpoints):
            values.append(breakpoints[-1][1])
            continue
        (t0, v0), (t1, v1) = breakpoints[index], breakpoints[index + 1]
        values.append(v0 + (v1 - v0) * (at - t0) / (t1 - t0))
    return values


def steps(start, changes, low=0.0, high=VDD):
    """Breakpoints of a logic waveform from its START level and the times at which it changes."""
    points, level = [(0.0, high if start else low)], start
    for at in changes:
        points.append((at, high if level else low))
        level = 1 - level
        points.append((at + EDGE, high if level else low))
    return points


def clock_points():
    falls = [FIRST_RISE - PERIOD / 2 + PERIOD * cycle for cycle in range(CYCLES)]
    rises = [FIRST_RISE + PERIOD * cycle for cycle in range(CYCLES)]
    return steps(1, sorted(falls + rises))


def output_points(bits, low=0.0, high=VDD):
    """Q holding BITS[k] through cycle k, changing DELAY after each rising CLK edge."""
    changes = [FIRST_RISE + PERIOD * cycle + DELAY for cycle in range(1, len(bits)) if bits[cycle] != bits[cycle - 1]]
    return steps(bits[0], changes, low, high)


def with_pulse(points, start, width, height):
    """POINTS with a pulse to HEIGHT from START lasting WIDTH, on a stretch where they are level."""
    level = sampled(points, [start])[0]
    pulse = [(start, level), (start + EDGE, height), (start + EDGE + width, height), (start + 2 * EDGE + width, level)]
    return sorted([point for point in points if not start <= point[0] <= start + 2 * EDGE + width] + pulse)


def times_of(stop=STOP, step=STEP):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def divided(cycles=CYCLES, first=1):
    return [(first + cycle) % 2 for cycle in range(cycles)]


def figures(points, name="s000", ratio_=2, high=1, module=ratio):
    times = times_of()
    return module.start_figures(name, times, sampled(clock_points(), times), sampled(points, times), VDD, ratio_, high)


def wrdata(starts, stop=STOP, step=STEP):
    """Text as ngspice's wrdata writes it, one time column and a CLK and Q pair for each start state."""
    times = times_of(stop, step)
    clock = sampled(clock_points(), times)
    columns = [times]
    names = ["time"]
    for name, points in starts.items():
        names += [f"v(clk_{name})", f"v(q_{name})"]
        columns += [clock, sampled(points, times)]
    rows = [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    return " ".join(names) + "\n" + "\n".join(rows) + "\n"


def start_levels(names, volts=None):
    """The deck's start file for NAMES, each setting the last of A, B and QB to the levels its digits give."""
    lines = ["start node set volts"]
    for name in names:
        bits = name[1:]
        for node, bit in zip(("a", "b", "qb")[-len(bits):], bits):
            level = "high" if bit == "1" else "low"
            value = (volts or {}).get((name, node), VDD if bit == "1" else 0.0)
            lines.append(f"{name} {node} {level} {value:g}")
    return "\n".join(lines) + "\n"


# A DIVIDER THAT WORKS
def test_divide_by_two_is_right_at_once():
    start = figures(output_points(divided()))

    assert (start.ratio_error, start.lock_periods, start.glitches) == (0, 0, 0)
    assert (start.rises, start.rises_expected) == (SAMPLED // 2, SAMPLED // 2)


def test_either_phase_is_right():
    start = figures(output_points(divided(first=0)))

    assert (start.ratio_error, start.lock_periods, start.glitches) == (0, 0, 0)


# WRONG RATIOS
@pytest.mark.parametrize("level", [0, 1])
def test_stuck_output_is_wrong_at_half_the_samples(level):
    start = figures(steps(level, []))

    assert start.ratio_error == SAMPLED // 2
    assert start.glitch_periods == SAMPLED // 2
    assert start.rises == 0 and start.rises_expected == SAMPLED // 2
    assert start.lock_periods > LOCK_PERIODS


def test_divide_by_one_is_wrong_at_half_the_samples():
    # Q follows CLK, so every middle of a cycle finds it at the same level
    changes = sorted([FIRST_RISE + PERIOD * cycle + DELAY for cycle in range(CYCLES)] +
                     [FIRST_RISE + PERIOD * (cycle + 0.5) + DELAY for cycle in range(CYCLES)])
    start = figures(steps(0, changes))

    assert start.ratio_error == SAMPLED // 2
    assert start.rises == SAMPLED and start.rises_expected == SAMPLED // 2
    assert start.glitch_periods == SAMPLED // 2


def test_divide_by_three_is_wrong():
    bits = [1 if cycle % 3 == 0 else 0 for cycle in range(CYCLES)]
    start = figures(output_points(bits))
    sampled_bits = bits[WINDOW:WINDOW + SAMPLED + 1]
    rises = sum(after > before for before, after in zip(sampled_bits, sampled_bits[1:]))

    window = range(WINDOW, WINDOW + SAMPLED)
    assert start.ratio_error == min(sum(bits[cycle] != (cycle + phase) % 2 for cycle in window) for phase in (0, 1))
    assert start.ratio_error >= SAMPLED // 2 - 2
    assert start.rises == rises == 22
    assert start.rises_expected == SAMPLED // 2
    assert start.glitch_periods > 0


def test_divide_by_three_is_right_with_its_own_ratio():
    bits = [1 if cycle % 3 == 0 else 0 for cycle in range(CYCLES)]
    start = figures(output_points(bits), ratio_=3, high=1)

    assert (start.ratio_error, start.lock_periods, start.glitches) == (0, 0, 0)
    assert start.rises == start.rises_expected


def test_divide_by_three_is_wrong_with_the_other_duty():
    bits = [0 if cycle % 3 == 0 else 1 for cycle in range(CYCLES)]
    start = figures(output_points(bits), ratio_=3, high=1)

    assert start.ratio_error > 0


# LOCK
def late(first_right):
    """Q high until FIRST_RIGHT, from which every sample is right and the one before it is wrong."""
    return [1 if cycle < first_right else (cycle - first_right + 1) % 2 for cycle in range(CYCLES)]


def test_lock_at_the_limit():
    bits = late(2 * LOCK_PERIODS)
    start = figures(output_points(bits))

    assert start.lock_periods == LOCK_PERIODS
    assert start.ratio_error == 0


def test_lock_one_period_past_the_limit():
    bits = late(2 * LOCK_PERIODS + 2)
    start = figures(output_points(bits))

    assert start.lock_periods == LOCK_PERIODS + 1
    assert start.ratio_error == 1


# BREACHES OF THE WAVEFORM
def check_short_false_pulse(module):
    # a 60 ps full pulse 300 ps into a low cycle, well before the middle where Q is sampled
    bits = divided()
    low_cycle = next(cycle for cycle in range(WINDOW + 10, CYCLES) if bits[cycle] == 0)
    start_time = FIRST_RISE + PERIOD * low_cycle + 300e-12
    start = figures(with_pulse(output_points(bits), start_time, 60e-12, VDD), module=module)

    assert start.ratio_error == 0
    assert start.glitch_periods == 1
    assert start.glitches == 1
    assert (start.rises, start.rises_expected) == (SAMPLED // 2 + 1, SAMPLED // 2)


def test_short_false_pulse_missed_by_the_samples_is_a_breach():
    check_short_false_pulse(ratio)


def test_breach_count_without_the_periods_misses_the_false_pulse(tmp_path):
    planted = patched_module(CASES / "ratio_excursions_only.patch", "benches/ratio.py", tmp_path)

    with pytest.raises(AssertionError):
        check_short_false_pulse(planted)


@pytest.mark.parametrize("fraction, breaches", [(0.19, 0), (0.21, 1)])
def test_move_away_from_a_held_low(fraction, breaches):
    bits = divided()
    low_cycle = next(cycle for cycle in range(WINDOW + 10, CYCLES) if bits[cycle] == 0)
    start_time = FIRST_RISE + PERIOD * low_cycle + 500e-12
    start = figures(with_pulse(output_points(bits), start_time, 100e-12, fraction * VDD))

    assert start.ratio_error == 0
    assert start.glitch_periods == 0
    assert start.excursions == breaches
    assert start.largest_move == pytest.approx(fraction * VDD, abs=1e-3)


@pytest.mark.parametrize("fraction, breaches", [(0.19, 0), (0.21, 1)])
def test_move_away_from_a_held_high(fraction, breaches):
    bits = divided()
    high_cycle = next(cycle for cycle in range(WINDOW + 10, CYCLES) if bits[cycle] == 1)
    start_time = FIRST_RISE + PERIOD * high_cycle + 500e-12
    start = figures(with_pulse(output_points(bits), start_time, 100e-12, (1 - fraction) * VDD))

    assert start.excursions == breaches
    assert start.largest_move == pytest.approx(fraction * VDD, abs=1e-3)


@pytest.mark.parametrize("fraction, breaches", [(0.09, 0), (0.11, SAMPLED // 2)])
def test_low_level_outside_the_rail_band(fraction, breaches):
    # a low that never comes within 10 % of VSS turns every fall into a move that ends back high
    start = figures(output_points(divided(), low=fraction * VDD))

    assert start.ratio_error == 0
    assert start.excursions == breaches


# WORST START STATE
def check_worst(module, order):
    early = output_points(late(2))
    for cycle in (WINDOW + 11, WINDOW + 21):
        early = with_pulse(early, FIRST_RISE + PERIOD * cycle + 300e-12, 60e-12, VDD)
    outputs = {"early": early, "late": output_points(late(2 * LOCK_PERIODS + 2))}
    names = {"early": "s0", "late": "s1"}
    starts = module.divider_figures(wrdata({names[name]: outputs[name] for name in order}),
                                    start_levels([names[name] for name in order]), VDD, 2, 1)
    lines = module.report("rhd_div2_1", starts)

    assert [start.name for start in starts] == [names[name] for name in order]
    assert "rhd_div2_1_lock_periods = 5" in lines
    assert "rhd_div2_1_ratio_error = 1" in lines
    assert "rhd_div2_1_glitches = 2" in lines
    assert "rhd_div2_1_rising_edges = 34" in lines
    assert "rhd_div2_1_rising_edges_expected = 32" in lines


ORDERS = [("early", "late"), ("late", "early")]


@pytest.mark.parametrize("order", ORDERS)
def test_worst_start_state_is_picked(order):
    check_worst(ratio, order)


def test_lock_of_the_first_start_state_fails_in_one_order(tmp_path):
    planted = patched_module(CASES / "ratio_first_start.patch", "benches/ratio.py", tmp_path)
    failed = []
    for order in ORDERS:
        try:
            check_worst(planted, order)
        except AssertionError:
            failed.append(order)

    assert failed == [ORDERS[0]]


# FILES
def run_main(tmp_path, text=None, starts=None, name="rhd_div2_1"):
    if text is not None:
        (tmp_path / f"ratio_{name}.txt").write_text(text)
    if starts is not None:
        (tmp_path / f"ratio_{name}_start.txt").write_text(starts)
    return main([f"{name}:2", "--dir", str(tmp_path), "--vdd", str(VDD)])


def test_file_gives_the_figures(tmp_path, capsys):
    text = wrdata({"s0": output_points(divided()), "s1": output_points(late(4))})
    assert run_main(tmp_path, text, start_levels(["s0", "s1"])) == 0
    printed = capsys.readouterr().out.splitlines()

    assert "rhd_div2_1_ratio_error = 0" in printed
    assert "rhd_div2_1_lock_periods = 2" in printed
    assert "rhd_div2_1_glitches = 0" in printed
    assert "rhd_div2_1_rising_edges = 32" in printed
    assert all("=" not in line for line in printed if " start " in line)


def test_missing_file_fails(tmp_path, capsys):
    assert run_main(tmp_path) == 1
    assert "No such file" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("ratio_empty.txt", "empty"),
    ("ratio_garbled.txt", "not a number"),
    ("ratio_short_row.txt", "fields"),
    ("ratio_no_header.txt", "no header"),
    ("ratio_unpaired.txt", "not a pair"),
    ("ratio_wide_step.txt", "time step"),
    ("ratio_few_edges.txt", "rising CLK edges"),
])
def test_bad_file_fails(tmp_path, capsys, case, message):
    assert run_main(tmp_path, (CASES / case).read_text(), start_levels(["s0", "s1"])) == 1
    assert message in capsys.readouterr().err


def test_missing_start_levels_fail(tmp_path, capsys):
    assert run_main(tmp_path, wrdata({"s000": output_points(divided())})) == 1
    assert "ratio_rhd_div2_1_start.txt" in capsys.readouterr().err


@pytest.mark.parametrize("volts, breaks", [(0.09 * VDD, False), (0.11 * VDD, True)])
def test_start_level_that_did_not_take_fails(volts, breaks):
    text = wrdata({"s0": output_points(divided()), "s1": output_points(divided())})
    starts = start_levels(["s0", "s1"], {("s0", "qb"): volts})
    if breaks:
        with pytest.raises(RatioError, match="qb began at"):
            divider_figures(text, starts, VDD, 2, 1)
    else:
        assert divider_figures(text, starts, VDD, 2, 1)[0].ratio_error == 0


@pytest.mark.parametrize("starts, message", [
    (start_levels(["s0"]), "start levels are given for s0,"),
    (start_levels(["s0", "s1", "s2"]), "waveforms for s0, s1"),
    ("", "header"),
    ("start node set volts\ns0 qb low 0\ns1 qb high nan\n", "not a number"),
    ("start node set volts\ns0 qb 0 0\n", "not START NODE"),
    ("start node set volts\ns0 qb low 0\ns1 b high 1.2\n", "different nodes"),
    ("start node set volts\ns0 qb low 0\ns1 qb low 0\n", "not all 2 combinations"),
    ("start node set volts\ns0 a low 0\ns0 qb low 0\ns1 a high 1.2\ns1 qb high 1.2\n", "not all 4"),
])
def test_bad_start_levels_fail(starts, message):
    text = wrdata({"s0": output_points(divided()), "s1": output_points(divided())})

    with pytest.raises(RatioError, match=message):
        divider_figures(text, starts, VDD, 2, 1)


def test_step_just_past_five_ps_fails():
    text = wrdata({"s000": output_points(divided())}, step=5.01e-12)

    with pytest.raises(RatioError, match="time step"):
        read_waveforms(text)


def test_clock_that_misses_a_rail_fails():
    times = times_of()
    clock = [0.5 * VDD + 0.45 * (value - 0.5 * VDD) for value in sampled(clock_points(), times)]

    with pytest.raises(RatioError, match="rails"):
        start_figures("s000", times, clock, sampled(output_points(divided()), times), VDD, 2, 1)


def test_clock_with_a_long_period_fails():
    times = times_of()
    points = [(at + (0.1e-9 if at > 40e-9 else 0.0), value) for at, value in clock_points()]
    points = [(0.0, points[0][1])] + [point for point in points[1:] if not 40e-9 < point[0] < 40.1e-9]

    with pytest.raises(RatioError, match="periods"):
        start_figures("s000", times, sampled(points, times), sampled(output_points(divided()), times), VDD, 2, 1)


def test_supply_is_needed(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)

    assert main(["rhd_div2_1:2", "--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_ratio_that_is_no_divider_fails():
    with pytest.raises(RatioError, match="no divider"):
        divider_figures(wrdata({"s000": output_points(divided())}), start_levels(["s000"]), VDD, 1, 1)


# DECK
def test_deck_starts_from_every_state_of_a_b_and_qb():
    text = DECK.read_text()
    starts = set()
    for line in text.splitlines():
        if line.startswith(".ic"):
            found = re.findall(r"v\(xdut_(s\d{3})\.(a|b|qb)\)=(\{vdd\}|0)", line)
            assert len(found) == 3 and len({name for name, _, _ in found}) == 1, line
            name = found[0][0]
            bits = {node: "1" if level == "{vdd}" else "0" for _, node, level in found}
            assert name == "s" + bits["a"] + bits["b"] + bits["qb"], line
            starts.add(name)
    assert starts == {"s" + "".join(bits) for bits in itertools.product("01", repeat=3)}


def test_deck_writes_each_start_level_as_it_was_set():
    lines = DECK.read_text().splitlines()
    written = set()
    for line in lines:
        match = re.fullmatch(r'echo "(s(\d)(\d)(\d)) (a|b|qb) (low|high) \$&(\w+)" >> ratio_rhd_div2_1_start.txt', line)
        if match:
            name, node, level, vector = match.group(1), match.group(5), match.group(6), match.group(7)
            bit = match.group(2 + ("a", "b", "qb").index(node))
            assert level == ("high" if bit == "1" else "low"), line
            assert f"let {vector} = v(xdut_{name}.{node})[0]" in lines
            written.add((name, node))
    assert written == {("s" + "".join(bits), node) for bits in itertools.product("01", repeat=3)
                       for node in ("a", "b", "qb")}


def test_deck_drives_each_copy_through_an_inverter_and_loads_it_with_two_inverter_inputs():
    lines = DECK.read_text().splitlines()
    for name in ("s000", "s101", "s111"):
        assert f"xclock_{name} clock clk_{name} vdd 0 rhd_inv_1" in lines
        assert f"xdut_{name} clk_{name} q_{name} vdd 0 rhd_div2_1" in lines
        assert [line for line in lines if line.split()[1:2] == [f"q_{name}"]] == [f"cload_{name} q_{name} 0 7.8f"]
    assert "set num_threads=1" in lines
    assert "vclock clock 0 pulse(0 {vdd} 0.49n 20p 20p 0.98n 2n)" in lines
    tran = next(line for line in lines if line.startswith("tran "))
    assert tran.split()[4] == "5p"
    wrdata_line = next(line for line in lines if line.startswith("wrdata "))
    assert wrdata_line.split()[1] == "ratio_rhd_div2_1.txt"
    assert len(wrdata_line.split()) == 2 + 2 * 8


# PLANTED FAULT
def test_cut_feedback_patch_moves_only_the_first_stage_gates(tmp_path):
    patch = ROOT / "tests" / "faults" / "cut_div2_feedback.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    cell = tmp_path / "cells" / "rhd_div2_1"
    cell.mkdir(parents=True)
    for name in ("rhd_div2_1.spice", "placement.py", "cell.toml"):
        shutil.copy(ROOT / "cells" / "rhd_div2_1" / name, cell / name)
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(patch)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    gates = {}
    for line in (cell / "rhd_div2_1.spice").read_text().splitlines():
        if line.startswith("X"):
            gates[line.split()[0]] = line.split()[2]
    assert {name for name, net in gates.items() if net == "QBCUT"} == {"XP0", "XN0"}
    assert {name for name, net in gates.items() if net == "QB"} == {"XN5", "XP4"}

    spec = load_cell("rhd_div2_1", root=tmp_path)
    assert any(net == "QBCUT" for net, *_ in spec.wires)
    assert not any(net == "QBCUT" for net, *_ in spec.vias + spec.wires2)


def test_vector_written_twice_fails():
    text = " time v(clk_s0) v(q_s0) v(clk_s0) v(q_s0)\n 0 1.2 0 1.2 0\n 5e-12 1.2 0 1.2 0\n"

    with pytest.raises(RatioError, match="appears twice"):
        read_waveforms(text)


def test_q_load_is_two_inverter_inputs_of_the_typical_liberty():
    liberty = (ROOT / "lib" / "rhd_tt_1p20V_25C.lib").read_text()
    cell = liberty[liberty.index("cell (rhd_inv_1)"):]
    pin = cell[cell.index("pin (A)"):]
    capacitance = float(re.search(r"\bcapacitance : ([\d.]+);", pin).group(1))
    for deck in (DECK.read_text(), ratio_presc.change_deck("header.spice", "cells.spice", "up")):
        loads = {line.split()[3] for line in deck.splitlines() if line.startswith("cload_")}
        assert loads == {"7.8f"}
    assert ratio_presc.Q_LOAD == "7.8f"
    assert 7.8e-15 == pytest.approx(2 * capacitance * 1e-12, rel=0.01)
