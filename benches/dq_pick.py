"""Least D-Q delay of each flip-flop from the points that benches/dq.sp wrote, printed as the bench's figures."""

import argparse
import math
import os
import sys
from pathlib import Path

CELLS = ("rhd_dfftg_1", "sg13g2_dfrbpq_1")
EDGES = ("rise", "fall")
STAGES = ("coarse", "fine")
POINTS = "dq_points.txt"
HEADER = "stage cell edge offset_ps supply_v q_end_v dq_ps"
SAME_PS = 0.01                    # offsets closer than this are one point


class DqPickError(Exception):
    pass


def number(word, line_number):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DqPickError(f"line {line_number}: {word!r} is not a number")
    return value


def read_points(text):
    """{(cell, edge): {stage: [(offset_ps, D-Q in ps or None)]}} from the deck's file.

    A point captures when Q ends past mid-supply on the new value, and only a point that captures has a D-Q.
    """
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    if not lines or lines[0].strip() != HEADER:
        raise DqPickError(f"line 1 is not the header {HEADER!r}")
    if lines[-1].strip() != "end":
        raise DqPickError("the file has no end line, so the sweep did not finish")
    points = {(cell, edge): {stage: [] for stage in STAGES} for cell in CELLS for edge in EDGES}
    for line_number, line in enumerate(lines[1:-1], start=2):
        words = line.split()
        if len(words) not in (6, 7):
            raise DqPickError(f"line {line_number}: {len(words)} fields, not 6 or 7: {line!r}")
        stage, cell, edge = words[:3]
        if stage not in STAGES or cell not in CELLS or edge not in EDGES:
            raise DqPickError(f"line {line_number}: unknown stage, cell or edge in {line!r}")
        offset, supply, q_end = (number(word, line_number) for word in words[3:6])
        captured = q_end > supply / 2 if edge == "rise" else q_end < supply / 2
        if captured != (len(words) == 7):
            state = "holds" if captured else "does not hold"
            raise DqPickError(f"line {line_number}: Q {state} the new value at {q_end:g} V of {supply:g} V, "
                              f"but the point {'has no' if captured else 'has a'} D-Q")
        delay = None
        if captured:
            delay = number(words[6], line_number)
            if delay <= 0:
                raise DqPickError(f"line {line_number}: D-Q of {delay:g} ps is no delay")
        points[cell, edge][stage].append((offset, delay))
    return points


def least(sweep, cell, edge):
    """Least D-Q in ps over both stages of one edge's sweep, after the checks of the sweep."""
    name = f"{cell} D {edge}"
    coarse, fine = sweep["coarse"], sweep["fine"]
    if not coarse:
        raise DqPickError(f"{name}: the sweep has no coarse point")
    if not fine:
        raise DqPickError(f"{name}: the sweep has no fine point")
    captured = [delay for _, delay in coarse if delay is not None]
    if not captured:
        raise DqPickError(f"{name}: no coarse point captured")

    # the coarse minimum must lie inside the coarse range
    lowest = min(captured)
    offsets = [offset for offset, _ in coarse]
    ends = {max(offsets), min(offsets)}
    for offset, delay in coarse:
        if delay == lowest and offset in ends:
            raise DqPickError(f"{name}: the least coarse D-Q, {lowest:g} ps, lies at the end of the range "
                              f"at {offset:g} ps")

    # the fine points must centre on a coarse point with the least coarse D-Q
    fine_offsets = [offset for offset, _ in fine]
    centre = (max(fine_offsets) + min(fine_offsets)) / 2
    if not any(abs(offset - centre) < SAME_PS and delay == lowest for offset, delay in coarse):
        raise DqPickError(f"{name}: the fine points centre on {centre:g} ps, "
                          f"not on the least coarse D-Q of {lowest:g} ps")

    return min(delay for _, delay in coarse + fine if delay is not None)


def figures(points):
    """{figure name: ps} for every cell whose sweeps pass, and the messages of those that do not."""
    found, errors = {}, []
    for cell in CELLS:
        try:
            rise, fall = (least(points[cell, edge], cell, edge) for edge in EDGES)
        except DqPickError as error:
            errors.append(str(error))
            continue
        found[f"{cell}_dq_rise_ps"] = rise
        found[f"{cell}_dq_fall_ps"] = fall
        found[f"{cell}_dq_ps"] = (rise + fall) / 2
    return found, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="the least D-Q of each flip-flop from the points of benches/dq.sp")
    parser.add_argument("points", nargs="?", help=f"the deck's {POINTS}; $SIGNOFF_DIR/{POINTS} without it")
    args = parser.parse_args(argv)
    if args.points is None and not os.environ.get("SIGNOFF_DIR"):
        print("dq_pick: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(args.points or Path(os.environ["SIGNOFF_DIR"]) / POINTS)
    try:
        found, errors = figures(read_points(path.read_text()))
    except (DqPickError, OSError) as error:
        print(f"dq_pick: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    for error in errors:
        print(f"dq_pick: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
