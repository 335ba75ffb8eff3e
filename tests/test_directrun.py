import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from directrun import cli, figures, gate, grid, library, run, sweep

cases = Path(__file__).parent / "cases" / "directrun"
small = cases / "small.lib"
cell = "sky130_fd_sc_hd__dfxtp_1"
ps = 1e-12


def table_text(timing_type, related_index, constrained_index, rise, fall):
    def values(rows):
        return ", \\\n".join('"' + ", ".join(f"{value:.10f}" for value in row) + '"' for row in rows)

    axes = (f'index_1("{", ".join(f"{value:.10f}" for value in related_index)}");\n'
            f'index_2("{", ".join(f"{value:.10f}" for value in constrained_index)}");\n')
    return (f"timing () {{\nfall_constraint (\"vio_3_3_1\") {{\n{axes}values({values(fall)});\n}}\n"
            f"related_pin : \"CLK\";\nrise_constraint (\"vio_3_3_1\") {{\n{axes}values({values(rise)});\n}}\n"
            f"timing_type : \"{timing_type}\";\n}}\n")


def liberty(path, related_index, constrained_index, tables):
    text = small.read_text()
    start = text.index("            timing () {\n                fall_constraint")
    end = text.index("        pin (\"Q\")")
    body = "".join(table_text(name, related_index, constrained_index, *tables[name]) for name in tables)
    path.write_text(text[:start] + body + "        }\n" + text[end:])
    return path


def flat(value, related_index=(0.01, 0.5, 1.5), constrained_index=(0.01, 0.5, 1.5)):
    return [[value] * len(constrained_index) for _ in related_index]


def results(path, points, time_unit=1e-9):
    path.write_text(json.dumps({"cell": cell, "time_unit": time_unit, "points": points}))
    return path


def point(related, constrained, q_edge, setup=None, hold=None, tables=(), failed=()):
    return {
        "pin": "D", "related_pin": "CLK", "related_slew": related, "constrained_slew": constrained,
        "q_edge": q_edge,
        "tables": [{"timing_type": kind, "constraint": name, "rule": rule} for kind, name, rule in tables],
        "setup": {"weste_harris": setup, "failed": []},
        "hold": {"weste_harris": hold, "failed": []},
        "failed": list(failed),
    }


def full_results(path, setup_rise, setup_fall, hold_rise, hold_fall, failed=()):
    rules = ("last,last", "first,last")
    points = []
    for rule, (related, constrained) in zip(rules, ((1.0, 1.0), (0.255, 1.0))):
        points.append(point(related, constrained, "rise", setup_rise, hold_fall,
                            [("setup_rising", "rise_constraint", rule), ("hold_rising", "fall_constraint", rule)],
                            failed if rule == "last,last" else ()))
        points.append(point(related, constrained, "fall", setup_fall, hold_rise,
                            [("setup_rising", "fall_constraint", rule), ("hold_rising", "rise_constraint", rule)]))
    return results(path, points)


def four(setup_rise, setup_fall, hold_rise, hold_fall, index=(0.01, 0.5, 1.5)):
    return {
        "setup_rising": (flat(setup_rise, index, index), flat(setup_fall, index, index)),
        "hold_rising": (flat(hold_rise, index, index), flat(hold_fall, index, index)),
    }


# interpolation and the rule

def test_bilinear_on_four_different_corners():
    related_index = [0.0, 1.0, 3.0]
    constrained_index = [0.0, 2.0, 4.0]
    values = np.array([[1.0, 2.0, 4.0], [3.0, 7.0, 5.0], [11.0, 13.0, 29.0]])

    assert grid.bilinear(1.0, 2.0, related_index, constrained_index, values) == pytest.approx(7.0)
    assert grid.bilinear(0.25, 0.5, related_index, constrained_index, values) == pytest.approx(
        0.75 * 0.75 * 1.0 + 0.25 * 0.75 * 3.0 + 0.75 * 0.25 * 2.0 + 0.25 * 0.25 * 7.0)
    assert grid.bilinear(2.0, 3.0, related_index, constrained_index, values) == pytest.approx(
        (7.0 + 13.0 + 5.0 + 29.0) / 4)
    assert grid.bilinear(2.5, 2.5, related_index, constrained_index, values) == pytest.approx(
        0.25 * 0.75 * 7.0 + 0.75 * 0.75 * 13.0 + 0.25 * 0.25 * 5.0 + 0.75 * 0.25 * 29.0)
    assert grid.bilinear(5.0, 4.0, related_index, constrained_index, values) == pytest.approx(5.0 + 2 * (29.0 - 5.0))


def test_rule_points_on_the_kit_grid():
    rules = grid.bounds().points
    points = dict(grid.rule_points(rules, [0.01, 0.5, 1.5], [0.01, 0.5, 1.5]))
    assert points["last,last"] == pytest.approx((1.0, 1.0))
    assert points["first,last"] == pytest.approx((0.255, 1.0))


def test_bounds_come_from_the_locked_file():
    bounds = grid.bounds()
    assert bounds.relative == 0.05
    assert bounds.absolute == pytest.approx(3 * ps, abs=1e-16)
    assert bounds.least_distance == 0.1
    assert bounds.limit(100 * ps) == pytest.approx(5 * ps, abs=1e-16)
    assert bounds.limit(-20 * ps) == pytest.approx(3 * ps, abs=1e-16)


def test_distance_to_either_neighbour():
    index = [0.01, 0.5, 1.0, 1.5]
    assert grid.distance(1.0, index) == 0
    assert grid.distance(0.55, index) == pytest.approx(0.1)
    assert grid.distance(0.95, index) == pytest.approx(0.1)
    assert grid.absorbed((0.96, 1.25), index, index, 0.1)
    assert not grid.absorbed((0.75, 1.25), index, index, 0.1)


def test_ramp_follows_thresholds_and_derate():
    head = library.header(library.parse(small))
    assert head.ramp(0.5, "rise") == pytest.approx(0.8333e-9, rel=1e-3)
    head.derate = 0.75
    assert head.ramp(0.5, "fall") == pytest.approx(0.625e-9, abs=1e-16)


# gate

def test_gate_passes_a_library_that_matches(tmp_path):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.2, 0.3, -0.1, -0.2))
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    passed, lines = gate.judge(lib, found)
    assert passed, lines
    assert len(lines) == 8


def test_gate_fails_when_rise_and_fall_are_exchanged(tmp_path):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.3, 0.2, -0.1, -0.2))
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    passed, lines = gate.judge(lib, found)
    assert not passed
    assert sum(line.endswith("FAIL") for line in lines) == 4


@pytest.mark.parametrize("direct, offset, good", [
    (100, 4.99, True), (100, 5.01, False), (100, -4.99, True), (100, -5.01, False),
    (-100, 4.99, True), (-100, -5.01, False),
    (20, 2.99, True), (20, 3.01, False), (20, -2.99, True), (-20, -3.01, False),
])
def test_gate_bound_edges(tmp_path, direct, offset, good):
    value = (direct + offset) * 1e-3
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(value, value, value, value))
    found = full_results(tmp_path / "results.json", *([direct * ps] * 4))
    passed, lines = gate.judge(lib, found)
    assert passed == good, lines


def test_refined_grid_absorbs_an_unseen_point(tmp_path):
    index = [0.01, 0.5, 1.0, 1.5]
    lib = liberty(tmp_path / "lib.lib", index, index, four(0.2, 0.3, -0.1, -0.2, index))
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    passed, lines = gate.judge(lib, found)
    assert not passed
    assert any("absorbs" in line and "(1, 1)" in line for line in lines)
    assert any("no direct result" in line and "(1.25, 1.25)" in line for line in lines)


def test_missing_results_file_fails(tmp_path, capsys):
    assert cli.main(["gate", "--liberty", str(small), "--results", str(tmp_path / "none.json")]) == 1
    output = capsys.readouterr().out
    assert "no such results file" in output
    assert output.strip().endswith("direct-run gate: FAIL")


def test_garbled_results_file_fails(tmp_path, capsys):
    (tmp_path / "results.json").write_text('{"cell": "x", "points": [')
    assert cli.main(["gate", "--liberty", str(small), "--results", str(tmp_path / "results.json")]) == 1
    assert "not readable JSON" in capsys.readouterr().out


def test_truncated_liberty_fails(tmp_path, capsys):
    text = small.read_text()
    (tmp_path / "cut.lib").write_text(text[: len(text) * 2 // 3])
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    assert cli.main(["gate", "--liberty", str(tmp_path / "cut.lib"), "--results", str(found)]) == 1
    assert "not valid Liberty" in capsys.readouterr().out


def test_missing_table_fails(tmp_path):
    tables = four(0.2, 0.3, -0.1, -0.2)
    del tables["hold_rising"]
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], tables)
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    passed, lines = gate.judge(lib, found)
    assert not passed
    assert any("the Liberty lacks it" in line for line in lines)


def test_failed_point_fails(tmp_path):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.2, 0.3, -0.1, -0.2))
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps,
                         failed=["setup: the far sample does not capture"])
    passed, lines = gate.judge(lib, found)
    assert not passed
    assert sum("the direct point failed" in line for line in lines) == 2


@pytest.mark.parametrize("bad", ["last,last", "first,last"])
def test_one_bad_point_in_either_order_fails(tmp_path, bad):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.2, 0.2, 0.2, 0.2))
    found = full_results(tmp_path / "results.json", *([200 * ps] * 4))
    document = json.loads(found.read_text())
    for entry in document["points"]:
        if entry["tables"][0]["rule"] == bad and entry["q_edge"] == "rise":
            entry["setup"]["weste_harris"] = 180 * ps
    found.write_text(json.dumps(document))
    passed, lines = gate.judge(lib, found)
    assert not passed
    failing = [line for line in lines if line.endswith("FAIL")]
    assert len(failing) == 1 and bad in failing[0] and "setup_rising/rise_constraint" in failing[0]


def test_gate_reads_a_bare_cell_fragment(tmp_path):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.2, 0.3, -0.1, -0.2))
    text = lib.read_text()
    fragment = tmp_path / "cell.lib"
    fragment.write_text(text[text.index("    cell ("): text.rindex("}")])
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    passed, lines = gate.judge(fragment, found)
    assert passed, lines


# criteria against the measure output

def measure_file(path, shift=0.0, drop=None):
    curves = []
    for q_edge in ("rise", "fall"):
        setup = {"weste_harris": 100 * ps, "tpcq": 260 * ps, "pushout": 90 * ps, "pass_fail": 70 * ps,
                 "tcq_inf": 250 * ps}
        hold = {"weste_harris": -100 * ps, "pushout": -160 * ps, "pass_fail": -180 * ps}
        setup["weste_harris"] += shift
        if drop:
            (setup if drop in setup else hold).pop(drop)
        curves.append({"related_slew": 0.5, "constrained_slew": 1.0, "q_edge": q_edge, "setup": setup, "hold": hold})
    path.write_text(json.dumps({"constraints": [{"pin": "D", "related_pin": "CLK", "mode": "", "curves": curves}]}))
    return path


def direct_file(path):
    points = []
    for q_edge in ("rise", "fall"):
        entry = point(0.5, 1.0, q_edge)
        entry["setup"] = {"weste_harris": 100 * ps, "tpcq": 260 * ps, "pushout": 90 * ps, "pass_fail": 70 * ps,
                          "tcq_inf": 250 * ps, "failed": []}
        entry["hold"] = {"weste_harris": -100 * ps, "pushout": -160 * ps, "pass_fail": -180 * ps, "failed": []}
        points.append(entry)
    return results(path, points)


@pytest.mark.parametrize("shift, good", [(4.9 * ps, True), (5.1 * ps, False), (-5.1 * ps, False)])
def test_criteria_bounds(tmp_path, shift, good):
    passed, lines = gate.compare(direct_file(tmp_path / "d.json"), measure_file(tmp_path / "m.json", shift), (0.5, 1.0))
    assert passed == good, lines
    assert len(lines) == 16


def test_criteria_missing_figure_fails(tmp_path):
    passed, lines = gate.compare(direct_file(tmp_path / "d.json"), measure_file(tmp_path / "m.json", drop="pass_fail"),
                                 (0.5, 1.0))
    assert not passed
    assert any("no measured figure" in line for line in lines)


def test_criteria_missing_point_fails(tmp_path, capsys):
    code = cli.main(["criteria", "--results", str(direct_file(tmp_path / "d.json")),
                     "--measure", str(measure_file(tmp_path / "m.json")), "--point", "0.01,0.5"])
    assert code == 1
    assert "no direct point" in capsys.readouterr().out


# records of committed fragments

def test_committed_with_no_fragment_fails(tmp_path):
    (tmp_path / "libs" / "hd" / "tt_025C_1v80").mkdir(parents=True)
    (tmp_path / "records").mkdir()
    assert cli.main(["committed", "--libs", str(tmp_path / "libs"), "--records", str(tmp_path / "records")]) == 1


def test_record_and_committed(tmp_path, capsys):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.2, 0.3, -0.1, -0.2))
    text = lib.read_text()
    corner = tmp_path / "libs" / "hd" / "tt_025C_1v80"
    corner.mkdir(parents=True)
    fragment = corner / f"{cell}.lib"
    fragment.write_text(text[text.index("    cell ("): text.rindex("}")])
    (corner / "tt_025C_1v80.lib").write_text("not parsed, because the assembled library is skipped")
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    records = tmp_path / "reports" / "direct"

    assert cli.main(["committed", "--libs", str(tmp_path / "libs"), "--records", str(records)]) == 1
    assert cli.main(["record", "--fragment", str(fragment), "--results", str(found),
                     "--out", str(records / "dfxtp.json")]) == 0
    document = json.loads((records / "dfxtp.json").read_text())
    assert document["pass"] is True and len(document["sha256"]) == 64
    assert cli.main(["committed", "--libs", str(tmp_path / "libs"), "--records", str(records)]) == 0

    fragment.write_text(fragment.read_text().replace("0.2000000000", "0.2500000000"))
    assert cli.main(["committed", "--libs", str(tmp_path / "libs"), "--records", str(records)]) == 1
    assert cli.main(["record", "--fragment", str(fragment), "--results", str(found),
                     "--out", str(records / "dfxtp.json")]) == 1
    assert cli.main(["committed", "--libs", str(tmp_path / "libs"), "--records", str(records)]) == 1
    assert "FAIL" in capsys.readouterr().out


# figures from made-up curves

def hyperbola(x, a=250 * ps, b=(30 * ps) ** 2, t0=60 * ps):
    return a + b / (x - t0)


@pytest.mark.parametrize("offset", [0.0, 0.37 * ps, 0.81 * ps])
def test_slope_point_of_a_hyperbola(offset):
    x = np.arange(55 * ps, 200 * ps, 1 * ps) + offset
    captured = x > 62 * ps
    tcq = [hyperbola(value) if good else None for value, good in zip(x, captured)]
    found = figures.setup_figures(x, tcq, captured, 250 * ps)
    assert found["weste_harris"] == pytest.approx(90 * ps, abs=0.5 * ps)
    assert found["tpcq"] == pytest.approx(280 * ps, abs=0.5 * ps)
    assert found["pushout"] == pytest.approx(60 * ps + (30 * ps) ** 2 / (25 * ps), abs=0.5 * ps)
    edge = x[np.argmax(captured)]
    assert found["pass_fail"] == pytest.approx(edge - 0.5 * ps, abs=1e-16)


def test_hold_crossing_of_an_exponential():
    tau, start, a, c = 40 * ps, -180 * ps, 250 * ps, 60 * ps
    x = np.arange(-190 * ps, 20 * ps, 2 * ps) + 0.3 * ps
    captured = x > start
    tcq = [a + c * math.exp(-(value - start) / tau) if good else None for value, good in zip(x, captured)]
    level = 262 * ps
    found = figures.hold_figures(x, tcq, captured, level, a)
    assert found["weste_harris"] == pytest.approx(start + tau * math.log(c / (level - a)), abs=0.5 * ps)
    assert found["pushout"] == pytest.approx(start + tau * math.log(c / (0.1 * a)), abs=0.5 * ps)
    assert found["pass_fail"] == pytest.approx((x[~captured][-1] + x[captured][0]) / 2, abs=1e-16)


def test_hold_crossing_at_the_edge_is_the_edge():
    x = np.arange(0, 20) * 2 * ps
    captured = x >= 10 * ps
    tcq = [251 * ps if good else None for good in captured]
    found = figures.hold_figures(x, tcq, captured, 260 * ps, 250 * ps)
    assert found["weste_harris"] == found["pass_fail"] == pytest.approx(9 * ps, abs=1e-16)
    assert found["pushout"] == pytest.approx(9 * ps, abs=1e-16)


@pytest.mark.parametrize("pattern, edge", [
    ("FFCFCCCC", 3.5), ("FCFFCCCC", 3.5), ("FFFFCCCC", 3.5), ("FFFCFCCC", 4.5),
])
def test_pass_fail_takes_the_last_failure(pattern, edge):
    x = np.arange(len(pattern)) * ps
    assert figures.pass_fail(x, [mark == "C" for mark in pattern])[0] == pytest.approx(edge * ps, abs=1e-16)


def test_pass_fail_needs_both_ends():
    x = np.arange(4) * ps
    with pytest.raises(figures.Unresolved):
        figures.pass_fail(x, [True] * 4)
    with pytest.raises(figures.Unresolved):
        figures.pass_fail(x, [False] * 4)


@pytest.mark.parametrize("values, crossing", [
    ([9, 7, 4, 6, 3, 2, 1], 3 + 1 / 3),
    ([9, 6, 3, 7, 4, 2, 1], 3 + 2 / 3),
    ([9, 7, 4, 2, 1, 1, 1], 1 + 2 / 3),
])
def test_settled_crossing_takes_the_last_rise_above(values, crossing):
    x = np.arange(len(values)) * 1.0
    assert figures.settled_crossing(x, values, 5.0, 0) == pytest.approx(crossing)


def test_settled_crossing_never_below_is_unresolved():
    with pytest.raises(figures.Unresolved):
        figures.settled_crossing(np.arange(3) * 1.0, [9, 8, 7], 5.0, 0)
    assert figures.settled_crossing(np.arange(3) * 1.0, [3, 2, 1], 5.0, 0) is None


@pytest.mark.parametrize("slopes, crossing", [
    ([-3, -2, -0.5, -2, -0.5], 2 + 1 / 1.5),
    ([-3, -0.5, -2, -0.5, -0.2], 1 + 2 / 2.5),
])
def test_slope_point_takes_the_first_upward_crossing(slopes, crossing):
    x = np.arange(len(slopes) + 2) * 1.0
    y = [0.0, 0.0]
    for slope in slopes:
        y.append(y[-2] + 2 * slope)
    assert figures.slope_point(x, y, 0) == pytest.approx(crossing)


def test_slope_point_never_below_is_unresolved():
    x = np.arange(8) * 1.0
    with pytest.raises(figures.Unresolved):
        figures.slope_point(x, -0.5 * x, 0)
    with pytest.raises(figures.Unresolved):
        figures.slope_point(x, -2.0 * x, 0)


# planning, the deck and the log

def test_plan_shares_curves_between_tables():
    tables = library.constraint_tables(library.parse(small), cell)
    entries = run.plan(tables, grid.bounds().points, [])
    assert len(entries) == 4
    for entry in entries:
        assert len(entry["tables"]) == 2
        q_edges = {library.reading(tag["timing_type"], tag["constraint"])[0] for tag in entry["tables"]}
        assert q_edges == {entry["q_edge"]}
    entries = run.plan(tables, grid.bounds().points, [(0.5, 1.0), (1.0, 1.0)])
    assert len(entries) == 6
    assert sum(entry["requested"] for entry in entries) == 4


def job(tmp_path, q_edge="rise", related=0.5, constrained=1.0, netlist=None):
    head = library.header(library.parse(small))
    if netlist is None:
        netlist = tmp_path / "cell.spice"
        netlist.write_text(f".subckt {cell} CLK D VGND VNB VPB VPWR Q\n+ \nX0 Q D VGND VNB nfet w=1 l=1\n.ends\n")
    return sweep.Job(
        name="probe", folder=str(tmp_path / "run"), cell=cell, corner="tt_025C_1v80", models="models.spice",
        section="tt", netlist=str(netlist), temperature=25.0,
        supplies={"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}, power=1.8, ground=0.0,
        related_pin="CLK", pin="D", output="Q", load=5e-16, related_slew=related, constrained_slew=constrained,
        q_edge=q_edge, clock_ramp=head.ramp(related, "rise"),
        data_ramps={edge: head.ramp(constrained, edge) for edge in ("rise", "fall")},
        input_threshold=head.input_threshold, output_threshold=head.output_threshold)


def test_deck_is_filled(tmp_path):
    deck = sweep.render(job(tmp_path))
    assert "@" not in deck
    assert deck.splitlines()[0].startswith("direct-run reference")
    assert "xcell CLK D VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfxtp_1" in deck
    assert "compose ramps values (1.66666666667e-09) (1.66666666667e-09)" in deck
    assert "compose befores values (0) (1.8)" in deck


def test_deck_rejects_an_unknown_port(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(f".subckt {cell} CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(sweep.NetlistError):
        sweep.render(job(tmp_path, netlist=netlist))


def log_of(samples, lo, tail="", retry=False):
    lines = ["curve 0 begin"]
    for phase, x, tcq, good in samples:
        if retry:
            lines += ["doAnalyses: TRAN:  Timestep too small; time = 1e-09", "tran simulation(s) aborted", "retry"]
        lines += ["sample", "const.curve = 0", f"const.phase = {phase}", f"const.x = {x!r}",
                  f"const.clockcross = {3e-9!r}", f"const.datacross = {3e-9 - x!r}",
                  f"const.outcross = {3e-9 + (tcq if good else 0.0)!r}", "const.secondcross = -1",
                  "const.stored = 0", f"const.qend = {1.8 if good else 0.0}", "const.tlast = 5e-09",
                  "const.tstop = 5e-09", f"const.ok = {1 if good else 0}"]
        if phase == 2 and x == lo:
            lines += ["dense from lo", f"lo = {lo!r}"]
    lines += ["curve 0 end", "curve 1 begin", "abort the far sample does not capture", "curve 1 end", tail]
    return "\n".join(lines) + "\n"


def made_up_samples():
    samples = [(0, 1e-9, 250 * ps, True), (1, -1e-9, 0, False), (2, 55 * ps, 0, False)]
    for step in range(1, 120):
        x = 55 * ps + step * ps
        samples.append((3, x, hyperbola(x) if x > 62 * ps else 0, x > 62 * ps))
    return samples


def test_log_reader_and_figures():
    curves, errors = sweep.parse(log_of(made_up_samples(), 55 * ps, "run end", retry=True), "rise")
    assert errors == []
    assert curves[0].retries == len(made_up_samples())
    result = sweep.evaluate(curves, errors, 1.8, 1.8)
    assert result["setup"]["failed"] == []
    assert result["setup"]["weste_harris"] == pytest.approx(90 * ps, abs=0.5 * ps)
    assert result["setup"]["samples"] == 120
    assert "the far sample does not capture" in result["hold"]["failed"]


def test_log_reader_keeps_errors_that_were_not_retried():
    log = log_of(made_up_samples(), 55 * ps, "run end").replace(
        "curve 0 end", "doAnalyses: TRAN:  Timestep too small; time = 1e-09\ncurve 0 end")
    curves, errors = sweep.parse(log, "rise")
    result = sweep.evaluate(curves, errors, 1.8, 1.8)
    assert any("Timestep too small" in reason for reason in result["setup"]["failed"])
    assert "weste_harris" not in result["setup"]


def test_log_reader_needs_the_end_of_the_run():
    curves, errors = sweep.parse(log_of(made_up_samples(), 55 * ps), "rise")
    assert "ngspice ended before the run was done" in errors


# a real sweep

netlists = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


@pytest.mark.slow
@pytest.mark.skipif(shutil.which("ngspice") is None or not netlists.is_file() or not models.is_file(),
                    reason="needs ngspice and the sky130 kit")
def test_real_setup_rise_at_the_fast_clock(tmp_path):
    work = job(tmp_path, "rise", 0.01, 0.5, netlist=netlists)
    work.models = str(models)
    work.curves = 1
    result = sweep.run(work)
    setup = result["setup"]
    assert setup["failed"] == [], setup
    assert 100 * ps < setup["pass_fail"] < 150 * ps
    assert setup["pass_fail"] < setup["pushout"] < setup["weste_harris"]
    assert setup["tcq_inf"] < setup["tpcq"] < 1.2 * setup["tcq_inf"]
