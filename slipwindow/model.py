from .flop import CASES, TABLES


class ModelError(RuntimeError):
    pass


def constraint_tables(constraint):
    """Weste-Harris figures of every curve, placed in the Liberty table of its case (ns), each
    table on the grid of its Q edge. A table with a grid point that has no figure, missed or from
    a failed job, or that the measure stage left out, is left out with the reasons and never
    filled."""
    tables, reasons = {}, {}
    for curve in constraint["curves"]:
        grid = constraint["grids"][curve["q_edge"]]
        index_1, index_2 = grid["index_1"], grid["index_2"]
        i = index_1.index(curve["related_slew"])
        j = index_2.index(curve["constrained_slew"])
        for side in ("setup", "hold"):
            group, name = TABLES[CASES[curve["q_edge"]][side][0]]
            table = tables.setdefault(group, {}).setdefault(
                name, {"index_1": index_1, "index_2": index_2, "values": [[None] * len(index_2) for _ in index_1]})
            figure = None if "failed" in curve else curve[side]["weste_harris"]
            if figure is None:
                why = curve["failed"] if "failed" in curve else curve[side].get("missed", {}).get("weste_harris", "no figure")
                reasons.setdefault((group, name), []).append(
                    f"CLK {curve['related_slew']} ns, D {curve['constrained_slew']} ns: {why}")
                continue
            table["values"][i][j] = figure * 1e9
    for key, why in constraint.get("left_out", {}).items():
        group, name = key.split()
        reasons.setdefault((group, name), []).extend(why)
    for group, named in tables.items():
        for name, table in named.items():
            if any(value is None for row in table["values"] for value in row) and (group, name) not in reasons:
                raise ModelError(f"{group} {name} of {constraint['pin']} has grid points with no curve")
    written = {group: {name: table for name, table in named.items() if (group, name) not in reasons}
               for group, named in tables.items()}
    return {group: named for group, named in written.items() if named}, reasons
