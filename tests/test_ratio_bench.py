from benches import ratio_bench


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
