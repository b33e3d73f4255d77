"""The settings that signoff gives a command bench."""

import pytest

from benches.environment import BenchEnvironmentError, signoff_environment


def test_settings_are_read_with_vdd_as_a_number(monkeypatch):
    for key, value in (("NETLIST", "n.spice"), ("HEADER", "h.spice"), ("VDD", "1.08"), ("DIR", "run")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    assert signoff_environment() == {"NETLIST": "n.spice", "HEADER": "h.spice", "VDD": 1.08, "DIR": "run"}


@pytest.mark.parametrize("unset", ["NETLIST", "CORNER"])
def test_an_unset_or_empty_setting_fails(monkeypatch, unset):
    for key in ("NETLIST", "HEADER", "VDD", "DIR", "CORNER"):
        monkeypatch.setenv(f"SIGNOFF_{key}", "1.2")
    monkeypatch.setenv(f"SIGNOFF_{unset}", "")
    with pytest.raises(BenchEnvironmentError, match=f"SIGNOFF_{unset} not set; the search runs under signoff"):
        signoff_environment(("NETLIST", "HEADER", "VDD", "DIR", "CORNER"), what="the search")


def test_a_vdd_that_is_no_number_fails(monkeypatch):
    for key in ("NETLIST", "HEADER", "DIR"):
        monkeypatch.setenv(f"SIGNOFF_{key}", "x")
    monkeypatch.setenv("SIGNOFF_VDD", "1v2")
    with pytest.raises(BenchEnvironmentError, match="SIGNOFF_VDD is no number: 1v2"):
        signoff_environment()
