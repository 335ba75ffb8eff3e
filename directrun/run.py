import hashlib
import json
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from directrun import figures, grid, library, sweep


class RunError(Exception):
    pass


def slew_key(value):
    return round(float(value), 9)


def plan(tables, rules, points):
    jobs = {}

    def entry(pin, related_pin, related, constrained, q_edge):
        key = (pin, related_pin, slew_key(related), slew_key(constrained), q_edge)
        return jobs.setdefault(key, {
            "pin": pin, "related_pin": related_pin,
            "related_slew": slew_key(related), "constrained_slew": slew_key(constrained),
            "q_edge": q_edge, "tables": [], "requested": False,
        })

    for table in tables:
        q_edge, _ = library.reading(table.timing_type, table.constraint)
        for rule, (related, constrained) in grid.rule_points(rules, table.related_index, table.constrained_index):
            entry(table.pin, table.related_pin, related, constrained, q_edge)["tables"].append(
                {"timing_type": table.timing_type, "constraint": table.constraint, "rule": rule})
    pins = sorted({(table.pin, table.related_pin) for table in tables})
    for related, constrained in points:
        for pin, related_pin in pins:
            for q_edge in ("rise", "fall"):
                entry(pin, related_pin, related, constrained, q_edge)["requested"] = True
    return list(jobs.values())


def job_name(entry):
    return (f"{entry['pin']}_{entry['related_pin']}_{entry['related_slew']:g}_"
            f"{entry['constrained_slew']:g}_{entry['q_edge']}")


def attempt(job):
    try:
        return sweep.run(job)
    except (OSError, sweep.NetlistError) as error:
        failed = {"failed": [f"{type(error).__name__}: {error}"]}
        return {"setup": dict(failed), "hold": dict(failed), "cpu_seconds": 0.0}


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


def run(liberty, cell, netlist, kit, corner, jobs=None, out="build/direct", points=(), models=None, accuracy=None):
    if kit not in ("hd", "hdll"):
        raise RunError(f"kit {kit!r} is not hd or hdll")
    bounds = grid.bounds(accuracy) if accuracy else grid.bounds()
    root = library.parse(liberty)
    head = library.header(root)
    tables = library.constraint_tables(root, cell)
    if not tables:
        raise RunError(f"{liberty}: cell {cell} has no setup or hold table")
    for table in tables:
        library.reading(table.timing_type, table.constraint)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise RunError(f"{netlist}: no such netlist")
    sweep.subcircuit(netlist, cell)
    models = models_path(models)
    section = corner.split("_")[0]

    entries = plan(tables, bounds.points, points)
    folder = Path(out) / kit / corner / cell
    work = []
    for entry in entries:
        electrical = library.electrical(root, cell, entry["related_pin"], corner)
        work.append(sweep.Job(
            name=job_name(entry),
            folder=str((folder / job_name(entry)).resolve()),
            cell=cell, corner=corner, models=str(models), section=section, netlist=str(netlist),
            temperature=electrical.temperature, supplies=electrical.supplies,
            power=electrical.power, ground=electrical.ground,
            related_pin=entry["related_pin"], pin=entry["pin"], output=electrical.output, load=electrical.load,
            related_slew=entry["related_slew"], constrained_slew=entry["constrained_slew"], q_edge=entry["q_edge"],
            clock_ramp=head.ramp(entry["related_slew"], "rise"),
            data_ramps={edge: head.ramp(entry["constrained_slew"], edge) for edge in ("rise", "fall")},
            input_threshold=head.input_threshold, output_threshold=head.output_threshold,
        ))

    with ProcessPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        outcomes = list(pool.map(attempt, work))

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
        "liberty": str(Path(liberty).resolve()),
        "liberty_sha256": sha256(liberty),
        "netlist": str(netlist),
        "models": str(models),
        "section": section,
        "time_unit": head.time_unit,
        "slew_derate_from_library": head.derate,
        "input_threshold_pct": head.input_threshold,
        "output_threshold_pct": head.output_threshold,
        "slew_lower_threshold_pct": head.slew_lower,
        "slew_upper_threshold_pct": head.slew_upper,
        "temperature": electrical.temperature if electrical else None,
        "supplies": electrical.supplies if electrical else None,
        "load": electrical.load if electrical else None,
        "method": {
            "steps": sweep.steps,
            "largest_step": sweep.largest,
            "fallback_step": sweep.fallback,
            "relax": sweep.relax,
            "flat": sweep.flat,
            "pushout": figures.pushout,
            "slope": figures.slope,
            "settle": sweep.settle,
            "limit": sweep.limit,
        },
        "cpu_seconds": round(sum(entry["cpu_seconds"] for entry in entries), 3),
        "points": entries,
        "failed": failed,
    }
    target = Path(out) / kit / corner / f"{cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(document, indent=1) + "\n")
    return target, document
