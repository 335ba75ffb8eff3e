import pytest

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


def centre(x, y, error, miss):
    return {"related": x, "constrained": y,
            "tables": {SETUP: {"figure": 20e-12, "bilinear": 20e-12 - error, "error": error, "bound": 3e-12, "miss": miss}}}


@pytest.mark.parametrize("order", [1, -1])
def test_rounds_are_summed_up_with_the_worst_centre(order):
    first = {"round": 1, "index_1": [0.01, 0.5], "index_2": [0.01, 0.5],
             "centres": [centre(0.255, 0.255, 4e-12, True), centre(0.255, 0.1, 1e-12, False)][::order],
             "sides": [{"cell": [0, 0], "errors": {"1": 1.2, "2": 0.1}, "split": [1]}],
             "splits": {"index_1": [0.255], "index_2": []}}
    second = {"round": 2, "index_1": [0.01, 0.255, 0.5], "index_2": [0.01, 0.5], "centres": [], "sides": [],
              "splits": {"index_1": [], "index_2": []}}
    lines = grid_lines(constraint({SETUP: {"rounds": [first, second], "between": []},
                                   HOLD: {"rounds": [], "between": []}}))
    assert f"| {SETUP} | 1 | 2 x 2 | 2 | 1 | 4.00 | 3.00 | 0.255 | - |" in lines
    assert f"| {SETUP} | 2 | 3 x 2 | 0 | 0 | - | - | - | - |" in lines
