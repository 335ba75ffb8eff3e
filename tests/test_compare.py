from slipwindow.compare import grid_lines


def constraint(refinement):
    return {"pin": "D", "grids": {"rise": {"index_1": [0.01, 0.255, 0.5], "index_2": [0.01, 0.5]},
                                  "fall": {"index_1": [0.01, 0.5], "index_2": [0.01, 0.5]}},
            "refinement": refinement, "left_out": {}}


def test_sample_names_the_committed_grids():
    text = "\n".join(grid_lines(constraint({"from": "the committed fragment's grids"})))
    assert "Measured on the committed fragment's grids" in text
    assert "| rise | 0.01, 0.255, 0.5 | 0.01, 0.5 |" in text and "| fall | 0.01, 0.5 | 0.01, 0.5 |" in text


def test_rounds_centres_and_splits_are_recorded():
    found = {"figure": 20e-12, "bilinear": 16e-12, "error": 4e-12, "bound": 3e-12, "miss": True}
    first = {"round": 1, "index_1": [0.01, 0.5], "index_2": [0.01, 0.5],
             "centres": [{"related": 0.255, "constrained": 0.255, "tables": {"setup_rising rise_constraint": found}}],
             "sides": [{"cell": [0, 0], "errors": {"1": 1.2, "2": 0.1}, "split": [1]}],
             "splits": {"index_1": [0.255], "index_2": []}}
    second = {"round": 2, "index_1": [0.01, 0.255, 0.5], "index_2": [0.01, 0.5], "centres": [], "sides": [],
              "splits": {"index_1": [], "index_2": []}}
    lines = grid_lines(constraint({"rise": {"rounds": [first, second], "between": []},
                                   "fall": {"rounds": [], "between": []}}))
    assert "| rise | 1 | 0.255 | 0.255 | setup_rising rise_constraint | 20.0 | 16.00 | 4.00 | 3.00 | yes |" in lines
    assert "| rise | 1 | 0.01 to 0.5 | 0.01 to 0.5 | 1.20 | 0.10 | CLK |" in lines
