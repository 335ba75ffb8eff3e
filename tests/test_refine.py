import math

import pytest

from slipwindow import refine

PS = 1e-12
KIT = [0.01, 0.5, 1.5]
SETUP, HOLD = "setup_rising rise_constraint", "hold_rising fall_constraint"


def bound(value):
    return max(0.05 * abs(value), 3 * PS)


class Table:
    """Made-up figures of both tables of one Q edge; counts every point measured."""

    def __init__(self, setup, hold=None, failing=()):
        self.setup = setup
        self.hold = hold or (lambda x, y: -setup(x, y))
        self.failing = set(failing)
        self.measured = []

    def figures(self, point):
        self.measured.append(point)
        if point in self.failing:
            return {"failed": "search stopped at its limit of 60 transients"}
        return {SETUP: self.setup(*point), HOLD: self.hold(*point)}

    def grid(self, index_1, index_2):
        return {(x, y): self.figures((x, y)) for x in index_1 for y in index_2}

    def points(self, points, index_1, index_2):
        return {point: self.figures(point) for point in points}


def run(table, index_1=KIT, index_2=KIT, rounds=2):
    return refine.refine(index_1, index_2, [SETUP, HOLD], table.grid, table.points, bound, rounds)


def plane(x, y):
    return (10 + 4 * x + 2 * y + 3 * x * y) * PS


def bumped(size, where=(0.255, 0.255)):
    return lambda x, y: plane(x, y) + (size if (x, y) == where else 0.0)


@pytest.mark.parametrize("share, split", [(0.79, False), (0.81, True)])
def test_centre_just_inside_and_past_the_share(share, split):
    # the plane's value at the first centre is about 12.4 ps, so its bound is the 3 ps absolute part
    outcome = run(Table(bumped(share * 3 * PS)))
    assert len(outcome["rounds"]) == (2 if split else 1) and not outcome["left_out"]
    if split:
        # a bump at the centre alone leaves both sides straight, so both axes are split
        assert outcome["index_1"] == [0.01, 0.255, 0.5, 1.5] and outcome["index_2"] == [0.01, 0.255, 0.5, 1.5]
    else:
        assert outcome["index_1"] == KIT and outcome["index_2"] == KIT


def test_a_plane_needs_no_round_after_the_first():
    table = Table(plane)
    outcome = run(table, rounds=3)
    assert outcome["index_1"] == KIT and outcome["index_2"] == KIT and not outcome["left_out"]
    assert len(outcome["rounds"]) == 1 and len(table.measured) == 9 + 4


def curved(x, y):
    # every centre differs from its bilinear value by another amount: 4.95, 4.57, 1.58 and 1.20 ps
    return (50 * math.sqrt(x) + 2 * y * y + 3 * x * y) * PS


def test_only_the_intervals_that_need_it_split():
    outcome = run(Table(curved))
    centres = outcome["rounds"][0]["centres"]
    errors = sorted(round(entry["tables"][SETUP]["error"] / PS, 2) for entry in centres)
    assert len(set(errors)) == 4
    assert outcome["rounds"][0]["splits"] == {"index_1": [0.255], "index_2": []}
    assert outcome["rounds"][1]["index_1"] == [0.01, 0.255, 0.5, 1.5] and outcome["rounds"][1]["index_2"] == KIT


def test_the_hold_table_alone_splits_the_shared_grid():
    # the setup table is a plane; the hold table bends in CLK only, so its centres miss
    outcome = run(Table(plane, hold=lambda x, y: -curved(x, 0.5)))
    first = outcome["rounds"][0]
    assert not any(entry["tables"][SETUP]["miss"] for entry in first["centres"])
    assert any(entry["tables"][HOLD]["miss"] for entry in first["centres"])
    assert first["splits"]["index_1"] and outcome["index_1"] != KIT


def test_the_other_axis_order_splits_the_other_axis():
    outcome = run(Table(lambda x, y: curved(y, x)))
    assert outcome["rounds"][0]["splits"] == {"index_1": [], "index_2": [0.255]}
    assert outcome["rounds"][1]["index_1"] == KIT and outcome["rounds"][1]["index_2"] == [0.01, 0.255, 0.5, 1.5]


@pytest.mark.parametrize("weights, axes", [((1.0, 0.6), [1]), ((0.6, 1.0), [2]), ((0.8, 0.8), [1, 2])])
def test_neither_side_past_the_share_splits_the_larger(weights, axes):
    # quadratic in each axis: the first centre's error is the sum of the two sides' errors
    def bowl(x, y):
        return (20 + weights[0] * 38 * (x - 0.01) * (0.5 - x) + weights[1] * 38 * (y - 0.01) * (0.5 - y)) * PS
    outcome = run(Table(bowl))
    first = outcome["rounds"][0]["sides"][0]
    assert first["cell"] == [0, 0]
    assert max(first["errors"].values()) <= refine.SHARE
    assert first["split"] == axes


def test_round_limit_leaves_the_table_out_with_its_error():
    def kink(x, y):
        return (10 + 200 * math.sqrt(x - 0.01) + y) * PS
    outcome = run(Table(kink), rounds=2)
    assert len(outcome["rounds"]) == 2
    assert SETUP in outcome["left_out"] and HOLD in outcome["left_out"]
    reason = outcome["left_out"][SETUP][0]
    assert "still missed after round 2" in reason and "ps from the bilinear value, bound" in reason


def test_failed_centre_leaves_the_table_out():
    table = Table(plane, failing=[(0.255, 1.0)])
    outcome = run(table, rounds=3)
    assert "no figure at the centre CLK 0.255 ns, D 1 ns" in outcome["left_out"][SETUP][0]
    assert "limit of 60 transients" in outcome["left_out"][HOLD][0]


def test_failed_grid_point_leaves_the_table_out():
    outcome = run(Table(plane, failing=[(1.5, 0.01)]))
    assert "no figure at CLK 1.5 ns, D 0.01 ns" in outcome["left_out"][SETUP][0]


def test_missed_figure_of_one_table_leaves_only_that_table_out():
    class Missed(Table):
        def figures(self, point):
            found = super().figures(point)
            if point == (0.5, 0.5):
                found[HOLD] = None
                found[f"{HOLD}_missed"] = "not met up to 308.0 ps"
            return found
    outcome = run(Missed(plane))
    assert "not met up to 308.0 ps" in outcome["left_out"][HOLD][0]
    assert SETUP not in outcome["left_out"]


def test_unreadable_bound_fails(tmp_path):
    with pytest.raises(refine.RefineError):
        refine.bound_of(tmp_path / "accuracy.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[unseen]\nrelative = 'five'\n")
    with pytest.raises(refine.RefineError):
        refine.bound_of(garbled)


def test_bound_comes_from_the_locked_file():
    locked = refine.bound_of()
    assert locked(100 * PS) == pytest.approx(5 * PS)
    assert locked(-10 * PS) == pytest.approx(3 * PS)


def test_a_saddle_passes_every_centre_while_points_between_them_miss():
    # a listed miss (miss:refine_centres_pass_a_saddle): curvatures of opposite sign in the two axes
    # cancel at every centre, so the rule keeps the kit's grid although a point a tenth of an
    # interval from the nearest index lies past the bound
    def rise(s):
        return 120 * (1 - math.exp(-s / 0.5))

    def saddle(x, y):
        return (120 + rise(y) - rise(x)) * PS

    table = Table(saddle)
    outcome = run(table, rounds=3)
    assert outcome["index_1"] == KIT and outcome["index_2"] == KIT and len(outcome["rounds"]) == 1
    x, y = 1.4, 0.235
    values = [[saddle(a, b) for b in KIT] for a in KIT]
    from slipwindow.table import bilinear
    error = abs(bilinear(KIT, KIT, values, x, y) - saddle(x, y))
    assert error > 2 * bound(saddle(x, y))
