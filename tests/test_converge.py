import pytest

from slipwindow.converge import positions

PITCH = 0.5e-12


def test_positions_by_hand():
    # slopes -1.2 (at 9.75 ps) then -0.8 (at 10.25 ps): -1 is crossed halfway, at 10 ps
    setup = [[9.5e-12, 201.2e-12, True], [10e-12, 200.6e-12, True], [10.5e-12, 200.2e-12, True]]
    # hold: 0.3 ps above tpcq at -20.5 ps, 0.1 ps below at -20 ps: the bound is crossed at -20.125 ps
    hold = [[-20.5e-12, 200.9e-12, True], [-20e-12, 200.5e-12, True]]
    result = {"setup": {"weste_harris": 10e-12, "tpcq": 200.6e-12, "samples": setup},
              "hold": {"weste_harris": -20e-12, "samples": hold}}
    found = positions(result)
    assert found["setup"]["weste_harris"] == pytest.approx(10e-12, abs=1e-16)
    assert found["hold"]["weste_harris"] == pytest.approx(-20.125e-12, abs=1e-16)


def test_hold_at_the_edge_keeps_its_lattice_point():
    result = {"setup": {"weste_harris": 10e-12, "tpcq": 200.6e-12,
                        "samples": [[9.5e-12, 201.2e-12, True], [10e-12, 200.6e-12, True], [10.5e-12, 200.2e-12, True]]},
              "hold": {"weste_harris": -20e-12, "samples": [[-20.5e-12, None, False], [-20e-12, 200.5e-12, True]]}}
    assert positions(result)["hold"]["weste_harris"] == pytest.approx(-20e-12, abs=1e-16)
