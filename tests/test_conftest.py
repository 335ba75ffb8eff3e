import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CONFTEST = Path(__file__).parent / "conftest.py"


def suite(tmp_path, body):
    shutil.copy(CONFTEST, tmp_path / "conftest.py")
    (tmp_path / "test_case.py").write_text("import pytest\n\n\n" + body)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "test_case.py"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)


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
