"""The figure record of one kit, corner and cell: the criteria of every curve of the measure output,
without its samples. The full scope commits it beside the library, and `slipwindow report` reads it
instead of the measure output."""
import json
import math
from pathlib import Path

from .files import read_json
from .flop import CASES, other
from .model import ModelError, constraint_tables

CRITERIA = ("weste_harris", "pushout", "pass_fail")
# the figures of each side of a curve that the record keeps; the samples stay in the measure output
SIDE_KEYS = {"setup": ("case", "tcq_inf", "tpcq", "slope_point", *CRITERIA, "missed"),
             "hold": ("case", "tcq_inf", *CRITERIA, "crossing_slope", "missed")}
CURVE_KEYS = ("related_slew", "constrained_slew", "q_edge", "edge", "mode", "levels", "state", "criteria", "failed")
# a record file holds each pin's curves as a table, the columns once and a row of values a curve; a
# curve has its own keys, "missed", and for a failed curve its sides, only where they have a value
COLUMNS = (*CURVE_KEYS, *(f"{side}.{key}" for side, keys in SIDE_KEYS.items() for key in keys))
# what a record keeps of a constrained pin beside its curves
PIN_KEYS = ("modes", "screening")


class FiguresError(ValueError):
    pass


# delays between lattice points are kept to 0.01 fs and slopes to six digits, far below what any
# figure resolves
ROUNDED = {"tcq_inf": lambda value: round(value, 17), "tpcq": lambda value: round(value, 17),
           "slope_point": lambda value: round(value, 17), "crossing_slope": lambda value: float(f"{value:.6g}")}


def curve_record(curve):
    kept = {key: curve[key] for key in CURVE_KEYS if key in curve}
    for side, keys in SIDE_KEYS.items():
        if side in curve:
            kept[side] = {key: ROUNDED[key](curve[side][key]) if key in ROUNDED and curve[side][key] is not None
                          else curve[side][key] for key in keys if key in curve[side]}
    return kept


def table_of(curves):
    rows = []
    for curve in curves:
        row = []
        for column in COLUMNS:
            side, _, key = column.rpartition(".")
            row.append((curve.get(side) or {} if side else curve).get(key))
        rows.append(row)
    return {"columns": list(COLUMNS), "rows": rows}


def curves_of(table, where):
    """The curves of a record's table, each as the measure output has it."""
    columns = _need(table, "columns", list, where)
    rows = _need(table, "rows", list, where)
    if stray := [column for column in columns if column not in COLUMNS]:
        raise FiguresError(f"{where}: unknown columns {', '.join(map(str, stray))}")
    curves = []
    for number, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != len(columns):
            raise FiguresError(f"{where} row {number}: not a list of {len(columns)} values")
        curve = {}
        failed = row[columns.index("failed")] is not None if "failed" in columns else False
        for column, value in zip(columns, row):
            side, _, key = column.rpartition(".")
            if value is None and (not side or key == "missed" or failed):
                continue
            (curve.setdefault(side, {}) if side else curve)[key] = value
        curves.append(curve)
    return curves


def record(measured, command, commit):
    """The record of one measure output; a garbled one is an error, and the record written is read
    back with the same checks as the report's."""
    try:
        return _record(measured, command, commit)
    except (KeyError, TypeError, AttributeError, ValueError, ModelError) as error:
        raise FiguresError(f"the measure output is incomplete or garbled ({type(error).__name__}: {error})") from None


def _record(measured, command, commit):
    return {
        "generator": f"slipwindow/figures.py, from the measure output, in `{command}` at commit {commit}",
        "run": measured.get("run") or f"{command} at commit {commit}",
        "kit": measured["kit"], "corner": measured["corner"], "cell": measured["cell"],
        "constraints": [{
            "pin": constraint["pin"], "related_pin": constraint["related_pin"], "mode": constraint["mode"],
            **{key: constraint[key] for key in PIN_KEYS if key in constraint},
            "grids": constraint["grids"], "left_out": constraint.get("left_out") or {},
            "written": written(constraint),
            "curves": [curve_record(curve) for curve in constraint["curves"]],
            "twin_curves": [curve_record(curve) for curve in constraint.get("twin_curves") or []],
        } for constraint in measured["constraints"]],
    }


def written(constraint):
    """Each written table's entries with the curves that set them."""
    tables, _ = constraint_tables(constraint)
    return {f"{group} {name}": {key: table[key] for key in ("index_1", "index_2", "set_by")}
            for group, named in sorted(tables.items()) for name, table in sorted(named.items())}


def write(path, document):
    """The record with its curves as tables, a curve a line, which keeps it short and its changes
    readable."""
    document = dict(document, constraints=[
        dict(constraint, **{key: table_of(constraint[key]) for key in ("curves", "twin_curves") if key in constraint})
        for constraint in document["constraints"]])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(dumps(document) + "\n")


def dumps(value, depth=0):
    nested = isinstance(value, dict) and any(isinstance(item, (dict, list)) for item in value.values())
    if isinstance(value, dict) and not nested:
        return json.dumps(value, separators=(",", ":"))
    pad = " " * (depth + 1)
    if isinstance(value, dict) and value:
        items = [f"{pad}{json.dumps(key)}: {dumps(item, depth + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + " " * depth + "}"
    if isinstance(value, list) and value and all(isinstance(item, (dict, list)) for item in value):
        return "[\n" + ",\n".join(pad + dumps(item, depth + 1) for item in value) + "\n" + " " * depth + "]"
    return json.dumps(value, separators=(",", ":"))


def _need(mapping, key, kind, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise FiguresError(f"{where}: no {key}")
    if not isinstance(mapping[key], kind):
        raise FiguresError(f"{where}: {key} is {mapping[key]!r}")
    return mapping[key]


def _figure(side, key, where):
    value = side.get(key)
    if value is None:
        return
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FiguresError(f"{where}: {key} is {value!r}, not a number")
    if abs(value) > 1e-6:
        raise FiguresError(f"{where}: {key} is {value!r} s, not a time of a flip-flop's constraint")


def _check_curve(curve, where):
    for key in ("related_slew", "constrained_slew"):
        value = _need(curve, key, (int, float), where)
        if not math.isfinite(value) or value <= 0:
            raise FiguresError(f"{where}: {key} is {value!r}")
    q_edge = _need(curve, "q_edge", str, where)
    if q_edge not in CASES:
        raise FiguresError(f"{where}: q_edge is {q_edge!r}")
    edge = curve.get("edge", q_edge)
    if edge not in CASES:
        raise FiguresError(f"{where}: edge is {edge!r}")
    if "failed" in curve:
        _need(curve, "failed", str, where)
        return
    criteria = _need(curve, "criteria", str, where)
    if criteria not in ("all", "weste_harris"):
        raise FiguresError(f"{where}: criteria is {criteria!r}")
    for side in ("setup", "hold"):
        figures = _need(curve, side, dict, where)
        case = _need(figures, "case", str, f"{where} {side}")
        wanted = f"setup_{edge}" if side == "setup" else f"hold_{other(edge)}"
        if case != wanted:
            raise FiguresError(f"{where} {side}: case {case!r} is not the {side} case of the {edge} setup move")
        for key in CRITERIA:
            if key not in figures:
                raise FiguresError(f"{where} {side}: no {key} (null where it was missed or not measured)")
            _figure(figures, key, f"{where} {side}")
        for key in CRITERIA if criteria == "all" else ("weste_harris",):
            if figures[key] is None and key not in (figures.get("missed") or {}):
                raise FiguresError(f"{where} {side}: {key} is null and no reason is given")
    for key in ("tpcq", "slope_point"):
        _figure(curve["setup"], key, f"{where} setup")
    if curve["hold"]["weste_harris"] is not None:
        if "crossing_slope" not in curve["hold"]:
            raise FiguresError(f"{where} hold: a Weste-Harris hold without the slope at its crossing")
        slope = curve["hold"]["crossing_slope"]
        if slope is not None and (isinstance(slope, bool) or not isinstance(slope, (int, float))
                                  or not math.isfinite(slope)):
            raise FiguresError(f"{where} hold: crossing_slope is {slope!r}, not a number")


def read(path):
    """One figure record, checked: a missing, garbled or incomplete record is an error."""
    document = read_json(path, FiguresError)
    where = str(path)
    for key in ("run", "kit", "corner", "cell"):
        _need(document, key, str, where)
    constraints = _need(document, "constraints", list, where)
    if not constraints:
        raise FiguresError(f"{where}: no constraint")
    for constraint in constraints:
        pin = _need(constraint, "pin", str, where)
        for key in ("curves", "twin_curves"):
            constraint[key] = curves_of(_need(constraint, key, dict, f"{where} pin {pin}"), f"{where} pin {pin} {key}")
            for number, curve in enumerate(constraint[key]):
                _check_curve(curve, f"{where} pin {pin} {key}[{number}]")
        if not constraint["curves"]:
            raise FiguresError(f"{where} pin {pin}: no curve")
        _need(constraint, "left_out", dict, f"{where} pin {pin}")
    return document
