import tomllib
from dataclasses import dataclass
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
    least_distance: float

    def limit(self, direct):
        return max(self.relative * abs(direct), self.absolute)


def bounds(path=accuracy_file):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        unseen = data["unseen"]
        return Bounds(
            relative=float(unseen["relative"]),
            absolute=float(unseen["absolute_ps"]) * 1e-12,
            points=[str(point) for point in unseen["points"]],
            least_distance=float(unseen["least_distance"]),
        )
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise RuleError(f"{path}: cannot read the unseen bounds ({error})") from error


def interval(index, which):
    index = np.asarray(index, dtype=float)
    if index.size < 2:
        raise RuleError(f"an axis of {index.size} value has no interval")
    if which == "first":
        return float(index[0]), float(index[1])
    if which == "last":
        return float(index[-2]), float(index[-1])
    raise RuleError(f"interval {which!r} is not first or last")


def rule_point(rule, related_index, constrained_index):
    words = [word.strip() for word in rule.split(",")]
    if len(words) != 2:
        raise RuleError(f"rule {rule!r} does not name two intervals")
    related = interval(related_index, words[0])
    constrained = interval(constrained_index, words[1])
    return (related[0] + related[1]) / 2, (constrained[0] + constrained[1]) / 2


def rule_points(rules, related_index, constrained_index):
    points = []
    for rule in rules:
        point = rule_point(rule, related_index, constrained_index)
        if all(abs(point[0] - old[0]) > 1e-12 or abs(point[1] - old[1]) > 1e-12 for _, old in points):
            points.append((rule, point))
    return points


def centre_points(related_index, constrained_index, rules=()):
    related_index = np.asarray(related_index, dtype=float)
    constrained_index = np.asarray(constrained_index, dtype=float)
    if related_index.size < 2 or constrained_index.size < 2:
        raise RuleError(f"a {related_index.size} x {constrained_index.size} grid has no cell, so no centre")
    named = rule_points(rules, related_index, constrained_index) if rules else []
    points = []
    for row in range(related_index.size - 1):
        for column in range(constrained_index.size - 1):
            point = ((related_index[row] + related_index[row + 1]) / 2,
                     (constrained_index[column] + constrained_index[column + 1]) / 2)
            name = f"centre {row + 1},{column + 1}"
            for rule, spot in named:
                if abs(spot[0] - point[0]) <= 1e-12 and abs(spot[1] - point[1]) <= 1e-12:
                    name += f" ({rule})"
            points.append((name, (float(point[0]), float(point[1]))))
    return points


def table_points(rules, related_index, constrained_index, centres=False):
    if centres:
        return centre_points(related_index, constrained_index, rules)
    return rule_points(rules, related_index, constrained_index)


def distance(value, index):
    index = np.asarray(index, dtype=float)
    lower = int(np.clip(np.searchsorted(index, value, side="right") - 1, 0, index.size - 2))
    width = index[lower + 1] - index[lower]
    return min(abs(value - index[lower]), abs(value - index[lower + 1])) / width


def absorbed(point, related_index, constrained_index, least):
    return distance(point[0], related_index) < least or distance(point[1], constrained_index) < least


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
