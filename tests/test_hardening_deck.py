from pathlib import Path

import pytest

from hardening.deck import (RULES, HardeningError, Target, check_netlist, figures, read_report, run_deck,
                            run_targets, top_cell)
from hardening.row import ROW, RowError, boundary_pieces, build_row, library_cells
from layout.geometry import read_cell, region
from tech import template
from tests.cases import hardening_layouts as cases

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds"

CASES = {
    "stripe_295": lambda folder: cases.stripe_width(folder, 0.295),
    "stripe_300": lambda folder: cases.stripe_width(folder, 0.30),
    "short_right": lambda folder: cases.short_stripe(folder, "right", 0.005),
    "short_left": lambda folder: cases.short_stripe(folder, "left", 0.005),
    "missing_stripe": cases.missing_stripe,
    "gap_11045": lambda folder: cases.contact_gap(folder, 11.045),
    "gap_11040": lambda folder: cases.contact_gap(folder, 11.04),
    "reach_5525": lambda folder: cases.edge_reach(folder, 5.525),
    "reach_5520": lambda folder: cases.edge_reach(folder, 5.52),
    "devices_joint": lambda folder: cases.devices(folder, joint=True),
    "devices_apart": lambda folder: cases.devices(folder, joint=False),
    "ring_gap": lambda folder: cases.ring_row(folder, 0.005),
    "ring_closed": lambda folder: cases.ring_row(folder, 0),
    "dr1_strap_removed": lambda folder: cases.dr1_cell(folder, strap_removed=True),
    "dr1_intact": lambda folder: cases.dr1_cell(folder, strap_removed=False),
    "dr1_strap_floating": lambda folder: cases.dr1_cell(folder, strap_removed=False, floating=True),
}


@pytest.fixture(scope="session")
def markers(tmp_path_factory):
    """Marker counts of every case, from one run of the deck on all of them."""
    folder = tmp_path_factory.mktemp("hardening_cases")
    targets = {key: build(folder) for key, build in CASES.items()}
    results = run_targets(list(targets.values()), folder / "reports")
    return {key: results[target.name] for key, target in targets.items()}


def flagged(counts):
    return {rule for rule, count in counts.items() if count}


# RULE CASES, just past and just at each limit
@pytest.mark.parametrize("past, at, rule", [
    ("stripe_295", "stripe_300", "RH.GR.a"),
    ("gap_11045", "gap_11040", "RH.GR.d"),
    ("reach_5525", "reach_5520", "RH.GR.d"),
])
def test_limit(markers, past, at, rule):
    assert flagged(markers[past]) == {rule}
    assert flagged(markers[at]) == set()


@pytest.mark.parametrize("case", ["short_right", "short_left", "missing_stripe"])
def test_stripe_short_of_an_edge(markers, case):
    assert flagged(markers[case]) == {"RH.GR.b"}


def test_devices_in_one_piece(markers):
    assert flagged(markers["devices_joint"]) == {"RH.CS.b"}
    assert markers["devices_joint"]["RH.CS.b"] == 2
    assert flagged(markers["devices_apart"]) == set()


def test_open_n_ring(markers):
    assert flagged(markers["ring_gap"]) == {"RH.GR.c", "RH.CS.b"}
    assert flagged(markers["ring_closed"]) == set()


def test_dr1_strap_removed_breaks_rh_gr_d(markers):
    assert flagged(markers["dr1_intact"]) == set()
    assert flagged(markers["dr1_strap_removed"]) == {"RH.GR.d"}


def test_contacts_under_a_floating_pad_do_not_count(markers):
    assert flagged(markers["dr1_strap_floating"]) == {"RH.GR.d"}


# INPUTS THAT MUST FAIL
def test_missing_layout(tmp_path):
    with pytest.raises(HardeningError, match="missing"):
        run_deck(tmp_path / "absent.gds", "absent", tmp_path / "absent.lyrdb", "cell")
    assert not (tmp_path / "absent.lyrdb").exists()


def test_unreadable_layout(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"no stream data\n" * 8)
    with pytest.raises(HardeningError, match="failed"):
        run_deck(garbled, "garbled", tmp_path / "garbled.lyrdb", "cell")
    assert not (tmp_path / "garbled.lyrdb").exists()


def test_batch_with_a_missing_layout_and_top_cell(tmp_path):
    target = cases.stripe_width(tmp_path, 0.30)
    absent = Target("absent", tmp_path / "absent.gds", "absent", "cell")
    wrong = Target("wrong", target.gds, "nocell", "cell")
    with pytest.raises(HardeningError, match="absent: .*missing.*nocell: .*not found"):
        run_targets([target, absent, wrong], tmp_path / "reports")


# REPORT READER
REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>case</top-cell>
 <categories>{categories}</categories>
 <items>{items}</items>
</report-database>
"""


def report(tmp_path, rules, items=()):
    categories = "".join(f"<category><name>{rule}</name></category>" for rule in rules)
    entries = "".join(f"<item><category>'{rule}'</category><multiplicity>{count}</multiplicity></item>"
                      for rule, count in items)
    path = tmp_path / "case.lyrdb"
    path.write_text(REPORT.format(categories=categories, items=entries))
    return path


def test_report_counts(tmp_path):
    path = report(tmp_path, RULES["row"], [("RH.GR.c", 1), ("RH.CS.b", 2), ("RH.GR.c", 1)])
    assert read_report(path, "row", "case") == {"RH.GR.a": 0, "RH.GR.c": 2, "RH.CS.b": 2}


@pytest.mark.parametrize("rules, items, wording", [
    (RULES["cell"][:-1], [], "not those of mode"),
    (RULES["cell"] + ("RH.GR.c",), [], "not those of mode"),
    (RULES["cell"], [("RH.GR.x", 1)], "unknown rule"),
    (RULES["cell"], [("RH.GR.a", "many")], "multiplicity"),
])
def test_report_incomplete(tmp_path, rules, items, wording):
    with pytest.raises(HardeningError, match=wording):
        read_report(report(tmp_path, rules, items), "cell", "case")


def test_report_garbled(tmp_path):
    path = tmp_path / "case.lyrdb"
    path.write_text("<report-database><categories>")
    with pytest.raises(HardeningError, match="no readable XML"):
        read_report(path, "cell")
    with pytest.raises(HardeningError, match="missing"):
        read_report(tmp_path / "absent.lyrdb", "cell")


def test_report_of_another_cell(tmp_path):
    with pytest.raises(HardeningError, match="not other"):
        read_report(report(tmp_path, RULES["cell"]), "cell", "other")


def test_netlist_of_every_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rhd_inv_1 A Y VDD VSS\n.ends\n.SUBCKT rhd_tap VDD VSS\n.ends\n")
    check_netlist(netlist, ["rhd_inv_1", "rhd_tap"])
    with pytest.raises(HardeningError, match="no subcircuit of rhd_fill_1"):
        check_netlist(netlist, ["rhd_inv_1", "rhd_fill_1"])
    with pytest.raises(HardeningError, match="missing"):
        check_netlist(tmp_path / "absent.spice", ["rhd_inv_1"])


def test_block_top_cell(tmp_path):
    target = cases.stripe_width(tmp_path, 0.30)
    assert top_cell(target.gds) == target.topcell
    with pytest.raises(HardeningError, match="missing"):
        top_cell(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"no stream data\n")
    with pytest.raises(HardeningError, match="no readable layout"):
        top_cell(garbled)


def test_figures_total():
    lines = figures({"rhd_inv_1": {"RH.GR.a": 0, "RH.GR.d": 3}, "row": {"RH.GR.c": 1, "RH.CS.b": 0}})
    assert lines == ["rhd_inv_1_rh_gr_d = 3", "row_rh_gr_c = 1", "violations = 4"]


# BUILT LIBRARY
def cell_width(gds, name):
    layout, cell = read_cell(gds, name, RowError)
    return region(layout, cell, "prBoundary").bbox().width() * layout.dbu


def test_built_cells_and_row_clean(tmp_path):
    cells = library_cells(ROOT / "signoff" / "rhd.toml")
    if not BUILT.is_dir():
        pytest.fail(f"{BUILT} is missing; make layouts builds it")
    row = build_row(BUILT, tmp_path / "row.gds", cells)
    targets = [Target(name, BUILT / f"{name}.gds", name, "cell") for name in cells]
    targets.append(Target("row", row, ROW, "row"))
    results = run_targets(targets, tmp_path / "reports")

    assert {name: flagged(counts) for name, counts in results.items() if flagged(counts)} == {}
    width = sum(cell_width(BUILT / f"{name}.gds", name) for name in ["rhd_tap"] + cells + ["rhd_tap"])
    [(row_width, row_height, is_box)] = boundary_pieces(row)
    assert is_box
    assert row_width == pytest.approx(width, abs=1e-6)
    assert row_height == pytest.approx(3 * template.CELL_HEIGHT, abs=1e-6)


def test_row_of_a_missing_cell(tmp_path):
    with pytest.raises(RowError, match="missing"):
        build_row(tmp_path, tmp_path / "row.gds", ["rhd_inv_1"])


def test_library_cells_garbled(tmp_path):
    config = tmp_path / "rhd.toml"
    config.write_text("[library]\ncells = [\n")
    with pytest.raises(RowError, match="no readable"):
        library_cells(config)


def test_deck_alone_as_in_batch(tmp_path, markers):
    target = cases.dr1_cell(tmp_path, strap_removed=True)
    assert run_deck(target.gds, target.topcell, tmp_path / "alone.lyrdb", "cell") == markers["dr1_strap_removed"]
