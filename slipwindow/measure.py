import json
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from . import flop
from .kit import ramp_time
from .search import SearchError
from .spice import SpiceError
from .table import bilinear, midpoint

ROOT = Path(__file__).resolve().parent.parent

_bench = None


def _start_worker(kit, cell, folder, largest_step):
    global _bench
    _bench = flop.Bench(kit, cell, Path(folder) / f"worker-{os.getpid()}", largest_step)


def _constraint(clock_slew, data_slew, q_edge, previous, limit):
    ramp = ramp_time(_bench.header, data_slew, "rise" if q_edge == "rise" else "fall") * 1e-9
    seed = flop.seed_from(previous, ramp)
    start, clock = _bench.transients, time.process_time()
    try:
        result = flop.setup_hold_job(_bench, clock_slew, data_slew, q_edge, seed, limit)
    except (SearchError, SpiceError) as error:
        result = {"related_slew": clock_slew, "constrained_slew": data_slew, "q_edge": q_edge,
                  "failed": str(error), "transients": _bench.transients - start}
    result["ramp"] = ramp
    result["cpu_seconds"] = round(time.process_time() - clock, 2)
    return result


def _delay(clock_slew, load, data_slew):
    clock = time.process_time()
    try:
        result = {"slew": clock_slew, "load": load, **flop.delay_point(_bench, clock_slew, load, data_slew)}
    except (SearchError, SpiceError) as error:
        result = {"slew": clock_slew, "load": load, "failed": str(error)}
    result["cpu_seconds"] = time.process_time() - clock
    return result


def _capacitance(slew):
    try:
        return flop.capacitance_point(_bench, slew)
    except (SearchError, SpiceError) as error:
        return {"failed": str(error)}


class Pool:
    """Worker processes, each with its own ngspice session and run folder. Jobs whose seeds come
    from other jobs wait for them, so every result is the same whatever the number of workers."""

    def __init__(self, kit, cell, folder, largest_step, workers):
        self.executor = ProcessPoolExecutor(max_workers=workers, initializer=_start_worker,
                                            initargs=(kit, cell, str(folder), largest_step))

    def run_constraints(self, clock_slews, data_slews, limit, report):
        done = {}
        pending = {}
        order = [(q_edge, i, j) for q_edge in ("rise", "fall")
                 for i in range(len(clock_slews)) for j in range(len(data_slews))]

        def neighbours(key):
            q_edge, i, j = key
            found = {"left": (q_edge, i, j - 1), "left2": (q_edge, i, j - 2),
                     "up": (q_edge, i - 1, j), "diagonal": (q_edge, i - 1, j - 1)}
            return {name: other for name, other in found.items() if other[1] >= 0 and other[2] >= 0}

        def needs(key):
            return list(neighbours(key).values())

        def previous(key):
            found = {}
            for name, other in neighbours(key).items():
                result = done[other]
                if "failed" not in result:
                    found[name] = (result["ramp"], result)
            return found

        waiting = list(order)
        while waiting or pending:
            for key in list(waiting):
                if all(other in done for other in needs(key)):
                    q_edge, i, j = key
                    future = self.executor.submit(_constraint, clock_slews[i], data_slews[j], q_edge,
                                                  previous(key), limit)
                    pending[future] = key
                    waiting.remove(key)
            if not pending:
                continue
            finished, _ = wait(list(pending), return_when=FIRST_COMPLETED)
            for future in finished:
                key = pending.pop(future)
                done[key] = future.result()
                report(key, done[key])
        return done

    def map(self, function, arguments):
        futures = [self.executor.submit(function, *args) for args in arguments]
        return [future.result() for future in futures]

    def close(self):
        self.executor.shutdown()


# index values added to a kit's constraint grid where the direct runs at an interval's centre
# missed their bound, by kit, corner and cell. dfxtp_1 at tt: on the kit's grid the direct runs at
# CLK 0.255 ns, D 1.0 ns lay 7.4 ps from setup rise (bound 5.2 ps) and 4.9 ps from hold rise
# (bound 3.3 ps), so the first CLK interval is split at its centre.
ADDED_INDEX = {
    ("hd", "tt_025C_1v80", "sky130_fd_sc_hd__dfxtp_1"): {"index_1": [0.255]},
}


def run(kit_file, cell, out_root, workers, largest_step, rounds=2, log=sys.stderr):
    kit = json.loads(Path(kit_file).read_text())
    info = kit["cells"][cell]
    started = time.time()
    folder = ROOT / "build" / "run" / kit["kit"] / kit["corner"]
    pool = Pool(kit, cell, folder, largest_step, workers)
    transients = 0

    def report(key, result):
        nonlocal transients
        transients += result.get("transients", 0)
        state = result.get("failed") or f"{result['transients']} transients"
        print(f"  {cell} {key[0]} CLK {result['related_slew']} D {result['constrained_slew']}: {state}", file=log, flush=True)

    try:
        constraint = info["constraints"][0]
        added = ADDED_INDEX.get((kit["kit"], kit["corner"], cell), {})
        clock_slews = sorted(set(constraint["index_1"]) | set(added.get("index_1", [])))
        data_slews = sorted(set(constraint["index_2"]) | set(added.get("index_2", [])))
        limit = flop.JOB_LIMIT[kit["process"]]
        done = pool.run_constraints(clock_slews, data_slews, limit, report)
        curves = [done[key] for key in sorted(done)]

        delay = info["delays"][0]
        slews, loads = list(delay["index_1"]), list(delay["index_2"])
        data_slew = data_slews[0]
        delays, delay_failed = delay_tables(pool, slews, loads, data_slew, rounds)
        capacitance = pool.map(_capacitance, [(data_slews[0],)])[0]
    finally:
        pool.close()

    failed = list(delay_failed)
    if "failed" in capacitance:
        failed.append(f"capacitance: {capacitance['failed']}")
        capacitance = {}
    transients += delays.pop("transients")
    cpu = {"constraints": round(sum(c.get("cpu_seconds", 0) for c in curves), 1),
           "delays": delays.pop("cpu_seconds")}
    result = {
        "kit": kit["kit"], "corner": kit["corner"], "cell": cell, "largest_step": largest_step,
        "constraints": [{
            "pin": constraint["pin"], "related_pin": constraint["related_pin"], "mode": "",
            "index_1": clock_slews, "index_2": data_slews, "curves": curves,
        }],
        "delays": [dict({key: delay[key] for key in ("pin", "related_pin", "timing_type", "timing_sense")}, **delays)],
        "capacitance": capacitance,
        "failed": failed,
        "transients": transients,
        "cpu_seconds": cpu,
        "seconds": round(time.time() - started, 1),
    }
    out = Path(out_root) / kit["kit"] / kit["corner"]
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{cell}.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    return result


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def delay_tables(pool, slews, loads, data_slew, rounds):
    """CLK to Q tables on the kit's grid, with index points added where a simulated interval
    centre lies further than 5 % from the interpolated value."""
    points = {}
    failed = []
    transients = 0
    cpu = 0.0

    def measure(pairs):
        nonlocal transients, cpu
        pairs = [pair for pair in pairs if pair not in points]
        for result in pool.map(_delay, [(s, c, data_slew) for s, c in pairs]):
            transients += 2
            cpu += result.pop("cpu_seconds", 0.0)
            key = (result["slew"], result["load"])
            if "failed" in result:
                failed.append(f"delay {key}: {result['failed']}")
            points[key] = result

    for round_ in range(rounds + 1):
        measure([(s, c) for s in slews for c in loads])
        if failed:
            break
        centres = {(k, m): ((slews[k] + slews[k + 1]) / 2, (loads[m] + loads[m + 1]) / 2)
                   for k in range(len(slews) - 1) for m in range(len(loads) - 1)}
        if round_ == rounds:
            break
        measure(list(centres.values()))
        if failed:
            break
        grow_slew, grow_load = set(), set()
        for (k, m), (s, c) in centres.items():
            for name in DELAY_TABLES:
                grid = [[points[(a, b)][name] for b in loads] for a in slews]
                guess = bilinear(slews, loads, grid, s, c)
                truth = points[(s, c)][name]
                if abs(guess - truth) > 0.8 * max(0.05 * abs(truth), 0.002):
                    grow_slew.add(k)
                    grow_load.add(m)
        if not grow_slew:
            break
        slews = sorted(set(slews) | {midpoint(slews, k) for k in grow_slew})
        loads = sorted(set(loads) | {midpoint(loads, k) for k in grow_load})

    tables = {"index_1": slews, "index_2": loads, "transients": transients, "cpu_seconds": round(cpu, 1)}
    if not failed:
        for name in DELAY_TABLES:
            tables[name] = [[points[(s, c)][name] for c in loads] for s in slews]
    return tables, failed
