from types import SimpleNamespace

import numpy as np
import pytest

from slipwindow import flop, kit
from slipwindow.spice import SpiceError

HEADER = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
VDD = 1.8
TCAP = 3e-9
STIMULUS = {"rc": 100e-12, "xc": 0.5, "stored": 0.0}
STORED_ONE = dict(STIMULUS, stored=1.0)


def bench(derate=1.0):
    return SimpleNamespace(header=dict(HEADER, slew_derate_from_library=derate), vdd=VDD, controls=[])


def wave(q_points):
    time = np.linspace(0, 6e-9, 60001)
    clock = np.interp(time, [0, TCAP - 50e-12, TCAP + 50e-12, 6e-9], [0, 0, VDD, VDD])
    q = np.interp(time, [p[0] for p in q_points], [p[1] for p in q_points])
    return {"time": time, "v(clk)": clock, "v(q)": q, "i(vd)": np.zeros_like(time), "tcap": TCAP}


def test_rising_capture_delay_by_hand():
    # Q ramps 0 to vdd over 100 ps starting 150 ps after the clock's crossing: tCQ = 200 ps
    w = wave([(0, 0), (TCAP + 150e-12, 0), (TCAP + 250e-12, VDD), (6e-9, VDD)])
    tcq, captured = flop.outcome(bench(), STIMULUS, w, rising=True, hold=False)
    assert captured
    assert tcq == pytest.approx(200e-12, abs=0.05e-12)


def test_no_edge_is_no_capture():
    w = wave([(0, 0), (6e-9, 0)])
    assert flop.outcome(bench(), STIMULUS, w, rising=True, hold=False) == (None, False)


def test_wrong_sense_is_no_capture():
    w = wave([(0, 0), (TCAP + 150e-12, 0), (TCAP + 250e-12, VDD), (6e-9, VDD)])
    assert flop.outcome(bench(), STIMULUS, w, rising=False, hold=False) == (None, False)


def test_end_just_outside_ten_percent_fails():
    w = wave([(0, 0), (TCAP + 150e-12, 0), (TCAP + 250e-12, 0.89 * VDD), (6e-9, 0.89 * VDD)])
    assert not flop.outcome(bench(), STIMULUS, w, rising=True, hold=False)[1]
    w = wave([(0, 0), (TCAP + 150e-12, 0), (TCAP + 250e-12, 0.91 * VDD), (6e-9, 0.91 * VDD)])
    assert flop.outcome(bench(), STIMULUS, w, rising=True, hold=False)[1]


def test_hold_excursion_fails():
    # Q falls, comes back past half the swing, then falls again: it moved more than once
    w = wave([(0, VDD), (TCAP + 150e-12, VDD), (TCAP + 250e-12, 0), (TCAP + 400e-12, 0),
              (TCAP + 500e-12, 0.6 * VDD), (TCAP + 700e-12, 0), (6e-9, 0)])
    tcq, captured = flop.outcome(bench(), STORED_ONE, w, rising=False, hold=True)
    assert not captured
    tcq, captured = flop.outcome(bench(), STORED_ONE, w, rising=False, hold=False)
    assert captured


def test_hold_dip_below_half_passes():
    w = wave([(0, VDD), (TCAP + 150e-12, VDD), (TCAP + 250e-12, 0), (TCAP + 400e-12, 0),
              (TCAP + 500e-12, 0.4 * VDD), (TCAP + 700e-12, 0), (6e-9, 0)])
    assert flop.outcome(bench(), STORED_ONE, w, rising=False, hold=True)[1]


def test_storing_pulse_that_left_q_wrong_is_a_failed_point():
    w = wave([(0, 0), (TCAP + 150e-12, 0), (TCAP + 250e-12, VDD), (6e-9, VDD)])
    with pytest.raises(SpiceError, match="storing"):
        flop.outcome(bench(), STORED_ONE, w, rising=True, hold=False)


def test_capturing_edge_is_told_from_the_storing_pulse():
    # a slow capturing edge whose window reaches back over the storing pulse
    time = np.linspace(0, 6e-9, 60001)
    clock = np.interp(time, [0, 0.1e-9, 0.12e-9, 0.6e-9, 0.62e-9, TCAP - 1.25e-9, TCAP + 1.25e-9, 6e-9],
                      [0, 0, VDD, VDD, 0, 0, VDD, VDD])
    stimulus = dict(STIMULUS, rc=2.5e-9)
    w = {"time": time, "v(clk)": clock, "tcap": TCAP}
    assert flop.clock_crossing(bench(), stimulus, w) == pytest.approx(TCAP, abs=1e-13)


def test_missing_clock_edge_is_a_failed_point():
    w = wave([(0, 0), (6e-9, 0)])
    w["v(clk)"] = np.zeros_like(w["time"])
    with pytest.raises(SpiceError):
        flop.outcome(bench(), STIMULUS, w, rising=True, hold=False)


@pytest.mark.parametrize("derate, expected", [(1.0, 60e-12), (0.75, 80e-12)])
def test_transition_by_hand(derate, expected):
    w = wave([(0, 0), (TCAP + 150e-12, 0), (TCAP + 250e-12, VDD), (6e-9, VDD)])
    assert flop.transition(bench(derate), w, True, TCAP) == pytest.approx(expected, abs=0.05e-12)
    w = wave([(0, VDD), (TCAP + 150e-12, VDD), (TCAP + 250e-12, 0), (6e-9, 0)])
    assert flop.transition(bench(derate), w, False, TCAP) == pytest.approx(expected, abs=0.05e-12)


def test_incomplete_transition_fails():
    w = wave([(0, 0), (TCAP + 150e-12, 0), (TCAP + 250e-12, 0.7 * VDD), (6e-9, 0.7 * VDD)])
    with pytest.raises(SpiceError):
        flop.transition(bench(), w, True, TCAP)


def test_charge_by_hand():
    time = np.linspace(0, 1e-9, 1001)
    current = np.where((time > 0.2e-9) & (time < 0.4e-9), -1e-6, 0.0)
    assert flop.charge(time, current, 0, 1e-9) == pytest.approx(-0.2e-15, rel=0.02, abs=0)


def test_charge_without_samples_is_a_failed_point():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(SpiceError):
        flop.charge(time, np.zeros_like(time), 2e-9, 3e-9)


def test_cases_pair_each_hold_with_the_setup_of_its_q_edge():
    assert flop.TABLES[flop.CASES["rise"]["setup"][0]] == ("setup_rising", "rise_constraint")
    assert flop.TABLES[flop.CASES["fall"]["setup"][0]] == ("setup_rising", "fall_constraint")
    assert flop.TABLES[flop.CASES["fall"]["hold"][0]] == ("hold_rising", "rise_constraint")
    assert flop.TABLES[flop.CASES["rise"]["hold"][0]] == ("hold_rising", "fall_constraint")
    for q_edge, cases in flop.CASES.items():
        setup, hold = cases["setup"], cases["hold"]
        final = setup[3] if q_edge == "rise" else 1 - setup[3]
        assert final == 1
        assert hold[1] == setup[1] and hold[2] == setup[3] and hold[3] == setup[1]


def test_seed_extrapolates_along_the_ramp():
    first = {"setup": {"pass_fail": 30e-12, "weste_harris": 38e-12, "pushout": 36e-12},
             "hold": {"pass_fail": -50e-12, "weste_harris": -33e-12, "pushout": -37e-12}}
    second = {"setup": {"pass_fail": 110e-12, "weste_harris": 122e-12, "pushout": 119e-12},
              "hold": {"pass_fail": -250e-12, "weste_harris": -222e-12, "pushout": -227e-12}}
    seed = flop.seed_from({"left": (0.833e-9, second), "left2": (0.0167e-9, first)}, 2.5e-9)
    slope = (110e-12 - 30e-12) / (0.833e-9 - 0.0167e-9)
    assert seed["setup_pass_fail"] == pytest.approx(110e-12 + slope * (2.5e-9 - 0.833e-9), abs=1e-16)
    assert flop.seed_from({}, 1e-9) == {}


def test_seed_from_three_neighbours():
    def result(edge):
        return {"setup": {"pass_fail": edge, "weste_harris": edge + 10e-12, "pushout": edge + 8e-12},
                "hold": {"pass_fail": -edge, "weste_harris": -edge + 5e-12, "pushout": -edge + 7e-12}}
    seed = flop.seed_from({"left": (1e-9, result(100e-12)), "up": (2e-9, result(60e-12)),
                           "diagonal": (1e-9, result(50e-12))}, 2e-9)
    assert seed["setup_pass_fail"] == pytest.approx(110e-12, abs=1e-16)
    assert flop.offsets(seed, "hold")["pushout"] == pytest.approx(7e-12, abs=1e-16)


def figures(r):
    return {"setup": {"pass_fail": r[0], "weste_harris": r[1], "pushout": r[2]},
            "hold": {"pass_fail": r[3], "weste_harris": r[4], "pushout": r[5]}}


def test_seed_spread_follows_its_neighbours():
    near = (1e-9, figures([100e-12, 115e-12, 110e-12, -60e-12, -50e-12, -55e-12]))
    three = flop.seed_from({"left": near, "up": near, "diagonal": near}, 1e-9)
    assert three["spread"] == flop.CLOSE_SEED
    assert flop.seed_from({"up": near}, 1e-9)["spread"] == flop.LOOSE_SEED
    assert flop.offsets(three, "setup") == pytest.approx({"weste_harris": 15e-12, "pushout": 10e-12}, abs=1e-18)


def test_seed_passes_over_a_figure_that_a_neighbour_missed():
    missed = figures([100e-12, 115e-12, 110e-12, -60e-12, None, -55e-12])
    full = figures([90e-12, 104e-12, 99e-12, -50e-12, -41e-12, -45e-12])
    seed = flop.seed_from({"left": (1e-9, missed), "up": (1e-9, full), "diagonal": (1e-9, full)}, 1e-9)
    assert seed["hold_weste_harris"] == pytest.approx(-41e-12, abs=1e-18)
    assert seed["hold_pushout"] == pytest.approx(-55e-12, abs=1e-18)
    seed = flop.seed_from({"left": (1e-9, missed), "up": (1e-9, missed), "diagonal": (1e-9, full)}, 1e-9)
    assert "hold_weste_harris" not in seed
    assert "weste_harris" not in flop.offsets(seed, "hold")


FLOOR = 200e-12
PITCH = flop.PITCH


def setup_curve(x):
    # fast rise near the edge, then an exponential tail
    edge = 30.37e-12
    if x <= edge:
        return None, False
    return FLOOR + 20e-24 / (x - edge) + 60e-12 * np.exp(-(x - edge) / 9e-12), True


def hold_curve(settle):
    def simulate(x):
        edge = -41.13e-12
        if x <= edge:
            return None, False
        return settle + 300e-24 / (x - edge), True
    return simulate


class FakeBench:
    header = HEADER
    vdd = VDD
    window = flop.WINDOWS["tt"]
    delay_load = 0.0017

    def stimulus(self, clock_slew, data_slew, case, load, data_ramp=None, side=None):
        return {"case": case[0], "lead": self.window["lead"] + 50e-12, "lag": self.window["lag"] + 50e-12}

    def run(self, stimulus, tdc, settle):
        return stimulus["case"], tdc


def fake_outcome(curve):
    def outcome(bench, stimulus, wave, rising, hold):
        case, tdc = wave
        return setup_curve(tdc) if case.startswith("setup") else curve(-tdc)
    return outcome


def lattice_least(condition, start=-400):
    k = start
    while not condition(k):
        k += 1
    return k


def parabola_tpcq(samples, slope):
    """tCQ where the parabola through three samples one pitch apart has the given slope."""
    before, at, after = samples
    a = (after - 2 * at + before) / (2 * PITCH ** 2)
    b = (after - before) / (2 * PITCH)
    u = (slope - b) / (2 * a)
    return at + b * u + a * u ** 2


def truths(hold, drop=PITCH):
    delay = lambda curve, k: curve(k * PITCH)[0] if curve(k * PITCH)[1] else None
    setup_edge = lattice_least(lambda k: setup_curve(k * PITCH)[1])
    weste_harris = lattice_least(lambda k: delay(setup_curve, k) is not None and delay(setup_curve, k + 1) is not None
                                 and delay(setup_curve, k) - delay(setup_curve, k + 1) <= drop)
    tcq_inf = setup_curve(flop.far_lead(HEADER, 0.5))[0]
    target = 1.1 * tcq_inf
    tpcq = parabola_tpcq([delay(setup_curve, weste_harris + k) for k in (-1, 0, 1)], -drop / PITCH)
    return {
        "setup": (setup_edge, weste_harris, lattice_least(lambda k: (delay(setup_curve, k) or 1) <= target)),
        "hold": (lattice_least(lambda k: hold(k * PITCH)[1]), lattice_least(lambda k: (delay(hold, k) or 1) <= tpcq),
                 lattice_least(lambda k: (delay(hold, k) or 1) <= target)),
    }


@pytest.mark.parametrize("shift", [None, 0.0, -9e-12, 9e-12])
def test_job_figures_are_the_least_lattice_points(monkeypatch, shift):
    hold = hold_curve(FLOOR)
    monkeypatch.setattr(flop, "outcome", fake_outcome(hold))
    truth = truths(hold)
    seed = {}
    if shift is not None:
        for side, values in truth.items():
            for name, k in zip(("pass_fail", "weste_harris", "pushout"), values):
                seed[f"{side}_{name}"] = k * PITCH + shift
        seed["spread"] = flop.CLOSE_SEED
    result = flop.setup_hold_job(FakeBench(), 0.5, 0.5, "rise", seed, 60)
    for side in ("setup", "hold"):
        found = tuple(round(result[side][name] / PITCH) for name in ("pass_fail", "weste_harris", "pushout"))
        assert found == truth[side]
    if shift == 0.0:
        assert result["transients"] <= 19


def test_hold_that_settles_above_tpcq_is_missed(monkeypatch):
    monkeypatch.setattr(flop, "outcome", fake_outcome(hold_curve(FLOOR + 15e-12)))
    result = flop.setup_hold_job(FakeBench(), 0.5, 0.5, "rise", {}, 60)
    assert result["hold"]["weste_harris"] is None
    assert "not met up to" in result["hold"]["missed"]["weste_harris"]
    assert result["hold"]["pushout"] is not None


def test_job_limit_just_past(monkeypatch):
    monkeypatch.setattr(flop, "outcome", fake_outcome(hold_curve(FLOOR)))
    used = flop.setup_hold_job(FakeBench(), 0.5, 0.5, "rise", {}, 60)["transients"]
    assert flop.setup_hold_job(FakeBench(), 0.5, 0.5, "rise", {}, used)["transients"] == used
    with pytest.raises(flop.SearchError, match=f"limit of {used - 1}"):
        flop.setup_hold_job(FakeBench(), 0.5, 0.5, "rise", {}, used - 1)


def fake_bench(transient=None):
    bench = SimpleNamespace(header=HEADER, vdd=VDD, window=flop.WINDOWS["tt"], delay_load=0.0005, largest_step=2e-12,
                            session=SimpleNamespace(transient=transient), controls=[], storage={}, idle_controls=dict,
                            vectors=["v(clk)", "v(q)", "i(vd)", "i(vclk)"], sources=[("D", "d", "d")],
                            capture_time=lambda stimulus, tdc: flop.Bench.capture_time(None, stimulus, tdc))
    bench.data_levels = lambda side, moves: flop.Bench.data_levels(bench, side, moves)
    bench.held_levels = lambda side: flop.Bench.held_levels(bench, side)
    return bench


def stimulus(case, clock_slew=0.5, data_slew=0.5):
    return flop.Bench.stimulus(fake_bench(), clock_slew, data_slew, case, 0.0005)


def test_capture_time_by_hand():
    # 0.5 ns slews are 833.3 ps ramps; the storing pulse and Q's settling end at tpre = 697.5 ps
    setup = stimulus(("setup_rise", 0, 0, 1))
    assert setup["tpre"] == pytest.approx(697.5e-12)
    # D's timed ramp may start 120 ps after tpre: its crossing is half a ramp later, and tDC more
    assert flop.Bench.capture_time(None, setup, 85e-12) == pytest.approx((817.5 + 416.67 + 85 + 1.0371) * 1e-12, abs=0.01e-12)
    # a small tDC puts the edge at the earliest the clock ramp allows: 120 ps after tpre less the
    # 20 ps of the early move, plus half the clock ramp
    assert flop.Bench.capture_time(None, setup, -100e-12) == pytest.approx((717.5 + 100 + 416.67 + 1.0371) * 1e-12, abs=0.01e-12)
    # a fast clock in a hold case waits the 1.2 ns rest after D's early move
    hold = stimulus(("hold_fall", 0, 1, 0), clock_slew=0.01, data_slew=0.01)
    assert flop.Bench.capture_time(None, hold, -50e-12) == pytest.approx((717.5 + 1200 + 1.0371) * 1e-12, abs=0.01e-12)


@pytest.mark.parametrize("tdc", [-0.3e-9, 0.0, 0.085e-9, 1.2e-9])
def test_timed_ramp_never_starts_before_the_quiet_time(tdc):
    setup = stimulus(("setup_rise", 0, 0, 1))
    tcap = flop.Bench.capture_time(None, setup, tdc)
    assert tcap - tdc - setup["xd"] * setup["rd"] >= setup["start"] - 1e-18
    assert tcap - setup["xc"] * setup["rc"] >= setup["tpre"] + flop.STORING_RAMP + flop.QUIET - 1e-18


def test_window_ends_a_settling_time_after_the_last_input_move():
    seen = {}

    def transient(parameters, step, stop, largest, vectors, moved=None):
        seen.update(parameters, stop=stop)
        return {"time": np.array([0.0, stop])}

    bench = fake_bench(transient)
    hold = stimulus(("hold_fall", 0, 1, 0))
    flop.Bench.run(bench, hold, 0.1e-9, 1e-9)
    clock_end = seen["tcap"] + 0.5 * hold["rc"]
    assert seen["stop"] == pytest.approx(clock_end + 1e-9)
    flop.Bench.run(bench, hold, -0.3e-9 - hold["rd"] / 2, 1e-9)
    data_end = seen["tcap"] + 0.3e-9 + hold["rd"]
    assert seen["stop"] == pytest.approx(data_end + 1e-9)
    with pytest.raises(flop.SearchError, match="outside the window"):
        flop.Bench.run(bench, hold, -0.31e-9 - hold["rd"] / 2, 1e-9)


def test_a_stopped_constraint_transient_moves_only_its_tdc():
    seen = {}

    def transient(parameters, step, stop, largest, vectors, moved=None):
        seen.update(parameters=dict(parameters), moved=moved)
        return {"time": np.array([0.0, stop])}

    bench = fake_bench(transient)
    flop.Bench.run(bench, stimulus(("hold_fall", 0, 1, 0)), 0.1e-9, 1e-9)
    assert seen["moved"] == {"tdc": 0.1e-9 + 1e-15} and seen["parameters"]["tdc"] == 0.1e-9


def test_far_delay_and_the_delay_table_share_one_transient():
    calls = []

    def transient(parameters, step, stop, largest, vectors, moved=None):
        calls.append((tuple(sorted(parameters.items())), stop))
        tcap = parameters["tcap"]
        time = np.linspace(0, stop, 20001)
        clock = np.interp(time, [0, tcap - 10e-12, tcap + 10e-12, stop], [0, 0, VDD, VDD])
        q = np.interp(time, [0, tcap + 150e-12, tcap + 250e-12, stop], [0, 0, VDD, VDD])
        if parameters["da"] == 1.0:
            q = VDD - q
        return {"time": time, "v(clk)": clock, "v(q)": q}

    bench = fake_bench(transient)
    bench.stimulus = lambda *args, **kwargs: flop.Bench.stimulus(bench, *args, **kwargs)
    bench.run = lambda *args: flop.Bench.run(bench, *args)
    tcq = flop.far_delay(bench, 0.5, "rise", flop.Budget(10))
    assert tcq == pytest.approx(200e-12, abs=0.05e-12)
    flop.delay_point(bench, 0.5, 0.0005)
    assert calls[2] == calls[0]


@pytest.mark.parametrize("shift", [0.0, -9e-12, 9e-12])
def test_weste_harris_only_gives_the_figures_of_the_whole_job(monkeypatch, shift):
    hold = hold_curve(FLOOR)
    monkeypatch.setattr(flop, "outcome", fake_outcome(hold))
    truth = truths(hold)
    seed = {"setup_weste_harris": truth["setup"][1] * PITCH + shift, "hold_weste_harris": truth["hold"][1] * PITCH + shift,
            "spread": flop.CLOSE_SEED}
    every = flop.setup_hold_job(FakeBench(), 0.5, 0.5, "rise", seed, 60)
    only = flop.setup_hold_job(FakeBench(), 0.5, 0.5, "rise", seed, 60, every=False)
    assert only["criteria"] == "weste_harris" and every["criteria"] == "all"
    for side in ("setup", "hold"):
        assert round(only[side]["weste_harris"] / PITCH) == truth[side][1]
        assert only[side]["pass_fail"] is None and only[side]["pushout"] is None
    assert only["setup"]["tpcq"] == every["setup"]["tpcq"]
    assert only["transients"] < every["transients"]


def test_weste_harris_only_needs_both_seeds(monkeypatch):
    monkeypatch.setattr(flop, "outcome", fake_outcome(hold_curve(FLOOR)))
    result = flop.setup_hold_job(FakeBench(), 0.5, 0.5, "rise", {"setup_weste_harris": 40e-12}, 60, every=False)
    assert result["criteria"] == "all" and result["setup"]["pass_fail"] is not None


def test_weste_harris_only_hold_that_settles_above_tpcq_is_missed(monkeypatch):
    monkeypatch.setattr(flop, "outcome", fake_outcome(hold_curve(FLOOR + 15e-12)))
    seed = {"setup_weste_harris": 40e-12, "hold_weste_harris": -20e-12, "spread": flop.CLOSE_SEED}
    result = flop.setup_hold_job(FakeBench(), 0.5, 0.5, "rise", seed, 60, every=False)
    assert result["hold"]["weste_harris"] is None
    assert "not met up to" in result["hold"]["missed"]["weste_harris"]


def exponential_setup(x):
    # 200 ps settled delay, 60 ps excess at tDC 0 decaying with 9 ps; no capture before 0
    if x < 0:
        return None, False
    return FLOOR + 60e-12 * np.exp(-x / 9e-12), True


def past_the_edge(simulate):
    """A curve as the job leaves it once its pass-fail edge at lattice point 0 is found."""
    curve = flop.Curve(simulate, flop.Budget(60))
    assert not curve.captured(-1) and curve.captured(0)
    return curve


def test_slope_point_between_lattice_points_by_hand():
    # the forward difference 60 ps e^(-k p / 9 ps) (1 - e^(-p / 9 ps)) falls to p = 0.5 ps at
    # k = 18 ln(6.4849) = 33.65, so the least lattice point that meets it is 34
    curve = flop.Curve(exponential_setup, flop.Budget(60))
    steep, _ = flop.weste_harris_setup(curve)
    assert not steep(33) and steep(34)
    curve = past_the_edge(exponential_setup)
    found, missed = flop.curve_criteria(curve, 0, 200, flop.conditions_of(curve, FLOOR, {}, slope=True), FLOOR, {})
    assert found == {"weste_harris": 34} and not missed
    # the slope is -1 at tDC = 9 ps ln(60 / 9) = 17.07 ps, where tCQ = 200 ps + 9 ps
    point, tpcq = flop.slope_point(curve, 34)
    assert point == pytest.approx(9e-12 * np.log(60 / 9), abs=0.02e-12)
    assert tpcq == pytest.approx(FLOOR + 9e-12, abs=0.02e-12)


TAU = 9e-12


def offset_setup(offset):
    """The exponential setup curve sampled a fraction of a pitch off the lattice."""
    return lambda x: exponential_setup(x + offset)


def lattice_setup(curve):
    steep, _ = flop.weste_harris_setup(curve)
    return lattice_least(steep, start=1)


@pytest.mark.parametrize("offset", [0.0, PITCH / 4])
def test_tpcq_off_the_lattice_against_the_closed_form(offset):
    curve = flop.Curve(offset_setup(offset), flop.Budget(80))
    setup = lattice_setup(curve)
    point, tpcq = flop.slope_point(curve, setup)
    assert point + offset == pytest.approx(TAU * np.log(60e-12 / TAU), abs=0.02e-12)
    assert tpcq == pytest.approx(FLOOR + TAU, abs=0.02e-12)


def shallow_hold(x):
    # settles 1 ps under tpcq and crosses it where its slope is -0.07: 50 ps e^(-x / tau) = 1 ps
    tau = 1e-12 / 0.07
    if x < -40e-12:
        return None, False
    return FLOOR + TAU - 1e-12 + 50e-12 * np.exp(-x / tau), True


def hold_against(tpcq):
    hold = flop.Curve(shallow_hold, flop.Budget(400))
    condition, _ = flop.within(hold, tpcq, FLOOR)
    return hold, lattice_least(condition, start=-40)


def test_a_shallow_hold_moves_with_the_lattice_tpcq_and_not_with_the_interpolated_one():
    interpolated, lattice = [], []
    for offset in (0.0, PITCH / 4):
        curve = flop.Curve(offset_setup(offset), flop.Budget(80))
        setup = lattice_setup(curve)
        interpolated.append(flop.slope_point(curve, setup)[1])
        lattice.append(curve.delay(setup))
    assert abs(interpolated[0] - interpolated[1]) < 0.02e-12
    holds = [hold_against(tpcq)[1] for tpcq in interpolated]
    assert abs(holds[0] - holds[1]) <= 1
    moved = [hold_against(tpcq)[1] for tpcq in lattice]
    assert abs(moved[0] - moved[1]) >= 3
    hold, figure = hold_against(interpolated[0])
    assert flop.crossing_slope(hold, figure) == pytest.approx(-0.07, abs=0.005)


def test_crossing_slope_at_the_edge_is_none():
    hold = flop.Curve(shallow_hold, flop.Budget(10))
    # -40 ps is the first lattice point that captures
    assert flop.crossing_slope(hold, -80) is None
    assert flop.crossing_slope(hold, -79) < 0


def test_samples_that_do_not_bracket_the_slope_fail():
    curve = flop.Curve(exponential_setup, flop.Budget(60))
    with pytest.raises(flop.SearchError, match="does not capture on both sides"):
        flop.slope_point(curve, 0)
    with pytest.raises(flop.SearchError, match="do not bracket slope -1"):
        flop.slope_point(curve, 20)
    with pytest.raises(flop.SearchError, match="do not bracket slope -1"):
        flop.slope_point(curve, 60)


def steep_everywhere(x):
    # tCQ falls 2 ps per ps of tDC across the whole window: the slope never reaches -1
    if x < 0:
        return None, False
    return FLOOR + 2 * (100e-12 - x), True


def test_slope_never_reaching_minus_one_gives_no_figure():
    curve = past_the_edge(steep_everywhere)
    found, missed = flop.curve_criteria(curve, 0, 150, flop.conditions_of(curve, FLOOR, {}, slope=True), FLOOR, {})
    assert "weste_harris" not in found
    assert missed["weste_harris"].startswith("not met up to 75.0 ps")
    curve = flop.Curve(steep_everywhere, flop.Budget(60))
    steep, estimate = flop.weste_harris_setup(curve)
    with pytest.raises(flop.SearchError, match="no change of outcome"):
        flop.weste_harris_only(curve, steep, estimate, 40, -10, 150, 4)


def test_one_slope_definition_moves_both_paths(monkeypatch):
    hold = hold_curve(FLOOR)
    monkeypatch.setattr(flop, "outcome", fake_outcome(hold))
    monkeypatch.setattr(flop, "SLOPE", -0.5)
    truth = truths(hold, drop=PITCH / 2)
    assert truth["setup"][1] != truths(hold)["setup"][1]
    seed = {"setup_weste_harris": truth["setup"][1] * PITCH, "hold_weste_harris": truth["hold"][1] * PITCH,
            "spread": flop.CLOSE_SEED}
    every = flop.setup_hold_job(FakeBench(), 0.5, 0.5, "rise", seed, 60)
    only = flop.setup_hold_job(FakeBench(), 0.5, 0.5, "rise", seed, 60, every=False)
    for result in (every, only):
        assert round(result["setup"]["weste_harris"] / PITCH) == truth["setup"][1]
        assert round(result["hold"]["weste_harris"] / PITCH) == truth["hold"][1]
    assert only["setup"]["tpcq"] == every["setup"]["tpcq"]


def test_tpcq_under_femtosecond_noise():
    # tCQ carries about 1 fs of noise at reltol 1e-5; on the 9 ps curve tpcq must scatter far less
    # than the tenth of a picosecond that moves a hold crossing at 0.075 by a lattice step
    generator = np.random.default_rng(7)
    found = []
    for _ in range(400):
        noise = {}

        def noisy(x):
            delay, captured = exponential_setup(x)
            key = round(x / PITCH)
            noise.setdefault(key, generator.normal(0, 1e-15))
            return (delay + noise[key] if captured else None), captured

        curve = flop.Curve(noisy, flop.Budget(80))
        found.append(flop.slope_point(curve, lattice_setup(curve))[1])
    assert np.std(found) < 15e-15
    assert abs(np.mean(found) - (FLOOR + TAU)) < 20e-15


def hump_hold(x):
    # meets tpcq = 200.1 ps from 48 to 57 ps, leaves it until 138 ps, then stays under it
    if x < 0:
        return None, False
    excess = 10e-12 * np.exp(-x / 30e-12) - 2e-12 * np.exp(-((x - 50e-12) / 12e-12) ** 2)
    return FLOOR + excess, True


def test_a_hold_curve_that_meets_tpcq_twice_gives_a_figure_that_depends_on_the_seed():
    # a listed miss (miss:hold_condition_assumed_monotonic): the search takes the condition as
    # monotonic, so the least lattice point it finds depends on where it starts
    found = []
    for guess in (100, 400):
        hold = flop.Curve(hump_hold, flop.Budget(60))
        condition, estimate = flop.within(hold, FLOOR + 0.1e-12, FLOOR)
        lo, hi = flop.bracket(condition, guess, 0, 600, width=4)
        found.append(flop.least_true(condition, lo, hi, estimate=estimate) * PITCH)
    assert found[0] == pytest.approx(48e-12, abs=0.6e-12)
    assert found[1] == pytest.approx(138.5e-12, abs=0.6e-12)


# the far lead follows the clock's ramp: D crosses its threshold 0.8 ns before the capturing
# edge's ramp begins. By hand, ramp = index x derate x 100 / (80 - 20) and the clock crosses its
# 50 % threshold half a ramp after it begins: hd 0.01 ns is a 16.667 ps ramp and 1.5 ns a 2.5 ns
# ramp (derate 1.0); hdll 0.01 ns is 12.5 ps, 1.5 ns is 1.875 ns and its twin index 2.0 ns is
# 2.5 ns (derate 0.75).
@pytest.mark.parametrize("kit_name, index, lead_ps", [
    ("hd", 0.01, 808.3333), ("hd", 1.5, 2050.0),
    ("hdll", 0.01, 806.25), ("hdll", 1.5, 1737.5), ("hdll", 2.0, 2050.0),
])
def test_far_lead_by_hand(kit_name, index, lead_ps):
    header = kit.read_header(kit_name, "tt_025C_1v80")
    assert flop.far_lead(header, index) == pytest.approx(lead_ps * 1e-12, abs=1e-16)


def test_far_lead_ends_of_each_kit_index():
    for kit_name, cell in (("hd", "sky130_fd_sc_hd__dfxtp_1"), ("hdll", "sky130_fd_sc_hdll__dfrtp_4")):
        constraint = kit.read_cell(kit_name, "tt_025C_1v80", cell)["constraints"][0]
        assert (constraint["index_1"][0], constraint["index_1"][-1]) == (0.01, 1.5)


def test_far_lead_needs_the_clock_threshold():
    header = {key: value for key, value in HEADER.items() if key != "input_threshold_pct_rise"}
    with pytest.raises(KeyError):
        flop.far_lead(header, 0.5)


def test_far_stimulus_window_holds_every_far_step():
    bench = fake_bench()
    bench.stimulus = lambda *args, **kwargs: flop.Bench.stimulus(bench, *args, **kwargs)
    for slew in (0.01, 1.5):
        stimulus = flop.far_stimulus(bench, slew, "rise", 0.0005)
        furthest = flop.far_lead(HEADER, slew) + flop.FAR_STEPS * flop.FAR_MOVE
        assert stimulus["lead"] == pytest.approx(furthest)
        capture = flop.Bench.capture_time(None, stimulus, flop.far_lead(HEADER, slew))
        # the clock's ramp begins FAR_LEAD after D's threshold crossing, plus the 1.0371 ps that
        # keeps the capturing edge off the lattice
        ramp_start = capture - stimulus["xc"] * stimulus["rc"]
        data_crossing = stimulus["start"] + stimulus["xd"] * stimulus["rd"]
        assert ramp_start - data_crossing == pytest.approx(flop.FAR_LEAD + 1.0371e-12, abs=1e-16)


# run in a process of its own, since a process holds one ngspice session
SETTLE_PROBE = """
import json, sys
from pathlib import Path
import numpy as np
from slipwindow import flop, kit
folder = Path(sys.argv[1])
cell = "sky130_fd_sc_hd__dfxtp_1"
kit.run("hd", "tt_025C_1v80", [cell], out_root=str(folder / "kit"))
info = json.loads((folder / "kit" / "hd" / "tt_025C_1v80.json").read_text())
bench = flop.Bench(info, cell, folder / "run", flop.LARGEST_STEP[info["process"]])
slew, load = 0.650743, info["cells"][cell]["delays"][0]["index_2"][-1]
stimulus = flop.far_stimulus(bench, slew, "fall", load)
stimulus["lead"] = 5e-9
found = []
for lead in (flop.far_lead(bench.header, slew), 4.5e-9):
    wave = bench.run(stimulus, lead, flop.far_settle(bench, load))
    tcq, captured = flop.outcome(bench, stimulus, wave, False, hold=False)
    ramp_start = wave["tcap"] - stimulus["xc"] * stimulus["rc"]
    found.append([tcq, bool(captured), float(np.interp(ramp_start, wave["time"], wave["v(q)"]))])
print(json.dumps({"load": load, "vdd": bench.vdd, "found": found}))
"""


def test_q_has_not_settled_from_the_storing_pulse_at_the_largest_load(tmp_path):
    # a listed miss (miss:delay_tables_q_unsettled_at_large_load): at the largest load of
    # sky130_fd_sc_hd__dfxtp_1's CLK to Q table, STORED_SETTLE leaves Q short of its rail when the
    # capturing edge's ramp begins, so tCQ of a falling Q still grows when D leads by more than the
    # far lead, because Q has longer to settle, not because D is nearer the clock
    import json
    import shutil
    import subprocess
    import sys
    assert shutil.which("ngspice"), "ngspice is not installed"
    result = subprocess.run([sys.executable, "-c", SETTLE_PROBE, str(tmp_path)], capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    probe = json.loads(result.stdout.strip().splitlines()[-1])
    assert probe["load"] == pytest.approx(0.162058)
    (near_tcq, near_captured, near_q), (far_tcq, far_captured, far_q) = probe["found"]
    assert near_captured and far_captured
    # at the far lead Q is about 39 mV under the 1.8 V rail and tCQ about 7 ps under its value with D
    # 4.5 ns ahead, where Q is within 1 mV of the rail
    assert probe["vdd"] - near_q > 0.03 and probe["vdd"] - far_q < 0.002
    assert far_tcq - near_tcq > 5e-12
