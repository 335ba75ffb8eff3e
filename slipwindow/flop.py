import math
from pathlib import Path
from string import Template

import numpy as np

from . import search
from itertools import product

from .kit import holds, measured_slew, ramp_time, side_states
from .search import PITCH, Budget, Curve, SearchError, bracket, least_true, to_lattice
from .spice import Session, SpiceError

DECKS = Path(__file__).resolve().parent.parent / "decks"

# per Q edge: the setup case and its hold partner, as (name, stored level, level at the edge, level after)
CASES = {
    "rise": {"setup": ("setup_rise", 0, 0, 1), "hold": ("hold_fall", 0, 1, 0)},
    "fall": {"setup": ("setup_fall", 1, 1, 0), "hold": ("hold_rise", 1, 0, 1)},
}

# Liberty table of each case, named by the constrained pin's own move
TABLES = {
    "setup_rise": ("setup_rising", "rise_constraint"),
    "setup_fall": ("setup_rising", "fall_constraint"),
    "hold_rise": ("hold_rising", "rise_constraint"),
    "hold_fall": ("hold_rising", "fall_constraint"),
}

# transient windows per process corner, in seconds: how far D may lead the clock (beyond half its
# ramp), how late it may follow, how long Q has to settle once the inputs stop moving, and how long
# D rests after its early move in the hold cases before the capturing edge
WINDOWS = {
    "tt": {"lead": 0.8e-9, "lag": 0.3e-9, "settle": 0.5e-9, "high": 0.5e-9, "hold_rest": 1.2e-9},
}

# transients allowed for one job: a setup curve and its hold partner, all criteria
JOB_LIMIT = {"tt": 60}

# tCQ with D far from the clock: a fast D edge that crosses its threshold FAR_LEAD before the
# capturing edge's ramp begins (far_lead), checked against one FAR_MOVE nearer; where tCQ still
# moves, the edge steps FAR_MOVE further out, up to FAR_STEPS times. The far stimulus is the same
# for every data slew at one clock slew, so the transient cache serves it after the first.
FAR_LEAD = 0.8e-9
FAR_MOVE = 0.2e-9
FAR_STEPS = 4
FAR_AGREEMENT = 0.1e-12

# time for Q to reach the end of its transition in the delay tables, per pF of load, beyond settle
DELAY_SETTLE = 20e-9

# quiet time after the storing pulse before D's timed ramp may start, and before the capturing
# edge's ramp may start
QUIET = 0.1e-9

PUSHOUT = 1.1

# the storing clock pulse and D's move to the level to be captured are short and early; only the
# capturing edges take the table's slews
STORING_RAMP = 20e-12

# ngspice-45 stops with "timestep too small" where a corner of the timed ramp falls a rounding error
# away from one of the clock's: where tDC is (1 - xd) rd - (1 - xc) rc both ramps end together, as
# at 312.5 ps at CLK 0.5 ns, SCE 0.875 ns in hd sdfrtp_1, and a smaller step limit stopped there at
# the same time. Such a transient is run once more with tDC this much larger, which moves its tCQ
# by no more than that times the slope of the setup curve there
MOVED_TDC = 1e-15

# time that Q is given to reach the stored level, per pF of load, before D moves
STORED_SETTLE = 15e-9


# one side state of a constrained pin: the levels at which the bench holds the other pins of the
# next state, and whether the pin rising makes the next state rise (+1) or fall (-1)
PLAIN = {"pin": "D", "mode": "", "levels": {}, "polarity": 1, "state": "", "free": []}


def other(edge):
    return "fall" if edge == "rise" else "rise"


def q_edge_of(edge, polarity):
    """The Q edge of a job whose constrained pin makes its setup move on edge."""
    return edge if polarity > 0 else other(edge)


def case_name(q_edge, kind, polarity):
    """The setup or hold case of one Q edge, named by the constrained pin's move."""
    edge = q_edge_of(q_edge, polarity)
    return f"setup_{edge}" if kind == "setup" else f"hold_{other(edge)}"


def state_label(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def sides(info, pin):
    """Every side state of one constrained pin, from the modes of the ff group's next state."""
    storage = info.get("storage", {})
    found = []
    for mode in storage.get("modes", {}).get(pin, []):
        if storage.get("state") in mode["fixed"]:
            raise SpiceError(f"{pin} changes the next state only for one stored value (mode {mode['name']}), "
                             "which the bench does not measure yet")
        for levels in side_states(mode):
            found.append({"pin": pin, "mode": mode["name"], "levels": levels, "polarity": mode["polarity"],
                          "state": state_label(levels), "free": list(mode["free"])})
    if not found:
        raise SpiceError(f"{pin} has no mode in the ff group's next state")
    return found


def inputs(info):
    return info.get("storage", {}).get("inputs", ["D"])


def data_sources(info):
    """A source per pin of the next state as (pin, node, parameter prefix). D keeps the deck's own
    source with da, db and dc; the others get sources of the same shape."""
    pins = inputs(info)
    if "D" not in pins:
        raise SpiceError(f"the next state has no pin D, which the deck drives with its own source: {pins}")
    found = [("D", "d", "d")]
    found += [(pin, pin.lower(), f"s{number}") for number, pin in enumerate([p for p in pins if p != "D"], 1)]
    return found


def data_lines(info):
    lines = []
    for _, node, prefix in data_sources(info)[1:]:
        level = [f"{{{prefix}{stage}*vdd}}" for stage in "abc"]
        lines += [f".param {prefix}a=0 {prefix}b=0 {prefix}c=0",
                  f"v{node} {node} 0 pwl(0 {level[0]} tpre {level[0]} {{tpre+rs}} {level[1]} "
                  f"{{tcap-tdc-xd*rd}} {level[1]} {{tcap-tdc+(1-xd)*rd}} {level[2]} 1 {level[2]})"]
    return "".join("\n" + line for line in lines)


def data_vectors(info):
    """Vectors of the pins of the next state, saved only where there is more than one, so that a
    held pin can be checked; a cell with D alone keeps the deck of the cells before it."""
    sources = data_sources(info)
    if len(sources) == 1:
        return []
    return [name for _, node, _ in sources for name in (f"v({node})", f"i(v{node})") if name != "i(vd)"]


def controls(info):
    """Asynchronous pins as (pin, node, parameter prefix, inactive level)."""
    return [(pin, pin.lower(), f"c{number}", level)
            for number, (pin, level) in enumerate(sorted(info.get("storage", {}).get("inactive", {}).items()))]


def control_lines(info):
    """A source per asynchronous pin: inactive, then from its threshold crossing at {P}t active
    until {P}b, with ramps of {P}r. The defaults keep it inactive through any transient."""
    lines = []
    for pin, node, prefix, level in controls(info):
        idle, active = ("{vdd}", "0") if level else ("0", "{vdd}")
        lines += [f".param {prefix}t=1 {prefix}b=2 {prefix}r=20p {prefix}x=0.5",
                  f"v{node} {node} 0 pwl(0 {idle} {{{prefix}t-{prefix}x*{prefix}r}} {idle} "
                  f"{{{prefix}t+(1-{prefix}x)*{prefix}r}} {active} {{{prefix}b}} {active} {{{prefix}b+{prefix}r}} {idle})"]
    return "".join("\n" + line for line in lines)


def render(kit, cell, load):
    info = kit["cells"][cell]
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    ports = " ".join(nodes.get(port, port.lower()) for port in info["ports"])
    saves = "".join(f" v({node}) i(v{node})" for _, node, _, _ in controls(info))
    saves += "".join(f" {name}" for name in data_vectors(info))
    text = Template((DECKS / "flop.sp").read_text()).substitute(
        cell=cell, clock="CLK", data="D", corner=kit["corner"], models=kit["models"],
        section=kit["process"], netlist=str(Path(info["netlist"]).resolve()), temp=kit["temp"],
        vdd=kit["vdd"], load=f"{load * 1e-12:.6e}",
        supplies="vsupply vpwr 0 {vdd}" + control_lines(info) + data_lines(info), ports=ports, saves=saves)
    return text


class Bench:
    """One ngspice session with the flip-flop deck, run by one worker."""

    def __init__(self, kit, cell, folder, largest_step, cache=None):
        self.kit = kit
        self.header = kit["header"]
        self.vdd = kit["vdd"]
        self.window = WINDOWS[kit["process"]]
        self.largest_step = largest_step
        self.delay_load = kit["cells"][cell]["delays"][0]["index_2"][0]
        self.info = kit["cells"][cell]
        self.storage = self.info.get("storage", {})
        self.controls = controls(self.info)
        self.sources = data_sources(self.info)
        self.vectors = ["v(clk)", "v(q)", "i(vd)", "i(vclk)"]
        self.vectors += [name for _, node, _, _ in self.controls for name in (f"v({node})", f"i(v{node})")]
        self.vectors += data_vectors(self.info)
        self.session = Session(folder, cache=cache)
        self.session.load(render(kit, cell, self.delay_load))

    @property
    def transients(self):
        return self.session.transients

    def stimulus(self, clock_slew, data_slew, case, load, data_ramp=None, side=None):
        """One case's stimulus: case gives Q's levels (stored, captured at the edge, after), and the
        side state the constrained pin and the levels of the others."""
        side = side or PLAIN
        _, q_stored, q_at_edge, q_after = case
        stored, at_edge, after = (level if side["polarity"] > 0 else 1 - level for level in (q_stored, q_at_edge, q_after))
        data_edge = "rise" if after > at_edge else "fall"
        if after == at_edge:
            data_edge = "rise" if at_edge > stored else "fall"
        rc = ramp_time(self.header, clock_slew, "rise") * 1e-9
        rd = data_ramp or ramp_time(self.header, data_slew, data_edge) * 1e-9
        window = self.window
        t1 = 50e-12
        tpre = t1 + 2 * STORING_RAMP + window["high"] + 0.1e-9 + STORED_SETTLE * load
        xc = self.header["input_threshold_pct_rise"] / 100
        xd = self.header[f"input_threshold_pct_{data_edge}"] / 100
        # the earliest capturing edge: after the storing pulse, and in the hold cases a rest after
        # D's early move to the level to be captured
        rest = window["hold_rest"] if at_edge != stored else QUIET
        earliest = tpre + STORING_RAMP + max(rest, QUIET + xc * rc)
        return {
            "rc": rc, "rd": rd, "rs": STORING_RAMP, "high": window["high"], "t1": t1, "tpre": tpre,
            "data": self.data_levels(side, (stored, at_edge, after)), "xc": xc, "xd": xd,
            "cl": load * 1e-12, "earliest": earliest, "start": tpre + STORING_RAMP + QUIET,
            "lead": window["lead"] + rd / 2, "lag": window["lag"] + rd / 2, "stored": float(q_stored),
            "held": self.held_levels(side), "controls": self.idle_controls(),
        }

    def data_levels(self, side, moves):
        """Parameters of every pin of the next state: the constrained pin's three levels, and each
        other pin at its side level throughout."""
        if side["pin"] not in [pin for pin, _, _ in self.sources]:
            raise SpiceError(f"{side['pin']} is not a pin of the next state")
        found = {}
        for pin, _, prefix in self.sources:
            levels = moves if pin == side["pin"] else (side["levels"].get(pin, 0),) * 3
            if pin != side["pin"] and pin not in side["levels"] and len(self.sources) > 1:
                raise SpiceError(f"the side state {side['state']!r} of {side['pin']} gives no level of {pin}")
            found.update({f"{prefix}{stage}": float(level) for stage, level in zip("abc", levels)})
        return found

    def held_levels(self, side):
        return {node: side["levels"][pin] for pin, node, _ in self.sources if pin != side["pin"] and pin in side["levels"]}

    def idle_controls(self):
        """Every asynchronous pin inactive; each transient sets them, because alterparam persists."""
        found = {}
        for _, _, prefix, _ in self.controls:
            found.update({f"{prefix}t": 1.0, f"{prefix}b": 2.0, f"{prefix}r": STORING_RAMP, f"{prefix}x": 0.5})
        return found

    def capture_time(self, stimulus, tdc):
        """The capturing edge's threshold crossing for one tDC: as early as the storing pulse and
        the start of D's timed ramp allow, so that no transient idles before it. It is kept off
        the lattice of the other source corners, because ngspice stops with 'timestep too small'
        when a corner falls a rounding error away from a time step."""
        start = stimulus["start"] + stimulus["xd"] * stimulus["rd"] + tdc
        return max(start, stimulus["earliest"]) + 1.0371e-12

    def run(self, stimulus, tdc, settle):
        if not -stimulus["lag"] <= tdc <= stimulus["lead"]:
            raise SearchError(f"tDC {tdc:.4e} s lies outside the window")
        parameters = {key: stimulus[key] for key in ("rc", "rd", "rs", "high", "t1", "tpre")}
        parameters.update(stimulus["data"])
        parameters.update({key: stimulus[key] for key in ("xc", "xd", "cl")})
        tcap = self.capture_time(stimulus, tdc)
        parameters["tcap"] = tcap
        parameters["tdc"] = tdc
        parameters.update(stimulus["controls"])
        # Q settles once the clock and D have both stopped moving
        clock_end = tcap + (1 - stimulus["xc"]) * stimulus["rc"]
        data_end = tcap - tdc + (1 - stimulus["xd"]) * stimulus["rd"]
        stop = max(clock_end, data_end) + settle
        wave = self.session.transient(parameters, self.largest_step, stop, self.largest_step, self.vectors,
                                      moved={"tdc": tdc + MOVED_TDC})
        wave["tcap"] = tcap
        return wave


def crossings(time, wave, level):
    above = wave >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for index in change:
        v0, v1 = wave[index], wave[index + 1]
        t = time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)
        result.append((t, v1 > v0))
    return result


def clock_crossing(bench, stimulus, wave):
    level = stimulus["xc"] * bench.vdd
    found = [t for t, rising in crossings(wave["time"], wave["v(clk)"], level)
             if rising and abs(t - wave["tcap"]) <= stimulus["rc"] / 2]
    if not found:
        raise SpiceError("the capturing clock edge has no threshold crossing")
    return found[0]


def outcome(bench, stimulus, wave, rising, hold):
    """(tCQ, captured) of one transient: Q must end within 10 % of its rail and, in a hold case,
    cross half the swing once only."""
    tclk = clock_crossing(bench, stimulus, wave)
    pct = bench.header["output_threshold_pct_rise" if rising else "output_threshold_pct_fall"]
    q = wave["v(q)"]
    before = np.interp(wave["tcap"] - stimulus["xc"] * stimulus["rc"], wave["time"], q)
    if abs(before - stimulus["stored"] * bench.vdd) > 0.1 * bench.vdd:
        raise SpiceError(f"the storing pulse left Q at {before:.3f} V")
    held(bench, wave, stimulus.get("held", {}))
    moves = [(t, up) for t, up in crossings(wave["time"], q, pct / 100 * bench.vdd) if t > tclk]
    rail = bench.vdd if rising else 0.0
    settled = abs(q[-1] - rail) <= 0.1 * bench.vdd
    if not moves or moves[0][1] != rising:
        return None, False
    if hold and len(moves) != 1:
        return moves[0][0] - tclk, False
    return moves[0][0] - tclk, settled


def held(bench, wave, levels=None):
    """Every asynchronous pin stays within 10 % of its inactive level through the transient, and
    every held pin of the next state within 10 % of its side level."""
    for pin, node, _, level in bench.controls:
        worst = np.max(np.abs(wave[f"v({node})"] - level * bench.vdd))
        if worst > 0.1 * bench.vdd:
            raise SpiceError(f"{pin} left its inactive level by {worst:.3f} V during the transient")
    for node, level in (levels or {}).items():
        worst = np.max(np.abs(wave[f"v({node})"] - level * bench.vdd))
        if worst > 0.1 * bench.vdd:
            raise SpiceError(f"{node.upper()} left its side level {level} by {worst:.3f} V during the transient")


def transition(bench, wave, rising, after):
    header = bench.header
    edge = "rise" if rising else "fall"
    lower = header[f"slew_lower_threshold_pct_{edge}"] / 100 * bench.vdd
    upper = header[f"slew_upper_threshold_pct_{edge}"] / 100 * bench.vdd
    time, q = wave["time"], wave["v(q)"]
    low = [t for t, up in crossings(time, q, lower) if t > after and up == rising]
    high = [t for t, up in crossings(time, q, upper) if t > after and up == rising]
    if not low or not high:
        raise SpiceError(f"Q has no complete {edge} transition")
    span = high[0] - low[0] if rising else low[0] - high[0]
    if span <= 0:
        raise SpiceError(f"Q's {edge} transition is not monotonic")
    return measured_slew(header, span, edge)


def inside(span):
    return int(span // PITCH)


def far_lead(header, clock_slew):
    """tDC of the far stimulus, in seconds: D crosses its threshold FAR_LEAD before the capturing
    edge's ramp begins, so the lead grows with the clock's ramp up to its threshold crossing."""
    ramp = ramp_time(header, clock_slew, "rise") * 1e-9
    return FAR_LEAD + header["input_threshold_pct_rise"] / 100 * ramp


def far_stimulus(bench, clock_slew, q_edge, load, side=None):
    stimulus = bench.stimulus(clock_slew, None, CASES[q_edge]["setup"], load, data_ramp=STORING_RAMP, side=side)
    stimulus["lead"] = max(stimulus["lead"], far_lead(bench.header, clock_slew) + FAR_STEPS * FAR_MOVE)
    return stimulus


def far_settle(bench, load):
    return bench.window["settle"] + DELAY_SETTLE * load


def far_tcq(bench, stimulus, q_edge, tdc):
    """tCQ of one far transient at the delay tables' first load."""
    wave = bench.run(stimulus, tdc, far_settle(bench, bench.delay_load))
    tcq, captured = outcome(bench, stimulus, wave, q_edge == "rise", hold=False)
    if not captured:
        raise SearchError("D far from the clock is not captured")
    return tcq


def far_delay(bench, clock_slew, q_edge, budget, side=None):
    """tCQ with D far from the clock: at the least lead from far_lead outwards, in steps of
    FAR_MOVE, where tCQ differs from the lead FAR_MOVE nearer by less than FAR_AGREEMENT."""
    stimulus = far_stimulus(bench, clock_slew, q_edge, bench.delay_load, side)

    def delay(tdc):
        budget.spend()
        return far_tcq(bench, stimulus, q_edge, tdc)

    nearer = None
    first = far_lead(bench.header, clock_slew)
    for step in range(FAR_STEPS + 1):
        lead = first + step * FAR_MOVE
        found = delay(lead)
        nearer = delay(lead - FAR_MOVE) if nearer is None else nearer
        moved = abs(found - nearer)
        if moved < FAR_AGREEMENT:
            return found
        nearer = found
    raise SearchError(f"tCQ still moves {moved * 1e12:.3f} ps with D {lead * 1e9:.1f} ns from the clock")


# the Weste-Harris setup lies where the slope dtCQ/dtDC of the setup curve reaches this value
SLOPE = -1.0


def weste_harris_setup(curve):
    """The Weste-Harris setup condition at lattice point k, with its estimate: k and the next point
    both capture, and tCQ falls by no more than -SLOPE times the pitch over that step. The setup
    is its least lattice point."""
    drop = -SLOPE * PITCH

    def steep(k):
        return curve.captured(k) and curve.captured(k + 1) and curve.delay(k) - curve.delay(k + 1) <= drop

    return steep, lambda lo, hi: search.slope_estimate(curve.known(), drop)


def slope_point(curve, setup):
    """Where the setup curve's slope is SLOPE, between the lattice samples around the setup, as
    (tDC, tCQ) in seconds; that tCQ is tpcq. The forward differences on either side of the setup are taken at their
    centres and interpolated linearly to SLOPE; tCQ there is read from the parabola through the
    three samples, whose slope is exactly that line. A point a quarter step off the lattice would
    move a lattice tCQ by up to a quarter picosecond, and a hold that crosses tpcq at a slope of
    0.08 by ten times that."""
    samples = [curve.delay(k) for k in (setup - 1, setup, setup + 1)]
    where = f"tDC {setup * PITCH * 1e12:.1f} ps"
    if any(delay is None for delay in samples):
        raise SearchError(f"the setup curve does not capture on both sides of its setup at {where}, so the "
                          f"samples there do not bracket slope {SLOPE:g}")
    before, at, after = samples
    first, second = (at - before) / PITCH, (after - at) / PITCH
    if not first < SLOPE <= second:
        raise SearchError(f"the slopes {first:.3f} and {second:.3f} around the setup at {where} do not bracket "
                          f"slope {SLOPE:g}")
    offset = (SLOPE - first) / (second - first) - 0.5
    tcq = at + offset * (after - before) / 2 + offset ** 2 * (after - 2 * at + before) / 2
    return (setup + offset) * PITCH, tcq


def crossing_slope(curve, figure):
    """dtCQ/dtCD of a hold curve between the lattice point of its figure and the one before, or
    None where the one before does not capture (a figure at the pass-fail edge)."""
    before, at = curve.delay(figure - 1), curve.delay(figure)
    if before is None or at is None:
        return None
    return (at - before) / PITCH


def targets(tcq_far, tpcq):
    """Bounds on tCQ: the 10 % push-out of either curve, and the Weste-Harris hold condition
    tCQ <= tpcq where the setup curve gave tpcq."""
    found = {"pushout": PUSHOUT * tcq_far}
    if tpcq is not None:
        found["weste_harris"] = tpcq
    return found


def within(curve, target, floor):
    """The condition that a lattice point captures with tCQ no later than target, with its estimate."""
    def condition(k):
        return curve.captured(k) and curve.delay(k) <= target

    return condition, lambda lo, hi: search.exponential_estimate(curve.known(), target, floor)


def far_end_only(target, floor):
    """A bound at or under the settled delay is met at the far end of the window or nowhere."""
    return target <= floor


def missed_reason(curve, ceiling):
    delay = curve.delay(ceiling)
    if delay is None:
        return "not met in the window"
    return f"not met up to {ceiling * PITCH * 1e12:.1f} ps, where tCQ is {delay * 1e12:.2f} ps"


def conditions_of(curve, floor, bounds, slope=False):
    """Each figure's condition on one curve, with its estimate and its bound on tCQ (None for the
    Weste-Harris setup)."""
    found = {}
    if slope:
        found["weste_harris"] = (*weste_harris_setup(curve), None)
    for name, target in bounds.items():
        found[name] = (*within(curve, target, floor), target)
    return found


def curve_criteria(curve, edge, ceiling, conditions, floor, seed):
    """Least lattice points past the pass-fail edge where each condition holds. seed holds the
    neighbours' offset of each figure from their edge, used only to place the first sample of a
    search. A figure whose condition does not hold even at the ceiling is missed, with the reason,
    and gets no value."""
    found, missed = {}, {}
    anchor = (edge, 0.0)
    for name, (condition, estimate, target) in conditions.items():
        # bracket from the samples already taken
        known = [k for k in sorted(curve.samples) if k >= edge - 1 and (target is not None or k + 1 in curve.samples)]
        met = [k for k in known if condition(k)]
        hi = met[0] if met else ceiling
        lo = max(k for k in known if k < hi and not condition(k))
        # the neighbours' spacing from the figure found before this one
        first = anchor[0] + to_lattice(seed[name] - anchor[1]) if name in seed and not met else None
        if target is not None and far_end_only(target, floor):
            first = ceiling
        figure = least_true(condition, lo, hi, estimate=estimate, first=first, held=bool(met))
        if figure is None:
            missed[name] = missed_reason(curve, ceiling)
        else:
            found[name] = figure
            if name in seed:
                anchor = (figure, seed[name])
    return found, missed


def pass_fail_edge(curve, lo, hi, floor):
    """Least captured lattice point in (lo, hi]. After each new captured sample the next point is
    where the edge estimate puts the edge, rounded up, and otherwise the bracket is bisected."""
    tried = set()

    def estimate(lo, hi):
        known = curve.known()
        if len(known) in tried:
            return None
        tried.add(len(known))
        position = search.edge_estimate(known, floor)
        return None if position is None else math.ceil(position)

    return least_true(curve.captured, lo, hi, estimate=estimate)


def weste_harris_only(curve, condition, estimate, guess, floor, ceiling, width):
    """The least lattice point of one Weste-Harris condition with no pass-fail edge: a bracket is
    grown from the seed's figure and closed by estimate. The condition is false wherever the curve
    does not capture, so any bracket gives the same figure."""
    lo, hi = bracket(condition, guess, floor, ceiling, width=width)
    return least_true(condition, lo, hi, estimate=estimate)


def setup_hold_job(bench, clock_slew, data_slew, q_edge, seed, limit, every=True, side=None):
    """The criteria of one setup curve and its hold partner at one slew pair, in one side state of
    the constrained pin: all three, or with every false, where the seed gives both, the
    Weste-Harris figures alone. seed holds the figures of neighbouring slew pairs, used only to
    place the first samples."""
    side = side or PLAIN
    budget = Budget(limit)
    rising = q_edge == "rise"
    cases = CASES[q_edge]
    settle = bench.window["settle"]

    setup_stimulus = bench.stimulus(clock_slew, data_slew, cases["setup"], bench.delay_load, side=side)
    hold_stimulus = bench.stimulus(clock_slew, data_slew, cases["hold"], bench.delay_load, side=side)

    def setup_point(x):
        wave = bench.run(setup_stimulus, x, settle)
        return outcome(bench, setup_stimulus, wave, rising, hold=False)

    def hold_point(x):
        wave = bench.run(hold_stimulus, -x, settle)
        return outcome(bench, hold_stimulus, wave, rising, hold=True)

    setup = Curve(setup_point, budget)
    hold = Curve(hold_point, budget)
    near_far = inside(setup_stimulus["lead"]) - to_lattice(FAR_MOVE)
    hold_far = inside(hold_stimulus["lag"])
    tcq_far = far_delay(bench, clock_slew, q_edge, budget, side)
    width = to_lattice(seed.get("spread", LOOSE_SEED))
    every = every or "setup_weste_harris" not in seed or "hold_weste_harris" not in seed

    if not every:
        steep, estimate = weste_harris_setup(setup)
        found, missed = {}, {}
        found["weste_harris"] = weste_harris_only(setup, steep, estimate, to_lattice(seed["setup_weste_harris"]),
                                                  -inside(setup_stimulus["lag"]), near_far - 1, width)
        point, tpcq = slope_point(setup, found["weste_harris"])
        bound = targets(tcq_far, tpcq)["weste_harris"]
        condition, estimate = within(hold, bound, tcq_far)
        setup_edge = hold_edge = None

        held, hold_missed = {}, {}
        try:
            if far_end_only(bound, tcq_far) and not condition(hold_far):
                raise SearchError("a bound under the settled delay is met at the far end or nowhere")
            held["weste_harris"] = weste_harris_only(hold, condition, estimate, to_lattice(seed["hold_weste_harris"]),
                                                     -inside(hold_stimulus["lead"]), hold_far, width)
        except SearchError:
            if condition(hold_far):
                raise
            hold_missed["weste_harris"] = missed_reason(hold, hold_far)
    else:
        # setup curve; a seed with no pass-fail edge starts from its Weste-Harris figure
        guess = seed.get("setup_pass_fail", seed.get("setup_weste_harris", 0.0))
        lo, hi = bracket(setup.captured, to_lattice(guess), -inside(setup_stimulus["lag"]), near_far, width=width)
        setup_edge = pass_fail_edge(setup, lo, hi, tcq_far)
        bounds = targets(tcq_far, None)
        found, missed = curve_criteria(setup, setup_edge, near_far, conditions_of(setup, tcq_far, bounds, slope=True),
                                       tcq_far, offsets(seed, "setup"))
        point, tpcq = slope_point(setup, found["weste_harris"]) if "weste_harris" in found else (None, None)

        # hold partner
        guess = seed.get("hold_pass_fail", seed.get("hold_weste_harris", -setup_edge * PITCH))
        lo, hi = bracket(hold.captured, to_lattice(guess), -inside(hold_stimulus["lead"]), hold_far, width=width)
        hold_edge = pass_fail_edge(hold, lo, hi, tcq_far)
        held, hold_missed = curve_criteria(hold, hold_edge, hold_far, conditions_of(hold, tcq_far, targets(tcq_far, tpcq)),
                                           tcq_far, offsets(seed, "hold"))
        if tpcq is None:
            hold_missed["weste_harris"] = "the setup curve has no tpcq"

    def figures(found, missed, names):
        result = {name: found[name] * PITCH if name in found else None for name in names}
        if missed:
            result["missed"] = missed
        return result

    slope = crossing_slope(hold, held["weste_harris"]) if "weste_harris" in held else None

    return {
        "related_slew": clock_slew, "constrained_slew": data_slew, "q_edge": q_edge,
        **side_keys(side, q_edge),
        "transients": budget.used, "criteria": "all" if every else "weste_harris",
        "setup": {
            "case": case_name(q_edge, "setup", side["polarity"]), "tcq_inf": tcq_far, "tpcq": tpcq, "slope_point": point,
            "pass_fail": None if setup_edge is None else setup_edge * PITCH,
            **figures(found, missed, ("weste_harris", "pushout")), "samples": setup.table(),
        },
        "hold": {
            "case": case_name(q_edge, "hold", side["polarity"]),
            "tcq_inf": hold.delay(hold_far) if hold_far in hold.samples else None,
            "pass_fail": None if hold_edge is None else hold_edge * PITCH,
            **figures(held, hold_missed, ("weste_harris", "pushout")), "crossing_slope": slope,
            "samples": hold.table(),
        },
    }


def side_keys(side, q_edge):
    """What a job's result records of its side state."""
    return {"edge": q_edge_of(q_edge, side["polarity"]), "mode": side["mode"], "levels": dict(side["levels"]),
            "state": side["state"]}


# how far a seeded pass-fail edge is expected to lie from the figure: the first brackets of the
# edge searches are this wide
CLOSE_SEED = 2e-12
LOOSE_SEED = 16e-12

SEED_FIGURES = {
    f"{side}_{name}": (lambda side, name: lambda r: r[side][name])(side, name)
    for side in ("setup", "hold") for name in ("pass_fail", "weste_harris", "pushout")
}


def offsets(seed, side):
    """A seed's figures of one curve as offsets from its pass-fail edge."""
    edge = seed.get(f"{side}_pass_fail")
    if edge is None:
        return {}
    return {name: seed[f"{side}_{name}"] - edge for name in ("weste_harris", "pushout") if f"{side}_{name}" in seed}


def seed_from(neighbours, data_ramp):
    """Where a job's searches start, from finished jobs at neighbouring slew pairs: "left" and
    "left2" have the same clock slew and smaller data slews, "up" the smaller clock slew and the
    same data slew, "diagonal" both smaller. Each is a (data ramp, result) pair. A seed only
    places the first samples; the figures do not depend on it."""
    left, left2 = neighbours.get("left"), neighbours.get("left2")
    up, diagonal = neighbours.get("up"), neighbours.get("diagonal")
    seed = {}
    if left or up:
        seed["spread"] = CLOSE_SEED if left and up and diagonal else LOOSE_SEED
    for name, figure in SEED_FIGURES.items():
        value = (lambda neighbour: figure(neighbour[1]) if neighbour else None)
        if all(value(n) is not None for n in (left, up, diagonal)):
            seed[name] = value(left) + value(up) - value(diagonal)
        elif value(left) is not None and value(left2) is not None and left[0] != left2[0]:
            slope = (value(left) - value(left2)) / (left[0] - left2[0])
            seed[name] = value(left) + slope * (data_ramp - left[0])
        elif value(left) is not None or value(up) is not None:
            seed[name] = value(left) if value(left) is not None else value(up)
    return seed


def next_state(storage, levels):
    return int(holds(storage.get("next_state", "D"), levels))


def assignments(storage):
    """Every assignment of the pins of the next state, in their order in the ff group."""
    pins = storage.get("inputs", ["D"])
    return [dict(zip(pins, bits)) for bits in product((0, 1), repeat=len(pins))]


def capturing(storage, level):
    """The side states of the CLK to Q arc of one Q level: every assignment of the pins of the next
    state that captures it, each with the side state of the first pin whose move makes that edge
    (the pin that the far stimulus moves)."""
    found = []
    for levels in assignments(storage):
        if next_state(storage, levels) != level:
            continue
        for pin in levels:
            flipped = {**levels, pin: 1 - levels[pin]}
            if next_state(storage, flipped) != level:
                others = {name: value for name, value in levels.items() if name != pin}
                found.append((levels, {"pin": pin, "mode": "", "levels": others, "free": [],
                                       "polarity": 1 if levels[pin] == level else -1, "state": state_label(others)}))
                break
        else:
            raise SpiceError(f"no single pin of {state_label(levels)} moves the next state away from {level}")
    return found


def delay_point(bench, clock_slew, load):
    """CLK to Q delay and transition of both Q edges at one input slew and load, in ns, from the
    far stimulus, in every side state that captures the edge, every asynchronous pin inactive."""
    found = []
    for q_edge in ("rise", "fall"):
        rising = q_edge == "rise"
        for levels, side in capturing(bench.storage, int(rising)):
            stimulus = far_stimulus(bench, clock_slew, q_edge, load, side)
            wave = bench.run(stimulus, far_lead(bench.header, clock_slew), far_settle(bench, load))
            tcq, captured = outcome(bench, stimulus, wave, rising, hold=False)
            if not captured:
                raise SpiceError(f"Q does not {q_edge} at slew {clock_slew} ns, load {load} pF ({state_label(levels)})")
            tclk = clock_crossing(bench, stimulus, wave)
            levels = dict(levels)
            levels.update({pin: level for pin, _, _, level in bench.controls})
            found.append({"levels": levels, "q_edge": q_edge, "delay": tcq * 1e9,
                          "transition": transition(bench, wave, rising, tclk) * 1e9})
    return found


def storing(storage, levels):
    """The assignment nearest to levels, fewest pins moved, whose next state is 1."""
    ones = [found for found in assignments(storage) if next_state(storage, found) == 1]
    if not ones:
        raise SpiceError("no assignment of the next state's pins stores 1")
    return min(ones, key=lambda found: sum(found[pin] != levels[pin] for pin in found))


def clear_stimulus(bench, pin, slew, load, levels, back=None):
    """Q stored at 1, the clock and D brought to their side levels, then the clear pin asserted
    with a ramp of the table's slew, crossing its threshold at {P}t. With the clock high, D moves
    only after the clock's edge, so that the edge captures the stored 1 again."""
    found = [entry for entry in bench.controls if entry[0] == pin]
    if not found:
        raise SpiceError(f"{pin} is not an asynchronous pin of the bench")
    _, node, prefix, level = found[0]
    storage = bench.storage
    clock = levels[storage["clocked_on"]]
    data = {name: levels[name] for name in storage.get("inputs", ["D"])}
    stored = storing(storage, data)
    edge = "fall" if level else "rise"
    rs = STORING_RAMP
    xc = bench.header["input_threshold_pct_rise"] / 100
    t1 = 50e-12
    tpre = t1 + 2 * rs + bench.window["high"] + 0.1e-9 + STORED_SETTLE * load
    parameters = {"rc": rs, "rd": rs, "rs": rs, "high": bench.window["high"], "t1": t1, "tpre": tpre}
    for pin, _, source in bench.sources:
        parameters.update({f"{source}a": float(stored[pin]), f"{source}b": float(stored[pin] if clock else data[pin]),
                           f"{source}c": float(data[pin])})
    parameters.update({"xc": xc, "xd": 0.5, "cl": load * 1e-12})
    if clock:
        tcap = tpre + rs + QUIET + xc * rs + 1.0371e-12
        parameters.update(tcap=tcap, tdc=-QUIET)
        last = tcap + QUIET + rs
    else:
        parameters.update(tcap=0.5, tdc=0.0)
        last = tpre + rs
    ramp = ramp_time(bench.header, slew, edge) * 1e-9 if back is None else rs
    share = bench.header[f"input_threshold_pct_{edge}"] / 100
    share = 1 - share if edge == "fall" else share
    assert_at = last + bench.window["settle"] + share * ramp + 1.0371e-12
    controls = bench.idle_controls()
    controls.update({f"{prefix}t": assert_at, f"{prefix}r": ramp, f"{prefix}x": share})
    if back is not None:
        controls[f"{prefix}b"] = assert_at + back
    parameters.update(controls)
    return {"parameters": parameters, "node": node, "edge": edge, "ramp": ramp, "share": share,
            "assert_at": assert_at, "start": assert_at - share * ramp, "clock": clock, "data": data}


def clear_point(bench, pin, slew, load, states):
    """Delay and transition from the clear pin's assertion to Q's fall, in ns, in every side state
    (levels of the clock and D) given."""
    found = []
    for levels in states:
        stimulus = clear_stimulus(bench, pin, slew, load, levels)
        stop = stimulus["assert_at"] + (1 - stimulus["share"]) * stimulus["ramp"] + far_settle(bench, load)
        wave = bench.session.transient(stimulus["parameters"], bench.largest_step, stop, bench.largest_step,
                                       bench.vectors)
        time, q, vdd = wave["time"], wave["v(q)"], bench.vdd
        start = stimulus["start"]
        state = " ".join(f"{name}={value}" for name, value in levels.items())
        if abs(np.interp(start, time, q) - vdd) > 0.1 * vdd:
            raise SpiceError(f"{state}: Q is at {np.interp(start, time, q):.3f} V, not 1, when {pin} is asserted")
        if abs(np.interp(start, time, wave["v(clk)"]) - stimulus["clock"] * vdd) > 0.1 * vdd:
            raise SpiceError(f"{state}: the clock is not at its side level when {pin} is asserted")
        level = bench.header[f"input_threshold_pct_{stimulus['edge']}"] / 100 * vdd
        asserted = [t for t, up in crossings(time, wave[f"v({stimulus['node']})"], level)
                    if up == (stimulus["edge"] == "rise") and abs(t - stimulus["assert_at"]) <= stimulus["ramp"]]
        if not asserted:
            raise SpiceError(f"{state}: {pin} has no threshold crossing")
        output = bench.header["output_threshold_pct_fall"] / 100 * vdd
        moves = [(t, up) for t, up in crossings(time, q, output) if t > start]
        if len(moves) != 1 or moves[0][1]:
            raise SpiceError(f"{state}: Q does not fall once after {pin} is asserted")
        if abs(q[-1]) > 0.1 * vdd:
            raise SpiceError(f"{state}: Q ends at {q[-1]:.3f} V after {pin} is asserted")
        found.append({"levels": dict(levels), "q_edge": "fall", "delay": (moves[0][0] - asserted[0]) * 1e9,
                      "transition": transition(bench, wave, False, start) * 1e9})
    return found


def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SpiceError(f"no samples between {start:.4e} s and {stop:.4e} s to integrate")
    return float(np.trapezoid(current[inside], time[inside]))


def capacitance_point(bench, slew):
    """Input capacitance of CLK and of every pin of the next state, rise and fall, as charge over
    swing in pF, from the short storing pulse and each pin's early move in its first side state."""
    settle = 0.3e-9
    result = {}
    several = len(bench.sources) > 1
    for pin, node, source in bench.sources:
        side = sides(bench.info, pin)[0] if several else None
        for q_edge in ("rise", "fall"):
            stimulus = bench.stimulus(slew, slew, CASES[q_edge]["hold"], bench.delay_load, side=side)
            wave = bench.run(stimulus, -stimulus["lag"], bench.window["settle"])
            time = wave["time"]
            first, early = (stimulus["data"][f"{source}{stage}"] for stage in "ab")
            data_edge = "rise" if early > first else "fall"
            start, ramp = stimulus["tpre"], stimulus["rs"]
            current = wave[f"i(v{node})"]
            result.setdefault(pin, {})[data_edge] = abs(charge(time, current, start - 1e-12, start + ramp + settle)) / bench.vdd * 1e12
            if pin != "D" or q_edge != "rise":
                continue
            t1, high = stimulus["t1"], stimulus["high"]
            clock = result.setdefault("CLK", {})
            clock["rise"] = abs(charge(time, wave["i(vclk)"], t1 - 1e-12, t1 + ramp + settle)) / bench.vdd * 1e12
            fall = t1 + ramp + high
            clock["fall"] = abs(charge(time, wave["i(vclk)"], fall - 1e-12, fall + ramp + settle)) / bench.vdd * 1e12

    # each asynchronous pin asserted and released with the storing ramp, Q stored at 1
    storage = bench.storage
    for pin, node, prefix, level in bench.controls:
        ones = [found for found in assignments(storage) if next_state(storage, found) == 1]
        if not ones:
            raise SpiceError("no assignment of the next state's pins stores 1")
        levels = {storage["clocked_on"]: 0, **ones[0]}
        stimulus = clear_stimulus(bench, pin, slew, bench.delay_load, levels, back=1e-9)
        back = stimulus["parameters"][f"{prefix}b"]
        wave = bench.session.transient(stimulus["parameters"], bench.largest_step, back + STORING_RAMP + settle + 0.1e-9,
                                       bench.largest_step, bench.vectors)
        time, current, start = wave["time"], wave[f"i(v{node})"], stimulus["start"]
        result[pin] = {
            stimulus["edge"]: abs(charge(time, current, start - 1e-12, start + STORING_RAMP + settle)) / bench.vdd * 1e12,
            other(stimulus["edge"]): abs(charge(time, current, back - 1e-12, back + STORING_RAMP + settle)) / bench.vdd * 1e12,
        }
    return result


# largest time step through the capturing edge, per process corner, fixed by the convergence
# test at the corner's worst slew pair (reports/convergence_hd_tt_025C_1v80.md)
LARGEST_STEP = {"tt": 2e-12}
