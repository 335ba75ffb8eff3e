import json
import os
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, ThreadPoolExecutor, wait
from itertools import product
from pathlib import Path

from . import flop, liberty, refine
from .kit import KitError, arc_key, holds, ramp_time
from .model import ModelError
from .search import SearchError
from .spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent

# CPU-seconds allowed for one constraint job, per process corner; a pin is allowed its job count
# times this
JOB_BUDGET = {"tt": 25}

# lines listed below a cell's summary before the rest are only counted
LISTED = 10


class MeasureError(RuntimeError):
    pass


_bench = None


def _start_worker(kit, cell, folder, largest_step):
    global _bench
    # the transient cache is shared by the workers of a kit and corner, and is copied with the build
    # folder into signoff's fault copies
    _bench = flop.Bench(kit, cell, Path(folder) / f"worker-{os.getpid()}", largest_step, cache=Path(folder) / "transients")


def _constraint(clock_slew, data_slew, edge, side, seed, limit, every):
    start, clock = _bench.transients, time.process_time()
    hits, retries = _bench.session.hits, _bench.session.retries
    q_edge = flop.q_edge_of(edge, side["polarity"])
    try:
        result = flop.setup_hold_job(_bench, clock_slew, data_slew, q_edge, seed, limit, every, side)
    except (SearchError, SpiceError) as error:
        result = {"related_slew": clock_slew, "constrained_slew": data_slew, "q_edge": q_edge,
                  **flop.side_keys(side, q_edge), "failed": str(error),
                  "transients": _bench.transients - start + _bench.session.hits - hits}
    result["simulated"] = _bench.transients - start
    result["cached"] = _bench.session.hits - hits
    result["retried"] = _bench.session.retries - retries
    result["ramp"] = ramp_time(_bench.header, data_slew, edge) * 1e-9
    result["cpu_seconds"] = round(time.process_time() - clock, 2)
    return result


def _delay(clock_slew, load):
    return _states(flop.delay_point, clock_slew, load)


def _clear(pin, slew, load, states):
    return _states(lambda bench, slew, load: flop.clear_point(bench, pin, slew, load, states), slew, load)


def _states(function, slew, load):
    clock, start, hits, retries = time.process_time(), _bench.transients, _bench.session.hits, _bench.session.retries
    try:
        result = {"slew": slew, "load": load, "states": function(_bench, slew, load)}
    except (SearchError, SpiceError) as error:
        result = {"slew": slew, "load": load, "failed": str(error)}
    result["cpu_seconds"] = time.process_time() - clock
    result["simulated"] = _bench.transients - start
    result["transients"] = result["simulated"] + _bench.session.hits - hits
    result["retried"] = _bench.session.retries - retries
    return result


def _capacitance(slew):
    retries = _bench.session.retries
    try:
        result = flop.capacitance_point(_bench, slew)
    except (SearchError, SpiceError) as error:
        result = {"failed": str(error)}
    return result, _bench.session.retries - retries


class Pool:
    """Worker processes, each with its own ngspice session and run folder. Jobs whose seeds come
    from other jobs wait for them, so every result is the same whatever the number of workers."""

    def __init__(self, kit, cell, folder, largest_step, workers):
        self.header = kit["header"]
        # every criterion at the kit's slew pairs, where the report compares them with the kit's
        # tables; the Weste-Harris figures alone at the pairs that refinement adds
        constraint = kit["cells"][cell]["constraints"][0]
        self.kit_pairs = {(x, y) for x in constraint["index_1"] for y in constraint["index_2"]}
        self.sides = {}
        self.modes = kit["cells"][cell].get("storage", {}).get("modes", {})
        self.executor = ProcessPoolExecutor(max_workers=workers, initializer=_start_worker,
                                            initargs=(kit, cell, str(folder), largest_step))
        # the tables of one edge are refined apart on grids that share many points, so a job
        # asked for twice runs once, and is reported once
        self.jobs = {}
        self.reported = set()
        self.lock = threading.Lock()

    def track(self, edge, side):
        """A job's track: the edge of the constrained pin's setup move and its side state. The jobs
        of one track along a grid seed each other."""
        key = (edge, side["pin"], side["state"])
        self.sides[key] = side
        return key

    def submit(self, key, x, y, seed, limit, every):
        with self.lock:
            wanted = (key, x, y, every)
            if wanted not in self.jobs:
                self.jobs[wanted] = self.executor.submit(_constraint, x, y, key[0], self.sides[key], seed, limit, every)
            return self.jobs[wanted]

    def collect(self, key, future, report):
        result = future.result()
        with self.lock:
            fresh = id(future) not in self.reported
            self.reported.add(id(future))
        if fresh:
            report(key, result)
        return result

    def run_constraints(self, grids, limit, report):
        """Every grid point of each track's grid, {track: (index_1, index_2)}, keyed by (track,
        related slew, constrained slew). A job is seeded from its finished neighbours along the
        grid."""
        done = {}
        pending = {}
        order = [(track, i, j) for track, (index_1, index_2) in sorted(grids.items())
                 for i in range(len(index_1)) for j in range(len(index_2))]

        def neighbours(key):
            track, i, j = key
            found = {"left": (track, i, j - 1), "left2": (track, i, j - 2),
                     "up": (track, i - 1, j), "diagonal": (track, i - 1, j - 1)}
            return {name: other for name, other in found.items() if other[1] >= 0 and other[2] >= 0}

        def seed(key):
            found = {}
            for name, other in neighbours(key).items():
                result = done[other]
                if "failed" not in result:
                    found[name] = (result["ramp"], result)
            track, _, j = key
            ramp = ramp_time(self.header, grids[track][1][j], track[0]) * 1e-9
            return flop.seed_from(found, ramp)

        waiting = list(order)
        while waiting or pending:
            for key in list(waiting):
                if all(other in done for other in neighbours(key).values()):
                    track, i, j = key
                    index_1, index_2 = grids[track]
                    future = self.submit(track, index_1[i], index_2[j], seed(key), limit,
                                         (index_1[i], index_2[j]) in self.kit_pairs)
                    pending[future] = key
                    waiting.remove(key)
            if not pending:
                continue
            finished, _ = wait(list(pending), return_when=FIRST_COMPLETED)
            for future in finished:
                key = pending.pop(future)
                done[key] = self.collect(key[0], future, report)
        return {(track, grids[track][0][i], grids[track][1][j]): result for (track, i, j), result in done.items()}

    def run_points(self, tracks, points, grid, index_1, index_2, limit, report, every=None):
        """Jobs of each track between grid points, each seeded from the grid results around it,
        keyed by (track, related slew, constrained slew); every criterion at the kit's pairs, or
        at all of them with every=True."""
        futures = {(track, x, y): self.submit(track, x, y, seed_between(grid, index_1, index_2, x, y, track), limit,
                                               every or (x, y) in self.kit_pairs)
                   for track in tracks for x, y in points}
        return {key: self.collect(key[0], future, report) for key, future in futures.items()}

    def map(self, function, arguments):
        futures = [self.executor.submit(function, *args) for args in arguments]
        return [future.result() for future in futures]

    def close(self):
        self.executor.shutdown()


def seed_between(grid, index_1, index_2, x, y, track):
    """Seed figures at (x, y) taken bilinearly from the grid results of the cell around it; a
    failed corner is left out and the others weighted again. A point outside the grid takes the
    seed of the nearest point on its edge."""
    x = min(max(x, index_1[0]), index_1[-1])
    y = min(max(y, index_2[0]), index_2[-1])
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x) if x >= index_1[0] else 0
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y) if y >= index_2[0] else 0
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    corners = [((index_1[i], index_2[j]), (1 - u) * (1 - v)), ((index_1[i + 1], index_2[j]), u * (1 - v)),
               ((index_1[i], index_2[j + 1]), (1 - u) * v), ((index_1[i + 1], index_2[j + 1]), u * v)]
    weighted = [(point, weight) for point, weight in corners if weight > 0]
    usable = [(grid[(track, *point)], weight) for point, weight in weighted
              if "failed" not in grid.get((track, *point), {"failed": "absent"})]
    if not usable:
        return {}
    seed = {"spread": flop.CLOSE_SEED if len(usable) == len(weighted) else flop.LOOSE_SEED}
    for name, figure in flop.SEED_FIGURES.items():
        values = [(figure(result), weight) for result, weight in usable if figure(result) is not None]
        total = sum(weight for _, weight in values)
        if values and total > 0:
            seed[name] = sum(value * weight for value, weight in values) / total
    return seed


def figures_of(results):
    """The Weste-Harris figures at one point by table, as the refinement reads them: each table the
    largest over the jobs of its side states, and no figure where any of them has none."""
    found = {}
    for result in results:
        if "failed" in result:
            return {"failed": f"{result.get('state') or 'the job'}: {result['failed']}"}
        for side in ("setup", "hold"):
            table = " ".join(flop.TABLES[result[side]["case"]])
            figure = result[side]["weste_harris"]
            if figure is None:
                why = result[side].get("missed", {}).get("weste_harris", "no figure")
                found.setdefault(f"{table}_missed", f"{result.get('state') or 'the job'}: {why}")
            if found.get(table, 0.0) is None or figure is None:
                found[table] = None
            else:
                found[table] = max(found.get(table, figure), figure)
    return found


def tables_of(edge):
    """The setup and hold tables that the jobs of one edge of the pin's setup move feed."""
    return [f"setup_rising {edge}_constraint", f"hold_rising {flop.other(edge)}_constraint"]


def by_point(results, extra=()):
    """Job results keyed by (track, related, constrained), with extra curves, gathered by point."""
    found = {}
    for (_, x, y), result in results.items():
        found.setdefault((x, y), []).append(result)
    for result in extra:
        found.setdefault((result["related_slew"], result["constrained_slew"]), []).append(result)
    return found


def refine_table(pool, tracks, table, index_1, index_2, limit, report, bound, share, rounds, extra=()):
    """The refinement rounds of one table over the tracks of the side states that feed it, with the
    job results of its final grid. Each table of an edge is refined on its own figures, so a hold
    that needs a fine grid does not refine its setup partner. extra holds curves of other side
    states at the kit's pairs, which the figures there take too."""
    last = {}
    between = {}

    def measure_grid(axis_1, axis_2):
        last.clear()
        last.update(pool.run_constraints({track: (axis_1, axis_2) for track in tracks}, limit, report))
        return {point: figures_of(found) for point, found in by_point(last, extra).items()}

    def measure_points(points, axis_1, axis_2):
        found = pool.run_points(tracks, points, last, axis_1, axis_2, limit, report)
        between.update(found)
        return {point: figures_of(results) for point, results in by_point(found).items()}

    outcome = refine.refine(index_1, index_2, [table], measure_grid, measure_points, bound, rounds, share,
                            every_side=True)
    outcome["between"] = [dict(related=x, constrained=y, state=result.get("state", ""),
                               transients=result.get("transients", 0), simulated=result.get("simulated", 0),
                               crossing_slope=result.get("hold", {}).get("crossing_slope"),
                               **{key: value for key, value in figures_of([result]).items()
                                  if key in ("failed", table, f"{table}_missed")})
                          for (_, x, y), result in sorted(between.items())]
    return outcome, dict(last)


# two levels of a free pin agree where every figure of the kit's pairs differs by no more than this
SCREEN_TOLERANCE = 0.5e-12


def screen(results, sides, pairs):
    """Whether the levels of a mode's free pins agree at the kit's pairs: every figure of every
    criterion of both sides and both edges within SCREEN_TOLERANCE of the other level's, or missed
    at both. A failed job, or a figure at one level only, is a disagreement. results are the jobs
    of every side state at the pairs, keyed by (track, related, constrained)."""
    groups = {}
    for (track, x, y), result in results.items():
        side = next(found for found in sides if found["state"] == track[2])
        fixed = tuple(sorted((pin, level) for pin, level in side["levels"].items() if pin not in side["free"]))
        groups.setdefault((side["mode"], fixed, track[0], x, y), []).append(result)
    differences, reasons = [], []
    pin = sides[0]["pin"] if sides else "D"
    for (mode, _, edge, x, y), found in sorted(groups.items()):
        where = f"{mode} {edge} CLK {x:g} ns, {pin} {y:g} ns"
        if len(found) < 2:
            continue
        failed = [result for result in found if "failed" in result]
        if failed:
            reasons.append(f"{where}: {failed[0]['state']} failed: {failed[0]['failed']}")
            continue
        for side in ("setup", "hold"):
            for name in ("weste_harris", "pushout", "pass_fail"):
                values = [result[side][name] for result in found]
                if all(value is None for value in values):
                    continue
                if any(value is None for value in values):
                    reasons.append(f"{where}: {side} {name} is measured at one level only")
                    continue
                differences.append({"related": x, "constrained": y, "edge": edge, "mode": mode,
                                    "figure": f"{side} {name}", "ps": round((max(values) - min(values)) * 1e12, 3)})
    counted = {(entry["related"], entry["constrained"]) for entry in differences}
    missing = [pair for pair in pairs if pair not in counted]
    if missing and not reasons:
        reasons.append(f"no figure compared at {len(missing)} of the kit's pairs")
    largest = max((entry["ps"] for entry in differences), default=None)
    if largest is not None and largest > SCREEN_TOLERANCE * 1e12 + 1e-9:
        worst = max(differences, key=lambda entry: entry["ps"])
        reasons.append(f"{worst['figure']} differs by {worst['ps']:.3f} ps at {worst['mode']} {worst['edge']} "
                       f"CLK {worst['related']:g} ns, {pin} {worst['constrained']:g} ns")
    return {"pairs": [list(pair) for pair in pairs], "tolerance_ps": SCREEN_TOLERANCE * 1e12, "largest_ps": largest,
            "agree": not reasons, "differences": differences, "reason": "; ".join(reasons) or "every figure agrees"}


def chosen(sides, agree):
    """The side states run off the kit's pairs: with agreeing levels each mode's free pins low,
    otherwise every side state."""
    if not agree:
        return list(sides)
    return [side for side in sides if all(side["levels"][pin] == 0 for pin in side["free"])]


def run(kit_file, cell, out_root, workers, largest_step, grids=None, rounds=refine.ROUNDS, twins=(), log=sys.stderr,
        run_name=None):
    """Every figure of one cell. With grids (the committed fragment's, {"constraints": {pin:
    {table: (index_1, index_2)}}, "delays": {arc: (index_1, index_2)}}) the cell is measured on
    them; without, the constraint grids are refined by rule from the kit's and the delay grid
    gains the points that 5 % between points needs. twins are (related, constrained) slews, in
    this kit's index, at which every criterion is measured for the twin table alone: they are kept
    apart from the curves and never reach a Liberty table."""
    kit = json.loads(Path(kit_file).read_text())
    info = kit["cells"][cell]
    started = time.time()
    folder = ROOT / "build" / "run" / kit["kit"] / kit["corner"]
    pool = Pool(kit, cell, folder, largest_step, workers)
    counts = {"transients": 0, "simulated": 0, "retried": 0}
    lock = threading.Lock()

    def report(track, result):
        with lock:
            for key in counts:
                counts[key] += result.get(key, 0)
        state = result.get("failed") or f"{result['transients']} transients, {result.get('simulated', 0)} simulated"
        print(f"  {cell} {track[1]} {track[0]} {track[2] or '-'} CLK {result['related_slew']} D {result['constrained_slew']}: "
              f"{state}", file=log, flush=True)

    try:
        constraint = info["constraints"][0]
        limit = flop.JOB_LIMIT[kit["process"]]
        arcs = arcs_of(info)
        pins = constrained_pins(info)
        try:
            sides = {pin: flop.sides(info, pin) for pin in pins}
        except SpiceError as error:
            raise MeasureError(str(error)) from None
        if grids is None:
            bound, share = refine.bound_of(), refine.share_of()
            with ThreadPoolExecutor(max_workers=len(pins)) as threads:
                futures = {pin: threads.submit(refine_pin, pool, pins[pin], sides[pin], limit, report, bound, share, rounds)
                           for pin in pins}
                entries = {pin: future.result() for pin, future in futures.items()}
            axes = {arc_key(arc): (list(arc["index_1"]), list(arc["index_2"])) for arc in arcs}
            delay_rounds = DELAY_ROUNDS
        else:
            missing = [pin for pin in pins if pin not in grids["constraints"]]
            if missing:
                raise MeasureError(f"the committed fragment has no setup or hold table of pin {', '.join(missing)}")
            with ThreadPoolExecutor(max_workers=len(pins)) as threads:
                futures = {pin: threads.submit(measure_pin, pool, pins[pin], sides[pin], grids["constraints"][pin], limit,
                                               report) for pin in pins}
                entries = {pin: future.result() for pin, future in futures.items()}
            axes = {}
            for arc in arcs:
                if arc_key(arc) not in grids["delays"]:
                    raise MeasureError(f"the committed fragment has no {arc['timing_type']} tables of pin {arc['pin']} "
                                       f"from {arc['related_pin']}")
                axes[arc_key(arc)] = tuple(list(axis) for axis in grids["delays"][arc_key(arc)])
            delay_rounds = 0
        if twins:
            for pin, entry in entries.items():
                entry["twin_curves"] = twin_jobs(pool, entry, sides[pin], twins, limit, report)
        delays, failed_delays = [], []
        for arc in arcs:
            tables, arc_failed = delay_tables(pool, arc, *axes[arc_key(arc)], delay_rounds)
            delays.append(tables)
            failed_delays += arc_failed
        capacitance, retried = pool.map(_capacitance, [(constraint["index_2"][0],)])[0]
        counts["retried"] += retried
    finally:
        pool.close()

    failed_capacitance = []
    if "failed" in capacitance:
        failed_capacitance.append(capacitance["failed"])
        capacitance = {}
    failed = failed_delays + [f"capacitance: {reason}" for reason in failed_capacitance]
    for tables in delays:
        for key in counts:
            counts[key] += tables.pop(key)
    every_job = [curve for entry in entries.values() for curve in entry["curves"] + entry["twin_curves"]]
    cpu = {"constraints": round(sum(c.get("cpu_seconds", 0) for c in every_job), 1),
           "delays": round(sum(tables.pop("cpu_seconds") for tables in delays), 1)}
    jobs = [curve for curve in every_job if "transients" in curve]
    result = {
        "kit": kit["kit"], "corner": kit["corner"], "process": kit["process"], "cell": cell, "run": run_name,
        "largest_step": largest_step,
        "constraints": list(entries.values()),
        "delays": delays,
        "capacitance": capacitance,
        "failed": failed,
        "failed_points": {"delays": failed_delays, "capacitance": failed_capacitance},
        "transients": counts["transients"],
        "simulated": counts["simulated"],
        "retried": counts["retried"],
        "jobs": {"count": len(jobs), "transients": sum(c["transients"] for c in jobs),
                 "simulated": sum(c.get("simulated", 0) for c in jobs)},
        "cpu_seconds": cpu,
        "seconds": round(time.time() - started, 1),
    }
    out = Path(out_root) / kit["kit"] / kit["corner"]
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{cell}.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    return result


def constrained_pins(info):
    """Each pin with setup or hold tables, with the kit's entry that gives its grid; each must be a
    pin of the ff group's next state."""
    found = {}
    for entry in info["constraints"]:
        found.setdefault(entry["pin"], entry)
    modes = info.get("storage", {}).get("modes", {})
    strangers = [pin for pin in found if pin not in modes]
    if strangers:
        raise MeasureError(f"{', '.join(strangers)} have setup or hold tables but are not pins of the next state")
    return found


def pin_entry(constraint, sides, modes, grids, curves, refinement, left_out, screening):
    entry = {"pin": constraint["pin"], "related_pin": constraint["related_pin"],
             "mode": " | ".join(mode["name"] for mode in modes), "modes": modes, "grids": grids, "curves": curves,
             "refinement": refinement, "left_out": left_out, "twin_curves": []}
    if screening is not None:
        entry["screening"] = screening
    return entry


def screen_pin(pool, sides, kit_grid, limit, report):
    """Both levels of each free pin at the kit's pairs with every criterion, and the side states
    that the rest of the grid takes. Returns the screening (None without free pins), the curves of
    the side states left off the rest of the grid, and the side states used."""
    if not any(side["free"] for side in sides):
        return None, [], list(sides)
    results = pool.run_constraints({pool.track(edge, side): kit_grid for edge in EDGES for side in sides}, limit, report)
    screening = screen(results, sides, [(x, y) for x in kit_grid[0] for y in kit_grid[1]])
    used = chosen(sides, screening["agree"])
    screening["free"] = sorted({pin for side in sides for pin in side["free"]})
    screening["levels"] = [side["state"] for side in used]
    states = {side["state"] for side in used}
    extra = [result for (track, _, _), result in sorted(results.items()) if track[2] not in states]
    return screening, extra, used


EDGES = ("rise", "fall")


def refine_pin(pool, constraint, sides, limit, report, bound, share, rounds):
    """Every table of one constrained pin, each on its own grid refined by rule."""
    kit_grid = (list(constraint["index_1"]), list(constraint["index_2"]))
    screening, extra, used = screen_pin(pool, sides, kit_grid, limit, report)
    work = {table: edge for edge in EDGES for table in tables_of(edge)}
    with ThreadPoolExecutor(max_workers=len(work)) as threads:
        futures = {table: threads.submit(refine_table, pool, [pool.track(edge, side) for side in used], table, *kit_grid,
                                         limit, report, bound, share, rounds,
                                         [curve for curve in extra if curve["edge"] == edge])
                   for table, edge in work.items()}
        refined = {table: future.result() for table, future in futures.items()}
    grids = {table: {"index_1": outcome["index_1"], "index_2": outcome["index_2"]}
             for table, (outcome, _) in sorted(refined.items())}
    final = {key: result for _, last in refined.values() for key, result in last.items()}
    curves = [final[key] for key in sorted(final)] + extra
    refinement = {table: {"rounds": outcome["rounds"], "between": outcome["between"]}
                  for table, (outcome, _) in sorted(refined.items())}
    left_out = {table: reasons for outcome, _ in refined.values() for table, reasons in outcome["left_out"].items()}
    return pin_entry(constraint, sides, modes_of(pool, constraint["pin"]), grids, curves, refinement, left_out, screening)


def measure_pin(pool, constraint, sides, pin_grids, limit, report):
    """Every table of one constrained pin on given grids, {table: (index_1, index_2)}. A table that
    has no grid (left out of the committed fragment) is not measured and is left out again."""
    kit_grid = (list(constraint["index_1"]), list(constraint["index_2"]))
    screening, extra, used = screen_pin(pool, sides, kit_grid, limit, report)
    grids = {table: {"index_1": list(axes[0]), "index_2": list(axes[1])} for table, axes in sorted(pin_grids.items())}
    work = {table: edge for edge in EDGES for table in tables_of(edge) if table in grids}
    with ThreadPoolExecutor(max_workers=max(len(work), 1)) as threads:
        futures = [threads.submit(pool.run_constraints, {pool.track(edge, side): (grids[table]["index_1"],
                                                                                  grids[table]["index_2"])
                                                         for side in used}, limit, report)
                   for table, edge in work.items()]
        done = {key: result for future in futures for key, result in future.result().items()}
    curves = [done[key] for key in sorted(done)] + extra
    left_out = {table: ["the committed fragment leaves it out, so its grid is not known to the sample"]
                for edge in EDGES for table in tables_of(edge) if table not in grids}
    return pin_entry(constraint, sides, modes_of(pool, constraint["pin"]), grids, curves,
                     {"from": "the committed fragment's grids"}, left_out, screening)


def modes_of(pool, pin):
    return pool.modes[pin]


def twin_jobs(pool, entry, sides, twins, limit, report):
    """Every criterion at the twin pairs, seeded from the pin's grid results, kept apart from its curves."""
    found = []
    by_state = {side["state"]: side for side in sides}
    used = set(entry["screening"]["levels"]) if "screening" in entry else set(by_state)
    for edge in EDGES:
        # the setup table's grid has a job at every point, so its results seed the twin pairs
        axes = entry["grids"].get(tables_of(edge)[0])
        if axes is None:
            raise MeasureError(f"pin {entry['pin']} has no grid of {tables_of(edge)[0]} to seed its twin jobs")
        grid = {(pool.track(edge, by_state[curve["state"]]), curve["related_slew"], curve["constrained_slew"]): curve
                for curve in entry["curves"] if curve["edge"] == edge and curve["state"] in used}
        tracks = sorted({key[0] for key in grid})
        results = pool.run_points(tracks, list(twins), grid, axes["index_1"], axes["index_2"], limit, report, every=True)
        found += [results[(track, *pair)] for track in tracks for pair in twins]
    return found


def summary(result):
    """The line printed for a measured cell, then what it lost, one a line: each constraint table
    left out, failed constraint job and failed delay or capacitance point."""
    jobs = [(f"{kind} {constraint['pin']}", curve) for constraint in result["constraints"]
            for kind, curves in (("job", constraint["curves"]), ("twin job", constraint.get("twin_curves", [])))
            for curve in curves]
    failed_jobs = [(kind, curve) for kind, curve in jobs if "failed" in curve]
    failed_delays = result["failed_points"]["delays"]
    failed_capacitance = result["failed_points"]["capacitance"]
    listed = []

    # tables the written fragment leaves out
    try:
        left_out = liberty.left_out(result)
    except ModelError as error:
        tables = "undecided"
        listed.append(f"  left out undecided: {error}")
    else:
        tables = str(len(left_out))
        for table, reasons in left_out.items():
            more = f"; {len(reasons) - 1} more reasons" if len(reasons) > 1 else ""
            listed.append(f"  left out {table}: {reasons[0] if reasons else 'no reason recorded'}{more}")

    # failures
    for kind, curve in failed_jobs:
        state = f" {curve['state']}" if curve.get("state") else ""
        listed.append(f"  failed {kind}{state} Q {curve['q_edge']} CLK {curve['related_slew']} D {curve['constrained_slew']}: "
                      f"{curve['failed']}")
    listed += [f"  failed delay point {point}" for point in failed_delays]
    listed += [f"  failed capacitance point: {reason}" for reason in failed_capacitance]

    counts = result["jobs"]
    line = (f"measure {result['kit']} {result['corner']} {result['cell']}: {result['seconds']:.1f} s, "
            f"{result['transients']} transients of which {result['simulated']} simulated and "
            f"{result['retried']} run once more after a solver stop; "
            f"{counts['count']} constraint jobs, {counts['transients'] / max(counts['count'], 1):.1f} transients "
            f"and {counts['simulated'] / max(counts['count'], 1):.1f} simulated per job; "
            f"CPU {result['cpu_seconds']['constraints']:.0f} s for the constraints and "
            f"{result['cpu_seconds']['delays']:.0f} s for the delays; "
            f"{job_cpu([curve for _, curve in jobs], result.get('process'))}; "
            f"failed: constraint jobs {len(failed_jobs)}, delay points {len(failed_delays)}, "
            f"capacitance points {len(failed_capacitance)}; constraint tables left out {tables}")
    if result["failed"]:
        line += "; the model stage leaves the cell out"
    if len(listed) > LISTED:
        listed = listed[:LISTED] + [f"  and {len(listed) - LISTED} more"]
    return [line] + listed


def job_cpu(jobs, process):
    """Mean and largest CPU-seconds of the constraint jobs, and how many exceed the process corner's
    budget."""
    timed = [job["cpu_seconds"] for job in jobs if "cpu_seconds" in job]
    parts = []
    if timed:
        parts.append(f"CPU per job {sum(timed) / len(timed):.2f} s mean, {max(timed):.2f} s largest")
    if len(timed) < len(jobs):
        parts.append(f"no CPU figure for {len(jobs) - len(timed)} of {len(jobs)} jobs")
    if not jobs:
        parts.append("no constraint job to time")
    budget = JOB_BUDGET.get(process)
    if budget is None:
        parts.append(f"no CPU budget per job for process corner {process}")
    else:
        parts.append(f"{sum(seconds > budget for seconds in timed)} over the {budget:g} s budget at {process}")
    return ", ".join(parts)


# rounds of points added to the delay grid by the full scope
DELAY_ROUNDS = 2


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def arcs_of(info):
    """The kit's delay groups gathered by pin, related pin and timing type. The groups of one arc
    differ by the side inputs' state (when) and the tables they hold, and share one grid."""
    arcs = {}
    for entry in info["delays"]:
        arc = arcs.setdefault(arc_key(entry), {key: entry[key] for key in ("pin", "related_pin", "timing_type",
                                                                         "index_1", "index_2")})
        if (entry["index_1"], entry["index_2"]) != (arc["index_1"], arc["index_2"]):
            raise MeasureError(f"the {entry['timing_type']} groups of {entry['pin']} from {entry['related_pin']} "
                               "have different grids")
        arc.setdefault("groups", []).append({key: entry[key] for key in ("timing_sense", "when", "sdf_cond", "tables")
                                             if key in entry})
    storage = info.get("storage", {})
    for arc in arcs.values():
        if arc["timing_type"] == "rising_edge" and arc["related_pin"] == storage.get("clocked_on", "CLK"):
            arc["measure"] = "clock"
        elif arc["timing_type"] == "clear" and arc["related_pin"] in storage.get("inactive", {}):
            arc["measure"] = "clear"
            pins = storage.get("inputs", [storage["next_state"]])
            arc["states"] = [{storage["clocked_on"]: clock, **dict(zip(pins, levels))}
                             for clock in (0, 1) for levels in product((0, 1), repeat=len(pins))]
        else:
            raise MeasureError(f"{arc['timing_type']} arcs from {arc['related_pin']} are not measured")
    return list(arcs.values())


def group_values(group, states):
    """A group's table values at one point: per table, the largest over the side states that its
    when allows. A delay is so the slowest state's; a transition is the largest too, not the
    slowest state's, which would jump where the slowest state changes."""
    values = {}
    for name in group["tables"]:
        edge = "rise" if "rise" in name else "fall"
        try:
            allowed = [state for state in states if state["q_edge"] == edge
                       and ("when" not in group or holds(group["when"], state["levels"]))]
        except KitError as error:
            raise MeasureError(f"when of a {name} group: {error}") from error
        if not allowed:
            raise MeasureError(f"no measured state meets when {group.get('when')!r} of a {name} group")
        values[name] = max(state["delay"] if name.startswith("cell_") else state["transition"] for state in allowed)
    return values


# a delay table's centre further than this share of its bound from the bilinear value splits its cell
DELAY_SHARE = 0.8


def delay_bound(value):
    """5 % or 2 ps, the bound of a delay or slew between grid points, in seconds."""
    return max(0.05 * abs(value), 2e-12)


def delay_tables(pool, arc, slews, loads, rounds):
    """One arc's tables on a grid. With rounds, the grid is refined by the rule of the constraint
    grids (refine.refine) against 5 % or 2 ps: a cell whose simulated centre lies further than 0.8
    of it from the bilinear value of any table of any group is split in the axis that its side
    midpoints show to need it, in up to `rounds` splitting rounds."""
    points = {}
    failed = []
    counts = {"transients": 0, "simulated": 0, "retried": 0, "cpu_seconds": 0.0}
    groups = arc["groups"]
    names = [f"{number} {name}" for number, group in enumerate(groups) for name in group["tables"]]

    def measure(pairs):
        pairs = list(pairs)
        wanted = [pair for pair in pairs if pair not in points]
        if arc["measure"] == "clock":
            results = pool.map(_delay, wanted)
        else:
            results = pool.map(_clear, [(arc["related_pin"], s, c, arc["states"]) for s, c in wanted])
        for result in results:
            for key in counts:
                counts[key] += result.pop(key, 0)
            key = (result["slew"], result["load"])
            if "failed" in result:
                failed.append(f"{arc_key(arc)} {key}: {result['failed']}")
                points[key] = {"failed": result["failed"]}
            else:
                points[key] = {f"{number} {name}": value for number, group in enumerate(groups)
                               for name, value in group_values(group, result["states"]).items()}
        return {pair: points[pair] for pair in pairs}

    refinement = None
    if rounds:
        # the rule reads seconds
        def seconds(found):
            return {pair: {name: value * 1e-9 if name != "failed" else value for name, value in figures.items()}
                    for pair, figures in found.items()}

        outcome = refine.refine(slews, loads, names, lambda first, second: seconds(measure(product(first, second))),
                                lambda wanted, first, second: seconds(measure(wanted)), delay_bound, rounds + 1,
                                DELAY_SHARE, every_side=False)
        slews, loads = outcome["index_1"], outcome["index_2"]
        refinement = {"rounds": [{"round": record["round"], "grid": [len(record["index_1"]), len(record["index_2"])],
                                  "misses": sum(any(found["miss"] for found in entry["tables"].values())
                                                for entry in record["centres"]),
                                  "splits": record["splits"]} for record in outcome["rounds"]],
                      "still_missed": outcome["left_out"]}
    else:
        measure(product(slews, loads))

    tables = {key: arc[key] for key in ("pin", "related_pin", "timing_type")}
    tables.update({"index_1": slews, "index_2": loads, "groups": [], **counts})
    tables["cpu_seconds"] = round(tables["cpu_seconds"], 1)
    if refinement:
        tables["refinement"] = refinement
    for number, group in enumerate(groups):
        written = {key: group[key] for key in ("timing_sense", "when", "sdf_cond") if key in group}
        if not failed:
            written["tables"] = {name: [[points[(s, c)][f"{number} {name}"] for c in loads] for s in slews]
                                 for name in group["tables"]}
        tables["groups"].append(written)
    return tables, failed
