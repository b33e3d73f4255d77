import pytest

from benches import ratio, ratio_bench, ratio_presc


def test_models_and_cells_follow_the_title():
    deck = ratio_bench.with_includes("* title\nvsupply vdd 0 {vdd}\n", "/run/header.spice", "/run/cells.spice")

    assert deck.splitlines() == ["* title", ".include /run/header.spice", ".include /run/cells.spice",
                                 "vsupply vdd 0 {vdd}"]


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for key in ("NETLIST", "HEADER", "VDD", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)

    assert ratio_bench.main([]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_failed_simulation_fails_the_bench(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert ratio_bench.main([]) == 1
    assert "ratio: ngspice" in capsys.readouterr().err


def divider_run(monkeypatch, ratio_error, glitch_periods):
    """The bench with ngspice and the record readers stood in for; returns the decks that it ran."""
    ran = []
    monkeypatch.setattr(ratio_bench, "simulate", lambda job: ran.append(job[2]) or f"{job[2]} 1 s")
    monkeypatch.setattr(ratio_bench, "read", lambda folder, name, file: "")
    start = ratio.Start("s000", ratio_error, 0.0, glitch_periods, 0, 0.0, 32, 32)
    monkeypatch.setattr(ratio, "divider_figures", lambda *args: [start])
    monkeypatch.setattr(ratio_presc, "power_up_figures", lambda *args: [])
    monkeypatch.setattr(ratio_presc, "changes_of", lambda *args: [])
    monkeypatch.setattr(ratio_presc, "report", lambda power_up, changes: ["rhd_presc23_1_lock_periods = 0"])
    return ran


@pytest.mark.parametrize("ratio_error, glitch_periods", [(1, 0), (0, 1), (32, 3)])
def test_wrong_divider_stops_before_the_prescaler(monkeypatch, tmp_path, ratio_error, glitch_periods):
    ran = divider_run(monkeypatch, ratio_error, glitch_periods)

    lines = ratio_bench.run_bench("header.spice", "cells.spice", 1.2, tmp_path)

    assert ran == ["ratio_rhd_div2_1"]
    assert f"rhd_div2_1_ratio_error = {ratio_error}" in lines
    assert not any(line.startswith("rhd_presc23_1") for line in lines)
    assert any(line.startswith("note: rhd_div2_1 divides wrongly") for line in lines)


def test_right_divider_runs_every_prescaler_deck(monkeypatch, tmp_path):
    ran = divider_run(monkeypatch, 0, 0)

    lines = ratio_bench.run_bench("header.spice", "cells.spice", 1.2, tmp_path)

    assert ran == ["ratio_rhd_div2_1", "ratio_rhd_presc23_1_up", "ratio_rhd_presc23_1_down",
                   "ratio_rhd_presc23_1_div2", "ratio_rhd_presc23_1_div3"]
    assert "rhd_div2_1_ratio_error = 0" in lines and "rhd_presc23_1_lock_periods = 0" in lines
