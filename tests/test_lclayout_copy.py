"""The lclayout copy of a kit-form schematic keeps every device."""

from pathlib import Path

import pytest

from layout.lclayout_run import NetlistError, write_lclayout_netlist

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"


def devices(path, cell):
    """Name without its prefix, nets, channel, W and L of each device of the cell."""
    found = []
    inside = False
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            inside = tokens[1] == cell
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside:
            parameters = dict(token.lower().split("=") for token in tokens[6:])
            found.append((tokens[0][1:], tuple(tokens[1:5]), tokens[5][-4:], parameters["w"], parameters["l"]))
    return found


@pytest.mark.parametrize("schematic, cell", [
    (REPOSITORY / "cells" / "rhd_inv_1" / "rhd_inv_1.spice", "rhd_inv_1"),
    (CASES / "rhd_nand2_case.spice", "nand2_case"),
])
def test_copy_keeps_devices(tmp_path, schematic, cell):
    copy = tmp_path / f"{cell}.spice"
    write_lclayout_netlist(schematic, cell, copy)

    assert devices(copy, cell) == devices(schematic, cell)
    assert len(devices(copy, cell)) >= 2
    assert all(line.split()[0].startswith("M") for line in copy.read_text().splitlines()[2:-1])

def test_fingers_split_into_parallel_devices(tmp_path):
    copy = tmp_path / "inv_fingers_case.spice"
    write_lclayout_netlist(CASES / "rhd_nand2_case.spice", "inv_fingers_case", copy)

    assert devices(copy, "inv_fingers_case") == [
        ("N0_0", ("Y", "A", "VSS", "VSS"), "nmos", "0.74u", "0.13u"),
        ("N0_1", ("Y", "A", "VSS", "VSS"), "nmos", "0.74u", "0.13u"),
        ("P0_0", ("Y", "A", "VDD", "VDD"), "pmos", "1.12u", "0.13u"),
        ("P0_1", ("Y", "A", "VDD", "VDD"), "pmos", "1.12u", "0.13u"),
    ]


@pytest.mark.parametrize("schematic, cell, line", [
    (CASES / "garbled.spice", "garbled", 3),
    (CASES / "unknown_model.spice", "unknown_model", 3),
    (CASES / "missing.spice", "missing", None),
    (CASES / "rhd_nand2_case.spice", "nand3_case", None),
])
def test_bad_input_raises_and_writes_nothing(tmp_path, schematic, cell, line):
    copy = tmp_path / "copy.spice"
    with pytest.raises(NetlistError) as error:
        write_lclayout_netlist(schematic, cell, copy)

    assert error.value.path == schematic
    assert error.value.line == line
    assert schematic.name in str(error.value)
    assert not any(tmp_path.iterdir())
