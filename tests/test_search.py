import math

import pytest

from slipwindow import search
from slipwindow.search import PITCH, Budget, Curve, SearchError, bracket, least_true, to_lattice


def hyperbola(edge, floor, scale):
    """tCQ = floor + scale / (x - edge), captured only past the edge."""
    def simulate(x):
        if x <= edge:
            return None, False
        return floor + scale / (x - edge), True
    return simulate


def exponential(edge, floor, excess, length):
    def simulate(x):
        if x <= edge:
            return None, False
        return floor + excess * math.exp(-(x - edge) / length), True
    return simulate


def brute(predicate, lo, hi):
    return next(k for k in range(lo + 1, hi + 1) if predicate(k))


def within(curve, target):
    return lambda k: curve.captured(k) and curve.delay(k) <= target


@pytest.mark.parametrize("edge", [100.13e-12, 100.37e-12, -52.21e-12])
def test_pass_fail_edge_between_samples(edge):
    curve = Curve(hyperbola(edge, 150e-12, 400e-24), Budget(40))
    lo, hi = bracket(curve.captured, 0, -2000, 2000)
    found = least_true(curve.captured, lo, hi) * PITCH
    assert edge < found <= edge + PITCH


@pytest.mark.parametrize("target", [165.3e-12, 151.77e-12, 230.9e-12])
def test_delay_crossing_on_hyperbola(target):
    edge, floor, scale = 100.13e-12, 150e-12, 400e-24
    curve = Curve(hyperbola(edge, floor, scale), Budget(40))
    truth = edge + scale / (target - floor)
    estimate = lambda lo, hi: search.exponential_estimate(curve.known(), target, floor)
    found = least_true(within(curve, target), to_lattice(edge), 2000, estimate=estimate) * PITCH
    assert truth <= found < truth + PITCH
    assert found - truth < 0.5e-12


@pytest.mark.parametrize("target", [160e-12, 151e-12])
def test_delay_crossing_on_exponential(target):
    edge, floor, excess, length = 33.3e-12, 150e-12, 120e-12, 17.1e-12
    curve = Curve(exponential(edge, floor, excess, length), Budget(40))
    truth = edge + length * math.log(excess / (target - floor))
    estimate = lambda lo, hi: search.exponential_estimate(curve.known(), target, floor)
    found = least_true(within(curve, target), to_lattice(edge), 4000, estimate=estimate) * PITCH
    assert truth <= found < truth + PITCH
    assert curve.budget.used <= 12


def test_slope_point_on_hyperbola():
    edge, floor, scale = 100.13e-12, 150e-12, 400e-24
    curve = Curve(hyperbola(edge, floor, scale), Budget(60))
    truth = edge + math.sqrt(scale)

    def steep(k):
        return curve.captured(k) and curve.captured(k + 1) and curve.delay(k) - curve.delay(k + 1) <= PITCH

    estimate = lambda lo, hi: search.slope_estimate(curve.known(), PITCH)
    found = least_true(steep, to_lattice(edge), 2000, estimate=estimate) * PITCH
    assert abs(found - truth) <= 0.5e-12


def test_estimates_never_change_the_answer():
    curve = Curve(exponential(10e-12, 150e-12, 80e-12, 20e-12), Budget(200))
    predicate = within(curve, 155e-12)
    plain = least_true(predicate, 20, 3000)
    wrong = least_true(predicate, 20, 3000, estimate=lambda lo, hi: lo + 1)
    assert plain == wrong == brute(predicate, 20, 3000)


def test_first_point_in_either_order():
    curve = Curve(exponential(10e-12, 150e-12, 80e-12, 20e-12), Budget(200))
    predicate = within(curve, 155e-12)
    truth = brute(predicate, 20, 3000)
    assert least_true(predicate, 20, 3000, first=truth - 40) == truth
    assert least_true(predicate, 20, 3000, first=truth + 40) == truth


def test_budget_limit_fails():
    curve = Curve(hyperbola(100e-12, 150e-12, 400e-24), Budget(3))
    with pytest.raises(SearchError, match="limit of 3"):
        lo, hi = bracket(curve.captured, 0, -2000, 2000)
        least_true(curve.captured, lo, hi)


def test_bracket_without_change_fails():
    curve = Curve(lambda x: (150e-12, True), Budget(40))
    with pytest.raises(SearchError, match="no change"):
        bracket(curve.captured, 0, -100, 100)


def test_bracket_grows_in_both_directions():
    predicate = lambda k: k >= 777
    assert bracket(predicate, 0, -5000, 5000) == (496, 1008)
    lo, hi = bracket(predicate, 3000, -5000, 5000)
    assert not predicate(lo) and predicate(hi)


def test_estimates_need_two_usable_samples():
    assert search.exponential_estimate([(10, 200e-12)], 160e-12, 150e-12) is None
    assert search.slope_estimate([(10, 150.1e-12), (20, 150.05e-12)], PITCH) is None


def steep_on(curve):
    def steep(k):
        return curve.captured(k) and curve.captured(k + 1) and curve.delay(k) - curve.delay(k + 1) <= PITCH
    return steep


def brute_steep(simulate, start):
    def delay(k):
        tcq, captured = simulate(k * PITCH)
        return tcq if captured else None
    k = start
    while delay(k) is None or delay(k + 1) is None or delay(k) - delay(k + 1) > PITCH:
        k += 1
    return k


@pytest.mark.parametrize("simulate", [hyperbola(100.13e-12, 150e-12, 400e-24),
                                      exponential(33.3e-12, 150e-12, 120e-12, 17.1e-12)])
@pytest.mark.parametrize("offset", [-9, 0, 9])
def test_slope_point_with_open_top_and_a_seed_either_side(simulate, offset):
    lo = brute(lambda k: simulate(k * PITCH)[1], -2000, 2000) - 1
    truth = brute_steep(simulate, lo)
    curve = Curve(simulate, Budget(40))
    curve.at(lo)
    curve.at(lo + 1)
    steep = steep_on(curve)
    estimate = lambda lo, hi: search.slope_estimate(curve.known(), PITCH)
    found = least_true(steep, lo, 3000, estimate=estimate, first=truth + offset, held=False)
    assert found == truth
    assert curve.budget.used <= 10


@pytest.mark.parametrize("spans", [(1, 1), (8, 8), (1, 12), (12, 1)])
def test_slope_estimate_is_exact_on_exponential(spans):
    edge, floor, excess, length = 33.3e-12, 150e-12, 120e-12, 17.1e-12
    simulate = exponential(edge, floor, excess, length)
    # the one-step forward difference equals one pitch at this lattice position
    crossing = (edge + length * math.log(excess * (1 - math.exp(-PITCH / length)) / PITCH)) / PITCH
    before, after = int(crossing) - 20, int(crossing) + 20
    lattice = [before, before + spans[0], after, after + spans[1]]
    points = [(k, simulate(k * PITCH)[0]) for k in lattice]
    assert search.slope_estimate(points, PITCH) == pytest.approx(crossing, abs=1e-6)


def test_slope_estimate_needs_no_settled_delay():
    # the delay dips below its settled value before it settles
    points = [(100, 150.9e-12), (101, 150.1e-12), (110, 149.6e-12), (111, 149.55e-12)]
    position = search.slope_estimate(points, PITCH)
    assert 100 < position < 104.5


@pytest.mark.parametrize("target", [152.2e-12, 175.0e-12])
def test_open_top_search_on_exponential(target):
    edge, floor, excess, length = 33.3e-12, 150e-12, 120e-12, 17.1e-12
    simulate = exponential(edge, floor, excess, length)
    curve = Curve(simulate, Budget(40))
    truth = edge + length * math.log(excess / (target - floor))
    estimate = lambda lo, hi: search.exponential_estimate(curve.known(), target, floor)
    lo = to_lattice(edge)
    curve.at(lo + 1)
    found = least_true(within(curve, target), lo, 4000, estimate=estimate, held=False) * PITCH
    assert truth <= found < truth + PITCH
    assert curve.budget.used <= 8


def test_open_top_search_misses_just_past_the_ceiling():
    simulate = exponential(10e-12, 150e-12, 80e-12, 20e-12)
    ceiling = 400
    at_ceiling = simulate(ceiling * PITCH)[0]
    for target, expected in ((at_ceiling * (1 - 1e-9), None), (at_ceiling, ceiling)):
        curve = Curve(simulate, Budget(60))
        estimate = lambda lo, hi: search.exponential_estimate(curve.known(), target, 150e-12)
        assert least_true(within(curve, target), 20, ceiling, estimate=estimate, held=False) == expected


def test_exponential_estimate_between_samples_is_exact_on_exponential():
    simulate = exponential(10e-12, 150e-12, 80e-12, 20e-12)
    points = [(k, simulate(k * PITCH)[0]) for k in (40, 41, 90)]
    truth = (10e-12 + 20e-12 * math.log(80 / 7.5)) / PITCH
    assert search.exponential_estimate(points, 157.5e-12, 150e-12) == pytest.approx(truth, abs=1e-6)


def test_tail_settled_above_the_target_points_to_the_far_end():
    points = [(100, 160e-12), (200, 158e-12), (400, 158e-12)]
    assert search.exponential_estimate(points, 155e-12, 150e-12) == math.inf


def test_step_limit_just_past():
    predicate = lambda k: k >= 37
    assert least_true(predicate, 0, 64, limit=6) == 37
    with pytest.raises(SearchError, match="after 5 steps"):
        least_true(predicate, 0, 64, limit=5)


def test_creeping_estimate_still_finds_the_answer():
    predicate = lambda k: k >= 700
    for estimate in (lambda lo, hi: lo + 1, lambda lo, hi: hi - 1):
        assert least_true(predicate, 0, 3000, estimate=estimate) == 700
        assert least_true(predicate, 0, 3000, estimate=estimate, held=False) == 700


def test_edge_estimate_is_exact_on_hyperbola():
    edge = 100.13e-12
    simulate = hyperbola(edge, 150e-12, 400e-24)
    points = [(k, simulate(k * PITCH)[0]) for k in (205, 230, 900)]
    assert search.edge_estimate(points, 150e-12) == pytest.approx(edge / PITCH, abs=1e-6)
    assert search.edge_estimate(points[:1], 150e-12) is None


@pytest.mark.parametrize("simulate", [hyperbola(100.13e-12, 150e-12, 400e-24),
                                      exponential(33.3e-12, 150e-12, 120e-12, 17.1e-12),
                                      hyperbola(-52.21e-12, 150e-12, 30e-24)])
def test_pass_fail_edge_with_estimates(simulate):
    from slipwindow import flop
    truth = brute(lambda k: simulate(k * PITCH)[1], -2000, 2000)
    curve = Curve(simulate, Budget(40))
    lo, hi = bracket(curve.captured, truth + 300, -2000, 2000, width=64)
    assert flop.pass_fail_edge(curve, lo, hi, 150e-12) == truth
    assert curve.budget.used <= 16
