import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from hardening import spacing
from hardening.spacing import (SpacingError, cell_spaces, extracted_drains, library, main, pair_space, read_drains,
                               read_pairs, region_distance, run_lvs, write_cdl)
from tech.sg13g2_rhd import RULES as R
from tests.cases import spacing_layouts
from tests.planted import patched_module

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "spacing_pairs"
EXTRACTED = CASES / "spacing_pairs_extracted.spice"
LIMIT = next(row["min"] for row in tomllib.loads((ROOT / "signoff/rhd.limits.toml").read_text())["spec"]
             if row["name"] == "pair_spacing")

PAIRS_TOML = """
[[node]]
net = "A"
holds_at_clk = 1

[[pair]]
nets = ["A", "B"]
joint_fc = 9.1
single_fc = 14.2
polarity = "n"

[[pair]]
nets = ["C", "D"]

[[pair]]
nets = ["B", "C"]
"""


def box(x0, y0, x1, y1):
    return kdb.Region(kdb.Box(x0, y0, x1, y1))


def project(tmp_path, schematic, hardening, cell=CELL):
    """A configuration of one cell, its schematic and hardening.toml in a folder of its own."""
    folder = tmp_path / "cells" / cell
    folder.mkdir(parents=True)
    shutil.copy(schematic, folder / f"{cell}.spice")
    if hardening is not None:
        (folder / "hardening.toml").write_text(hardening)
    config = tmp_path / "config.toml"
    config.write_text(f'[library]\ncells = ["{cell}"]\nschematic = "{tmp_path}/cells/{{cell}}/{{cell}}.spice"\n')
    return config


def run(config, layouts, out, netlist=EXTRACTED):
    return main(["--config", str(config), "--layouts", str(layouts), "--out", str(out), "--netlist", str(netlist)])


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# DISTANCE
@pytest.mark.parametrize("first, second, expected", [
    (box(0, 0, 100, 100), box(150, 0, 200, 100), 50),
    (box(0, 0, 100, 100), box(130, 140, 200, 200), 50),         # corner to corner, 30 by 40
    (box(0, 0, 100, 100), box(100, 0, 200, 100), 0),           # edges touch
    (box(0, 0, 100, 100), box(100, 100, 200, 200), 0),         # corners touch
    (box(0, 0, 100, 100), box(50, 50, 200, 200), 0),
    (box(0, 0, 300, 300), box(100, 100, 200, 200), 0),         # one inside the other
])
def test_region_distance(first, second, expected):
    assert region_distance(first, second) == pytest.approx(expected)
    assert region_distance(second, first) == pytest.approx(expected)


ELL = [(0, 0), (300, 0), (300, 100), (100, 100), (100, 300), (0, 300)]


def ell():
    return kdb.Region(kdb.Polygon([kdb.Point(x, y) for x, y in ELL]))


@pytest.mark.parametrize("other, expected", [
    (box(130, 130, 300, 300), 30),                        # in the notch, over the lower arm
    (box(330, 330, 400, 400), math.hypot(30, 230)),       # beyond the notch, nearest the arm ends
])
def test_distance_of_polygons_that_are_not_boxes(other, expected):
    # Both boxes lie inside or near the bounding box of the L, whose distance would be 0 and 42.4.
    assert region_distance(ell(), other) == pytest.approx(expected)
    assert region_distance(other, ell()) == pytest.approx(expected)


def test_distance_to_nothing_fails():
    with pytest.raises(SpacingError):
        region_distance(box(0, 0, 10, 10), kdb.Region())


# PAIR SPACE
@pytest.mark.parametrize("n_gap, p_gap", [(1400, 1500), (1500, 1400)])
def test_pair_space_takes_the_lesser_type(n_gap, p_gap):
    first = {"nmos": box(0, 0, 100, 100), "pmos": box(0, 1000, 100, 1100)}
    second = {"nmos": box(100 + n_gap, 0, 200 + n_gap, 100), "pmos": box(100 + p_gap, 1000, 200 + p_gap, 1100)}
    assert pair_space(first, second, 0.001) == pytest.approx(min(n_gap, p_gap) / 1000)
    assert pair_space(second, first, 0.001) == pytest.approx(min(n_gap, p_gap) / 1000)


def test_pair_space_ignores_opposite_types():
    # The PMOS drain of the first net is nearest, but only NMOS faces NMOS.
    first = {"nmos": box(0, 0, 100, 100), "pmos": box(300, 0, 400, 100)}
    second = {"nmos": box(2000, 0, 2100, 100)}
    assert pair_space(first, second, 0.001) == pytest.approx(1.9)


@pytest.mark.parametrize("second", [{"pmos": box(500, 0, 600, 100)}, {}])
def test_pair_without_a_common_type_fails(second):
    with pytest.raises(SpacingError, match="no drain type in common"):
        pair_space({"nmos": box(0, 0, 100, 100)}, second, 0.001)


# PAIR LISTS
def test_pairs_read_with_other_keys(tmp_path):
    path = tmp_path / "hardening.toml"
    path.write_text(PAIRS_TOML)
    assert read_pairs(path) == [("A", "B"), ("C", "D"), ("B", "C")]


def test_no_file_lists_no_pairs(tmp_path):
    assert read_pairs(tmp_path / "hardening.toml") == []


@pytest.mark.parametrize("text", [
    '[[pair]]\nnets = ["A", "B"\n',
    '[[pair]]\njoint_fc = 9.1\n',
    '[[pair]]\nnets = ["A"]\n',
    '[[pair]]\nnets = ["A", "B", "C"]\n',
    '[[pair]]\nnets = ["A", 3]\n',
    '[[pair]]\nnets = "A B"\n',
    '[[pair]]\nnets = ["A", "a"]\n',
    '[[pair]]\nnets = ["A", "B"]\n[[pair]]\nnets = ["B", "A"]\n',
    'pair = 3\n',
])
def test_garbled_pairs_fail(tmp_path, text):
    path = tmp_path / "hardening.toml"
    path.write_text(text)
    with pytest.raises(SpacingError):
        read_pairs(path)


def test_library_of_the_project():
    cells, schematic = library(ROOT / "signoff/rhd.toml")
    assert "rhd_div2_1" in cells and schematic == "cells/{cell}/{cell}.spice"


@pytest.mark.parametrize("text", [
    "[library\n",
    '[library]\nschematic = "x/{cell}.spice"\n',
    '[library]\ncells = ["a"]\n',
])
def test_garbled_configuration_fails(tmp_path, text):
    config = tmp_path / "config.toml"
    config.write_text(text)
    with pytest.raises(SpacingError):
        library(config)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SpacingError, match="missing"):
        library(tmp_path / "config.toml")


# SCHEMATIC COPY
def test_kit_devices_become_m_lines(tmp_path):
    schematic = tmp_path / "case.spice"
    schematic.write_text(".subckt case A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.52u l=0.13u\n"
                         "XP0 Y A VDD VDD  sg13_lv_pmos w=1.24u l=0.13u\nX1 A Y VDD VSS rhd_inv_1\n.ends\n")
    text = write_cdl(schematic, tmp_path / "case.cdl").read_text()
    assert "\nMN0 Y A VSS VSS sg13_lv_nmos" in text and "\nMP0 Y A VDD VDD  sg13_lv_pmos" in text
    assert "\nX1 A Y VDD VSS rhd_inv_1" in text


# RUN FAILURES BEFORE LVS
def test_no_pair_in_any_cell_fails(tmp_path, capsys):
    config = project(tmp_path, CASES / "spacing_pairs.spice", '[[node]]\nnet = "A"\nholds_at_clk = 1\n')
    assert run(config, tmp_path, tmp_path / "run") == 1
    assert "no cell" in capsys.readouterr().err


def test_missing_layout_fails(tmp_path, capsys):
    config = project(tmp_path, CASES / "spacing_pairs.spice", PAIRS_TOML)
    assert run(config, tmp_path / "gds", tmp_path / "run") == 1
    assert "missing" in capsys.readouterr().err


def test_unreadable_layout_fails(tmp_path, capsys):
    config = project(tmp_path, CASES / "spacing_pairs.spice", PAIRS_TOML)
    (tmp_path / f"{CELL}.gds").write_bytes(b"\x00\x06\x00\x02garbled layout" * 8)
    assert run(config, tmp_path, tmp_path / "run") == 1
    assert "no readable layout" in capsys.readouterr().err


def test_garbled_hardening_file_fails(tmp_path, capsys):
    config = project(tmp_path, CASES / "spacing_pairs.spice", '[[pair]]\nnets = ["A", "B"\n')
    spacing_layouts.write_layouts(tmp_path)
    assert run(config, tmp_path, tmp_path / "run") == 1
    assert "garbled" in capsys.readouterr().err


def test_missing_interpreter_fails(tmp_path):
    with pytest.raises(SpacingError, match="no Python interpreter"):
        run_lvs(tmp_path / "x.gds", tmp_path / "x.cdl", tmp_path, "x", python=str(tmp_path / "python"))


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpacingError, match="klayout is not on PATH"):
        run_lvs(tmp_path / "x.gds", tmp_path / "x.cdl", tmp_path, "x")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpacingError, match="PDK_ROOT"):
        run_lvs(tmp_path / "x.gds", tmp_path / "x.cdl", tmp_path, "x")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpacingError, match="missing"):
        run_lvs(tmp_path / "x.gds", tmp_path / "x.cdl", tmp_path, "x")


def test_garbled_lvsdb_fails(tmp_path):
    lvsdb = tmp_path / "x.lvsdb"
    lvsdb.write_text("#%lvsdb-klayout\nJ(\n garbled\n")
    with pytest.raises(SpacingError, match="no readable lvsdb"):
        read_drains(lvsdb, CELL, ["A"])


def test_run_without_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    config = project(tmp_path, CASES / "spacing_pairs.spice", PAIRS_TOML)
    assert main(["--config", str(config), "--layouts", str(tmp_path), "--out", str(tmp_path / "run")]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# EXTRACTED NETLIST
def test_extracted_drain_counts():
    counts = extracted_drains(EXTRACTED, CELL)
    assert counts["A"] == {"nmos": 1} and counts["VSS"] == {"nmos": 4} and "G1" not in counts


@pytest.mark.parametrize("text, message", [
    (".subckt other A VSS\nX0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n", "no complete subcircuit"),
    (".subckt spacing_pairs A VSS\nX0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "no complete subcircuit"),
    (".subckt spacing_pairs A VSS\nX0 A A VSS VSS nokit_nmos w=1u l=0.13u\n.ends\n", "no kit MOSFET"),
    (".subckt spacing_pairs A VSS\nX0 A A\n.ends\n", "no kit MOSFET"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(SpacingError, match=message):
        extracted_drains(netlist, CELL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpacingError, match="missing"):
        extracted_drains(tmp_path / "cells.spice", CELL)


# TEST LAYOUTS THROUGH THE KIT'S LVS
@pytest.fixture(scope="module")
def pairs_run(tmp_path_factory):
    """One run of the script on spacing_pairs, listing A-B, C-D and B-C."""
    tmp_path = tmp_path_factory.mktemp("spacing")
    config = project(tmp_path, CASES / "spacing_pairs.spice", PAIRS_TOML)
    spacing_layouts.write_layouts(tmp_path / "gds")
    result = subprocess.run([sys.executable, str(ROOT / "hardening/spacing.py"), "--config", str(config),
                             "--layouts", str(tmp_path / "gds"), "--out", str(tmp_path / "run"),
                             "--netlist", str(EXTRACTED)], capture_output=True, text=True, cwd=ROOT)
    return result, tmp_path / "run" / CELL / f"{CELL}.lvsdb"


def test_pair_spaces_either_side_of_the_limit(pairs_run):
    result, _ = pairs_run
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed == {
        "spacing_pairs_a_b_space_um": pytest.approx(spacing_layouts.SPACE_AB),
        "spacing_pairs_c_d_space_um": pytest.approx(spacing_layouts.SPACE_CD),
        "spacing_pairs_b_c_space_um": pytest.approx(spacing_layouts.SPACE_BC),
        "pair_space_min_um": pytest.approx(spacing_layouts.SPACE_BC),
    }
    assert printed["spacing_pairs_a_b_space_um"] < LIMIT <= printed["spacing_pairs_c_d_space_um"]
    assert "spacing_pairs_c_d_space_um = 1.440" in result.stdout


@pytest.mark.parametrize("pairs", [[("A", "B"), ("C", "D")], [("C", "D"), ("A", "B")]])
def test_least_pair_in_both_orders(pairs_run, pairs):
    _, lvsdb = pairs_run
    spaces = dict(cell_spaces(lvsdb, CELL, pairs, extracted_drains(EXTRACTED, CELL)))
    assert min(spaces, key=spaces.get) == "spacing_pairs_a_b_space_um"
    assert spaces["spacing_pairs_a_b_space_um"] == pytest.approx(1.435)


@pytest.mark.parametrize("order", [('["A", "B"]', '["C", "D"]'), ('["C", "D"]', '["A", "B"]')])
def test_least_over_listed_pairs_in_both_orders(pairs_run, tmp_path, monkeypatch, order):
    # The LVS of the shared run stands in for a second one.
    _, lvsdb = pairs_run
    monkeypatch.setattr(spacing, "run_lvs", lambda *args, **kwargs: lvsdb)
    config = project(tmp_path, CASES / "spacing_pairs.spice", "".join(f"[[pair]]\nnets = {nets}\n" for nets in order))
    spacing_layouts.write_layouts(tmp_path / "gds")
    printed = dict(spacing.measure(config, tmp_path / "gds", tmp_path / "run", EXTRACTED))
    assert printed["pair_space_min_um"] == printed["spacing_pairs_a_b_space_um"] == pytest.approx(1.435)
    assert printed["spacing_pairs_c_d_space_um"] == pytest.approx(1.44)


def test_pair_net_not_in_the_schematic_fails(pairs_run):
    _, lvsdb = pairs_run
    with pytest.raises(SpacingError, match="not in the schematic"):
        cell_spaces(lvsdb, CELL, [("A", "Z")], extracted_drains(EXTRACTED, CELL))


def test_pair_net_without_drains_fails(pairs_run):
    _, lvsdb = pairs_run
    with pytest.raises(SpacingError, match="no drain type in common"):
        cell_spaces(lvsdb, CELL, [("A", "G1")], extracted_drains(EXTRACTED, CELL))


def test_netlist_of_another_layout_fails(pairs_run, tmp_path):
    # The extracted netlist puts B's drain on C, as if it came from another layout.
    _, lvsdb = pairs_run
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.read_text().replace("X1 B G2", "X1 C G2"))
    with pytest.raises(SpacingError, match="net B: the kit's LVS gives drains"):
        cell_spaces(lvsdb, CELL, [("A", "B")], extracted_drains(netlist, CELL))


def test_lvs_mismatch_fails(tmp_path, capsys):
    # The schematic gives D's device a 0.88 um finger where the layout has 0.52.
    config = project(tmp_path, CASES / "spacing_pairs_wide.spice", PAIRS_TOML)
    spacing_layouts.write_layouts(tmp_path / "gds")
    assert run(config, tmp_path / "gds", tmp_path / "run") == 1
    assert "did not pass" in capsys.readouterr().err


# HAND CHECK ON rhd_div2_1
# NMOS drains of A (XN0, column (0, 4) of cells/rhd_div2_1/placement.py) and QB (XN3, column (1, 0)),
# in core x of layout/columns.py; the half-site padding of the template shifts both alike.
PITCH = 0.40                                              # layout/columns.py PITCH
A_CENTRE = 0.16 + R["Cnt.c"] + R["Cnt.a"] / 2 + 4 * PITCH  # start, contact enclosure, half contact: 1.91
A_RIGHT = A_CENTRE + R["Cnt.a"] / 2 + R["Cnt.c"]            # last NMOS column of the first strip: 2.06
FIRST_END = 0.16 + R["Cnt.c"] + R["Cnt.a"] / 2 + 6 * PITCH + R["Cnt.a"] / 2 + R["Cnt.c"]   # column (0, 6): 2.86
QB_LEFT = FIRST_END + R["Act.b"]                            # second strip starts one Activ space on: 3.07
A_QB_UM = QB_LEFT - A_RIGHT                                 # 1.01; both fingers start at y 0.48, so y adds nothing


def test_div2_drain_space_by_hand(tmp_path):
    cdl = write_cdl(ROOT / "cells/rhd_div2_1/rhd_div2_1.spice", tmp_path / "rhd_div2_1.cdl")
    lvsdb = run_lvs(ROOT / "build/gds/rhd_div2_1.gds", cdl, tmp_path / "lvs", "rhd_div2_1")
    drains, counts, dbu = read_drains(lvsdb, "rhd_div2_1", ["A", "QB"])
    assert counts == {"A": {"nmos": 1, "pmos": 1}, "QB": {"nmos": 1, "pmos": 2}}   # XP3 and XP5 share QB's PMOS drain
    assert set(drains["A"]) == {"nmos", "pmos"} and set(drains["QB"]) == {"nmos", "pmos"}
    assert region_distance(drains["A"]["nmos"], drains["QB"]["nmos"]) * dbu == pytest.approx(A_QB_UM, abs=1e-6)
    assert A_QB_UM == pytest.approx(1.01)


# PLANTED BUGS
def test_bounding_box_distance_is_caught(tmp_path):
    planted = patched_module(CASES / "spacing_bbox.patch", "hardening/spacing.py", tmp_path)
    assert planted.region_distance(ell(), box(130, 130, 300, 300)) != pytest.approx(30)
    assert planted.region_distance(ell(), box(330, 330, 400, 400)) != pytest.approx(math.hypot(30, 230))
