import argparse
import json
import sys
from pathlib import Path

from directrun import gate, grid, library, run, sweep


def pair(text):
    try:
        related, constrained = (float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CLKSLEW,DSLEW") from None
    if related <= 0 or constrained <= 0:
        raise argparse.ArgumentTypeError(f"{text!r}: slews must be positive")
    return related, constrained


def criteria_arguments(command):
    command.add_argument("--results", required=True)
    command.add_argument("--measure", required=True)
    command.add_argument("--point", type=pair, required=True)
    command.add_argument("--accuracy")


def judged_arguments(command, library, out=False):
    """A library, or a fragment, judged against the direct results, as gate, record and verdicts take them."""
    command.add_argument(library, required=True)
    command.add_argument("--results", required=True)
    if out:
        command.add_argument("--out", required=True)
    command.add_argument("--cell")
    command.add_argument("--accuracy")
    command.add_argument("--sides", action="store_true",
                         help="judge the point a third along every side of every cell, not the rule's points")


def parser():
    top = argparse.ArgumentParser(prog="python -m directrun")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("run", help="simulate the direct points of a written library")
    command.add_argument("--liberty", required=True)
    command.add_argument("--cell", required=True)
    command.add_argument("--netlist", required=True)
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--jobs", type=int)
    command.add_argument("--out", default="build/direct")
    command.add_argument("--point", type=pair, action="append", default=[])
    command.add_argument("--models")
    command.add_argument("--accuracy")
    command.add_argument("--sides", action="store_true",
                         help="the point a third along every side of every cell of every table's own grid")

    command = commands.add_parser("gate", help="judge a library against the direct points")
    judged_arguments(command, "--liberty")

    command = commands.add_parser("criteria", help="check every measured criterion at one point")
    criteria_arguments(command)

    command = commands.add_parser("record", help="record the gate outcome of a library fragment")
    judged_arguments(command, "--fragment", out=True)

    command = commands.add_parser("check", help="the gate and the criteria check together, each with its verdict")
    command.add_argument("--liberty", required=True)
    criteria_arguments(command)

    command = commands.add_parser("verdicts", help="write each table's verdict as JSON")
    judged_arguments(command, "--liberty", out=True)

    command = commands.add_parser("committed", help="check that every committed fragment has a passing record")
    command.add_argument("--libs", required=True)
    command.add_argument("--records", required=True)
    return top


placed = {"below": "below the window", "above": "above the window", "undecided": "outside the window, side unknown"}


def report(lines, passed, name):
    for line in lines:
        print(line)
    print(f"direct-run {name}: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


def main(argv=None):
    arguments = parser().parse_args(argv)
    problems = (gate.GateError, library.LibertyError, grid.RuleError, run.RunError, sweep.NetlistError, OSError)

    if arguments.command == "run":
        if arguments.jobs is not None and arguments.jobs < 1:
            print("direct-run run: --jobs must be at least 1", file=sys.stderr)
            return 2
        try:
            target, document = run.run(arguments.liberty, arguments.cell, arguments.netlist, arguments.kit,
                                       arguments.corner, arguments.jobs, arguments.out, arguments.point,
                                       arguments.models, arguments.accuracy, arguments.sides)
        except problems as error:
            print(f"direct-run run: {error}", file=sys.stderr)
            return 2
        for point in document["points"]:
            for curve in ("setup", "hold"):
                figures = point[curve]
                if figures.get("skipped"):
                    continue
                shown = ", ".join(f"{name} {gate.ps(figures[name])}" for name in gate.criteria_names[curve]
                                  if isinstance(figures.get(name), float))
                shape = point["windows"][curve]
                sweep_text = ("full sweep" if shape is None else
                              f"window {shape['low'] * 1e12:.1f} to {shape['high'] * 1e12:.1f} ps by {shape['step'] * 1e12:g} ps")
                if curve == "setup" and shape and point.get("tpcq_table"):
                    sweep_text += " for tpcq alone"
                state = f" {point['state']}" if point.get("levels") else ""
                print(f"{point['pin']}/{point['related_pin']} ({point['related_slew']:g}, {point['constrained_slew']:g}) "
                      f"{figures.get('case')}{state}: {shown or 'no figures'}; {sweep_text}, "
                      f"{figures.get('samples', 0)} samples, "
                      f"{figures.get('transients', 0)} transients"
                      + (f"; {placed[figures['outside']]}" if figures.get("outside") in placed else "")
                      + (f"; failed: {'; '.join(figures['failed'])}" if figures.get("failed") else ""))
            if point.get("first_run"):
                first = point["first_run"]
                how = "the finest setup step" if first["setup_sweep"] == "finest" else "a full setup sweep"
                sides = "".join(f" ({curve} {placed[side]})" for curve, side in first.get("outside", {}).items()
                                if side in placed)
                print(f"  measured again with {how}{sides}, after: "
                      f"{'; '.join(first['failed']['setup'] + first['failed']['hold'])}")
        print(f"wrote {target}: {len(document['points'])} points, {len(document['failed'])} failed, "
              f"{document['transients']} transients, {document['reused_points']} points read from the logs of an "
              f"earlier run with the same decks, {document['cpu_seconds']:.1f} CPU seconds")
        return 1 if document["failed"] else 0

    if arguments.command == "gate":
        try:
            passed, lines = gate.judge(arguments.liberty, arguments.results, arguments.cell, arguments.accuracy,
                                       arguments.sides)
        except problems as error:
            passed, lines = False, [f"error: {error}"]
        return report(lines, passed, "gate")

    if arguments.command == "criteria":
        try:
            passed, lines = gate.compare(arguments.results, arguments.measure, arguments.point, arguments.accuracy)
        except problems as error:
            passed, lines = False, [f"error: {error}"]
        return report(lines, passed, "criteria")

    if arguments.command == "check":
        try:
            passed, lines = gate.judge(arguments.liberty, arguments.results, None, arguments.accuracy)
        except problems as error:
            passed, lines = False, [f"error: {error}"]
        gate_status = report(lines, passed, "gate")
        try:
            passed, lines = gate.compare(arguments.results, arguments.measure, arguments.point, arguments.accuracy)
        except problems as error:
            passed, lines = False, [f"error: {error}"]
        return report(lines, passed, "criteria") or gate_status

    if arguments.command == "verdicts":
        try:
            found = gate.table_verdicts(arguments.liberty, arguments.results, arguments.cell, arguments.accuracy,
                                        arguments.sides)
        except problems as error:
            print(f"direct-run verdicts: {error}", file=sys.stderr)
            return 2
        if not found:
            print("direct-run verdicts: no table was judged", file=sys.stderr)
            return 2
        tables = [{"pin": pin, "related_pin": related, "timing_type": kind, "constraint": name, **verdict}
                  for (pin, related, kind, name), verdict in sorted(found.items())]
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(json.dumps(tables, indent=1) + "\n")
        for table in tables:
            print(f"{table['pin']}/{table['related_pin']}/{table['timing_type']}/{table['constraint']}: "
                  f"{'pass' if table['passed'] else 'FAIL'}")
        return 0

    if arguments.command == "record":
        try:
            passed, lines = gate.record(arguments.fragment, arguments.results, arguments.out, arguments.cell,
                                        arguments.accuracy, arguments.sides)
            print(f"wrote {arguments.out}")
        except (gate.GateError, OSError) as error:
            passed, lines = False, [f"error: {error}; no record was written"]
        return report(lines, passed, "record")

    try:
        passed, lines = gate.committed(arguments.libs, arguments.records)
    except problems as error:
        passed, lines = False, [f"error: {error}"]
    return report(lines, passed, "committed")
