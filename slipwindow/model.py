from .flop import TABLES, other


class ModelError(RuntimeError):
    pass


def curve_label(curve):
    """A curve's side state and Q edge, as the record names the curve that sets an entry."""
    return " ".join(part for part in (curve.get("state", ""), f"Q {curve['q_edge']}") if part)


def expected_states(constraint, point):
    """The side states whose curves every written entry at point must have: every one at the kit's
    pairs and wherever the screening of free levels disagreed, else those that it kept."""
    modes = constraint.get("modes")
    if not modes:
        return None
    screening = constraint.get("screening")
    if screening and screening["agree"] and list(point) not in [list(pair) for pair in screening["pairs"]]:
        return set(screening["levels"])
    found = set()
    for mode in modes:
        free = mode["free"]
        for bits in range(2 ** len(free)):
            levels = {**mode["fixed"], **{pin: (bits >> k) & 1 for k, pin in enumerate(free)}}
            found.add(" ".join(f"{pin}={level}" for pin, level in levels.items()))
    return found


def on_grid(constraint, table, point):
    """Whether a point is on the grid of one table, named "GROUP NAME"; a table with no grid has none."""
    grid = constraint["grids"].get(table)
    return grid is not None and point[0] in grid["index_1"] and point[1] in grid["index_2"]


def constraint_tables(constraint):
    """Weste-Harris figures of every curve, placed in the Liberty table of its case (ns), each
    table on its own grid: a curve's setup figure feeds its setup table only where the point is on
    that table's grid, and its hold figure likewise. Where several side states feed one entry it
    takes the largest, and set_by names the curves that gave it. A table with a grid point that has
    no figure, missed or from a failed job in any side state, or that the measure stage left out,
    is left out with the reasons and never filled."""
    tables, reasons, found = {}, {}, {}
    for curve in constraint["curves"]:
        edge = curve.get("edge", curve["q_edge"])
        point = (curve["related_slew"], curve["constrained_slew"])
        for side in ("setup", "hold"):
            case = f"setup_{edge}" if side == "setup" else f"hold_{other(edge)}"
            if "failed" not in curve and curve[side]["case"] != case:
                raise ModelError(f"the {side} case {curve[side]['case']} of a curve of {constraint['pin']} does not "
                                 f"follow from its setup edge {edge}")
            group, name = TABLES[case]
            if not on_grid(constraint, f"{group} {name}", point):
                continue
            grid = constraint["grids"][f"{group} {name}"]
            index_1, index_2 = grid["index_1"], grid["index_2"]
            i, j = index_1.index(point[0]), index_2.index(point[1])
            table = tables.setdefault(group, {}).setdefault(
                name, {"index_1": index_1, "index_2": index_2, "values": [[None] * len(index_2) for _ in index_1],
                       "set_by": [[[] for _ in index_2] for _ in index_1]})
            found.setdefault((group, name, i, j), set()).add(curve.get("state", ""))
            figure = None if "failed" in curve else curve[side]["weste_harris"]
            if figure is None:
                why = curve["failed"] if "failed" in curve else curve[side].get("missed", {}).get("weste_harris", "no figure")
                state = f" {curve['state']}" if curve.get("state") else ""
                reasons.setdefault((group, name), []).append(
                    f"CLK {curve['related_slew']} ns, {constraint['pin']} {curve['constrained_slew']} ns{state}: {why}")
                table["values"][i][j] = float("nan")
                continue
            entry = figure * 1e9
            if table["values"][i][j] is None or entry > table["values"][i][j]:
                table["values"][i][j] = entry
                table["set_by"][i][j] = [curve_label(curve)]
            elif entry == table["values"][i][j]:
                table["set_by"][i][j].append(curve_label(curve))
    for key, why in constraint.get("left_out", {}).items():
        group, name = key.split()
        reasons.setdefault((group, name), []).extend(why)
    for group, name in TABLES.values():
        if (group, name) in reasons:
            continue
        if f"{group} {name}" not in constraint["grids"]:
            raise ModelError(f"{group} {name} of {constraint['pin']} has no grid and no reason to leave it out")
        if name not in tables.get(group, {}):
            raise ModelError(f"{group} {name} of {constraint['pin']} has a grid and no curve on it")
    for group, named in tables.items():
        for name, table in named.items():
            if (group, name) in reasons:
                continue
            if any(value is None for row in table["values"] for value in row):
                raise ModelError(f"{group} {name} of {constraint['pin']} has grid points with no curve")
            for i, x in enumerate(table["index_1"]):
                for j, y in enumerate(table["index_2"]):
                    wanted = expected_states(constraint, (x, y))
                    if wanted is not None and not wanted <= found[(group, name, i, j)]:
                        missing = ", ".join(sorted(wanted - found[(group, name, i, j)]))
                        raise ModelError(f"{group} {name} of {constraint['pin']} at CLK {x:g} ns, "
                                         f"{constraint['pin']} {y:g} ns has no curve of {missing}")
    written = {group: {name: table for name, table in named.items() if (group, name) not in reasons}
               for group, named in tables.items()}
    return {group: named for group, named in written.items() if named}, reasons
