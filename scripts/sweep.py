"""Sweep tables of the datasheet benches"""

import math
import os
import sys
from pathlib import Path

# gains of the datasheet at the control points P1 to P4, and their figure names
RATIOS = {10.0: "gain10", 3.0: "gain3", 1.0: "gain1", 0.3: "gain0p3"}


class SweepError(Exception):
    """A table that cannot give a figure."""


def read_table(path, columns):
    """Rows of a bench table as dictionaries of floats, checked against its header."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != columns:
        found = " ".join(lines[0]) if lines else "an empty file"
        raise SweepError(f"{path}: header {found!r}, expected {' '.join(columns)!r}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise SweepError(f"{path} line {number}: {len(words)} fields, expected {len(columns)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path} line {number}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path} line {number}: not a finite number in {' '.join(words)!r}")
        rows.append(dict(zip(columns, values)))
    return rows


def by_ratio(rows):
    """Rows of each gain in sweep order, every gain present and no other."""
    groups = {}
    for ratio in RATIOS:
        group = [row for row in rows if math.isclose(row["ratio"], ratio, rel_tol=1e-6)]
        if not group:
            raise SweepError(f"no rows at gain {ratio:g}")
        steps = [int(row["step"]) for row in group]
        if steps != list(range(len(group))):
            raise SweepError(f"gain {ratio:g}: steps {steps} are not 0, 1, 2 and on")
        groups[ratio] = group
    if sum(len(group) for group in groups.values()) != len(rows):
        raise SweepError("rows at a gain that the datasheet does not name")
    return groups


def _between(x0, x1, y0, y1, y, logarithmic):
    """Level at which the line through two steps reaches y."""
    if logarithmic and x0 > 0:
        u0, u1 = math.log(x0), math.log(x1)
        return math.exp(u0 + (y - y0) * (u1 - u0) / (y1 - y0))
    return x0 + (y - y0) * (x1 - x0) / (y1 - y0)


def crossing_step(levels, values, limit):
    """Index of the first step whose value exceeds limit, past the first step."""
    if len(levels) != len(values) or not levels:
        raise SweepError("levels and values differ in length or are empty")
    if any(b <= a for a, b in zip(levels, levels[1:])) or levels[0] < 0:
        raise SweepError("levels do not rise from step to step")
    for index, value in enumerate(values):
        if value > limit:
            if index == 0:
                raise SweepError(f"over the limit {limit:g} already at the first level {levels[0]:g}")
            return index
    raise SweepError(f"the sweep ended at {levels[-1]:g} without passing {limit:g}")


def first_crossing(levels, values, limit, logarithmic=True):
    """Level at which values first exceed limit, interpolated between the two steps around it.

    Levels must rise from step to step. With logarithmic set, the interpolation runs
    in the logarithm of the level, except from a level of zero.
    """
    index = crossing_step(levels, values, limit)
    return _between(levels[index - 1], levels[index], values[index - 1], values[index],
                    limit, logarithmic)


def value_at(levels, values, level, logarithmic=True):
    """A column interpolated at a level inside the sweep."""
    for index in range(1, len(levels)):
        x0, x1 = levels[index - 1], levels[index]
        if x0 <= level <= x1:
            if logarithmic and x0 > 0:
                fraction = math.log(level / x0) / math.log(x1 / x0)
            else:
                fraction = (level - x0) / (x1 - x0)
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise SweepError(f"level {level:g} lies outside the sweep")


def post(name, columns, measure, arguments):
    """Runs a sweep post script: reads NAME.txt from the run folder, or the table given, and prints each ratio's figures."""
    if arguments:
        table = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        table = Path(os.environ["SIGNOFF_DIR"]) / f"{name}.txt"
    else:
        print(f"{name}: give the table, or run as the bench's post script", file=sys.stderr)
        return 2
    try:
        groups = by_ratio(read_table(table, columns))
        print(f"{name}: {sum(len(g) for g in groups.values())} steps read from {table}")
        results = {RATIOS[ratio]: measure(group) for ratio, group in groups.items()}
    except SweepError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for ratio_name, figures in results.items():
        for figure, value in figures.items():
            print(f"{figure}_{ratio_name} = {value:.6g}")
    return 0
