import gzip
import itertools
import math
import os
import re
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

constraint_types = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
constraint_names = ("rise_constraint", "fall_constraint")


readings = {
    ("setup_rising", "rise_constraint"): ("rise", "setup"),
    ("setup_rising", "fall_constraint"): ("fall", "setup"),
    ("hold_rising", "rise_constraint"): ("fall", "hold"),
    ("hold_rising", "fall_constraint"): ("rise", "hold"),
}


class LibertyError(Exception):
    pass


def reading(timing_type, constraint):
    if (timing_type, constraint) not in readings:
        raise LibertyError(f"{timing_type}/{constraint} has no direct reading")
    return readings[(timing_type, constraint)]


def text(value):
    return str(getattr(value, "value", value))


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        if path.suffix == ".gz":
            return gzip.open(path, "rt").read()
        return path.read_text()
    except (OSError, UnicodeDecodeError, EOFError) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from error


def parse(path):
    source = read_text(path)
    if not source.strip():
        raise LibertyError(f"{path}: empty file")
    try:
        return parse_liberty(source)
    except Exception as error:
        first = str(error).strip().splitlines()
        raise LibertyError(f"{path}: not valid Liberty ({first[0] if first else type(error).__name__})") from error


def seconds(unit):
    match = re.fullmatch(r"\s*([0-9.]+)\s*(fs|ps|ns|us|ms|s)\s*", text(unit))
    if not match:
        raise LibertyError(f"time unit {text(unit)!r} not understood")
    scale = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def farads(unit):
    if not isinstance(unit, list) or len(unit) != 2:
        raise LibertyError(f"capacitive_load_unit {unit!r} not understood")
    scale = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
    name = text(unit[1]).lower()
    if name not in scale:
        raise LibertyError(f"capacitive_load_unit {unit!r} not understood")
    return float(unit[0]) * scale[name]


header_groups = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
header_keys = ("time_unit", "slew_derate_from_library",
               *(f"{name}_{edge}" for name in header_groups for edge in ("rise", "fall")))

# liberty's documented defaults, which a timer reads where the attribute is absent
liberty_defaults = {"time_unit": 1e-9, "slew_derate_from_library": 1.0}

kit_files = {
    "hd": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
    "hdll": "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz",
}


@dataclass
class Header:
    time_unit: float
    derate: float
    input_threshold: dict
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict

    def ramp(self, slew, edge):
        return slew * self.time_unit * self.derate * 100.0 / (self.slew_upper[edge] - self.slew_lower[edge])

    def values(self):
        found = {"time_unit": self.time_unit, "slew_derate_from_library": self.derate}
        for name, field in zip(header_groups, (self.input_threshold, self.output_threshold, self.slew_lower,
                                               self.slew_upper)):
            for edge in ("rise", "fall"):
                found[f"{name}_{edge}"] = field[edge]
        return found

    @classmethod
    def of(cls, values, where):
        missing = [name for name in header_keys if values.get(name) is None]
        if missing:
            raise LibertyError(f"{where}: the library header has no {', '.join(missing)}")
        if values["time_unit"] <= 0:
            raise LibertyError(f"{where}: time_unit {values['time_unit']:g} s is not above zero")
        if values["slew_derate_from_library"] <= 0:
            raise LibertyError(f"{where}: slew_derate_from_library {values['slew_derate_from_library']:g} "
                               f"is not above zero")
        for name in header_keys[2:]:
            if not 0 <= values[name] <= 100:
                raise LibertyError(f"{where}: {name} {values[name]:g} is not a percentage")
        for edge in ("rise", "fall"):
            lower, upper = values[f"slew_lower_threshold_pct_{edge}"], values[f"slew_upper_threshold_pct_{edge}"]
            if lower >= upper:
                raise LibertyError(f"{where}: slew_lower_threshold_pct_{edge} {lower:g} is not below "
                                   f"slew_upper_threshold_pct_{edge} {upper:g}")
        return cls(
            time_unit=values["time_unit"],
            derate=values["slew_derate_from_library"],
            input_threshold={edge: values[f"input_threshold_pct_{edge}"] for edge in ("rise", "fall")},
            output_threshold={edge: values[f"output_threshold_pct_{edge}"] for edge in ("rise", "fall")},
            slew_lower={edge: values[f"slew_lower_threshold_pct_{edge}"] for edge in ("rise", "fall")},
            slew_upper={edge: values[f"slew_upper_threshold_pct_{edge}"] for edge in ("rise", "fall")},
        )


def header_values(library, where):
    """Each header attribute in seconds or as a plain number, None where the header lacks it."""
    if library.group_name != "library":
        raise LibertyError(f"{where}: no library group, so no header")
    values = {}
    for name in header_keys:
        given = [attribute.value for attribute in library.attributes if attribute.name == name]
        if len(given) > 1:
            raise LibertyError(f"{where}: {name} is given {len(given)} times in the library header")
        if not given:
            values[name] = None
        elif name == "time_unit":
            try:
                values[name] = seconds(given[0])
            except LibertyError:
                raise LibertyError(f"{where}: time_unit {text(given[0])!r} is not a time unit") from None
        elif type(given[0]) in (int, float) and math.isfinite(given[0]):
            values[name] = float(given[0])
        else:
            raise LibertyError(f"{where}: {name} {str(given[0])!r} is not a number")
    return values


def judged_header(library, where="the library"):
    values = header_values(library, where)
    return {name: liberty_defaults.get(name) if value is None else value for name, value in values.items()}


def kit_liberty(kit, corner):
    """The kit's own Liberty of one corner, and its path as a results file names it."""
    if kit not in kit_files:
        raise LibertyError(f"kit {kit!r} is not hd or hdll, so it has no kit Liberty")
    if not re.fullmatch(r"\w+", corner):
        raise LibertyError(f"corner {corner!r} is not a corner name")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError(f"PDK_ROOT is not set, so the {kit} kit Liberty cannot be found")
    name = kit_files[kit].format(corner=corner)
    return Path(root) / name, f"$PDK_ROOT/{name}"


def header_text(path):
    """The text before the first cell group, with the library group closed."""
    if not path.is_file():
        raise LibertyError(f"{path}: no such kit Liberty")
    lines = []
    try:
        with (gzip.open(path, "rt") if path.suffix == ".gz" else path.open()) as source:
            for line in source:
                if re.match(r"\s*cell\s*\(", line):
                    return "".join(lines) + "}\n"
                lines.append(line)
    except (OSError, UnicodeDecodeError, EOFError, zlib.error) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from error
    raise LibertyError(f"{path}: no cell group, so the library header has no end")


def kit_header(kit, corner):
    path, shown = kit_liberty(kit, corner)
    source = header_text(path)
    try:
        root = parse_liberty(source)
    except Exception as error:
        number = getattr(error, "line_num", None)
        lines = source.splitlines()
        where = f" at {lines[number].strip()!r}" if isinstance(number, int) and 0 <= number < len(lines) else ""
        raise LibertyError(f"{path}: the library header is not valid Liberty{where}") from error

    # every shipped hd and hdll corner states slew_derate_from_library (hd 1.0, hdll 0.75), so an
    # absent one is refused like any other attribute instead of taking Liberty's default of 1.0
    return path, shown, Header.of(header_values(root, path), path)


def cell_text(path, cell):
    """The kit's header and the one cell group, as a library that liberty-parser reads quickly."""
    if not path.is_file():
        raise LibertyError(f"{path}: no such kit Liberty")
    header, body, depth, opening = [], [], 0, True
    start = re.compile(r'\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)')
    try:
        with (gzip.open(path, "rt") if path.suffix == ".gz" else path.open()) as source:
            for line in source:
                if body:
                    body.append(line)
                    depth += line.count("{") - line.count("}")
                    if depth <= 0:
                        break
                elif re.match(r"\s*cell\s*\(", line):
                    opening = False
                    if start.match(line):
                        body.append(line)
                        depth = line.count("{") - line.count("}")
                elif opening:
                    header.append(line)
    except (OSError, UnicodeDecodeError, EOFError, zlib.error) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from error
    if not body or depth > 0:
        raise LibertyError(f"{path}: no whole cell group of {cell}")
    return "".join(header) + "".join(body) + "}\n"


def kit_tables(kit, corner, cell):
    """The kit's own setup and hold tables of the cell, whose indices the written grid refines."""
    path, shown = kit_liberty(kit, corner)
    source = cell_text(path, cell)
    try:
        root = parse_liberty(source)
    except Exception as error:
        raise LibertyError(f"{path}: the group of {cell} is not valid Liberty") from error
    tables = constraint_tables(root, cell)
    if not tables:
        raise LibertyError(f"{path}: the kit's {cell} has no setup or hold table")
    return tables, shown


@dataclass
class Table:
    pin: str
    related_pin: str
    timing_type: str
    constraint: str
    related_index: np.ndarray
    constrained_index: np.ndarray
    values: np.ndarray

    @property
    def name(self):
        return f"{self.timing_type}/{self.constraint}"

    @property
    def label(self):
        return f"{self.pin}/{self.related_pin}/{self.timing_type}/{self.constraint}"


def find_cell(root, cell):
    if root.group_name == "cell":
        if cell and text(root.args[0]) != cell:
            raise LibertyError(f"the file holds cell {text(root.args[0])}, not {cell}")
        return root
    cells = root.get_groups("cell")
    if cell is None:
        if len(cells) != 1:
            raise LibertyError(f"{len(cells)} cells in the library; name one")
        return cells[0]
    for group in cells:
        if text(group.args[0]) == cell:
            return group
    raise LibertyError(f"cell {cell} not in the library")


def templates(root):
    if root.group_name != "library":
        return {}
    return {text(group.args[0]): group for group in root.get_groups("lu_table_template")}


def axes(group, template):
    first = group.get_array("index_1")
    second = group.get_array("index_2")
    if first.size == 0 or second.size == 0:
        raise LibertyError(f"{group.group_name} lacks index_1 or index_2")
    values = group.get_array("values")
    first, second = first.ravel(), second.ravel()
    if values.shape != (first.size, second.size):
        raise LibertyError(f"{group.group_name}: values are {values.shape}, axes {first.size} x {second.size}")
    if template is not None and text(template["variable_1"]) == "constrained_pin_transition":
        return second, first, values.T
    return first, second, values


def constraint_tables(root, cell):
    library_templates = templates(root)
    tables = []
    for pin in find_cell(root, cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            timing_type = text(timing["timing_type"]) if timing["timing_type"] is not None else ""
            if timing_type not in constraint_types:
                continue
            for group in timing.groups:
                if group.group_name not in constraint_names:
                    continue
                template = library_templates.get(text(group.args[0])) if group.args else None
                related, constrained, values = axes(group, template)
                tables.append(Table(
                    pin=text(pin.args[0]),
                    related_pin=text(timing["related_pin"]),
                    timing_type=timing_type,
                    constraint=group.group_name,
                    related_index=np.asarray(related, dtype=float),
                    constrained_index=np.asarray(constrained, dtype=float),
                    values=np.asarray(values, dtype=float),
                ))
    return tables


@dataclass
class Held:
    pin: str
    attribute: str
    expression: str
    level: str


def held(root, cell_name):
    """Every pin named by a state group's clear or preset, with the level that keeps it inactive."""
    cell = find_cell(root, cell_name)
    inputs = {text(pin.args[0]) for pin in cell.get_groups("pin")
              if pin["direction"] is not None and text(pin["direction"]) == "input"}
    found = {}
    for state in cell.get_groups("ff") + cell.get_groups("latch"):
        for attribute in ("clear", "preset"):
            if state[attribute] is None:
                continue
            expression = text(state[attribute]).strip()
            match = re.fullmatch(r"(!\s*)?([A-Za-z_]\w*)\s*(')?", expression)
            if not match or (match.group(1) and match.group(3)):
                raise LibertyError(f"cell {cell_name}: {state.group_name} {attribute} {expression!r} is not "
                                   f"one pin or its inverse, so its inactive level is not known")
            pin = match.group(2)
            if pin not in inputs:
                raise LibertyError(f"cell {cell_name}: {state.group_name} {attribute} names {pin}, "
                                   f"which is not an input pin of the cell")

            # an active-low pin is inactive at the supply
            level = "high" if match.group(1) or match.group(3) else "low"
            if pin in found and found[pin].level != level:
                raise LibertyError(f"cell {cell_name}: no level of {pin} keeps both {found[pin].attribute} "
                                   f"{found[pin].expression!r} and {attribute} {expression!r} inactive")
            found.setdefault(pin, Held(pin, attribute, expression, level))
    return list(found.values())


@dataclass
class Electrical:
    supplies: dict
    power: float
    ground: float
    output: str
    load: float
    temperature: float

    def voltage(self, level):
        return self.power if level == "high" else self.ground


def electrical(root, cell_name, related_pin, corner):
    cell = find_cell(root, cell_name)
    voltage_map = {}
    for attribute in root.attributes:
        if attribute.name == "voltage_map":
            voltage_map[text(attribute.value[0])] = float(attribute.value[1])

    supplies = {}
    power = ground = None
    for pin in cell.get_groups("pg_pin"):
        name = text(pin.args[0])
        voltage_name = text(pin["voltage_name"]) if pin["voltage_name"] is not None else name
        if voltage_name not in voltage_map:
            raise LibertyError(f"pg_pin {name}: voltage {voltage_name} is not in the voltage_map")
        supplies[name] = voltage_map[voltage_name]
        kind = text(pin["pg_type"]) if pin["pg_type"] is not None else ""
        if kind == "primary_power":
            power = supplies[name]
        elif kind == "primary_ground":
            ground = supplies[name]
    if power is None or ground is None:
        raise LibertyError(f"cell {cell_name} has no primary_power and primary_ground pg_pin")

    states = [text(group.args[0]) for group in cell.get_groups("ff")]
    if not states:
        raise LibertyError(f"cell {cell_name} has no ff group")
    outputs = [pin for pin in cell.get_groups("pin")
               if pin["direction"] is not None and text(pin["direction"]) == "output"
               and pin["function"] is not None and text(pin["function"]).strip() == states[0]]
    if not outputs:
        raise LibertyError(f"cell {cell_name} has no output pin whose function is {states[0]}")
    output = outputs[0]

    load = None
    library_templates = templates(root)
    for timing in output.get_groups("timing"):
        if timing["related_pin"] is None or text(timing["related_pin"]) != related_pin:
            continue
        for group in timing.groups:
            if group.group_name != "cell_rise":
                continue
            template = library_templates.get(text(group.args[0])) if group.args else None
            axis = "index_2"
            if template is not None and text(template["variable_1"]) == "total_output_net_capacitance":
                axis = "index_1"
            index = group.get_array(axis).ravel()
            if index.size:
                load = float(index[0])
        if load is not None:
            break
    if load is None:
        raise LibertyError(f"no cell_rise table from {related_pin} on {text(output.args[0])}, so no load")

    operating = None
    for group in root.get_groups("operating_conditions"):
        if text(group.args[0]) == corner:
            operating = group
    if operating is None and root["default_operating_conditions"] is not None:
        name = text(root["default_operating_conditions"])
        for group in root.get_groups("operating_conditions"):
            if text(group.args[0]) == name:
                operating = group
    if operating is not None and operating["temperature"] is not None:
        temperature = float(operating["temperature"])
    elif root["nom_temperature"] is not None:
        temperature = float(root["nom_temperature"])
    else:
        raise LibertyError("no operating temperature in the library")

    unit = root["capacitive_load_unit"]
    return Electrical(
        supplies=supplies,
        power=power,
        ground=ground,
        output=text(output.args[0]),
        load=load * farads(unit if unit is not None else [1.0, "pf"]),
        temperature=temperature,
    )


tokens = re.compile(r"(\s*)([A-Za-z_]\w*|[01]|[!'&*|+^()])")


class Expression:
    """A Liberty boolean expression: ! and ' invert, then ^, then & * or space, then | +."""

    def __init__(self, source, what="expression"):
        self.source = source
        self.what = what
        self.words = []
        position = 0
        while position < len(source):
            match = tokens.match(source, position)
            if not match:
                if not source[position:].strip():
                    break
                self.refuse(f"{source[position:].strip()[0]!r} is not a Liberty operator")

            # a space between two operands is an and, so each word remembers whether one came before it
            self.words.append((match.group(2), bool(match.group(1))))
            position = match.end()
        if not self.words:
            self.refuse("it is empty")
        self.place = 0
        self.tree = self.disjunction()
        if self.place != len(self.words):
            self.refuse(f"{self.words[self.place][0]!r} follows a whole expression")

    def refuse(self, reason):
        raise LibertyError(f"{self.what} {self.source!r} is not a Liberty expression ({reason})")

    def peek(self):
        return self.words[self.place][0] if self.place < len(self.words) else None

    def take(self):
        word = self.peek()
        if word is None:
            self.refuse("it ends early")
        self.place += 1
        return word

    def starts_operand(self):
        word = self.peek()
        return word is not None and word not in ("'", "&", "*", "|", "+", "^", ")")

    def disjunction(self):
        tree = self.conjunction()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.exclusive()
        while True:
            if self.peek() in ("&", "*"):
                self.take()
            elif not (self.starts_operand() and self.words[self.place][1]):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.operand()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.operand())
        return tree

    def operand(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.operand())
        word = self.take()
        if word == "(":
            tree = self.disjunction()
            if self.take() != ")":
                self.refuse("a parenthesis is not closed")
        elif word in ("0", "1"):
            tree = ("constant", int(word))
        elif re.fullmatch(r"[A-Za-z_]\w*", word):
            tree = ("name", word)
        else:
            self.refuse(f"{word!r} stands where an operand belongs")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def names(self, tree=None):
        tree = self.tree if tree is None else tree
        if tree[0] == "name":
            return [tree[1]]
        if tree[0] == "constant":
            return []
        found = []
        for branch in tree[1:]:
            found += [name for name in self.names(branch) if name not in found]
        return found

    def value(self, levels, tree=None):
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "name":
            return levels[tree[1]]
        if kind == "constant":
            return tree[1]
        if kind == "not":
            return 1 - self.value(levels, tree[1])
        first, second = self.value(levels, tree[1]), self.value(levels, tree[2])
        return {"and": first & second, "or": first | second, "xor": first ^ second}[kind]


@dataclass
class SideState:
    levels: dict
    polarity: int

    def q_edge(self, edge):
        return edge if self.polarity > 0 else {"rise": "fall", "fall": "rise"}[edge]

    def label(self, edge):
        return " ".join([f"{pin}={level}" for pin, level in self.levels.items()] + [f"Q {self.q_edge(edge)}"])


def side_states(next_state, inputs, state=()):
    """Per pin of next_state, each level of the other pins in which the pin changes the next state."""
    expression = Expression(next_state, "next_state")
    names = expression.names()
    for name in names:
        if name in state:
            raise LibertyError(f"next_state {next_state!r} names {name}, the ff's own state, so Q can keep its "
                               f"value; such a cell has no direct run yet")
        if name not in inputs:
            raise LibertyError(f"next_state {next_state!r} names {name}, which is not an input pin of the cell")
    if not names:
        raise LibertyError(f"next_state {next_state!r} names no input pin")

    found = {}
    for pin in names:
        others = [name for name in names if name != pin]
        states = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            change = expression.value({**side, pin: 1}) - expression.value({**side, pin: 0})
            if change:
                states.append(SideState(side, change))

        # pins at one level in every side state are named first, as a mode is written
        fixed = [name for name in others if len({state.levels[name] for state in states}) == 1]
        order = fixed + [name for name in others if name not in fixed]
        states = [SideState({name: state.levels[name] for name in order}, state.polarity) for state in states]
        found[pin] = sorted(states, key=lambda state: list(state.levels.values()))
    return found


def next_state(root, cell_name):
    """The side states of every pin of the cell's one ff group, and its next_state as written."""
    cell = find_cell(root, cell_name)
    groups = cell.get_groups("ff")
    if len(groups) != 1:
        raise LibertyError(f"cell {cell_name} has {len(groups)} ff groups, not one, so no next_state to read")
    if groups[0]["next_state"] is None:
        raise LibertyError(f"cell {cell_name}: the ff group has no next_state")
    written = text(groups[0]["next_state"]).strip()
    inputs = {text(pin.args[0]) for pin in cell.get_groups("pin")
              if pin["direction"] is not None and text(pin["direction"]) == "input"}
    states = side_states(written, inputs, {text(name) for name in groups[0].args})
    clears = {pin.pin for pin in held(root, cell_name)}
    both = sorted(clears.intersection(states))
    if both:
        raise LibertyError(f"cell {cell_name}: {', '.join(both)} is both a clear or preset and an input of "
                           f"next_state {written!r}")
    return written, states


def pin_states(states, pin, written):
    if not states.get(pin):
        raise LibertyError(f"pin {pin} has setup or hold tables, and next_state {written!r} never changes with it")
    return states[pin]
