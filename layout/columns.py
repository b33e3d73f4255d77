"""Column placement for cells whose NMOS and PMOS rows line up, column for column."""

import math

from tech import template as T
from tech.sg13g2_rhd import RULES as R

# A column is ("d", nmos net, pmos net) for a contacted diffusion or ("g", nmos gate, pmos gate).
PITCH = 0.40                      # contact centre to gate centre, room for Metal1 or a Via1 pad between
GAP = PITCH - R["Cnt.a"] / 2 - R["Gat.a"] / 2


class ColumnError(Exception):
    pass


def place(strips, start, n_width, p_width, widths=None, narrow=None):
    """Stacks for layout.draw and the x of every column, keyed by strip and column index.

    STRIPS are lists of columns; each begins and ends with a diffusion. START is the core x of the
    first Activ edge. Strips are separated by Act.b. WIDTHS, if given, holds an (NMOS, PMOS) finger
    width for each strip in place of N_WIDTH and P_WIDTH. A row may leave columns at either end of a
    strip empty (None), so that its diffusion is shorter than the other row's. NARROW maps a gate,
    keyed (strip, column, row) with row "n" or "p", to a width below its row's.
    """
    if widths is not None and len(widths) != len(strips):
        raise ColumnError(f"{len(widths)} widths given for {len(strips)} strips")
    narrow = dict(narrow or {})
    for key in narrow:
        _check_narrow(strips, key)
    stacks, centres = [], {}
    edge = start
    for number, strip in enumerate(strips):
        kinds = [column[0] for column in strip]
        if kinds[0] != "d" or kinds[-1] != "d" or any(a == b for a, b in zip(kinds, kinds[1:])):
            raise ColumnError(f"strip {number} must alternate diffusions and gates, from diffusion to diffusion")
        x = edge + R["Cnt.c"] + R["Cnt.a"] / 2
        for index, column in enumerate(strip):
            centres[(number, index)] = round(x, 4)
            x += PITCH
        end = centres[(number, len(strip) - 1)] + R["Cnt.a"] / 2 + R["Cnt.c"]
        n_strip, p_strip = widths[number] if widths is not None else (n_width, p_width)
        for row, width, position in (("n", n_strip, 1), ("p", p_strip, 2)):
            first, last = _row_span(strip, position, number, row)
            left = edge if first == 0 else centres[(number, first)] - R["Cnt.a"] / 2 - R["Cnt.c"]
            stack = {"row": row, "x": round(left, 4), "w": width, "gap": GAP,
                     "items": [column[position] for column in strip[first:last + 1]]}
            gates = range(first + 1, last, 2)
            if any((number, index, row) in narrow for index in gates):
                stack["widths"] = [narrow.get((number, index, row), width) for index in gates]
            stacks.append(stack)
        edge = end + R["Act.b"]
    return stacks, centres


def _check_narrow(strips, key):
    try:
        strip, index, row = key
        column = strips[strip][index] if strip >= 0 and index >= 0 else None
    except (TypeError, ValueError, IndexError):
        column = None
    if column is None or column[0] != "g" or row not in ("n", "p") or column[1 if row == "n" else 2] is None:
        raise ColumnError(f"narrow gate {key!r} is no gate of the strips")


def _row_span(strip, position, number, row):
    """First and last column of a strip where the row has a device, diffusion to diffusion."""
    present = [index for index, column in enumerate(strip) if column[position] is not None]
    if not present:
        raise ColumnError(f"strip {number} has no {row}MOS device")
    first, last = present[0], present[-1]
    if any(column[position] is None for column in strip[first:last + 1]):
        raise ColumnError(f"strip {number} leaves a {row}MOS column empty between devices")
    if strip[first][0] != "d" or strip[last][0] != "d":
        raise ColumnError(f"strip {number} must begin and end its {row}MOS row with a diffusion")
    return first, last


def stretch_for_area(segments, grid=0.005):
    """Stretch each Metal1 column wire of SEGMENTS, {(strip, column, row): [net, low, high]}, that is too short
    for M1.d at Cnt.a wide: a PMOS wire upward and any other downward, away from its track, on the GRID."""
    least = R["M1.d"] / R["Cnt.a"]
    for (_, _, row), segment in segments.items():
        short = least - (segment[2] - segment[1])
        if short > 0 and row == "p":
            segment[2] = math.ceil((segment[2] + short) / grid - 1e-6) * grid
        elif short > 0:
            segment[1] = math.floor((segment[1] - short) / grid + 1e-6) * grid


def rows():
    """Metal1 y extents that the columns reach: contacts of each row and the gate pads."""
    return {
        "n_pad": (T.NMOS_PAD[0] + R["Cnt.d"] - R["M1.c1"], T.NMOS_PAD[1] - R["Cnt.d"] + R["M1.c1"]),
        "p_pad": (T.PMOS_PAD[0] + R["Cnt.d"] - R["M1.c1"], T.PMOS_PAD[1] - R["Cnt.d"] + R["M1.c1"]),
    }
