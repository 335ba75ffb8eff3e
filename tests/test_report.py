import csv
import json
from pathlib import Path

import pytest

from slipwindow import figures, report, twins
from slipwindow.flop import CASES
from slipwindow.report import ReportError

CASES_DIR = Path(__file__).parent / "cases" / "report"
CORNER = "tt_025C_1v80"
HD = "sky130_fd_sc_hd__dfrtp_4"
HDLL = "sky130_fd_sc_hdll__dfrtp_4"
LIBERTY = {("hd", CORNER): CASES_DIR / "hd.lib", ("hdll", CORNER): CASES_DIR / "hdll.lib"}
INDEX = (0.01, 0.5, 1.5)
# hd's physical slews on hdll's index (derate 1.0 against 0.75)
TWIN_INDEX = (0.01 / 0.75, 0.5 / 0.75, 2.0)
MISSED = "not met up to 308.0 ps, where tCQ is 333.36 ps"
# hand figures in ps (weste_harris, pushout, pass_fail) of setup and hold at (CLK, D, Q edge)
HAND = {
    (0.01, 0.01, "rise"): ((120, 115, 108), (-60, -62, -66)),
    (0.01, 0.5, "fall"): ((1330, 1326, 1322), (-115, -118, -123.6)),
    (0.5, 0.01, "fall"): ((160, 156, 152), (-20, -22, -25)),
}


def side(case, values, missed=None):
    found = {"case": case, **{key: None if value is None else value * 1e-12
                              for key, value in zip(figures.CRITERIA, values)}}
    if missed:
        found["missed"] = missed
    return found


def curve(x, y, q_edge, setup, hold, criteria="all", missed=None):
    return {"related_slew": x, "constrained_slew": y, "q_edge": q_edge, "criteria": criteria,
            "setup": side(CASES[q_edge]["setup"][0], setup),
            "hold": side(CASES[q_edge]["hold"][0], hold, missed)}


def bulk(x, y, shift=0.0):
    """setup and hold figures of a slew pair in ps, each criterion 4 ps below the one before"""
    setup, hold = 100 + 100 * x + 200 * y + shift, -30 - 50 * x - 150 * y + shift
    return (setup, setup - 4, setup - 8), (hold, hold - 4, hold - 8)


def grid(index, shift=0.0, physical=1.0, hand=None):
    return [curve(x, y, q_edge, *(hand or {}).get((x, y, q_edge)) or bulk(x * physical, y * physical, shift))
            for q_edge in ("rise", "fall") for x in index for y in index]


def document(kit, cell, curves, twin_curves=()):
    return {"run": "slipwindow run --scope full at commit 0123456", "kit": kit, "corner": CORNER, "cell": cell,
            "constraints": [{"pin": "D", "related_pin": "CLK", "mode": "", "left_out": {},
                             "curves": curves, "twin_curves": list(twin_curves)}]}


def make_records(root):
    hd = grid(INDEX, hand=HAND)
    hd[-1] = curve(1.5, 1.5, "fall", *bulk(1.5, 1.5)[:1], (None, None, None), missed={
        "weste_harris": MISSED, "pushout": MISSED, "pass_fail": MISSED})
    hd.append(curve(0.25, 0.25, "rise", (180, None, None), (-80, None, None), criteria="weste_harris"))
    hdll = grid(INDEX, shift=3)
    hdll[8] = {"related_slew": 1.5, "constrained_slew": 1.5, "q_edge": "rise", "failed": "ngspice did not converge"}
    figures.write(root / "hd" / CORNER / f"{HD}.figures.json", document("hd", HD, hd))
    figures.write(root / "hdll" / CORNER / f"{HDLL}.figures.json",
                  document("hdll", HDLL, hdll, grid(TWIN_INDEX, shift=7, physical=0.75)))
    return root


def shipped():
    return report.Shipped(LIBERTY)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    root = tmp_path_factory.mktemp("report")
    make_records(root / "libs")
    (root / "medians.json").write_text(json.dumps({"command": "slipwindow medians", "runs": []}))
    rows, twin = report.write(root / "libs", root / "medians.json", root / "first", "slipwindow report", shipped())
    return root, rows, twin


def find(rows, case, x, y):
    found = [row for row in rows if row["case"] == case and (row["related_slew"], row["constrained_slew"]) == (x, y)]
    assert len(found) == 1
    return found[0]


def test_finding_margin_and_flag(written):
    _, rows, _ = written
    hd = [row for row in rows if row["kit"] == "hd"]
    # setup rise at CLK 0.01, D 0.01: shipped 101 ps, measured 120 ps, margin 101 - 120 = -19 ps, optimistic
    setup = find(hd, "setup_rise", 0.01, 0.01)
    assert report.margin(setup, "weste_harris") == -19
    assert setup["optimistic"] == ["weste_harris", "pushout", "pass_fail"]
    # hold fall there: shipped -41 ps, measured -60 ps, margin -41 + 60 = +19 ps, not optimistic
    hold = find(hd, "hold_fall", 0.01, 0.01)
    assert report.margin(hold, "weste_harris") == 19
    assert hold["optimistic"] == []


def test_shipped_between_points():
    table = shipped().table("hd", CORNER, HD, "D", "setup_rise")
    # last interval of both axes, u = 0.75 along CLK and v = 0.25 along D:
    # 0.1875 * 195 + 0.5625 * 158 + 0.0625 * 326 + 0.1875 * 289 = 200 ps
    assert report.shipped_at(table, 1.25, 0.75) == (pytest.approx(200.0), "interpolated")
    assert report.shipped_at(table, 1.6, 0.75) == (None, "outside the shipped table")
    assert report.shipped_at(table, 0.5, 1.5) == (pytest.approx(326.0), "kit index")


def test_twin_physical_slew():
    hd, hdll = {"slew_derate_from_library": 1.0}, {"slew_derate_from_library": 0.75}
    assert twins.index_at(twins.physical(0.5, hd), hdll) == pytest.approx(0.6667, abs=1e-4)
    assert twins.physical(twins.index_at(0.5, hdll), hdll) == pytest.approx(0.5)
    assert twins.index_at(twins.physical(1.5, hd), hdll) == pytest.approx(2.0)
    for header in ({"slew_derate_from_library": 0}, {}):
        with pytest.raises(twins.TwinError):
            twins.physical(0.5, header)
    with pytest.raises(ReportError, match="slew_derate_from_library"):
        report.Shipped({("hd", CORNER): Path(__file__).parent / "cases" / "kit" / "no_derate.lib"}).header("hd", CORNER)


def test_histogram_bins():
    values = [-26, -0.1, 0, 0.1]
    edges = report.bins(values)
    assert edges == [-50, -25, 0, 25]
    assert report.counts(values, edges) == [1, 1, 2]
    with pytest.raises(ReportError):
        report.counts([0, None], edges)


def test_histogram_leaves_out_missed_and_failed(written):
    root, rows, _ = written
    lost = [row for row in rows if row["weste_harris_state"] in ("missed", "failed")]
    assert {row["kit"] for row in lost} == {"hd", "hdll"}
    for kit in ("hd", "hdll"):
        own = [row for row in rows if row["kit"] == kit]
        drawn = [row for row in own if row["at"] == "kit index" and row["weste_harris"] is not None]
        for name in ("setup", "hold"):
            values = report.histogram_values(own, "weste_harris", name)
            assert None not in values
            assert len(values) == len([row for row in drawn if row["case"].startswith(name)])

    hd = [row for row in rows if row["kit"] == "hd"]
    columns = [report.histogram_values(hd, key, name) for key in report.CRITERIA for name in ("setup", "hold")]
    edges = report.bins([value for values in columns for value in values])
    tallies = [report.counts(values, edges) for values in columns]
    text = (root / "first" / "findings.md").read_text().split(f"### hd at {CORNER}")[1].split("###")[0]
    for k in range(len(edges) - 1):
        assert f"| {edges[k]:g} to {edges[k + 1]:g} | " + " | ".join(str(tally[k]) for tally in tallies) + " |" in text


def finding(margin, optimistic, number):
    return {"shipped": 100.0, "weste_harris": 100.0 - margin, "optimistic": ["weste_harris"] * optimistic,
            "cell": HD, "pin": "D", "case": "setup_rise", "related_slew": 0.01 * number, "constrained_slew": 0.5}


def test_worst_entries():
    rows = [finding(-5, True, 1), finding(-30, True, 2), finding(-12, True, 3), finding(4, False, 4)]
    for order in (rows, rows[::-1]):
        assert [report.margin(row, "weste_harris") for row in report.worst(order, "weste_harris")] == [-30, -12, -5]
    many = [finding(-number, True, number) for number in range(1, 8)]
    assert [report.margin(row, "weste_harris") for row in report.worst(many[::-1], "weste_harris")] == [
        -7, -6, -5, -4, -3]


def twin_row(hd, hdll, number):
    row = {"hd_cell": HD, "case": "setup_rise", "physical": (0.01 * number, 0.5), "hd_shipped": hd,
           "hdll_shipped": hdll}
    for key in report.CRITERIA:
        row[f"hd_{key}"], row[f"hdll_{key}"] = (100.0, "", ""), (None, "missed", MISSED)
    return row


def test_largest_disagreements():
    rows = [twin_row(100, 103, 1), twin_row(100, 60, 2), twin_row(100, 120, 3), twin_row(100, None, 4)]
    for order in (rows, rows[::-1]):
        assert [report.twin_figures(row)["shipped"] for row in report.largest_disagreements(order, "shipped")] == [
            -40, 20, 3]
    assert report.largest_disagreements(rows, "pushout") == []
    many = [twin_row(100, 100 + number, number) for number in range(1, 8)]
    assert [report.twin_figures(row)["shipped"] for row in report.largest_disagreements(many, "shipped")] == [
        7, 6, 5, 4, 3]


def broken_record(tmp_path, change):
    record = document("hd", HD, grid(INDEX))
    change(record["constraints"][0]["curves"][0]["setup"])
    path = tmp_path / "record.figures.json"
    path.write_text(json.dumps(record))
    return path


def test_garbled_inputs(tmp_path):
    with pytest.raises(figures.FiguresError, match="can't be read"):
        figures.read(tmp_path / "missing.figures.json")
    (tmp_path / "garbled.figures.json").write_text("{not json")
    with pytest.raises(figures.FiguresError, match="not JSON"):
        figures.read(tmp_path / "garbled.figures.json")
    with pytest.raises(figures.FiguresError, match="no pushout"):
        figures.read(broken_record(tmp_path, lambda found: found.pop("pushout")))
    with pytest.raises(figures.FiguresError, match="no reason"):
        figures.read(broken_record(tmp_path, lambda found: found.update(pass_fail=None)))

    (tmp_path / "empty").mkdir()
    with pytest.raises(ReportError, match="no figure record"):
        report.load_records(tmp_path / "empty")
    root = make_records(tmp_path / "libs")
    (root / "hd" / CORNER / "sky130_fd_sc_hd__dfxtp_1.lib").write_text("library (x) {\n}\n")
    with pytest.raises(ReportError, match="no figure record beside it"):
        report.load_records(root)

    truncated = Path(__file__).parent / "fixtures" / "kit" / "truncated.lib"
    for path, reason in ((tmp_path / "missing.lib", "no such Liberty file"), (truncated, "truncated")):
        with pytest.raises(ReportError, match=reason):
            report.Shipped({("hd", CORNER): path}).table("hd", CORNER, HD, "D", "setup_rise")
    with pytest.raises(ReportError, match="can't be read"):
        report.read_medians(tmp_path / "medians.json")


def twin_csv(written):
    root, _, _ = written
    with open(root / "first" / "twins.csv", newline="") as stream:
        return {(f"{row['timing_type']} {row['table']}", row["hd_related_index"], row["hd_constrained_index"]): row
                for row in csv.DictReader(stream)}


def test_twin_table(written):
    rows = twin_csv(written)
    outside = rows["setup_rising rise_constraint", "1.5", "0.01"]
    assert outside["hdll_related_index"] == "2"
    assert outside["hdll_shipped_ps"] == "outside the shipped table"
    assert outside["shipped_difference_ps"] == "outside the shipped table"

    # hd 0.5/0.5 is hdll 2/3 on both axes, u = v = 1/6 in hdll's last interval:
    # (25 * 215 + 5 * 178 + 5 * 356 + 319) / 36 = 232.33 ps against hd's 195 ps, 37.33 ps apart;
    # Weste-Harris 100 + 50 + 100 = 250 ps in hd and 7 ps more in hdll
    inside = rows["setup_rising rise_constraint", "0.5", "0.5"]
    assert (inside["hd_shipped_ps"], inside["hdll_shipped_ps"], inside["shipped_difference_ps"]) == (
        "195.00", "232.33", "37.33")
    assert (inside["hd_weste_harris_ps"], inside["hdll_weste_harris_ps"], inside["difference_weste_harris_ps"]) == (
        "250.00", "257.00", "7.00")


def signoff(folder, *items):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"checks": {"arcs": {"items": [
        {"name": name, "status": status, "text": text} for name, status, text in items]}}}))
    return folder


def arc(cell, kind, edge):
    return f"{cell}/{CORNER}/{kind}/CLK-D/{edge}"


def fails(text):
    return f"{text}; in ngspice the cell still fails at -123.6 ps, from CLK=0 D=0 Q=1"


@pytest.fixture
def findings(written):
    root, _, _ = written
    return root / "first" / "findings.csv"


def test_signoff_agrees(tmp_path, findings):
    rows = report.read_findings(findings)
    # hold rise at CLK 10 ps, D 500 ps: shipped -131.7 ps, all three criteria above it
    flagged = (arc(HD, "hold", "rise"), "fail", fails("the table gives -131.7 ps at slews CLK 10 ps, D 500 ps"))
    lines, misses, judged = report.agree(signoff(tmp_path / "flagged", flagged), rows)
    assert misses == 0 and lines[0].startswith("pass")
    assert judged == {(HD, CORNER)}

    # hold rise at CLK 500 ps, D 10 ps: shipped -14 ps below every measured figure
    unflagged = (arc(HD, "hold", "rise"), "fail", fails("the table gives -14 ps at slews CLK 500 ps, D 10 ps"))
    nowhere = (arc(HD, "hold", "rise"), "fail", fails("the table gives -20 ps at slews CLK 100 ps, D 100 ps"))
    for item in (unflagged, nowhere):
        assert report.agree(signoff(tmp_path / "miss", item), rows)[1] == 1

    with pytest.raises(ReportError, match="run signoff first"):
        report.agree(tmp_path / "none", rows)
    (tmp_path / "other" / "report.json").parent.mkdir()
    (tmp_path / "other" / "report.json").write_text(json.dumps({"checks": {"models": {"items": []}}}))
    with pytest.raises(ReportError, match="no arcs check"):
        report.agree(tmp_path / "other", rows)
    with pytest.raises(ReportError, match="gives no table value"):
        report.agree(signoff(tmp_path / "garbled", (arc(HD, "hold", "rise"), "fail", "the cell fails")), rows)

    passed = (arc(HDLL, "setup", "rise"), "pass", "the table holds")
    assert report.check_signoff([signoff(tmp_path / "both", flagged, passed)], findings) == 0
    assert report.check_signoff([signoff(tmp_path / "half", flagged)], findings) == 1


def test_signoff_text_of_four_digits(tmp_path, findings):
    # signoff prints the table value to four significant digits, so the shipped 1305.30 ps of setup fall
    # at CLK 10 ps, D 500 ps reads 1305 ps; the row is flagged under every criterion
    item = (arc(HD, "setup", "fall"), "fail", fails("the table gives 1305 ps at slews CLK 10 ps, D 500 ps"))
    lines, misses, _ = report.agree(signoff(tmp_path, item), report.read_findings(findings))
    assert misses == 0, lines
    # 1306 ps is 0.70 ps off, past the 0.505 ps that four digits allow there
    item = (arc(HD, "setup", "fall"), "fail", fails("the table gives 1306 ps at slews CLK 10 ps, D 500 ps"))
    lines, misses, _ = report.agree(signoff(tmp_path / "past", item), report.read_findings(findings))
    assert misses == 1 and "gives shipped 1305.30 ps" in lines[0]
    assert report.printed_tolerance(199.8) == pytest.approx(0.055 + 1e-9)


def test_write_is_reproducible(written):
    root, _, _ = written
    report.write(root / "libs", root / "medians.json", root / "second", "slipwindow report", shipped())
    names = sorted(path.name for path in (root / "first").iterdir())
    assert {"findings.csv", "findings.md", "twins.csv"} <= set(names)
    assert sum(name.endswith(".png") for name in names) == 6
    assert names == sorted(path.name for path in (root / "second").iterdir())
    for name in names:
        assert (root / "first" / name).read_bytes() == (root / "second" / name).read_bytes(), name
