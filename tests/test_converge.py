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


# the far lead's convergence report

from slipwindow import converge  # noqa: E402

HD_HEADER = {"input_threshold_pct_rise": 50.0, "slew_lower_threshold_pct_rise": 20.0,
             "slew_upper_threshold_pct_rise": 80.0, "slew_derate_from_library": 1.0}


def test_far_leads_by_hand():
    # a 1.5 ns slew is a 2.5 ns ramp: the far lead is 0.8 + 1.25 ns, and the sweep runs from three
    # 0.2 ns steps nearer to four further
    leads = converge.far_leads(HD_HEADER, 1.5)
    assert [round(lead * 1e12, 6) for lead in leads] == [1450, 1650, 1850, 2050, 2250, 2450, 2650, 2850]


@pytest.mark.parametrize("index, pairs, slowest", [
    ([0.01, 0.5, 1.5], [], 1.5),
    ([0.01, 0.5, 1.5], [(0.0133, 0.0133), (2.0, 0.0133)], 2.0),
    ([0.01, 2.5, 1.5], [(2.0, 0.0133), (0.0133, 3.0)], 2.5),
])
def test_slowest_clock(index, pairs, slowest):
    kit = {"cells": {"cell": {"constraints": [{"index_1": index, "index_2": [0.01, 9.0]}]}}}
    assert converge.slowest_clock(kit, "cell", pairs) == slowest


def test_far_report_by_hand():
    leads = converge.far_leads(HD_HEADER, 1.5)
    tcq = [300.9e-12, 300.5e-12, 300.3e-12, 300.25e-12, 300.22e-12, 300.21e-12, 300.2e-12, 300.2e-12]
    results = [{"kit": "hd", "cell": "cell", "clock_slew": 1.5, "leads": leads,
                "rows": [{"pin": "D", "state": "", "q_edge": "fall", "tcq": tcq, "fixed": 302.2e-12,
                          "settled": 300.22e-12}]}]
    text = converge.far_report(results, "tt_025C_1v80", "0123456")
    assert "| 1.450 ns (-3) | 1.650 ns (-2) | 1.850 ns (-1) | 2.050 ns (+0) |" in text
    # tCQ at the far lead (the fourth lead), then each lead less the furthest, then 0.8 ns less it
    assert ("| D | - | fall | 300.25 | +0.700 | +0.300 | +0.100 | +0.050 | +0.020 | +0.010 | +0.000 | +0.000 "
            "| +2.000 | 300.22 |") in text
    assert "at commit 0123456" in text
