import argparse
import csv
import math
import re
import sys
from pathlib import Path

from . import figures, twins
from .files import read_json
from .flop import TABLES, other, q_edge_of, state_label
from .kit import KITS, KitError, cell_group, read_cell, read_header, side_states
from .model import curve_label, on_grid
from .table import bilinear

CRITERIA = figures.CRITERIA
NAMES = {"weste_harris": "Weste-Harris", "pushout": "push-out", "pass_fail": "pass-fail"}
ORDER = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
BIN_PS = 25
WORST = 5
COLUMNS = ("kit", "corner", "cell", "pin", "mode", "sets_entry", "related_pin", "timing_type", "table",
           "related_slew_ns", "constrained_slew_ns", "shipped_ps", "shipped_at", *(f"{key}_ps" for key in CRITERIA),
           "optimistic_under", "note")
TWIN_COLUMNS = ("corner", "hd_cell", "hdll_cell", "pin", "timing_type", "table", "related_physical_ns",
                "constrained_physical_ns", "hd_related_index", "hd_constrained_index", "hdll_related_index",
                "hdll_constrained_index", "hd_shipped_ps", "hdll_shipped_ps", "hdll_shipped_at", "shipped_difference_ps",
                *(f"{side}_{key}_ps" for key in CRITERIA for side in ("hd", "hdll", "difference")),
                "hd_weste_harris_set_by", "hdll_weste_harris_set_by")
# a twin's measured slews are matched to hd's physical slews to this many ns
SLEW_MATCH = 1e-9
PLAIN_MODES = [{"name": "", "fixed": {}, "free": [], "polarity": 1}]


class ReportError(RuntimeError):
    pass


def label(case):
    return case.replace("_", " ")


def ps_text(value):
    return "" if value is None else f"{value:.2f}"


# records and shipped tables

def shipped_tables(kit, corner, cell, pin, liberty=None):
    """The kit's setup and hold tables of one pin, by (timing type, table name), in ns."""
    group = cell_group(kit, corner, cell, liberty)
    found = {}
    for pin_group in group.get_groups("pin"):
        if str(pin_group.args[0]).strip('"') != pin:
            continue
        for timing in pin_group.get_groups("timing"):
            kind = str(timing["timing_type"]).strip('"')
            for name in ("rise_constraint", "fall_constraint"):
                table = timing.get_groups(name)
                if table and (kind, name) in found:
                    raise ValueError(f"more than one {kind} {name} table")
                if table:
                    found[(kind, name)] = (list(table[0].get_array("index_1")[0]),
                                           list(table[0].get_array("index_2")[0]),
                                           table[0].get_array("values").tolist())
    return found


def load_records(root):
    paths = sorted(Path(root).glob("*/*/*.figures.json"))
    if not paths:
        raise ReportError(f"{root} holds no figure record (KIT/CORNER/CELL.figures.json)")
    for fragment in sorted(Path(root).glob("*/*/*.lib")):
        if fragment.stem != fragment.parent.name and not fragment.with_suffix(".figures.json").is_file():
            raise ReportError(f"{fragment} has no figure record beside it")
    records, seen = [], {}
    for path in paths:
        try:
            record = figures.read(path)
        except figures.FiguresError as error:
            raise ReportError(str(error)) from None
        if record["kit"] not in KITS:
            raise ReportError(f"{path}: kit {record['kit']!r} is not one of {', '.join(KITS)}")
        key = (record["kit"], record["corner"], record["cell"])
        if list(key) != [path.parent.parent.name, path.parent.name, path.name.removesuffix(".figures.json")]:
            raise ReportError(f"{path} holds the figures of {' '.join(key)}")
        if key in seen:
            raise ReportError(f"{path} and {seen[key]} are both records of {' '.join(key)}")
        seen[key] = path
        record["path"] = path
        records.append(record)
    return records


class Shipped:
    """The kits' shipped constraint tables and headers, read once each."""

    def __init__(self, liberty=None):
        self.liberty = liberty or {}
        self.tables = {}
        self.headers = {}

    def header(self, kit, corner):
        if (kit, corner) not in self.headers:
            try:
                header = read_header(kit, corner, self.liberty.get((kit, corner)))
            except KitError as error:
                raise ReportError(f"the shipped {kit} library at {corner}: {error}") from None
            if header.get("time_unit") != "1ns":
                raise ReportError(f"the shipped {kit} library at {corner} has time_unit {header.get('time_unit')!r}, "
                                  "not 1ns")
            self.headers[kit, corner] = header
        return self.headers[kit, corner]

    def load(self, kit, corner, cell):
        """The Q load of the constraint benches, the first load of the cell's first delay table."""
        try:
            return read_cell(kit, corner, cell, self.liberty.get((kit, corner)))["delays"][0]["index_2"][0]
        except (KitError, IndexError) as error:
            raise ReportError(f"the shipped {kit} library at {corner}, {cell}: {error}") from None

    def table(self, kit, corner, cell, pin, case):
        key = (kit, corner, cell, pin)
        if key not in self.tables:
            self.header(kit, corner)
            try:
                self.tables[key] = shipped_tables(kit, corner, cell, pin, self.liberty.get((kit, corner)))
            except (KitError, ValueError, IndexError) as error:
                raise ReportError(f"the shipped {kit} library at {corner}, {cell} pin {pin}: {error}") from None
        found = self.tables[key].get(TABLES[case])
        if found is None:
            raise ReportError(f"the shipped {kit} library at {corner} has no {' '.join(TABLES[case])} table of "
                              f"{cell} pin {pin}")
        return found


def shipped_at(table, x, y):
    """The shipped value in ps at (x, y), and where it came from; None outside the table."""
    index_1, index_2, values = table
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        return None, "outside the shipped table"
    value = round(bilinear(index_1, index_2, values, x, y) * 1e3, 6)
    return value, "kit index" if x in index_1 and y in index_2 else "interpolated"


def measured(curve, side, key):
    """One criterion of one side of a curve in ps, or None with the reason."""
    if "failed" in curve:
        return None, "failed", curve["failed"]
    value = curve[side][key]
    if value is not None:
        return round(value * 1e12, 3), "", ""
    reason = (curve[side].get("missed") or {}).get(key)
    if reason:
        return None, "missed", reason
    return None, "not measured", ""


# side states

def curve_case(curve, side):
    """The case of one side of a curve, named by the constrained pin's own move; a failed curve
    keeps no sides, so its cases follow from the edge of the pin's setup move."""
    if "failed" in curve:
        edge = curve.get("edge", curve["q_edge"])
        return f"setup_{edge}" if side == "setup" else f"hold_{other(edge)}"
    return curve[side]["case"]


def mode_of(curve):
    return f"{curve['state']}, Q {curve['q_edge']}" if curve.get("state") else "-"


def has_sides(constraint):
    return any(curve.get("state") for curve in constraint["curves"])


def check_modes(constraint, where):
    """The pin's modes, checked; a record written before modes existed has one plain mode."""
    if "modes" not in constraint:
        return PLAIN_MODES
    modes = constraint["modes"]
    if not isinstance(modes, list) or not modes:
        raise ReportError(f"{where}: modes is {modes!r}, not a list of modes")
    for mode in modes:
        if not isinstance(mode, dict) or not (
                isinstance(mode.get("name"), str)
                and isinstance(mode.get("fixed"), dict) and all(level in (0, 1) for level in mode["fixed"].values())
                and isinstance(mode.get("free"), list) and all(isinstance(pin, str) for pin in mode["free"])
                and mode.get("polarity") in (1, -1) and not isinstance(mode["polarity"], bool)):
            raise ReportError(f"{where}: the mode {mode!r} is garbled")
    if not isinstance(constraint.get("mode"), str) or constraint["mode"] != " | ".join(mode["name"] for mode in modes):
        raise ReportError(f"{where}: mode {constraint.get('mode')!r} does not join the names of its modes")
    return modes


def check_curve(curve, modes, where):
    state, levels, name = curve.get("state", ""), curve.get("levels", {}), curve.get("mode", "")
    if not isinstance(state, str) or not isinstance(name, str) or not isinstance(levels, dict):
        raise ReportError(f"{where}: state {state!r}, levels {levels!r} or mode {name!r} is garbled")
    mode = next((mode for mode in modes if mode["name"] == name), None)
    if mode is None:
        raise ReportError(f"{where}: mode {name!r} is not a mode of the pin")
    if levels not in side_states(mode) or state != state_label(levels):
        raise ReportError(f"{where}: state {state!r} and levels {levels} are not a side state of mode {name!r}")
    edge = curve.get("edge", curve["q_edge"])
    if curve["q_edge"] != q_edge_of(edge, mode["polarity"]):
        raise ReportError(f"{where}: Q {curve['q_edge']} does not follow from the edge {edge} of mode {name!r}")


def check_screening(constraint, modes, where):
    free = sorted({pin for mode in modes for pin in mode["free"]})
    screening = constraint.get("screening")
    if screening is None:
        if free:
            raise ReportError(f"{where}: free pins {', '.join(free)} and no screening of their levels")
        return
    if not isinstance(screening, dict):
        raise ReportError(f"{where}: screening is {screening!r}")
    largest = screening.get("largest_ps", "absent")
    levels = screening.get("levels")
    if (screening.get("free") != free or not isinstance(screening.get("agree"), bool)
            or not (largest is None or isinstance(largest, (int, float)) and not isinstance(largest, bool)
                    and math.isfinite(largest))
            or not isinstance(levels, list) or not levels
            or not all(isinstance(level, str) or isinstance(level, dict) and level for level in levels)):
        raise ReportError(f"{where}: the screening of {', '.join(free) or 'no free pin'} is garbled or incomplete "
                          f"(free {screening.get('free')!r}, agree {screening.get('agree')!r}, largest_ps "
                          f"{largest!r}, levels {levels!r})")

    # the levels run off the kit's pairs, as side states or as free levels alone
    for level in levels:
        if isinstance(level, str):
            known = any(curve.get("state") == level for curve in constraint["curves"])
        else:
            known = any(level.items() <= curve.get("levels", {}).items() for curve in constraint["curves"])
        if not known:
            raise ReportError(f"{where}: the screening ran {level_text(level)!r} off the kit's pairs, which is not "
                              "a side state of any curve")


def level_text(level):
    return level if isinstance(level, str) else state_label(level)


def feeding(constraint):
    """The Weste-Harris figure of each curve by table and point, None where it has none."""
    found = {}
    for curve in constraint["curves"]:
        for side in ("setup", "hold"):
            name = " ".join(TABLES[curve_case(curve, side)])
            figure = None if "failed" in curve else curve[side]["weste_harris"]
            found.setdefault(name, {}).setdefault((curve["related_slew"], curve["constrained_slew"]), {})[
                curve_label(curve)] = figure
    return found


def written_entries(constraint, where):
    """The labels of the curves that set each written entry, by table and point, from the record's
    written tables, checked against its curves."""
    written = constraint["written"]
    if not isinstance(written, dict):
        raise ReportError(f"{where}: written is {written!r}")
    names = {" ".join(pair) for pair in TABLES.values()}
    curves = feeding(constraint)
    entries = {}
    for name, table in written.items():
        place = f"{where} written {name}"
        if name not in names:
            raise ReportError(f"{place}: not a setup or hold table")
        if name in constraint["left_out"]:
            raise ReportError(f"{place}: the table is also left out")
        index_1, index_2, set_by = (table.get(key) for key in ("index_1", "index_2", "set_by")) if isinstance(
            table, dict) else (None, None, None)
        if (not isinstance(index_1, list) or not isinstance(index_2, list) or not isinstance(set_by, list)
                or len(set_by) != len(index_1)
                or any(not isinstance(row, list) or len(row) != len(index_2) for row in set_by)):
            raise ReportError(f"{place}: index_1, index_2 and set_by are missing or of unlike sizes")
        entries[name] = {}
        for x, row in zip(index_1, set_by):
            for y, labels in zip(index_2, row):
                at = f"{place} at CLK {x} ns, {constraint['pin']} {y} ns"
                there = curves.get(name, {}).get((x, y), {})
                if not isinstance(labels, list) or not labels or not all(isinstance(label, str) for label in labels):
                    raise ReportError(f"{at}: set_by is {labels!r}, not a list of curve labels")
                if stray := [label for label in labels if label not in there]:
                    raise ReportError(f"{at}: set_by names {', '.join(stray)}, which has no curve there")
                if lost := [label for label, figure in there.items() if figure is None]:
                    raise ReportError(f"{at}: {', '.join(lost)} has no Weste-Harris figure, so the table can't "
                                      "be written")
                if any(there[label] * 1e9 < figure * 1e9 for label in labels for figure in there.values()):
                    raise ReportError(f"{at}: set_by names {', '.join(labels)}, and a larger figure is there")
                entries[name][x, y] = labels
    for name, points in curves.items():
        if name not in written and name not in constraint["left_out"] and all(
                None not in there.values() for there in points.values()):
            raise ReportError(f"{where}: {name} has a figure at every point and is neither written nor left out")
    return entries


def plain_entries(constraint):
    """The entries of a record written before side states: a table is written unless it is left out
    or one of its curves has no Weste-Harris figure, and each entry is set by the one curve there."""
    entries = {}
    for name, points in feeding(constraint).items():
        if name in constraint["left_out"] or any(None in there.values() for there in points.values()):
            continue
        entries[name] = {point: list(there) if len(there) == 1 else [] for point, there in points.items()}
    return entries


def sets_entry(entries, curve, case):
    labels = entries.get(" ".join(TABLES[case]), {}).get((curve["related_slew"], curve["constrained_slew"]))
    if labels is None:
        return "-"
    return "yes" if curve_label(curve) in labels else "no"


def checked_pin(record, constraint):
    """The written entries of one constrained pin, once its side-state fields are checked."""
    source = record.get("path") or " ".join(record[key] for key in ("kit", "corner", "cell"))
    where = f"{source} pin {constraint['pin']}"
    modes = check_modes(constraint, where)
    seen = set()
    for number, curve in enumerate(constraint["curves"]):
        check_curve(curve, modes, f"{where} curves[{number}]")
        for side in ("setup", "hold"):
            if curve_case(curve, side) not in TABLES:
                raise ReportError(f"{where} curves[{number}] {side}: case {curve_case(curve, side)!r}")
        key = (curve_label(curve), curve.get("edge", curve["q_edge"]), curve["related_slew"], curve["constrained_slew"])
        if key in seen:
            raise ReportError(f"{where}: two curves of {key[0]} at CLK {key[2]} ns, {constraint['pin']} {key[3]} ns")
        seen.add(key)
    check_screening(constraint, modes, where)
    if "written" in constraint:
        return written_entries(constraint, where)
    if has_sides(constraint):
        raise ReportError(f"{where}: curves in side states and no written tables")
    return plain_entries(constraint)


# findings

def fragment_of(record):
    """Whether the written library holds the cell: a record read from libs/ beside no fragment is
    that of a cell left out for a measured miss."""
    path = record.get("path")
    return path is None or path.with_name(f"{record['cell']}.lib").is_file()


def finding_rows(record, shipped):
    rows = []
    kit, corner, cell = record["kit"], record["corner"], record["cell"]
    for constraint in record["constraints"]:
        entries = checked_pin(record, constraint)
        for curve in constraint["curves"]:
            for side in ("setup", "hold"):
                case = curve_case(curve, side)
                x, y = curve["related_slew"], curve["constrained_slew"]
                # a job at a point of one table's grid measures its partner there too, off the partner's grid
                if "grids" in constraint and not on_grid(constraint, " ".join(TABLES[case]), (x, y)):
                    continue
                value, at = shipped_at(shipped.table(kit, corner, cell, constraint["pin"], case), x, y)
                row = {"kit": kit, "corner": corner, "cell": cell, "pin": constraint["pin"], "mode": mode_of(curve),
                       "sets_entry": sets_entry(entries, curve, case), "related_pin": constraint["related_pin"],
                       "case": case, "timing_type": TABLES[case][0], "table": TABLES[case][1], "related_slew": x,
                       "constrained_slew": y, "shipped": value, "at": at, "run": record["run"], "notes": []}
                if not fragment_of(record):
                    row["notes"].append("the cell is left out of the written library")
                elif " ".join(TABLES[case]) in constraint["left_out"]:
                    row["notes"].append(f"{' '.join(TABLES[case])} is left out of the written library")
                for key in CRITERIA:
                    figure, state, reason = measured(curve, side, key)
                    row[key] = figure
                    row[f"{key}_state"] = state
                    if reason and reason not in row["notes"]:
                        row["notes"].append(f"{NAMES[key]} {state}: {reason}" if state == "missed" else reason)
                row["optimistic"] = [key for key in CRITERIA
                                     if row[key] is not None and value is not None and value < row[key]]
                rows.append(row)
    return sorted(rows, key=lambda row: (row["kit"], row["corner"], row["cell"], row["pin"], row["mode"],
                                         ORDER.index(row["case"]), row["related_slew"], row["constrained_slew"]))


def margin(row, key):
    """shipped minus measured in ps; below zero the shipped value is optimistic."""
    if row[key] is None or row["shipped"] is None:
        return None
    return round(row["shipped"] - row[key], 3)


def csv_cell(row, key):
    if row[key] is not None:
        return ps_text(row[key])
    return row[f"{key}_state"]


def write_findings_csv(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            compared = any(row[key] is not None for key in CRITERIA) and row["shipped"] is not None
            writer.writerow([row["kit"], row["corner"], row["cell"], row["pin"], row["mode"], row["sets_entry"],
                             row["related_pin"],
                             row["timing_type"], row["table"], f"{row['related_slew']:g}", f"{row['constrained_slew']:g}",
                             ps_text(row["shipped"]) or row["at"], row["at"], *(csv_cell(row, key) for key in CRITERIA),
                             " ".join(row["optimistic"]) or ("none" if compared else "not compared"),
                             "; ".join(row["notes"])])


def worst(rows, key, count=WORST):
    """The optimistic rows with the most negative margin under one criterion, worst first."""
    found = [row for row in rows if key in row["optimistic"]]
    found.sort(key=lambda row: (margin(row, key), row["cell"], row["pin"], row["mode"], ORDER.index(row["case"]),
                                row["related_slew"], row["constrained_slew"]))
    return found[:count]


# histograms

def bins(values, width=BIN_PS):
    """Bin edges of `width` ps on multiples of it that hold every value, each bin [low, high)."""
    if not values:
        raise ReportError("no measured value to bin")
    low = math.floor(min(values) / width) * width
    high = (math.floor(max(values) / width) + 1) * width
    return [low + width * k for k in range(round((high - low) / width) + 1)]


def counts(values, edges):
    found = [0] * (len(edges) - 1)
    for value in values:
        if value is None or not math.isfinite(value):
            raise ReportError(f"{value!r} is not a figure to draw")
        k = math.floor((value - edges[0]) / (edges[1] - edges[0]))
        if not 0 <= k < len(found):
            raise ReportError(f"{value} ps lies outside the bins {edges[0]} to {edges[-1]} ps")
        found[k] += 1
    return found


def histogram_values(rows, key, side):
    """shipped minus measured at the kit's own index of one side, setup or hold; a missed or
    failed figure is never drawn."""
    return [margin(row, key) for row in rows if row["case"].startswith(side) and row["at"] == "kit index"
            and margin(row, key) is not None]


def draw(path, title, panels, edges):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(panels), figsize=(8, 3.2), dpi=80, sharey=True)
    for axis, (name, values) in zip(axes, panels):
        axis.stairs(counts(values, edges), edges, fill=True, color="#4477aa")
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_title(f"{name}, {len(values)} entries", fontsize=9)
        axis.set_xlabel("shipped minus measured (ps); below 0 optimistic", fontsize=8)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("entries", fontsize=8)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    plt.close(figure)


# twins

def twin_rows(records, shipped):
    by_key = {(record["kit"], record["corner"], record["cell"]): record for record in records}
    rows = []
    for (kit, corner, hd_cell), hd_record in sorted(by_key.items()):
        if kit != "hd" or hd_cell not in twins.TWINS:
            continue
        hdll_cell = twins.twin_of(hd_cell)
        hdll_record = by_key.get(("hdll", corner, hdll_cell)) if hdll_cell else None
        if hdll_record is None:
            continue
        hd_header, hdll_header = shipped.header("hd", corner), shipped.header("hdll", corner)
        loads = (shipped.load("hd", corner, hd_cell), shipped.load("hdll", corner, hdll_cell))
        for constraint in hd_record["constraints"]:
            pin = constraint["pin"]
            twin = next((entry for entry in hdll_record["constraints"] if entry["pin"] == pin), None)
            if twin is None:
                raise ReportError(f"{hdll_record['path']} has no constraint of pin {pin}")
            for case in ORDER:
                hd_table = shipped.table("hd", corner, hd_cell, pin, case)
                hdll_table = shipped.table("hdll", corner, hdll_cell, pin, case)
                for x in hd_table[0]:
                    for y in hd_table[1]:
                        physical = (twins.physical(x, hd_header), twins.physical(y, hd_header))
                        at = tuple(twins.index_at(value, hdll_header) for value in physical)
                        hd_curves = curves_at(constraint["curves"], case, x, y, f"{hd_record['path']} pin {pin}")
                        hdll_curves = curves_at(twin["twin_curves"], case, *at, f"{hdll_record['path']} pin {pin}")
                        row = {"corner": corner, "hd_cell": hd_cell, "hdll_cell": hdll_cell, "pin": pin, "case": case,
                               "physical": physical, "hd_index": (x, y), "hdll_index": at, "loads": loads}
                        row["hd_shipped"], _ = shipped_at(hd_table, x, y)
                        row["hdll_shipped"], row["hdll_shipped_at"] = shipped_at(hdll_table, *at)
                        side = case.split("_")[0]
                        for kit_name, curves in (("hd", hd_curves), ("hdll", hdll_curves)):
                            for key in CRITERIA:
                                row[f"{kit_name}_{key}"], setting = table_figure(curves, side, key)
                                if key == "weste_harris":
                                    row[f"{kit_name}_set_by"] = setting
                        rows.append(row)
    return rows


def curves_at(curves, case, x, y, where):
    """Every curve of one case at one slew pair, one a side state and Q edge."""
    side = case.split("_")[0]
    found = [curve for curve in curves if curve_case(curve, side) == case
             and abs(curve["related_slew"] - x) < SLEW_MATCH and abs(curve["constrained_slew"] - y) < SLEW_MATCH]
    if not found:
        raise ReportError(f"{where}: no curve of {label(case)} at CLK {x:g} ns and {y:g} ns")
    labels = [curve_label(curve) for curve in found]
    if len(set(labels)) != len(labels):
        raise ReportError(f"{where}: two curves of one side state of {label(case)} at CLK {x:g} ns and {y:g} ns")
    return found


def table_figure(curves, side, key):
    """One criterion of a table at one pair: the largest over the side states measured there, as the
    written tables take the worse side state, with the labels of the curves that set it. A side state
    with no figure leaves the table with none, with that curve's reason."""
    found = [(curve_label(curve), measured(curve, side, key)) for curve in curves]
    for name, (value, state, reason) in found:
        if value is None:
            return (None, state, f"{name}: {reason}" if len(found) > 1 else reason), []
    largest = max(value for _, (value, _, _) in found)
    return (largest, "", ""), [name for name, (value, _, _) in found if value == largest]


def difference(first, second):
    if first is None or second is None:
        return None
    return round(second - first, 3)


def twin_figures(row):
    """hdll minus hd for the shipped tables and for each criterion, None where either has none."""
    found = {"shipped": difference(row["hd_shipped"], row["hdll_shipped"])}
    for key in CRITERIA:
        found[key] = difference(row[f"hd_{key}"][0], row[f"hdll_{key}"][0])
    return found


def write_twins_csv(rows, path):
    def text(found):
        value, state, _ = found
        return ps_text(value) if value is not None else state

    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(TWIN_COLUMNS)
        for row in rows:
            differences = twin_figures(row)
            timing_type, table = TABLES[row["case"]]
            measured_columns = []
            for key in CRITERIA:
                measured_columns += [text(row[f"hd_{key}"]), text(row[f"hdll_{key}"]),
                                     ps_text(differences[key]) or "not compared"]
            writer.writerow([row["corner"], row["hd_cell"], row["hdll_cell"], row["pin"], timing_type, table,
                             *(f"{value:.6g}" for value in row["physical"] + row["hd_index"] + row["hdll_index"]),
                             ps_text(row["hd_shipped"]), ps_text(row["hdll_shipped"]) or row["hdll_shipped_at"],
                             row["hdll_shipped_at"],
                             ps_text(differences["shipped"]) or "outside the shipped table", *measured_columns,
                             "; ".join(row["hd_set_by"]), "; ".join(row["hdll_set_by"])])


def largest_disagreements(rows, key, count=WORST):
    found = [row for row in rows if twin_figures(row)[key] is not None]
    found.sort(key=lambda row: (-abs(twin_figures(row)[key]), row["hd_cell"], ORDER.index(row["case"]),
                                row["physical"]))
    return found[:count]


# findings.md

def medians_lines(records, medians):
    lines = ["## Delay medians against the kits", "",
             "Each cell's own median error of its delays and slews against its kit's tables, beside signoff's "
             "pooled median of the library and its recorded constraint median, from "
             f"{medians['source']} ({medians['command']}).", "",
             "| kit | corner | cell | cell's median (%) | entries | signoff's pooled median (%) | "
             "signoff's constraint median (%) | signoff's run |", "|---|---|---|---|---|---|---|---|"]
    runs = {run["name"]: run for run in medians["runs"]}
    for record in records:
        run = runs.get(record["kit"])
        corner = next((entry for entry in (run or {}).get("corners", []) if entry["corner"] == record["corner"]), None)
        cell = (corner or {}).get("cells", {}).get(record["cell"])
        if cell is None:
            lines.append(f"| {record['kit']} | {record['corner']} | {record['cell']} | no figure: the cell is not in "
                         "signoff's reference rows | | | | |")
            continue
        constraint = corner["constraint_figure"]
        lines.append(f"| {record['kit']} | {record['corner']} | {record['cell']} | {cell['median']:.2f} | "
                     f"{cell['entries']} | {corner['delay_figure'][1]:.2f} | "
                     f"{f'{constraint[1]:.2f}' if constraint else 'none'} | {run['configuration']} at commit "
                     f"{run['commit']}, verdict {run['verdict']} |")
    return lines


def findings_md(records, rows, twin, medians, histograms, command):
    lines = ["# Findings against the shipped tables", "",
             f"Written by `{command}` (slipwindow/report.py) from the figure records under libs/ and the kits' "
             "shipped Liberty, with no simulation. The full table is findings.csv, the twin table twins.csv.", "",
             "| kit | corner | cell | figure record | measured by | in the written library |", "|---|---|---|---|---|---|"]
    lines += [f"| {record['kit']} | {record['corner']} | {record['cell']} | {record['path'].as_posix()} | "
              f"{record['run']} | {'yes' if fragment_of(record) else 'no, left out for a measured miss'} |"
              for record in records]
    lines += ["", "A row of findings.csv is one measured curve side (a setup or hold, rise or fall constraint) at "
              "one slew pair of the kit's index. The shipped value is the kit's table entry there, or the table "
              "interpolated bilinearly at a pair that the grid refinement added (marked interpolated, where only "
              "the Weste-Harris figure is measured). A shipped setup or hold below the measured one is optimistic "
              "under that criterion, and its margin (shipped minus measured) is negative. A missed or failed figure "
              "is never counted or drawn. A pin measured in several side states has one row per side state, named "
              "with its Q edge in the mode column, and sets_entry tells whether that row's Weste-Harris figure is "
              "the entry of the written library.", "",
              "## Optimistic entries", "",
              "| kit | corner | criterion | side | at the kit's index: optimistic / compared | interpolated: "
              "optimistic / compared | missed or failed |", "|---|---|---|---|---|---|---|"]
    groups = sorted({(row["kit"], row["corner"]) for row in rows})
    for kit, corner in groups:
        own = [row for row in rows if (row["kit"], row["corner"]) == (kit, corner)]
        for key in CRITERIA:
            for side in ("setup", "hold"):
                part = [row for row in own if row["case"].startswith(side)]
                cells = []
                for at in ("kit index", "interpolated"):
                    compared = [row for row in part if row["at"] == at and margin(row, key) is not None]
                    cells.append(f"{sum(key in row['optimistic'] for row in compared)} / {len(compared)}")
                lost = sum(row[f"{key}_state"] in ("missed", "failed") for row in part)
                lines.append(f"| {kit} | {corner} | {NAMES[key]} | {side} | {cells[0]} | {cells[1]} | {lost} |")

    lines += ["", f"## The {WORST} worst entries", "",
              "| kit | corner | criterion | cell | arc | CLK (ns) | constrained pin (ns) | shipped (ps) | "
              "measured (ps) | margin (ps) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for kit, corner in groups:
        own = [row for row in rows if (row["kit"], row["corner"]) == (kit, corner)]
        for key in CRITERIA:
            found = worst(own, key)
            if not found:
                lines.append(f"| {kit} | {corner} | {NAMES[key]} | none optimistic | | | | | | |")
            for row in found:
                mark = "" if row["at"] == "kit index" else " (interpolated)"
                arc = f"{row['pin']} {label(row['case'])}" + ("" if row["mode"] == "-" else f", {row['mode']}")
                lines.append(f"| {kit} | {corner} | {NAMES[key]} | {row['cell']} | {arc} | "
                             f"{row['related_slew']:g} | {row['constrained_slew']:g} | {row['shipped']:.2f}{mark} | "
                             f"{row[key]:.2f} | {margin(row, key):.2f} |")

    lines += side_state_lines(records)
    lines += [""] + conditioning_lines(records)

    lines += ["", "## Histograms", "",
              f"Shipped minus measured at the kit's own index, in {BIN_PS} ps bins [low, high); the pictures draw "
              "the same bins."]
    for (kit, corner), (edges, columns, pictures) in histograms.items():
        lines += ["", f"### {kit} at {corner}", "", "Pictures: " + ", ".join(pictures) + ".", "",
                  "| bin (ps) | " + " | ".join(f"{NAMES[key]} {side}" for key, side in columns) + " |",
                  "|---" * (len(columns) + 1) + "|"]
        tallies = [counts(values, edges) for values in columns.values()]
        for k in range(len(edges) - 1):
            lines.append(f"| {edges[k]:g} to {edges[k + 1]:g} | " + " | ".join(str(tally[k]) for tally in tallies) + " |")

    lines += [""] + medians_lines(records, medians)
    lines += [""] + twin_lines(records, twin)
    return "\n".join(lines) + "\n"


# a Weste-Harris hold whose curve crosses tpcq flatter than this moves ten times as far as tpcq
FLAT = 0.1


def conditioning_lines(records):
    """Per kit, the written hold entries whose curve crosses tpcq at a slope flatter than FLAT."""
    counts = {}
    for record in records:
        tally = counts.setdefault((record["kit"], record["corner"]), {"entries": 0, "flat": 0, "edge": 0})
        for constraint in record["constraints"]:
            entries = checked_pin(record, constraint)
            for case in ("hold_rise", "hold_fall"):
                name = " ".join(TABLES[case])
                for (x, y), labels in entries.get(name, {}).items():
                    slopes = [curve["hold"].get("crossing_slope") for curve in constraint["curves"]
                              if "failed" not in curve and curve_label(curve) in labels
                              and (curve["related_slew"], curve["constrained_slew"]) == (x, y)
                              and curve_case(curve, "hold") == case]
                    tally["entries"] += 1
                    known = [abs(slope) for slope in slopes if slope is not None]
                    if not known:
                        tally["edge"] += 1
                    elif min(known) < FLAT:
                        tally["flat"] += 1
    lines = ["## Conditioning of the holds", "",
             "A Weste-Harris hold is where the hold curve falls to tpcq, so an error in tpcq moves it by that error "
             "divided by the curve's slope there (dtCQ/dtCD between the two lattice samples around the crossing). "
             f"The table counts the written hold entries whose setting curve crosses flatter than {FLAT:g}; a hold at "
             "the pass-fail edge has no crossing.", "",
             f"| kit | corner | written hold entries | crossing flatter than {FLAT:g} | at the pass-fail edge |",
             "|---|---|---|---|---|"]
    lines += [f"| {kit} | {corner} | {tally['entries']} | {tally['flat']} | {tally['edge']} |"
              for (kit, corner), tally in sorted(counts.items())]
    return lines


def side_state_lines(records):
    lines = []
    for record in records:
        pins = [constraint for constraint in record["constraints"] if has_sides(constraint)]
        if not pins:
            continue
        lines += ["", f"### Side states of {record['cell']}, {record['kit']} at {record['corner']}", "",
                  "| pin | table | side state | written entries it set | written entries |", "|---|---|---|---|---|"]
        screened = []
        for constraint in pins:
            pin, entries = constraint["pin"], checked_pin(record, constraint)
            for case in ORDER:
                name = " ".join(TABLES[case])
                states = sorted({curve_label(curve) for curve in constraint["curves"] for side in ("setup", "hold")
                                 if curve_case(curve, side) == case})
                if not states:
                    continue
                if name not in entries:
                    lines.append(f"| {pin} | {name} | none, the table is left out | | |")
                    continue
                for state in states:
                    lines.append(f"| {pin} | {name} | {state} | "
                                 f"{sum(state in labels for labels in entries[name].values())} | "
                                 f"{len(entries[name])} |")
            if screening := constraint.get("screening"):
                largest = screening["largest_ps"]
                levels = [level_text(level) for level in screening["levels"]]
                screened.append(
                    f"The levels of {', '.join(screening['free'])} under {pin} "
                    f"{'agreed' if screening['agree'] else 'disagreed'} at the kit's pairs, with "
                    + ("no figure compared" if largest is None else f"a largest difference of {largest:.2f} ps")
                    + f", and {', '.join(levels)} {'was' if len(levels) == 1 else 'were'} run off them.")
        if screened:
            lines += [""] + screened
    if not lines:
        return []
    return ["", "## Side states", "",
            "Where several side states feed one entry, the written library takes the largest Weste-Harris figure. "
            "Each table below counts the written entries that each side state set, and an entry that two side "
            "states set with equal figures counts for both."] + lines


def twin_lines(records, rows):
    lines = ["## hd against hdll", "",
             "Each twin is compared at equal physical slews (index times slew_derate_from_library, 1.0 in hd and "
             "0.75 in hdll) at every pair of hd's own constraint index. hd is measured on its own index; hdll is "
             "measured at the same physical slews by extra jobs of the full scope that are not written into its "
             "Liberty grid. hdll's shipped value is its table interpolated at that pair, and is compared only where "
             "its index covers it, and a physical slew past the end of hdll's index is outside its table. The hdll "
             "tables were made with a "
             "pre-driver waveform (driver_model snps_predriver), while the project drives straight ramps in both "
             "kits, so part of a shipped difference is one of definition. Where a pin is measured in more than one "
             "side state, each kit's figure is the larger over the side states measured at the pair, as the written "
             "tables take the worse side state, and twins.csv names the side states that set each kit's "
             "Weste-Harris figure. Differences are hdll minus hd.", ""]
    for row in {(row["corner"], row["hd_cell"], row["hdll_cell"]): row for row in rows}.values():
        lines += [f"At {row['corner']}, Q of {row['hd_cell']} carries {row['loads'][0] * 1e3:g} fF and Q of "
                  f"{row['hdll_cell']} {row['loads'][1] * 1e3:g} fF while their constraints are measured, the first "
                  "load of each kit's CLK to Q table.", ""]
    if rows:
        lines += [f"The {WORST} largest disagreements of the shipped tables and of each criterion:", "",
                  "| compared | hd cell | arc | CLK (ns, physical) | D (ns, physical) | hd (ps) | hdll (ps) | "
                  "hdll minus hd (ps) |", "|---|---|---|---|---|---|---|---|"]
        for key in ("shipped", *CRITERIA):
            for row in largest_disagreements(rows, key):
                hd_value = row["hd_shipped"] if key == "shipped" else row[f"hd_{key}"][0]
                hdll_value = row["hdll_shipped"] if key == "shipped" else row[f"hdll_{key}"][0]
                lines.append(f"| {'shipped' if key == 'shipped' else NAMES[key]} | {row['hd_cell']} | "
                             f"{row['pin']} {label(row['case'])} | {row['physical'][0]:g} | {row['physical'][1]:g} | "
                             f"{hd_value:.2f} | {hdll_value:.2f} | {twin_figures(row)[key]:.2f} |")
        lines += ["", "The largest disagreement of each pin, by size:", "",
                  "| hd cell | pin | compared | arc | CLK (ns, physical) | D (ns, physical) | hdll minus hd (ps) |",
                  "|---|---|---|---|---|---|---|"]
        for cell, pin in dict.fromkeys((row["hd_cell"], row["pin"]) for row in rows):
            own = [row for row in rows if (row["hd_cell"], row["pin"]) == (cell, pin)]
            for key in ("shipped", *CRITERIA):
                found = largest_disagreements(own, key, count=1)
                if not found:
                    lines.append(f"| {cell} | {pin} | {'shipped' if key == 'shipped' else NAMES[key]} | none compared "
                                 "| | | |")
                    continue
                row = found[0]
                lines.append(f"| {cell} | {pin} | {'shipped' if key == 'shipped' else NAMES[key]} | "
                             f"{label(row['case'])} | {row['physical'][0]:g} | {row['physical'][1]:g} | "
                             f"{twin_figures(row)[key]:.2f} |")
    lost = {}
    for row in rows:
        for kit in ("hd", "hdll"):
            for key in CRITERIA:
                value, state, reason = row[f"{kit}_{key}"]
                if state in ("failed", "missed"):
                    entry = lost.setdefault((row["hd_cell"], kit, row["physical"], state, reason), set())
                    entry.add(f"{label(row['case'])} {NAMES[key]}")
    if lost:
        lines += ["", "Twin figures that were not measured, by physical slew pair:", "",
                  "| hd cell | kit | CLK (ns, physical) | D (ns, physical) | figures | reason |", "|---|---|---|---|---|---|"]
        for (cell, kit, physical, state, reason), names in sorted(lost.items()):
            lines.append(f"| {cell} | {kit} | {physical[0]:g} | {physical[1]:g} | {len(names)} | {state}: {reason} |")
    characterised = {(record["kit"], record["cell"]) for record in records}
    lines += ["", "| hd cell | hdll twin |", "|---|---|"]
    for hd_cell, (twin, reason) in twins.TWINS.items():
        if twin is None:
            state = f"none: {reason}"
        elif ("hd", hd_cell) in characterised and ("hdll", twin) in characterised:
            state = f"{twin}, compared above"
        else:
            state = f"{twin}, not characterised yet"
        lines.append(f"| {hd_cell} | {state} |")
    return lines


# the whole report

def read_medians(path):
    medians = read_json(path, ReportError)
    if not isinstance(medians, dict) or not isinstance(medians.get("runs"), list) or not medians.get("command"):
        raise ReportError(f"{path} has no runs or command; write it with slipwindow medians")
    medians["source"] = Path(path).as_posix()
    return medians


def write(records_root, medians_path, out, command, shipped=None):
    shipped = shipped or Shipped()
    records = load_records(records_root)
    medians = read_medians(medians_path)
    rows = [row for record in records for row in finding_rows(record, shipped)]
    twin = twin_rows(records, shipped)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_findings_csv(rows, out / "findings.csv")
    write_twins_csv(twin, out / "twins.csv")

    runs = {}
    for record in records:
        runs.setdefault((record["kit"], record["corner"]), set()).add(record["run"])
    histograms = {}
    for kit, corner in sorted(runs):
        own = [row for row in rows if (row["kit"], row["corner"]) == (kit, corner)]
        columns = {(key, side): histogram_values(own, key, side) for key in CRITERIA for side in ("setup", "hold")}
        edges = bins([value for values in columns.values() for value in values])
        pictures = []
        for key in CRITERIA:
            name = f"histogram_{kit}_{corner}_{key}.png"
            title = f"{kit} {corner}, {NAMES[key]}: {'; '.join(sorted(runs[kit, corner]))}"
            draw(out / name, title, [(side, columns[key, side]) for side in ("setup", "hold")], edges)
            pictures.append(name)
        histograms[kit, corner] = (edges, columns, pictures)
    (out / "findings.md").write_text(findings_md(records, rows, twin, medians, histograms, command))
    return rows, twin


# signoff's arcs check on the shipped tables

ITEM = re.compile(r"(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>setup|hold)/(?P<related>[^-/]+)-(?P<pin>[^/]+)/"
                  r"(?P<edge>rise|fall)")
TEXT = re.compile(r"the table gives (?P<value>-?[\d.]+) ps at slews \S+ (?P<related>[\d.]+) ps, \S+ "
                  r"(?P<constrained>[\d.]+) ps")


def read_findings(path):
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise ReportError(f"{path} has the columns {reader.fieldnames}, not findings.csv's")
            rows = list(reader)
    except OSError as error:
        raise ReportError(f"{path} can't be read: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{path} is not a readable CSV: {error}") from None
    if any(None in row or None in row.values() for row in rows):
        raise ReportError(f"{path} has a row whose count of columns differs from its header's")
    return rows


def printed_tolerance(value):
    """signoff prints a table value to four significant digits and findings.csv to 0.01 ps, so the
    two agree within half a unit of the fourth digit and half of 0.01 ps."""
    unit = 10 ** (math.floor(math.log10(abs(value))) - 3) if value else 0.01
    return unit / 2 + 0.005 + 1e-9


def optimistic_there(row, where):
    """None where the row is optimistic under pass-fail and under every criterion whose figure is no
    looser than pass-fail's, else what it lacks."""
    try:
        values = {key: float(row[f"{key}_ps"]) for key in CRITERIA
                  if row[f"{key}_ps"] not in ("missed", "not measured", "failed")}
    except ValueError:
        raise ReportError(f"{where}: findings.csv has a criterion that is neither a number nor a reason") from None
    if "pass_fail" not in values:
        return f"findings.csv has no pass-fail figure there ({row['pass_fail_ps']})"
    needed = [key for key, value in values.items() if value >= values["pass_fail"]]
    flagged = row["optimistic_under"].split()
    if lacking := [key for key in needed if key not in flagged]:
        return f"findings.csv flags {row['optimistic_under']}, not {' '.join(lacking)}"
    return None


def agree(folder, findings):
    """Each setup or hold of the shipped tables that signoff's arcs check finds the netlist failing
    must have a row of findings.csv, one per side state, and at least one of them optimistic there.
    Returns the lines to print and the count of disagreements."""
    path = Path(folder) / "report.json"
    report = read_json(path, ReportError, "; run signoff first")
    arcs = ((report.get("checks") or {}) if isinstance(report, dict) else {}).get("arcs")
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise ReportError(f"{path} holds no arcs check; run signoff with --only arcs")

    lines, misses, judged = [], 0, set()
    for item in arcs["items"]:
        name = item.get("name", "")
        match = ITEM.fullmatch(name)
        if not match:
            continue
        judged.add((match["cell"], match["corner"]))
        if item.get("status") == "pass":
            continue
        if item.get("status") != "fail":
            raise ReportError(f"{path}: {name} has status {item.get('status')!r}")
        text = TEXT.match(item.get("text", ""))
        if not text:
            raise ReportError(f"{path}: the text of {name} gives no table value and slews: {item.get('text')!r}")
        wanted = {"cell": match["cell"], "corner": match["corner"], "pin": match["pin"],
                  "related_pin": match["related"], "table": f"{match['edge']}_constraint"}
        found = [row for row in findings if all(row[key] == value for key, value in wanted.items())
                 and row["timing_type"].startswith(match["kind"] + "_") and row["shipped_at"] == "kit index"
                 and math.isclose(float(row["related_slew_ns"]), float(text["related"]) / 1e3, abs_tol=1e-9)
                 and math.isclose(float(row["constrained_slew_ns"]), float(text["constrained"]) / 1e3, abs_tol=1e-9)]
        where = (f"{name} at CLK {text['related']} ps, {match['pin']} {text['constrained']} ps "
                 f"(shipped {text['value']} ps)")
        modes = [row["mode"] for row in found]
        if not found or len(set(modes)) != len(modes) or len(found) > 1 and "-" in modes:
            lines.append(f"FAIL {where}: {len(found)} rows of findings.csv, not one per side state")
            misses += 1
            continue
        if off := [row for row in found
                   if abs(float(row["shipped_ps"]) - float(text["value"])) > printed_tolerance(float(text["value"]))]:
            lines.append(f"FAIL {where}: findings.csv gives shipped {off[0]['shipped_ps']} ps")
            misses += 1
            continue
        verdicts = [optimistic_there(row, where) for row in found]
        passed = [row for row, verdict in zip(found, verdicts) if verdict is None]
        if passed:
            row = passed[0]
            state = "" if row["mode"] == "-" else f" in {row['mode']}"
            lines.append(f"pass {where}: optimistic under {row['optimistic_under']}{state}")
        else:
            shortfalls = [verdict if row["mode"] == "-" else f"{row['mode']}: {verdict}"
                          for row, verdict in zip(found, verdicts)]
            lines.append(f"FAIL {where}: " + "; ".join(shortfalls))
            misses += 1
    if not judged:
        raise ReportError(f"{path}: the arcs check judged no setup or hold")
    return lines, misses, judged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="slipwindow report",
                                     description="findings against the shipped tables, the twin table and the "
                                                 "histograms, from the figure records alone")
    parser.add_argument("--records", default="libs", type=Path, help="folder of KIT/CORNER/CELL.figures.json")
    parser.add_argument("--medians", default="reports/medians.json", type=Path)
    parser.add_argument("--out", default="reports", type=Path)
    parser.add_argument("--signoff", action="append", type=Path, default=[],
                        help="signoff's out folder of a run of its arcs check on a kit's shipped tables; each "
                             "failing setup or hold must be optimistic in OUT/findings.csv (repeatable)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.signoff:
            return check_signoff(arguments.signoff, arguments.out / "findings.csv")
        rows, twin = write(arguments.records, arguments.medians, arguments.out, "slipwindow report")
    except ReportError as error:
        print(f"slipwindow report: {error}", file=sys.stderr)
        return 2
    print(f"slipwindow report: {len(rows)} findings and {len(twin)} twin rows in {arguments.out}")
    return 0


def check_signoff(folders, findings_path):
    findings = read_findings(findings_path)
    records = {(row["cell"], row["corner"]) for row in findings}
    status = 0
    judged = set()
    for folder in folders:
        lines, misses, found = agree(folder, findings)
        judged |= found
        for line in lines:
            print(f"  {line}")
        status |= misses > 0
    if missing := sorted(records - judged):
        for cell, corner in missing:
            print(f"  FAIL {cell} at {corner}: no setup or hold of it was judged by signoff's arcs check")
        status = 1
    print("slipwindow report: signoff's failing shipped constraints " + ("disagree with" if status else "agree with")
          + f" {findings_path}")
    return status


if __name__ == "__main__":
    sys.exit(main())
