import tomllib
from itertools import product
from pathlib import Path

from .table import bilinear, midpoint

ROOT = Path(__file__).resolve().parent.parent
ACCURACY = ROOT / "signoff" / "accuracy.toml"

# a centre further than this share of the accuracy bound from the bilinear value splits its cell
SHARE = 0.8

# refinement rounds of the full scope
ROUNDS = 8

# side errors closer than this share of the bound cannot tell the axes apart (0.3 ps at the 3 ps
# bound, under the 0.5 ps resolution of the figures), so both axes are split
TIE = 0.1


class RefineError(RuntimeError):
    pass


def bound_of(path=ACCURACY):
    """The unseen-point bound of signoff/accuracy.toml as a function of the figure, in seconds."""
    try:
        unseen = tomllib.loads(Path(path).read_text())["unseen"]
        relative, absolute = float(unseen["relative"]), float(unseen["absolute_ps"]) * 1e-12
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise RefineError(f"{path}: cannot read the unseen bound ({error})") from error
    return lambda value: max(relative * abs(value), absolute)


def centre(index, k):
    return midpoint(index, k)


def cells(index_1, index_2):
    return [(i, j) for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def sides(index_1, index_2, i, j):
    """Midpoints of a cell's sides: two along the related-pin axis, two along the constrained-pin axis."""
    x, y = centre(index_1, i), centre(index_2, j)
    return {1: [(x, index_2[j]), (x, index_2[j + 1])], 2: [(index_1[i], y), (index_1[i + 1], y)]}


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
        if axis == 1:
            ends = [(index_1[i], point[1]), (index_1[i + 1], point[1])]
        else:
            ends = [(point[0], index_2[j]), (point[0], index_2[j + 1])]
        value = figures.get(point, {}).get(table)
        if value is None:
            return None
        mean = (figures[ends[0]][table] + figures[ends[1]][table]) / 2
        worst = max(worst, abs(value - mean) / bound(value))
    return worst


def refine(index_1, index_2, tables, measure_grid, measure_points, bound, rounds=ROUNDS):
    """The grid of one Q edge's setup and hold tables, refined by rule.

    measure_grid(index_1, index_2) and measure_points(points, index_1, index_2) return
    {(related, constrained): {table: figure or None, "failed": reason, TABLE_missed: reason}} in
    seconds. Each round measures the grid and the centre of every cell; a cell whose centre lies
    further than SHARE of the bound from the bilinear value of a written table misses, and each
    missing cell is split at its centre in the axis or axes that need it, judged by its side
    midpoints. A table that still misses after the last round is left out with its error."""
    index_1, index_2 = sorted(index_1), sorted(index_2)
    history = []
    left_out = {}
    known = {}
    for number in range(1, rounds + 1):
        known.update(measure_grid(index_1, index_2))
        written = [table for table in tables if table not in left_out]
        for table in written:
            if table_values(known, index_1, index_2, table) is None:
                points = [point for point in product(index_1, index_2) if known.get(point, {}).get(table) is None]
                left_out[table] = [f"round {number}: no figure at CLK {x:g} ns, D {y:g} ns: {why_missing(known, (x, y), table)}"
                                   for x, y in points]
        written = [table for table in tables if table not in left_out]
        centres = {(i, j): (centre(index_1, i), centre(index_2, j)) for i, j in cells(index_1, index_2)}
        known.update(measure_points([point for point in centres.values() if point not in known], index_1, index_2))

        record = {"round": number, "index_1": list(index_1), "index_2": list(index_2), "centres": [], "sides": [],
                  "splits": {"index_1": [], "index_2": []}}
        missing = {}
        for (i, j), point in centres.items():
            entry = {"related": point[0], "constrained": point[1], "tables": {}}
            for table in written:
                value = known.get(point, {}).get(table)
                if value is None:
                    left_out.setdefault(table, []).append(
                        f"round {number}: no figure at the centre CLK {point[0]:g} ns, D {point[1]:g} ns: "
                        f"{why_missing(known, point, table)}")
                    continue
                guess = bilinear(index_1, index_2, table_values(known, index_1, index_2, table), *point)
                error, limit = abs(value - guess), SHARE * bound(value)
                entry["tables"][table] = {"figure": value, "bilinear": guess, "error": error, "bound": bound(value),
                                          "miss": error > limit}
                if error > limit:
                    missing.setdefault((i, j), []).append(table)
            record["centres"].append(entry)
        history.append(record)
        written = [table for table in tables if table not in left_out]
        missing = {cell: [table for table in names if table in written] for cell, names in missing.items()}
        missing = {cell: names for cell, names in missing.items() if names}
        if not missing:
            break
        if number == rounds:
            for cell, names in missing.items():
                point = centres[cell]
                for table in names:
                    found = next(entry for entry in record["centres"] if (entry["related"], entry["constrained"]) == point)
                    figures = found["tables"][table]
                    left_out.setdefault(table, []).append(
                        f"still missed after round {number} at the centre CLK {point[0]:g} ns, D {point[1]:g} ns: "
                        f"{figures['error'] * 1e12:.2f} ps from the bilinear value, bound {figures['bound'] * 1e12:.2f} ps")
            break

        wanted = sorted({point for i, j in missing for axis in (1, 2) for point in sides(index_1, index_2, i, j)[axis]})
        known.update(measure_points([point for point in wanted if point not in known], index_1, index_2))
        split_1, split_2 = set(), set()
        for (i, j), names in sorted(missing.items()):
            errors = {1: 0.0, 2: 0.0}
            for axis in (1, 2):
                for table in names:
                    error = side_error(known, index_1, index_2, i, j, axis, table, bound)
                    if error is None:
                        # a side midpoint with no figure: nothing tells the axes apart
                        error = float("inf")
                    errors[axis] = max(errors[axis], error)
            need = {axis for axis in (1, 2) if errors[axis] > SHARE}
            if not need:
                need = {1, 2} if abs(errors[1] - errors[2]) < TIE else {max(errors, key=errors.get)}
            record["sides"].append({"cell": [i, j], "errors": {str(axis): errors[axis] for axis in (1, 2)},
                                    "split": sorted(need)})
            if 1 in need:
                split_1.add(i)
            if 2 in need:
                split_2.add(j)
        record["splits"] = {"index_1": [centre(index_1, i) for i in sorted(split_1)],
                            "index_2": [centre(index_2, j) for j in sorted(split_2)]}
        index_1 = sorted(set(index_1) | set(record["splits"]["index_1"]))
        index_2 = sorted(set(index_2) | set(record["splits"]["index_2"]))
    return {"index_1": index_1, "index_2": index_2, "rounds": history, "left_out": left_out}
