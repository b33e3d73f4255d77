"""Vertical budget of the row template against the kit rules."""

import sys
from numbers import Real

# Guard stripe and rail tie height, our hardening rule, tighter than Act.a
HARDENING_RULES = {"RH.GR.a": 0.30}

TRACKS = 12
TRACK_PITCH = 0.42                # Metal1
SLACK = 1e-6


class BudgetError(Exception):
    pass


def _um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _number(values, name):
    value = getattr(values, name, None)
    if not isinstance(value, Real) or isinstance(value, bool):
        raise BudgetError(f"template value {name} is {value!r}, not a number")
    return float(value)


def _span(values, name):
    span = getattr(values, name, None)
    if not isinstance(span, (tuple, list)) or len(span) != 2 \
            or not all(isinstance(end, Real) and not isinstance(end, bool) for end in span):
        raise BudgetError(f"template value {name} is {span!r}, not a (bottom, top) pair")
    if span[0] >= span[1]:
        raise BudgetError(f"template value {name} runs from {span[0]} down to {span[1]}")
    return float(span[0]), float(span[1])


def template_violations(values, rules):
    """One line for each budget line that VALUES break, naming the rules."""
    limits = {**HARDENING_RULES, **rules}

    def rule(name):
        value = limits.get(name)
        if not isinstance(value, Real) or isinstance(value, bool):
            raise BudgetError(f"rule {name} is {value!r}, not a number")
        return float(value)

    def terms(names):
        return " + ".join(f"{name} {_um(rule(name))}" for name in names)

    violations = []

    def space(lower_name, lower, names, upper_name, upper):
        if upper - lower < sum(rule(name) for name in names) - SLACK:
            violations.append(f"{upper_name} {_um(upper)} is nearer than {terms(names)} to the {lower_name} {_um(lower)}")

    def at_least(name, value, names):
        if value < sum(rule(name) for name in names) - SLACK:
            violations.append(f"{name} {_um(value)} is less than {terms(names)}")

    cell_height = _number(values, "CELL_HEIGHT")
    vss = _number(values, "VSS_Y")
    vdd = _number(values, "VDD_Y")
    tie_height = _number(values, "TIE_HEIGHT")
    strap_reach = _number(values, "STRAP_REACH")
    strap_edge = _number(values, "STRAP_EDGE")
    nmos_zone = _span(values, "NMOS_ZONE")
    nmos_pad = _span(values, "NMOS_PAD")
    pstripe = _span(values, "PSTRIPE")
    nwell = _span(values, "NWELL")
    nstripe = _span(values, "NSTRIPE")
    pmos_pad = _span(values, "PMOS_PAD")
    pmos_zone = _span(values, "PMOS_ZONE")

    vss_tie_top = vss + tie_height / 2
    vdd_tie_bottom = vdd - tie_height / 2
    vdd_tie_top = vdd + tie_height / 2
    nmos_contact_bottom = (nmos_pad[0] + nmos_pad[1] - rule("Cnt.a")) / 2
    pmos_contact_top = (pmos_pad[0] + pmos_pad[1] + rule("Cnt.a")) / 2

    # NMOS SIDE
    space("VSS tie top", vss_tie_top, ("pSD.c1", "pSD.j"), "NMOS zone bottom", nmos_zone[0])
    space("VSS tie top", vss_tie_top, ("Gat.c", "Gat.d"), "NMOS zone bottom", nmos_zone[0])
    space("NMOS zone top", nmos_zone[1], ("Cnt.e",), "NMOS pad contact bottom", nmos_contact_bottom)
    space("NMOS zone top", nmos_zone[1], ("Gat.d",), "NMOS pad bottom", nmos_pad[0])
    at_least("NMOS pad height", nmos_pad[1] - nmos_pad[0], ("Cnt.a", "Cnt.d", "Cnt.d"))

    # GUARD BAND
    space("NMOS pad top", nmos_pad[1], ("Gat.d",), "P+ stripe bottom", pstripe[0])
    space("P+ stripe top", pstripe[1], ("NW.f",), "NWell bottom", nwell[0])
    space("NWell bottom", nwell[0], ("NW.e",), "N+ stripe bottom", nstripe[0])
    space("N+ stripe top", nstripe[1], ("Gat.d",), "PMOS pad bottom", pmos_pad[0])
    at_least("P+ stripe height", pstripe[1] - pstripe[0], ("RH.GR.a",))
    at_least("N+ stripe height", nstripe[1] - nstripe[0], ("RH.GR.a",))

    # PMOS SIDE
    at_least("PMOS pad height", pmos_pad[1] - pmos_pad[0], ("Cnt.a", "Cnt.d", "Cnt.d"))
    space("PMOS pad top", pmos_pad[1], ("Gat.d",), "PMOS zone bottom", pmos_zone[0])
    space("PMOS pad contact top", pmos_contact_top, ("Cnt.e",), "PMOS zone bottom", pmos_zone[0])
    space("PMOS zone top", pmos_zone[1], ("pSD.i", "pSD.d1"), "VDD tie bottom", vdd_tie_bottom)
    space("PMOS zone top", pmos_zone[1], ("Gat.c", "Gat.d"), "VDD tie bottom", vdd_tie_bottom)
    space("VDD tie top", vdd_tie_top, ("NW.e",), "NWell top", nwell[1])

    # RAIL TIES
    at_least("tie height", tie_height, ("RH.GR.a",))
    at_least("tie height", tie_height, ("Cnt.a", "Cnt.c", "Cnt.c"))

    # CELL AND STRAPS
    if abs(cell_height - TRACKS * TRACK_PITCH) > SLACK:
        violations.append(f"cell height {_um(cell_height)} is not {TRACKS} Metal1 tracks of {_um(TRACK_PITCH)}")
    if abs(strap_edge - rule("Cnt.b") / 2) > SLACK:
        violations.append(f"strap edge {_um(strap_edge)} is not Cnt.b/2 {_um(rule('Cnt.b') / 2)}")
    if abs(strap_reach - strap_edge - rule("Cnt.a")) > SLACK:
        violations.append(f"strap reach {_um(strap_reach)} is not the strap edge {_um(strap_edge)} "
                          f"+ Cnt.a {_um(rule('Cnt.a'))}")
    return violations


def main():
    from tech import template
    from tech.sg13g2_rhd import RULES

    try:
        violations = template_violations(template, RULES)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for violation in violations:
        print(violation)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
