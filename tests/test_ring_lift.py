"""Guard stripe lift at 1 mA: the ngspice half of the ring bench."""

from pathlib import Path

import pytest

from benches.ring import RingError, cell_figures, lift_figures, main, parse_figures, ports

CASES = Path(__file__).parent / "cases"
FILL = "rhd_fill_1"


# NETLIST
def test_ports_of_the_extracted_cell():
    assert ports(CASES / "rhd_fill_1_extracted.spice", FILL) == ["VDD", "VSS"]


def test_missing_netlist(tmp_path):
    with pytest.raises(RingError, match="missing"):
        ports(tmp_path / "none.spice", FILL)


def test_netlist_without_the_cell():
    with pytest.raises(RingError, match="no .subckt"):
        ports(CASES / "garbled.spice", FILL)


# NGSPICE OUTPUT
def test_parse_figures():
    text = "noise\nrhd_fill_1_pstripe_lift_mv = 28.79\nrhd_fill_1_nstripe_lift_mv = 28.89\n"
    names = ["rhd_fill_1_pstripe_lift_mv", "rhd_fill_1_nstripe_lift_mv"]

    assert parse_figures(text, names) == {names[0]: 28.79, names[1]: 28.89}


def test_garbled_figure():
    with pytest.raises(RingError, match="unreadable"):
        parse_figures("rhd_fill_1_pstripe_lift_mv = nan-ish\n", ["rhd_fill_1_pstripe_lift_mv"])


def test_missing_figure():
    with pytest.raises(RingError, match="printed no"):
        parse_figures("rhd_fill_1_pstripe_lift_mv = 28.79\n",
                      ["rhd_fill_1_pstripe_lift_mv", "rhd_fill_1_nstripe_lift_mv"])


# WHOLE BENCH
def test_lift_equals_resistance_at_one_milliamp(gds_dir, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models: the filler holds no device\n")
    resistances = cell_figures(gds_dir / f"{FILL}.gds", FILL)

    lifts = lift_figures(gds_dir / f"{FILL}.gds", FILL, CASES / "rhd_fill_1_extracted.spice",
                         header, 1.2, tmp_path)

    for stripe in ("pstripe", "nstripe"):
        assert lifts[f"{FILL}_{stripe}_lift_mv"] == pytest.approx(resistances[f"{FILL}_{stripe}_ohm"], rel=1e-3)


def test_cell_without_supply_ports(gds_dir, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("*\n")

    with pytest.raises(RingError, match="no port VDD, VSS"):
        lift_figures(gds_dir / f"{FILL}.gds", FILL, CASES / "rhd_fill_1_no_supply.spice", header, 1.2, tmp_path)


def test_outside_signoff_fails(gds_dir, monkeypatch, capsys):
    for key in ("NETLIST", "HEADER", "VDD", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)

    assert main([str(gds_dir), FILL]) == 1
    assert "not set" in capsys.readouterr().err
