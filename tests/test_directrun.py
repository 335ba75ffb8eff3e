import gzip
import json
import math
import os
import re
import shutil
import time
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from directrun import cli, figures, gate, grid, library, run, sweep

cases = Path(__file__).parent / "cases" / "directrun"
small = cases / "small.lib"
cell = "sky130_fd_sc_hd__dfxtp_1"
dfrtp_hdll = cases / "dfrtp_hdll.lib"
dfrtp = "sky130_fd_sc_hdll__dfrtp_4"
kit_case = cases / "kit.lib"
scan = cases / "sdfrtp.lib"
sdfrtp = "sky130_fd_sc_hd__sdfrtp_1"
scan_ports = "CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q"
ps = 1e-12
tt = "tt_025C_1v80"

# the kits' own Liberty files under PDK_ROOT
layout = {
    "hd": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
    "hdll": "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz",
}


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


def header_of(root):
    return library.Header.of(library.judged_header(root), "the library")


small_header = header_of(library.parse(small)).values()


dfxtp_tables = [("D", "CLK", timing_type, constraint) for timing_type in ("setup_rising", "hold_rising")
                for constraint in ("fall_constraint", "rise_constraint")]


def shipped(keys, index=(0.01, 0.5, 1.5)):
    """The kit's own tables of the judged ones, each on the kit's grid."""
    return [{"pin": pin, "related_pin": related_pin, "timing_type": timing_type, "constraint": constraint,
             "related_index": list(index), "constrained_index": list(index)}
            for pin, related_pin, timing_type, constraint in keys]


def results(path, points, name=cell, keys=dfxtp_tables):
    path.write_text(json.dumps({
        "cell": name, "kit_liberty": "$PDK_ROOT/" + layout["hd"].format(corner=tt), "kit_header": small_header,
        "judged_header": small_header, "kit_tables": shipped(keys), "points": points,
    }))
    return path


def edit(path, field, **values):
    """The results with some values of a recorded header changed, or with the whole header dropped."""
    document = json.loads(path.read_text())
    if values:
        document[field].update(values)
    else:
        del document[field]
    path.write_text(json.dumps(document))
    return path


def cell_group(path):
    text = path.read_text()
    return text[text.index("    cell ("): text.rindex("}")]


def kit_text(derate=1.0, drop=None):
    """The made-up kit, whose buffer is followed by the judged cells with their own tables."""
    text = kit_case.read_text().replace("slew_derate_from_library : 1.0000000000;",
                                        f"slew_derate_from_library : {derate:.10f};")
    text = text[:text.rindex("}")] + "".join(cell_group(path) for path in (small, dfrtp_hdll, scan)) + "}\n"
    if drop:
        text = "".join(line for line in text.splitlines(keepends=True) if not line.strip().startswith(f"{drop} :"))
    return text


def kit_file(root, kit, text, corner=tt):
    path = root / layout[kit].format(corner=corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.suffix == ".gz":
        path.write_bytes(gzip.compress(text.encode()))
    else:
        path.write_text(text)
    return path


def installed_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the sky130 kit cannot be found"
    return Path(root)


@pytest.fixture
def pdk(tmp_path, monkeypatch):
    """A made-up PDK_ROOT with hd's and hdll's tt Liberty, each with its kit's derate."""
    root = tmp_path / "pdk"
    kit_file(root, "hd", kit_text(1.0))
    kit_file(root, "hdll", kit_text(0.75))
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def point(related, constrained, q_edge, setup=None, hold=None, tables=(), failed=()):
    return {
        "pin": "D", "related_pin": "CLK", "related_slew": related, "constrained_slew": constrained,
        "q_edge": q_edge,
        "tables": [{"timing_type": kind, "constraint": name, "rule": rule} for kind, name, rule in tables],
        "setup": {"weste_harris": setup, "failed": []},
        "hold": {"weste_harris": hold, "failed": []},
        "failed": list(failed),
    }


# the locked points on the kit's grid: a third along 0.01-0.5 is 0.173333, two thirds along 0.5-1.5 is 1.166667
locked = {"first 1/3, first": (0.01 + 0.49 / 3, 0.01), "last, last 2/3": (1.5, 0.5 + 2 / 3),
          "last 2/3, first 1/3": (0.5 + 2 / 3, 0.01 + 0.49 / 3)}


def full_results(path, setup_rise, setup_fall, hold_rise, hold_fall, failed=()):
    points = []
    for rule, (related, constrained) in locked.items():
        points.append(point(related, constrained, "rise", setup_rise, hold_fall,
                            [("setup_rising", "rise_constraint", rule), ("hold_rising", "fall_constraint", rule)],
                            failed if rule == "first 1/3, first" else ()))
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
    points = dict(grid.rule_points(grid.bounds().points, [0.01, 0.5, 1.5], [0.01, 0.5, 1.5]))
    assert list(points) == list(locked)
    for name, spot in locked.items():
        assert points[name] == pytest.approx(spot)


def test_rule_points_on_a_refined_grid():
    points = grid.rule_points(grid.bounds().points, [0.01, 0.255, 0.5, 1.5], [0.01, 0.5, 1.0, 1.5])
    assert [name for name, _ in points] == ["first 1/3, first", "last, last 2/3", "last 2/3, first 1/3"]

    # 0.01 + 0.245 / 3, 1.0 + 0.5 * 2 / 3, 0.5 + 1.0 * 2 / 3 and 0.01 + 0.49 / 3
    assert [value for _, spot in points for value in spot] == pytest.approx(
        [0.09166667, 0.01, 1.5, 1.33333333, 1.16666667, 0.17333333], abs=1e-8)


def test_along_an_axis():
    index = [0.01, 0.5, 1.5]
    assert grid.along("first", index) == 0.01 and grid.along("last", index) == 1.5
    assert grid.along("first 2/3", index) == pytest.approx(0.33666667, abs=1e-8)
    assert grid.along("last 1/4", index) == pytest.approx(0.75)
    for word, axis in (("middle", index), ("last", [0.5])):
        with pytest.raises(grid.RuleError):
            grid.along(word, axis)


def test_bounds_come_from_the_locked_file():
    bounds = grid.bounds()
    assert bounds.relative == 0.05
    assert bounds.absolute == pytest.approx(3 * ps, abs=1e-16)
    assert bounds.points == [("first 1/3", "first"), ("last", "last 2/3"), ("last 2/3", "first 1/3")]
    assert bounds.sides == Fraction(1, 3)
    assert bounds.dyadic is True
    assert bounds.share == 0.5
    assert bounds.paths == 0.10
    assert bounds.limit(100 * ps) == pytest.approx(5 * ps, abs=1e-16)
    assert bounds.limit(-20 * ps) == pytest.approx(3 * ps, abs=1e-16)


@pytest.mark.parametrize("old, new, message", [
    ("relative = 0.10\n", "", "no paths.relative"),
    ("share = 0.5\n", "", "no refine.share"),
    ("dyadic_indices = true\n", "dyadic_indices = true\nleast_distance = 0.1\n", "unknown key unseen.least_distance"),
    ("[paths]", "[centres]\nshare = 0.5\n\n[paths]", "unknown section centres"),
    ("[paths]\n", "[path]\n", "unknown section path"),
    ('sides = "1/3"', 'sides = "2/1"', "unseen.sides: 2/1 does not lie between 0 and 1"),
    ('sides = "1/3"', "sides = 0.333", "unseen.sides: 0.333 is not a fraction n/d"),
    ('["first 1/3", "first"]', '["middle", "first"]', "unseen.points: 'middle' is not first or last"),
    ('["last", "last 2/3"]', '["last", "last 3/2"]', "unseen.points: 3/2 does not lie between 0 and 1"),
    ("dyadic_indices = true", "dyadic_indices = false", "unseen.dyadic_indices: False is not true"),
    ("share = 0.5", "share = 1.5", "refine.share: 1.5 is more than the whole bound"),
    ("absolute_ps = 3.0", 'absolute_ps = "3"', "unseen.absolute_ps: '3' is not a positive number"),
    ("absolute_ps = 3.0", "absolute_ps = 3.0\nabsolute_ps = 4.0", "cannot read the accuracy rule"),
])
def test_bounds_refuse_a_rule_that_is_not_whole(tmp_path, old, new, message):
    text = grid.accuracy_file.read_text()
    assert text.count(old) == 1
    path = tmp_path / "accuracy.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(grid.RuleError, match=re.escape(f"{path}: ") + ".*" + re.escape(message)):
        grid.bounds(path)


def test_side_points_lie_a_third_along_every_side():
    related, constrained = [0.01, 0.2, 0.6, 1.5], [0.01, 0.5, 1.5]
    points = grid.side_points(related, constrained, Fraction(1, 3))
    assert len(points) == 4 * (3 - 1) + 3 * (4 - 1) == 17
    assert len({name for name, _ in points}) == 17

    thirds = {(round(related[i] + (related[i + 1] - related[i]) / 3, 9), round(value, 9))
              for i in range(3) for value in constrained}
    thirds |= {(round(value, 9), round(constrained[j] + (constrained[j + 1] - constrained[j]) / 3, 9))
               for value in related for j in range(2)}
    assert {(round(x, 9), round(y, 9)) for _, (x, y) in points} == thirds

    # refinement measures at the grid points, the side midpoints and the cell centres
    def halves(index):
        return list(index) + [(low + high) / 2 for low, high in zip(index, index[1:])]

    measured = [(x, y) for x in halves(related) for y in halves(constrained)]
    for _, (x, y) in points:
        assert all(abs(x - first) > 1e-6 or abs(y - second) > 1e-6 for first, second in measured)


def test_coarser_midpoints():
    kit = [0.01, 0.5, 1.5]
    split = [0.01, 0.07125, 0.1325, 0.255, 0.5, 1.5]
    assert grid.coarser_midpoints(split, kit) == ([], [])
    assert grid.coarser_midpoints(list(reversed(split)), kit) == ([], [])
    assert grid.coarser_midpoints([0.255, 1.5, 0.07125, 0.01, 0.5, 0.1325], kit) == ([], [])
    assert grid.coarser_midpoints(split, [1.5, 0.01, 0.5]) == ([], [])
    assert grid.coarser_midpoints([0.01, 0.5, 1.0, 1.5], kit) == ([], [])

    # a third of an interval, and a second split without the first
    assert grid.coarser_midpoints([0.01, 0.173333, 0.5, 1.5], kit) == ([0.173333], [])
    assert grid.coarser_midpoints([0.01, 0.07125, 0.255, 0.5, 1.5], kit) == ([0.07125], [])
    assert grid.coarser_midpoints([0.01, 0.255, 1.5], kit) == ([], [0.5])
    assert grid.coarser_midpoints([0.005, 0.01, 0.5, 1.5], kit) == ([0.005], [])


def test_ramp_follows_thresholds_and_derate():
    head = header_of(library.parse(small))
    assert head.ramp(0.5, "rise") == pytest.approx(0.8333e-9, rel=1e-3)
    head.derate = 0.75
    assert head.ramp(0.5, "fall") == pytest.approx(0.625e-9, abs=1e-16)


def test_ramp_of_the_hdll_header():
    head = header_of(library.parse(dfrtp_hdll))
    assert head.derate == 0.75
    for edge in ("rise", "fall"):
        assert head.ramp(0.5, edge) == pytest.approx(0.625e-9, abs=1e-16)


# gate

def test_gate_passes_a_library_that_matches(tmp_path):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.2, 0.3, -0.1, -0.2))
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    passed, lines = gate.judge(lib, found)
    assert passed, lines
    assert len(lines) == 1 + 4 * 3


def test_gate_fails_when_rise_and_fall_are_exchanged(tmp_path):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.3, 0.2, -0.1, -0.2))
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    passed, lines = gate.judge(lib, found)
    assert not passed
    assert sum(line.endswith("FAIL") for line in lines) == 2 * 3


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


def test_a_refined_grid_moves_the_locked_points(tmp_path):
    index = [0.01, 0.5, 1.0, 1.5]
    lib = liberty(tmp_path / "lib.lib", index, index, four(0.2, 0.3, -0.1, -0.2, index))
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    passed, lines = gate.judge(lib, found)
    assert not passed

    # 1.0 halves the kit's 0.5-1.5, so the indices pass; the points on its last intervals have no run
    assert not any("index_" in line for line in lines)
    assert sum("first 1/3, first (0.173333, 0.01): liberty" in line and line.endswith("pass") for line in lines) == 4
    assert sum("last, last 2/3 (1.5, 1.33333): no direct result" in line for line in lines) == 4
    assert sum("last 2/3, first 1/3 (1.33333, 0.173333): no direct result" in line for line in lines) == 4


@pytest.mark.parametrize("index, message", [
    ([0.01, 0.173333, 0.5, 1.5], " 0.173333: neither a kit index nor the midpoint of two indices of a coarser level"),
    ([0.01, 0.07125, 0.255, 0.5, 1.5], " 0.07125: neither a kit index nor the midpoint of two indices of a coarser level"),
    ([0.01, 0.255, 1.5], ": the kit index 0.5 is missing"),
])
def test_gate_holds_each_index_to_the_kit(tmp_path, index, message):
    lib = liberty(tmp_path / "lib.lib", index, index, four(0.2, 0.3, -0.1, -0.2, index))
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    passed, lines = gate.judge(lib, found)
    assert not passed
    for axis in ("index_1", "index_2"):
        assert sum(line.endswith(f" {axis}{message}: FAIL") for line in lines) == 4


def test_gate_reads_a_locked_point_off_the_grid_bilinearly(tmp_path):
    tables = four(0.2, 0.3, -0.1, -0.2)
    rise = [[0.10, 0.12, 0.15], [0.20, 0.23, 0.27], [0.32, 0.36, 0.41]]
    tables["setup_rising"] = (rise, tables["setup_rising"][1])
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], tables)

    # two thirds along CLK 0.5-1.5 and a third along D 0.01-0.5: 2/9 of (0.5, 0.01), 4/9 of (1.5, 0.01),
    # 1/9 of (0.5, 0.5) and 2/9 of (1.5, 0.5)
    value = (2 * 0.20 + 4 * 0.32 + 1 * 0.23 + 2 * 0.36) / 9 * 1e-9
    found = full_results(tmp_path / "results.json", value, 300 * ps, -100 * ps, -200 * ps)
    label = "D/CLK/setup_rising/rise_constraint last 2/3, first 1/3 (1.16667, 0.173333): liberty 292.22 ps"
    judged = [item for item in gate.items(lib, found) if item.text.startswith(label)]
    assert len(judged) == 1 and judged[0].good
    assert judged[0].error == pytest.approx(0, abs=1e-18)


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


@pytest.mark.parametrize("bad", list(locked))
def test_one_bad_point_in_any_order_fails(tmp_path, bad):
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


# the kit header

def matched(tmp_path):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.2, 0.3, -0.1, -0.2))
    return lib, full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)


def failing(lines):
    return [line for line in lines if line.endswith("FAIL")]


def test_gate_shows_a_matching_header(tmp_path):
    passed, lines = gate.judge(*matched(tmp_path))
    assert passed, lines
    assert [line for line in lines if line.startswith("header")] == [
        "header: time_unit, slew_derate_from_library and the thresholds of the judged library match the kit's "
        "($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib): pass"]


def test_gate_fails_a_derate_that_differs_from_the_kit(tmp_path):
    lib, found = matched(tmp_path)
    passed, lines = gate.judge(lib, edit(found, "kit_header", slew_derate_from_library=0.75))
    assert not passed
    assert failing(lines) == ["header slew_derate_from_library: judged library 1, kit 0.75: FAIL"]


def test_gate_fails_a_threshold_that_differs_from_the_kit(tmp_path):
    lib, found = matched(tmp_path)
    passed, lines = gate.judge(lib, edit(found, "kit_header", slew_upper_threshold_pct_fall=70.0))
    assert not passed
    assert failing(lines) == ["header slew_upper_threshold_pct_fall: judged library 80, kit 70: FAIL"]


def test_gate_holds_a_time_unit_in_seconds(tmp_path):
    lib, found = matched(tmp_path)
    assert gate.judge(lib, edit(found, "kit_header", time_unit=1e-9 * (1 + 1e-12)))[0]
    passed, lines = gate.judge(lib, edit(found, "kit_header", time_unit=1e-12))
    assert not passed
    assert failing(lines) == ["header time_unit: judged library 1e-09 s, kit 1e-12 s: FAIL"]


def test_gate_fails_results_without_a_kit_header(tmp_path):
    lib, found = matched(tmp_path)
    passed, lines = gate.judge(lib, edit(found, "kit_header"))
    assert not passed
    assert failing(lines) == ["header: the results record no kit_header, so the judged header cannot be held to "
                              "the kit's: FAIL"]


def test_gate_fails_results_without_a_kit_table(tmp_path):
    lib, found = matched(tmp_path)
    document = json.loads(found.read_text())
    document["kit_tables"] = [entry for entry in document["kit_tables"] if entry["timing_type"] != "hold_rising"
                              or entry["constraint"] != "fall_constraint"]
    found.write_text(json.dumps(document))
    passed, lines = gate.judge(lib, found)
    assert not passed
    assert failing(lines) == ["D/CLK/hold_rising/fall_constraint: the results record no kit table of it, so its "
                              "indices cannot be held to the kit's: FAIL"]

    passed, lines = gate.judge(lib, edit(found, "kit_tables"))
    assert not passed
    assert len(failing(lines)) == 4 and all("the results record no kit table of it" in line for line in failing(lines))


def test_gate_fails_a_garbled_kit_header(tmp_path):
    lib, found = matched(tmp_path)
    passed, lines = gate.judge(lib, edit(found, "kit_header", input_threshold_pct_rise="50"))
    assert not passed
    assert failing(lines) == ["header: the results' kit_header has no valid input_threshold_pct_rise: FAIL"]


def fragment_of(tmp_path):
    lib, found = matched(tmp_path)
    text = lib.read_text()
    fragment = tmp_path / "cell.lib"
    fragment.write_text(text[text.index("    cell ("): text.rindex("}")])
    return fragment, found


def test_gate_holds_a_fragment_to_the_header_the_run_recorded(tmp_path):
    fragment, found = fragment_of(tmp_path)
    passed, lines = gate.judge(fragment, edit(found, "kit_header", slew_derate_from_library=0.75))
    assert not passed
    assert failing(lines) == ["header slew_derate_from_library: judged library (as the run recorded it; the "
                              "fragment has no header) 1, kit 0.75: FAIL"]


def test_gate_fails_a_fragment_without_a_recorded_header(tmp_path):
    fragment, found = fragment_of(tmp_path)
    passed, lines = gate.judge(fragment, edit(found, "judged_header"))
    assert not passed
    assert "the results record no judged_header" in failing(lines)[0]


def test_verdicts_refuse_a_header_that_differs(tmp_path, capsys):
    lib, found = matched(tmp_path)
    edit(found, "kit_header", slew_derate_from_library=0.75)
    out = tmp_path / "verdicts.json"
    assert cli.main(["verdicts", "--liberty", str(lib), "--results", str(found), "--out", str(out)]) == 2
    assert "header slew_derate_from_library: judged library 1, kit 0.75" in capsys.readouterr().err
    assert not out.exists()


def test_kit_header_of_the_gzipped_hdll(pdk):
    text = kit_text(0.75)
    path = kit_file(pdk, "hdll", text[: text.index('        pin ("A")')])
    found, shown, head = library.kit_header("hdll", tt)
    assert found == path
    assert shown == "$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"
    assert head.values() == {"time_unit": 1e-9, "slew_derate_from_library": 0.75,
                             **{f"{name}_{edge}": value for name, value in (
                                 ("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                                 ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))
                                for edge in ("rise", "fall")}}


def test_kit_header_of_a_missing_file(pdk):
    with pytest.raises(library.LibertyError, match=r"sky130_fd_sc_hd__ss_n40C_1v60\.lib: no such kit Liberty"):
        library.kit_header("hd", "ss_n40C_1v60")


def test_kit_header_of_an_unknown_kit(pdk):
    with pytest.raises(library.LibertyError, match="kit 'nokit' is not hd or hdll"):
        library.kit_header("nokit", tt)


def test_kit_header_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(library.LibertyError, match="PDK_ROOT is not set"):
        library.kit_header("hd", tt)


@pytest.mark.parametrize("name", ["slew_derate_from_library", "time_unit", "output_threshold_pct_fall"])
def test_kit_header_without_an_attribute(pdk, name):
    path = kit_file(pdk, "hd", kit_text(drop=name))
    with pytest.raises(library.LibertyError, match=f"{path}: the library header has no {name}$"):
        library.kit_header("hd", tt)


@pytest.mark.parametrize("value", ["abc", "0.75x", '"0.75"', "nan", "0.75 0.5"])
def test_kit_header_with_a_garbled_value(pdk, value):
    path = kit_file(pdk, "hdll", kit_text(0.75).replace("0.7500000000;", f"{value};"))
    with pytest.raises(library.LibertyError) as error:
        library.kit_header("hdll", tt)
    assert str(error.value).startswith(f"{path}: ") and "slew_derate_from_library" in str(error.value)
    assert value in str(error.value)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "time_unit '1 fortnight' is not a time unit"),
    ("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 0;", "is not above zero"),
    ("slew_lower_threshold_pct_rise : 20.000000000;", "slew_lower_threshold_pct_rise : 90.0;", "is not below"),
    ("input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : 150.0;", "is not a percentage"),
])
def test_kit_header_with_a_value_out_of_range(pdk, old, new, message):
    kit_file(pdk, "hd", kit_text().replace(old, new))
    with pytest.raises(library.LibertyError, match=message):
        library.kit_header("hd", tt)


def test_kit_header_of_a_broken_gzip(pdk):
    path = pdk / layout["hdll"].format(corner=tt)
    path.write_bytes(gzip.compress(kit_text(0.75).encode())[:60])
    with pytest.raises(library.LibertyError, match=f"{path}: cannot read"):
        library.kit_header("hdll", tt)


def test_kit_tables_of_one_cell_among_several(pdk):
    path = pdk / layout["hd"].format(corner=tt)
    text = library.cell_text(path, cell)
    assert text.startswith('library ("made_up_kit__tt_025C_1v80")') and "lu_table_template" in text
    assert re.findall(r'cell \("(\w+)"\)', text) == [cell]

    found, shown = library.kit_tables("hd", tt, cell)
    assert shown == "$PDK_ROOT/" + layout["hd"].format(corner=tt)
    own = library.constraint_tables(library.parse(small), cell)
    assert [(table.label, table.values.tolist()) for table in found] == [(table.label, table.values.tolist())
                                                                         for table in own]
    assert {table.pin for table in library.kit_tables("hd", tt, sdfrtp)[0]} == {"D", "SCD", "SCE"}


def test_kit_tables_of_the_gzipped_hdll(pdk):
    found, shown = library.kit_tables("hdll", tt, dfrtp)
    assert shown == "$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"
    assert [table.label for table in found] == [table.label for table in
                                                library.constraint_tables(library.parse(dfrtp_hdll), dfrtp)]
    assert all(table.related_index.tolist() == table.constrained_index.tolist() == [0.01, 0.5, 1.5] for table in found)


@pytest.mark.parametrize("name, cut, message", [
    ("sky130_fd_sc_hd__dfxtp_2", False, "no whole cell group of sky130_fd_sc_hd__dfxtp_2"),
    ("sky130_fd_sc_hd__dfxtp", False, "no whole cell group of sky130_fd_sc_hd__dfxtp"),
    (cell, True, f"no whole cell group of {cell}"),
    ("made_up_kit__buf_1", False, "the kit's made_up_kit__buf_1 has no setup or hold table"),
])
def test_kit_tables_refuse_a_cell_that_is_missing_or_cut_off(pdk, name, cut, message):
    text = kit_text()
    if cut:
        text = text[:text.index('pin ("Q")', text.index(f'cell ("{cell}")'))]
    path = kit_file(pdk, "hd", text)
    with pytest.raises(library.LibertyError, match=re.escape(f"{path}: {message}") + "$"):
        library.kit_tables("hd", tt, name)


def test_run_stops_on_a_kit_without_the_cell(tmp_path, capsys, pdk):
    kit_file(pdk, "hdll", kit_case.read_text())
    netlist = dfrtp_netlist(tmp_path / "dfrtp.spice")
    assert cli.main(["run", "--liberty", str(dfrtp_hdll), "--netlist", str(netlist), "--cell", dfrtp, "--kit", "hdll",
                     "--corner", tt, "--out", str(tmp_path / "out"), "--models", str(small)]) == 2
    assert f"no whole cell group of {dfrtp}" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_run_stops_on_a_kit_header_without_derate(tmp_path, capsys, pdk):
    path = kit_file(pdk, "hdll", kit_text(drop="slew_derate_from_library"))
    netlist = dfrtp_netlist(tmp_path / "dfrtp.spice")
    assert cli.main(["run", "--liberty", str(dfrtp_hdll), "--netlist", str(netlist), "--cell", dfrtp, "--kit", "hdll",
                     "--corner", tt, "--out", str(tmp_path / "out"), "--models", str(small)]) == 2
    assert f"{path}: the library header has no slew_derate_from_library" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_real_kit_headers():
    """The shipped hd and hdll tt headers, read in well under a second each."""
    root = installed_kit()
    for kit, derate in (("hd", 1.0), ("hdll", 0.75)):
        assert (root / layout[kit].format(corner=tt)).is_file(), f"the sky130 {kit} kit is not installed"
        start = time.perf_counter()
        _, _, head = library.kit_header(kit, tt)
        assert time.perf_counter() - start < 1.0
        assert head.derate == derate
        assert head.ramp(0.5, "rise") == pytest.approx(0.5e-9 * derate / 0.6, abs=1e-16)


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


def project(tmp_path):
    (tmp_path / "signoff").mkdir(parents=True)
    shutil.copy(grid.accuracy_file, tmp_path / "signoff" / "accuracy.toml")
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.2, 0.3, -0.1, -0.2))
    text = lib.read_text()
    corner = tmp_path / "libs" / "hd" / "tt_025C_1v80"
    corner.mkdir(parents=True)
    fragment = corner / f"{cell}.lib"
    fragment.write_text(text[text.index("    cell ("): text.rindex("}")])
    (corner / "tt_025C_1v80.lib").write_text("not parsed, because the assembled library is skipped")
    (tmp_path / "build").mkdir()
    found = side_results(tmp_path / "build" / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    return fragment, found, tmp_path / "signoff" / "accuracy.toml"


def side_results(path, setup_rise, setup_fall, hold_rise, hold_fall, index=(0.01, 0.5, 1.5)):
    points = []
    for name, (related, constrained) in grid.side_points(index, index, Fraction(1, 3)):
        points.append(point(related, constrained, "rise", setup_rise, hold_fall,
                            [("setup_rising", "rise_constraint", name), ("hold_rising", "fall_constraint", name)]))
        points.append(point(related, constrained, "fall", setup_fall, hold_rise,
                            [("setup_rising", "fall_constraint", name), ("hold_rising", "rise_constraint", name)]))
    return results(path, points)


def record(fragment, found, accuracy, out, *extra):
    return cli.main(["record", "--fragment", str(fragment), "--results", str(found), "--out", str(out),
                     "--accuracy", str(accuracy), *extra])


def committed(tmp_path):
    return cli.main(["committed", "--libs", str(tmp_path / "libs"), "--records", str(tmp_path / "reports" / "direct")])


def test_record_and_committed(tmp_path, capsys):
    fragment, found, accuracy = project(tmp_path)
    out = tmp_path / "reports" / "direct" / "dfxtp.json"

    assert committed(tmp_path) == 1
    assert record(fragment, found, accuracy, out, "--sides") == 0
    document = json.loads(out.read_text())
    assert document["pass"] is True and len(document["sha256"]) == 64
    assert document["points"] == "sides"
    assert document["fragment"] == f"libs/hd/tt_025C_1v80/{cell}.lib"
    assert document["results"] == "build/results.json"
    assert document["command"] == (f"python3 -m directrun record --fragment libs/hd/tt_025C_1v80/{cell}.lib "
                                   f"--results build/results.json --out reports/direct/dfxtp.json "
                                   f"--accuracy signoff/accuracy.toml --sides")
    assert str(tmp_path) not in out.read_text()
    assert committed(tmp_path) == 0

    fragment.write_text(fragment.read_text().replace("0.2000000000", "0.2500000000"))
    assert committed(tmp_path) == 1
    assert record(fragment, found, accuracy, out, "--sides") == 1
    assert committed(tmp_path) == 1
    assert "FAIL" in capsys.readouterr().out


def test_committed_refuses_a_record_without_sides(tmp_path, capsys):
    fragment, _, accuracy = project(tmp_path)
    found = full_results(tmp_path / "build" / "rules.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    out = tmp_path / "reports" / "direct" / "dfxtp.json"
    assert record(fragment, found, accuracy, out) == 0
    assert json.loads(out.read_text())["points"] == "rule"
    capsys.readouterr()
    assert committed(tmp_path) == 1
    assert "no passing direct-run record made with --sides" in capsys.readouterr().out


def test_committed_refuses_a_passing_record_made_at_the_centres(tmp_path, capsys):
    fragment, found, accuracy = project(tmp_path)
    out = tmp_path / "reports" / "direct" / "dfxtp.json"
    assert record(fragment, found, accuracy, out, "--sides") == 0
    capsys.readouterr()
    assert committed(tmp_path) == 0
    assert "passed a third along every side of every cell in" in capsys.readouterr().out

    document = json.loads(out.read_text())
    document.update(points="centres", command=document["command"].replace("--sides", "--centres"))
    out.write_text(json.dumps(document))
    assert committed(tmp_path) == 1
    assert "no passing direct-run record made with --sides" in capsys.readouterr().out


@pytest.mark.parametrize("field", ["fragment", "results", "command"])
def test_committed_refuses_a_record_with_an_absolute_path(tmp_path, capsys, field):
    fragment, found, accuracy = project(tmp_path)
    out = tmp_path / "reports" / "direct" / "dfxtp.json"
    assert record(fragment, found, accuracy, out, "--sides") == 0
    assert committed(tmp_path) == 0
    document = json.loads(out.read_text())
    if field == "command":
        document[field] = document[field].replace("build/results.json", str(found))
    else:
        document[field] = str(tmp_path / document[field])
    out.write_text(json.dumps(document))
    capsys.readouterr()
    assert committed(tmp_path) == 1
    assert "not relative to the project root" in capsys.readouterr().out


def test_record_refuses_a_path_outside_the_project(tmp_path, capsys):
    fragment, found, accuracy = project(tmp_path / "project")
    outside = shutil.copy(found, tmp_path / "results.json")
    out = tmp_path / "project" / "reports" / "direct" / "dfxtp.json"
    assert record(fragment, outside, accuracy, out, "--sides") == 1
    assert not out.exists()
    assert "outside the project root" in capsys.readouterr().out
    assert record(fragment, found, accuracy, tmp_path / "dfxtp.json", "--sides") == 1
    assert not (tmp_path / "dfxtp.json").exists()


def test_record_of_a_missing_fragment_fails(tmp_path):
    fragment, found, accuracy = project(tmp_path)
    fragment.unlink()
    out = tmp_path / "reports" / "direct" / "dfxtp.json"
    assert record(fragment, found, accuracy, out, "--sides") == 1
    assert json.loads(out.read_text())["pass"] is False
    assert committed(tmp_path) == 1


def test_committed_with_a_garbled_record_fails(tmp_path, capsys):
    fragment, found, accuracy = project(tmp_path)
    out = tmp_path / "reports" / "direct" / "dfxtp.json"
    assert record(fragment, found, accuracy, out, "--sides") == 0
    out.write_text(out.read_text()[:40])
    assert committed(tmp_path) == 1
    assert "not readable JSON" in capsys.readouterr().out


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


# windows

def setup_window(start, stop):
    x = np.arange(start, stop, 1.0) * ps
    return figures.window_setup(x, [hyperbola(value) if value > 62 * ps else None for value in x], x > 62 * ps, 1 * ps)


@pytest.mark.parametrize("start, stop, side", [
    (88.9, 110, None), (89.2, 110, "below"), (70.1, 91.2, None), (69.8, 90.9, "above"),
])
def test_setup_window_needs_a_step_to_spare_at_either_end(start, stop, side):
    if side is None:
        assert setup_window(start, stop)["weste_harris"] == pytest.approx(90 * ps, abs=0.1 * ps)
    else:
        with pytest.raises(figures.Unresolved, match="at the window's edge") as caught:
            setup_window(start, stop)
        assert caught.value.side == side


def test_setup_window_that_never_captures_is_at_its_edge():
    with pytest.raises(figures.Unresolved, match="at the window's edge") as caught:
        setup_window(40, 61)
    assert caught.value.side == "above"


@pytest.mark.parametrize("start, stop, side", [(120, 140, "below"), (64, 80, "above")])
def test_side_of_a_setup_window_far_from_its_figure(start, stop, side):
    with pytest.raises(figures.Unresolved) as caught:
        setup_window(start, stop)
    assert caught.value.side == side


@pytest.mark.parametrize("pattern", ["FFFCCCCCCC", "CCCCCCCCCF"])
def test_side_of_a_setup_window_left_undecided(pattern):
    """A flat curve past a failure in the window, or a capture before a failing last sample."""
    x = np.arange(len(pattern)) * ps
    captured = [mark == "C" for mark in pattern]
    with pytest.raises(figures.Unresolved) as caught:
        figures.window_setup(x, [250 * ps if good else None for good in captured], captured, 1 * ps)
    assert caught.value.side == "undecided"


tau, start, base, rise, level = 40 * ps, -180 * ps, 250 * ps, 60 * ps, 262 * ps
crossing = start + tau * math.log(rise / (level - base))


def hold_window(first, last, threshold=level):
    x = np.arange(first, last + 1e-3 * ps, 2 * ps)
    captured = x > start
    tcq = [base + rise * math.exp(-(value - start) / tau) if good else None for value, good in zip(x, captured)]
    return figures.window_hold(x, tcq, captured, threshold, 2 * ps)


@pytest.mark.parametrize("first, last, side", [
    (crossing - 2.2 * ps, crossing + 20 * ps, None), (crossing - 1.8 * ps, crossing + 20 * ps, "below"),
    (crossing - 20 * ps, crossing + 2.2 * ps, None), (crossing - 20 * ps, crossing + 1.8 * ps, "above"),
])
def test_hold_window_needs_a_step_to_spare_at_either_end(first, last, side):
    if side is None:
        assert hold_window(first, last)["weste_harris"] == pytest.approx(crossing, abs=0.5 * ps)
    else:
        with pytest.raises(figures.Unresolved, match="at the window's edge") as caught:
            hold_window(first, last)
        assert caught.value.side == side


@pytest.mark.parametrize("first, last, side", [
    (-100 * ps, -60 * ps, "below"), (-170 * ps, -130 * ps, "above"), (-200 * ps, -181 * ps, "above"),
])
def test_side_of_a_hold_window_far_from_its_figure(first, last, side):
    with pytest.raises(figures.Unresolved) as caught:
        hold_window(first, last)
    assert caught.value.side == side


def test_side_of_a_hold_window_left_undecided():
    """Captures before a failing last sample make no hold curve."""
    x = np.arange(10) * 2 * ps
    captured = [True] * 9 + [False]
    with pytest.raises(figures.Unresolved, match="the last sample fails") as caught:
        figures.window_hold(x, [255 * ps] * 9 + [None], captured, level, 2 * ps)
    assert caught.value.side == "undecided"


@pytest.mark.parametrize("first, good", [(-190.3 * ps, True), (-181.3 * ps, False)])
def test_hold_window_counts_a_failed_capture_as_above(first, good):
    if good:
        assert hold_window(first, -150 * ps, 400 * ps)["weste_harris"] == pytest.approx(-179.3 * ps, abs=1e-16)
    else:
        with pytest.raises(figures.Unresolved, match="at the window's edge"):
            hold_window(first, -150 * ps, 400 * ps)


def test_hold_window_whose_last_sample_fails_is_at_its_edge():
    with pytest.raises(figures.Unresolved, match="the last sample fails"):
        hold_window(-200 * ps, -181 * ps)


def test_slope_of_the_hold_at_its_crossing():
    x = -100 * ps + np.arange(6) * 2 * ps
    captured = [False, True, True, True, True, True]
    tcq = [None, 263.0 * ps, 262.3 * ps, 261.8 * ps, 261.7 * ps, 261.6 * ps]

    # tpcq of 262 ps lies between the samples at -96 and -94 ps: (261.8 - 262.3) / 2
    for found in (figures.hold_figures(x, tcq, captured, 262 * ps, 250 * ps),
                  figures.window_hold(x, tcq, captured, 262 * ps, 2 * ps)):
        assert found["weste_harris"] == pytest.approx(-94.8 * ps, abs=1e-16)
        assert found["crossing_slope"] == pytest.approx(-0.25)
        assert "crossing" not in found


def test_hold_at_the_pass_fail_edge_has_no_slope():
    x = -100 * ps + np.arange(6) * 2 * ps
    captured = [False, False, True, True, True, True]
    tcq = [None, None, 261.9 * ps, 261.8 * ps, 261.7 * ps, 261.6 * ps]
    for found in (figures.hold_figures(x, tcq, captured, 262 * ps, 250 * ps),
                  figures.window_hold(x, tcq, captured, 262 * ps, 2 * ps)):
        assert found["weste_harris"] == pytest.approx(-97 * ps, abs=1e-16)
        assert found["crossing_slope"] is None
        assert found["crossing"].startswith("the hold lies at the pass-fail edge")


@pytest.mark.parametrize("value", [100 * ps, -100 * ps, 20 * ps, -20 * ps, 350 * ps])
def test_a_figure_outside_the_window_misses_the_bound(value):
    bounds = grid.bounds()
    shape = run.window([value], bounds, 1 * ps)
    assert shape.half >= 1.5 * bounds.limit(value) + run.spare * shape.step
    assert shape.low < value < shape.high
    for outside in (shape.low + shape.step - 1e-3 * ps, shape.high - shape.step + 1e-3 * ps):
        assert abs(outside - value) > bounds.limit(outside)


def tagged(curves, requested=False):
    return {"requested": requested,
            "tables": [{"curve": curve, "value": value} for curve, value in curves]}


def test_window_steps_and_curves():
    bounds = grid.bounds()
    entry = tagged([("setup", 350 * ps), ("hold", -80 * ps)])
    (setup, hold), runs = run.sweeps(entry, bounds)
    assert runs == (True, True)
    assert hold.step == pytest.approx(2 * ps) and hold.bound == pytest.approx(4 * ps)

    # a step of up to an eighth of the bound, in whole finest steps, and the finest on request
    assert setup.step == pytest.approx(2 * ps) and setup.step <= bounds.limit(350 * ps) / 8
    assert setup.count == 2 * math.ceil((1.5 * 17.5 + 6) / 2 - 1e-9) + 1
    (finest, _), _ = run.sweeps(entry, bounds, "finest")
    assert finest.step == pytest.approx(1 * ps)
    assert finest.count == 2 * math.ceil(1.5 * 17.5 + 3 - 1e-9) + 1 < sweep.limit
    (setup, _), _ = run.sweeps(tagged([("setup", 100 * ps)]), bounds)
    assert setup.step == pytest.approx(1 * ps)
    (setup, _), _ = run.sweeps(tagged([("setup", 319 * ps)]), bounds)
    assert setup.step == pytest.approx(1 * ps)
    (setup, _), _ = run.sweeps(tagged([("setup", 480 * ps)]), bounds)
    assert setup.step == pytest.approx(3 * ps)

    (setup, hold), runs = run.sweeps(tagged([("setup", 350 * ps)]), bounds)
    assert runs == (True, False) and hold is None

    # a hold table without its setup table still needs tpcq, from a full setup sweep
    (setup, hold), runs = run.sweeps(tagged([("hold", 300 * ps)]), bounds)
    assert runs == (True, True) and setup is None
    assert hold.step == pytest.approx(2 * ps)

    assert run.sweeps(tagged([("setup", 350 * ps)], requested=True), bounds) == ((None, None), (True, True))
    (setup, hold), runs = run.sweeps(entry, bounds, "full")
    assert setup is None and hold.step == pytest.approx(2 * ps) and runs == (True, True)


def test_two_values_of_one_curve_share_a_window():
    bounds = grid.bounds()
    shape = run.window([100 * ps, 110 * ps], bounds, 1 * ps)
    assert shape.low <= 100 * ps - 1.5 * bounds.limit(100 * ps) - 3 * ps
    assert shape.high >= 110 * ps + 1.5 * bounds.limit(110 * ps) + 3 * ps


def constraint_table(timing_type, constraint, related_index, constrained_index, values):
    return library.Table("D", "CLK", timing_type, constraint, np.array(related_index), np.array(constrained_index),
                         np.array(values))


def test_hold_sides_off_the_setup_grid_take_a_setup_window():
    bounds = grid.bounds()
    setup = constraint_table("setup_rising", "rise_constraint", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5],
                             [[0.1, 0.2, 0.3], [0.15, 0.25, 0.35], [0.2, 0.3, 0.45]])
    hold = constraint_table("hold_rising", "fall_constraint", [0.01, 0.25, 1.5], [0.01, 0.75, 1.5], flat(-0.1))
    other = constraint_table("setup_rising", "fall_constraint", [0.01, 0.25, 1.5], [0.01, 0.75, 1.5], flat(0.2))
    entries = run.plan([setup, hold, other], bounds, [], sides=True)
    assert len(entries) == 3 * 12

    # no side point of the hold grid of Q rise is one of the setup grid, and Q fall has no hold table
    hold_only = [entry for entry in entries if {tag["curve"] for tag in entry["tables"]} == {"hold"}]
    assert len(hold_only) == 12 and {entry["edge"] for entry in hold_only} == {"rise"}
    for entry in hold_only:
        value = grid.bilinear(entry["related_slew"], entry["constrained_slew"], setup.related_index,
                              setup.constrained_index, setup.values) * 1e-9
        assert entry["tpcq_table"] == {"timing_type": "setup_rising", "constraint": "rise_constraint",
                                       "value": pytest.approx(value, abs=1e-18)}
        (setup_window, hold_window), runs = run.sweeps(entry, bounds)
        assert runs == (True, True) and hold_window.centre == pytest.approx(-100 * ps)
        step = run.scale(bounds.limit(value), 1 * ps) * ps
        assert setup_window == run.window([value], bounds, step)
    assert not any("tpcq_table" in entry for entry in entries if entry not in hold_only)

    # a setup window that gives no tpcq asks for a full setup sweep
    (setup_window, hold_window), _ = run.sweeps(hold_only[0], bounds)
    setups = [(x, None) for x in setup_window.low + np.arange(setup_window.count) * setup_window.step]
    holds = [(x, 255 * ps) for x in hold_window.low + np.arange(hold_window.count) * hold_window.step]
    curves, errors = sweep.parse(window_log([setups, holds]), "rise")
    result = sweep.evaluate(curves, errors, 1.8, 1.8, (setup_window, hold_window))
    assert result["again"] == "full" and "no tpcq from the setup curve, so no Weste-Harris hold" in result["hold"]["failed"]


def test_hold_side_without_its_setup_table_keeps_the_full_sweep():
    bounds = grid.bounds()
    hold = constraint_table("hold_rising", "fall_constraint", [0.01, 0.25, 1.5], [0.01, 0.75, 1.5], flat(-0.1))
    other = constraint_table("setup_rising", "fall_constraint", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], flat(0.2))
    entries = run.plan([hold, other], bounds, [], sides=True)
    for entry in entries:
        assert "tpcq_table" not in entry
        if entry["edge"] == "rise":
            (setup_window, hold_window), runs = run.sweeps(entry, bounds)
            assert setup_window is None and hold_window is not None and runs == (True, True)


def test_full_sweeps_are_scheduled_first(tmp_path):
    works = []
    for windows in [(sweep.Window(0, 10 * ps, 1 * ps), None), (None, None),
                    (sweep.Window(0, 30 * ps, 1 * ps), sweep.Window(0, 10 * ps, 2 * ps))]:
        work = job(tmp_path)
        work.windows, work.runs = windows, (True, windows[1] is not None or windows[0] is None)
        works.append(work)
    assert run.schedule(works) == [1, 2, 0]


def fake_run(work):
    """Stands in for ngspice: a coarse setup step asks for the finest, a rise setup window fails at its edge."""
    setup_window, hold_window = work.windows
    result = {"setup": {"case": "setup", "failed": [], "transients": 10},
              "hold": {"case": "hold", "failed": [], "transients": 5}, "cpu_seconds": 1.0}
    if setup_window and work.q_edge == "rise":
        result["setup"]["failed"].append("the Weste-Harris setup lies at the window's edge")
        result["hold"]["failed"].append("no tpcq from the setup curve, so no Weste-Harris hold")
        result["again"] = "full"
    elif setup_window and setup_window.step > 1.5 * ps:
        result["hold"]["failed"].append("tpcq from the 2 ps setup step can move the hold")
        result["again"] = "finest"
    else:
        result["setup"].update(weste_harris=350 * ps, tpcq=250 * ps)
        result["hold"].update(weste_harris=-100 * ps)
    return result


def test_second_runs_after_a_coarse_step_or_a_failed_setup_window(tmp_path, monkeypatch, pdk):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.35, 0.35, -0.1, -0.1))
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {cell} CLK D VGND VNB VPB VPWR Q\n.ends\n")
    monkeypatch.setattr(sweep, "run", fake_run)
    _, document = run.run(lib, cell, netlist, "hd", "tt_025C_1v80", 2, tmp_path / "out", models=small)
    assert len(document["points"]) == 2 * 3
    for entry in document["points"]:
        first = entry["first_run"]
        assert entry["transients"] == 30 and entry["cpu_seconds"] == 2.0
        if entry["q_edge"] == "rise":
            assert first["setup_sweep"] == "full" and entry["windows"]["setup"] is None
        else:
            assert first["setup_sweep"] == "finest" and entry["windows"]["setup"]["step"] == pytest.approx(1 * ps)
        assert entry["windows"]["hold"]["step"] == pytest.approx(2 * ps)
        assert entry["failed"] == [] and entry["setup"]["weste_harris"] == pytest.approx(350 * ps)
    assert document["transients"] == 2 * 3 * 30


# sides

def edge_liberty(path, grids, values):
    """A Liberty whose Q rise tables (setup rise, hold fall) and Q fall tables lie on their own grids."""
    def group(constraint, q_edge, value):
        related, constrained = grids[q_edge]
        rows = ", \\\n".join('"' + ", ".join(f"{value:.10f}" for _ in constrained) + '"' for _ in related)
        return (f'{constraint} ("vio_3_3_1") {{\nindex_1("{", ".join(f"{number:.10f}" for number in related)}");\n'
                f'index_2("{", ".join(f"{number:.10f}" for number in constrained)}");\nvalues({rows});\n}}\n')

    body = ""
    for timing_type, edges in (("setup_rising", ("rise", "fall")), ("hold_rising", ("fall", "rise"))):
        body += (f"timing () {{\n{group('rise_constraint', edges[0], values[timing_type][0])}"
                 f"{group('fall_constraint', edges[1], values[timing_type][1])}"
                 f'related_pin : "CLK";\ntiming_type : "{timing_type}";\n}}\n')
    text = small.read_text()
    begin = text.index("            timing () {\n                fall_constraint")
    end = text.index("        pin (\"Q\")")
    path.write_text(text[:begin] + body + "        }\n" + text[end:])
    return path


grids = {"rise": ([0.01, 0.2, 0.6, 1.5], [0.01, 0.5, 1.5]), "fall": ([0.01, 0.3, 0.9, 1.5], [0.01, 0.25, 1.5])}


def test_sides_of_each_q_edge_grid(tmp_path):
    lib = edge_liberty(tmp_path / "lib.lib", grids,
                       {"setup_rising": (0.1, 0.3), "hold_rising": (-0.05, -0.15)})
    tables = library.constraint_tables(library.parse(lib), cell)
    entries = run.plan(tables, grid.bounds(), [], sides=True)
    for q_edge, (related, constrained) in grids.items():
        mine = [entry for entry in entries if entry["q_edge"] == q_edge]
        assert len(mine) == 4 * 2 + 3 * 3
        expected = {(round(related[i] + (related[i + 1] - related[i]) / 3, 9), round(value, 9))
                    for i in range(3) for value in constrained}
        expected |= {(round(value, 9), round(constrained[j] + (constrained[j + 1] - constrained[j]) / 3, 9))
                     for value in related for j in range(2)}
        assert {(entry["related_slew"], entry["constrained_slew"]) for entry in mine} == expected
        for entry in mine:
            assert len(entry["tables"]) == 2
            assert {library.reading(tag["timing_type"], tag["constraint"])[0] for tag in entry["tables"]} == {q_edge}
            assert len({tag["point"] for tag in entry["tables"]}) == 1
            assert re.fullmatch(r"side (\d-\d,\d|\d,\d-\d)", entry["tables"][0]["point"])

    rule_entries = run.plan(tables, grid.bounds(), [])
    assert len(rule_entries) == 2 * 3


def test_sides_need_an_interval():
    with pytest.raises(grid.RuleError):
        grid.side_points([0.5], [0.01, 0.5], Fraction(1, 3))


def test_gate_with_sides(tmp_path):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.2, 0.3, -0.1, -0.2))
    found = side_results(tmp_path / "sides.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    passed, lines = gate.judge(lib, found, on_sides=True)
    assert passed, lines
    assert len(lines) == 1 + 4 * 12

    # of the locked points only the first lies on a side, a third along CLK 0.01-0.5 at D 0.01
    rules = full_results(tmp_path / "rules.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    passed, lines = gate.judge(lib, rules, on_sides=True)
    assert not passed
    assert sum("no direct result" in line for line in lines) == 4 * 11
    assert sum("side 1-2,1 (0.173333, 0.01): liberty" in line and line.endswith("pass") for line in lines) == 4


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_verdicts_take_the_worst_point(tmp_path, order):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.2, 0.3, -0.1, -0.2))
    found = side_results(tmp_path / "sides.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps)
    document = json.loads(found.read_text())
    rises = [entry for entry in document["points"] if entry["q_edge"] == "rise"]
    rises[order[0]]["setup"]["weste_harris"] = 204 * ps
    rises[order[1]]["setup"]["weste_harris"] = 212 * ps
    rises[2]["hold"]["failed"] = ["the Weste-Harris hold lies at the window's edge"]
    rises[2]["failed"] = ["hold: the Weste-Harris hold lies at the window's edge"]
    found.write_text(json.dumps(document))

    verdicts = gate.table_verdicts(lib, found, on_sides=True)
    assert len(verdicts) == 4
    setup = verdicts[("D", "CLK", "setup_rising", "rise_constraint")]
    assert not setup["passed"]
    assert setup["error"] == pytest.approx(12 * ps, abs=1e-15)
    assert setup["bound"] == pytest.approx(10.6 * ps, abs=1e-15)
    assert setup["unresolved"] == 0
    hold = verdicts[("D", "CLK", "hold_rising", "fall_constraint")]
    assert not hold["passed"] and any("window's edge" in line for line in hold["lines"])
    assert hold["unresolved"] == 1 and hold["error"] == pytest.approx(0, abs=1e-15)
    assert verdicts[("D", "CLK", "setup_rising", "fall_constraint")]["passed"]
    assert verdicts[("D", "CLK", "hold_rising", "rise_constraint")]["passed"]


def test_a_failed_hold_leaves_its_setup_table_standing(tmp_path):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.2, 0.3, -0.1, -0.2))
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps,
                         failed=["hold: the Weste-Harris hold lies at the window's edge"])
    verdicts = gate.table_verdicts(lib, found)
    assert verdicts[("D", "CLK", "setup_rising", "rise_constraint")]["passed"]
    assert not verdicts[("D", "CLK", "hold_rising", "fall_constraint")]["passed"]


# planning, the deck and the log

def test_plan_shares_curves_between_tables():
    tables = library.constraint_tables(library.parse(small), cell)
    entries = run.plan(tables, grid.bounds(), [])
    assert len(entries) == 2 * 3
    for entry in entries:
        assert len(entry["tables"]) == 2
        q_edges = {library.reading(tag["timing_type"], tag["constraint"])[0] for tag in entry["tables"]}
        assert q_edges == {entry["q_edge"]}
    entries = run.plan(tables, grid.bounds(), [(0.5, 1.0), locked["last, last 2/3"]])
    assert len(entries) == 2 * 3 + 2
    assert sum(entry["requested"] for entry in entries) == 4


def job(tmp_path, q_edge="rise", related=0.5, constrained=1.0, netlist=None, name=cell, held=None, levels=None):
    head = header_of(library.parse(small))
    if netlist is None:
        netlist = tmp_path / "cell.spice"
        netlist.write_text(f".subckt {cell} CLK D VGND VNB VPB VPWR Q\n+ \nX0 Q D VGND VNB nfet w=1 l=1\n.ends\n")
    return sweep.Job(
        name="probe", folder=str(tmp_path / "run"), cell=name, corner="tt_025C_1v80", models="models.spice",
        section="tt", netlist=str(netlist), temperature=25.0,
        supplies={"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}, power=1.8, ground=0.0,
        related_pin="CLK", pin="D", output="Q", load=5e-16, related_slew=related, constrained_slew=constrained,
        q_edge=q_edge, clock_ramp=head.ramp(related, "rise"),
        data_ramps={edge: head.ramp(constrained, edge) for edge in ("rise", "fall")},
        input_threshold=head.input_threshold, output_threshold=head.output_threshold, held=held or {},
        levels=levels or {})


def test_deck_is_filled(tmp_path):
    deck = sweep.render(job(tmp_path))
    assert "@" not in deck
    assert "vheld" not in deck
    assert deck.splitlines()[0].startswith("direct-run reference")
    assert "xcell CLK D VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfxtp_1" in deck
    assert "compose ramps values (1.66666666667e-09) (1.66666666667e-09)" in deck
    assert "compose befores values (0) (1.8)" in deck


def test_deck_rejects_an_unknown_port(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(f".subckt {cell} CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(sweep.NetlistError):
        sweep.render(job(tmp_path, netlist=netlist))


def dfrtp_netlist(path, ports="CLK D RESET_B VGND VNB VPB VPWR Q"):
    path.write_text(f".subckt {dfrtp} {ports}\nX0 Q D VGND VNB nfet w=1 l=1\n.ends\n")
    return path


def test_deck_holds_the_clear_at_the_supply(tmp_path):
    netlist = dfrtp_netlist(tmp_path / "dfrtp.spice")
    deck = sweep.render(job(tmp_path, "fall", netlist=netlist, name=dfrtp, held={"RESET_B": 1.8}))
    assert "@" not in deck
    assert "\nvheld0 RESET_B 0 1.8\n" in deck
    assert f"xcell CLK D RESET_B VGND VNB VPB VPWR Q {dfrtp}" in deck


@pytest.mark.parametrize("ports, held, message", [
    ("CLK D RESET_B SET_B VGND VNB VPB VPWR Q", {"RESET_B": 1.8}, "port SET_B"),
    ("CLK D VGND VNB VPB VPWR Q", {"RESET_B": 1.8}, "no port RESET_B"),
    ("CLK D RESET_B VGND VNB VPB VPWR Q", {"RESET_B": 1.8, "D": 0.0}, "D of .* cannot be held"),
])
def test_deck_rejects_a_port_it_cannot_explain(tmp_path, ports, held, message):
    netlist = dfrtp_netlist(tmp_path / "dfrtp.spice", ports)
    with pytest.raises(sweep.NetlistError, match=message):
        sweep.render(job(tmp_path, netlist=netlist, name=dfrtp, held=held))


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


def test_log_reader_reports_a_garbled_value():
    log = log_of(made_up_samples(), 55 * ps, "run end").replace("const.stored = 0", "const.stored = 0.0.1", 1)
    curves, errors = sweep.parse(log, "rise")
    assert errors == ["unreadable line in the log: const.stored = 0.0.1"]
    result = sweep.evaluate(curves, errors, 1.8, 1.8)
    assert "weste_harris" not in result["setup"]


def test_log_reader_needs_the_end_of_the_run():
    curves, errors = sweep.parse(log_of(made_up_samples(), 55 * ps), "rise")
    assert "ngspice ended before the run was done" in errors


def window_log(curves):
    lines = []
    for number, samples in enumerate(curves):
        lines.append(f"curve {number} begin")
        if samples is None:
            lines.append("skipped")
        for x, tcq in samples or []:
            x, good = float(x), tcq is not None
            tcq = float(tcq) if good else 0.0
            lines += ["sample", f"const.curve = {number}", "const.phase = 4", f"const.x = {x!r}",
                      f"const.clockcross = {3e-9!r}", f"const.datacross = {3e-9 - x if number == 0 else 3e-9 + x!r}",
                      f"const.outcross = {3e-9 + tcq!r}", "const.secondcross = -1",
                      "const.stored = 0", f"const.qend = {1.8 if good else 0.0}", "const.tlast = 5e-09",
                      "const.tstop = 5e-09", f"const.ok = {1 if good else 0}"]
        lines.append(f"curve {number} end")
    return "\n".join(lines + ["run end"]) + "\n"


def hold_samples(shape):
    x = shape.low + np.arange(shape.count) * shape.step
    return [(value, base + rise * math.exp(-(value - start) / tau) if value > start else None) for value in x]


@pytest.mark.parametrize("centre, side", [(-150 * ps, None), (-128 * ps, "below"), (-176 * ps, "above")])
def test_window_log_to_figures(centre, side):
    setup = sweep.Window(centre=92 * ps, half=12 * ps, step=1 * ps)
    hold = sweep.Window(centre=centre, half=12 * ps, step=2 * ps)
    setups = [(value, hyperbola(value)) for value in setup.low + np.arange(setup.count) * ps]
    tpcq = figures.window_setup(np.array([x for x, _ in setups]), [y for _, y in setups], [True] * setup.count, ps)["tpcq"]
    curves, errors = sweep.parse(window_log([setups, hold_samples(hold)]), "rise")
    assert errors == []
    result = sweep.evaluate(curves, errors, 1.8, 1.8, (setup, hold))
    assert result["setup"]["failed"] == []
    assert result["setup"]["weste_harris"] == pytest.approx(90 * ps, abs=0.1 * ps)
    assert result["setup"]["transients"] == setup.count
    if side is None:
        assert result["hold"]["failed"] == []
        assert result["hold"]["weste_harris"] == pytest.approx(start + tau * math.log(rise / (tpcq - base)), abs=0.5 * ps)
    else:
        assert "weste_harris" not in result["hold"]
        assert any("at the window's edge" in reason for reason in result["hold"]["failed"])
        assert result["hold"]["outside"] == side


@pytest.mark.parametrize("tau, again", [(400 * ps, "finest"), (10 * ps, None)])
def test_coarse_setup_step_against_a_shallow_hold(tau, again):
    setup = sweep.Window(centre=91.3 * ps, half=20 * ps, step=2 * ps)
    setups = [(value, hyperbola(value)) for value in setup.low + np.arange(setup.count) * setup.step]
    tpcq = figures.window_setup(np.array([x for x, _ in setups]), [y for _, y in setups], [True] * setup.count,
                                2 * ps)["tpcq"]
    centre = start + tau * math.log(rise / (tpcq - base))
    hold = sweep.Window(centre=centre + 0.5 * ps, half=12 * ps, step=2 * ps, bound=4 * ps)
    holds = [(value, base + rise * math.exp(-(value - start) / tau) if value > start else None)
             for value in hold.low + np.arange(hold.count) * hold.step]
    curves, errors = sweep.parse(window_log([setups, holds]), "rise")
    result = sweep.evaluate(curves, errors, 1.8, 1.8, (setup, hold))
    assert result.get("again") == again
    assert result["hold"]["weste_harris"] == pytest.approx(centre, abs=0.5 * ps)
    assert 0.05 * ps < result["setup"]["tpcq_error"] < 0.15 * ps
    if again:
        assert result["hold"]["tpcq_shift"] > 0.4 * ps
        assert any("over a tenth of its bound" in reason for reason in result["hold"]["failed"])
    else:
        assert result["hold"]["tpcq_shift"] < 0.1 * ps and result["hold"]["failed"] == []


def test_hold_at_its_edge_after_a_coarse_setup_step_is_measured_again():
    setup = sweep.Window(centre=91.3 * ps, half=20 * ps, step=2 * ps)
    setups = [(value, hyperbola(value)) for value in setup.low + np.arange(setup.count) * setup.step]
    hold = sweep.Window(centre=-90 * ps, half=12 * ps, step=2 * ps, bound=4 * ps)
    curves, errors = sweep.parse(window_log([setups, hold_samples(hold)]), "rise")
    result = sweep.evaluate(curves, errors, 1.8, 1.8, (setup, hold))
    assert any("at the window's edge" in reason for reason in result["hold"]["failed"])
    assert result["again"] == "finest"
    fine = sweep.Window(centre=91.3 * ps, half=20 * ps, step=1 * ps)
    setups = [(value, hyperbola(value)) for value in fine.low + np.arange(fine.count) * fine.step]
    curves, errors = sweep.parse(window_log([setups, hold_samples(hold)]), "rise")
    assert "again" not in sweep.evaluate(curves, errors, 1.8, 1.8, (fine, hold))


def test_window_log_with_a_missing_sample_fails():
    setup = sweep.Window(centre=92 * ps, half=12 * ps, step=1 * ps)
    setups = [(value, hyperbola(value)) for value in setup.low + np.arange(setup.count) * ps]
    curves, errors = sweep.parse(window_log([setups[:-1], None]), "rise")
    result = sweep.evaluate(curves, errors, 1.8, 1.8, (setup, None), (True, False))
    assert any("not 25" in reason for reason in result["setup"]["failed"])
    assert result["hold"] == {"case": "hold_fall", "failed": [], "skipped": True}


def test_window_log_of_a_setup_edge_fails_its_hold():
    setup = sweep.Window(centre=110 * ps, half=8 * ps, step=1 * ps)
    hold = sweep.Window(centre=-110 * ps, half=12 * ps, step=2 * ps)
    setups = [(value, hyperbola(value)) for value in setup.low + np.arange(setup.count) * ps]
    curves, errors = sweep.parse(window_log([setups, hold_samples(hold)]), "rise")
    result = sweep.evaluate(curves, errors, 1.8, 1.8, (setup, hold))
    assert any("at the window's edge" in reason for reason in result["setup"]["failed"])
    assert result["setup"]["outside"] == "below"
    assert "no tpcq from the setup curve, so no Weste-Harris hold" in result["hold"]["failed"]
    assert "outside" not in result["hold"]


def test_run_with_a_garbled_or_missing_input_fails(tmp_path, capsys, pdk):
    text = small.read_text()
    (tmp_path / "cut.lib").write_text(text[: len(text) // 2])
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {cell} CLK D VGND VNB VPB VPWR Q\n.ends\n")
    common = ["--cell", cell, "--kit", "hd", "--corner", "tt_025C_1v80", "--out", str(tmp_path / "out")]
    assert cli.main(["run", "--liberty", str(tmp_path / "cut.lib"), "--netlist", str(netlist), *common]) == 2
    assert "not valid Liberty" in capsys.readouterr().err
    assert cli.main(["run", "--liberty", str(small), "--netlist", str(tmp_path / "none.spice"), *common]) == 2
    assert "no such netlist" in capsys.readouterr().err
    netlist.write_text(f".subckt other CLK D Q\n.ends\n")
    assert cli.main(["run", "--liberty", str(small), "--netlist", str(netlist), *common]) == 2
    assert f"no .subckt {cell}" in capsys.readouterr().err


# clear and preset

def state_liberty(path, lines, inputs=("RESET_B",)):
    """The made-up dfrtp with other clear and preset lines and other input pins beside CLK and D."""
    text = dfrtp_hdll.read_text()
    text = text.replace('            clear : "!RESET_B";\n', "".join(f"            {line}\n" for line in lines))
    pins = "".join(f'        pin ("{pin}") {{\n            direction : "input";\n        }}\n' for pin in inputs)
    path.write_text(text.replace('        pin ("RESET_B") {\n            direction : "input";\n        }\n', pins))
    return path


def held_of(path, name=dfrtp):
    return [(pin.pin, pin.attribute, pin.level) for pin in library.held(library.parse(path), name)]


def test_active_low_clear_is_held_at_the_supply(tmp_path):
    assert held_of(dfrtp_hdll) == [("RESET_B", "clear", "high")]
    assert held_of(state_liberty(tmp_path / "prime.lib", ["clear : \"RESET_B'\";"])) == [("RESET_B", "clear", "high")]
    assert held_of(small, cell) == []


def test_active_high_clear_is_held_at_ground(tmp_path):
    lib = state_liberty(tmp_path / "high.lib", ['clear : "RESET";', 'preset : "!SET_B";'], ("RESET", "SET_B"))
    assert held_of(lib) == [("RESET", "clear", "low"), ("SET_B", "preset", "high")]


@pytest.mark.parametrize("lines, message", [
    (['clear : "!A & !B";'], "is not one pin or its inverse"),
    (['clear : "A | B";'], "is not one pin or its inverse"),
    (['clear : "A B";'], "is not one pin or its inverse"),
    (['clear : "!RESET_B\'";'], "is not one pin or its inverse"),
    (['clear : "";'], "is not one pin or its inverse"),
    (['clear : "!Q";'], "names Q, which is not an input pin"),
    (['clear : "!RESET";'], "names RESET, which is not an input pin"),
    (['clear : "!RESET_B";', 'preset : "RESET_B";'], "no level of RESET_B keeps both"),
])
def test_unreadable_clear_or_preset_fails(tmp_path, lines, message):
    lib = state_liberty(tmp_path / "bad.lib", lines, ("A", "B", "RESET_B"))
    with pytest.raises(library.LibertyError, match=message):
        library.held(library.parse(lib), dfrtp)


def test_run_with_an_unreadable_clear_fails(tmp_path, capsys, pdk):
    lib = state_liberty(tmp_path / "bad.lib", ['clear : "!A & !B";'], ("A", "B"))
    netlist = dfrtp_netlist(tmp_path / "dfrtp.spice", "CLK D A B VGND VNB VPB VPWR Q")
    assert cli.main(["run", "--liberty", str(lib), "--netlist", str(netlist), "--cell", dfrtp, "--kit", "hdll",
                     "--corner", "tt_025C_1v80", "--out", str(tmp_path / "out"), "--models", str(small)]) == 2
    assert "clear '!A & !B' is not one pin or its inverse" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def recorded_jobs(monkeypatch):
    """The jobs a run hands to its workers, each answered with an empty pass."""
    works = []

    def execute(work, jobs):
        works.extend(work)
        return [{"setup": {"failed": [], "transients": 1}, "hold": {"failed": [], "transients": 1}, "cpu_seconds": 0.0}
                for _ in work]

    monkeypatch.setattr(run, "execute", execute)
    return works


def test_run_holds_the_clear_and_derates_every_ramp(tmp_path, monkeypatch, pdk):
    netlist = dfrtp_netlist(tmp_path / "dfrtp.spice")
    works = recorded_jobs(monkeypatch)
    _, document = run.run(dfrtp_hdll, dfrtp, netlist, "hdll", "tt_025C_1v80", 1, tmp_path / "out", [(0.5, 0.5)],
                          models=small)
    assert document["held"] == {"RESET_B": {"attribute": "clear", "expression": "!RESET_B", "level": "high",
                                            "voltage": 1.8}}
    assert document["slew_derate_from_library"] == 0.75
    assert len(works) == 2 * 3 + 2
    for work in works:
        assert work.held == {"RESET_B": 1.8}
        assert work.clock_ramp == pytest.approx(work.related_slew * 1.25e-9, abs=1e-16)
        for edge in ("rise", "fall"):
            assert work.data_ramps[edge] == pytest.approx(work.constrained_slew * 1.25e-9, abs=1e-16)

    requested = [work for work in works if (work.related_slew, work.constrained_slew) == (0.5, 0.5)]
    assert len(requested) == 2
    deck = sweep.render(requested[0])
    assert "\nvheld0 RESET_B 0 1.8\n" in deck
    assert "compose ramps values (6.25e-10) (6.25e-10)" in deck
    clock = [line for line in deck.splitlines() if line.startswith("vclock")][0]
    times = [float(word) for word in clock[clock.index("(") + 1:-1].split()[::2]]
    assert times[-1] - times[-2] == pytest.approx(0.625e-9, abs=1e-16)


def kit_run(tmp_path, monkeypatch, kit, derate):
    """The jobs and results of a run at (0.5, 0.5) on a judged library that states its own derate."""
    judged, name, ports = {"hd": (small, cell, "CLK D VGND VNB VPB VPWR Q"),
                           "hdll": (dfrtp_hdll, dfrtp, "CLK D RESET_B VGND VNB VPB VPWR Q")}[kit]
    lib = tmp_path / "judged.lib"
    lib.write_text(re.sub(r"slew_derate_from_library : [0-9.]+;", f"slew_derate_from_library : {derate};",
                          judged.read_text()))
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {name} {ports}\n.ends\n")
    works = recorded_jobs(monkeypatch)
    _, document = run.run(lib, name, netlist, kit, tt, 1, tmp_path / "out", [(0.5, 0.5)], models=small)
    return [work for work in works if (work.related_slew, work.constrained_slew) == (0.5, 0.5)], document


@pytest.mark.parametrize("kit, derate, ramp", [("hdll", 1.0, 0.625e-9), ("hd", 0.75, 0.5e-9 / 0.6)])
def test_ramps_come_from_the_kit_header(tmp_path, monkeypatch, pdk, kit, derate, ramp):
    """0.5 ns times the kit's derate (hdll 0.75, hd 1) over the 20-80 % span, whatever the judged library says."""
    works, _ = kit_run(tmp_path, monkeypatch, kit, derate)
    assert len(works) == 2
    for work in works:
        assert work.clock_ramp == pytest.approx(ramp, abs=1e-16)
        assert work.data_ramps == pytest.approx({"rise": ramp, "fall": ramp}, abs=1e-16)
        assert work.input_threshold == work.output_threshold == {"rise": 50.0, "fall": 50.0}


def test_results_record_the_kit_and_the_judged_header(tmp_path, monkeypatch, pdk):
    _, document = kit_run(tmp_path, monkeypatch, "hdll", 1.0)
    assert document["kit_liberty"] == "$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"
    assert document["kit_header"]["slew_derate_from_library"] == document["slew_derate_from_library"] == 0.75
    assert document["judged_header"]["slew_derate_from_library"] == 1.0
    assert document["points_judged"] == "rule"
    assert document["kit_tables"] == shipped(dfxtp_tables)
    assert document["kit_header"]["time_unit"] == document["judged_header"]["time_unit"] == 1e-9
    assert str(pdk) not in json.dumps({key: document[key] for key in ("kit_liberty", "kit_header", "judged_header")})


# a real sweep

def kit_spice():
    """The hd netlists and the sky130 models of the installed kit."""
    root = installed_kit()
    netlists = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    models = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert netlists.is_file() and models.is_file(), "the sky130 kit is not installed"
    return netlists, models


@pytest.mark.slow
def test_real_setup_rise_at_the_fast_clock(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    netlists, models = kit_spice()
    work = job(tmp_path, "rise", 0.01, 0.5, netlist=netlists)
    work.models = str(models)
    work.runs = (True, False)
    result = sweep.run(work)
    setup = result["setup"]
    assert setup["failed"] == [], setup
    assert result["hold"]["skipped"]
    assert 100 * ps < setup["pass_fail"] < 150 * ps
    assert setup["pass_fail"] < setup["pushout"] < setup["weste_harris"]
    assert setup["tcq_inf"] < setup["tpcq"] < 1.2 * setup["tcq_inf"]

    # a window off the figure's centre finds the same figure from its own samples
    work.folder = str(tmp_path / "window")
    work.windows = (sweep.Window(centre=setup["weste_harris"] + 2.7 * ps, half=7 * ps, step=1 * ps), None)
    windowed = sweep.run(work)["setup"]
    assert windowed["failed"] == [], windowed
    assert windowed["transients"] == 15
    assert windowed["weste_harris"] == pytest.approx(setup["weste_harris"], abs=0.2 * ps)
    assert windowed["tpcq"] == pytest.approx(setup["tpcq"], abs=0.2 * ps)


@pytest.mark.slow
def test_real_dfrtp_with_its_clear_held(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    netlists, models = kit_spice()
    work = job(tmp_path, "fall", 0.5, 0.5, netlist=netlists, name="sky130_fd_sc_hd__dfrtp_4", held={"RESET_B": 1.8})
    work.models = str(models)
    result = sweep.run(work)
    setup, hold = result["setup"], result["hold"]
    assert setup["failed"] == [] and hold["failed"] == [], result
    assert setup["tcq_inf"] < setup["tpcq"] < 1.2 * setup["tcq_inf"]
    assert setup["pass_fail"] < setup["pushout"] < setup["weste_harris"]
    assert hold["pass_fail"] < hold["pushout"] < hold["weste_harris"] < setup["weste_harris"]


# cells with side pins

def states_of(next_state, inputs, state=("IQ", "IQ_N")):
    return {pin: [(found.levels, found.polarity) for found in side]
            for pin, side in library.side_states(next_state, set(inputs), set(state)).items()}


def test_side_states_of_a_scan_flop():
    assert states_of("(D&!SCE) | (SCD&SCE)", ("CLK", "D", "RESET_B", "SCD", "SCE")) == {
        "D": [({"SCE": 0, "SCD": 0}, 1), ({"SCE": 0, "SCD": 1}, 1)],
        "SCD": [({"SCE": 1, "D": 0}, 1), ({"SCE": 1, "D": 1}, 1)],
        "SCE": [({"D": 0, "SCD": 1}, 1), ({"D": 1, "SCD": 0}, -1)],
    }
    assert states_of("D", ("CLK", "D")) == {"D": [({}, 1)]}

    # the same function in the other spellings of Liberty
    assert states_of("D SCE' + SCD*SCE", ("D", "SCD", "SCE")) == states_of("(D&!SCE) | (SCD&SCE)", ("D", "SCD", "SCE"))
    assert states_of("D ^ SCE", ("D", "SCE")) == {"D": [({"SCE": 0}, 1), ({"SCE": 1}, -1)],
                                                  "SCE": [({"D": 0}, 1), ({"D": 1}, -1)]}


def test_side_states_refuse_the_state_variable():
    with pytest.raises(library.LibertyError, match="names IQ, the ff's own state"):
        library.side_states("(D&DE) | (IQ&!DE)", {"CLK", "D", "DE"}, {"IQ", "IQ_N"})


def scan_liberty(path, next_state):
    path.write_text(scan.read_text().replace('next_state : "(D&!SCE) | (SCD&SCE)";', f'next_state : "{next_state}";'))
    return path


@pytest.mark.parametrize("next_state, message", [
    ("(D&!SCE) | (SCD&", r"next_state '\(D&!SCE\) \| \(SCD&' is not a Liberty expression \(it ends early\)"),
    ("D # SCE", "is not a Liberty expression"),
    ("1", "next_state '1' names no input pin"),
    ("(D&!SE) | (SCD&SE)", "names SE, which is not an input pin of the cell"),
])
def test_run_refuses_an_unreadable_next_state(tmp_path, capsys, pdk, next_state, message):
    lib = scan_liberty(tmp_path / "scan.lib", next_state)
    netlist = tmp_path / "scan.spice"
    netlist.write_text(f".subckt {sdfrtp} {scan_ports}\n.ends\n")
    assert cli.main(["run", "--liberty", str(lib), "--netlist", str(netlist), "--cell", sdfrtp, "--kit", "hd",
                     "--corner", tt, "--out", str(tmp_path / "out"), "--models", str(small)]) == 2
    assert re.search(message, capsys.readouterr().err)
    assert not (tmp_path / "out").exists()


def test_run_plans_every_side_state(tmp_path, monkeypatch, pdk):
    netlist = tmp_path / "scan.spice"
    netlist.write_text(f".subckt {sdfrtp} {scan_ports}\n.ends\n")
    works = recorded_jobs(monkeypatch)
    _, document = run.run(scan, sdfrtp, netlist, "hd", tt, 1, tmp_path / "out", models=small)
    assert len(works) == 36
    sce = sorted((work.edge, work.q_edge, tuple(work.levels.items()), tuple(work.held.items()))
                 for work in works if work.pin == "SCE" and work.related_slew == 1.5)
    assert sce == [
        ("fall", "fall", (("D", 0), ("SCD", 1)), (("RESET_B", 1.8), ("D", 0.0), ("SCD", 1.8))),
        ("fall", "rise", (("D", 1), ("SCD", 0)), (("RESET_B", 1.8), ("D", 1.8), ("SCD", 0.0))),
        ("rise", "fall", (("D", 1), ("SCD", 0)), (("RESET_B", 1.8), ("D", 1.8), ("SCD", 0.0))),
        ("rise", "rise", (("D", 0), ("SCD", 1)), (("RESET_B", 1.8), ("D", 0.0), ("SCD", 1.8))),
    ]
    point = next(entry for entry in document["points"]
                 if entry["pin"] == "SCE" and entry["edge"] == "rise" and entry["levels"] == {"D": 1, "SCD": 0})
    assert point["q_edge"] == "fall" and point["state"] == "D=1 SCD=0 Q fall"
    assert {(tag["timing_type"], tag["constraint"]) for tag in point["tables"]} == {
        ("setup_rising", "rise_constraint"), ("hold_rising", "fall_constraint")}

    deck = sweep.render(next(work for work in works if work.pin == "SCE" and work.levels == {"D": 1, "SCD": 0}
                             and work.edge == "rise"))
    assert "\nvheld1 D 0 1.8\nvheld2 SCD 0 0\n" in deck
    assert "compose qtargets values (0) (0)" in deck and "compose befores values (0) (1.8)" in deck


def scan_results(path, figures_of=None, failed_of=None, outside_of=None):
    """Direct points of every side state at the rule's pairs, each figure the Liberty value unless
    changed, failed or placed outside its window."""
    root = library.parse(scan)
    _, states = library.next_state(root, sdfrtp)
    tables = library.constraint_tables(root, sdfrtp)
    entries = run.plan(tables, grid.bounds(), [], states=states)
    for entry in entries:
        entry.update(setup={"failed": []}, hold={"failed": []}, failed=[])
        for tag in entry["tables"]:
            entry[tag["curve"]]["weste_harris"] = tag["value"]
            if tag["point"] == "last, last 2/3" and tag["timing_type"] == "setup_rising" and entry["edge"] == "rise":
                levels = tuple(entry["levels"].items())
                if figures_of and levels in figures_of.get(entry["pin"], {}):
                    entry["setup"]["weste_harris"] = tag["value"] + figures_of[entry["pin"]][levels]
                if failed_of and levels in failed_of.get(entry["pin"], ()):
                    entry["failed"] = ["setup: the far sample does not capture"]
                if outside_of and levels in outside_of.get(entry["pin"], {}):
                    reason = "the Weste-Harris setup lies at the window's edge"
                    entry["setup"] = {"failed": [reason], "outside": outside_of[entry["pin"]][levels]}
                    entry["failed"] = [f"setup: {reason}"]
                    shape = run.window([tag["value"]], grid.bounds(), 1 * ps)
                    entry["windows"] = {"setup": {"low": shape.low, "high": shape.high, "step": shape.step}}
    return results(path, entries, sdfrtp,
                   [(table.pin, table.related_pin, table.timing_type, table.constraint) for table in tables])


def test_scan_results_at_the_liberty_values_pass(tmp_path):
    verdicts = gate.table_verdicts(scan, scan_results(tmp_path / "results.json"))
    assert len(verdicts) == 12 and all(verdict["passed"] for verdict in verdicts.values())


@pytest.mark.parametrize("pin, low, high", [
    ("D", (("SCE", 0), ("SCD", 0)), (("SCE", 0), ("SCD", 1))),
    ("D", (("SCE", 0), ("SCD", 1)), (("SCE", 0), ("SCD", 0))),
    ("SCE", (("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0))),
    ("SCE", (("D", 1), ("SCD", 0)), (("D", 0), ("SCD", 1))),
])
def test_a_table_takes_the_worse_side_state(tmp_path, pin, low, high):
    """One side state 20 ps under the Liberty value would fail alone; the worse lies 2 ps over it."""
    found = scan_results(tmp_path / "results.json", {pin: {low: -20 * ps, high: 2 * ps}})
    verdict = gate.table_verdicts(scan, found)[(pin, "CLK", "setup_rising", "rise_constraint")]
    assert verdict["passed"], verdict["lines"]
    assert verdict["error"] == pytest.approx(2 * ps, abs=1e-15)
    worse = " ".join(f"{name}={level}" for name, level in high)
    assert verdict["state"].startswith(worse + " Q ")
    assert any(f"from {worse} Q " in line and "last, last 2/3" in line for line in verdict["lines"])

    found = scan_results(tmp_path / "results.json", {pin: {low: 0.0, high: 20 * ps}})
    verdict = gate.table_verdicts(scan, found)[(pin, "CLK", "setup_rising", "rise_constraint")]
    assert not verdict["passed"] and verdict["error"] == pytest.approx(20 * ps, abs=1e-15)


def test_gate_shows_the_slope_of_the_side_state_that_set_a_hold(tmp_path, capsys):
    found = scan_results(tmp_path / "results.json")
    document = json.loads(found.read_text())
    for entry in document["points"]:
        entry["hold"]["crossing_slope"] = -0.5
        if entry["pin"] == "D" and entry["levels"] == {"SCE": 0, "SCD": 1} and "weste_harris" in entry["hold"]:
            entry["hold"]["weste_harris"] += 2 * ps
            entry["hold"]["crossing_slope"] = -0.0834
            if entry["edge"] == "fall":
                entry["hold"].update(crossing_slope=None, crossing=figures.at_edge)
    found.write_text(json.dumps(document))
    assert cli.main(["gate", "--liberty", str(scan), "--results", str(found)]) == 0
    lines = capsys.readouterr().out.splitlines()

    shown = [line for line in lines if line.startswith("D/CLK/hold_rising/fall_constraint ")]
    assert len(shown) == 3 and all(
        re.search(r"from SCE=0 SCD=1 Q rise .*, error 2\.00 ps, slope -0\.083, bound .*: pass$", line) for line in shown)
    edge = [line for line in lines if line.startswith("D/CLK/hold_rising/rise_constraint ")]
    assert len(edge) == 3 and all(f"error 2.00 ps, no slope ({figures.at_edge}), bound" in line for line in edge)
    assert not any("slope" in line for line in lines if "setup_rising" in line)


def test_a_dropped_side_state_inside_the_bound_passes(tmp_path):
    # a listed miss (miss:direct_gate_passes_a_dropped_side_state): the written value is the smaller
    # side state's figure, as if the larger side state had been dropped, and the larger lies 2.9 ps
    # over it, inside the bound's 3 ps floor, so the gate passes an entry 2.9 ps optimistic
    sides = {(("D", 1), ("SCD", 0)): 0.0, (("D", 0), ("SCD", 1)): 2.9 * ps}
    verdict = gate.table_verdicts(scan, scan_results(tmp_path / "results.json", {"SCE": sides}))
    verdict = verdict[("SCE", "CLK", "setup_rising", "rise_constraint")]
    assert verdict["passed"] and verdict["error"] == pytest.approx(2.9 * ps, abs=1e-15)


@pytest.mark.parametrize("missing", [0, 1])
def test_a_side_state_without_a_figure_leaves_the_entry_unresolved(tmp_path, missing):
    sides = ((("SCE", 0), ("SCD", 0)), (("SCE", 0), ("SCD", 1)))
    found = scan_results(tmp_path / "results.json", failed_of={"D": [sides[missing]]})
    verdict = gate.table_verdicts(scan, found)[("D", "CLK", "setup_rising", "rise_constraint")]
    assert not verdict["passed"] and verdict["unresolved"] == 1
    named = " ".join(f"{name}={level}" for name, level in sides[missing])
    assert any(f"{named} Q rise: the direct point failed" in line and line.endswith("FAIL")
               for line in verdict["lines"])


enables = ((("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0)))


def enable_setup(found):
    return gate.table_verdicts(scan, found)[("SCE", "CLK", "setup_rising", "rise_constraint")]


@pytest.mark.parametrize("below", [0, 1])
def test_a_side_state_below_its_window_is_passed_over(tmp_path, below):
    found = scan_results(tmp_path / "results.json", {"SCE": {enables[1 - below]: 2 * ps}},
                         outside_of={"SCE": {enables[below]: "below"}})
    verdict = enable_setup(found)
    assert verdict["passed"], verdict["lines"]
    assert verdict["error"] == pytest.approx(2 * ps, abs=1e-15) and verdict["unresolved"] == 0
    named = " ".join(f"{name}={level}" for name, level in enables[below])
    assert any("last, last 2/3" in line and f"; {named} Q " in line and "below its window" in line
               for line in verdict["lines"])

    # a window that lies over the other figure, as one planned from another library may, proves nothing
    document = json.loads(found.read_text())
    for entry in document["points"]:
        if "windows" in entry:
            entry["windows"]["setup"]["low"] += 40 * ps
    found.write_text(json.dumps(document))
    verdict = enable_setup(found)
    assert not verdict["passed"] and verdict["unresolved"] == 1


@pytest.mark.parametrize("first, second, message", [
    ("above", 2 * ps, "D=0 SCD=1 Q rise lies above its window"),
    ("below", "below", "lies more than the bound above every side state"),
    ("below", "undecided", "D=1 SCD=0 Q fall: the direct point failed"),
])
def test_a_side_state_above_its_window_or_every_one_below_fails(tmp_path, first, second, message):
    placed = {levels: side for levels, side in zip(enables, (first, second)) if isinstance(side, str)}
    shifted = {levels: side for levels, side in zip(enables, (first, second)) if not isinstance(side, str)}
    verdict = enable_setup(scan_results(tmp_path / "results.json", {"SCE": shifted}, outside_of={"SCE": placed}))
    assert not verdict["passed"]
    assert (verdict["outside"], verdict["unresolved"]) == ((0, 1) if "undecided" in placed.values() else (1, 0))
    assert any(message in line and line.endswith("FAIL") for line in verdict["lines"])


def test_a_single_side_state_out_of_its_window_still_fails(tmp_path):
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.2, 0.3, -0.1, -0.2))
    found = full_results(tmp_path / "results.json", 200 * ps, 300 * ps, -100 * ps, -200 * ps,
                         failed=["setup: the Weste-Harris setup lies at the window's edge"])
    document = json.loads(found.read_text())
    document["points"][0]["setup"].update(weste_harris=None, outside="below")
    found.write_text(json.dumps(document))
    verdict = gate.table_verdicts(lib, found)[("D", "CLK", "setup_rising", "rise_constraint")]
    assert not verdict["passed"] and verdict["unresolved"] == 1 and verdict["outside"] == 0
    assert any("the direct point failed (setup: the Weste-Harris setup lies at the window's edge)" in line
               for line in verdict["lines"])


def side_run(work):
    """Stands in for ngspice, and asks for no second run: the setup window of SCE with D=1 and SCD=0,
    and of every Q rise of a cell without side pins, misses its figure below."""
    result = {"setup": {"case": "setup", "failed": [], "transients": 10},
              "hold": {"case": "hold", "failed": [], "transients": 5}, "cpu_seconds": 1.0}
    if work.windows[0] and (work.levels == {"D": 1, "SCD": 0} or (not work.levels and work.q_edge == "rise")):
        result["setup"].update(failed=["the Weste-Harris setup lies at the window's edge"], outside="below")
        result["hold"]["failed"].append("no tpcq from the setup curve, so no Weste-Harris hold")
    else:
        result["setup"].update(weste_harris=300 * ps, tpcq=250 * ps)
        result["hold"].update(weste_harris=-100 * ps)
    return result


def test_side_states_out_of_their_setup_window_are_swept_in_full(tmp_path, monkeypatch, pdk):
    monkeypatch.setattr(sweep, "run", side_run)
    netlist = tmp_path / "scan.spice"
    netlist.write_text(f".subckt {sdfrtp} {scan_ports}\n.ends\n")
    _, document = run.run(scan, sdfrtp, netlist, "hd", tt, 2, tmp_path / "scan", models=small)
    again = [entry for entry in document["points"] if "first_run" in entry]
    assert len(again) == 6 and {entry["pin"] for entry in again} == {"SCE"}
    for entry in again:
        assert entry["levels"] == {"D": 1, "SCD": 0} and entry["failed"] == []
        assert entry["first_run"]["setup_sweep"] == "full" and entry["first_run"]["outside"] == {"setup": "below"}
        assert entry["windows"]["setup"] is None and entry["windows"]["hold"]["step"] == pytest.approx(2 * ps)
        assert entry["transients"] == 30
    assert document["transients"] == 36 * 15 + 6 * 15

    # a cell without side pins is swept again only where its own run asks for it
    lib = liberty(tmp_path / "lib.lib", [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], four(0.35, 0.35, -0.1, -0.1))
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {cell} CLK D VGND VNB VPB VPWR Q\n.ends\n")
    _, document = run.run(lib, cell, netlist, "hd", tt, 2, tmp_path / "single", models=small)
    assert not any("first_run" in entry for entry in document["points"])
    assert len(document["failed"]) == 3


def test_verdicts_of_a_scan_flop(tmp_path):
    found = scan_results(tmp_path / "results.json", {"SCE": {(("D", 1), ("SCD", 0)): 30 * ps}})
    out = tmp_path / "verdicts.json"
    assert cli.main(["verdicts", "--liberty", str(scan), "--results", str(found), "--out", str(out)]) == 0
    tables = {(table["pin"], table["timing_type"], table["constraint"]): table for table in json.loads(out.read_text())}
    assert len(tables) == 12
    failed = tables[("SCE", "setup_rising", "rise_constraint")]
    assert not failed["passed"] and failed["unresolved"] == 0 and failed["state"] == "D=1 SCD=0 Q fall"
    assert failed["bound"] > 0 and failed["error"] > failed["bound"]


def test_criteria_match_the_side_state(tmp_path):
    points, curves = [], []
    for levels, setup in (({"SCE": 0, "SCD": 0}, 100 * ps), ({"SCE": 0, "SCD": 1}, 140 * ps)):
        entry = point(0.5, 1.0, "rise")
        entry.update(edge="rise", levels=levels)
        entry["setup"] = {"weste_harris": setup, "tpcq": 260 * ps, "pushout": 90 * ps, "pass_fail": 70 * ps,
                          "tcq_inf": 250 * ps, "failed": []}
        entry["hold"] = {"weste_harris": -100 * ps, "pushout": -160 * ps, "pass_fail": -180 * ps, "failed": []}
        points.append(entry)
        curves.append({"related_slew": 0.5, "constrained_slew": 1.0, "q_edge": "rise", "edge": "rise",
                       "levels": dict(reversed(levels.items())), "setup": dict(entry["setup"]),
                       "hold": dict(entry["hold"])})
    direct = results(tmp_path / "d.json", points, sdfrtp)
    measure = tmp_path / "m.json"
    measure.write_text(json.dumps({"constraints": [{"pin": "D", "related_pin": "CLK", "mode": "!SCE",
                                                    "curves": curves}]}))
    passed, lines = gate.compare(direct, measure, (0.5, 1.0))
    assert passed, lines
    assert len(lines) == 16
    curves[0]["levels"], curves[1]["levels"] = curves[1]["levels"], curves[0]["levels"]
    measure.write_text(json.dumps({"constraints": [{"pin": "D", "related_pin": "CLK", "mode": "!SCE",
                                                    "curves": curves}]}))
    passed, lines = gate.compare(direct, measure, (0.5, 1.0))
    assert not passed
    assert [line for line in lines if line.endswith("FAIL")] == [
        line for line in lines if "setup weste_harris" in line]


def test_a_held_pin_off_its_level_fails_the_point(tmp_path):
    """One transient of a made-up cell: SCD is held at 0 V where its side level is 1."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    models = tmp_path / "models.spice"
    models.write_text(".lib tt\n.endl tt\n")
    netlist = tmp_path / "scan.spice"
    netlist.write_text(f".subckt {sdfrtp} {scan_ports}\nR0 Q VGND 1k\n.ends\n")
    failed = {}
    for name, voltage in (("right", 1.8), ("wrong", 0.0)):
        work = job(tmp_path / name, netlist=netlist, name=sdfrtp, held={"RESET_B": 1.8, "SCE": 0.0, "SCD": voltage},
                   levels={"SCE": 0, "SCD": 1})
        work.models, work.runs = str(models), (True, False)
        failed[name] = sweep.run(work)["setup"]["failed"]
    assert "the far sample does not capture" in failed["right"]
    assert not any("held pin" in reason for reason in failed["right"])
    assert "the held pin SCD left its level of 1.8 V" in failed["wrong"]
    assert any(reason.startswith("the held pin SCD strayed 1.8 V from its level of 1.8 V") for reason in failed["wrong"])


@pytest.mark.slow
def test_real_scan_enable_that_makes_q_fall(tmp_path):
    """SCE rising with D=1 and SCD=0 stores a 1 at the first clock and captures a 0 at the second."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    netlists, models = kit_spice()
    work = job(tmp_path, "fall", 0.5, 0.5, netlist=netlists, name=sdfrtp,
               held={"RESET_B": 1.8, "D": 1.8, "SCD": 0.0}, levels={"D": 1, "SCD": 0})
    work.pin, work.edge, work.models, work.runs = "SCE", "rise", str(models), (True, False)
    work.windows = (sweep.Window(centre=213 * ps, half=8 * ps, step=1 * ps), None)
    setup = sweep.run(work)["setup"]
    assert setup["case"] == "setup_rise" and setup["failed"] == [], setup
    assert setup["transients"] == 17
    assert 205 * ps < setup["weste_harris"] < 221 * ps
