import functools
import hashlib
import json
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from directrun import figures

deck_file = Path(__file__).resolve().parent.parent / "decks" / "direct.sp"

# timeline of one transient, seconds
lead = 50e-12
quick = 100e-12
gap = 300e-12
margin = 700e-12
late = 300e-12

# a run ends settle after the later of the clock's threshold crossing and the end of D's ramp; in
# 2697 samples of dfxtp_1 Q's last crossing came at most 279 ps after that point, and the end of a
# run changes no earlier time point, so no figure moves with it
settle = 800e-12

# search: the setup slope needs the fine step, and tpcq read from it sets the hold figure
# through a shallow crossing, which the coarser hold step resolves as well
steps = {"setup": 1e-12, "hold": 2e-12}
limit = 200

# the setup sweep ends within 1 % of tCQ-infinity, or once its slope is above -0.1, because tCQ
# stays a few per cent high for as long as D still moves at the clock edge (up to half a D ramp)
relax = 1.01
flat = 0.1

# 2 ps moves setup by 0.01 ps, tpcq by 0.05 ps and hold by 0.2 ps against 1 ps, at 60 % of the cost.
# ngspice-45 stops now and then with "timestep too small" at a PWL corner (seen with 1 ps and
# 1.01 ps), so such a transient is run once more at the fallback limit
largest = 2.01e-12
fallback = 1.97e-12

# a completed ngspice-45 transient ends within 2e-24 s of its stop, and one that stopped with "timestep
# too small" has been seen to end 6e-18 s short of it, so only a run that ends this close is complete
shortfall = 1e-21

# a held pin may stray from its level by this share of the swing, as the capture test allows Q
stray = 0.1

fatal = re.compile(r"timestep too small|singular matrix|error on line|could not find|unknown subckt"
                   r"|fatal|no such vector|cannot open|not found|aborted", re.IGNORECASE)


class DeckTemplate(Template):
    delimiter = "@"


class NetlistError(Exception):
    pass


def subcircuit(path, cell):
    lines = Path(path).read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = number
            break
    if start is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    block = []
    for line in lines[start:]:
        block.append(line)
        if line.split() and line.split()[0].lower() == ".ends":
            break
    else:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    header = block[0].split()[2:]
    for line in block[1:]:
        if not line.startswith("+"):
            break
        header += line[1:].split()
    ports = [word for word in header if "=" not in word]
    return "\n".join(block) + "\n", ports


@dataclass
class Case:
    name: str
    first: str
    before: str
    after: str
    data_edge: str


cases = {
    "rise": (Case("setup_rise", "low", "low", "high", "rise"), Case("hold_fall", "low", "high", "low", "fall")),
    "fall": (Case("setup_fall", "high", "high", "low", "fall"), Case("hold_rise", "high", "low", "high", "rise")),
}


@dataclass
class Window:
    centre: float
    half: float
    step: float
    bound: float = None

    @property
    def reach(self):
        return math.ceil(self.half / self.step - 1e-9)

    @property
    def low(self):
        return self.centre - self.reach * self.step

    @property
    def high(self):
        return self.centre + self.reach * self.step

    @property
    def count(self):
        return 2 * self.reach + 1


@dataclass
class Job:
    name: str
    folder: str
    cell: str
    corner: str
    models: str
    section: str
    netlist: str
    temperature: float
    supplies: dict
    power: float
    ground: float
    related_pin: str
    pin: str
    output: str
    load: float
    related_slew: float
    constrained_slew: float
    q_edge: str
    clock_ramp: float
    data_ramps: dict
    input_threshold: dict
    output_threshold: dict
    runs: tuple = (True, True)
    windows: tuple = (None, None)
    held: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    edge: str = None

    @property
    def setup_edge(self):
        return self.edge or self.q_edge

    def expected(self):
        """The voltage each held pin must keep: its side level, or for a clear or preset its own source."""
        missing = [pin for pin in self.levels if pin not in self.held]
        if missing:
            raise NetlistError(f"{', '.join(missing)} of {self.cell} has a side level and no source to hold it")
        return {pin: (self.power if self.levels[pin] else self.ground) if pin in self.levels else voltage
                for pin, voltage in self.held.items()}

    def step(self, index):
        window = self.windows[index]
        return window.step if window else steps[("setup", "hold")[index]]

    @property
    def transients(self):
        return sum(window.count if window else limit for run, window in zip(self.runs, self.windows) if run)


@dataclass
class Curve:
    case: str
    samples: list = field(default_factory=list)
    lo: float = None
    abort: str = None
    ended: bool = False
    retries: int = 0


def fraction(edge, percent):
    return percent / 100 if edge == "rise" else 1 - percent / 100


def number(value):
    return f"{value:.12g}"


def values_of(numbers):
    # compose reads "-1 -2" as one difference, so every value is bracketed
    return " ".join(f"({number(value)})" for value in numbers)


def render(job):
    _, ports = subcircuit(job.netlist, job.cell)
    swing = job.power - job.ground
    level = {"low": job.ground, "high": job.power}
    pair = cases[job.setup_edge]
    expected = job.expected()
    ramps = [job.data_ramps[case.data_edge] for case in pair]
    fractions = [fraction(case.data_edge, job.input_threshold[case.data_edge]) for case in pair]

    tearly = lead + quick + gap
    early = tearly + quick + 10e-12
    tfall = tearly + quick + 100e-12
    tcs = early + max(ramps) + margin
    tce = tcs + job.clock_ramp
    tc = tcs + job.clock_ramp * job.input_threshold["rise"] / 100
    latest = tce + late

    fars = [tc - (early + fractions[0] * ramps[0]), latest + fractions[1] * ramps[1] - tc]
    fails = [tc - (latest + fractions[0] * ramps[0]), early + fractions[1] * ramps[1] - tc]

    clockwave = [(0, job.ground), (lead, job.ground), (lead + quick, job.power), (tfall, job.power),
                 (tfall + quick, job.ground), (tcs, job.ground), (tce, job.power)]

    nodes = []
    for port in ports:
        if port in job.supplies or port in job.held or port in (job.related_pin, job.pin, job.output):
            nodes.append(port)
        else:
            raise NetlistError(f"port {port} of {job.cell} is neither a supply, a held clear or preset, "
                               f"nor {job.related_pin}, {job.pin} or {job.output}")
    for needed in (job.related_pin, job.pin, job.output, *job.held):
        if needed not in ports:
            raise NetlistError(f"{job.cell} has no port {needed}")
    driven = [name for name in job.held if name in job.supplies or name in (job.related_pin, job.pin, job.output)]
    if driven:
        raise NetlistError(f"{', '.join(driven)} of {job.cell} cannot be held, because the deck drives it already")

    target = level["high"] if job.q_edge == "rise" else level["low"]
    stored = level["low"] if job.q_edge == "rise" else level["high"]
    values = {
        "cell": job.cell,
        "corner": job.corner,
        "pair": f"{job.related_pin} {number(job.related_slew)}, {job.pin} {number(job.constrained_slew)} "
                f"{job.setup_edge}, q {job.q_edge}" + "".join(f", {pin} {level}" for pin, level in job.levels.items()),
        "models": job.models,
        "section": job.section,
        "netlist": "cell.spice",
        "temperature": number(job.temperature),
        "tc": number(tc),
        "tearly": number(tearly),
        "quick": number(quick),
        "supplies": "\n".join(f"vsupply{index} {name} 0 {number(voltage)}"
                              for index, (name, voltage) in enumerate(job.supplies.items())),
        "held": "\n".join(f"vheld{index} {name} 0 {number(voltage)}"
                           for index, (name, voltage) in enumerate(job.held.items())),
        "clock": job.related_pin,
        "clockwave": " ".join(f"{number(time)} {number(voltage)}" for time, voltage in clockwave),
        "data": job.pin,
        "output": job.output,
        "ports": " ".join(nodes),
        "load": number(job.load),
        "firsts": values_of(level[case.first] for case in pair),
        "befores": values_of(level[case.before] for case in pair),
        "afters": values_of(level[case.after] for case in pair),
        "ramps": values_of(ramps),
        "fractions": values_of(fractions),
        "fars": values_of(fars),
        "fails": values_of(fails),
        "dthresholds": values_of(job.ground + swing * job.input_threshold[case.data_edge] / 100 for case in pair),
        "qtargets": values_of([target, target]),
        "qstores": values_of([stored, stored]),
        "swing": number(swing),
        "qthreshold": number(job.ground + swing * job.output_threshold[job.q_edge] / 100),
        "cthreshold": number(job.ground + swing * job.input_threshold["rise"] / 100),
        "tcs": number(tcs),
        "tce": number(tce),
        "settle": number(settle),
        "runs": values_of(1 if run else 0 for run in job.runs),
        "windows": values_of(0 if window is None else 1 for window in job.windows),
        "lows": values_of(0 if window is None else window.low for window in job.windows),
        "counts": values_of(0 if window is None else window.count for window in job.windows),
        "steps": values_of(job.step(index) for index in range(2)),
        "limit": str(limit),
        "relax": number(relax),
        "flat": number(flat),
        "pushout": number(figures.pushout),
        "largest": number(largest),
        "fallback": number(fallback),
        "shortfall": number(shortfall),
        "heldstate": "\n".join(f"let held{side}{index} = -1" for index in range(len(expected))
                                for side in ("low", "high")),
        "heldreads": "\n".join(f"    let held{side}{index} = vec{extreme}(v({pin}))"
                                for index, pin in enumerate(expected)
                                for side, extreme in (("low", "min"), ("high", "max"))),
        "heldnames": "".join(f" heldlow{index} heldhigh{index}" for index in range(len(expected))),
        "heldchecks": "".join(
            f"\n    * held pin {pin}\n"
            f"    if (abs(heldlow{index} - {number(voltage)}) > {number(stray)}*swing) | "
            f"(abs(heldhigh{index} - {number(voltage)}) > {number(stray)}*swing)\n"
            f"      echo \"abort the held pin {pin} left its level of {number(voltage)} V\"\n"
            f"      break\n"
            f"    end\n" for index, (pin, voltage) in enumerate(expected.items())),
    }
    return DeckTemplate(deck_file.read_text()).substitute(values)


def parse(log, edge):
    curves = [Curve(case.name) for case in cases[edge]]
    errors = []
    pending = []
    current = None
    sample = None
    expect_lo = False
    finished = False
    for line in log.splitlines():
        stripped = line.strip()
        if stripped == "retry" and current is not None:
            current.retries += 1
            pending = []
            continue
        if fatal.search(stripped):
            pending.append(stripped)
            continue
        if stripped in ("sample", "run end") or stripped.startswith("curve "):
            errors.extend(pending)
            pending = []
        match = re.fullmatch(r"curve (\d) (begin|end)", stripped)
        if match:
            current = curves[int(match.group(1))]
            current.ended = match.group(2) == "end"
            sample = None
            continue
        if stripped == "run end":
            finished = True
            continue
        if stripped.startswith("abort ") and current is not None:
            current.abort = stripped[len("abort "):]
            continue
        if stripped == "sample" and current is not None:
            sample = {}
            current.samples.append(sample)
            continue
        if stripped == "dense from lo":
            expect_lo = True
            continue
        match = re.fullmatch(r"(?:\w+\.)?(\w+) = (\S+)", stripped)
        if match:
            try:
                name, value = match.group(1), float(match.group(2))
            except ValueError:
                errors.append(f"unreadable line in the log: {stripped}")
                continue
            if expect_lo and name == "lo":
                current.lo = value
                expect_lo = False
            elif sample is not None:
                sample[name] = value
    errors.extend(pending)
    if not finished:
        errors.append("ngspice ended before the run was done")
    return curves, errors


def captured(sample, target, swing, single):
    good = abs(sample["qend"] - target) < 0.1 * swing
    if single and sample["secondcross"] > 0:
        good = False
    return good


def samples_of(curve, setup, target, swing):
    single = not setup
    keyed = []
    for sample in curve.samples:
        needed = ("phase", "x", "clockcross", "datacross", "outcross", "secondcross", "qend", "ok")
        if any(name not in sample for name in needed):
            raise figures.Unresolved("a sample line is incomplete")
        good = captured(sample, target, swing, single)
        if good != (sample["ok"] > 0):
            raise figures.Unresolved(f"the deck and the reader disagree on capture at x = {sample['x']:.6g}")
        if setup:
            x = sample["clockcross"] - sample["datacross"]
        else:
            x = sample["datacross"] - sample["clockcross"]
        tcq = sample["outcross"] - sample["clockcross"] if good else None
        keyed.append((int(sample["phase"]), sample["x"], x, tcq, good))
    return keyed


def dense_of(keyed, lo, step):
    if lo is None:
        raise figures.Unresolved("the bisection never narrowed to the dense step")
    starts = [entry for entry in keyed if entry[0] in (1, 2) and abs(entry[1] - lo) <= 1e-2 * step]
    if not starts:
        raise figures.Unresolved("the sample at the start of the dense sweep is missing")
    dense = [starts[-1]] + [entry for entry in keyed if entry[0] == 3]
    x = np.array([entry[2] for entry in dense])
    if len(x) > 1 and np.max(np.abs(np.diff(x) - step)) > 1e-2 * step:
        raise figures.Unresolved("the dense samples are not evenly spaced")
    return x, [entry[3] for entry in dense], [entry[4] for entry in dense]


def window_of(keyed, window):
    samples = [entry for entry in keyed if entry[0] == 4]
    if len(samples) != window.count:
        raise figures.Unresolved(f"the window has {len(samples)} samples, not {window.count}")
    x = np.array([entry[2] for entry in samples])
    if np.max(np.abs(np.diff(x) - window.step)) > 1e-2 * window.step:
        raise figures.Unresolved("the window's samples are not evenly spaced")
    return x, [entry[3] for entry in samples], [entry[4] for entry in samples]


def far_of(keyed):
    far = [entry for entry in keyed if entry[0] == 0]
    if not far or not far[0][4]:
        raise figures.Unresolved("the far sample does not capture")
    return far[0][3]


def trace(x, tcq):
    return [[float(a), None if b is None else float(b)] for a, b in zip(x, tcq)]


def coarse(result, setup_samples, hold_samples, tpcq, windows):
    """A setup step coarser than the finest must not move the hold, through tpcq, by a tenth of its bound."""
    hold = result["hold"]
    try:
        error = figures.tpcq_error(*setup_samples)
        shift = figures.hold_shift(*hold_samples, tpcq, windows[1].step, error)
    except figures.Unresolved as reason:
        hold["failed"].append(f"the {windows[0].step * 1e12:g} ps setup step leaves the hold's "
                              f"dependence on tpcq unknown ({reason})")
        result["again"] = "finest"
        return
    result["setup"]["tpcq_error"] = error
    hold["tpcq_shift"] = shift
    if shift > windows[1].bound / 10:
        hold["failed"].append(f"tpcq from the {windows[0].step * 1e12:g} ps setup step can move the hold by "
                              f"{shift * 1e12:.2f} ps, over a tenth of its bound")
        result["again"] = "finest"


def strays(curve, expected, swing):
    """Why a held pin fails the curve: a sample without its level, or one that left it."""
    found = []
    for index, (pin, voltage) in enumerate(expected.items()):
        for sample in curve.samples:
            low, high = sample.get(f"heldlow{index}"), sample.get(f"heldhigh{index}")
            if low is None or high is None:
                found.append(f"a sample has no level of the held pin {pin}")
                break
            worst = max(abs(low - voltage), abs(high - voltage))
            if worst > stray * swing:
                found.append(f"the held pin {pin} strayed {worst:.3g} V from its level of {voltage:g} V "
                             f"at x = {sample.get('x', math.nan) * 1e12:.2f} ps")
                break
    return found


def evaluate(curves, errors, swing, target, windows=(None, None), runs=(True, True), expected=None):
    setup_curve, hold_curve = curves
    result = {}
    for key, curve, running in zip(("setup", "hold"), curves, runs):
        result[key] = {"case": curve.case, "failed": []}
        if not running:
            result[key]["skipped"] = True
            continue
        result[key]["transients"] = len(curve.samples)
        result[key]["retries"] = curve.retries
        if errors:
            result[key]["failed"].extend(errors)
        result[key]["failed"].extend(strays(curve, expected or {}, swing))
        if curve.abort:
            result[key]["failed"].append(curve.abort)
        elif not curve.ended:
            result[key]["failed"].append("the curve did not finish")

    setup = result["setup"]
    tpcq = tcq_inf = setup_samples = None
    try:
        keyed = samples_of(setup_curve, True, target, swing)
        if windows[0]:
            x, tcq, good = window_of(keyed, windows[0])
        else:
            x, tcq, good = dense_of(keyed, setup_curve.lo, steps["setup"])
        setup_samples = (x, tcq, good)
        setup["samples"] = len(x)
        setup["trace"] = trace(x, tcq)
        if not setup["failed"]:
            if windows[0]:
                setup.update(figures.window_setup(x, tcq, good, windows[0].step))
            else:
                setup.update(figures.setup_figures(x, tcq, good, far_of(keyed)))
                tcq_inf = setup["tcq_inf"]
            tpcq = setup["tpcq"]
    except figures.Unresolved as reason:
        setup["failed"].append(str(reason))
        if reason.side:
            setup["outside"] = reason.side

    hold = result["hold"]
    if not runs[1]:
        return result
    if windows[0] and windows[1] and setup["failed"]:
        result["again"] = "full"
    try:
        keyed = samples_of(hold_curve, False, target, swing)
        if windows[1]:
            x, tcq, good = window_of(keyed, windows[1])
        else:
            x, tcq, good = dense_of(keyed, hold_curve.lo, steps["hold"])
        hold["samples"] = len(x)
        hold["trace"] = trace(x, tcq)
        if not hold["failed"]:
            if tpcq is None:
                hold["failed"].append("no tpcq from the setup curve, so no Weste-Harris hold")
            elif windows[1]:
                hold.update(figures.window_hold(x, tcq, good, tpcq, windows[1].step))
                if windows[0] and windows[0].step > steps["setup"] * (1 + 1e-6):
                    coarse(result, setup_samples, (x, tcq, good), tpcq, windows)
            else:
                hold["tcq_far"] = float(far_of(keyed))
                hold.update(figures.hold_figures(x, tcq, good, tpcq, tcq_inf))
    except figures.Unresolved as reason:
        hold["failed"].append(str(reason))
        if reason.side:
            hold["outside"] = reason.side

    # tpcq from a coarse setup step may have put the hold at its window's edge
    coarse_step = windows[0] and windows[0].step > steps["setup"] * (1 + 1e-6)
    if coarse_step and tpcq is not None and hold["failed"] and "again" not in result:
        result["again"] = "finest"
    return result


spiceinit = "set ngbehavior=hsa\nset ng_nomodcheck\n"


@functools.lru_cache(maxsize=8)
def file_digest(path, size, modified):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def simulation_key(deck, netlist, models):
    """What a job's ngspice log depends on: the deck, the cell's subcircuit, the model library and
    the settings file."""
    stat = Path(models).stat()
    parts = [deck, netlist, file_digest(str(models), stat.st_size, stat.st_mtime_ns), spiceinit]
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def run(job):
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = subcircuit(job.netlist, job.cell)
    deck = render(job)
    key = simulation_key(deck, text, job.models)

    # a job whose deck, netlist and models are those of the log already in its folder reads that log
    # again instead of simulating: the second pass of the full scope's direct stage repeats every job
    # of the tables that stayed written
    stored = folder / "ngspice.key"
    try:
        kept = json.loads(stored.read_text()) if stored.is_file() else {}
    except (OSError, json.JSONDecodeError):
        kept = {}
    reused = kept.get("key") == key and (folder / "ngspice.out").is_file()
    if reused:
        returncode, seconds = kept["returncode"], 0.0
    else:
        stored.unlink(missing_ok=True)
        (folder / "cell.spice").write_text(text)
        (folder / ".spiceinit").write_text(spiceinit)
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(folder / "ngspice.out", "w") as output:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
        returncode, seconds = os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime
        stored.write_text(json.dumps({"key": key, "returncode": returncode}))
    log = (folder / "ngspice.out").read_text(errors="replace")

    swing = job.power - job.ground
    target = job.power if job.q_edge == "rise" else job.ground
    curves, errors = parse(log, job.setup_edge)
    if returncode != 0:
        errors.insert(0, f"ngspice exited with {returncode}")
    result = evaluate(curves, errors, swing, target, job.windows, job.runs, job.expected())
    result["cpu_seconds"] = seconds
    result["reused"] = reused
    return result
