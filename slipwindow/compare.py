from . import figures
from .report import CRITERIA, Shipped, finding_rows


def numbers(values):
    return ", ".join(f"{value:g}" for value in values)


def grid_lines(constraint):
    """The grids of each Q edge, and for the full scope each refinement round: the centres tried
    with their errors, the side midpoints measured and the splits made."""
    pin = constraint["pin"]
    lines = ["", f"## Grids of pin {pin}", ""]
    refinement = constraint.get("refinement") or {}
    if "from" in refinement:
        lines.append(f"Measured on {refinement['from']}; refining a grid is the full scope's decision.")
    lines += ["", f"| {pin}'s setup move | CLK index (ns) | {pin} index (ns) |", "|---|---|---|"]
    for q_edge, grid in sorted(constraint["grids"].items()):
        lines.append(f"| {q_edge} | {numbers(grid['index_1'])} | {numbers(grid['index_2'])} |")
    screening = constraint.get("screening")
    if screening:
        largest = "none" if screening["largest_ps"] is None else f"{screening['largest_ps']:.3f} ps"
        lines += ["", f"Screening of {', '.join(screening['free'])} at the kit's pairs: the levels "
                      f"{'agree' if screening['agree'] else 'disagree'} (largest difference {largest}, tolerance "
                      f"{screening['tolerance_ps']:g} ps; {screening['reason']}). Off the kit's pairs the grid runs "
                      f"{', '.join(screening['levels'])}."]
    for reason_table, reasons in sorted((constraint.get("left_out") or {}).items()):
        lines.append("")
        lines.append(f"Left out: {pin} {reason_table}: " + "; ".join(reasons) + ".")
    if "from" in refinement or not refinement:
        return lines
    lines += ["", "Each round measures the grid and the centre of every cell. A centre further than 0.8 of the "
              "bound (5 % or 3 ps) from the bilinear value of a written table misses; each missing cell is split "
              "at its centre in the axis whose side midpoints need it (errors as a share of the bound).", "",
              f"| setup move | round | CLK (ns) | {pin} (ns) | table | figure (ps) | bilinear (ps) | error (ps) | bound (ps) | miss |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    splits = []
    for q_edge, history in sorted(refinement.items()):
        for record in history["rounds"]:
            for entry in record["centres"]:
                for table, found in sorted(entry["tables"].items()):
                    lines.append(f"| {q_edge} | {record['round']} | {entry['related']:g} | {entry['constrained']:g} | "
                                 f"{table} | {found['figure'] * 1e12:.1f} | {found['bilinear'] * 1e12:.2f} | "
                                 f"{found['error'] * 1e12:.2f} | {found['bound'] * 1e12:.2f} | {'yes' if found['miss'] else 'no'} |")
            for side in record["sides"]:
                i, j = side["cell"]
                splits.append(f"| {q_edge} | {record['round']} | {record['index_1'][i]:g} to {record['index_1'][i + 1]:g} | "
                              f"{record['index_2'][j]:g} to {record['index_2'][j + 1]:g} | {side['errors']['1']:.2f} | "
                              f"{side['errors']['2']:.2f} | {', '.join('CLK' if axis == 1 else pin for axis in side['split'])} |")
    lines += ["", f"| setup move | round | missing cell, CLK (ns) | {pin} (ns) | CLK side error | {pin} side error | split |",
              "|---|---|---|---|---|---|---|"]
    lines += splits or ["| | | no cell missed | | | | |"]
    return lines


def report(kit, corner, measured, command):
    def ps(row, key):
        if row[key] is not None:
            return f"{row[key]:.1f}"
        return "-" if row[f"{key}_state"] == "not measured" else row[f"{key}_state"]

    lines = [f"# {measured['cell']} at {corner}: criteria against the shipped tables", "",
             f"Written by `{command}` from the measure output and the kit's Liberty. Each row is one curve "
             "of the measure stage; the shipped value is the kit's table at the same index (interpolated "
             "where the index is not on the kit's grid, marked *). A criterion is listed as optimistic where "
             "the shipped setup or hold is below the measured one. \"missed\" is a figure whose condition "
             "no sample met (Measurement method, Criteria); \"-\" a criterion not measured at a pair that the refinement "
             "added, where only the Weste-Harris figures feed the tables.", "",
             "| pin | side state | case | CLK (ns) | pin (ns) | shipped (ps) | Weste-Harris (ps) | push-out (ps) | pass-fail (ps) | shipped optimistic under |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in finding_rows(figures.record(measured, command, ""), Shipped()):
        mark = "" if row["at"] == "kit index" else "*"
        lines.append(f"| {row['pin']} | {row['mode']} | {row['case'].replace('_', ' ')} | {row['related_slew']:g} | {row['constrained_slew']:g} | "
                     f"{row['shipped']:.1f}{mark} | " + " | ".join(ps(row, key) for key in CRITERIA) + " | "
                     f"{', '.join(name.replace('_', '-') for name in row['optimistic']) or 'none'} |")
    for constraint in measured["constraints"]:
        lines += grid_lines(constraint)
    return "\n".join(lines) + "\n"
