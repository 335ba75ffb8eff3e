import re
import tomllib
from fractions import Fraction
from itertools import product
from pathlib import Path

from .table import bilinear, midpoint

ROOT = Path(__file__).resolve().parent.parent
ACCURACY = ROOT / "signoff" / "accuracy.toml"

# refinement rounds of the full scope
ROUNDS = 8

# side errors closer than this share of the bound cannot tell the axes apart (0.3 ps at the 3 ps
# bound, under the 0.5 ps resolution of the figures), so both axes are split
TIE = 0.1


class RefineError(RuntimeError):
    pass


# every key of signoff/accuracy.toml with the test its value must pass
COORDINATE = re.compile(r"(first|last)( [1-9][0-9]*/[1-9][0-9]*)?")


def fraction(text):
    value = Fraction(text)
    return 0 < value < 1


def coordinates(points):
    return (isinstance(points, list) and len(points) > 0
            and all(isinstance(point, list) and len(point) == 2
                    and all(isinstance(word, str) and COORDINATE.fullmatch(word)
                            and (" " not in word or fraction(word.split()[1])) for word in point)
                    for point in points))


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


KEYS = {
    "unseen": {"relative": positive, "absolute_ps": positive, "points": coordinates,
               "sides": lambda value: isinstance(value, str) and re.fullmatch(r"[1-9][0-9]*/[1-9][0-9]*", value)
               is not None and fraction(value),
               "dyadic_indices": lambda value: value is True},
    "refine": {"share": lambda value: positive(value) and value <= 1},
    "paths": {"relative": positive},
}


def rule_of(path=ACCURACY):
    """signoff/accuracy.toml with every key checked; a missing, unknown or garbled key fails."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RefineError(f"{path}: cannot read the accuracy rule ({error})") from error
    unknown = [name for name in data if name not in KEYS]
    if unknown:
        raise RefineError(f"{path}: unknown section {', '.join(unknown)}")
    for section, keys in KEYS.items():
        found = data.get(section)
        if not isinstance(found, dict):
            raise RefineError(f"{path}: no [{section}] section")
        unknown = [name for name in found if name not in keys]
        if unknown:
            raise RefineError(f"{path}: unknown key {', '.join(f'{section}.{name}' for name in unknown)}")
        for name, valid in keys.items():
            if name not in found:
                raise RefineError(f"{path}: no {section}.{name}")
            try:
                good = valid(found[name])
            except (ValueError, ZeroDivisionError, TypeError):
                good = False
            if not good:
                raise RefineError(f"{path}: {section}.{name} = {found[name]!r} is not valid")
    return data


def bound_of(path=ACCURACY):
    """The unseen-point bound of signoff/accuracy.toml as a function of the figure, in seconds."""
    unseen = rule_of(path)["unseen"]
    relative, absolute = float(unseen["relative"]), float(unseen["absolute_ps"]) * 1e-12
    return lambda value: max(relative * abs(value), absolute)


def share_of(path=ACCURACY):
    """The share of the bound past which a side midpoint or centre splits its interval."""
    return float(rule_of(path)["refine"]["share"])


def centre(index, k):
    return midpoint(index, k)


def cells(index_1, index_2):
    return [(i, j) for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def sides(index_1, index_2, i, j):
    """Midpoints of a cell's sides: two along the related-pin axis, two along the constrained-pin axis."""
    x, y = centre(index_1, i), centre(index_2, j)
    return {1: [(x, index_2[j]), (x, index_2[j + 1])], 2: [(index_1[i], y), (index_1[i + 1], y)]}


def side_ends(index_1, index_2, point, axis):
    """The grid points at the ends of the side whose midpoint is point, and the interval it splits."""
    if axis == 1:
        i = next(k for k in range(len(index_1) - 1) if centre(index_1, k) == point[0])
        return [(index_1[i], point[1]), (index_1[i + 1], point[1])], i
    j = next(k for k in range(len(index_2) - 1) if centre(index_2, k) == point[1])
    return [(point[0], index_2[j]), (point[0], index_2[j + 1])], j


def table_values(figures, index_1, index_2, table):
    values = [[figures.get((x, y), {}).get(table) for y in index_2] for x in index_1]
    return None if any(value is None for row in values for value in row) else values


def why_missing(figures, point, table):
    found = figures.get(point, {})
    return found.get("failed") or found.get(f"{table}_missed") or "no figure"


def side_error(figures, index_1, index_2, i, j, axis, table, bound):
    """Largest share of the bound by which a side midpoint lies off the mean of its side's ends."""
    worst = 0.0
    for point in sides(index_1, index_2, i, j)[axis]:
        ends, _ = side_ends(index_1, index_2, point, axis)
        value = figures.get(point, {}).get(table)
        if value is None:
            return None
        mean = (figures[ends[0]][table] + figures[ends[1]][table]) / 2
        worst = max(worst, abs(value - mean) / bound(value))
    return worst


def refine(index_1, index_2, tables, measure_grid, measure_points, bound, rounds, share, every_side):
    """The grid of one or more tables, refined by rule.

    measure_grid(index_1, index_2) and measure_points(points, index_1, index_2) return
    {(related, constrained): {table: figure or None, "failed": reason, TABLE_missed: reason}}.
    Each round measures the grid and the centre of every cell. With every_side it also measures the
    midpoint of every cell's sides: a side midpoint further than share of the bound from the mean
    of its side's ends splits the interval it lies in, and a centre further than share of the bound
    from the bilinear value splits its cell in the axis whose sides lie furthest off, or in both.
    Without, only a missing centre splits, and the side midpoints of its cell are measured to pick
    the axis. A table that still has an interval to split after the last round is left out with its
    error."""
    index_1, index_2 = sorted(index_1), sorted(index_2)
    history = []
    left_out = {}
    known = {}

    def lose(table, reason):
        left_out.setdefault(table, []).append(reason)

    for number in range(1, rounds + 1):
        known.update(measure_grid(index_1, index_2))
        for table in [table for table in tables if table not in left_out]:
            if table_values(known, index_1, index_2, table) is None:
                for x, y in product(index_1, index_2):
                    if known.get((x, y), {}).get(table) is None:
                        lose(table, f"round {number}: no figure at CLK {x:g} ns, D {y:g} ns: "
                                    f"{why_missing(known, (x, y), table)}")
        centres = {(i, j): (centre(index_1, i), centre(index_2, j)) for i, j in cells(index_1, index_2)}
        every = sorted({point for i, j in centres for axis in (1, 2) for point in sides(index_1, index_2, i, j)[axis]})
        wanted = list(centres.values()) + (every if every_side else [])
        known.update(measure_points([point for point in dict.fromkeys(wanted) if point not in known], index_1, index_2))

        record = {"round": number, "index_1": list(index_1), "index_2": list(index_2), "centres": [],
                  "side_midpoints": [], "sides": [], "splits": {"index_1": [], "index_2": []}}
        misses = []
        missing = {}
        for (i, j), point in centres.items():
            entry = {"related": point[0], "constrained": point[1], "tables": {}}
            for table in [table for table in tables if table not in left_out]:
                value = known.get(point, {}).get(table)
                if value is None:
                    lose(table, f"round {number}: no figure at the centre CLK {point[0]:g} ns, D {point[1]:g} ns: "
                                f"{why_missing(known, point, table)}")
                    continue
                guess = bilinear(index_1, index_2, table_values(known, index_1, index_2, table), *point)
                error = abs(value - guess)
                miss = error > share * bound(value)
                entry["tables"][table] = {"figure": value, "bilinear": guess, "error": error, "bound": bound(value),
                                          "miss": miss}
                if miss:
                    missing.setdefault((i, j), []).append(table)
                    misses.append((table, error / bound(value),
                                   f"at the centre CLK {point[0]:g} ns, D {point[1]:g} ns: {error * 1e12:.2f} ps from "
                                   f"the bilinear value, bound {bound(value) * 1e12:.2f} ps"))
            record["centres"].append(entry)

        if not every_side:
            wanted = sorted({point for i, j in missing for axis in (1, 2) for point in sides(index_1, index_2, i, j)[axis]})
            known.update(measure_points([point for point in wanted if point not in known], index_1, index_2))
            every = wanted

        side_splits = []
        if every_side:
            for point in every:
                axis = 1 if point[0] not in index_1 else 2
                ends, interval = side_ends(index_1, index_2, point, axis)
                entry = {"related": point[0], "constrained": point[1], "axis": axis, "tables": {}}
                for table in [table for table in tables if table not in left_out]:
                    value = known.get(point, {}).get(table)
                    if value is None:
                        lose(table, f"round {number}: no figure at the side midpoint CLK {point[0]:g} ns, "
                                    f"D {point[1]:g} ns: {why_missing(known, point, table)}")
                        continue
                    line = (known[ends[0]][table] + known[ends[1]][table]) / 2
                    error = abs(value - line)
                    miss = error > share * bound(value)
                    entry["tables"][table] = {"figure": value, "line": line, "error": error, "bound": bound(value),
                                              "miss": miss}
                    if miss:
                        side_splits.append((table, axis, interval))
                        misses.append((table, error / bound(value),
                                       f"at the side midpoint CLK {point[0]:g} ns, D {point[1]:g} ns: "
                                       f"{error * 1e12:.2f} ps from the straight line between its ends, bound "
                                       f"{bound(value) * 1e12:.2f} ps"))
                record["side_midpoints"].append(entry)

        written = [table for table in tables if table not in left_out]
        split_1 = {interval for table, axis, interval in side_splits if table in written and axis == 1}
        split_2 = {interval for table, axis, interval in side_splits if table in written and axis == 2}
        missing = {cell: [table for table in names if table in written] for cell, names in missing.items()}
        for (i, j), names in sorted(missing.items()):
            if not names:
                continue
            errors = {1: 0.0, 2: 0.0}
            for axis in (1, 2):
                for table in names:
                    error = side_error(known, index_1, index_2, i, j, axis, table, bound)
                    if error is None:
                        # a side midpoint with no figure: nothing tells the axes apart
                        error = float("inf")
                    errors[axis] = max(errors[axis], error)
            need = {axis for axis in (1, 2) if errors[axis] > share}
            if not need:
                need = {1, 2} if abs(errors[1] - errors[2]) < TIE else {max(errors, key=errors.get)}
            record["sides"].append({"cell": [i, j], "errors": {str(axis): errors[axis] for axis in (1, 2)},
                                    "split": sorted(need)})
            if 1 in need:
                split_1.add(i)
            if 2 in need:
                split_2.add(j)
        misses = [miss for miss in misses if miss[0] in written]
        history.append(record)
        if not split_1 and not split_2:
            break
        if number == rounds:
            for table, _, where in sorted(misses, key=lambda miss: -miss[1]):
                lose(table, f"still missed after round {number} {where}")
            break
        record["splits"] = {"index_1": [centre(index_1, i) for i in sorted(split_1)],
                            "index_2": [centre(index_2, j) for j in sorted(split_2)]}
        index_1 = sorted(set(index_1) | set(record["splits"]["index_1"]))
        index_2 = sorted(set(index_2) | set(record["splits"]["index_2"]))
    return {"index_1": index_1, "index_2": index_2, "rounds": history, "left_out": left_out}
