import pytest

from layout.draw import build

CELLS = ("rhd_inv_1", "rhd_tap", "rhd_fill_1")


@pytest.fixture(scope="session")
def gds_dir(tmp_path_factory):
    """The three cells built afresh, as GDS in a temporary folder."""
    root = tmp_path_factory.mktemp("built")
    for name in CELLS:
        build(name, core_dir=root / "core", gds_dir=root / "gds")
    return root / "gds"
