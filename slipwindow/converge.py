import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from types import SimpleNamespace

from . import flop
from .search import PITCH

# the figures that the step must hold still, and how still
FIGURES = (("setup", "weste_harris"), ("setup", "tpcq"), ("hold", "weste_harris"))
TOLERANCE = 0.5e-12


def positions(result):
    """Where each figure's condition turns, between the lattice point that fails it and the one
    that meets it, by linear interpolation of those two samples (0.5 ps apart). Only this test
    reads them: a move of one lattice step can come from a shift far smaller than the step."""
    pitch = PITCH
    setup = {round(x / pitch): tcq for x, tcq, ok in result["setup"]["samples"] if ok}
    hold = {round(x / pitch): tcq for x, tcq, ok in result["hold"]["samples"] if ok}
    k = round(result["setup"]["weste_harris"] / pitch)
    setup_at, _ = flop.slope_point(SimpleNamespace(delay=setup.get), k)
    tpcq = result["setup"]["tpcq"]
    k = round(result["hold"]["weste_harris"] / pitch)
    if k - 1 in hold and hold[k - 1] != hold[k]:
        hold_at = (k - 1) * pitch + pitch * (hold[k - 1] - tpcq) / (hold[k - 1] - hold[k])
    else:
        hold_at = k * pitch
    return {"setup": {"weste_harris": setup_at, "tpcq": tpcq}, "hold": {"weste_harris": hold_at}}


def _job(kit, cell, folder, step, clock_slew, data_slew):
    bench = flop.Bench(kit, cell, Path(folder) / f"step-{step * 1e12:g}ps", step)
    results = {}
    for q_edge in ("rise", "fall"):
        result = flop.setup_hold_job(bench, clock_slew, data_slew, q_edge, {}, 2 * flop.JOB_LIMIT[kit["process"]])
        results[q_edge] = {side: {name: result[side][name] for _, name in FIGURES if _ == side} for side in ("setup", "hold")}
        results[q_edge]["positions"] = positions(result)
        results[q_edge]["transients"] = result["transients"]
    return results


def run(kit_file, cell, steps, folder, workers):
    """Every figure at the corner's worst slew pair (its slowest edges) at each step; a step
    converges when a quarter of it moves no figure by TOLERANCE or more."""
    kit = json.loads(Path(kit_file).read_text())
    constraint = kit["cells"][cell]["constraints"][0]
    pair = (constraint["index_1"][-1], constraint["index_2"][-1])
    with ProcessPoolExecutor(max_workers=workers, max_tasks_per_child=1) as pool:
        futures = {step: pool.submit(_job, kit, cell, str(folder), step, *pair) for step in steps}
        figures = {step: future.result() for step, future in futures.items()}
    verdicts = {}
    for step in steps:
        finer = step / 4
        if finer not in figures:
            continue
        moves = [abs(figures[step][edge]["positions"][side][name] - figures[finer][edge]["positions"][side][name])
                 for edge in ("rise", "fall") for side, name in FIGURES]
        lattice = [abs(figures[step][edge][side][name] - figures[finer][edge][side][name])
                   for edge in ("rise", "fall") for side, name in FIGURES]
        verdicts[step] = (max(moves), max(lattice))
    return {"kit": kit["kit"], "corner": kit["corner"], "cell": cell, "pair": pair,
            "figures": figures, "moves": verdicts}


def report(result):
    lines = [f"# Convergence of the largest time step, {result['kit']} {result['corner']}", "",
             f"Written by `slipwindow converge` for {result['cell']} at its worst slew pair, CLK {result['pair'][0]} ns "
             f"and D {result['pair'][1]} ns. A step converges when a quarter of it moves the Weste-Harris "
             f"setup, tpcq and hold of both Q edges by less than {TOLERANCE * 1e12:g} ps. The figures are "
             "lattice points 0.5 ps apart, so the moves are taken between the positions where each "
             "condition turns, interpolated between the two lattice samples around it; the move of the "
             "lattice figures is shown beside them.", "",
             "| step (ps) | Q edge | setup (ps) | tpcq (ps) | hold (ps) | setup position (ps) | hold position (ps) | transients |",
             "|---|---|---|---|---|---|---|---|"]
    for step, edges in sorted(result["figures"].items(), reverse=True):
        for edge, values in edges.items():
            at = values["positions"]
            lines.append(f"| {step * 1e12:g} | {edge} | {values['setup']['weste_harris'] * 1e12:.1f} | "
                         f"{values['setup']['tpcq'] * 1e12:.2f} | {values['hold']['weste_harris'] * 1e12:.1f} | "
                         f"{at['setup']['weste_harris'] * 1e12:.2f} | {at['hold']['weste_harris'] * 1e12:.2f} | "
                         f"{values['transients']} |")
    lines += ["", "| step (ps) | largest move against a quarter step (ps) | lattice figures' move (ps) | converged |",
              "|---|---|---|---|"]
    for step, (move, lattice) in sorted(result["moves"].items(), reverse=True):
        lines.append(f"| {step * 1e12:g} | {move * 1e12:.2f} | {lattice * 1e12:.1f} | {'yes' if move < TOLERANCE else 'no'} |")
    return "\n".join(lines) + "\n"


# the far stimulus at the slowest clock ramp: tCQ at leads from FAR_BELOW moves nearer than the
# far lead out to FAR_STEPS moves further, and at the fixed lead that the far stimulus took before
# it followed the clock's ramp
FAR_BELOW = 3
FIXED_LEAD = 0.8e-9


def far_leads(header, clock_slew):
    first = flop.far_lead(header, clock_slew)
    return [first + step * flop.FAR_MOVE for step in range(-FAR_BELOW, flop.FAR_STEPS + 1)]


def _far_job(kit, cell, folder, largest_step, clock_slew):
    # the measure stage's transient cache of the kit and corner serves the leads that it ran
    bench = flop.Bench(kit, cell, Path(folder) / f"far-{cell}", largest_step, cache=Path(folder) / "transients")
    leads = far_leads(kit["header"], clock_slew)
    rows = []
    for pin in flop.inputs(bench.info):
        for side in flop.sides(bench.info, pin):
            for q_edge in ("rise", "fall"):
                stimulus = flop.far_stimulus(bench, clock_slew, q_edge, bench.delay_load, side)
                tcqs = [flop.far_tcq(bench, stimulus, q_edge, lead) for lead in leads]
                fixed = flop.far_tcq(bench, stimulus, q_edge, FIXED_LEAD)
                settled = flop.far_delay(bench, clock_slew, q_edge, flop.Budget(2 * (flop.FAR_STEPS + 1)), side)
                rows.append({"pin": pin, "state": side["state"], "q_edge": q_edge, "tcq": tcqs, "fixed": fixed,
                             "settled": settled})
    return rows


def slowest_clock(kit, cell, twin_pairs):
    """The slowest clock slew at which the full scope measures a cell: its constraint index, or a
    twin pair's."""
    constraint = kit["cells"][cell]["constraints"][0]
    return max([*constraint["index_1"], *(related for related, _ in twin_pairs)])


def far_run(kits, largest_steps, folder, workers):
    """tCQ far from the clock at each cell's slowest clock slew, per side state and Q edge. kits
    holds (kit, cells, twin pairs of each cell); folder is the run folder, whose KIT/CORNER holds
    the measure stage's transients."""
    with ProcessPoolExecutor(max_workers=workers, max_tasks_per_child=1) as pool:
        futures = {}
        for kit, cells, pairs in kits:
            for cell in cells:
                slew = slowest_clock(kit, cell, pairs[cell])
                futures[(kit["kit"], cell, slew)] = pool.submit(_far_job, kit, cell,
                                                                 str(Path(folder) / kit["kit"] / kit["corner"]),
                                                                 largest_steps[kit["process"]], slew)
        found = [(key, future.result()) for key, future in futures.items()]
    return [{"kit": kit, "cell": cell, "clock_slew": slew,
             "leads": far_leads(next(k for k, _, _ in kits if k["kit"] == kit)["header"], slew), "rows": rows}
            for (kit, cell, slew), rows in found]


def far_report(results, corner, commit):
    ps = 1e12
    lines = [f"# tCQ far from the clock at the slowest clock ramp, {corner}", "",
             f"Written by `slipwindow converge --far` at commit {commit}. The far stimulus puts D's threshold "
             f"crossing {flop.FAR_LEAD * 1e9:g} ns before the capturing edge's ramp begins (the far lead), then steps "
             f"{flop.FAR_MOVE * 1e9:g} ns further out until tCQ moves by less than {flop.FAR_AGREEMENT * ps:g} ps. "
             "For each cell at the slowest clock slew that the full scope measures it, each side state and Q edge, "
             "the table gives tCQ at the far lead and, for every lead from "
             f"{FAR_BELOW} steps nearer to {flop.FAR_STEPS} steps further, tCQ less tCQ at the furthest lead. "
             f"The column 'at {FIXED_LEAD * 1e9:g} ns' is the same difference at the fixed lead that the far "
             "stimulus took before it followed the clock's ramp, and tCQ∞ is the far delay that the measure stage "
             "takes. Leads are from the clock's threshold crossing.", ""]
    for result in results:
        steps = range(-FAR_BELOW, flop.FAR_STEPS + 1)
        lines += [f"## {result['kit']} {result['cell']}, CLK {result['clock_slew']:g} ns", "",
                  "| pin | side state | Q edge | tCQ at the far lead (ps) | "
                  + " | ".join(f"{lead * 1e9:.3f} ns ({step:+d})" for step, lead in zip(steps, result["leads"]))
                  + f" | at {FIXED_LEAD * 1e9:g} ns | tCQ∞ (ps) |",
                  "|---|---|---|---|" + "---|" * len(result["leads"]) + "---|---|"]
        for row in result["rows"]:
            last = row["tcq"][-1]
            lines.append(f"| {row['pin']} | {row['state'] or '-'} | {row['q_edge']} | {row['tcq'][FAR_BELOW] * ps:.2f} | "
                         + " | ".join(f"{(tcq - last) * ps:+.3f}" for tcq in row["tcq"])
                         + f" | {(row['fixed'] - last) * ps:+.3f} | {row['settled'] * ps:.2f} |")
        lines.append("")
    return "\n".join(lines)
