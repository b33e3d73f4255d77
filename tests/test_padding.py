"""DR2: the template padding keeps core Activ Act.b/2 from both side edges."""

import klayout.db as kdb
import pytest

from layout.geometry import add_box, box, new_layout, nm, region
from layout.template import TemplateError, apply_template
from tech import template as T
from tech.sg13g2_rhd import RULES

SITES = 3
WIDTH = SITES * T.SITE_WIDTH
CORE_WIDTH = WIDTH - 2 * T.PADDING
KEEP = RULES["Act.b"] / 2


def padded(left, right):
    """Template cell around a core with NMOS and PMOS Activ from LEFT to RIGHT, in core x."""
    layout = new_layout()
    core = layout.create_cell("case_core")
    add_box(layout, core, "Activ", left, T.NMOS_ZONE[0], right, T.NMOS_ZONE[0] + 0.74)
    add_box(layout, core, "Activ", left, T.PMOS_ZONE[0], right, T.PMOS_ZONE[1])
    cell = apply_template(layout, core, "case", SITES)
    return layout, cell


def device_activ(layout, cell):
    zones = kdb.Region()
    for low, high in (T.NMOS_ZONE, T.PMOS_ZONE):
        zones.insert(box(0, low, WIDTH, high))
    return region(layout, cell, "Activ").interacting(zones)


def test_lclayout_edge_lands_clear_of_both_side_edges():
    layout, cell = padded(0.075, CORE_WIDTH - 0.075)
    extent = device_activ(layout, cell).bbox()

    assert extent.left == nm(T.PADDING + 0.075)
    assert extent.left >= nm(KEEP)
    assert extent.right <= nm(WIDTH - KEEP)


@pytest.mark.parametrize("left, right", [
    (KEEP - T.PADDING, CORE_WIDTH - 0.075),
    (0.075, CORE_WIDTH + T.PADDING - KEEP),
])
def test_activ_at_the_keep_out_passes(left, right):
    layout, cell = padded(left, right)
    extent = device_activ(layout, cell).bbox()

    assert min(extent.left, nm(WIDTH) - extent.right) == nm(KEEP)


@pytest.mark.parametrize("left, right", [
    (KEEP - T.PADDING - 0.005, CORE_WIDTH - 0.075),
    (0.075, CORE_WIDTH + T.PADDING - KEEP + 0.005),
])
def test_activ_past_the_keep_out_raises(left, right):
    with pytest.raises(TemplateError, match="Activ"):
        padded(left, right)
