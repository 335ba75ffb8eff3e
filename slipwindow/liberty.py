from .model import constraint_tables

INDENT = "    "

# index variables of each kind of table
TEMPLATES = {
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "delay": ("input_net_transition", "total_output_net_capacitance"),
}

HEADER_NUMBERS = (
    "nom_process", "nom_temperature", "nom_voltage",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
)
HEADER_STRINGS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")


class LibertyError(RuntimeError):
    pass


def number(value):
    if value is None:
        raise LibertyError("a table entry has no value")
    return f"{float(value):.10g}"


def numbers(values):
    return ", ".join(number(value) for value in values)


def template_name(kind, rows, columns):
    return f"{kind}_{rows}x{columns}"


def table(name, kind, index_1, index_2, values, depth):
    pad = INDENT * depth
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{name} does not fit its {len(index_1)} x {len(index_2)} index")
    lines = [f'{pad}{name} ("{template_name(kind, len(index_1), len(index_2))}") {{',
             f'{pad}{INDENT}index_1 ("{numbers(index_1)}");',
             f'{pad}{INDENT}index_2 ("{numbers(index_2)}");']
    rows = [f'"{numbers(row)}"' for row in values]
    joint = ", \\\n" + pad + INDENT * 3
    lines.append(f"{pad}{INDENT}values ({joint.join(rows)});")
    lines.append(f"{pad}}}")
    return lines


def pin_attributes(attributes, skip=()):
    lines = []
    for key, value in attributes.items():
        if key in skip:
            continue
        if isinstance(value, bool):
            lines.append(f'{key} : "{str(value).lower()}";')
        elif isinstance(value, (int, float)):
            lines.append(f"{key} : {number(value)};")
        else:
            lines.append(f'{key} : "{value}";')
    return lines


def fragment(kit, cell, measured):
    """The cell group alone, from the kit's view of the cell and the measure stage's figures."""
    info = kit["cells"][cell]
    constraints = {c["pin"]: c for c in measured["constraints"]}
    delays = {}
    for arc in measured["delays"]:
        delays.setdefault(arc["pin"], []).append(arc)
    capacitance = measured.get("capacitance") or {}
    if measured.get("failed"):
        raise LibertyError(f"{cell} has failed measurements: {'; '.join(measured['failed'][:3])}")
    lines = [f'cell ("{cell}") {{', f"{INDENT}area : {number(info['area'])};"]
    for line in info["groups"].strip("\n").splitlines():
        lines.append(INDENT + line.strip() if not line.startswith(INDENT) else line)
    for pin, attributes in info["pins"].items():
        lines.append(f'{INDENT}pin ("{pin}") {{')
        body = pin_attributes(attributes, skip=("capacitance", "rise_capacitance", "fall_capacitance"))
        if attributes.get("direction") == "input":
            if pin not in capacitance:
                raise LibertyError(f"input {pin} of {cell} has no measured capacitance")
            rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
            body += [f"capacitance : {number((rise + fall) / 2)};",
                     f"rise_capacitance : {number(rise)};", f"fall_capacitance : {number(fall)};"]
        lines += [INDENT * 2 + line for line in body]
        if pin in constraints:
            lines += constraint_groups(constraints[pin])
        for arc in delays.get(pin, []):
            lines += delay_groups(arc)
        lines.append(f"{INDENT}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def constraint_groups(constraint):
    lines = []
    written, _ = constraint_tables(constraint)
    for timing_type in sorted(written):
        tables = written[timing_type]
        lines += [f"{INDENT * 2}timing () {{",
                  f'{INDENT * 3}related_pin : "{constraint["related_pin"]}";',
                  f'{INDENT * 3}timing_type : "{timing_type}";']
        for name in ("rise_constraint", "fall_constraint"):
            if name in tables:
                found = tables[name]
                lines += table(name, "constraint", found["index_1"], found["index_2"], found["values"], 3)
        lines.append(f"{INDENT * 2}}}")
    return lines


def left_out(measured):
    """Constraint tables that the fragment leaves out, with the reason for each."""
    found = {}
    for constraint in measured["constraints"]:
        for (group, name), reasons in constraint_tables(constraint)[1].items():
            found[f"{constraint['pin']} {group} {name}"] = reasons
    return found


def delay_groups(arc):
    """The timing groups of one arc, as the kit splits them by the side inputs' state."""
    lines = []
    for group in arc["groups"]:
        lines += [f"{INDENT * 2}timing () {{",
                  f'{INDENT * 3}related_pin : "{arc["related_pin"]}";']
        for key in ("timing_sense", "timing_type", "when", "sdf_cond"):
            value = arc[key] if key == "timing_type" else group.get(key)
            if value is not None:
                lines.append(f'{INDENT * 3}{key} : "{value}";')
        if not group.get("tables"):
            raise LibertyError(f"a {arc['timing_type']} group of {arc['pin']} from {arc['related_pin']} has no tables")
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if name in group["tables"]:
                lines += table(name, "delay", arc["index_1"], arc["index_2"], group["tables"][name], 3)
        lines.append(f"{INDENT * 2}}}")
    return lines


def templates_of(fragments):
    """Every table size the fragments use, as lu_table_template groups."""
    import re
    found = set()
    for text in fragments:
        found |= set(re.findall(r'\("((?:constraint|delay)_(\d+)x(\d+))"\)', text))
    lines = []
    for name, rows, columns in sorted(found):
        kind = name.split("_")[0]
        first, second = TEMPLATES[kind]
        lines += [f'{INDENT}lu_table_template ("{name}") {{',
                  f'{INDENT * 2}variable_1 : "{first}";',
                  f'{INDENT * 2}variable_2 : "{second}";',
                  f'{INDENT * 2}index_1 ("{", ".join(str(n + 1) for n in range(int(rows)))}");',
                  f'{INDENT * 2}index_2 ("{", ".join(str(n + 1) for n in range(int(columns)))}");',
                  f"{INDENT}}}"]
    return lines


def library(kit, fragments, provenance):
    """The library of one kit and corner, assembled from cell fragments."""
    header = kit["header"]
    name = f"slipwindow_{kit['kit']}_{kit['corner']}"
    conditions = header["operating_conditions"]
    lines = [f"/* {line} */" for line in provenance]
    lines += [f'library ("{name}") {{',
              f'{INDENT}technology ("cmos");',
              f'{INDENT}delay_model : "table_lookup";']
    for key in HEADER_STRINGS:
        lines.append(f'{INDENT}{key} : "{header[key]}";')
    scale, unit = header["capacitive_load_unit"]
    lines.append(f'{INDENT}capacitive_load_unit ({number(scale)}, "{unit}");')
    for key in HEADER_NUMBERS:
        lines.append(f"{INDENT}{key} : {number(header[key])};")
    lines += [f'{INDENT}operating_conditions ("{conditions["name"]}") {{',
              f"{INDENT * 2}process : {number(conditions['process'])};",
              f"{INDENT * 2}temperature : {number(conditions['temperature'])};",
              f"{INDENT * 2}voltage : {number(conditions['voltage'])};",
              f"{INDENT}}}",
              f'{INDENT}default_operating_conditions : "{conditions["name"]}";']
    for net, volts in header["voltage_map"]:
        lines.append(f'{INDENT}voltage_map ("{net}", {number(volts)});')
    lines += templates_of(fragments)
    for text in fragments:
        lines += [INDENT + line if line else line for line in text.splitlines()]
    lines.append("}")
    return "\n".join(lines) + "\n"
