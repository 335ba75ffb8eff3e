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

    estimate = lambda lo, hi: search.slope_estimate(curve.known(), floor)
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
    assert search.slope_estimate([(10, 150.1e-12), (20, 150.05e-12)], 150e-12) is None
