import argparse
import shlex
import sys

from directrun import gate, grid, library, run, sweep


def pair(text):
    try:
        related, constrained = (float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CLKSLEW,DSLEW") from None
    if related <= 0 or constrained <= 0:
        raise argparse.ArgumentTypeError(f"{text!r}: slews must be positive")
    return related, constrained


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

    command = commands.add_parser("gate", help="judge a library against the direct points")
    command.add_argument("--liberty", required=True)
    command.add_argument("--results", required=True)
    command.add_argument("--cell")
    command.add_argument("--accuracy")

    command = commands.add_parser("criteria", help="check every measured criterion at one point")
    command.add_argument("--results", required=True)
    command.add_argument("--measure", required=True)
    command.add_argument("--point", type=pair, required=True)
    command.add_argument("--accuracy")

    command = commands.add_parser("record", help="record the gate outcome of a library fragment")
    command.add_argument("--fragment", required=True)
    command.add_argument("--results", required=True)
    command.add_argument("--out", required=True)
    command.add_argument("--cell")
    command.add_argument("--accuracy")

    command = commands.add_parser("committed", help="check that every committed fragment has a passing record")
    command.add_argument("--libs", required=True)
    command.add_argument("--records", required=True)
    return top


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
                                       arguments.models, arguments.accuracy)
        except problems as error:
            print(f"direct-run run: {error}", file=sys.stderr)
            return 2
        for point in document["points"]:
            for curve in ("setup", "hold"):
                figures = point[curve]
                shown = ", ".join(f"{name} {gate.ps(figures[name])}" for name in gate.criteria_names[curve]
                                  if isinstance(figures.get(name), float))
                print(f"{point['pin']}/{point['related_pin']} ({point['related_slew']:g}, {point['constrained_slew']:g}) "
                      f"{figures.get('case')}: {shown or 'no figures'}; {figures.get('samples', 0)} samples, "
                      f"{figures.get('transients', 0)} transients"
                      + (f"; failed: {'; '.join(figures['failed'])}" if figures.get("failed") else ""))
        print(f"wrote {target}: {len(document['points'])} points, {len(document['failed'])} failed, "
              f"{document['cpu_seconds']:.1f} CPU seconds")
        return 1 if document["failed"] else 0

    if arguments.command == "gate":
        try:
            passed, lines = gate.judge(arguments.liberty, arguments.results, arguments.cell, arguments.accuracy)
        except problems as error:
            passed, lines = False, [f"error: {error}"]
        return report(lines, passed, "gate")

    if arguments.command == "criteria":
        try:
            passed, lines = gate.compare(arguments.results, arguments.measure, arguments.point, arguments.accuracy)
        except problems as error:
            passed, lines = False, [f"error: {error}"]
        return report(lines, passed, "criteria")

    if arguments.command == "record":
        command = "python -m directrun " + shlex.join(argv if argv is not None else sys.argv[1:])
        passed, lines = gate.record(arguments.fragment, arguments.results, arguments.out, arguments.cell,
                                    arguments.accuracy, command)
        print(f"wrote {arguments.out}")
        return report(lines, passed, "record")

    try:
        passed, lines = gate.committed(arguments.libs, arguments.records)
    except problems as error:
        passed, lines = False, [f"error: {error}"]
    return report(lines, passed, "committed")
