from pathlib import Path

from .flop import TABLES
from .kit import KitError, _index, _parse, _plain, arc_key

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CommittedError(RuntimeError):
    pass


def _text(value):
    return str(_plain(value)).strip('"')


def grids(path, cell):
    """The grids of a committed fragment: per constrained pin the index of each setup and hold
    table, keyed "GROUP NAME", and per delay arc the index of its tables. The sample measures on
    these, because refining a grid is the full scope's decision. A table that the fragment leaves
    out has no grid here. Delay grids are keyed by pin, related pin and timing type."""
    path = Path(path)
    if not path.is_file():
        raise CommittedError(f"{path}: no committed fragment of {cell}; the sample measures on its grids, "
                             "so 'slipwindow run --scope full' must write it first")
    try:
        root = _parse(path.read_text(encoding="utf-8"), path)
    except (OSError, UnicodeDecodeError, KitError) as error:
        raise CommittedError(f"{path}: the committed fragment cannot be read ({error})") from error
    if root.group_name != "cell" or not root.args or _text(root.args[0]) != cell:
        raise CommittedError(f"{path}: the committed fragment is not the cell group of {cell}")

    constraints, delays = {}, {}
    try:
        for pin in root.get_groups("pin"):
            name = _text(pin.args[0])
            for timing in pin.get_groups("timing"):
                kind = _text(timing["timing_type"]) if timing["timing_type"] is not None else ""
                where = f"{path} pin {name} {kind}"
                for table_name in ("rise_constraint", "fall_constraint"):
                    for table in timing.get_groups(table_name):
                        if (kind, table_name) not in TABLES.values():
                            raise CommittedError(f"{where}: {table_name} is not a table the project writes")
                        tables = constraints.setdefault(name, {})
                        if f"{kind} {table_name}" in tables:
                            raise CommittedError(f"{where}: {table_name} is written twice")
                        tables[f"{kind} {table_name}"] = (_index(table, "index_1", where), _index(table, "index_2", where))
                related = _text(timing["related_pin"]) if timing["related_pin"] is not None else ""
                for table_name in DELAY_TABLES:
                    for table in timing.get_groups(table_name):
                        index = (_index(table, "index_1", where), _index(table, "index_2", where))
                        key = arc_key({"pin": name, "related_pin": related, "timing_type": kind})
                        if delays.setdefault(key, index) != index:
                            raise CommittedError(f"{where}: the delay tables from {related} have different grids")
    except KitError as error:
        raise CommittedError(f"{path}: {error}") from error
    if not constraints:
        raise CommittedError(f"{path}: the committed fragment holds no setup or hold table")
    if not delays:
        raise CommittedError(f"{path}: the committed fragment holds no delay table")
    return {"constraints": constraints, "delays": delays}
