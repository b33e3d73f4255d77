"""Column placement for cells whose NMOS and PMOS rows line up, column for column."""

from tech import template as T
from tech.sg13g2_rhd import RULES as R

# A column is ("d", nmos net, pmos net) for a contacted diffusion or ("g", nmos gate, pmos gate).
PITCH = 0.40                      # contact centre to gate centre, room for Metal1 or a Via1 pad between
GAP = PITCH - R["Cnt.a"] / 2 - R["Gat.a"] / 2


class ColumnError(Exception):
    pass


def place(strips, start, n_width, p_width):
    """Stacks for layout.draw and the x of every column, keyed by strip and column index.

    STRIPS are lists of columns; each begins and ends with a diffusion. START is the core x of the
    first Activ edge. Strips are separated by Act.b.
    """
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
        for row, width, position in (("n", n_width, 1), ("p", p_width, 2)):
            stacks.append({"row": row, "x": round(edge, 4), "w": width, "gap": GAP,
                           "items": [column[position] for column in strip]})
        edge = end + R["Act.b"]
    return stacks, centres


def rows():
    """Metal1 y extents that the columns reach: contacts of each row and the gate pads."""
    return {
        "n_pad": (T.NMOS_PAD[0] + R["Cnt.d"] - R["M1.c1"], T.NMOS_PAD[1] - R["Cnt.d"] + R["M1.c1"]),
        "p_pad": (T.PMOS_PAD[0] + R["Cnt.d"] - R["M1.c1"], T.PMOS_PAD[1] - R["Cnt.d"] + R["M1.c1"]),
    }
