import hashlib
import json
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from directrun import figures, grid, library, sweep


class RunError(Exception):
    pass


# a window reaches 1.5 bounds either side of the Liberty value and spare steps beyond; its step is
# the largest whole multiple of the finest step that stays within an eighth of the bound (guard)
factor = 1.5
spare = 3
guard = 8


def slew_key(value):
    return round(float(value), 9)


def plan(tables, bounds, points, sides=False, unit=1e-9, states=None):
    """One job per slew pair, setup edge of the pin and side state; every side state of a pin runs,
    because a table takes the worse of them."""
    jobs = {}
    single = [library.SideState({}, 1)]

    def entry(pin, related_pin, related, constrained, edge):
        for state in (states or {}).get(pin, single):
            key = (pin, related_pin, slew_key(related), slew_key(constrained), edge, tuple(state.levels.items()))
            yield jobs.setdefault(key, {
                "pin": pin, "related_pin": related_pin,
                "related_slew": slew_key(related), "constrained_slew": slew_key(constrained),
                "edge": edge, "q_edge": state.q_edge(edge), "levels": dict(state.levels),
                "polarity": state.polarity, "state": state.label(edge), "tables": [], "requested": False,
            })

    for table in tables:
        edge, curve = library.reading(table.timing_type, table.constraint)
        for name, (related, constrained) in grid.table_points(bounds, table.related_index, table.constrained_index,
                                                              sides):
            value = grid.bilinear(related, constrained, table.related_index, table.constrained_index, table.values)
            for found in entry(table.pin, table.related_pin, related, constrained, edge):
                found["tables"].append({"timing_type": table.timing_type, "constraint": table.constraint,
                                        "point": name, "curve": curve, "value": value * unit})

    # a hold point that no setup table of its edge shares still needs tpcq, which a setup window
    # centred on that table's value there gives, and that window is not judged
    setups = {}
    for table in tables:
        edge, curve = library.reading(table.timing_type, table.constraint)
        if curve == "setup":
            setups[(table.pin, table.related_pin, edge)] = table
    for found in jobs.values():
        table = setups.get((found["pin"], found["related_pin"], found["edge"]))
        if table is None or {tag["curve"] for tag in found["tables"]} != {"hold"}:
            continue
        value = grid.bilinear(found["related_slew"], found["constrained_slew"], table.related_index,
                              table.constrained_index, table.values)
        found["tpcq_table"] = {"timing_type": table.timing_type, "constraint": table.constraint, "value": value * unit}

    pins = sorted({(table.pin, table.related_pin) for table in tables})
    for related, constrained in points:
        for pin, related_pin in pins:
            for edge in ("rise", "fall"):
                for found in entry(pin, related_pin, related, constrained, edge):
                    found["requested"] = True
    return list(jobs.values())


def scale(bound, step):
    return max(1, math.floor(bound / (guard * step) + 1e-9))


def window(values, bounds, step):
    """The sweep that holds every listed Liberty value's own band, 1.5 bounds either side and a few steps."""
    centre = (min(values) + max(values)) / 2
    half = max(abs(value - centre) + factor * bounds.limit(value) for value in values) + spare * step
    return sweep.Window(centre=centre, half=half, step=step, bound=min(bounds.limit(value) for value in values))


def sweeps(entry, bounds, setup_sweep="window"):
    """Setup and hold windows of one job (None for a full sweep), and whether each curve runs. The
    setup curve takes a window with its scaled step, or with the finest step, or a full sweep; a
    hold without a setup table at its point takes its setup window from tpcq_table, or a full sweep."""
    if entry["requested"]:
        return (None, None), (True, True)
    values = {"setup": [], "hold": []}
    for tag in entry["tables"]:
        values[tag["curve"]].append(tag["value"])
    if values["hold"] and not values["setup"] and entry.get("tpcq_table"):
        values["setup"].append(entry["tpcq_table"]["value"])

    shapes = {}
    for curve, values_of_curve in values.items():
        if not values_of_curve:
            shapes[curve] = None
            continue
        step = sweep.steps[curve]
        if curve == "hold" or setup_sweep == "window":
            step *= scale(min(bounds.limit(value) for value in values_of_curve), step)
        shapes[curve] = window(values_of_curve, bounds, step)
    if setup_sweep == "full":
        shapes["setup"] = None
    return (shapes["setup"], shapes["hold"]), (True, bool(values["hold"]))


def execute(work, jobs):
    order = schedule(work)
    with ProcessPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        finished = dict(zip(order, pool.map(attempt, [work[number] for number in order])))
    return [finished[number] for number in range(len(work))]


def schedule(work):
    """Full sweeps first, then the widest windows, so that no worker is left with a long job at the end."""
    return sorted(range(len(work)), key=lambda number: -work[number].transients)


def job_name(entry):
    levels = "".join(f"_{pin}{level}" for pin, level in entry.get("levels", {}).items())
    return (f"{entry['pin']}_{entry['related_pin']}_{entry['related_slew']:g}_"
            f"{entry['constrained_slew']:g}_{entry.get('edge', entry['q_edge'])}{levels}")


def attempt(job):
    wide = [f"the {curve} window needs {shape.count} transients, over the limit of {sweep.limit}"
            for curve, shape in zip(("setup", "hold"), job.windows) if shape and shape.count > sweep.limit]
    if wide:
        return {"setup": {"failed": wide}, "hold": {"failed": list(wide)}, "cpu_seconds": 0.0}
    try:
        return sweep.run(job)
    except (OSError, sweep.NetlistError) as error:
        failed = {"failed": [f"{type(error).__name__}: {error}"]}
        return {"setup": dict(failed), "hold": dict(failed), "cpu_seconds": 0.0}


@dataclass(frozen=True)
class Bench:
    """What every job of one cell shares: the judged library, the kit's ramps and the files simulated."""
    root: object
    cell: str
    corner: str
    head: object
    bounds: object
    netlist: Path
    models: Path
    folder: Path


def job_of(entry, bench, setup_sweep="window"):
    windows, runs = sweeps(entry, bench.bounds, setup_sweep)
    entry["windows"] = {curve: None if shape is None else {
        "centre": shape.centre, "half": shape.half, "step": shape.step, "bound": shape.bound,
        "low": shape.low, "high": shape.high, "count": shape.count,
    } for curve, shape in zip(("setup", "hold"), windows)}
    entry["runs"] = {"setup": runs[0], "hold": runs[1]}
    name = job_name(entry) + ("" if setup_sweep == "window" else f"_{setup_sweep}")
    electrical = library.electrical(bench.root, bench.cell, entry["related_pin"], bench.corner)
    head = bench.head
    return sweep.Job(
        name=name,
        folder=str((bench.folder / name).resolve()),
        cell=bench.cell, corner=bench.corner, models=str(bench.models), section=bench.corner.split("_")[0],
        netlist=str(bench.netlist),
        temperature=electrical.temperature, supplies=electrical.supplies,
        power=electrical.power, ground=electrical.ground,
        related_pin=entry["related_pin"], pin=entry["pin"], output=electrical.output, load=electrical.load,
        related_slew=entry["related_slew"], constrained_slew=entry["constrained_slew"], q_edge=entry["q_edge"],
        edge=entry["edge"], levels=entry["levels"],
        clock_ramp=head.ramp(entry["related_slew"], "rise"),
        data_ramps={edge: head.ramp(entry["constrained_slew"], edge) for edge in ("rise", "fall")},
        input_threshold=head.input_threshold, output_threshold=head.output_threshold,
        runs=runs, windows=windows,
        held={**{pin.pin: electrical.voltage(pin.level) for pin in library.held(bench.root, bench.cell)},
              **{pin: electrical.voltage("high" if level else "low") for pin, level in entry["levels"].items()}},
    )


def models_path(given):
    if given:
        path = Path(given)
    else:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RunError("PDK_ROOT is not set and no --models was given")
        path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RunError(f"{path}: no model library")
    return path.resolve()


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run(liberty, cell, netlist, kit, corner, jobs=None, out="build/direct", points=(), models=None, accuracy=None,
        sides=False):
    if kit not in ("hd", "hdll"):
        raise RunError(f"kit {kit!r} is not hd or hdll")
    bounds = grid.bounds(accuracy) if accuracy else grid.bounds()

    # the ramps and thresholds come from the kit's own header, never from the library being judged,
    # so that a header the characteriser got wrong cannot steer the runs that judge it
    _, kit_liberty, head = library.kit_header(kit, corner)
    shipped, _ = library.kit_tables(kit, corner, cell)
    root = library.parse(liberty)
    judged = library.judged_header(root, liberty)
    tables = library.constraint_tables(root, cell)
    if not tables:
        raise RunError(f"{liberty}: cell {cell} has no setup or hold table")
    written, states = library.next_state(root, cell)
    for table in tables:
        library.reading(table.timing_type, table.constraint)
        library.pin_states(states, table.pin, written)
    held = library.held(root, cell)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise RunError(f"{netlist}: no such netlist")
    sweep.subcircuit(netlist, cell)
    models = models_path(models)
    section = corner.split("_")[0]

    entries = plan(tables, bounds, points, sides, judged["time_unit"], states)
    bench = Bench(root, cell, corner, head, bounds, netlist, models, Path(out) / kit / corner / cell)

    outcomes = execute([job_of(entry, bench) for entry in entries], jobs)
    for entry, outcome in zip(entries, outcomes):
        entry["transients"] = sum(outcome[curve].get("transients", 0) for curve in ("setup", "hold"))
        entry["reused"] = outcome.get("reused", False)

    # the windows of every side state are centred on the table's value, which is the worse side
    # state's figure, so a side state far from it fails its setup window; a full setup sweep gives
    # its own figure and tpcq, even where it has no hold window whose tpcq would ask for one
    for entry, outcome in zip(entries, outcomes):
        several = len(states.get(entry["pin"], ())) > 1
        if several and entry["windows"]["setup"] and outcome["setup"].get("failed"):
            outcome["again"] = "full"

    # a hold that a coarse setup step may have moved is measured again with the finest setup step;
    # a failed setup window leaves its hold without tpcq, so a full setup sweep gives tpcq, and the
    # setup figure with its true error, which lies outside the window and so fails the bound anyway
    again = [number for number, outcome in enumerate(outcomes) if outcome.get("again")]
    if again:
        repeated = execute([job_of(entries[number], bench, outcomes[number]["again"]) for number in again], jobs)
        for number, outcome in zip(again, repeated):
            entries[number]["first_run"] = {
                "setup_sweep": outcomes[number]["again"],
                "failed": {curve: outcomes[number][curve].get("failed", []) for curve in ("setup", "hold")},
                "outside": {curve: outcomes[number][curve]["outside"] for curve in ("setup", "hold")
                            if "outside" in outcomes[number][curve]},
            }
            entries[number]["transients"] += sum(outcome[curve].get("transients", 0) for curve in ("setup", "hold"))
            entries[number]["reused"] = entries[number]["reused"] and outcome.get("reused", False)
            outcome["cpu_seconds"] += outcomes[number]["cpu_seconds"]
            outcomes[number] = outcome

    failed = []
    for entry, outcome in zip(entries, outcomes):
        entry["setup"] = outcome["setup"]
        entry["hold"] = outcome["hold"]
        entry["cpu_seconds"] = round(outcome["cpu_seconds"], 3)
        entry["failed"] = [f"{key}: {reason}" for key in ("setup", "hold") for reason in outcome[key]["failed"]]
        if entry["failed"]:
            failed.append(job_name(entry))

    electrical = library.electrical(root, cell, entries[0]["related_pin"], corner) if entries else None
    document = {
        "kit": kit,
        "corner": corner,
        "cell": cell,
        "points_judged": "sides" if sides else "rule",
        "liberty": str(Path(liberty).resolve()),
        "liberty_sha256": sha256(liberty),
        "netlist": str(netlist),
        "models": str(models),
        "section": section,
        "kit_liberty": kit_liberty,
        "kit_header": head.values(),
        "kit_tables": [{"pin": table.pin, "related_pin": table.related_pin, "timing_type": table.timing_type,
                        "constraint": table.constraint, "related_index": table.related_index.tolist(),
                        "constrained_index": table.constrained_index.tolist()} for table in shipped],
        "judged_header": judged,
        "time_unit": head.time_unit,
        "slew_derate_from_library": head.derate,
        "input_threshold_pct": head.input_threshold,
        "output_threshold_pct": head.output_threshold,
        "slew_lower_threshold_pct": head.slew_lower,
        "slew_upper_threshold_pct": head.slew_upper,
        "temperature": electrical.temperature if electrical else None,
        "supplies": electrical.supplies if electrical else None,
        "load": electrical.load if electrical else None,
        "held": {pin.pin: {"attribute": pin.attribute, "expression": pin.expression, "level": pin.level,
                           "voltage": electrical.voltage(pin.level) if electrical else None} for pin in held},
        "next_state": written,
        "side_states": {pin: [{"levels": state.levels, "polarity": state.polarity} for state in found]
                        for pin, found in states.items()},
        "method": {
            "steps": sweep.steps,
            "largest_step": sweep.largest,
            "fallback_step": sweep.fallback,
            "shortfall": sweep.shortfall,
            "relax": sweep.relax,
            "flat": sweep.flat,
            "pushout": figures.pushout,
            "slope": figures.slope,
            "settle": sweep.settle,
            "limit": sweep.limit,
            "window": {"factor": factor, "spare_steps": spare, "guard": guard},
        },
        "cpu_seconds": round(sum(entry["cpu_seconds"] for entry in entries), 3),
        "transients": sum(entry["transients"] for entry in entries),
        "reused_points": sum(entry["reused"] for entry in entries),
        "points": entries,
        "failed": failed,
    }
    target = Path(out) / kit / corner / f"{cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(document, indent=1) + "\n")
    return target, document
