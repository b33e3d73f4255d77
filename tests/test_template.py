"""The template keeps its vertical budget, and strap contacts keep RH.GR.d."""

import types

import pytest

from layout.template import TemplateError, strap_contacts
from tech import budget, template
from tech.budget import BudgetError, template_violations
from tech.sg13g2_rhd import RULES


def moved(**changes):
    values = types.SimpleNamespace(**vars(template))
    for name, value in changes.items():
        setattr(values, name, value)
    return values


def test_template_keeps_budget():
    assert template_violations(template, RULES) == []
    assert budget.main() == 0


# Each change is 0.01 past the limit of one budget line
@pytest.mark.parametrize("changes, rule, wording", [
    ({"NMOS_ZONE": (0.47, 1.36)}, "pSD.j", "NMOS zone bottom 0.47"),
    ({"NMOS_ZONE": (0.39, 1.36)}, "Gat.c 0.18 + Gat.d", "NMOS zone bottom 0.39"),
    ({"NMOS_ZONE": (0.48, 1.37)}, "Cnt.e", "NMOS pad contact bottom 1.5"),
    ({"NMOS_PAD": (1.42, 1.72)}, "Gat.d", "NMOS pad bottom 1.42"),
    ({"NMOS_PAD": (1.43, 1.72)}, "Cnt.a 0.16 + Cnt.d 0.07 + Cnt.d", "NMOS pad height 0.29"),
    ({"PSTRIPE": (1.79, 2.09)}, "Gat.d", "P+ stripe bottom 1.79 is nearer than Gat.d 0.07 to the NMOS pad top 1.73"),
    ({"PSTRIPE": (1.80, 2.11)}, "NW.f", "NWell bottom 2.34"),
    ({"NWELL": (2.35, 5.43)}, "NW.e", "N+ stripe bottom 2.58"),
    ({"NSTRIPE": (2.58, 2.89)}, "Gat.d", "PMOS pad bottom 2.95"),
    ({"PSTRIPE": (1.80, 2.09)}, "RH.GR.a", "P+ stripe height 0.29"),
    ({"NSTRIPE": (2.59, 2.88)}, "RH.GR.a", "N+ stripe height 0.29"),
    ({"PMOS_PAD": (2.96, 3.25)}, "Cnt.a 0.16 + Cnt.d 0.07 + Cnt.d", "PMOS pad height 0.29"),
    ({"PMOS_PAD": (2.96, 3.26)}, "Gat.d", "to the PMOS pad top 3.26"),
    ({"PMOS_ZONE": (3.31, 4.56)}, "Cnt.e", "to the PMOS pad contact top 3.18"),
    ({"PMOS_ZONE": (3.32, 4.57)}, "pSD.i 0.3 + pSD.d1", "VDD tie bottom 4.89"),
    ({"PMOS_ZONE": (3.32, 4.65)}, "Gat.c 0.18 + Gat.d", "VDD tie bottom 4.89"),
    ({"NWELL": (2.34, 5.42)}, "NW.e", "NWell top 5.42"),
    ({"TIE_HEIGHT": 0.29}, "RH.GR.a", "tie height 0.29"),
    ({"CELL_HEIGHT": 5.05}, "Metal1 tracks", "cell height 5.05"),
    ({"STRAP_REACH": 0.26}, "Cnt.a", "strap reach 0.26"),
    ({"STRAP_REACH": 0.24}, "Cnt.a", "strap reach 0.24"),
    ({"STRAP_EDGE": 0.08, "STRAP_REACH": 0.24}, "Cnt.b/2", "strap edge 0.08"),
    ({"STRAP_EDGE": 0.10, "STRAP_REACH": 0.26}, "Cnt.b/2", "strap edge 0.1"),
])
def test_line_past_its_limit(changes, rule, wording):
    violations = template_violations(moved(**changes), RULES)

    assert any(rule in line and wording in line for line in violations), violations


def test_tie_contact_enclosure():
    rules = dict(RULES, **{"Cnt.c": 0.08})

    assert template_violations(template, rules) == ["tie height 0.3 is less than Cnt.a 0.16 + Cnt.c 0.08 + Cnt.c 0.08"]


def test_hardening_rule_is_not_a_kit_rule():
    assert "RH.GR.a" not in RULES
    assert budget.HARDENING_RULES == {"RH.GR.a": 0.30}


@pytest.mark.parametrize("values, rules", [
    (moved(PSTRIPE=None), RULES),
    (moved(PSTRIPE=(2.10, 1.80)), RULES),
    (moved(NWELL="2.34..5.43"), RULES),
    (moved(TIE_HEIGHT="0.30"), RULES),
    (template, {name: value for name, value in RULES.items() if name != "Gat.d"}),
    (template, dict(RULES, **{"Cnt.e": None})),
])
def test_missing_or_garbled_input_raises(values, rules):
    with pytest.raises(BudgetError):
        template_violations(values, rules)


# STRAP CONTACTS
def test_widest_cell_without_inner_straps():
    assert len(strap_contacts(23 * template.SITE_WIDTH)) == 2


# 24 sites put the two edge contacts 11.18 apart
@pytest.mark.parametrize("sites", [24, 26])
def test_wide_cell_needs_inner_straps(sites):
    with pytest.raises(TemplateError, match="RH.GR.d 11.04"):
        strap_contacts(sites * template.SITE_WIDTH)


def test_inner_strap_splits_the_gap():
    width = 26 * 0.48
    lefts = strap_contacts(width, inner=[width / 2])

    assert len(lefts) == 3
    assert lefts[1] == pytest.approx(width / 2 - RULES["Cnt.a"] / 2)


def test_one_site_cell_has_one_centred_contact():
    lefts = strap_contacts(template.SITE_WIDTH)

    assert lefts == [pytest.approx((template.SITE_WIDTH - RULES["Cnt.a"]) / 2)]


# TAP OVERHANGS
def test_tap_implant_reaches_past_its_edges_only_beside_the_p_ties(gds_dir):
    import klayout.db as kdb
    from layout.geometry import layer, nm, region

    layout = kdb.Layout()
    layout.read(str(gds_dir / "rhd_tap.gds"))
    cell = layout.cell("rhd_tap")
    T = template
    width = nm(2 * T.SITE_WIDTH)
    outside = kdb.Region(kdb.Box(-nm(1), -nm(1), 0, nm(6))) + kdb.Region(kdb.Box(width, -nm(1), width + nm(1), nm(6)))
    bands = kdb.Region()
    for low, high in ((-T.TIE_HEIGHT / 2, T.TIE_HEIGHT / 2), T.PSTRIPE):
        bands += kdb.Region(kdb.Box(-nm(1), nm(low - RULES["pSD.c1"]), width + nm(1), nm(high + RULES["pSD.c1"])))

    implant = region(layout, cell, "pSD") & outside
    well = region(layout, cell, "NWell") & outside

    assert not implant.is_empty()
    assert (implant - bands).is_empty()
    assert well.bbox().bottom >= nm(T.NWELL[0])
