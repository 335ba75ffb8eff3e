import csv
import json
from pathlib import Path

import pytest

from slipwindow import figures, flop, report, twins
from slipwindow.flop import CASES
from slipwindow.report import ReportError

ROOT = Path(__file__).resolve().parent.parent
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
    if case.startswith("hold") and values[0] is not None:
        found["crossing_slope"] = -0.5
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
            "cell": HD, "pin": "D", "mode": "-", "case": "setup_rise", "related_slew": 0.01 * number,
            "constrained_slew": 0.5}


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


def broken_record(tmp_path, change=None, table=None):
    record = document("hd", HD, grid(INDEX))
    if change:
        change(record["constraints"][0]["curves"][0]["setup"])
    path = tmp_path / "record.figures.json"
    figures.write(path, record)
    if table:
        written = json.loads(path.read_text())
        table(written["constraints"][0]["curves"])
        path.write_text(json.dumps(written))
    return path


def drop_column(table, name):
    index = table["columns"].index(name)
    del table["columns"][index]
    for row in table["rows"]:
        del row[index]


def test_garbled_inputs(tmp_path):
    with pytest.raises(figures.FiguresError, match="can't be read"):
        figures.read(tmp_path / "missing.figures.json")
    (tmp_path / "garbled.figures.json").write_text("{not json")
    with pytest.raises(figures.FiguresError, match="not JSON"):
        figures.read(tmp_path / "garbled.figures.json")
    with pytest.raises(figures.FiguresError, match="no pushout"):
        figures.read(broken_record(tmp_path, table=lambda table: drop_column(table, "setup.pushout")))
    with pytest.raises(figures.FiguresError, match="no reason"):
        figures.read(broken_record(tmp_path, lambda found: found.update(pass_fail=None)))
    with pytest.raises(figures.FiguresError, match="unknown columns setup.slope"):
        figures.read(broken_record(tmp_path, table=lambda table: table["columns"].__setitem__(-1, "setup.slope")))
    with pytest.raises(figures.FiguresError, match="row 3: not a list of"):
        figures.read(broken_record(tmp_path, table=lambda table: table["rows"][3].pop()))
    with pytest.raises(figures.FiguresError, match="curves: no columns"):
        figures.read(broken_record(tmp_path, table=lambda table: table.pop("columns")))


def test_a_record_reads_back_the_curves_it_was_given(tmp_path):
    record = document("hd", HD, grid(INDEX) + [{"related_slew": 0.25, "constrained_slew": 0.25, "q_edge": "rise",
                                                 "failed": "ngspice did not converge"}])
    record["constraints"][0]["curves"][0]["hold"]["missed"] = {"weste_harris": MISSED}
    path = broken_record(tmp_path)
    figures.write(path, record)
    text = path.read_text()
    found = figures.read(path)
    curves = found["constraints"][0]["curves"]
    assert curves[0]["hold"]["missed"] == {"weste_harris": MISSED} and "missed" not in curves[1]["hold"]
    assert curves[-1] == record["constraints"][0]["curves"][-1]
    for given, back in zip(record["constraints"][0]["curves"], curves):
        for side in ("setup", "hold"):
            assert {key: value for key, value in back.get(side, {}).items() if value is not None} == {
                key: value for key, value in given.get(side, {}).items() if value is not None}
    figures.write(path, found)
    assert path.read_text() == text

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


# records written before side states

def test_committed_records_keep_their_rows(tmp_path):
    def without_entry(path):
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
        return [{key: value for key, value in row.items() if key != "sets_entry"} for row in rows], rows

    report.write(ROOT / "libs", ROOT / "reports" / "medians.json", tmp_path, "slipwindow report")
    committed, _ = without_entry(ROOT / "reports" / "findings.csv")
    # the cells whose records hold no side state
    cells = {row["cell"] for row in committed if row["mode"] == "-"}
    assert cells == {"sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hdll__dfrtp_4"}
    again, rows = without_entry(tmp_path / "findings.csv")
    assert [row for row in again if row["cell"] in cells] == [row for row in committed if row["cell"] in cells]
    for row in (row for row in rows if row["cell"] in cells):
        assert row["mode"] == "-"
        left_out = "is left out of the written library" in row["note"]
        assert row["sets_entry"] == ("-" if left_out else "yes"), row


# a cell with side states

SCAN = "sky130_fd_sc_hd__sdfrtp_1"
SCAN_LIBERTY = {("hd", CORNER): CASES_DIR / "scan_hd.lib"}
SCAN_INDEX = [0.01, 0.5]
# SCE's two side states, (state, levels, mode, polarity)
SELECT = (("D=0 SCD=1", {"D": 0, "SCD": 1}, "!D&SCD", 1), ("D=1 SCD=0", {"D": 1, "SCD": 0}, "D&!SCD", -1))
TABLE_NAMES = ("setup_rising rise_constraint", "setup_rising fall_constraint", "hold_rising rise_constraint",
               "hold_rising fall_constraint")
DATA = tuple((f"SCE=0 SCD={level}", {"SCE": 0, "SCD": level}, "!SCE", 1) for level in (0, 1))


def scan_curve(side_state, edge, x, y, setup, hold):
    state, levels, mode, polarity = side_state
    return {"related_slew": x, "constrained_slew": y, "q_edge": flop.q_edge_of(edge, polarity), "edge": edge,
            "mode": mode, "levels": dict(levels), "state": state, "criteria": "all",
            "setup": side(f"setup_{edge}", (setup, setup - 4, setup - 8)),
            "hold": side(f"hold_{flop.other(edge)}", (hold, hold - 4, hold - 8))}


def scan_pin(pin, sides, figures_at):
    modes = []
    for _, levels, name, polarity in sides:
        if name not in [mode["name"] for mode in modes]:
            free = ["SCD"] if pin == "D" else []
            modes.append({"name": name, "fixed": {key: value for key, value in levels.items() if key not in free},
                          "free": free, "polarity": polarity})
    grid = {"index_1": SCAN_INDEX, "index_2": SCAN_INDEX}
    constraint = {"pin": pin, "related_pin": "CLK", "mode": " | ".join(mode["name"] for mode in modes), "modes": modes,
                  "grids": {table: grid for table in TABLE_NAMES}, "left_out": {}, "twin_curves": [],
                  "curves": [scan_curve(side_state, edge, x, y, *figures_at(side_state, edge, x, y))
                             for side_state in sides for edge in ("rise", "fall")
                             for x in SCAN_INDEX for y in SCAN_INDEX]}
    constraint["written"] = figures.written(constraint)
    return constraint


def scan_record(first=100, second=120):
    """SCE's setup rise at CLK 0.5 ns, SCE 0.5 ns is fed by D=0 SCD=1 (first, ps) and D=1 SCD=0
    (second); elsewhere D=0 SCD=1 sets every setup and D=1 SCD=0 every hold."""
    def select(side_state, edge, x, y):
        if edge == "rise" and (x, y) == (0.5, 0.5):
            return (first if side_state is SELECT[0] else second), -50
        return (100, -50) if side_state is SELECT[0] else (90, -40)

    data = scan_pin("D", DATA, lambda side_state, edge, x, y: (60 + 2 * side_state[1]["SCD"], -60))
    data["screening"] = {"free": ["SCD"], "pairs": [[x, y] for x in SCAN_INDEX for y in SCAN_INDEX],
                         "tolerance_ps": 0.5, "largest_ps": 2.0, "agree": False, "differences": [],
                         "levels": [state for state, *_ in DATA], "reason": "setup weste_harris differs by 2.000 ps"}
    return {"run": "slipwindow run --scope full at commit 0123456", "kit": "hd", "corner": CORNER, "cell": SCAN,
            "constraints": [data, scan_pin("SCE", SELECT, select)]}


def scan_rows(record):
    return report.finding_rows(record, report.Shipped(SCAN_LIBERTY))


def scan_row(rows, pin, mode, case, x, y):
    found = [row for row in rows if (row["pin"], row["mode"], row["case"], row["related_slew"], row["constrained_slew"])
             == (pin, mode, case, x, y)]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("first, second", [(100, 120), (120, 100)])
def test_larger_side_state_sets_the_entry(first, second):
    rows = scan_rows(scan_record(first, second))
    select = scan_row(rows, "SCE", "D=0 SCD=1, Q rise", "setup_rise", 0.5, 0.5)
    deselect = scan_row(rows, "SCE", "D=1 SCD=0, Q fall", "setup_rise", 0.5, 0.5)
    assert (select["weste_harris"], deselect["weste_harris"]) == (first, second)
    assert (select["sets_entry"], deselect["sets_entry"]) == (("yes", "no") if first > second else ("no", "yes"))
    # equal figures set an entry together
    for mode in ("SCE=0 SCD=0, Q rise", "SCE=0 SCD=1, Q rise"):
        assert scan_row(rows, "D", mode, "hold_fall", 0.01, 0.01)["sets_entry"] == "yes"
    assert scan_row(rows, "D", "SCE=0 SCD=0, Q rise", "setup_rise", 0.01, 0.01)["sets_entry"] == "no"


def test_select_pin_of_falling_polarity_lands_in_its_own_tables():
    # SCE rising before CLK with D=1 SCD=0 makes Q fall: setup rise and hold fall of SCE's own move
    rows = scan_rows(scan_record())
    setup = scan_row(rows, "SCE", "D=1 SCD=0, Q fall", "setup_rise", 0.5, 0.01)
    hold = scan_row(rows, "SCE", "D=1 SCD=0, Q fall", "hold_fall", 0.5, 0.01)
    assert (setup["timing_type"], setup["table"], setup["shipped"]) == ("setup_rising", "rise_constraint", 220.0)
    assert (hold["timing_type"], hold["table"], hold["shipped"]) == ("hold_rising", "fall_constraint", -120.0)
    assert not [row for row in rows if row["mode"] == "D=1 SCD=0, Q fall" and row["case"] in ("setup_fall", "hold_rise")]


@pytest.fixture
def scan_written(tmp_path):
    figures.write(tmp_path / "libs" / "hd" / CORNER / f"{SCAN}.figures.json", scan_record())
    (tmp_path / "medians.json").write_text(json.dumps({"command": "slipwindow medians", "runs": []}))
    report.write(tmp_path / "libs", tmp_path / "medians.json", tmp_path / "out", "slipwindow report",
                 report.Shipped(SCAN_LIBERTY))
    return tmp_path / "out"


def test_side_state_tables_in_findings(scan_written):
    with open(scan_written / "findings.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert list(rows[0])[4:7] == ["mode", "sets_entry", "related_pin"]
    assert {row["mode"] for row in rows if row["pin"] == "SCE"} == {
        "D=0 SCD=1, Q rise", "D=0 SCD=1, Q fall", "D=1 SCD=0, Q rise", "D=1 SCD=0, Q fall"}
    text = (scan_written / "findings.md").read_text()
    assert "| SCE | setup_rising rise_constraint | D=0 SCD=1 Q rise | 3 | 4 |" in text
    assert "| SCE | setup_rising rise_constraint | D=1 SCD=0 Q fall | 1 | 4 |" in text
    assert "| SCE | hold_rising fall_constraint | D=1 SCD=0 Q fall | 4 | 4 |" in text
    assert "| D | hold_rising fall_constraint | SCE=0 SCD=0 Q rise | 4 | 4 |" in text
    assert ("The levels of SCD under D disagreed at the kit's pairs, with a largest difference of 2.00 ps, and "
            "SCE=0 SCD=0, SCE=0 SCD=1 were run off them.") in text


SCAN_TWINS = {("hd", CORNER): CASES_DIR / "scan_hd.lib", ("hdll", CORNER): CASES_DIR / "scan_hdll.lib"}


def scan_twin(first, second, missing=False):
    """The hdll twin of scan_record: every curve of hd's grid again as a twin curve at the same
    physical slews (hdll's index is hd's over the derate 0.75), SCE's setup rise at the physical
    0.5 ns, 0.5 ns fed by first (D=0 SCD=1) and second (D=1 SCD=0), in ps, and every other figure
    5 ps over hd's. With missing, D=1 SCD=0 has no figure there."""
    record = {**scan_record(), "kit": "hdll", "cell": twins.twin_of(SCAN), "path": Path("hdll.figures.json")}
    for constraint in record["constraints"]:
        constraint["twin_curves"] = []
        for curve in constraint["curves"]:
            twin = json.loads(json.dumps(curve))
            twin["related_slew"], twin["constrained_slew"] = curve["related_slew"] / 0.75, curve["constrained_slew"] / 0.75
            for side_name in ("setup", "hold"):
                for key in ("weste_harris", "pushout", "pass_fail"):
                    twin[side_name][key] += 5e-12
            if (constraint["pin"], curve["edge"], curve["related_slew"], curve["constrained_slew"]) == ("SCE", "rise", 0.5, 0.5):
                value = first if curve["state"] == SELECT[0][0] else second
                twin["setup"]["weste_harris"] = value * 1e-12
                if missing and curve["state"] == SELECT[1][0]:
                    twin["setup"]["weste_harris"] = None
                    twin["setup"]["missed"] = {"weste_harris": "not met in the window"}
            constraint["twin_curves"].append(twin)
        constraint["curves"] = []
    return record


def scan_twin_row(rows, pin, case, x, y):
    found = [row for row in rows if (row["pin"], row["case"], row["hd_index"]) == (pin, case, (x, y))]
    assert len(found) == 1
    return found[0]


# hd's SCE setup rise at 0.5 ns, 0.5 ns is the larger of 100 and 120 ps (scan_record); hdll's twin
# the larger of its own two, in either order, each set by its own side state
@pytest.mark.parametrize("hd_order, hdll_pair, hdll_value, hdll_state", [
    ((100, 120), (107, 123), 123.0, "D=1 SCD=0 Q fall"),
    ((100, 120), (127, 103), 127.0, "D=0 SCD=1 Q rise"),
    ((120, 100), (107, 123), 123.0, "D=1 SCD=0 Q fall"),
    ((120, 100), (127, 103), 127.0, "D=0 SCD=1 Q rise"),
])
def test_twins_of_side_states(hd_order, hdll_pair, hdll_value, hdll_state):
    hd = {**scan_record(*hd_order), "path": Path("hd.figures.json")}
    shipped = report.Shipped(SCAN_TWINS)
    assert report.twin_rows([hd], shipped) == []
    rows = report.twin_rows([hd, scan_twin(*hdll_pair)], shipped)
    # every table of both pins at each of hd's four pairs
    assert len(rows) == 2 * 4 * 4
    row = scan_twin_row(rows, "SCE", "setup_rise", 0.5, 0.5)
    assert row["hd_weste_harris"] == (120.0, "", "")
    assert row["hd_set_by"] == ["D=1 SCD=0 Q fall" if hd_order[1] > hd_order[0] else "D=0 SCD=1 Q rise"]
    assert row["hdll_weste_harris"] == (hdll_value, "", "")
    assert row["hdll_set_by"] == [hdll_state]
    assert report.twin_figures(row)["weste_harris"] == hdll_value - 120.0
    assert row["hdll_index"] == pytest.approx((0.5 / 0.75, 0.5 / 0.75))
    # shipped: hd's own 0.11 ns against hdll's table at 0.66667 ns in both axes, by hand
    # 0.2 + 0.05 x 0.65667 / 0.99 + 0.1 x 0.65667 / 0.99 = 0.29949 ns
    assert row["hd_shipped"] == pytest.approx(110.0)
    assert row["hdll_shipped"] == pytest.approx(299.49, abs=0.01)
    assert row["loads"] == (0.0005, 0.0009)
    # D's tables: every figure of hdll is 5 ps over hd's, the larger SCD level on both sides
    data = scan_twin_row(rows, "D", "setup_rise", 0.01, 0.01)
    assert (data["hd_weste_harris"][0], data["hdll_weste_harris"][0]) == (62.0, 67.0)
    assert data["hd_set_by"] == data["hdll_set_by"] == ["SCE=0 SCD=1 Q rise"]


def test_twins_of_side_states_missing_state():
    hd = {**scan_record(), "path": Path("hd.figures.json")}
    rows = report.twin_rows([hd, scan_twin(130, 90, missing=True)], report.Shipped(SCAN_TWINS))
    row = scan_twin_row(rows, "SCE", "setup_rise", 0.5, 0.5)
    # one side state with no figure leaves the table with none, whatever the other gives
    assert row["hdll_weste_harris"] == (None, "missed", "D=1 SCD=0 Q fall: not met in the window")
    assert report.twin_figures(row)["weste_harris"] is None


def test_twins_of_side_states_lost_state():
    hd = {**scan_record(), "path": Path("hd.figures.json")}
    hdll = scan_twin(100, 120)
    hdll["constraints"][1]["twin_curves"] = [curve for curve in hdll["constraints"][1]["twin_curves"]
                                             if not (curve["edge"] == "rise" and curve["related_slew"] > 0.6)]
    with pytest.raises(ReportError, match="no curve of setup rise at CLK 0.666667 ns"):
        report.twin_rows([hd, hdll], report.Shipped(SCAN_TWINS))


def test_signoff_takes_any_side_state(tmp_path, scan_written):
    findings = scan_written / "findings.csv"
    rows = report.read_findings(findings)

    # at CLK 500 ps, SCE 500 ps the shipped 110 ps is below D=1 SCD=0's 120 ps and above D=0 SCD=1's 100 ps
    name = f"{SCAN}/{CORNER}/setup/CLK-SCE/rise"
    one = (name, "fail", fails("the table gives 110 ps at slews CLK 500 ps, SCE 500 ps"))
    lines, misses, _ = report.agree(signoff(tmp_path / "one", one), rows)
    assert misses == 0 and lines[0].startswith("pass") and "in D=1 SCD=0, Q fall" in lines[0]
    assert report.check_signoff([tmp_path / "one"], findings) == 0

    # at CLK 10 ps, SCE 10 ps the shipped 200 ps is above both side states' figures
    none = (name, "fail", fails("the table gives 200 ps at slews CLK 10 ps, SCE 10 ps"))
    lines, misses, _ = report.agree(signoff(tmp_path / "none", none), rows)
    assert misses == 1 and "D=0 SCD=1, Q rise: findings.csv flags none" in lines[0]
    assert report.check_signoff([tmp_path / "none"], findings) == 1


def set_by(entry):
    def change(record):
        record["constraints"][1]["written"]["setup_rising rise_constraint"]["set_by"][1][1] = entry
    return change


def curve_field(key, value):
    def change(record):
        record["constraints"][1]["curves"][0][key] = value
    return change


def pop(where, key):
    def change(record):
        where(record).pop(key)
    return change


@pytest.mark.parametrize("change, message", [
    (set_by(["D=0 SCD=1 Q rise"]), "and a larger figure is there"),
    (set_by(["D=1 SCD=1 Q fall"]), "which has no curve there"),
    (set_by([]), "not a list of curve labels"),
    (pop(lambda record: record["constraints"][1]["written"], "setup_rising rise_constraint"),
     "neither written nor left out"),
    (pop(lambda record: record["constraints"][1], "written"), "no written tables"),
    (pop(lambda record: record["constraints"][0], "screening"), "no screening"),
    (pop(lambda record: record["constraints"][0]["screening"], "agree"), "screening of SCD is garbled"),
    (pop(lambda record: record["constraints"][1]["curves"][0], "mode"), "mode '' is not a mode of the pin"),
    (curve_field("state", "D=1 SCD=1"), "not a side state of mode"),
    (curve_field("levels", {"D": 0, "SCD": 0}), "not a side state of mode"),
    (curve_field("q_edge", "fall"), "does not follow from the edge"),
    (curve_field("state", 7), "is garbled"),
    (lambda record: record["constraints"][1]["modes"][1].update(polarity=2), "is garbled"),
    (lambda record: record["constraints"][1].update(mode="!D&SCD"), "does not join the names of its modes"),
    (lambda record: record["constraints"][0]["screening"].update(levels=["SCE=1 SCD=0"]), "not a side state of any"),
])
def test_garbled_side_state_fields(tmp_path, change, message):
    record = scan_record()
    change(record)
    path = tmp_path / "hd" / CORNER / f"{SCAN}.figures.json"
    figures.write(path, record)
    with pytest.raises(ReportError, match=message):
        for found in report.load_records(tmp_path):
            scan_rows(found)


@pytest.mark.parametrize("slopes, flat, edge", [((-0.0999, -0.1), 1, 0), ((-0.1, -0.0999), 1, 0),
                                                ((None, None), 0, 1), ((-0.5, None), 0, 0), ((0.05, -0.3), 1, 0)])
def test_flat_crossings_of_written_holds_are_counted(slopes, flat, edge):
    # D's hold fall entries at CLK 0.01 ns are set by both SCD levels with equal figures: the
    # flatter of the two setting curves counts; every other entry crosses at -0.5
    record = scan_record()
    constraint = record["constraints"][0]
    for curve in constraint["curves"]:
        if curve["hold"]["case"] == "hold_fall" and curve["related_slew"] == SCAN_INDEX[0]:
            curve["hold"]["crossing_slope"] = slopes[curve["levels"]["SCD"]]
    lines = report.conditioning_lines([record])
    entries = sum(len(SCAN_INDEX) ** 2 for _ in range(2)) * 2
    row = f"| hd | {CORNER} | {entries} | {flat * len(SCAN_INDEX)} | {edge * len(SCAN_INDEX)} |"
    assert row in lines


def test_a_side_off_its_tables_grid_makes_no_row():
    record = scan_record()
    grids = record["constraints"][0]["grids"]
    grids["hold_rising fall_constraint"] = {"index_1": list(SCAN_INDEX[:-1]), "index_2": list(SCAN_INDEX)}
    record["constraints"][0]["written"] = figures.written(record["constraints"][0])
    rows = scan_rows(record)
    assert not [row for row in rows if row["pin"] == "D" and row["case"] == "hold_fall"
                and row["related_slew"] == SCAN_INDEX[-1]]
    assert [row for row in rows if row["pin"] == "D" and row["case"] == "setup_rise"
            and row["related_slew"] == SCAN_INDEX[-1]]


def test_a_record_beside_no_fragment_is_that_of_a_cell_left_out(tmp_path):
    make_records(tmp_path / "libs")
    (tmp_path / "libs" / "hd" / CORNER / f"{HD}.lib").write_text(f'cell ("{HD}") {{\n}}\n')
    (tmp_path / "medians.json").write_text(json.dumps({"command": "slipwindow medians", "runs": []}))
    rows, _ = report.write(tmp_path / "libs", tmp_path / "medians.json", tmp_path / "out", "slipwindow report", shipped())
    note = "the cell is left out of the written library"
    assert not any(note in row["notes"] for row in rows if row["cell"] == HD)
    assert all(note in row["notes"] for row in rows if row["cell"] == HDLL)
    text = (tmp_path / "out" / "findings.md").read_text()
    assert f"{HD}.figures.json | slipwindow run --scope full at commit 0123456 | yes |" in text
    assert f"{HDLL}.figures.json | slipwindow run --scope full at commit 0123456 | no, left out for a measured miss |" in text
