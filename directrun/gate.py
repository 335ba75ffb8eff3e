import hashlib
import json
import math
import shlex
from dataclasses import dataclass, field
from pathlib import Path

from directrun import grid, library


class GateError(Exception):
    pass


def ps(value):
    return f"{value * 1e12:.2f} ps"


class Verdicts:
    """Lines of a check, one per item, and whether every item passed."""

    def __init__(self):
        self.lines = []
        self.passed = True

    def __call__(self, text, good):
        self.passed = self.passed and good
        self.lines.append(f"{text}: {'pass' if good else 'FAIL'}")


def same(first, second):
    return abs(float(first) - float(second)) <= 1e-9 * max(1.0, abs(float(first)))


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise GateError(f"{path}: no such {what} file")
    try:
        return path, json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GateError(f"{path}: not readable JSON ({error})") from error


def load_results(path):
    path, document = read_json(path, "results")
    if not isinstance(document, dict) or not isinstance(document.get("points"), list):
        raise GateError(f"{path}: no list of points")
    if not isinstance(document.get("cell"), str):
        raise GateError(f"{path}: no cell name")
    for number, point in enumerate(document["points"]):
        if not isinstance(point, dict):
            raise GateError(f"{path}: point {number} is not an object")
        for key, kind in (("pin", str), ("related_pin", str), ("related_slew", (int, float)),
                          ("constrained_slew", (int, float)), ("q_edge", str), ("tables", list),
                          ("setup", dict), ("hold", dict), ("failed", list)):
            if not isinstance(point.get(key), kind):
                raise GateError(f"{path}: point {number} lacks a valid {key}")
        if point["q_edge"] not in ("rise", "fall"):
            raise GateError(f"{path}: point {number} has q_edge {point['q_edge']!r}")
        if point.get("edge", "rise") not in ("rise", "fall"):
            raise GateError(f"{path}: point {number} has edge {point['edge']!r}")
        if not valid_levels(point.get("levels", {})):
            raise GateError(f"{path}: point {number} has levels {point['levels']!r}, not pins at 0 or 1")
    return document


def valid_levels(levels):
    return isinstance(levels, dict) and all(
        isinstance(pin, str) and type(level) is int and level in (0, 1) for pin, level in levels.items())


def point_edge(point):
    """The edge of the pin's setup move; results of cells without side pins name only the Q edge."""
    return point.get("edge", point["q_edge"])


def find_point(document, pin, related_pin, edge, levels, related, constrained):
    for point in document["points"]:
        if (point["pin"] == pin and point["related_pin"] == related_pin and point_edge(point) == edge
                and point.get("levels", {}) == levels
                and same(point["related_slew"], related) and same(point["constrained_slew"], constrained)):
            return point
    return None


def figure(point, curve, name):
    value = point[curve].get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    return float(value)


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def close(first, second):
    return abs(first - second) <= 1e-9 * max(abs(first), abs(second))


@dataclass
class Item:
    """One judged point or problem of one table; key is (pin, related_pin, timing_type, constraint),
    or None for the library header."""
    key: tuple
    text: str
    good: bool
    error: float = None
    bound: float = None
    state: str = None
    outside: str = None


def judged_header(root, document, liberty):
    """The header of the judged library, and how a line names it; a bare cell group has none of its
    own, so the header that the run recorded of the library it read stands in."""
    if root.group_name == "library":
        return library.judged_header(root, liberty), "judged library"
    recorded = document.get("judged_header")
    if not isinstance(recorded, dict):
        return None, None
    return recorded, "judged library (as the run recorded it; the fragment has no header)"


def header_items(document, judged, whose):
    missing = [name for name, kind in (("kit_header", dict), ("kit_liberty", str))
               if not isinstance(document.get(name), kind)]
    if missing:
        return [Item(None, f"header: the results record no {' and no '.join(missing)}, so the judged header "
                           f"cannot be held to the kit's", False)]
    kit = document["kit_header"]
    garbled = [name for name in library.header_keys if not number(kit.get(name))]
    if garbled:
        return [Item(None, f"header: the results' kit_header has no valid {', '.join(garbled)}", False)]
    if judged is None:
        return [Item(None, "header: the judged file is a bare cell group, and the results record no judged_header "
                           "to stand in for its header", False)]

    found = []
    for name in library.header_keys:
        unit = " s" if name == "time_unit" else ""
        value = judged.get(name)
        if not number(value):
            found.append(Item(None, f"header {name}: {whose} has none, kit {kit[name]:g}{unit}", False))
        elif not close(float(value), float(kit[name])):
            found.append(Item(None, f"header {name}: {whose} {value:g}{unit}, kit {kit[name]:g}{unit}", False))
    if not found:
        found.append(Item(None, f"header: time_unit, slew_derate_from_library and the thresholds of the {whose} "
                                f"match the kit's ({document['kit_liberty']})", True))
    return found


def reasons(point, curve):
    """A hold figure needs the setup curve's tpcq, so a failed setup curve fails its hold partner too."""
    return [str(reason) for reason in point["failed"] if curve == "hold" or not str(reason).startswith("hold: ")]


def items(liberty, results, cell=None, accuracy=None, on_sides=False):
    bounds = grid.bounds(accuracy) if accuracy else grid.bounds()
    document = load_results(results)
    if cell is not None and cell != document["cell"]:
        raise GateError(f"the results are for {document['cell']}, not {cell}")
    cell = document["cell"]
    root = library.parse(liberty)
    tables = library.constraint_tables(root, cell)
    if not tables:
        raise GateError(f"{liberty}: cell {cell} has no setup or hold table")

    judged, whose = judged_header(root, document, liberty)
    found = header_items(document, judged, whose)
    unit = judged.get("time_unit") if judged else None
    if not number(unit) or unit <= 0:
        found.append(Item(None, "the judged library's time_unit is not known, so no table value can be read", False))
        return found

    written, states = library.next_state(root, cell)
    present = {(table.pin, table.related_pin, table.timing_type, table.constraint) for table in tables}
    for point in document["points"]:
        for tag in point["tables"]:
            key = (point["pin"], point["related_pin"], tag.get("timing_type"), tag.get("constraint"))
            if key not in present:
                found.append(Item(key, f"{'/'.join(map(str, key))}: a direct point was made for this table, "
                                       f"and the Liberty lacks it", False))

    for table in tables:
        key = (table.pin, table.related_pin, table.timing_type, table.constraint)
        try:
            edge, curve = library.reading(table.timing_type, table.constraint)
            side = library.pin_states(states, table.pin, written)
            planned = grid.table_points(bounds, table.related_index, table.constrained_index, on_sides)
        except (library.LibertyError, grid.RuleError) as error:
            found.append(Item(key, f"{table.label}: {error}", False))
            continue

        if bounds.dyadic:
            found += dyadic_items(document, table, key)

        for name, (related, constrained) in planned:
            label = f"{table.label} {name} ({related:g}, {constrained:g})"
            value = grid.bilinear(related, constrained, table.related_index, table.constrained_index, table.values) * unit
            sides = side_figures(document, table, edge, curve, side, related, constrained)
            found.append(entry_item(key, label, curve, value, sides, bounds))
    return found


def dyadic_items(document, table, key):
    """An index of a written table that is neither a kit index nor the midpoint of two indices of a
    coarser level fails, because a point a third along its interval could then be one that the
    refinement measured."""
    shipped = [entry for entry in document.get("kit_tables") or [] if isinstance(entry, dict)
               and (entry.get("pin"), entry.get("related_pin"), entry.get("timing_type"), entry.get("constraint")) == key]
    if len(shipped) != 1 or not all(isinstance(shipped[0].get(name), list) and len(shipped[0][name]) >= 2
                                    and all(number(value) for value in shipped[0][name])
                                    for name in ("related_index", "constrained_index")):
        return [Item(key, f"{table.label}: the results record no kit table of it, so its indices cannot be held "
                          f"to the kit's", False)]
    found = []
    for axis, written, kit in (("index_1", table.related_index, shipped[0]["related_index"]),
                               ("index_2", table.constrained_index, shipped[0]["constrained_index"])):
        strangers, missing = grid.coarser_midpoints(written, kit)
        for value in strangers:
            found.append(Item(key, f"{table.label} {axis} {value:g}: neither a kit index nor the midpoint of two "
                                   f"indices of a coarser level", False))
        for value in missing:
            found.append(Item(key, f"{table.label} {axis}: the kit index {value:g} is missing", False))
    return found


@dataclass
class Sides:
    """What the side states of one entry show: each figure with its side state, the side states
    whose figure lies below or above its window with that edge of the window (seconds), why any
    other side state has none, and the hold curve's slope at its crossing by side state."""
    figures: list
    below: list
    above: list
    missing: list
    slopes: dict = field(default_factory=dict)


def window_edges(point, curve):
    """The least and greatest figures that a window of the point could have given, a step inside
    its first and last samples, or None where the results record no such window."""
    shape = (point.get("windows") or {}).get(curve)
    if not isinstance(shape, dict) or not all(number(shape.get(name)) for name in ("low", "high", "step")):
        return None
    return shape["low"] + shape["step"], shape["high"] - shape["step"]


def side_figures(document, table, edge, curve, side, related, constrained):
    """A side state without a figure leaves the entry unresolved, unless its window shows the figure
    below or above it; that is read only where the pin has more than one side state."""
    found = Sides([], [], [], [])
    for state in side:
        where = state.label(edge)
        prefix = f"{where}: " if state.levels else ""
        point = find_point(document, table.pin, table.related_pin, edge, state.levels, related, constrained)
        if point is None:
            found.missing.append(f"{prefix}no direct result")
            continue
        if point["q_edge"] != state.q_edge(edge):
            found.missing.append(f"{prefix}the direct point made Q {point['q_edge']}, and the judged next_state "
                                 f"makes it {state.q_edge(edge)}")
            continue
        failed = reasons(point, curve)
        outside = point[curve].get("outside")
        if len(side) > 1 and outside in ("below", "above") and len(failed) == 1:
            edges = window_edges(point, curve)
            if edges is None:
                found.missing.append(f"{prefix}the figure lies {outside} a window that the results do not record")
            else:
                getattr(found, outside).append((edges[0] if outside == "below" else edges[1], where))
            continue
        if failed:
            found.missing.append(f"{prefix}the direct point failed ({'; '.join(failed)})")
            continue
        direct = figure(point, curve, "weste_harris")
        if direct is None:
            found.missing.append(f"{prefix}the direct point has no Weste-Harris {curve} figure")
            continue
        found.figures.append((direct, where))
        if curve == "hold":
            found.slopes[where] = slope_text(point[curve])
    return found


def slope_text(hold):
    """The hold curve's slope dtCQ/dtCD at its crossing as a gate line shows it."""
    if "crossing_slope" not in hold:
        return "no slope recorded"
    if number(hold["crossing_slope"]):
        return f"slope {hold['crossing_slope']:.3f}"
    return f"no slope ({hold.get('crossing') or 'no reason recorded'})"


def entry_item(key, label, curve, value, sides, bounds):
    """A side state below its window cannot be the worse one while another figure lies above the
    window's edge, so it is passed over; one above its window fails the entry. Both rest on the
    window that was swept, not on the judged value, because a library other than the one that
    planned the run may be judged."""
    highest = max((figure for figure, _ in sides.figures), default=None)
    missing = list(sides.missing)
    above = [where for edge, where in sides.above if edge - value > bounds.limit(edge)]
    missing += [f"{where}: the figure lies above a window that reaches less than the bound above the Liberty value"
                for edge, where in sides.above if edge - value <= bounds.limit(edge)]
    if sides.figures:
        below = [where for edge, where in sides.below if edge <= highest]
        missing += [f"{where}: the figure lies below a window whose edge lies above the largest figure of the others"
                    for edge, where in sides.below if edge > highest]
    else:
        below = [where for edge, where in sides.below if value - edge > bounds.limit(edge)]
        missing += [f"{where}: the figure lies below a window that reaches less than the bound under the Liberty value"
                    for edge, where in sides.below if value - edge <= bounds.limit(edge)]
    listed = "".join(f"; {where} below its window" for where in below)

    if above:
        return Item(key, f"{label}: liberty {ps(value)}, and the Weste-Harris {curve} of {', '.join(above)} lies "
                         f"above its window, so the Liberty value is optimistic by more than the bound"
                         + "".join(f"; {reason}" for reason in missing) + listed, False, outside="above")
    if missing:
        return Item(key, f"{label}: {'; '.join(missing)}{listed}", False)
    if not sides.figures:
        return Item(key, f"{label}: liberty {ps(value)}, and the Weste-Harris {curve} of every side state "
                         f"({', '.join(below)}) lies below its window, so the Liberty value lies more than "
                         f"the bound above every side state", False, outside="below")

    direct, worst = max(sides.figures, key=lambda pair: pair[0])
    error = abs(value - direct)
    bound = bounds.limit(direct)
    each = ""
    if len(sides.figures) + len(below) > 1:
        each = f" from {worst} (of {', '.join(f'{where} {ps(figure)}' for figure, where in sides.figures)}{listed})"
    slope = f", {sides.slopes[worst]}" if worst in sides.slopes else ""
    return Item(key, f"{label}: liberty {ps(value)}, direct {ps(direct)}{each}, error {ps(error)}{slope}, "
                     f"bound {ps(bound)}", error <= bound, error, bound, worst)


def judge(liberty, results, cell=None, accuracy=None, on_sides=False):
    verdict = Verdicts()
    for item in items(liberty, results, cell, accuracy, on_sides):
        verdict(item.text, item.good)
    return verdict.passed, verdict.lines


def table_verdicts(liberty, results, cell=None, accuracy=None, on_sides=False):
    """Per table, whether every point passed, the error and bound (seconds) of its worst compared
    point with the side state whose figure set it, how many points failed without a figure to
    compare (a window's edge or a side state without a figure among them), and how many failed
    because a side state's figure lies above its window or every side state's lies below."""
    tables = {}
    header = []
    for item in items(liberty, results, cell, accuracy, on_sides):
        if item.key is None:
            header.append(item)
            continue
        table = tables.setdefault(item.key, {"passed": True, "error": None, "bound": None, "unresolved": 0,
                                             "outside": 0, "state": None, "lines": []})
        table["passed"] = table["passed"] and item.good
        table["unresolved"] += not item.good and item.error is None and item.outside is None
        table["outside"] += not item.good and item.outside is not None
        table["lines"].append(f"{item.text}: {'pass' if item.good else 'FAIL'}")
        if item.error is not None and (table["error"] is None
                                       or item.error / item.bound > table["error"] / table["bound"]):
            table["error"], table["bound"], table["state"] = item.error, item.bound, item.state

    # a header that differs from the kit's fails the whole library, not one table, so no table is
    # handed back to be left out
    failed = [item.text for item in header if not item.good]
    if failed:
        raise GateError("; ".join(failed))
    for table in tables.values():
        table["lines"] = [f"{item.text}: pass" for item in header] + table["lines"]
    return tables


criteria_names = {
    "setup": ("weste_harris", "tpcq", "pushout", "pass_fail", "tcq_inf"),
    "hold": ("weste_harris", "pushout", "pass_fail"),
}


def load_measure(path):
    path, document = read_json(path, "measure")
    if not isinstance(document, dict) or not isinstance(document.get("constraints"), list):
        raise GateError(f"{path}: no list of constraints")
    return document


def compare(results, measure, pair, accuracy=None):
    bounds = grid.bounds(accuracy) if accuracy else grid.bounds()
    document = load_results(results)
    measured = load_measure(measure)
    related, constrained = pair
    verdict = Verdicts()

    direct_points = [point for point in document["points"]
                     if same(point["related_slew"], related) and same(point["constrained_slew"], constrained)]
    if not direct_points:
        raise GateError(f"no direct point at ({related:g}, {constrained:g}) in {results}")

    for point in direct_points:
        levels = point.get("levels", {})
        label = (f"{point['pin']}/{point['related_pin']} ({related:g}, {constrained:g}) q {point['q_edge']}"
                 + "".join(f" {pin}={level}" for pin, level in levels.items()))
        entries = [entry for entry in measured["constraints"]
                   if isinstance(entry, dict) and entry.get("pin") == point["pin"]
                   and entry.get("related_pin") == point["related_pin"]]
        if not entries:
            verdict(f"{label}: the measure output has no constraint of this pin", False)
            continue
        for entry in entries:
            mode = entry.get("mode") or ""
            curves = [curve for curve in entry.get("curves") or []
                      if isinstance(curve, dict) and curve.get("q_edge") == point["q_edge"]
                      and (curve.get("levels") or {}) == levels
                      and isinstance(curve.get("related_slew"), (int, float))
                      and isinstance(curve.get("constrained_slew"), (int, float))
                      and same(curve["related_slew"], related) and same(curve["constrained_slew"], constrained)]
            where = f"{label}{' mode ' + mode if mode else ''}"
            if len(curves) != 1:
                verdict(f"{where}: {len(curves)} measured curves at this point, not one", False)
                continue
            for curve_name, names in criteria_names.items():
                block = curves[0].get(curve_name)
                for name in names:
                    text = f"{where} {curve_name} {name}"
                    direct = figure(point, curve_name, name)
                    if point[curve_name].get("failed"):
                        verdict(f"{text}: the direct curve failed ({'; '.join(map(str, point[curve_name]['failed']))})", False)
                        continue
                    if direct is None:
                        verdict(f"{text}: no direct figure", False)
                        continue
                    value = block.get(name) if isinstance(block, dict) else None
                    if isinstance(value, bool) or not isinstance(value, (int, float)):
                        verdict(f"{text}: no measured figure", False)
                        continue
                    error = abs(float(value) - direct)
                    bound = bounds.limit(direct)
                    verdict(f"{text}: measure {ps(value)}, direct {ps(direct)}, error {ps(error)}, bound {ps(bound)}",
                            error <= bound)
    return verdict.passed, verdict.lines


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def project_root(accuracy=None):
    """The folder that holds signoff/accuracy.toml."""
    path = Path(accuracy).resolve() if accuracy else grid.accuracy_file
    if path.parent.name != "signoff" or not path.is_file():
        raise GateError(f"{path} is not a signoff/accuracy.toml, so there is no project root")
    return path.parent.parent


def relative(path, root, what):
    path = Path(path).resolve()
    try:
        return path.relative_to(root).as_posix()
    except ValueError:
        raise GateError(f"the {what} {path} lies outside the project root {root}") from None


def record(fragment, results, out, cell=None, accuracy=None, on_sides=False):
    """Judge a fragment and write the outcome to out, with every path relative to the project root."""
    root = project_root(accuracy)
    names = {what: relative(path, root, what)
             for what, path in (("fragment", fragment), ("results", results), ("record", out))}
    if accuracy:
        names["accuracy"] = relative(accuracy, root, "accuracy file")
    try:
        passed, lines = judge(fragment, results, cell, accuracy, on_sides)
    except (GateError, library.LibertyError, grid.RuleError) as error:
        passed, lines = False, [f"error: {error}"]

    words = ["python3", "-m", "directrun", "record", "--fragment", names["fragment"], "--results", names["results"],
             "--out", names["record"]]
    if cell:
        words += ["--cell", cell]
    if accuracy:
        words += ["--accuracy", names["accuracy"]]
    if on_sides:
        words.append("--sides")
    fragment_path = Path(fragment)
    document = {
        "fragment": names["fragment"],
        "sha256": sha256(fragment_path) if fragment_path.is_file() else None,
        "results": names["results"],
        "results_sha256": sha256(results) if Path(results).is_file() else None,
        "accuracy_sha256": sha256(accuracy or grid.accuracy_file),
        "points": "sides" if on_sides else "rule",
        "command": shlex.join(words),
        "pass": passed,
        "lines": lines,
    }
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(document, indent=1) + "\n")
    return passed, lines


def machine_paths(document):
    """Paths of this machine that a record names, where every path must be relative to the project root."""
    found = []
    for name in ("fragment", "results"):
        value = document.get(name)
        if not isinstance(value, str) or not value:
            found.append(f"no {name} path")
        elif value.startswith(("/", "~")) or ".." in Path(value).parts:
            found.append(value)
    command = document.get("command")
    try:
        words = shlex.split(command) if isinstance(command, str) else None
    except ValueError:
        words = None
    if words is None:
        found.append("no readable command")
    else:
        found += [word for word in words if word.startswith(("/", "~")) or ".." in Path(word).parts]
    return list(dict.fromkeys(found))


def carries_constraints(path):
    root = library.parse(path)
    cells = [root] if root.group_name == "cell" else root.get_groups("cell")
    for cell in cells:
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if timing["timing_type"] is not None and library.text(timing["timing_type"]) in library.constraint_types:
                    return True
    return False


def committed(libs, records):
    libs, records = Path(libs), Path(records)
    if not libs.is_dir():
        raise GateError(f"{libs}: no such folder")
    lines = []
    passed = True
    passes = {}
    if records.is_dir():
        for path in sorted(records.glob("*.json")):
            try:
                document = json.loads(path.read_text())
            except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
                raise GateError(f"{path}: not readable JSON ({error})") from error
            if not isinstance(document, dict) or not isinstance(document.get("sha256"), str):
                raise GateError(f"{path}: not a direct-run record")
            named = machine_paths(document)
            if named:
                lines.append(f"{path}: names paths that are not relative to the project root "
                             f"({', '.join(named)}): FAIL")
                passed = False
                continue
            if document.get("pass") is True and document.get("points") == "sides":
                passes.setdefault(document["sha256"], path)

    fragments = sorted(path for path in libs.glob("*/*/*.lib") if path.name != f"{path.parent.name}.lib")
    judged = 0
    for path in fragments:
        try:
            carrying = carries_constraints(path)
        except library.LibertyError as error:
            lines.append(f"{path}: {error}: FAIL")
            passed = False
            continue
        if not carrying:
            continue
        judged += 1
        digest = sha256(path)
        if digest in passes:
            lines.append(f"{path}: passed a third along every side of every cell in {passes[digest]}: pass")
        else:
            lines.append(f"{path}: no passing direct-run record made with --sides for sha256 {digest[:12]}: FAIL")
            passed = False
    if not judged:
        lines.append(f"no fragment under {libs} carries setup or hold tables, so nothing was judged")
        passed = False
    return passed, lines
