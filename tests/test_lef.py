"""LEF abstracts from the built GDS, and the label faults that stop the writer."""

from pathlib import Path

import klayout.db as kdb
import pytest

from layout.cells import load_cell
from layout.geometry import layer, nm
from layout.lef import LefError, macro_lef, schematic_ports

REPOSITORY = Path(__file__).resolve().parent.parent
INV = "rhd_inv_1"


def inv_lef(gds):
    spec = load_cell(INV)
    ports = schematic_ports(REPOSITORY / "cells" / INV / f"{INV}.spice", INV)
    return macro_lef(gds, INV, ports, spec.directions, spec.kind)


def relabelled(source, target, net, to=None):
    """Copy of the inverter GDS with the label NET moved to TO (x, y in um), or dropped."""
    layout = kdb.Layout()
    layout.read(str(source))
    shapes = layout.cell(INV).shapes(layer(layout, "Metal1.text"))
    labels = [shape for shape in shapes.each() if shape.is_text() and shape.text.string == net]
    assert len(labels) == 1
    shapes.erase(labels[0])
    if to is not None:
        shapes.insert(kdb.Text(net, kdb.Trans(nm(to[0]), nm(to[1]))))
    layout.write(str(target))
    return target


def test_inverter_abstract(gds_dir):
    text = inv_lef(gds_dir / f"{INV}.gds")

    assert "SIZE 1.44 BY 5.04 ;" in text
    for pin in ("A", "Y", "VDD", "VSS"):
        assert f"  PIN {pin}\n" in text and f"  END {pin}\n" in text


@pytest.mark.parametrize("name, size, kind", [
    ("rhd_tap", "0.96", "CORE WELLTAP"),
    ("rhd_fill_1", "0.48", "CORE SPACER"),
])
def test_supply_only_abstracts(gds_dir, name, size, kind):
    spec = load_cell(name)
    ports = schematic_ports(REPOSITORY / "cells" / name / f"{name}.spice", name)
    text = macro_lef(gds_dir / f"{name}.gds", name, ports, spec.directions, spec.kind)

    assert f"CLASS {kind} ;" in text
    assert f"SIZE {size} BY 5.04 ;" in text
    assert "  PIN VDD\n" in text and "  PIN VSS\n" in text


def test_missing_gds(tmp_path):
    with pytest.raises(LefError, match="missing"):
        inv_lef(tmp_path / f"{INV}.gds")


def test_garbled_gds(tmp_path):
    gds = tmp_path / f"{INV}.gds"
    gds.write_text("not a layout\n")

    with pytest.raises(LefError, match="no readable layout"):
        inv_lef(gds)


def test_schematic_without_the_cell():
    with pytest.raises(LefError, match="no .subckt"):
        schematic_ports(REPOSITORY / "tests" / "cases" / "garbled.spice", INV)


# Pin Y is the Metal1 column at x 0.81..0.97; nothing lies at x 0.72, y 4.0
def test_label_on_the_metal_of_another_net(gds_dir, tmp_path):
    gds = relabelled(gds_dir / f"{INV}.gds", tmp_path / f"{INV}.gds", "A", (0.89, 1.0))

    with pytest.raises(LefError, match="lies on the metal of"):
        inv_lef(gds)


def test_label_off_metal(gds_dir, tmp_path):
    gds = relabelled(gds_dir / f"{INV}.gds", tmp_path / f"{INV}.gds", "A", (0.72, 4.0))

    with pytest.raises(LefError, match="label A does not lie on Metal1"):
        inv_lef(gds)


def test_missing_label(gds_dir, tmp_path):
    gds = relabelled(gds_dir / f"{INV}.gds", tmp_path / f"{INV}.gds", "A")

    with pytest.raises(LefError, match="no label for A"):
        inv_lef(gds)


@pytest.mark.parametrize("name", ["rhd_dfftg_1", "rhd_inv_1", "rhd_buf_1", "rhd_tiehi", "rhd_tielo", "rhd_tap",
                                  "rhd_fill_1", "rhd_fill_2", "rhd_fill_4", "rhd_site"])
def test_committed_lef_names_its_writer(name):
    first = (REPOSITORY / "lef" / f"{name}.lef").read_text().splitlines()[0]

    assert first.startswith("# Written by layout/lef.py")
