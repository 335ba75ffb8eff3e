import re
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

accuracy_file = Path(__file__).resolve().parent.parent / "signoff" / "accuracy.toml"


class RuleError(Exception):
    pass


@dataclass
class Bounds:
    relative: float
    absolute: float
    points: list
    sides: Fraction
    dyadic: bool
    share: float
    paths: float

    def limit(self, direct):
        return max(self.relative * abs(direct), self.absolute)


coordinate_pattern = re.compile(r"(first|last)(?: ([1-9][0-9]*/[1-9][0-9]*))?")


def share(text):
    """A fraction strictly between 0 and 1, written n/d."""
    if not isinstance(text, str) or not re.fullmatch(r"[1-9][0-9]*/[1-9][0-9]*", text):
        raise ValueError(f"{text!r} is not a fraction n/d")
    value = Fraction(text)
    if not 0 < value < 1:
        raise ValueError(f"{text} does not lie between 0 and 1")
    return value


def coordinate(word):
    """An index ("first", "last") or a fraction along the first or last interval ("last 2/3")."""
    found = coordinate_pattern.fullmatch(word) if isinstance(word, str) else None
    if found is None:
        raise ValueError(f"{word!r} is not first or last, with or without a fraction n/d")
    if found.group(2):
        share(found.group(2))
    return word


def rule_pair(point):
    if not isinstance(point, list) or len(point) != 2:
        raise ValueError(f"{point!r} is not a pair of coordinates")
    return tuple(coordinate(word) for word in point)


def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"{value!r} is not a positive number")
    return float(value)


def true(value):
    if value is not True:
        raise ValueError(f"{value!r} is not true, and the gate has no rule without it")
    return True


def share_of_bound(value):
    value = number(value)
    if value > 1:
        raise ValueError(f"{value} is more than the whole bound")
    return value


def point_list(value):
    if not isinstance(value, list) or not value:
        raise ValueError(f"{value!r} is not a list of points")
    return [rule_pair(point) for point in value]


sections = {
    "unseen": {"relative": number, "absolute_ps": number, "points": point_list, "sides": share,
               "dyadic_indices": true},
    "refine": {"share": share_of_bound},
    "paths": {"relative": number},
}


def bounds(path=accuracy_file):
    """The accuracy rule, every key checked: a missing, unknown or garbled key fails."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"{path}: cannot read the accuracy rule ({error})") from error
    strangers = [name for name in data if name not in sections]
    if strangers:
        raise RuleError(f"{path}: unknown section {', '.join(strangers)}")
    read = {}
    for section, keys in sections.items():
        found = data.get(section)
        if not isinstance(found, dict):
            raise RuleError(f"{path}: no [{section}] section")
        strangers = [name for name in found if name not in keys]
        if strangers:
            raise RuleError(f"{path}: unknown key {', '.join(f'{section}.{name}' for name in strangers)}")
        for name, check in keys.items():
            if name not in found:
                raise RuleError(f"{path}: no {section}.{name}")
            try:
                read[f"{section}.{name}"] = check(found[name])
            except ValueError as error:
                raise RuleError(f"{path}: {section}.{name}: {error}") from None
    return Bounds(relative=read["unseen.relative"], absolute=read["unseen.absolute_ps"] * 1e-12,
                  points=read["unseen.points"], sides=read["unseen.sides"], dyadic=read["unseen.dyadic_indices"],
                  share=read["refine.share"], paths=read["paths.relative"])


def along(word, index):
    """The value of one coordinate of a rule point on one axis of a table."""
    index = np.asarray(index, dtype=float)
    if index.size < 2:
        raise RuleError(f"an axis of {index.size} value has no interval")
    found = coordinate_pattern.fullmatch(word)
    if found is None:
        raise RuleError(f"{word!r} is not first or last, with or without a fraction n/d")
    end, part = found.groups()
    if part is None:
        return float(index[0] if end == "first" else index[-1])
    low, high = (index[0], index[1]) if end == "first" else (index[-2], index[-1])
    return float(low + float(Fraction(part)) * (high - low))


def rule_points(rules, related_index, constrained_index):
    points = []
    for rule in rules:
        point = (along(rule[0], related_index), along(rule[1], constrained_index))
        if all(abs(point[0] - old[0]) > 1e-12 or abs(point[1] - old[1]) > 1e-12 for _, old in points):
            points.append((f"{rule[0]}, {rule[1]}", point))
    return points


def side_points(related_index, constrained_index, fraction):
    """The point this fraction along every side of every cell: a side joins two neighbouring grid
    points in one axis."""
    related_index = np.asarray(related_index, dtype=float)
    constrained_index = np.asarray(constrained_index, dtype=float)
    if related_index.size < 2 or constrained_index.size < 2:
        raise RuleError(f"a {related_index.size} x {constrained_index.size} grid has no cell, so no side")
    part = float(fraction)
    points = []
    for row in range(related_index.size - 1):
        for column in range(constrained_index.size):
            related = related_index[row] + part * (related_index[row + 1] - related_index[row])
            points.append((f"side {row + 1}-{row + 2},{column + 1}", (float(related), float(constrained_index[column]))))
    for row in range(related_index.size):
        for column in range(constrained_index.size - 1):
            constrained = constrained_index[column] + part * (constrained_index[column + 1] - constrained_index[column])
            points.append((f"side {row + 1},{column + 1}-{column + 2}", (float(related_index[row]), float(constrained))))
    return points


def table_points(bounds, related_index, constrained_index, sides=False):
    if sides:
        return side_points(related_index, constrained_index, bounds.sides)
    return rule_points(bounds.points, related_index, constrained_index)


def coarser_midpoints(index, kit, digits=6):
    """The indices that are neither a kit index nor the midpoint of two neighbours of a coarser
    level, and the kit indices that the axis lacks. Refinement splits an interval at its midpoint,
    written to this many significant digits."""
    index = sorted(float(value) for value in index)
    kit = sorted(float(value) for value in kit)

    def equal(first, second):
        return abs(first - second) <= 1e-9 * max(abs(first), abs(second))

    def among(value, values):
        return any(equal(value, other) for other in values)

    def split(low, high, values):
        if not values:
            return []
        middle = float(f"{(low + high) / 2:.{digits}g}")
        if not among(middle, values):
            return values
        return (split(low, middle, [value for value in values if value < middle and not equal(value, middle)])
                + split(middle, high, [value for value in values if value > middle and not equal(value, middle)]))

    found = [value for value in index if (value < kit[0] or value > kit[-1]) and not among(value, kit)]
    for low, high in zip(kit, kit[1:]):
        found += split(low, high, [value for value in index if low < value < high
                                   and not equal(value, low) and not equal(value, high)])
    return found, [value for value in kit if not among(value, index)]


def axis_position(value, index):
    if index.size == 1:
        return 0, 0.0
    if value <= index[0]:
        lower = 0
    elif value >= index[-1]:
        lower = index.size - 2
    else:
        lower = int(np.searchsorted(index, value, side="right") - 1)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def bilinear(related, constrained, related_index, constrained_index, values):
    related_index = np.asarray(related_index, dtype=float)
    constrained_index = np.asarray(constrained_index, dtype=float)
    values = np.asarray(values, dtype=float)
    row, first = axis_position(related, related_index)
    column, second = axis_position(constrained, constrained_index)
    if related_index.size == 1 and constrained_index.size == 1:
        return float(values[0, 0])
    if related_index.size == 1:
        return float((1 - second) * values[0, column] + second * values[0, column + 1])
    if constrained_index.size == 1:
        return float((1 - first) * values[row, 0] + first * values[row + 1, 0])
    return float(
        (1 - first) * (1 - second) * values[row, column]
        + first * (1 - second) * values[row + 1, column]
        + first * second * values[row + 1, column + 1]
        + (1 - first) * second * values[row, column + 1]
    )
