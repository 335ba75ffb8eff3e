import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from . import kit as kit_stage
from . import committed, compare, figures, liberty, measure, model, refine, twins
from .flop import LARGEST_STEP

ROOT = Path(__file__).resolve().parent.parent

# what each scope characterises: kit, corner and cells; the sample is rebuilt on every landing,
# the full scope is the batch job whose libraries are committed under libs/
SCOPES = {
    "sample": {"out": "build/sample", "measure": "build/sample/measure", "direct": "build/direct",
               "reports": "build/sample/reports", "stages": "kit,measure,model,compare",
               "runs": [("hd", "tt_025C_1v80", ["sky130_fd_sc_hd__dfxtp_1"]),
                        ("hdll", "tt_025C_1v80", ["sky130_fd_sc_hdll__dfrtp_4"])]},
    "full": {"out": "libs", "measure": "build/measure", "direct": "build/direct-full",
             "reports": "reports", "stages": "kit,measure,model,compare,direct",
             "runs": [("hd", "tt_025C_1v80", ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4",
                                               "sky130_fd_sc_hd__sdfrtp_1"]),
                      ("hdll", "tt_025C_1v80", ["sky130_fd_sc_hdll__dfrtp_4"])]},
}


# stages in the order a run takes them
STAGES = ("kit", "measure", "model", "direct", "compare")


# the folders whose code makes every figure and record; a record names the commit they come from
CODE = ("slipwindow", "directrun", "decks")


def changed_code(root=ROOT):
    """Files of the code folders that differ from HEAD or are not committed, or None where git
    cannot tell."""
    try:
        lines = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", *CODE], cwd=root,
                               capture_output=True, text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return None
    return [line[3:] for line in lines if not line[3:].endswith(".pyc") and "__pycache__" not in line]


def commit(root=ROOT):
    """HEAD, with "+changes" where the code folders differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    changed = changed_code(root)
    if changed is None:
        return "unknown"
    return head + ("+changes" if changed else "")


def run(arguments):
    scope = SCOPES[arguments.scope]
    workers = arguments.jobs or len(os.sched_getaffinity(0))
    named = (arguments.stages or scope["stages"]).split(",")
    unknown = [stage for stage in named if stage not in STAGES]
    if unknown:
        print(f"slipwindow: unknown stage {', '.join(map(repr, unknown))}; the stages are {', '.join(STAGES)}",
              file=sys.stderr)
        return 2
    stages = set(named)
    try:
        refine.rule_of()
    except refine.RefineError as error:
        print(f"slipwindow: {error}", file=sys.stderr)
        return 2
    arguments.commit = commit()
    clean = arguments.commit != "unknown" and not arguments.commit.endswith("+changes")
    if arguments.scope == "full" and stages - {"kit"} and not clean:
        changed = changed_code() or []
        print(f"slipwindow: the full scope writes committed records, and they must name the commit of the code that "
              f"made them; {', '.join(CODE)} differ from commit {arguments.commit.split('+')[0]} "
              f"({', '.join(changed[:5]) or 'git cannot tell'}{' and more' if len(changed) > 5 else ''})",
              file=sys.stderr)
        return 2
    status = 0
    runs = [run for run in scope["runs"] if not arguments.kits or run[0] in arguments.kits.split(",")]
    if not runs:
        print(f"slipwindow: the {arguments.scope} scope has no kit {arguments.kits}", file=sys.stderr)
        return 2
    for kit_name, corner, scope_cells in runs:
        cells = [cell for cell in scope_cells if not arguments.cells or cell in arguments.cells.split(",")]
        if not cells:
            continue
        arguments.scope_cells = scope_cells
        for path, stage in inputs(scope, stages, kit_name, corner, cells):
            if not path.is_file():
                print(f"slipwindow: {path.relative_to(ROOT)} is missing; run the {stage} stage first", file=sys.stderr)
                return 2
        kit_file = ROOT / "build" / "kit" / kit_name / f"{corner}.json"
        if "kit" in stages:
            started = time.time()
            try:
                kit_stage.run(kit_name, corner, cells, out_root=str(ROOT / "build" / "kit"))
            except kit_stage.KitError as error:
                print(f"slipwindow: {error}", file=sys.stderr)
                return 2
            print(f"kit {kit_name} {corner}: {time.time() - started:.1f} s", flush=True)
        kit = json.loads(kit_file.read_text()) if stages & {"measure", "model", "direct"} else None
        results = {}
        for cell in cells:
            measured = ROOT / scope["measure"] / kit_name / corner / f"{cell}.json"
            if "measure" in stages:
                grids = None
                if arguments.scope == "sample":
                    try:
                        grids = committed.grids(ROOT / "libs" / kit_name / corner / f"{cell}.lib", cell)
                    except committed.CommittedError as error:
                        print(f"slipwindow: {error}", file=sys.stderr)
                        return 2
                try:
                    pairs = twin_pairs(kit, cell) if arguments.scope == "full" else ()
                    result = measure.run(kit_file, cell, ROOT / scope["measure"], workers, LARGEST_STEP[kit["process"]],
                                         grids=grids, twins=pairs,
                                         run_name=f"slipwindow run --scope {arguments.scope} at commit {arguments.commit}")
                except (measure.MeasureError, kit_stage.KitError, twins.TwinError, refine.RefineError) as error:
                    print(f"slipwindow: {error}", file=sys.stderr)
                    return 2
                for line in measure.summary(result):
                    print(line, flush=True)
            if stages & {"model", "direct", "compare"}:
                results[cell] = json.loads(measured.read_text())
        folder = ROOT / scope["out"] / kit_name / corner
        if "model" in stages:
            write_library(kit, results, folder, arguments, scope_cells)
        if "direct" in stages:
            for cell in cells:
                measured = ROOT / scope["measure"] / kit_name / corner / f"{cell}.json"
                if direct_stage(kit, cell, folder, ROOT / scope["direct"], workers, measured, results, arguments):
                    print(f"direct {kit_name} {corner} {cell}: FAIL", flush=True)
                    status = 1
        if "compare" in stages:
            reports = ROOT / scope["reports"]
            reports.mkdir(parents=True, exist_ok=True)
            for cell, measured in results.items():
                record = folder / f"{cell}.figures.json"
                try:
                    figures.write(record, figures.record(measured, f"slipwindow run --scope {arguments.scope}",
                                                         arguments.commit))
                    figures.read(record)
                except figures.FiguresError as error:
                    print(f"slipwindow: {cell}: {error}", file=sys.stderr)
                    return 2
                print(f"compare {kit_name} {corner} {cell}: {record.relative_to(ROOT)}", flush=True)
                out = reports / f"criteria_{kit_name}_{corner}_{cell}.md"
                out.write_text(compare.report(kit_name, corner, measured, f"slipwindow run --scope {arguments.scope}"))
                print(f"compare {kit_name} {corner} {cell}: {out.relative_to(ROOT)}", flush=True)
    return status


def inputs(scope, stages, kit_name, corner, cells):
    """The files that the named stages read and none of them writes, each with the stage that
    writes it: the kit output, the measure output of every cell, and the library and fragments
    that the direct stage judges."""
    found = []
    if stages & {"measure", "model", "direct"} and "kit" not in stages:
        found.append((ROOT / "build" / "kit" / kit_name / f"{corner}.json", "kit"))
    if stages & {"model", "direct", "compare"} and "measure" not in stages:
        found += [(ROOT / scope["measure"] / kit_name / corner / f"{cell}.json", "measure") for cell in cells]
    if "direct" in stages and "model" not in stages:
        folder = ROOT / scope["out"] / kit_name / corner
        found += [(folder / f"{name}.lib", "model") for name in (*cells, corner)]
    return found


def twin_pairs(kit, cell):
    """The slew pairs of an hdll cell at the physical slews of its hd twin's constraint index, which
    the full scope measures for the twin table alone; none for any other cell."""
    hd_cell = twins.hd_cell_of(cell) if kit["kit"] == "hdll" else None
    if hd_cell is None:
        return ()
    hd = kit_stage.read_cell("hd", kit["corner"], hd_cell)
    return twins.twin_pairs(hd["constraints"][0], kit_stage.read_header("hd", kit["corner"]), kit["header"])


# passes of the full scope's direct stage: a pass that leaves a table out is followed by one on
# the fragment written without it
DIRECT_PASSES = 2

def directrun(*arguments):
    return subprocess.run([sys.executable, "-m", "directrun", *map(str, arguments)], cwd=ROOT).returncode


def direct_stage(kit, cell, folder, out, workers, measured, results, arguments):
    """The independent direct runs a third along every side of every cell of each written table's
    grid, where no refinement round measured. A table with a point that misses its bound, or that
    has no direct figure, is left out, the fragment is written again without it and judged again;
    the passing outcome is recorded with the fragment's hash under reports/direct/, which CI holds
    every committed fragment to."""
    fragment = folder / f"{cell}.lib"
    name = f"{kit['kit']}_{kit['corner']}_{cell}"
    direct = out / kit["kit"] / kit["corner"] / f"{cell}.json"
    verdicts = out / kit["kit"] / kit["corner"] / f"{cell}.verdicts.json"
    if not fragment.exists():
        print(f"direct {cell}: no fragment was written", flush=True)
        return 1
    if not measured.is_file():
        print(f"direct {cell}: no measure output at {measured}", flush=True)
        return 1
    for _ in range(DIRECT_PASSES):
        if not fragment.exists():
            print(f"direct {cell}: no fragment was written", flush=True)
            return 1
        # a results file left by an earlier pass must never be judged in place of this one; exit 1
        # (some points failed) goes on to the verdicts, which leave those tables out
        direct.unlink(missing_ok=True)
        status = directrun("run", "--liberty", folder / f"{kit['corner']}.lib", "--cell", cell, "--netlist",
                           kit["cells"][cell]["netlist"], "--kit", kit["kit"], "--corner", kit["corner"],
                           "--jobs", workers, "--out", out, "--sides")
        if status not in (0, 1) or not direct.is_file():
            print(f"direct {cell}: the direct runs did not run (exit {status})", flush=True)
            return 1
        if directrun("verdicts", "--liberty", fragment, "--results", direct, "--out", verdicts, "--sides"):
            return 1
        failing = [table for table in json.loads(verdicts.read_text()) if not table["passed"]]
        if not failing:
            return directrun("record", "--fragment", fragment.relative_to(ROOT), "--results", direct.relative_to(ROOT),
                             "--out", Path("reports") / "direct" / f"{name}.json", "--sides")
        document = json.loads(measured.read_text())
        for table in failing:
            constraint = next(entry for entry in document["constraints"] if entry["pin"] == table["pin"])
            why = (f"direct runs a third along the sides of its grid: worst error {table['error'] * 1e12:.2f} ps, "
                   f"bound {table['bound'] * 1e12:.2f} ps" if table["error"] is not None
                   else "direct runs a third along the sides of its grid")
            if table["unresolved"]:
                why += f"; {table['unresolved']} points with no direct figure"
            constraint.setdefault("left_out", {}).setdefault(f"{table['timing_type']} {table['constraint']}", []).append(why)
            print(f"direct {cell} {table['timing_type']} {table['constraint']}: left out, {why}", flush=True)
        measured.write_text(json.dumps(document, indent=1) + "\n")
        results[cell] = document
        write_library(kit, results, folder, arguments, getattr(arguments, "scope_cells", None))
    print(f"direct {cell}: tables still failing after {DIRECT_PASSES} passes", flush=True)
    return 1


def write_library(kit, results, folder, arguments, cells=None):
    """Each measured cell's fragment, and the library of the kit and corner from the fragments of
    every cell of the scope: a cell not measured in this run keeps the fragment already written,
    and one without a fragment is left out."""
    folder.mkdir(parents=True, exist_ok=True)
    fragments = []
    left_out = []
    for cell in cells or list(results):
        if cell not in results:
            # a cell left out for a measured miss has no fragment; signoff's liberty check lists it
            kept = folder / f"{cell}.lib"
            if not kept.is_file():
                left_out.append(f"{cell}: no fragment in {kept.parent.relative_to(ROOT)}")
                continue
            fragments.append(kept.read_text())
            continue
        measured = results[cell]
        if measured.get("failed"):
            # a fragment from an earlier run must not stand beside a library that leaves the cell out
            (folder / f"{cell}.lib").unlink(missing_ok=True)
            left_out.append(f"{cell}: {len(measured['failed'])} failed measurements")
            continue
        text = liberty.fragment(kit, cell, measured)
        (folder / f"{cell}.lib").write_text(text)
        fragments.append(text)
        for table, reasons in liberty.left_out(measured).items():
            left_out.append(f"{cell} {table}: " + "; ".join(reasons))
    command = f"slipwindow run --scope {arguments.scope}"
    provenance = [f"slipwindow_{kit['kit']}_{kit['corner']}: written by '{command}' at commit {arguments.commit}",
                  "from the project's own ngspice runs; no table is taken from the kit's Liberty"]
    library = folder / f"{kit['corner']}.lib"
    library.write_text(liberty.library(kit, fragments, provenance))
    print(f"model {kit['kit']} {kit['corner']}: {library.relative_to(ROOT)} with {len(fragments)} cells", flush=True)
    for line in left_out:
        print(f"  left out: {line}", flush=True)


def converge(arguments):
    from . import converge as test
    if arguments.far:
        return converge_far(arguments, test)
    steps = [float(step) for step in arguments.steps.split(",")]
    kit_file = ROOT / "build" / "kit" / arguments.kit / f"{arguments.corner}.json"
    result = test.run(kit_file, arguments.cell, steps, ROOT / "build" / "run" / "converge", len(steps))
    out = ROOT / "reports" / f"convergence_{arguments.kit}_{arguments.corner}.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text(test.report(result))
    print(out.read_text())
    return 0


def converge_far(arguments, test):
    """tCQ far from the clock at the slowest clock ramp of every cell of the full scope at the
    corner, from the kit stage's output."""
    kits = []
    for kit_name, corner, cells in SCOPES["full"]["runs"]:
        if corner != arguments.corner:
            continue
        kit_file = ROOT / "build" / "kit" / kit_name / f"{corner}.json"
        if not kit_file.is_file():
            print(f"slipwindow: {kit_file.relative_to(ROOT)} is missing; run the kit stage first", file=sys.stderr)
            return 2
        kit = json.loads(kit_file.read_text())
        missing = [cell for cell in cells if cell not in kit["cells"]]
        if missing:
            print(f"slipwindow: the kit stage's output has no {', '.join(missing)}; run the kit stage of the full "
                  "scope first", file=sys.stderr)
            return 2
        kits.append((kit, cells, {cell: twin_pairs(kit, cell) for cell in cells}))
    if not kits:
        print(f"slipwindow: the full scope has no corner {arguments.corner}", file=sys.stderr)
        return 2
    results = test.far_run(kits, LARGEST_STEP, ROOT / "build" / "run", arguments.jobs or len(os.sched_getaffinity(0)))
    out = ROOT / "reports" / f"far_lead_{arguments.corner}.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text(test.far_report(results, arguments.corner, commit()))
    print(out.read_text())
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["medians"]:
        from . import medians
        return medians.main(argv[1:])
    if argv[:1] == ["report"]:
        from . import report
        return report.main(argv[1:])
    parser = argparse.ArgumentParser(prog="slipwindow")
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="characterise a scope: kit, measure and model stages")
    runner.add_argument("--scope", choices=sorted(SCOPES), default="sample")
    runner.add_argument("--stages", help="default: kit,measure,model,compare, and direct for the full scope")
    runner.add_argument("--jobs", type=int, default=0, help="worker processes (default: the core count)")
    runner.add_argument("--kits", help="only these kits of the scope, comma-separated (default: all)")
    runner.add_argument("--cells", help="only these cells of the scope, comma-separated; the library keeps the "
                                        "fragments already written of the others (default: all)")
    commands.add_parser("medians", help="each cell's median error against its kit, from signoff's reference check")
    commands.add_parser("report", help="findings, twin table and histograms from the figure records, with no simulation")
    converger = commands.add_parser("converge", help="the largest time step's convergence test")
    converger.add_argument("--kit", default="hd")
    converger.add_argument("--corner", default="tt_025C_1v80")
    converger.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    converger.add_argument("--steps", default="4e-12,2e-12,1e-12,0.5e-12")
    converger.add_argument("--far", action="store_true", help="tCQ far from the clock at the slowest clock ramp "
                                                             "of every cell of the full scope, not the time step")
    converger.add_argument("--jobs", type=int, default=0, help="worker processes for --far (default: the core count)")
    arguments = parser.parse_args(argv)
    if arguments.command == "run":
        return run(arguments)
    if arguments.command == "converge":
        return converge(arguments)
    return 2


if __name__ == "__main__":
    sys.exit(main())
