import pytest

from slipwindow.files import oversized
from test_paths import ROOT, committed


@pytest.mark.parametrize("name, limit", [("sky130_fd_sc_hd__dfxtp_1.figures.json", 400_000),
                                         ("direct/hd_tt_025C_1v80_sky130_fd_sc_hd__dfxtp_1.json", 400_000),
                                         ("hd_tt_025C_1v80_sky130_fd_sc_hd__dfxtp_1.json", 250_000),
                                         ("criteria_hd_tt_025C_1v80_sky130_fd_sc_hd__dfxtp_1.md", 100_000),
                                         ("findings.csv", 400_000), ("twins.csv", 250_000)])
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


def test_committed_records_and_reports_are_short():
    assert [f"{path.relative_to(ROOT)}: {size} bytes, over {limit}"
            for path, size, limit in oversized(committed(ROOT, ("libs", "reports")))] == []
