import math
import re

import pytest

from slipwindow import measure, refine
from slipwindow.table import bilinear

PS = 1e-12
KIT = [0.01, 0.5, 1.5]
SPLIT = [0.01, 0.255, 0.5, 1.0, 1.5]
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


def run(table, index_1=KIT, index_2=KIT, rounds=2, share=0.5, every_side=True):
    return refine.refine(index_1, index_2, [SETUP, HOLD], table.grid, table.points, bound, rounds, share, every_side)


def plane(x, y):
    return (10 + 4 * x + 2 * y + 3 * x * y) * PS


def bumped(bumps):
    return lambda x, y: plane(x, y) + bumps.get((x, y), 0.0)


def side_midpoint(record, point):
    return next(entry for entry in record["side_midpoints"] if (entry["related"], entry["constrained"]) == point)


def thirds(index_1, index_2):
    """The points a third and two thirds along every side of every cell."""
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            for part in (1 / 3, 2 / 3):
                x = index_1[i] + part * (index_1[i + 1] - index_1[i])
                y = index_2[j] + part * (index_2[j + 1] - index_2[j])
                yield from [(x, index_2[j]), (x, index_2[j + 1]), (index_1[i], y), (index_1[i + 1], y)]


def worst_share(function, index_1, index_2, points):
    """The largest error of the bilinear value of the grid over the points, as a share of the bound."""
    values = [[function(x, y) for y in index_2] for x in index_1]
    return max(abs(bilinear(index_1, index_2, values, *point) - function(*point)) / bound(function(*point))
               for point in points)


# the plane's values lie between 10 and 26 ps, so every bound is the 3 ps absolute part

@pytest.mark.parametrize("where, splits", [((0.255, 0.01), {"index_1": [0.255], "index_2": []}),
                                           ((0.01, 1.0), {"index_1": [], "index_2": [1.0]}),
                                           ((1.0, 0.5), {"index_1": [1.0], "index_2": []}),
                                           ((0.5, 0.255), {"index_1": [], "index_2": [0.255]})])
@pytest.mark.parametrize("share, split", [(0.49, False), (0.51, True)])
def test_side_midpoint_just_inside_and_past_the_share(where, splits, share, split):
    outcome = run(Table(bumped({where: share * 3 * PS})))
    first = outcome["rounds"][0]
    assert side_midpoint(first, where)["tables"][SETUP]["miss"] == split
    assert side_midpoint(first, where)["tables"][SETUP]["error"] == pytest.approx(share * 3 * PS)
    assert not any(entry["tables"][SETUP]["miss"] for entry in first["centres"])
    assert not outcome["left_out"]
    if split:
        assert first["splits"] == splits and len(outcome["rounds"]) == 2
    else:
        assert outcome["index_1"] == KIT and outcome["index_2"] == KIT and len(outcome["rounds"]) == 1


@pytest.mark.parametrize("where, cell, splits", [((0.255, 0.255), [0, 0], {"index_1": [0.255], "index_2": [0.255]}),
                                                 ((1.0, 0.255), [1, 0], {"index_1": [1.0], "index_2": [0.255]}),
                                                 ((0.255, 1.0), [0, 1], {"index_1": [0.255], "index_2": [1.0]})])
@pytest.mark.parametrize("share, split", [(0.49, False), (0.51, True)])
def test_centre_just_inside_and_past_the_share(where, cell, splits, share, split):
    outcome = run(Table(bumped({where: share * 3 * PS})))
    first = outcome["rounds"][0]
    assert not any(entry["tables"][SETUP]["miss"] for entry in first["side_midpoints"])
    assert not outcome["left_out"]
    if split:
        # a bump at the centre alone leaves both sides straight, so both axes are split
        assert first["sides"] == [{"cell": cell, "errors": pytest.approx({"1": 0, "2": 0}, abs=1e-9), "split": [1, 2]}]
        assert first["splits"] == splits and len(outcome["rounds"]) == 2
    else:
        assert outcome["index_1"] == KIT and outcome["index_2"] == KIT and len(outcome["rounds"]) == 1


@pytest.mark.parametrize("share, split", [(0.79, False), (0.81, True)])
def test_delay_rule_centre_just_inside_and_past_its_share(share, split):
    table = Table(bumped({(0.255, 0.255): share * 3 * PS}))
    outcome = run(table, share=measure.DELAY_SHARE, every_side=False)
    first = outcome["rounds"][0]
    assert first["side_midpoints"] == [] and not outcome["left_out"]
    if split:
        # the side midpoints of the missing cell alone are measured to pick the axes
        assert table.measured[9 + 4:9 + 4 + 4] == [(0.01, 0.255), (0.255, 0.01), (0.255, 0.5), (0.5, 0.255)]
        assert first["splits"] == {"index_1": [0.255], "index_2": [0.255]}
    else:
        assert len(table.measured) == 9 + 4 and outcome["index_1"] == KIT and outcome["index_2"] == KIT


def test_a_plane_needs_no_round_after_the_first():
    table = Table(plane)
    outcome = run(table, rounds=3)
    assert outcome["index_1"] == KIT and outcome["index_2"] == KIT and not outcome["left_out"]
    # the grid, the centres and the side midpoints
    assert len(outcome["rounds"]) == 1 and len(table.measured) == 9 + 4 + 12


def curved(x, y):
    # the side midpoints of CLK 0.01 to 0.5 ns lie 2.03 ps off their lines, of 0.5 to 1.5 ns 0.68 ps
    return (20 * math.sqrt(x) + 2 * y * y + 3 * x * y) * PS


def test_only_the_intervals_that_need_it_split():
    outcome = run(Table(curved))
    first = outcome["rounds"][0]
    errors = {entry["related"]: round(entry["tables"][SETUP]["error"] / PS, 2)
              for entry in first["side_midpoints"] if entry["axis"] == 1 and entry["constrained"] == 0.01}
    assert errors == {0.255: 2.03, 1.0: 0.68}
    assert first["splits"] == {"index_1": [0.255], "index_2": []}
    assert outcome["rounds"][1]["index_1"] == [0.01, 0.255, 0.5, 1.5] and outcome["rounds"][1]["index_2"] == KIT


def test_the_other_axis_order_splits_the_other_axis():
    outcome = run(Table(lambda x, y: curved(y, x)))
    assert outcome["rounds"][0]["splits"] == {"index_1": [], "index_2": [0.255]}
    assert outcome["rounds"][1]["index_1"] == KIT and outcome["rounds"][1]["index_2"] == [0.01, 0.255, 0.5, 1.5]


def test_the_hold_table_alone_splits_the_shared_grid():
    # the setup table is a plane; the hold table bends in CLK only, so its side midpoints miss
    outcome = run(Table(plane, hold=lambda x, y: -curved(x, 0.5)))
    first = outcome["rounds"][0]
    assert not any(entry["tables"][SETUP]["miss"] for entry in first["centres"] + first["side_midpoints"])
    assert any(entry["tables"][HOLD]["miss"] for entry in first["side_midpoints"])
    assert first["splits"] == {"index_1": [0.255], "index_2": []}


def hump(s):
    """0 at 0.01 and 0.5 ns, 1 at their midpoint."""
    return (s - 0.01) * (0.5 - s) / 0.245 ** 2


@pytest.mark.parametrize("weights, axes", [((0.45, 0.25), [1]), ((0.25, 0.45), [2]), ((0.35, 0.3), [1, 2])])
def test_neither_side_past_the_share_splits_the_larger(weights, axes):
    # the first centre lies off by the sum of its two sides' errors, 0.7 or 0.65 of the bound;
    # sides closer than TIE split both axes
    def bowl(x, y):
        return (20 + weights[0] * 3 * hump(x) + weights[1] * 3 * hump(y)) * PS

    first = run(Table(bowl))["rounds"][0]
    decision = first["sides"][0]
    assert decision["cell"] == [0, 0]
    assert decision["errors"]["1"] == pytest.approx(weights[0]) and decision["errors"]["2"] == pytest.approx(weights[1])
    assert decision["split"] == axes
    assert (0.255 in first["splits"]["index_1"]) == (1 in axes)
    assert (0.255 in first["splits"]["index_2"]) == (2 in axes)


def test_the_issue_shape_splits_where_every_centre_passes():
    # convex along the clock slew, concave along the data slew, the same hump in every kit interval:
    # the kit grid sees a flat table, every centre lies on it, every side midpoint 0.8 of the bound off
    def arch(s):
        interval = 0 if s <= 0.5 else 1
        low, high = KIT[interval], KIT[interval + 1]
        return (s - low) * (high - s) / ((high - low) / 2) ** 2

    def shape(x, y):
        return (20 + 2.4 * arch(y) - 2.4 * arch(x)) * PS

    outcome = run(Table(shape), rounds=4)
    first = outcome["rounds"][0]
    assert all(entry["tables"][SETUP]["error"] < 1e-3 * PS for entry in first["centres"])
    assert all(entry["tables"][SETUP]["miss"] for entry in first["side_midpoints"])
    assert first["splits"] == {"index_1": [0.255, 1.0], "index_2": [0.255, 1.0]}
    assert outcome["index_1"] == SPLIT and outcome["index_2"] == SPLIT and not outcome["left_out"]
    assert worst_share(shape, SPLIT, SPLIT, thirds(SPLIT, SPLIT)) <= 1
    assert run(Table(shape), rounds=4, every_side=False)["index_1"] == KIT


def rise(s):
    return 120 * (1 - math.exp(-s / 0.5))


def saddle(x, y):
    return (120 + rise(y) - rise(x)) * PS


def test_a_saddle_is_split_until_the_points_between_centres_pass():
    # curvatures of opposite sign in the two axes cancel at every centre; the side midpoints do not
    outcome = run(Table(saddle), rounds=8)
    assert outcome["rounds"][0]["splits"]["index_1"] and outcome["rounds"][0]["splits"]["index_2"]
    index_1, index_2 = outcome["index_1"], outcome["index_2"]
    assert SETUP in outcome["left_out"] or worst_share(saddle, index_1, index_2,
                                                       [(1.4, 0.235), *thirds(index_1, index_2)]) <= 1


def test_the_delay_rule_keeps_the_kit_grid_on_a_saddle():
    # the delay rule reads centres only, so the kit grid stays although CLK 1.4 ns, D 0.235 ns
    # lies past the bound
    table = Table(saddle)
    outcome = run(table, rounds=8, share=measure.DELAY_SHARE, every_side=False)
    assert outcome["index_1"] == KIT and outcome["index_2"] == KIT and len(outcome["rounds"]) == 1
    assert not outcome["left_out"] and outcome["rounds"][0]["side_midpoints"] == []
    assert len(table.measured) == 9 + 4
    assert worst_share(saddle, KIT, KIT, [(1.4, 0.235)]) > 2


def test_round_limit_leaves_the_table_out_with_its_error():
    def kink(x, y):
        return (10 + 200 * math.sqrt(x - 0.01) + y) * PS
    outcome = run(Table(kink), rounds=2)
    assert len(outcome["rounds"]) == 2
    assert SETUP in outcome["left_out"] and HOLD in outcome["left_out"]
    reason = outcome["left_out"][SETUP][0]
    assert reason.startswith("still missed after round 2 at the side midpoint CLK ")
    assert "ps from the straight line between its ends, bound" in reason


def errors_of(reasons):
    return [float(re.search(r": ([0-9.]+) ps from", reason).group(1)) for reason in reasons]


@pytest.mark.parametrize("bumps, first", [
    ({(0.255, 0.01): 1.8 * PS, (1.0, 0.01): 2.4 * PS}, "side midpoint CLK 1 ns, D 0.01 ns: 2.40 ps"),
    ({(0.255, 0.01): 2.4 * PS, (1.0, 0.01): 1.8 * PS}, "side midpoint CLK 0.255 ns, D 0.01 ns: 2.40 ps"),
    ({(0.255, 0.255): 1.8 * PS, (1.0, 0.01): 2.4 * PS}, "side midpoint CLK 1 ns, D 0.01 ns: 2.40 ps"),
    ({(0.255, 0.255): 2.4 * PS, (1.0, 0.01): 1.8 * PS}, "centre CLK 0.255 ns, D 0.255 ns: 2.40 ps"),
])
def test_reasons_of_a_table_left_out_come_worst_first(bumps, first):
    reasons = run(Table(bumped(bumps)), rounds=1)["left_out"][SETUP]
    assert len(reasons) == 2 and f"still missed after round 1 at the {first} from" in reasons[0]
    assert errors_of(reasons) == [2.4, 1.8]


def test_failed_grid_point_leaves_the_table_out():
    outcome = run(Table(plane, failing=[(1.5, 0.01)]))
    assert "no figure at CLK 1.5 ns, D 0.01 ns" in outcome["left_out"][SETUP][0]


def test_failed_centre_leaves_the_table_out():
    outcome = run(Table(plane, failing=[(0.255, 1.0)]), rounds=3)
    assert "no figure at the centre CLK 0.255 ns, D 1 ns" in outcome["left_out"][SETUP][0]
    assert "limit of 60 transients" in outcome["left_out"][HOLD][0]


def test_failed_side_midpoint_leaves_the_table_out():
    outcome = run(Table(plane, failing=[(1.0, 0.01)]), rounds=3)
    assert "no figure at the side midpoint CLK 1 ns, D 0.01 ns" in outcome["left_out"][SETUP][0]
    assert "limit of 60 transients" in outcome["left_out"][HOLD][0]


@pytest.mark.parametrize("where", [(0.5, 0.5), (0.255, 1.0), (1.0, 0.5)])
def test_missed_figure_of_one_table_leaves_only_that_table_out(where):
    class Missed(Table):
        def figures(self, point):
            found = super().figures(point)
            if point == where:
                found[HOLD] = None
                found[f"{HOLD}_missed"] = "not met up to 308.0 ps"
            return found

    outcome = run(Missed(plane))
    assert "not met up to 308.0 ps" in outcome["left_out"][HOLD][0]
    assert SETUP not in outcome["left_out"]


# the accuracy rule

LOCKED = refine.ACCURACY.read_text()


def rule(tmp_path, text):
    path = tmp_path / "accuracy.toml"
    path.write_text(text)
    return path


def with_line(key, line):
    text, count = re.subn(rf"^{key} = .*$", line, LOCKED, flags=re.M)
    assert count == 1
    return text


@pytest.mark.parametrize("text, message", [
    (with_line("share", ""), "no refine.share"),
    (with_line("dyadic_indices", "dyadic_indices = true\nleast_distance = 0.1"), "unknown key unseen.least_distance"),
    (LOCKED + "\n[direct]\nworkers = 4\n", "unknown section direct"),
    (LOCKED.replace("[paths]\n", "").replace("relative = 0.10\n", ""), r"no \[paths\] section"),
    (with_line("share", "share = 0"), "refine.share = 0 is not valid"),
    (with_line("share", "share = 1.5"), "refine.share = 1.5 is not valid"),
    (with_line("share", "share = '0.5'"), "refine.share = '0.5' is not valid"),
    (with_line("sides", 'sides = "1/1"'), "unseen.sides = '1/1' is not valid"),
    (with_line("sides", 'sides = "a third"'), "unseen.sides = 'a third' is not valid"),
    (with_line("points", 'points = [["middle", "first"]]'), "unseen.points = .* is not valid"),
    (with_line("points", 'points = [["first 3/2", "last"]]'), "unseen.points = .* is not valid"),
    (with_line("dyadic_indices", "dyadic_indices = false"), "unseen.dyadic_indices = False is not valid"),
    (with_line("absolute_ps", "absolute_ps = 'three'"), "unseen.absolute_ps = 'three' is not valid"),
    ("[unseen\n", "cannot read the accuracy rule"),
])
def test_a_garbled_rule_fails(tmp_path, text, message):
    path = rule(tmp_path, text)
    for read in (refine.rule_of, refine.bound_of, refine.share_of):
        with pytest.raises(refine.RefineError, match=message):
            read(path)


def test_a_missing_rule_fails(tmp_path):
    with pytest.raises(refine.RefineError, match="cannot read the accuracy rule"):
        refine.rule_of(tmp_path / "accuracy.toml")


def test_the_rule_comes_from_the_locked_file(tmp_path):
    assert refine.share_of() == 0.5
    locked = refine.bound_of()
    assert locked(100 * PS) == pytest.approx(5 * PS)
    assert locked(-10 * PS) == pytest.approx(3 * PS)
    assert refine.share_of(rule(tmp_path, with_line("share", "share = 0.8"))) == 0.8


@pytest.mark.parametrize("order", [1, -1])
def test_a_split_asked_by_a_table_left_out_in_the_same_round_is_dropped(order):
    # the hold table misses at one side midpoint and has no figure at another, so it is left out
    # in round 1; the setup table is a plane, so nothing is split and no second round is measured
    class Lost(Table):
        def figures(self, point):
            found = super().figures(point)
            if point == (0.255, 0.01):
                found[HOLD] += 10 * PS
            if point == (1.0, 1.5):
                found[HOLD] = None
                found[f"{HOLD}_missed"] = "not met up to 308.0 ps"
            return found

    tables = [SETUP, HOLD][::order]
    table = Lost(plane)
    outcome = refine.refine(KIT, KIT, tables, table.grid, table.points, bound, 3, 0.5, True)
    assert HOLD in outcome["left_out"] and SETUP not in outcome["left_out"]
    assert len(outcome["rounds"]) == 1 and outcome["index_1"] == KIT and outcome["index_2"] == KIT
