import math

import pytest

from slipwindow import measure

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]


class FakePool:
    """Stands in for the worker pool: each delay point is a formula of slew and load."""

    def __init__(self, formula):
        self.formula = formula
        self.calls = 0

    def map(self, function, arguments):
        results = []
        for slew, load in arguments:
            self.calls += 1
            value = self.formula(slew, load)
            results.append({"slew": slew, "load": load, "cell_rise": value, "cell_fall": value * 0.9,
                            "rise_transition": value * 0.5, "fall_transition": value * 0.4})
        return results


def test_plane_needs_no_points():
    pool = FakePool(lambda s, c: 0.1 + 0.2 * s + 3 * c + 4 * s * c)
    tables, failed = measure.delay_tables(pool, SLEWS, LOADS, rounds=2)
    assert not failed
    assert tables["index_1"] == SLEWS and tables["index_2"] == LOADS
    assert tables["cell_rise"][2][1] == pytest.approx(0.1 + 0.2 + 0.03 + 0.04)


def test_curved_table_gains_points():
    pool = FakePool(lambda s, c: 0.1 + 0.5 * math.sqrt(s) + 3 * c)
    tables, failed = measure.delay_tables(pool, SLEWS, LOADS, rounds=2)
    assert not failed
    assert len(tables["index_1"]) > len(SLEWS)
    assert set(SLEWS) <= set(tables["index_1"])


def test_centre_just_inside_and_past_the_margin():
    # a bump at one centre only, against 4 % of the simulated value: 3.9 % passes, 4.5 % adds points
    centre = (0.55, 0.055)

    def bump(size):
        def formula(s, c):
            base = 0.2 + 0.1 * s + c
            return base * (1 + size) if (s, c) == centre else base
        return formula

    tables, _ = measure.delay_tables(FakePool(bump(0.039)), SLEWS, LOADS, rounds=1)
    assert tables["index_1"] == SLEWS
    tables, _ = measure.delay_tables(FakePool(bump(0.045)), SLEWS, LOADS, rounds=1)
    assert 0.55 in tables["index_1"] and 0.055 in tables["index_2"]


def test_failed_point_gives_no_table():
    class Failing(FakePool):
        def map(self, function, arguments):
            results = super().map(function, arguments)
            results[3] = {"slew": results[3]["slew"], "load": results[3]["load"], "failed": "no transition"}
            return results

    tables, failed = measure.delay_tables(Failing(lambda s, c: 0.2), SLEWS, LOADS, rounds=2)
    assert failed and "cell_rise" not in tables


def test_seed_between_grid_points():
    def result(edge, hold=-50e-12):
        return {"setup": {"pass_fail": edge, "weste_harris": edge + 10e-12, "pushout": edge + 8e-12},
                "hold": {"pass_fail": hold, "weste_harris": None, "pushout": hold + 7e-12}}
    grid = {("rise", 0.01, 0.01): result(10e-12), ("rise", 0.5, 0.01): result(30e-12),
            ("rise", 0.01, 0.5): result(50e-12), ("rise", 0.5, 0.5): result(90e-12)}
    seed = measure.seed_between(grid, [0.01, 0.5], [0.01, 0.5], 0.255, 0.255, "rise")
    assert seed["setup_pass_fail"] == pytest.approx(45e-12)
    assert seed["spread"] == measure.flop.CLOSE_SEED
    assert "hold_weste_harris" not in seed
    # off the centre the nearer corners weigh more: a quarter of the way along the related axis
    seed = measure.seed_between(grid, [0.01, 0.5], [0.01, 0.5], 0.1325, 0.01, "rise")
    assert seed["setup_pass_fail"] == pytest.approx(15e-12)
    grid[("rise", 0.5, 0.5)] = {"failed": "no bracket"}
    seed = measure.seed_between(grid, [0.01, 0.5], [0.01, 0.5], 0.255, 0.255, "rise")
    assert seed["setup_pass_fail"] == pytest.approx(30e-12) and seed["spread"] == measure.flop.LOOSE_SEED
