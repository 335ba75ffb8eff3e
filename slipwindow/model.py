from .flop import TABLES


class ModelError(RuntimeError):
    pass


def constraint_tables(constraint):
    """Weste-Harris figures of every curve, placed in the Liberty table of its case (ns)."""
    index_1, index_2 = constraint["index_1"], constraint["index_2"]
    tables = {}
    for curve in constraint["curves"]:
        if "failed" in curve:
            raise ModelError(f"curve {curve['q_edge']} at {curve['related_slew']}/{curve['constrained_slew']} failed: {curve['failed']}")
        i = index_1.index(curve["related_slew"])
        j = index_2.index(curve["constrained_slew"])
        for side in ("setup", "hold"):
            group, name = TABLES[curve[side]["case"]]
            table = tables.setdefault(group, {}).setdefault(name, [[None] * len(index_2) for _ in index_1])
            table[i][j] = curve[side]["weste_harris"] * 1e9
    for group, named in tables.items():
        for name, table in named.items():
            if any(value is None for row in table for value in row):
                raise ModelError(f"{group} {name} of {constraint['pin']} has grid points with no curve")
    return tables
