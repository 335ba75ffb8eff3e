import pytest

from slipwindow import refine
from slipwindow.compare import grid_lines

SETUP, HOLD = "setup_rising rise_constraint", "hold_rising fall_constraint"


def constraint(refinement):
    return {"pin": "D", "grids": {SETUP: {"index_1": [0.01, 0.255, 0.5], "index_2": [0.01, 0.5]},
                                  HOLD: {"index_1": [0.01, 0.5], "index_2": [0.01, 0.5]}},
            "refinement": refinement, "left_out": {}}


def test_sample_names_the_committed_grids():
    text = "\n".join(grid_lines(constraint({"from": "the committed fragment's grids"})))
    assert "Measured on the committed fragment's grids" in text
    assert f"| {SETUP} | 0.01, 0.255, 0.5 | 0.01, 0.5 |" in text and f"| {HOLD} | 0.01, 0.5 | 0.01, 0.5 |" in text


def centre(x, y, error, bound=3e-12):
    return {"related": x, "constrained": y,
            "tables": {SETUP: {"figure": 20e-12, "bilinear": 20e-12 - error, "error": error, "bound": bound,
                               "miss": error > 0.5 * bound}}}


def side_midpoint(x, y, axis, error, bound=3e-12):
    return {"related": x, "constrained": y, "axis": axis,
            "tables": {SETUP: {"figure": 20e-12, "line": 20e-12 - error, "error": error, "bound": bound,
                               "miss": error > 0.5 * bound}}}


# against its bound, the worst is a centre in one case and a side midpoint of a smaller error in the other
@pytest.mark.parametrize("beside, worst", [(side_midpoint(0.255, 0.01, 1, 5e-12, 6e-12), "| 4.00 | 3.00 |"),
                                           (side_midpoint(0.255, 0.01, 1, 3.5e-12, 2.5e-12), "| 3.50 | 2.50 |")])
@pytest.mark.parametrize("order", [1, -1])
def test_rounds_are_summed_up_with_the_worst_centre_or_side_midpoint(beside, worst, order, monkeypatch):
    monkeypatch.setattr(refine, "share_of", lambda: 0.6)
    first = {"round": 1, "index_1": [0.01, 0.5], "index_2": [0.01, 0.5],
             "centres": [centre(0.255, 0.255, 4e-12), centre(0.255, 0.1, 1e-12)][::order],
             "side_midpoints": [beside, side_midpoint(0.01, 0.255, 2, 0.3e-12),
                                side_midpoint(0.5, 0.255, 2, 0.2e-12)][::order],
             "sides": [{"cell": [0, 0], "errors": {"1": 1.2, "2": 0.1}, "split": [1]}],
             "splits": {"index_1": [0.255], "index_2": []}}
    second = {"round": 2, "index_1": [0.01, 0.255, 0.5], "index_2": [0.01, 0.5], "centres": [], "side_midpoints": [],
              "sides": [], "splits": {"index_1": [], "index_2": []}}
    lines = grid_lines(constraint({SETUP: {"rounds": [first, second], "between": []},
                                   HOLD: {"rounds": [], "between": []}}))
    assert f"| {SETUP} | 1 | 2 x 2 | 2 | 3 | 2 {worst} 0.255 | - |" in lines
    assert f"| {SETUP} | 2 | 3 x 2 | 0 | 0 | 0 | - | - | - | - |" in lines
    assert any("further than 0.6 of the bound" in line for line in lines)
