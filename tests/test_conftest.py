import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CONFTEST = Path(__file__).parent / "conftest.py"


def suite(tmp_path, body, pending="miss:kept_case   a failing case\n"):
    (tmp_path / "tests").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(pending)
    shutil.copy(CONFTEST, tmp_path / "tests" / "conftest.py")
    (tmp_path / "tests" / "test_case.py").write_text("import pytest\n\n\n" + body)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "test_case.py"],
                          cwd=tmp_path / "tests", capture_output=True, text=True, timeout=120)


def test_a_skip_fails_the_suite(tmp_path):
    run = suite(tmp_path, "def test_kept():\n    pass\n\n\n"
                          "@pytest.mark.skipif(True, reason='tool missing')\ndef test_skipped():\n    pass\n")
    assert run.returncode == pytest.ExitCode.TESTS_FAILED, run.stdout
    assert "skipped, which fails the suite: test_case.py::test_skipped" in run.stdout


def test_a_skip_inside_a_test_fails_the_suite(tmp_path):
    run = suite(tmp_path, "def test_skipped():\n    pytest.skip('file missing')\n")
    assert run.returncode == pytest.ExitCode.TESTS_FAILED, run.stdout


def test_a_suite_without_skips_passes(tmp_path):
    run = suite(tmp_path, "def test_kept():\n    pass\n")
    assert run.returncode == pytest.ExitCode.OK, run.stdout


FAILING = "@pytest.mark.xfail(strict=True, reason='{reason}')\ndef test_failing():\n    assert {outcome}\n"


def test_a_failing_case_kept_as_a_listed_miss_passes(tmp_path):
    run = suite(tmp_path, FAILING.format(reason="miss:kept_case", outcome="False"))
    assert run.returncode == pytest.ExitCode.OK, run.stdout


@pytest.mark.parametrize("reason, pending", [("miss:kept_case", "# nothing listed\n"),
                                             ("flaky", "miss:kept_case   a failing case\n"),
                                             ("miss:kept", "miss:kept_case   a failing case\n")])
def test_an_expected_failure_without_its_row_fails_the_suite(tmp_path, reason, pending):
    run = suite(tmp_path, FAILING.format(reason=reason, outcome="False"), pending)
    assert run.returncode == pytest.ExitCode.TESTS_FAILED, run.stdout


def test_a_listed_miss_that_passes_fails_the_suite(tmp_path):
    run = suite(tmp_path, FAILING.format(reason="miss:kept_case", outcome="True"))
    assert run.returncode == pytest.ExitCode.TESTS_FAILED, run.stdout
