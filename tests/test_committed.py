import json
from pathlib import Path

import pytest

from slipwindow import cli, committed

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"


def table(name, index_1, index_2):
    rows = ", ".join('"' + ", ".join("0.1" for _ in index_2) + '"' for _ in index_1)
    return (f'{name} ("t") {{ index_1 ("{", ".join(map(str, index_1))}"); '
            f'index_2 ("{", ".join(map(str, index_2))}"); values ({rows}); }}')


def fragment(rise=([0.01, 0.255, 0.5], [0.01, 0.5]), fall=([0.01, 0.5], [0.01, 0.5]), hold_fall=None, drop=(),
             clear=()):
    hold_fall = hold_fall or rise
    tables = {"setup_rising": [table("rise_constraint", *rise), table("fall_constraint", *fall)],
              "hold_rising": [table("rise_constraint", *fall), table("fall_constraint", *hold_fall)]}
    timing = []
    for kind, bodies in tables.items():
        kept = [body for body in bodies if (kind, body.split()[0]) not in drop]
        if kept:
            timing.append(f'timing () {{ related_pin : "CLK"; timing_type : "{kind}"; {" ".join(kept)} }}')
    delay = ('timing () { related_pin : "CLK"; timing_type : "rising_edge"; '
             + " ".join(table(name, [0.01, 0.1], [0.0005, 0.005])
                        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")) + " }")
    for when, index_1 in clear:
        delay += (f' timing () {{ related_pin : "RESET_B"; timing_type : "clear"; when : "{when}"; '
                  + " ".join(table(name, index_1, [0.0005, 0.005]) for name in ("cell_fall", "fall_transition")) + " }")
    return (f'cell ("{CELL}") {{ area : 20; pin ("D") {{ direction : "input"; {" ".join(timing)} }} '
            f'pin ("Q") {{ direction : "output"; {delay} }} }}\n')


def write(tmp_path, text):
    path = tmp_path / f"{CELL}.lib"
    path.write_text(text)
    return path


SETUP_RISE, HOLD_FALL = "setup_rising rise_constraint", "hold_rising fall_constraint"


def test_grids_of_each_table(tmp_path):
    grids = committed.grids(write(tmp_path, fragment(hold_fall=([0.01, 0.5], [0.01, 0.1325, 0.5]))), CELL)
    assert grids["constraints"]["D"][SETUP_RISE] == ([0.01, 0.255, 0.5], [0.01, 0.5])
    assert grids["constraints"]["D"][HOLD_FALL] == ([0.01, 0.5], [0.01, 0.1325, 0.5])
    assert grids["constraints"]["D"]["setup_rising fall_constraint"] == ([0.01, 0.5], [0.01, 0.5])
    assert grids["delays"]["Q CLK rising_edge"] == ([0.01, 0.1], [0.0005, 0.005])


def test_a_left_out_table_has_no_grid(tmp_path):
    grids = committed.grids(write(tmp_path, fragment(drop=[("hold_rising", "fall_constraint")])), CELL)
    assert HOLD_FALL not in grids["constraints"]["D"]
    assert grids["constraints"]["D"][SETUP_RISE] == ([0.01, 0.255, 0.5], [0.01, 0.5])


def test_a_table_written_twice_fails(tmp_path):
    text = fragment().replace('timing_type : "hold_rising";', 'timing_type : "setup_rising";')
    with pytest.raises(committed.CommittedError, match="written twice"):
        committed.grids(write(tmp_path, text), CELL)


def test_missing_fragment_fails(tmp_path):
    with pytest.raises(committed.CommittedError, match="no committed fragment"):
        committed.grids(tmp_path / f"{CELL}.lib", CELL)


@pytest.mark.parametrize("text", ["", "cell (\"x\") {", fragment().replace('index_2 ("0.01, 0.5")', 'index_2 ("a, b")', 1),
                                  fragment().replace(CELL, "sky130_fd_sc_hd__dfrtp_4")])
def test_garbled_fragment_fails(tmp_path, text):
    with pytest.raises(committed.CommittedError):
        committed.grids(write(tmp_path, text), CELL)


def test_committed_fragment_of_the_project_reads():
    grids = committed.grids(ROOT / "libs" / "hd" / "tt_025C_1v80" / f"{CELL}.lib", CELL)
    assert set(grids["constraints"]["D"]) <= {SETUP_RISE, HOLD_FALL, "setup_rising fall_constraint",
                                              "hold_rising rise_constraint"}
    assert SETUP_RISE in grids["constraints"]["D"]


def test_sample_without_a_committed_fragment_fails_clearly(kit_root, capsys):
    assert cli.main(["run", "--stages", "measure"]) == 2
    error = capsys.readouterr().err
    assert "no committed fragment" in error and "--scope full" in error


def test_sample_with_a_garbled_committed_fragment_fails_clearly(kit_root, capsys):
    libs = kit_root / "libs" / "hd" / "tt_025C_1v80"
    libs.mkdir(parents=True)
    (libs / f"{CELL}.lib").write_text('cell ("' + CELL + '") { pin ("D") { timing () {')
    assert cli.main(["run", "--stages", "measure"]) == 2
    assert "cannot be read" in capsys.readouterr().err
    assert json.loads((kit_root / "build" / "kit" / "hd" / "tt_025C_1v80.json").read_text())["kit"] == "hd"


def test_each_arc_keeps_its_own_grid(tmp_path):
    text = fragment(clear=[("(!CLK&!D)", [0.01, 0.2, 1.5]), ("(CLK&D)", [0.01, 0.2, 1.5])])
    grids = committed.grids(write(tmp_path, text), CELL)
    assert grids["delays"]["Q CLK rising_edge"] == ([0.01, 0.1], [0.0005, 0.005])
    assert grids["delays"]["Q RESET_B clear"] == ([0.01, 0.2, 1.5], [0.0005, 0.005])


def test_groups_of_one_arc_on_other_grids_fail(tmp_path):
    text = fragment(clear=[("(!CLK&!D)", [0.01, 0.2, 1.5]), ("(CLK&D)", [0.01, 1.5])])
    with pytest.raises(committed.CommittedError, match="delay tables from RESET_B have different grids"):
        committed.grids(write(tmp_path, text), CELL)
