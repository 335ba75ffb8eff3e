import json
import math
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from slipwindow import flop, measure, model, refine

ROOT = Path(__file__).resolve().parent.parent

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]


ARC = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "measure": "clock",
       "groups": [{"timing_sense": "non_unate", "tables": list(measure.DELAY_TABLES)}]}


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
            states = [{"levels": {"D": 1}, "q_edge": "rise", "delay": value, "transition": value * 0.5},
                      {"levels": {"D": 0}, "q_edge": "fall", "delay": value * 0.9, "transition": value * 0.4}]
            results.append({"slew": slew, "load": load, "states": states, "transients": 2, "simulated": 2})
        return results


def table(tables, name):
    return tables["groups"][0]["tables"][name]


def test_plane_needs_no_points():
    pool = FakePool(lambda s, c: 0.1 + 0.2 * s + 3 * c + 4 * s * c)
    tables, failed = measure.delay_tables(pool, ARC, SLEWS, LOADS, rounds=2)
    assert not failed
    assert tables["index_1"] == SLEWS and tables["index_2"] == LOADS
    assert table(tables, "cell_rise")[2][1] == pytest.approx(0.1 + 0.2 + 0.03 + 0.04)
    assert table(tables, "fall_transition")[2][1] == pytest.approx(0.4 * (0.1 + 0.2 + 0.03 + 0.04))


def test_curved_table_gains_points():
    pool = FakePool(lambda s, c: 0.1 + 0.5 * math.sqrt(s) + 3 * c)
    tables, failed = measure.delay_tables(pool, ARC, SLEWS, LOADS, rounds=2)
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

    tables, _ = measure.delay_tables(FakePool(bump(0.039)), ARC, SLEWS, LOADS, rounds=1)
    assert tables["index_1"] == SLEWS
    tables, _ = measure.delay_tables(FakePool(bump(0.045)), ARC, SLEWS, LOADS, rounds=1)
    assert 0.55 in tables["index_1"] and 0.055 in tables["index_2"]


def test_failed_point_gives_no_table():
    class Failing(FakePool):
        def map(self, function, arguments):
            results = super().map(function, arguments)
            return [{"slew": 0.1, "load": 0.001, "failed": "no transition", "transients": 1, "simulated": 1}
                    if (result["slew"], result["load"]) == (0.1, 0.001) else result for result in results]

    tables, failed = measure.delay_tables(Failing(lambda s, c: 0.2), ARC, SLEWS, LOADS, rounds=2)
    assert failed and "tables" not in tables["groups"][0]


# side states

CLEAR_STATES = [
    {"levels": {"CLK": 0, "D": 0}, "q_edge": "fall", "delay": 0.30, "transition": 0.08},
    {"levels": {"CLK": 0, "D": 1}, "q_edge": "fall", "delay": 0.32, "transition": 0.07},
    {"levels": {"CLK": 1, "D": 0}, "q_edge": "fall", "delay": 0.31, "transition": 0.09},
    {"levels": {"CLK": 1, "D": 1}, "q_edge": "fall", "delay": 0.29, "transition": 0.06},
]
CLEAR_TABLES = ["cell_fall", "fall_transition"]


@pytest.mark.parametrize("states", [CLEAR_STATES, CLEAR_STATES[::-1]])
def test_group_without_when_takes_the_largest_of_each_table(states):
    # the delay is the slowest state's, the transition the largest, which is another state's
    values = measure.group_values({"tables": CLEAR_TABLES}, states)
    assert values == {"cell_fall": 0.32, "fall_transition": 0.09}


@pytest.mark.parametrize("when, expected", [
    ("(!CLK&!D)", 0.30), ("(!CLK&D)", 0.32), ("(CLK&!D)", 0.31), ("(CLK&D)", 0.29), ("CLK", 0.31), ("!D", 0.31),
])
def test_group_takes_the_slowest_state_its_when_allows(when, expected):
    assert measure.group_values({"when": when, "tables": CLEAR_TABLES}, CLEAR_STATES)["cell_fall"] == expected


def test_group_with_when_of_one_state_takes_its_transition():
    values = measure.group_values({"when": "(!CLK&D)", "tables": CLEAR_TABLES}, CLEAR_STATES)
    assert values == {"cell_fall": 0.32, "fall_transition": 0.07}


def test_group_whose_when_no_state_meets_fails():
    with pytest.raises(measure.MeasureError, match="no measured state"):
        measure.group_values({"when": "(CLK&!CLK)", "tables": CLEAR_TABLES}, CLEAR_STATES)
    with pytest.raises(measure.MeasureError, match="RESET_B"):
        measure.group_values({"when": "(RESET_B)", "tables": CLEAR_TABLES}, CLEAR_STATES)
    with pytest.raises(measure.MeasureError, match="no measured state"):
        measure.group_values({"tables": ["cell_rise"]}, CLEAR_STATES)


def test_arcs_gather_the_groups_of_hdll():
    from slipwindow import kit
    arcs = measure.arcs_of(kit.read_cell("hdll", "tt_025C_1v80", "sky130_fd_sc_hdll__dfrtp_4"))
    assert [(arc["related_pin"], arc["timing_type"], arc["measure"], len(arc["groups"])) for arc in arcs] == [
        ("CLK", "rising_edge", "clock", 2), ("RESET_B", "clear", "clear", 4)]
    assert arcs[1]["states"] == [{"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}]


def test_arc_of_another_kind_fails():
    info = {"storage": {"clocked_on": "CLK", "next_state": "D", "inactive": {}},
            "delays": [{"pin": "Q", "related_pin": "SET_B", "timing_type": "preset", "tables": ["cell_rise"],
                        "index_1": [0.01], "index_2": [0.001]}]}
    with pytest.raises(measure.MeasureError, match="preset arcs from SET_B are not measured"):
        measure.arcs_of(info)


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


def test_curvature_in_one_axis_splits_that_axis_only():
    # curved in slew, straight in load: the side midpoints send every split to the slew axis
    pool = FakePool(lambda s, c: 0.1 + 0.5 * math.sqrt(s) + 3 * c)
    tables, _ = measure.delay_tables(pool, ARC, SLEWS, LOADS, rounds=2)
    assert tables["index_2"] == LOADS
    assert len(tables["index_1"]) > len(SLEWS)
    pool = FakePool(lambda s, c: 0.1 + 0.5 * s + 3 * math.sqrt(c))
    tables, _ = measure.delay_tables(pool, ARC, SLEWS, LOADS, rounds=2)
    assert tables["index_1"] == SLEWS
    assert len(tables["index_2"]) > len(LOADS)


def test_sample_measures_the_grid_alone():
    pool = FakePool(lambda s, c: 0.1 + 0.5 * math.sqrt(s) + 3 * c)
    tables, _ = measure.delay_tables(pool, ARC, SLEWS, LOADS, rounds=0)
    assert pool.calls == len(SLEWS) * len(LOADS)
    assert (tables["index_1"], tables["index_2"]) == (SLEWS, LOADS) and "refinement" not in tables


# summary of a measured cell

TABLES = ("setup_rising rise_constraint", "setup_rising fall_constraint", "hold_rising rise_constraint",
          "hold_rising fall_constraint")

def grid_curve(q_edge, clock, data, cpu):
    cases = {"rise": ("setup_rise", "hold_fall"), "fall": ("setup_fall", "hold_rise")}[q_edge]
    return {"related_slew": clock, "constrained_slew": data, "q_edge": q_edge, "cpu_seconds": cpu,
            "setup": {"case": cases[0], "weste_harris": 100e-12}, "hold": {"case": cases[1], "weste_harris": -50e-12}}


def measured(cpu=(10.0,) * 8, process="tt"):
    index = [0.01, 0.5]
    points = [(q_edge, clock, data) for q_edge in ("fall", "rise") for clock in index for data in index]
    curves = [grid_curve(*point, seconds) for point, seconds in zip(points, cpu)]
    return {"kit": "hd", "corner": "tt_025C_1v80", "process": process, "cell": "sky130_fd_sc_hd__dfxtp_1",
            "constraints": [{"pin": "D", "related_pin": "CLK", "curves": curves, "left_out": {}, "twin_curves": [],
                             "grids": {table: {"index_1": index, "index_2": index} for table in TABLES}}],
            "failed": [], "failed_points": {"delays": [], "capacitance": []},
            "transients": 130, "simulated": 110, "retried": 0, "jobs": {"count": len(curves), "transients": 120, "simulated": 100},
            "cpu_seconds": {"constraints": sum(cpu), "delays": 12.0}, "seconds": 40.0}


def test_summary_counts_each_loss_apart():
    result = measured()
    constraint = result["constraints"][0]
    constraint["curves"][0] = {"related_slew": 0.01, "constrained_slew": 0.01, "q_edge": "fall",
                               "failed": "no bracket", "cpu_seconds": 3.0}
    constraint["twin_curves"] = [{"related_slew": 0.0133, "constrained_slew": 2.0, "q_edge": "rise",
                                  "failed": "Q never settles", "cpu_seconds": 4.0}]
    result["failed_points"] = {"delays": ["Q CLK rising_edge (0.01, 0.001): no transition"], "capacitance": ["no charge"]}
    result["failed"] = ["Q CLK rising_edge (0.01, 0.001): no transition", "capacitance: no charge"]
    lines = measure.summary(result)
    assert lines[0].endswith("failed: constraint jobs 2, delay points 1, capacitance points 1; "
                             "constraint tables left out 2; the model stage leaves the cell out")
    assert lines[1:] == ["  left out D setup_rising fall_constraint: CLK 0.01 ns, D 0.01 ns: no bracket",
                         "  left out D hold_rising rise_constraint: CLK 0.01 ns, D 0.01 ns: no bracket",
                         "  failed job D Q fall CLK 0.01 D 0.01: no bracket",
                         "  failed twin job D Q rise CLK 0.0133 D 2.0: Q never settles",
                         "  failed delay point Q CLK rising_edge (0.01, 0.001): no transition",
                         "  failed capacitance point: no charge"]


def test_summary_of_a_clean_cell_counts_zeros():
    lines = measure.summary(measured())
    assert lines == [lines[0]]
    assert lines[0].startswith("measure hd tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1: 40.0 s, ")
    assert lines[0].endswith("failed: constraint jobs 0, delay points 0, capacitance points 0; "
                             "constraint tables left out 0")


def test_summary_counts_the_transients_run_once_more():
    result = measured()
    result["retried"] = 3
    assert "130 transients of which 110 simulated and 3 run once more after a solver stop; " in measure.summary(result)[0]


def test_summary_without_a_retry_count_fails():
    result = measured()
    del result["retried"]
    with pytest.raises(KeyError):
        measure.summary(result)


def test_summary_listing_is_capped():
    result = measured()
    for curve in result["constraints"][0]["curves"]:
        curve["failed"] = "no bracket"
    lines = measure.summary(result)
    assert "constraint jobs 8" in lines[0] and "constraint tables left out 4" in lines[0]
    assert len(lines) == 1 + measure.LISTED + 1 and lines[-1] == "  and 2 more"


def test_cpu_per_job_against_the_budget():
    # 25.00 s is within the budget, 25.01 s past it
    lines = measure.summary(measured(cpu=(25.0, 25.01, 10.0, 10.0, 10.0, 10.0, 9.99, 20.0)))
    assert "; CPU per job 15.00 s mean, 25.01 s largest, 1 over the 25 s budget at tt;" in lines[0]


def test_cpu_per_job_at_a_corner_with_no_budget():
    line = measure.summary(measured(process="ss"))[0]
    assert "; CPU per job 10.00 s mean, 10.00 s largest, no CPU budget per job for process corner ss;" in line


def test_job_with_no_cpu_figure_is_never_a_zero():
    result = measured(cpu=(30.0,) * 8)
    del result["constraints"][0]["curves"][0]["cpu_seconds"]
    assert "CPU per job 30.00 s mean, 30.00 s largest, no CPU figure for 1 of 8 jobs, 7 over" in measure.summary(result)[0]


# constraint grids refined table by table

class JobPool:
    """Stands in for the worker pool's constraint jobs: the setup figure of each point is a plane, the
    hold figure bends along the clock slew, so only the hold tables need points."""

    def __init__(self):
        self.jobs = []
        self.sides = {}

    def track(self, edge, side):
        key = (edge, side["pin"], side["state"])
        self.sides[key] = side
        return key

    def job(self, track, x, y):
        self.jobs.append((track, x, y))
        edge = track[0]
        return {"related_slew": x, "constrained_slew": y, "q_edge": edge, "edge": edge, "state": "", "ramp": y,
                "setup": {"case": f"setup_{edge}", "weste_harris": (100 + 20 * x + 30 * y) * 1e-12},
                "hold": {"case": f"hold_{'fall' if edge == 'rise' else 'rise'}",
                         "weste_harris": (-50 + 40 * (x - 0.75) ** 2) * 1e-12}}

    def run_constraints(self, grids, limit, report):
        return {(track, x, y): self.job(track, x, y) for track, (index_1, index_2) in grids.items()
                for x in index_1 for y in index_2}

    def run_points(self, tracks, points, grid, index_1, index_2, limit, report, every=None):
        return {(track, x, y): self.job(track, x, y) for track in tracks for x, y in points}


def test_setup_and_hold_tables_are_refined_apart():
    pool = JobPool()
    side = dict(flop.PLAIN, pin="D")
    pool.modes = {"D": [{"name": "", "fixed": {}, "free": [], "polarity": 1}]}
    kit = {"pin": "D", "related_pin": "CLK", "index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]}
    entry = measure.refine_pin(pool, kit, [side], 60, lambda *arguments: None, refine.bound_of(), refine.share_of(), 5)
    grids = entry["grids"]
    for table in ("setup_rising rise_constraint", "setup_rising fall_constraint"):
        assert grids[table] == {"index_1": kit["index_1"], "index_2": kit["index_2"]}
    for table in ("hold_rising rise_constraint", "hold_rising fall_constraint"):
        assert len(grids[table]["index_1"]) > 3 and grids[table]["index_2"] == kit["index_2"]
    assert not entry["left_out"]
    tables, reasons = model.constraint_tables(entry)
    assert not reasons
    assert tables["hold_rising"]["fall_constraint"]["index_1"] == grids["hold_rising fall_constraint"]["index_1"]
    assert tables["setup_rising"]["rise_constraint"]["index_1"] == kit["index_1"]
    assert len(entry["curves"]) == len({(curve["edge"], curve["related_slew"], curve["constrained_slew"])
                                        for curve in entry["curves"]})


def test_a_job_asked_for_twice_runs_and_is_reported_once():
    from concurrent.futures import Future
    import threading

    submitted, reported = [], []

    def submit(function, *arguments):
        submitted.append(arguments)
        future = Future()
        future.set_result({"transients": 3})
        return future

    pool = object.__new__(measure.Pool)
    pool.executor = type("Executor", (), {"submit": staticmethod(submit)})()
    pool.jobs, pool.reported, pool.lock, pool.sides = {}, set(), threading.Lock(), {}
    key = pool.track("rise", dict(flop.PLAIN))
    first = pool.submit(key, 0.5, 0.5, {}, 60, False)
    assert pool.submit(key, 0.5, 0.5, {"spread": 2e-12}, 60, False) is first
    assert pool.submit(key, 0.5, 0.5, {}, 60, True) is not first
    assert len(submitted) == 2
    for _ in range(2):
        pool.collect(key, first, lambda track, result: reported.append(result))
    assert reported == [{"transients": 3}]


# a constraint job of hd dfxtp_1 on ngspice, with the first transient of the job stopped by a stub
# of libngspice's command call as ngspice-45 stopped one of hd sdfrtp_1's
JOB = textwrap.dedent("""
    import json, sys
    from pathlib import Path
    from slipwindow import flop, kit, measure

    out, stops = Path(sys.argv[1]), int(sys.argv[2])
    kit.run("hd", "tt_025C_1v80", ["sky130_fd_sc_hd__dfxtp_1"], out_root=str(out / "kit"))
    found = json.loads((out / "kit" / "hd" / "tt_025C_1v80.json").read_text())
    measure._bench = flop.Bench(found, "sky130_fd_sc_hd__dfxtp_1", out / "run", flop.LARGEST_STEP["tt"])
    real = measure._bench.session.lib

    class Stub:
        stops = 0

        def __getattr__(self, name):
            return getattr(real, name)

        def ngSpice_Command(self, text):
            if text.startswith(b"tran") and Stub.stops > 0:
                Stub.stops -= 1
                measure._bench.session._on_text(b'stderr doAnalyses: TRAN:  Timestep too small; time = 2.27687e-09, '
                                                b'timestep = 2.5e-24: trouble with node "x"', 0, None)
                return 0
            return real.ngSpice_Command(text)

    measure._bench.session.lib = Stub()
    Stub.stops = stops
    side = flop.sides(found["cells"]["sky130_fd_sc_hd__dfxtp_1"], "D")[0]
    # seeded near the figures of an unseeded run, as a job between finished neighbours is
    seed = {"setup_weste_harris": 38.5e-12, "hold_weste_harris": -32.5e-12, "spread": flop.CLOSE_SEED}
    result = measure._constraint(0.01, 0.01, "rise", side, seed, flop.JOB_LIMIT["tt"], False)
    print(json.dumps({key: result.get(key) for key in ("failed", "retried", "simulated")}
                     | {side: result[side]["weste_harris"] for side in ("setup", "hold") if side in result}))
""")


def constraint_job(tmp_path, stops):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the sky130 kit cannot be found"
    run = subprocess.run([sys.executable, "-c", JOB, str(tmp_path / f"stops{stops}"), str(stops)],
                         capture_output=True, text=True, timeout=600, cwd=ROOT)
    assert run.returncode == 0, run.stderr[-2000:]
    return json.loads(run.stdout.splitlines()[-1])


@pytest.mark.slow
def test_a_job_whose_first_transient_stops_keeps_its_figures(tmp_path):
    clean = constraint_job(tmp_path, 0)
    stopped = constraint_job(tmp_path, 1)
    assert clean["failed"] is None and clean["retried"] == 0
    assert stopped["failed"] is None and stopped["retried"] == 1
    assert stopped["simulated"] == clean["simulated"] + 1
    # the first transient, run again at a 1.97 ps step limit, moves each figure by far less than
    # the direct runs' 3 ps
    for side in ("setup", "hold"):
        assert clean[side] is not None and abs(stopped[side] - clean[side]) < 0.5e-12, (clean, stopped)


# the transient of hd sdfrtp_1 that ngspice-45 stopped in the full scope at commit 9e2bc75: SCE's
# setup move with D=0 SCD=1 at CLK 0.5 ns, SCE 0.875 ns, where a tDC of 312.5 ps ends SCE's ramp a
# rounding error away from the clock's
STOPPED = textwrap.dedent("""
    import json, sys
    from pathlib import Path
    from slipwindow import flop, kit

    out = Path(sys.argv[1])
    cell = "sky130_fd_sc_hd__sdfrtp_1"
    kit.run("hd", "tt_025C_1v80", [cell], out_root=str(out / "kit"))
    found = json.loads((out / "kit" / "hd" / "tt_025C_1v80.json").read_text())
    bench = flop.Bench(found, cell, out / "run", flop.LARGEST_STEP["tt"])
    side = next(side for side in flop.sides(found["cells"][cell], "SCE") if side["state"] == "D=0 SCD=1")
    q_edge = flop.q_edge_of("rise", side["polarity"])
    stimulus = bench.stimulus(0.5, 0.875, flop.CASES[q_edge]["setup"], bench.delay_load, side=side)
    rows = []
    for tdc in (312.5e-12, 312e-12, 313e-12):
        wave = bench.run(stimulus, tdc, bench.window["settle"])
        tcq, captured = flop.outcome(bench, stimulus, wave, q_edge == "rise", hold=False)
        rows.append({"tdc": tdc, "tcq": float(tcq), "captured": bool(captured), "retries": bench.session.retries})
    print(json.dumps(rows))
""")


@pytest.mark.slow
def test_the_transient_that_ngspice_stopped_gives_its_figure(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the sky130 kit cannot be found"
    run = subprocess.run([sys.executable, "-c", STOPPED, str(tmp_path)], capture_output=True, text=True,
                         timeout=600, cwd=ROOT)
    assert run.returncode == 0, run.stderr[-2000:]
    stopped, early, late = json.loads(run.stdout.splitlines()[-1])
    # the first run stopped and the second, 1 fs further from the clock, completed; the runs half a
    # lattice step either side needed no second run
    assert stopped["retries"] == 1 and early["retries"] == 1 and late["retries"] == 1
    assert stopped["captured"] and early["captured"] and late["captured"]
    # on the setup curve tCQ falls as D leads the clock by more
    assert late["tcq"] < stopped["tcq"] < early["tcq"], (early, stopped, late)
