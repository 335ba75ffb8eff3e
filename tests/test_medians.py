import json
import shutil
from pathlib import Path

import pytest

from slipwindow import medians

CASES = Path(__file__).parent / "cases" / "medians"
CSV = Path("build/signoff/hd/models/reference.tt_025C_1v80.csv")
REPORT = Path("build/signoff/hd/report.json")
DXF = "sky130_fd_sc_hd__dfxtp_1"
DRT = "sky130_fd_sc_hd__dfrtp_4"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with signoff's hd run of two cells at tt: dfxtp_1 has errors of 10, 20 and 40 %
    (median 20), dfrtp_4 of 5, 15, 35 and 40 % (median 25), all seven 20 %."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "hd.toml").write_text('include = "signoff/hd.limits.toml"\n')
    (tmp_path / "signoff" / "hdll.toml").write_text('include = "signoff/hdll.limits.toml"\n')
    shutil.copytree(CASES / "hd", tmp_path / "build" / "signoff" / "hd")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run(*folders):
    arguments = [item for folder in folders or ("build/signoff/hd",) for item in ("--signoff", folder)]
    return medians.main(arguments + ["--out", "reports/medians.md", "--commit", "abc123"])


def report():
    return Path("reports/medians.md").read_text()


def edit_csv(change):
    lines = CSV.read_text().splitlines()
    CSV.write_text("\n".join(change(lines)) + "\n")


def edit_report(change):
    found = json.loads(REPORT.read_text())
    change(found)
    REPORT.write_text(json.dumps(found))


def fails(capsys, *words):
    assert run() == 2
    error = capsys.readouterr().err
    assert not Path("reports/medians.md").exists()
    for word in words:
        assert word in error
    return error


def test_hand_calculated_medians(project):
    assert run() == 0
    text = report()
    assert "configuration signoff/hd.toml at commit abc123" in text
    assert "| kit_median_error_tt_025C_1v80_plain_pct | 20.000 | 20.000 | 7 | tt_025C_1v80/plain: pass |" in text
    assert "| kit_median_error_tt_025C_1v80_constraints_pct | 22.500 | 22.500 | 2 | recorded, not judged |" in text
    assert f"| {DXF} | 20.00 (3) | 25.00 (2) | 20.00 (1) | none | none |" in text
    assert f"| {DRT} | 25.00 (4) | none | none | 22.50 (2) | 25.00 (2) |" in text
    assert f"| {DXF} | hold_rising | rise_constraint | 1 | 20.00 |" in text
    assert f"| {DXF} | setup_rising | rise_constraint | 1 | 25.00 |" in text


def test_record_for_the_report(project):
    assert run() == 0
    found = json.loads(Path("reports/medians.json").read_text())
    run_record = found["runs"][0]
    assert (run_record["name"], run_record["configuration"], run_record["commit"]) == ("hd", "signoff/hd.toml", "abc123")
    corner = run_record["corners"][0]
    assert corner["delay_figure"] == ["kit_median_error_tt_025C_1v80_plain_pct", 20.0]
    assert corner["constraint_figure"] == ["kit_median_error_tt_025C_1v80_constraints_pct", 22.5]
    assert corner["cells"] == {DRT: {"median": 25.0, "entries": 4}, DXF: {"median": 20.0, "entries": 3}}


@pytest.mark.parametrize("order", [lambda rows: rows[::-1], lambda rows: rows[5:] + rows[:5]])
def test_row_order_changes_nothing(project, order):
    assert run() == 0
    before = report()
    edit_csv(lambda lines: lines[:1] + order(lines[1:]))
    assert run() == 0
    assert report() == before


def test_error_above_and_below_the_kit_are_alike(project):
    # 110 against 100 and 90 against 100 are both 10 %
    edit_csv(lambda lines: [line.replace("0 0,110,100", "0 0,90,100") for line in lines])
    assert run() == 0
    assert f"| {DXF} | 20.00 (3) | 25.00 (2) |" in report()


def test_pooled_figure_just_inside_the_rounding(project):
    # at 20 % the rounding allows 2e-3 x 1.2 = 0.0024 points
    edit_report(lambda found: found["figures"].update(kit_median_error_tt_025C_1v80_plain_pct=20.0023))
    assert run() == 0


@pytest.mark.parametrize("figure", [20.0025, 19.9975])
def test_pooled_figure_just_past_the_rounding(project, capsys, figure):
    edit_report(lambda found: found["figures"].update(kit_median_error_tt_025C_1v80_plain_pct=figure))
    fails(capsys, "kit_median_error_tt_025C_1v80_plain_pct", "not the one behind the figure")


def test_constraints_figure_that_disagrees(project, capsys):
    edit_report(lambda found: found["figures"].update(kit_median_error_tt_025C_1v80_constraints_pct=25.0))
    fails(capsys, "kit_median_error_tt_025C_1v80_constraints_pct", "2 constraints rows")


def test_two_kits(project):
    shutil.copytree("build/signoff/hd", "build/signoff/hdll")
    path = Path("build/signoff/hdll/report.json")
    path.write_text(path.read_text().replace('"name": "hd"', '"name": "hdll"'))
    assert run("build/signoff/hd", "build/signoff/hdll") == 0
    text = report()
    assert "## hd\n" in text and "## hdll\n" in text and "configuration signoff/hdll.toml" in text


def test_same_run_twice_fails(project, capsys):
    assert run("build/signoff/hd", "build/signoff/hd") == 2
    assert "same name" in capsys.readouterr().err


def test_missing_folder(project, capsys):
    shutil.rmtree("build/signoff/hd")
    fails(capsys, "build/signoff/hd is not a folder")


def test_missing_csv(project, capsys):
    CSV.unlink()
    fails(capsys, "reference.tt_025C_1v80.csv is missing")


def test_missing_report(project, capsys):
    REPORT.unlink()
    fails(capsys, "report.json can't be read")


def test_garbled_report(project, capsys):
    REPORT.write_text(REPORT.read_text()[:200])
    fails(capsys, "report.json is not JSON")


def test_report_without_reference_check(project, capsys):
    edit_report(lambda found: found["checks"].pop("reference"))
    fails(capsys, "no reference check")


def test_missing_configuration(project, capsys):
    Path("signoff/hd.toml").unlink()
    fails(capsys, "signoff/hd.toml is missing")


def test_csv_without_figure(project, capsys):
    edit_report(lambda found: found["figures"].pop("kit_median_error_tt_025C_1v80_plain_pct"))
    fails(capsys, "no delay median")


def test_corner_csv_that_report_does_not_name(project, capsys):
    shutil.copy(CSV, CSV.with_name("reference.ss_n40C_1v44.csv"))
    fails(capsys, "no kit median of corner ss_n40C_1v44")


def test_plain_and_extracted_at_one_corner(project, capsys):
    edit_report(lambda found: found["figures"].update(kit_median_error_tt_025C_1v80_extracted_pct=8.0))
    fails(capsys, "plain and extracted")


def test_constraint_rows_without_figure(project, capsys):
    edit_report(lambda found: found["figures"].pop("kit_median_error_tt_025C_1v80_constraints_pct"))
    fails(capsys, "2 constraint rows", "gives no constraints median")


def test_header_alone(project, capsys):
    edit_csv(lambda lines: lines[:1])
    fails(capsys, "no delay or slew row")


def test_constraints_alone(project, capsys):
    edit_csv(lambda lines: [line for line in lines if "rising_edge" not in line])
    fails(capsys, "no delay or slew row")


@pytest.mark.parametrize("column", ["kit_ps", "table", "cell"])
def test_missing_column(project, capsys, column):
    def drop(lines):
        position = lines[0].split(",").index(column)
        return [",".join(part for k, part in enumerate(line.split(",")) if k != position) for line in lines]
    edit_csv(drop)
    fails(capsys, f"has no column {column}")


@pytest.mark.parametrize("row, words", [
    ("sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_fall,0 2,abc,100", ["line 11", "'abc'"]),
    ("sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_fall,0 2,80", ["line 11", "another count"]),
    ("sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_fall,0 2,80,100,7", ["line 11", "another count"]),
    ("sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_fall,0 2,nan,100", ["line 11", "not finite"]),
    ("sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_fall,0 2,80,0", ["line 11", "kit_ps 0"]),
    ("sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_slow,0 2,80,100", ["line 11", "'cell_slow'"]),
    (",CLK-Q,rising_edge,cell_fall,0 2,80,100", ["line 11", "no cell"]),
])
def test_garbled_row(project, capsys, row, words):
    edit_csv(lambda lines: lines + [row])
    fails(capsys, *words)


def test_binary_csv(project, capsys):
    CSV.write_bytes(b"cell,arc\xff\xfe\x00\x81\n")
    fails(capsys, "not a readable CSV")


def test_report_without_name(project, capsys):
    edit_report(lambda found: found.pop("name"))
    fails(capsys, "has no name or figures")
