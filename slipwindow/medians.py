import argparse
import csv
import json
import math
import re
import shlex
import statistics
import sys
from pathlib import Path

from .files import read_json

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
FIGURE = re.compile(r"kit_median_error_(.+)_(plain|extracted|constraints)_pct")
CSV_NAME = re.compile(r"reference\.(.+)\.csv")


class MediansError(RuntimeError):
    pass


def tolerance(figure):
    """Allowed gap in percentage points between signoff's median and the one from its CSV. own_ps and
    kit_ps carry six significant digits, which moves an entry's error by at most 1e-5 (1 + error);
    twice that is allowed."""
    return 2e-3 * (1 + abs(figure) / 100)


def median(errors):
    return 100 * statistics.median(errors)


def read_rows(path):
    """Every row of one reference CSV with its relative error against the kit, |own - kit| / |kit|."""
    try:
        stream = open(path, newline="")
    except OSError as error:
        raise MediansError(f"{path} can't be read: {error.strerror}") from None
    try:
        with stream:
            return rows_of(path, csv.DictReader(stream))
    except (UnicodeDecodeError, csv.Error) as error:
        raise MediansError(f"{path} is not a readable CSV: {error}") from None


def rows_of(path, reader):
    rows = []
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise MediansError(f"{path} has no column {', '.join(missing)}")
    for row in reader:
        number = reader.line_num
        if None in row or None in row.values():
            raise MediansError(f"{path} line {number} has {len(reader.fieldnames)} columns in its header "
                               "and another count in the row")
        if not row["cell"] or not row["index"]:
            raise MediansError(f"{path} line {number} names no cell or index")
        if row["table"] not in DELAYS + CONSTRAINTS:
            raise MediansError(f"{path} line {number} has table {row['table']!r}, which is neither a delay, "
                               "a slew nor a constraint")
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except ValueError:
            raise MediansError(f"{path} line {number} has own_ps {row['own_ps']!r} and kit_ps {row['kit_ps']!r}, "
                               "which are not both numbers") from None
        if not (math.isfinite(own) and math.isfinite(kit)):
            raise MediansError(f"{path} line {number} has a value that is not finite")
        if kit == 0:
            raise MediansError(f"{path} line {number} has kit_ps 0, so its relative error is undefined")
        rows.append({**row, "error": abs(own - kit) / abs(kit)})
    return rows


def read_report(folder):
    path = folder / "report.json"
    report = read_json(path, MediansError)
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) or not report.get("name"):
        raise MediansError(f"{path} has no name or figures")
    reference = (report.get("checks") or {}).get("reference")
    if not isinstance(reference, dict):
        raise MediansError(f"{path} holds no reference check; run signoff with it")
    return report, reference


def corners_of(folder, report, reference):
    """Each compared corner: its delay figure and kind, its constraint figure, and its rows."""
    figures = {}
    for name, value in report["figures"].items():
        if match := FIGURE.fullmatch(name):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MediansError(f"{folder / 'report.json'} gives {name} as {value!r}")
            figures.setdefault(match[1], {})[match[2]] = (name, value)
    files = {match[1]: path for path in sorted((folder / "models").glob("reference.*.csv"))
             if (match := CSV_NAME.fullmatch(path.name))}
    if not figures and not files:
        raise MediansError(f"{folder} holds no kit median and no reference CSV; signoff's reference check was "
                           f"{reference.get('status')}")
    if stray := sorted(files.keys() - figures.keys()):
        raise MediansError(f"{files[stray[0]]} has no kit median of corner {stray[0]} in {folder / 'report.json'}")

    statuses = {item.get("name"): item.get("status") for item in reference.get("items") or []}
    corners = []
    for corner, found in figures.items():
        kinds = [kind for kind in ("plain", "extracted") if kind in found]
        if not kinds:
            raise MediansError(f"{folder / 'report.json'} gives corner {corner} a constraints median and no "
                               "delay median")
        if len(kinds) > 1:
            # signoff pools the cells by their netlists, which the CSV does not name
            raise MediansError(f"{folder / 'report.json'} splits corner {corner} into plain and extracted cells, "
                               "and the CSV does not say which cell is which")
        if corner not in files:
            raise MediansError(f"{folder / 'models' / f'reference.{corner}.csv'} is missing")
        item = f"{corner}/{kinds[0]}"
        if item not in statuses:
            raise MediansError(f"{folder / 'report.json'} has no reference item {item}")

        rows = read_rows(files[corner])
        delays = [row for row in rows if row["table"] in DELAYS]
        constraints = [row for row in rows if row["table"] in CONSTRAINTS]
        if not delays:
            raise MediansError(f"{files[corner]} has no delay or slew row")
        if bool(constraints) != ("constraints" in found):
            raise MediansError(f"{files[corner]} has {len(constraints)} constraint rows, and {folder / 'report.json'} "
                               f"{'gives' if 'constraints' in found else 'gives no'} constraints median for {corner}")

        pools = [("delays", found[kinds[0]], delays)]
        if constraints:
            pools.append(("constraints", found["constraints"], constraints))
        for label, (name, value), pool in pools:
            again = median([row["error"] for row in pool])
            if abs(again - value) > tolerance(value):
                raise MediansError(f"{name} is {value:.4f} % in {folder / 'report.json'} and {again:.4f} % from the "
                                   f"{len(pool)} {label} rows of {files[corner]}; the CSV is not the one behind the figure")
        corners.append({"corner": corner, "kind": kinds[0], "status": statuses[item], "file": files[corner],
                        "delay_figure": found[kinds[0]], "delays": delays,
                        "constraint_figure": found.get("constraints"), "constraints": constraints})
    return corners


def read_run(folder):
    if not folder.is_dir():
        raise MediansError(f"{folder} is not a folder; run signoff first")
    report, reference = read_report(folder)
    configuration = Path("signoff") / f"{report['name']}.toml"
    if not configuration.is_file():
        raise MediansError(f"{folder} is signoff's run {report['name']}, whose configuration {configuration} "
                           "is missing from the project")
    return {"folder": folder, "report": report, "reference": reference, "configuration": configuration,
            "corners": corners_of(folder, report, reference)}


def cell_medians(rows, keys):
    """(cell, key) -> (median error in %, entries), with key None for all of a cell's rows."""
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], None), []).append(row["error"])
        groups.setdefault((row["cell"], keys(row)), []).append(row["error"])
    return {group: (median(errors), len(errors)) for group, errors in groups.items()}


def shown(found):
    return f"{found[0]:.2f} ({found[1]})" if found else "none"


def run_lines(run, commit):
    report = run["report"]
    lines = [f"## {report['name']}", "",
             f"Read from {run['folder']}, written by signoff {report.get('version', '(version not given)')} with the "
             f"configuration {run['configuration']} at commit {commit} (verdict {report.get('verdict')}).", ""]
    inputs = report.get("inputs") or {}
    if inputs:
        lines += ["| library | sha256 |", "|---|---|"]
        lines += [f"| {path} | {digest[:16]} |" for path, digest in inputs.items()]
        lines.append("")
    notes = run["reference"].get("notes") or []
    if notes:
        lines += ["signoff's notes on the reference check:", ""] + [f"- {note}" for note in notes] + [""]

    for corner in run["corners"]:
        name, value = corner["delay_figure"]
        lines += [f"### {report['name']} at {corner['corner']}", "",
                  "| figure | signoff (%) | from the CSV (%) | entries | signoff item |", "|---|---|---|---|---|",
                  f"| {name} | {value:.3f} | {median([row['error'] for row in corner['delays']]):.3f} | "
                  f"{len(corner['delays'])} | {corner['corner']}/{corner['kind']}: {corner['status']} |"]
        if corner["constraint_figure"]:
            name, value = corner["constraint_figure"]
            lines.append(f"| {name} | {value:.3f} | {median([row['error'] for row in corner['constraints']]):.3f} | "
                         f"{len(corner['constraints'])} | recorded, not judged |")

        found = cell_medians(corner["delays"], lambda row: row["table"])
        lines += ["", "Delays and slews, median error in % with the count of entries in parentheses:", "",
                  "| cell | all | " + " | ".join(DELAYS) + " |", "|---|---" + "|---" * len(DELAYS) + "|"]
        for cell in sorted({cell for cell, _ in found}):
            lines.append(f"| {cell} | {shown(found[cell, None])} | "
                         + " | ".join(shown(found.get((cell, table))) for table in DELAYS) + " |")

        if corner["constraints"]:
            found = cell_medians(corner["constraints"], lambda row: (row["timing_type"], row["table"]))
            lines += ["", "Constraints:", "", "| cell | timing type | table | entries | median error (%) |",
                      "|---|---|---|---|---|"]
            for cell in sorted({cell for cell, _ in found}):
                error, count = found[cell, None]
                lines.append(f"| {cell} | all | all | {count} | {error:.2f} |")
                for key in sorted(key for other, key in found if other == cell and key):
                    error, count = found[cell, key]
                    lines.append(f"| {cell} | {key[0]} | {key[1]} | {count} | {error:.2f} |")
        lines.append("")
    return lines


def write(runs, commit, out, command=None):
    lines = ["# Median errors against the kits' tables", ""]
    if command:
        lines += [f"Written by `{command}` from signoff's out folders.", ""]
    lines += ["signoff's reference check takes the median error of the written delays and slews against the kit's "
              "tables of a corner, over all cells, and judges it against the bound for plain or extracted netlists. "
              "Constraints are pooled apart and only recorded. Each entry's error below is |own − kit| / |kit| from "
              "the own_ps and kit_ps columns of signoff's models/reference.CORNER.csv, split by cell, and the median "
              "of all the rows agrees with signoff's figure to the CSV's six significant digits.", ""]
    for run in runs:
        lines += run_lines(run, commit)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip("\n") + "\n")
    out.with_suffix(".json").write_text(json.dumps(record(runs, commit, command), indent=1) + "\n")


def record(runs, commit, command):
    """The figures of the summary for slipwindow report: each cell's median delay error with
    signoff's pooled and constraint medians."""
    found = {"generator": "slipwindow/medians.py", "command": command or "slipwindow medians", "runs": []}
    for run in runs:
        report = run["report"]
        corners = []
        for corner in run["corners"]:
            cells = cell_medians(corner["delays"], lambda row: row["table"])
            corners.append({"corner": corner["corner"], "kind": corner["kind"], "status": corner["status"],
                            "delay_figure": list(corner["delay_figure"]),
                            "constraint_figure": list(corner["constraint_figure"]) if corner["constraint_figure"] else None,
                            "cells": {cell: {"median": round(value[0], 4), "entries": value[1]}
                                      for (cell, key), value in sorted(cells.items(), key=lambda item: item[0][0]) if key is None}})
        found["runs"].append({"name": report["name"], "configuration": run["configuration"].as_posix(),
                              "commit": commit, "signoff": report.get("version"), "verdict": report.get("verdict"),
                              "corners": corners})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="slipwindow medians",
                                     description="per-cell median errors against the kit, from signoff's reference check")
    parser.add_argument("--signoff", action="append", required=True, type=Path,
                        help="signoff's out folder (build/signoff/NAME); repeat for each kit")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--commit", required=True, help="the commit that signoff judged")
    arguments = parser.parse_args(argv)

    try:
        runs = [read_run(folder) for folder in arguments.signoff]
        names = [run["report"]["name"] for run in runs]
        if len(set(names)) < len(names):
            raise MediansError(f"two folders hold signoff's run of the same name ({', '.join(names)})")
        command = "slipwindow medians " + " ".join(shlex.quote(word) for word in (sys.argv[1:] if argv is None else argv))
        write(runs, arguments.commit, arguments.out, command)
    except MediansError as error:
        print(f"slipwindow medians: {error}", file=sys.stderr)
        return 2
    print(f"slipwindow medians: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
