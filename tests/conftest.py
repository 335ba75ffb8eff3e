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
