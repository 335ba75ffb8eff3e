import json
import shutil
from pathlib import Path

from slipwindow import cli

CASES = Path(__file__).parent / "cases"


def test_model_stage_without_kit_output_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["run", "--stages", "model"]) == 2
    assert "run the kit stage first" in capsys.readouterr().err


def test_model_stage_without_measure_output_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    kit = tmp_path / "build" / "kit" / "hd"
    kit.mkdir(parents=True)
    shutil.copy(CASES / "liberty" / "kit.json", kit / "tt_025C_1v80.json")
    assert cli.main(["run", "--stages", "model"]) == 2
    assert "run the measure stage first" in capsys.readouterr().err
    assert not (tmp_path / "build" / "sample" / "hd").exists()
