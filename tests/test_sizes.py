import pytest

from slipwindow.files import oversized
from test_paths import ROOT, committed

# committed files over their size, kept as the listed miss miss:committed_records_over_size until a
# shorter record format is built
OVER = ("libs/hd/tt_025C_1v80/sky130_fd_sc_hd__sdfrtp_1.figures.json",
        "reports/direct/hd_tt_025C_1v80_sky130_fd_sc_hd__sdfrtp_1.json", "reports/findings.csv")


@pytest.mark.parametrize("name, limit", [("sky130_fd_sc_hd__dfxtp_1.figures.json", 250_000),
                                         ("direct/hd_tt_025C_1v80_sky130_fd_sc_hd__dfxtp_1.json", 250_000),
                                         ("criteria_hd_tt_025C_1v80_sky130_fd_sc_hd__dfxtp_1.md", 100_000),
                                         ("findings.csv", 250_000), ("twins.csv", 250_000)])
def test_a_file_just_over_its_size_fails(tmp_path, name, limit):
    path = tmp_path / name
    path.parent.mkdir(exist_ok=True)
    path.write_bytes(b"x" * limit)
    assert oversized([path]) == []
    path.write_bytes(b"x" * (limit + 1))
    assert oversized([path]) == [(path, limit + 1, limit)]


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        oversized([tmp_path / "criteria_x.md"])


def over(paths):
    return [f"{path.relative_to(ROOT).as_posix()}: {size} bytes, over {limit}"
            for path, size, limit in oversized(paths)]


def test_committed_records_and_reports_are_short():
    paths = [path for path in committed(ROOT, ("libs", "reports")) if path.relative_to(ROOT).as_posix() not in OVER]
    assert over(paths) == []


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="miss:committed_records_over_size")
def test_the_listed_records_are_short():
    assert over([ROOT / name for name in OVER]) == []
