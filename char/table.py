"""Table look-up as static timing reads it, worst-case picks and a fixed-step bisection."""

import bisect as _bisect


class TableError(Exception):
    pass


def _segment(index, value, axis):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise TableError(f"index {axis} {list(index)} does not rise")
    if value < index[0] or value > index[-1]:
        raise TableError(f"{value} lies outside index {axis} from {index[0]} to {index[-1]}")
    upper = min(max(_bisect.bisect_right(index, value), 1), len(index) - 1)
    lower = upper - 1
    return lower, upper, (value - index[lower]) / (index[upper] - index[lower])


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value of a table at (x, y), which must lie within both indices."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError("table values do not match its indices")
    i0, i1, u = _segment(index_1, x, 1)
    j0, j1, v = _segment(index_2, y, 2)
    low = values[i0][j0] * (1 - v) + values[i0][j1] * v
    high = values[i1][j0] * (1 - v) + values[i1][j1] * v
    return low * (1 - u) + high * u


def worst(tables, key):
    """Entry by entry, the table of TABLES whose KEY value is the greatest there.

    TABLES maps a state to a table of records; returns one table of records and the states picked.
    """
    if not tables:
        raise TableError("no state to pick from")
    states = list(tables)
    shape = [len(row) for row in tables[states[0]]]
    if any([len(row) for row in tables[state]] != shape for state in states):
        raise TableError("states have tables of different sizes")
    picked, chosen = [], []
    for i, width in enumerate(shape):
        picked.append([])
        chosen.append([])
        for j in range(width):
            state = max(states, key=lambda name: tables[name][i][j][key])
            picked[i].append(tables[state][i][j])
            chosen[i].append(state)
    return picked, chosen


def bisect(passes, good, bad, steps, failing=False):
    """Edge between a passing GOOD and a failing BAD value, in a fixed number of STEPS.

    Both ends are tried first: a bracket with no pass, or with no failure, has no edge in it.
    Returns the last passing value. With FAILING it returns the first failing value instead, and None
    in place of the error when BAD passes too, for a search whose edge may lie past the bracket.
    """
    if steps < 1:
        raise TableError("a bisection needs at least one step")
    if not passes(good):
        raise TableError(f"the bracket end {good} does not pass, so the bracket holds no edge")
    if passes(bad):
        if failing:
            return None
        raise TableError(f"the bracket end {bad} passes too, so the edge lies outside the bracket")
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return bad if failing else good
