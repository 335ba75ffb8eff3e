import shutil
from pathlib import Path

import pytest

from slipwindow import cli

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def kit_root(tmp_path, monkeypatch):
    """A project root holding only the kit stage's output for hd at tt."""
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    kit = tmp_path / "build" / "kit" / "hd"
    kit.mkdir(parents=True)
    shutil.copy(CASES / "liberty" / "kit.json", kit / "tt_025C_1v80.json")
    return tmp_path


# a skipped test is a failure, because the suite runs only where every tool and file it needs is
# installed; pytest itself would exit 0 on a skip. A failing case kept as a listed miss is marked
# xfail with its row's key as the reason, and that row must stand in signoff/pending
skipped = []
PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def listed(reason):
    key = reason.split()[0] if reason else ""
    rows = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return key.startswith("miss:") and key in rows


def pytest_runtest_logreport(report):
    if report.skipped and not (hasattr(report, "wasxfail") and listed(report.wasxfail)):
        skipped.append(report.nodeid)


def pytest_terminal_summary(terminalreporter):
    for nodeid in skipped:
        terminalreporter.write_line(f"skipped, which fails the suite: {nodeid}")


def pytest_sessionfinish(session):
    if skipped and session.exitstatus == pytest.ExitCode.OK:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
