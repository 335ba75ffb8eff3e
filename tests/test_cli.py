import json
import os
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from slipwindow import cli


def test_model_stage_without_kit_output_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["run", "--stages", "model"]) == 2
    assert "run the kit stage first" in capsys.readouterr().err


def test_model_stage_without_measure_output_fails(kit_root, capsys):
    assert cli.main(["run", "--stages", "model"]) == 2
    assert "run the measure stage first" in capsys.readouterr().err
    assert not (kit_root / "build" / "sample" / "hd").exists()


def test_kit_stage_alone_runs_for_every_kit_of_the_full_scope(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    ran = []

    def kit_stage(kit, corner, cells, out_root):
        ran.append(kit)
        out = Path(out_root) / kit / f"{corner}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps({"kit": kit, "corner": corner, "process": "tt", "cells": {}}))

    monkeypatch.setattr(cli.kit_stage, "run", kit_stage)
    assert cli.main(["run", "--scope", "full", "--stages", "kit"]) == 0
    assert ran == ["hd", "hdll"]
    assert not (tmp_path / "build" / "measure").exists()
    assert capsys.readouterr().err == ""


def test_unknown_stage_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(cli.kit_stage, "run", lambda *arguments, **options: pytest.fail("the kit stage ran"))
    assert cli.main(["run", "--stages", "kit,fit"]) == 2
    assert "unknown stage 'fit'" in capsys.readouterr().err


def test_a_garbled_accuracy_rule_stops_every_stage(tmp_path, monkeypatch, capsys):
    def garbled():
        raise cli.refine.RefineError("signoff/accuracy.toml: refine.share = 0 is not valid")

    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(cli.refine, "rule_of", garbled)
    monkeypatch.setattr(cli.kit_stage, "run", lambda *arguments, **options: pytest.fail("the kit stage ran"))
    assert cli.main(["run", "--stages", "kit"]) == 2
    assert "refine.share = 0 is not valid" in capsys.readouterr().err


def test_direct_stage_without_a_fragment_names_the_model_stage(kit_root, capsys):
    cell = "sky130_fd_sc_hd__dfxtp_1"
    measured = kit_root / "build" / "sample" / "measure" / "hd" / "tt_025C_1v80" / f"{cell}.json"
    measured.parent.mkdir(parents=True)
    measured.write_text("{}")
    assert cli.main(["run", "--stages", "direct", "--kits", "hd"]) == 2
    error = capsys.readouterr().err
    assert f"build/sample/hd/tt_025C_1v80/{cell}.lib is missing; run the model stage first" in error


def write_results(arguments, cell):
    """What a direct run that finished leaves behind, for the stage's stand-in of directrun."""
    results = Path(str(arguments[list(arguments).index("--out") + 1])) / "hd" / "tt_025C_1v80" / f"{cell}.json"
    results.parent.mkdir(parents=True, exist_ok=True)
    results.write_text("{}")


def test_direct_stage_leaves_a_failing_table_out_and_records_the_rest(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    cell = "sky130_fd_sc_hd__dfxtp_1"
    kit = {"kit": "hd", "corner": "tt_025C_1v80", "cells": {cell: {"netlist": "build/kit/hd/cell.spice"}}}
    folder = tmp_path / "libs" / "hd" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / f"{cell}.lib").write_text("cell")
    measured = tmp_path / "build" / "measure.json"
    measured.parent.mkdir(parents=True)
    measured.write_text(json.dumps({"constraints": [{"pin": "D", "left_out": {}, "curves": [], "grids": {}}]}))
    calls = []
    verdicts = [[{"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "constraint": "rise_constraint",
                  "passed": False, "error": 4.1e-12, "bound": 3e-12, "unresolved": 1},
                 {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "constraint": "rise_constraint",
                  "passed": True, "error": 1e-12, "bound": 3e-12, "unresolved": 0}],
                [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "constraint": "rise_constraint",
                  "passed": True, "error": 1e-12, "bound": 3e-12, "unresolved": 0}]]

    def directrun(*arguments):
        calls.append([str(word) for word in arguments])
        if arguments[0] == "run":
            write_results(arguments, cell)
        if arguments[0] == "verdicts":
            out = Path(arguments[arguments.index("--out") + 1])
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(verdicts.pop(0)))
        return 0

    written = []
    monkeypatch.setattr(cli, "directrun", directrun)
    monkeypatch.setattr(cli, "write_library", lambda kit, results, folder, arguments, cells=None: written.append(results))
    results = {}
    assert cli.direct_stage(kit, cell, folder, tmp_path / "build" / "direct-full", 2, measured, results, None) == 0
    left = json.loads(measured.read_text())["constraints"][0]["left_out"]
    assert list(left) == ["hold_rising rise_constraint"]
    assert left["hold_rising rise_constraint"] == ["direct runs a third along the sides of its grid: worst error "
                                                   "4.10 ps, bound 3.00 ps; 1 points with no direct figure"]
    assert len(written) == 1 and results[cell]["constraints"][0]["left_out"] == left
    assert [call[0] for call in calls] == ["run", "verdicts", "run", "verdicts", "record"]
    assert all("--sides" in call and "--centres" not in call for call in calls)
    record = calls[-1]
    assert record[record.index("--fragment") + 1] == f"libs/hd/tt_025C_1v80/{cell}.lib"


def test_direct_stage_that_cannot_judge_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    cell = "sky130_fd_sc_hd__dfxtp_1"
    kit = {"kit": "hd", "corner": "tt_025C_1v80", "cells": {cell: {"netlist": "cell.spice"}}}
    folder = tmp_path / "libs"
    folder.mkdir()
    assert cli.direct_stage(kit, cell, folder, tmp_path / "out", 2, tmp_path / "m.json", {}, None) == 1
    (folder / f"{cell}.lib").write_text("cell")
    def judged_nothing(*arguments):
        if arguments[0] == "run":
            write_results(arguments, cell)
        return 2 if arguments[0] == "verdicts" else 0

    monkeypatch.setattr(cli, "directrun", judged_nothing)
    (tmp_path / "m.json").write_text(json.dumps({"constraints": []}))
    assert cli.direct_stage(kit, cell, folder, tmp_path / "out", 2, tmp_path / "m.json", {}, None) == 1


def stage_root(tmp_path, monkeypatch):
    """A project root with one fragment of dfxtp_1, as the direct stage finds it."""
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    cell = "sky130_fd_sc_hd__dfxtp_1"
    kit = {"kit": "hd", "corner": "tt_025C_1v80", "cells": {cell: {"netlist": "cell.spice"}}}
    folder = tmp_path / "libs"
    folder.mkdir()
    (folder / f"{cell}.lib").write_text("cell")
    return cell, kit, folder


def test_direct_stage_never_judges_a_stale_results_file(tmp_path, monkeypatch):
    cell, kit, folder = stage_root(tmp_path, monkeypatch)
    out = tmp_path / "out"
    stale = out / "hd" / "tt_025C_1v80" / f"{cell}.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    calls = []

    def crashed(*arguments):
        calls.append(arguments[0])
        return 2 if arguments[0] == "run" else 0

    monkeypatch.setattr(cli, "directrun", crashed)
    (tmp_path / "m.json").write_text(json.dumps({"constraints": []}))
    assert cli.direct_stage(kit, cell, folder, out, 2, tmp_path / "m.json", {}, None) == 1
    assert calls == ["run"] and not stale.exists()


def test_a_kit_that_the_scope_lacks_fails(capsys):
    assert cli.main(["run", "--kits", "nokit"]) == 2
    assert "has no kit nokit" in capsys.readouterr().err


def test_scopes_hold_the_twin_pair():
    assert ("hdll", "tt_025C_1v80", ["sky130_fd_sc_hdll__dfrtp_4"]) in cli.SCOPES["sample"]["runs"]
    full = {kit: cells for kit, _, cells in cli.SCOPES["full"]["runs"]}
    assert full == {"hd": ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfrtp_1"],
                    "hdll": ["sky130_fd_sc_hdll__dfrtp_4"]}


def test_compare_stage_with_a_garbled_measure_output_fails(kit_root, capsys):
    cell = "sky130_fd_sc_hd__dfxtp_1"
    measured = kit_root / "build" / "sample" / "measure" / "hd" / "tt_025C_1v80" / f"{cell}.json"
    measured.parent.mkdir(parents=True)
    measured.write_text(json.dumps({"kit": "hd", "corner": "tt_025C_1v80", "cell": cell,
                                    "constraints": [{"pin": "D", "curves": [{"q_edge": "rise"}]}]}))
    assert cli.main(["run", "--stages", "compare", "--kits", "hd"]) == 2
    assert "the measure output is incomplete or garbled" in capsys.readouterr().err


def test_twin_pairs_at_hd_physical_slews(monkeypatch):
    # hd's 0.5 ns at derate 1.0 is hdll's 0.5 / 0.75 = 0.6667 ns of index
    monkeypatch.setattr(cli.kit_stage, "read_cell",
                        lambda kit, corner, cell: {"constraints": [{"index_1": [0.01, 0.5], "index_2": [1.5]}]})
    monkeypatch.setattr(cli.kit_stage, "read_header", lambda kit, corner: {"slew_derate_from_library": 1.0})
    kit = {"kit": "hdll", "corner": "tt_025C_1v80", "header": {"slew_derate_from_library": 0.75}}
    pairs = cli.twin_pairs(kit, "sky130_fd_sc_hdll__dfrtp_4")
    assert [tuple(round(value, 6) for value in pair) for pair in pairs] == [(0.013333, 2.0), (0.666667, 2.0)]
    assert cli.twin_pairs({**kit, "kit": "hd"}, "sky130_fd_sc_hd__dfrtp_4") == ()
    assert cli.twin_pairs(kit, "sky130_fd_sc_hdll__sdfxtp_1") == ()


def test_kit_stage_error_fails_with_its_message(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)

    def no_kit(kit, corner, cells, out_root):
        raise cli.kit_stage.KitError("PDK_ROOT is not set")

    monkeypatch.setattr(cli.kit_stage, "run", no_kit)
    assert cli.main(["run", "--stages", "kit"]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_a_cell_left_out_loses_its_earlier_fragment(kit_root):
    cell = "sky130_fd_sc_hd__dfxtp_1"
    kit = json.loads((kit_root / "build" / "kit" / "hd" / "tt_025C_1v80.json").read_text())
    folder = kit_root / "build" / "sample" / "hd" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / f"{cell}.lib").write_text("cell from an earlier run")
    arguments = SimpleNamespace(scope="sample", commit="0" * 12)
    cli.write_library(kit, {cell: {"failed": ["capacitance: no samples"]}}, folder, arguments)
    assert not (folder / f"{cell}.lib").exists()
    assert cell not in (folder / "tt_025C_1v80.lib").read_text()


def test_direct_stage_judges_a_table_of_any_size(tmp_path, monkeypatch):
    # 12 x 12 points: every table goes to the direct runs and none is left out
    cell, kit, folder = stage_root(tmp_path, monkeypatch)
    index = [0.01 * (n + 1) for n in range(12)]
    grids = {name: {"index_1": index, "index_2": index} for name in ("setup_rising rise_constraint",
                                                                    "hold_rising fall_constraint")}
    measured = tmp_path / "m.json"
    measured.write_text(json.dumps({"constraints": [{"pin": "D", "left_out": {}, "curves": [], "grids": grids}]}))
    calls = []

    def directrun(*arguments):
        calls.append(arguments[0])
        if arguments[0] == "run":
            write_results(arguments, cell)
        if arguments[0] == "verdicts":
            out = Path(arguments[arguments.index("--out") + 1])
            out.write_text(json.dumps([{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                                        "constraint": "rise_constraint", "passed": True, "error": 1e-12,
                                        "bound": 3e-12, "unresolved": 0}]))
        return 0

    monkeypatch.setattr(cli, "directrun", directrun)
    monkeypatch.setattr(cli, "write_library", lambda *arguments, **options: pytest.fail("a table was left out"))
    assert cli.direct_stage(kit, cell, folder, tmp_path / "out", 2, measured, {}, None) == 0
    assert calls == ["run", "verdicts", "record"]
    assert json.loads(measured.read_text())["constraints"][0]["left_out"] == {}


def test_full_scope_refuses_code_that_differs_from_its_commit(monkeypatch, capsys):
    monkeypatch.setattr(cli, "commit", lambda: "0123456789ab+changes")
    monkeypatch.setattr(cli, "changed_code", lambda: ["slipwindow/flop.py", "decks/direct.sp"])
    monkeypatch.setattr(cli.kit_stage, "run", lambda *arguments, **options: pytest.fail("the kit stage ran"))
    assert cli.main(["run", "--scope", "full", "--stages", "kit,measure"]) == 2
    error = capsys.readouterr().err
    assert "differ from commit 0123456789ab" in error and "slipwindow/flop.py, decks/direct.sp" in error
    monkeypatch.setattr(cli, "commit", lambda: "unknown")
    assert cli.main(["run", "--scope", "full", "--stages", "compare"]) == 2


def git(root, *words):
    subprocess.run(["git", *words], cwd=root, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                        "GIT_COMMITTER_EMAIL": "t@t", "HOME": str(root), "PATH": os.environ["PATH"]})


def test_changes_outside_the_code_keep_the_commit_clean(tmp_path):
    for name in ("slipwindow/flop.py", "directrun/gate.py", "doc/method.rst", "libs/hd/cell.lib"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("a\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    assert not cli.commit(tmp_path).endswith("+changes") and cli.changed_code(tmp_path) == []
    (tmp_path / "doc/method.rst").write_text("b\n")
    (tmp_path / "libs/hd/cell.lib").write_text("b\n")
    assert not cli.commit(tmp_path).endswith("+changes")
    (tmp_path / "directrun/gate.py").write_text("b\n")
    assert cli.commit(tmp_path).endswith("+changes") and cli.changed_code(tmp_path) == ["directrun/gate.py"]
    git(tmp_path, "checkout", "directrun/gate.py")
    (tmp_path / "decks").mkdir()
    (tmp_path / "decks/new.sp").write_text("* deck\n")
    assert cli.commit(tmp_path).endswith("+changes") and cli.changed_code(tmp_path) == ["decks/new.sp"]
    assert cli.commit(tmp_path / "nowhere") == "unknown"


def test_a_cell_without_a_fragment_is_left_out_of_the_library(kit_root, capsys):
    kit = json.loads((kit_root / "build" / "kit" / "hd" / "tt_025C_1v80.json").read_text())
    folder = kit_root / "libs" / "hd" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    kept, missing = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4"
    (folder / f"{kept}.lib").write_text(f'cell ("{kept}") {{\n}}\n')
    arguments = SimpleNamespace(scope="full", commit="0" * 12)
    cli.write_library(kit, {}, folder, arguments, [kept, missing])
    library = (folder / "tt_025C_1v80.lib").read_text()
    assert kept in library and missing not in library
    assert f"left out: {missing}: no fragment in libs/hd/tt_025C_1v80" in capsys.readouterr().out
