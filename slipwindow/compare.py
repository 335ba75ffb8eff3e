from . import figures, refine
from .report import CRITERIA, Shipped, finding_rows


def numbers(values):
    return ", ".join(f"{value:g}" for value in values)


def grid_lines(constraint):
    """Each table's grid, and for the full scope each refinement round in brief: the grid, the
    centres and side midpoints tried and missed with the worst of them, and the splits made. Every
    figure of them stays in the measure output."""
    pin = constraint["pin"]
    lines = ["", f"## Grids of pin {pin}"]
    refinement = constraint.get("refinement") or {}
    if "from" in refinement:
        lines += ["", f"Measured on {refinement['from']}; refining a grid is the full scope's decision."]
    lines += ["", f"| table | CLK index (ns) | {pin} index (ns) |", "|---|---|---|"]
    for table, grid in sorted(constraint["grids"].items()):
        lines.append(f"| {table} | {numbers(grid['index_1'])} | {numbers(grid['index_2'])} |")
    screening = constraint.get("screening")
    if screening:
        largest = "none" if screening["largest_ps"] is None else f"{screening['largest_ps']:.3f} ps"
        lines += ["", f"Screening of {', '.join(screening['free'])} at the kit's pairs: the levels "
                      f"{'agree' if screening['agree'] else 'disagree'} (largest difference {largest}, tolerance "
                      f"{screening['tolerance_ps']:g} ps; {screening['reason']}). Off the kit's pairs the grid runs "
                      f"{', '.join(screening['levels'])}."]
    for reason_table, reasons in sorted((constraint.get("left_out") or {}).items()):
        shown = reasons[:3] + ([f"and {len(reasons) - 3} more"] if len(reasons) > 3 else [])
        lines += ["", f"Left out: {pin} {reason_table}: " + "; ".join(shown) + "."]
    if "from" in refinement or not refinement:
        return lines
    share = refine.share_of()
    lines += ["", f"Each table is refined on its own figures. Each round measures the grid, the centre of every cell and "
              f"the midpoint of every side; a side midpoint further than {share:g} of the bound (5 % or 3 ps) from the "
              f"straight line between its side's ends splits its interval, and a centre further than that from the "
              f"bilinear value splits its cell in the axis whose sides lie furthest off.", "",
              f"| table | round | grid | centres | side midpoints | missed | worst error (ps) | its bound (ps) | "
              f"CLK split at (ns) | {pin} split at (ns) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for table, history in sorted(refinement.items()):
        for record in history["rounds"]:
            found = [entry["tables"][table] for entry in record["centres"] if table in entry["tables"]]
            beside = [entry["tables"][table] for entry in record.get("side_midpoints", []) if table in entry["tables"]]
            worst = max(found + beside, key=lambda item: item["error"] / item["bound"], default=None)
            error, bound = ("-", "-") if worst is None else (f"{worst['error'] * 1e12:.2f}", f"{worst['bound'] * 1e12:.2f}")
            lines.append(f"| {table} | {record['round']} | {len(record['index_1'])} x {len(record['index_2'])} | "
                         f"{len(found)} | {len(beside)} | {sum(item['miss'] for item in found + beside)} | {error} | "
                         f"{bound} | {numbers(record['splits']['index_1']) or '-'} | "
                         f"{numbers(record['splits']['index_2']) or '-'} |")
    return lines


def report(kit, corner, measured, command):
    def ps(row, key):
        if row[key] is not None:
            return f"{row[key]:.1f}"
        return "-" if row[f"{key}_state"] == "not measured" else row[f"{key}_state"]

    lines = [f"# {measured['cell']} at {corner}: criteria against the shipped tables", "",
             f"Written by `{command}` (slipwindow/compare.py) from the measure output and the kit's Liberty. Each "
             "row is one curve of the measure stage at a slew pair of the kit's own index, where every criterion is "
             "measured; the Weste-Harris figures of the pairs that the refinement added are in the figure record and "
             "in findings.csv. A criterion is listed as optimistic where the shipped setup or hold is below the "
             "measured one. \"missed\" is a figure whose condition no sample met (Measurement method, Criteria).", "",
             "| pin | side state | case | CLK (ns) | pin (ns) | shipped (ps) | Weste-Harris (ps) | push-out (ps) | pass-fail (ps) | shipped optimistic under |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in finding_rows(figures.record(measured, command, ""), Shipped()):
        if row["at"] != "kit index":
            continue
        lines.append(f"| {row['pin']} | {row['mode']} | {row['case'].replace('_', ' ')} | {row['related_slew']:g} | {row['constrained_slew']:g} | "
                     f"{row['shipped']:.1f} | " + " | ".join(ps(row, key) for key in CRITERIA) + " | "
                     f"{', '.join(name.replace('_', '-') for name in row['optimistic']) or 'none'} |")
    for constraint in measured["constraints"]:
        lines += grid_lines(constraint)
    return "\n".join(lines) + "\n"
