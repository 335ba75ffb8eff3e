import gzip
import json
import math
import os
import re
from functools import lru_cache
from itertools import product
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

KITS = ("hd", "hdll")
EDGES = ("rise", "fall")

_UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
_NUMBERS = (
    "nom_process", "nom_voltage", "nom_temperature",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library")
_PIN_TEXTS = ("function", "related_ground_pin", "related_power_pin")
_PIN_NUMBERS = ("max_capacitance", "max_transition")
_CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
_DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_COPIED_GROUPS = ("ff", "latch", "statetable", "pg_pin")

# The hdll CDL names its 0.36 um pass devices nfet_01v8, which has no model bin at that width.
# hd's SPICE gives the same devices special_nfet_01v8.
_PASS_WIDTH = 0.36
_PREFIX = "sky130_fd_pr__"

_TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|[{};]', re.S)
_QUOTED = re.compile(r'/\*.*?\*/|"[^"]*"', re.S)
_CELL_START = re.compile(r"^[ \t]*cell\s*\(", re.M)
_GROUP_HEAD = re.compile(r"\s*(?:/\*.*?\*/\s*)*([A-Za-z_]\w*)\s*\(", re.S)
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class KitError(Exception):
    pass


def _pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def _check_kit(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}, expected one of {', '.join(KITS)}")


def liberty_path(kit, corner):
    _check_kit(kit)
    if kit == "hd":
        return _pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"
    return _pdk_root() / "sky130_fd_sc_hdll/nldm" / f"sky130_fd_sc_hdll__{corner}.lib.gz"


def netlist_path(kit):
    _check_kit(kit)
    if kit == "hd":
        return _pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return _pdk_root() / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"


def models_path():
    return _pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


# liberty text

@lru_cache(maxsize=4)
def _load_liberty(name):
    path = Path(name)
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt", encoding="utf-8") as stream:
                text = stream.read()
        else:
            text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise KitError(f"{path}: no such Liberty file") from None
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot be read ({error})") from error

    # Only the header and the wanted cells reach liberty-parser, which takes about 16 s on a whole
    # kit file. This brace count stands in for the completeness check of a full parse.
    bare = _QUOTED.sub("", text)
    if bare.count("{") != bare.count("}") or not bare.rstrip().endswith("}"):
        raise KitError(f"{path}: braces do not balance, the file is truncated or malformed")
    return text


def _parse(text, path):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"{path}: liberty-parser failed ({error})") from error


def _group_end(text, brace, path):
    depth = 0
    for match in _TOKEN.finditer(text, brace):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise KitError(f"{path}: group at offset {brace} is never closed")


def _child_groups(text, brace, path):
    depth = 0
    boundary = brace + 1
    children = []
    for match in _TOKEN.finditer(text, brace):
        token = match.group()
        if token == "{":
            depth += 1
            if depth == 2:
                head = _GROUP_HEAD.match(text, boundary, match.start())
                if head is None:
                    raise KitError(f"{path}: group without a name at offset {match.start()}")
                name = head.group(1)
                start = text.rfind("\n", 0, head.start(1)) + 1
        elif token == "}":
            depth -= 1
            if depth == 1:
                children.append((name, start, match.end()))
                boundary = match.end()
            elif depth == 0:
                return children
        elif token == ";" and depth == 1:
            boundary = match.end()
    raise KitError(f"{path}: group at offset {brace} is never closed")


# attribute values

def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, list):
        return [_plain(item) for item in value]
    return value


def _attribute(group, key, where):
    values = group.get_attributes(key)
    if not values:
        raise KitError(f"{where}: {key} is missing")
    if len(values) > 1:
        raise KitError(f"{where}: {key} is given {len(values)} times")
    return _plain(values[0])


def _number(group, key, where):
    value = _attribute(group, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def _word(group, key, where):
    value = _attribute(group, key, where)
    if not isinstance(value, str):
        raise KitError(f"{where}: {key} is {value!r}, not a string")
    return value


def _flag(group, key, where):
    value = _word(group, key, where)
    if value not in ("true", "false"):
        raise KitError(f"{where}: {key} is {value!r}, not true or false")
    return value == "true"


def _index(table, key, where):
    value = _attribute(table, key, where)
    parts = value if isinstance(value, list) else [value]
    try:
        values = [float(item) for part in parts for item in str(part).split(",")]
    except ValueError:
        raise KitError(f"{where}: {key} is not a list of numbers") from None
    if not values:
        raise KitError(f"{where}: {key} is empty")
    return values


def _table_indices(timing, names, where):
    found = [(name, table) for name in names for table in timing.get_groups(name)
             if not table.args or _plain(table.args[0]) != "scalar"]
    if not found:
        raise KitError(f"{where}: no {' or '.join(names)} table")

    # each table's own index is read because the kits' templates hold placeholders
    first = None
    for name, table in found:
        indices = (_index(table, "index_1", f"{where} {name}"), _index(table, "index_2", f"{where} {name}"))
        if first is None:
            first = (name, indices)
        elif indices != first[1]:
            raise KitError(f"{where}: {name} and {first[0]} have different indices")
    return first[1]


# header

def _read_library(path):
    text = _load_liberty(str(path))
    match = _CELL_START.search(text)
    header = text if match is None else text[:match.start()] + "}\n"
    library = _parse(header, path)
    if library.group_name != "library" or not library.args:
        raise KitError(f"{path}: the top group is not a named library")
    where = str(path)

    values = {key: _word(library, key, where) for key in _UNITS}
    load_unit = _attribute(library, "capacitive_load_unit", where)
    if (not isinstance(load_unit, list) or len(load_unit) != 2
            or not isinstance(load_unit[0], (int, float)) or not isinstance(load_unit[1], str)):
        raise KitError(f"{where}: capacitive_load_unit is {load_unit!r}")
    values["capacitive_load_unit"] = [float(load_unit[0]), load_unit[1]]
    for key in _NUMBERS:
        values[key] = _number(library, key, where)
    values["driver_model"] = _word(library, "driver_model", where)

    name = _word(library, "default_operating_conditions", where)
    groups = library.get_groups("operating_conditions", name)
    if len(groups) != 1:
        raise KitError(f"{where}: {len(groups)} operating_conditions groups named {name}")
    conditions = f"{where} operating_conditions {name}"
    values["default_operating_conditions"] = name
    values["operating_conditions"] = {
        "name": name,
        "process": _number(groups[0], "process", conditions),
        "voltage": _number(groups[0], "voltage", conditions),
        "temperature": _number(groups[0], "temperature", conditions),
        "tree_type": _word(groups[0], "tree_type", conditions)}

    supplies = []
    for entry in library.get_attributes("voltage_map"):
        entry = _plain(entry)
        if len(entry) != 2 or not isinstance(entry[0], str) or not isinstance(entry[1], (int, float)):
            raise KitError(f"{where}: voltage_map {entry!r}")
        supplies.append([entry[0], float(entry[1])])
    if not supplies:
        raise KitError(f"{where}: voltage_map is missing")
    values["voltage_map"] = supplies

    if values["slew_derate_from_library"] <= 0:
        raise KitError(f"{where}: slew_derate_from_library is {values['slew_derate_from_library']}")
    for edge in EDGES:
        if values[f"slew_upper_threshold_pct_{edge}"] <= values[f"slew_lower_threshold_pct_{edge}"]:
            raise KitError(f"{where}: slew thresholds of the {edge} edge are not ordered")
    return _plain(library.args[0]), values


def read_header(kit, corner, liberty=None):
    path = Path(liberty) if liberty else liberty_path(kit, corner)
    return _read_library(path)[1]


# stimulus

def _check_edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge {edge!r}, expected rise or fall")


def ramp_time(header, slew, edge):
    _check_edge(edge)
    lower = header[f"slew_lower_threshold_pct_{edge}"]
    upper = header[f"slew_upper_threshold_pct_{edge}"]
    return slew * header["slew_derate_from_library"] * 100.0 / (upper - lower)


def measured_slew(header, threshold_time, edge):
    _check_edge(edge)
    return threshold_time / header["slew_derate_from_library"]


# cells

def _cell_text(path, cell):
    text = _load_liberty(str(path))
    pattern = re.compile(r'^[ \t]*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', re.M)
    matches = list(pattern.finditer(text))
    if not matches:
        raise KitError(f"{path}: no cell {cell}")
    if len(matches) > 1:
        raise KitError(f"{path}: cell {cell} is given {len(matches)} times")
    brace = matches[0].end() - 1
    return text[matches[0].start():_group_end(text, brace, path)], brace - matches[0].start()


def _read_pin(pin, where):
    values = {"direction": _word(pin, "direction", where)}
    if pin.get_attributes("clock"):
        values["clock"] = _flag(pin, "clock", where)
    for key in _PIN_TEXTS:
        if pin.get_attributes(key):
            values[key] = _word(pin, key, where)
    for key in _PIN_NUMBERS:
        if pin.get_attributes(key):
            values[key] = _number(pin, key, where)
    return values


def _load_cell(path, cell):
    text, brace = _cell_text(path, cell)
    library = _parse("library (cut) {\n" + text + "\n}\n", path)
    group = library.get_groups("cell")[0]
    where = f"{path}: {cell}"

    copied = [text[start:end] for name, start, end in _child_groups(text, brace, path) if name in _COPIED_GROUPS]
    supplies = [_plain(pg.args[0]) for pg in group.get_groups("pg_pin")]

    pins = {}
    constraints = []
    delays = []
    for pin in group.get_groups("pin"):
        name = _plain(pin.args[0])
        if name in pins:
            raise KitError(f"{where}: pin {name} is given twice")
        pins[name] = _read_pin(pin, f"{where} pin {name}")

        for timing in pin.get_groups("timing"):
            arc = f"{where} pin {name} timing"
            kind = _word(timing, "timing_type", arc)
            related = _word(timing, "related_pin", arc)
            arc = f"{arc} {kind} from {related}"
            if kind.startswith(("setup_", "hold_")):
                index_1, index_2 = _table_indices(timing, _CONSTRAINT_TABLES, arc)
                constraints.append({"pin": name, "related_pin": related, "timing_type": kind,
                                    "index_1": index_1, "index_2": index_2})
            elif any(timing.get_groups(table) for table in _DELAY_TABLES):
                entry = {"pin": name, "related_pin": related, "timing_type": kind}
                for key in ("timing_sense", "when", "sdf_cond"):
                    if timing.get_attributes(key):
                        entry[key] = _word(timing, key, arc)

                # hdll splits an arc into groups by the side inputs' state, each with some of the tables
                entry["tables"] = [table for table in _DELAY_TABLES if timing.get_groups(table)]
                entry["index_1"], entry["index_2"] = _table_indices(timing, _DELAY_TABLES, arc)
                if entry in delays:
                    raise KitError(f"{arc}: the group is given twice")
                delays.append(entry)

    values = {"area": _number(group, "area", where), "groups": "\n".join(copied), "pins": pins,
              "storage": _storage(group, pins, where), "constraints": constraints, "delays": delays}
    return values, supplies


def _storage(group, pins, where):
    """The ff or latch group's clock, data and asynchronous pins, each asynchronous pin with the
    level at which it lets the clock act, and the modes of each pin of the next state."""
    found = group.get_groups("ff") + group.get_groups("latch")
    if len(found) != 1:
        raise KitError(f"{where}: {len(found)} ff or latch groups, expected one")
    storage = found[0]
    values = {"kind": storage.group_name, "state": _plain(storage.args[0]) if storage.args else None}
    for key in ("clocked_on", "next_state", "enable", "data_in"):
        if storage.get_attributes(key):
            values[key] = _word(storage, key, f"{where} {storage.group_name}")
    values["inactive"] = {}
    for key in ("clear", "preset"):
        if storage.get_attributes(key):
            pin, level = inactive_level(_word(storage, key, f"{where} {storage.group_name}"))
            if pins.get(pin, {}).get("direction") != "input":
                raise KitError(f"{where}: {key} names {pin}, which is not an input pin")
            values["inactive"][pin] = level
    if "next_state" in values:
        try:
            values["inputs"] = next_state_inputs(values["next_state"], pins, values["state"])
            values["modes"] = {pin: modes(values["next_state"], pin, values["inputs"], values["state"])
                               for pin in values["inputs"]}
        except KitError as error:
            raise KitError(f"{where}: {error}") from None
    return values


def arc_key(group):
    """Pin, related pin and timing type: the groups of one delay arc share this key and one grid."""
    return f"{group['pin']} {group['related_pin']} {group['timing_type']}"


def inactive_level(expression):
    """(pin, level) at which a clear or preset expression of one pin is false: 1 for '!PIN' or
    "PIN'", 0 for 'PIN'."""
    text = expression.strip()
    match = re.fullmatch(r"!\s*([A-Za-z_]\w*)|([A-Za-z_]\w*)\s*'|([A-Za-z_]\w*)", text)
    if match is None:
        raise KitError(f"clear or preset {expression!r} is not one pin or its complement")
    if match.group(3):
        return match.group(3), 0
    return match.group(1) or match.group(2), 1


_WHEN_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")


def holds(expression, levels):
    """Whether a Liberty boolean expression (! ' & * | + ^, parentheses, and a space as and) is
    true for the given pin levels."""
    tokens = []
    for match in _WHEN_TOKEN.finditer(expression.strip()):
        if match.group(1):
            tokens.append(("pin", match.group(1)))
        elif match.group(2) in "!'&*|+^()":
            tokens.append(("op", match.group(2)))
        elif match.group(2) and not match.group(2).isspace():
            raise KitError(f"{expression!r}: {match.group(2)!r} is not a Liberty operator")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        kind, value = take() if peek()[0] else (None, None)
        if kind == "op" and value == "!":
            result = not primary()
        elif kind == "op" and value == "(":
            result = either()
            if peek() != ("op", ")"):
                raise KitError(f"{expression!r}: a parenthesis is not closed")
            take()
        elif kind == "pin":
            if value not in levels:
                raise KitError(f"{expression!r}: no level is given for {value}")
            result = bool(levels[value])
        else:
            raise KitError(f"{expression!r}: an operand is missing")
        while peek() == ("op", "'"):
            take()
            result = not result
        return result

    def both():
        result = primary()
        while peek()[0] == "pin" or peek() in (("op", "&"), ("op", "*"), ("op", "!"), ("op", "(")):
            if peek() in (("op", "&"), ("op", "*")):
                take()
            result = primary() and result
        return result

    def either():
        result = both()
        while peek() in (("op", "|"), ("op", "+"), ("op", "^")):
            _, operator = take()
            other = both()
            result = (result != other) if operator == "^" else (result or other)
        return result

    value = either()
    if position != len(tokens):
        raise KitError(f"{expression!r}: unexpected {tokens[position][1]!r}")
    return value


def names_in(expression):
    """The pin and state names of a Liberty expression, in order of first appearance."""
    found = []
    for match in _WHEN_TOKEN.finditer(expression.strip()):
        if match.group(1) and match.group(1) not in found:
            found.append(match.group(1))
    return found


def next_state_inputs(expression, pins, state=None):
    """The input pins of a next_state expression in order of appearance; the ff's own state may
    appear too, and anything else is an error."""
    names = names_in(expression)
    for name in names:
        if name != state and pins.get(name, {}).get("direction") != "input":
            raise KitError(f"next_state {expression!r} names {name}, which is neither an input pin nor the state")
    inputs = [name for name in names if name != state]
    if not inputs:
        raise KitError(f"next_state {expression!r} names no input pin")
    return inputs


def expression_of(levels):
    """A Liberty expression that is true for exactly these levels, pins in the given order."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def modes(expression, pin, inputs, state=None):
    """The modes in which pin can change the next state: each is the levels of the other names of
    the expression that it fixes, the pins that it leaves free and its polarity, +1 where the pin
    rising makes the next state rise. A side state is an assignment of the other names in which
    the two levels of pin give different next states; a name is free where flipping it in every
    side state gives a side state of the same polarity. A free state drops out, because the stored
    value is the case's and not a level that the bench holds."""
    others = [name for name in (*inputs, *([state] if state and state in names_in(expression) else [])) if name != pin]
    sides = {}
    for bits in product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits))
        low, high = holds(expression, {**levels, pin: 0}), holds(expression, {**levels, pin: 1})
        if low != high:
            sides[bits] = 1 if high else -1
    if not sides:
        raise KitError(f"{pin} never changes next_state {expression!r}")

    def flipped(bits, k):
        return bits[:k] + (1 - bits[k],) + bits[k + 1:]

    free = [k for k in range(len(others))
            if all(sides.get(flipped(bits, k)) == polarity for bits, polarity in sides.items())]
    found = {}
    for bits, polarity in sides.items():
        fixed = {name: bits[k] for k, name in enumerate(others) if k not in free}
        found.setdefault(tuple(fixed.items()), {"name": expression_of(fixed), "fixed": fixed,
                                                "free": [others[k] for k in free if others[k] != state],
                                                "polarity": polarity})
    return list(found.values())


def side_states(mode):
    """Every assignment of a mode's free pins, each with the mode's fixed levels."""
    return [{**mode["fixed"], **dict(zip(mode["free"], bits))} for bits in product((0, 1), repeat=len(mode["free"]))]


def cell_group(kit, corner, cell, liberty=None):
    """The kit's own Liberty group of one cell, values included; only the compare stage reads it."""
    path = Path(liberty) if liberty else liberty_path(kit, corner)
    text, _ = _cell_text(path, cell)
    return _parse("library (cut) {\n" + text + "\n}\n", path).get_groups("cell")[0]


def read_cell(kit, corner, cell, liberty=None):
    path = Path(liberty) if liberty else liberty_path(kit, corner)
    return _load_cell(path, cell)[0]


# netlists

def _subckt_block(path, cell):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise KitError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot be read ({error})") from error
    pattern = re.compile(r"^\.subckt[ \t]+" + re.escape(cell) + r"[ \t\n].*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
    match = pattern.search(text)
    if match is None:
        raise KitError(f"{path}: no subckt {cell}")
    block = match.group()
    if re.search(r"^\.subckt", block[1:], re.M | re.I):
        raise KitError(f"{path}: subckt {cell} has no .ends")
    return block if block.endswith("\n") else block + "\n"


def _logical_lines(block):
    lines = []
    for line in block.splitlines():
        line = re.sub(r"\$\[([^\]]+)\]", r" \1 ", line)
        line = re.sub(r"\$.*", "", line).rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def _subckt_ports(line):
    return [token for token in line.split()[2:] if "=" not in token]


def _size(parameters, key, where):
    value = parameters.get(key)
    if value is None:
        raise KitError(f"{where}: {key} is missing")
    if not _NUMBER.fullmatch(value):
        raise KitError(f"{where}: {key}={value} is not a plain number in microns")
    return float(value)


def _count(parameters, key, where):
    value = parameters.get(key, "1")
    if not _NUMBER.fullmatch(value) or float(value) <= 0 or float(value) != int(float(value)):
        raise KitError(f"{where}: {key}={value} is not a positive whole number")
    return int(float(value))


def _convert_device(line, where):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    if len(tokens) < 6 or any("=" in token for token in tokens[:6]):
        raise KitError(f"{where}: device line {line!r} has no four nodes and model")
    name, nodes, model = tokens[0], tokens[1:5], tokens[5].lower()
    where = f"{where} device {name}"

    parameters = {}
    for token in tokens[6:]:
        key, _, value = token.partition("=")
        if not value:
            raise KitError(f"{where}: parameter {token!r} has no value")
        parameters[key.lower()] = value
    width = _size(parameters, "w", where)
    _size(parameters, "l", where)
    multiplier = _count(parameters, "m", where) * _count(parameters, "mult", where)

    model = model.removeprefix(_PREFIX)
    if model == "nfet_01v8" and math.isclose(width, _PASS_WIDTH, abs_tol=1e-9):
        model = "special_nfet_01v8"
    device = f"X{name} {' '.join(nodes)} {_PREFIX}{model} w={parameters['w']} l={parameters['l']}"
    return device + (f" m={multiplier}" if multiplier != 1 else "")


def _convert_cdl(block, cell, path):
    where = f"{path}: {cell}"
    lines = []
    for line in _logical_lines(block):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            lines.append(".subckt " + " ".join(line.split()[1:]))
        elif keyword == ".ends":
            lines.append(".ends")
        elif keyword.startswith("m"):
            lines.append(_convert_device(line, where))
        else:
            raise KitError(f"{where}: {line.split()[0]} is not a MOS device, which the conversion does not handle")
    return "\n".join(lines) + "\n"


def extract_netlist(kit, cell, out_path, source=None):
    _check_kit(kit)
    path = Path(source) if source else netlist_path(kit)
    block = _subckt_block(path, cell)
    netlist = block if kit == "hd" else _convert_cdl(block, cell, path)
    ports = _subckt_ports(_logical_lines(block)[0])
    if not ports:
        raise KitError(f"{path}: subckt {cell} has no ports")

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(netlist)
    return ports


# stage

def _check_section(models, section):
    try:
        text = Path(models).read_text(encoding="utf-8")
    except OSError as error:
        raise KitError(f"{models}: cannot be read ({error})") from error
    if not re.search(r"^\.lib\s+" + re.escape(section) + r"\s*$", text, re.M | re.I):
        raise KitError(f"{models}: no section {section}")


def run(kit, corner, cells, out_root="build/kit"):
    liberty = liberty_path(kit, corner)
    library, header = _read_library(liberty)
    conditions = header["operating_conditions"]
    if conditions["name"] != corner:
        raise KitError(f"{liberty}: operating conditions are {conditions['name']}, not {corner}")
    process = conditions["name"].split("_")[0]
    models = models_path()
    _check_section(models, process)

    folder = Path(out_root) / kit
    result = {"kit": kit, "corner": corner, "library": library, "liberty": str(liberty),
              "process": process, "vdd": conditions["voltage"], "temp": conditions["temperature"],
              "models": str(models), "header": header, "cells": {}}
    for cell in cells:
        netlist = folder / f"{cell}.spice"
        ports = extract_netlist(kit, cell, netlist)
        values, supplies = _load_cell(liberty, cell)
        missing = [pin for pin in [*values["pins"], *supplies] if pin not in ports]
        if missing:
            raise KitError(f"{cell}: Liberty pins {', '.join(missing)} are not ports of the netlist")
        result["cells"][cell] = {"area": values["area"], "netlist": str(netlist), "ports": ports,
                                 **{key: values[key] for key in ("groups", "pins", "storage", "constraints", "delays")}}

    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{corner}.json").write_text(json.dumps(result, indent=2) + "\n")
    return result
