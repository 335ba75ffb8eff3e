import copy
import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from slipwindow import liberty
from slipwindow.model import ModelError, constraint_tables

CASES = Path(__file__).parent / "cases"
KIT = json.loads((CASES / "liberty" / "kit.json").read_text())
CELL = "sky130_fd_sc_hd__dfxtp_1"
TABLES = ("setup_rising rise_constraint", "setup_rising fall_constraint", "hold_rising rise_constraint",
          "hold_rising fall_constraint")


def curve(clock, data, q_edge, setup, hold):
    cases = {"rise": ("setup_rise", "hold_fall"), "fall": ("setup_fall", "hold_rise")}[q_edge]
    return {"related_slew": clock, "constrained_slew": data, "q_edge": q_edge,
            "setup": {"case": cases[0], "weste_harris": setup},
            "hold": {"case": cases[1], "weste_harris": hold}}


def measured():
    index = [0.01, 0.5]
    curves = []
    for i, clock in enumerate(index):
        for j, data in enumerate(index):
            # every figure differs: hundreds by case, tens by clock slew, ones by data slew
            curves.append(curve(clock, data, "rise", (100 + 10 * i + j) * 1e-12, -(200 + 10 * i + j) * 1e-12))
            curves.append(curve(clock, data, "fall", (300 + 10 * i + j) * 1e-12, -(400 + 10 * i + j) * 1e-12))
    tables = {name: [[0.1 * (n + 1), 0.2 * (n + 1)], [0.3 * (n + 1), 0.4 * (n + 1)]]
              for n, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}
    delay = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
             "index_1": [0.01, 0.1], "index_2": [0.0005, 0.005],
             "groups": [{"timing_sense": "non_unate", "tables": tables}]}
    grids = {name: {"index_1": index, "index_2": index} for name in TABLES}
    return {"constraints": [{"pin": "D", "related_pin": "CLK", "grids": grids, "curves": curves}],
            "delays": [delay],
            "capacitance": {"CLK": {"rise": 0.0013, "fall": 0.0012}, "D": {"rise": 0.0011, "fall": 0.0010}},
            "failed": []}


def test_each_case_lands_in_its_table():
    tables, reasons = constraint_tables(measured()["constraints"][0])
    assert not reasons
    assert tables["setup_rising"]["rise_constraint"]["values"][1][0] == pytest.approx(0.110)
    assert tables["setup_rising"]["fall_constraint"]["values"][0][1] == pytest.approx(0.301)
    assert tables["hold_rising"]["rise_constraint"]["values"][1][1] == pytest.approx(-0.411)
    assert tables["hold_rising"]["fall_constraint"]["values"][0][0] == pytest.approx(-0.200)


def test_failed_curve_leaves_its_two_tables_out():
    data = measured()
    data["constraints"][0]["curves"][3] = {"related_slew": 0.01, "constrained_slew": 0.5, "q_edge": "fall",
                                           "failed": "no bracket"}
    tables, reasons = constraint_tables(data["constraints"][0])
    assert set(reasons) == {("setup_rising", "fall_constraint"), ("hold_rising", "rise_constraint")}
    assert "no bracket" in reasons[("setup_rising", "fall_constraint")][0]
    assert "fall_constraint" not in tables["setup_rising"] and "rise_constraint" not in tables["hold_rising"]
    assert tables["setup_rising"]["rise_constraint"]["values"][0][1] == pytest.approx(0.101)


def test_missing_grid_point_is_never_written():
    data = measured()
    del data["constraints"][0]["curves"][0]
    with pytest.raises(ModelError, match="no curve"):
        constraint_tables(data["constraints"][0])


def test_table_with_a_missed_figure_is_left_out():
    data = measured()
    curves = data["constraints"][0]["curves"]
    curves[0]["hold"]["weste_harris"] = None
    curves[0]["hold"]["missed"] = {"weste_harris": "not met up to 300.0 ps"}
    tables, reasons = constraint_tables(data["constraints"][0])
    assert "fall_constraint" not in tables["hold_rising"]
    assert "rise_constraint" in tables["hold_rising"]
    assert "not met" in reasons[("hold_rising", "fall_constraint")][0]
    text = liberty.fragment(KIT, CELL, data)
    hold = text[text.index('"hold_rising"'):text.index('"setup_rising"')]
    assert "rise_constraint" in hold and "fall_constraint" not in hold
    assert "D hold_rising fall_constraint" in liberty.left_out(data)


def test_failed_measurement_stops_the_fragment():
    data = measured()
    data["failed"] = ["delay (0.01, 0.0005): no transition"]
    with pytest.raises(liberty.LibertyError):
        liberty.fragment(KIT, CELL, data)


def test_missing_capacitance_stops_the_fragment():
    data = measured()
    del data["capacitance"]["D"]
    with pytest.raises(liberty.LibertyError, match="capacitance"):
        liberty.fragment(KIT, CELL, data)


def test_table_must_fit_its_index():
    with pytest.raises(liberty.LibertyError):
        liberty.table("cell_rise", "delay", [0.1, 0.2], [1, 2], [[1, 2]], 0)


def test_library_reads_back(tmp_path):
    text = liberty.library(KIT, [liberty.fragment(KIT, CELL, measured())], ["test library"])
    path = tmp_path / "test.lib"
    path.write_text(text)
    library = parse_liberty(text)
    assert library.args == ["slipwindow_hd_tt_025C_1v80"]
    assert float(library["slew_derate_from_library"]) == 1.0
    assert "driver_waveform" not in text and "normalized_driver_waveform" not in text
    cell = library.get_group("cell", CELL)
    pin = cell.get_group("pin", "D")
    setup = [t for t in pin.get_groups("timing") if t["timing_type"] == "setup_rising"][0]
    values = setup.get_group("fall_constraint").get_array("values")
    assert values[1][0] == pytest.approx(0.310)


def two_grids():
    """The setup rise table on a 3 x 2 grid and its hold partner (hold fall) on a 2 x 3 grid; the jobs
    of the rise edge run at every point of either, and each figure differs."""
    data = measured()
    constraint = data["constraints"][0]
    constraint["grids"]["setup_rising rise_constraint"] = {"index_1": [0.01, 0.255, 0.5], "index_2": [0.01, 0.5]}
    constraint["grids"]["hold_rising fall_constraint"] = {"index_1": [0.01, 0.5], "index_2": [0.01, 0.1325, 0.5]}
    constraint["curves"] = [c for c in constraint["curves"] if c["q_edge"] == "fall"]
    points = sorted({(x, y) for name in ("setup_rising rise_constraint", "hold_rising fall_constraint")
                     for x in constraint["grids"][name]["index_1"] for y in constraint["grids"][name]["index_2"]})
    for clock, data_slew in points:
        constraint["curves"].append(curve(clock, data_slew, "rise", (500 + 100 * clock + data_slew) * 1e-12,
                                          -(600 + 100 * clock + data_slew) * 1e-12))
    return data


def test_setup_and_hold_of_one_edge_keep_their_own_grids():
    tables, reasons = constraint_tables(two_grids()["constraints"][0])
    assert not reasons
    setup, hold = tables["setup_rising"]["rise_constraint"], tables["hold_rising"]["fall_constraint"]
    assert (setup["index_1"], setup["index_2"]) == ([0.01, 0.255, 0.5], [0.01, 0.5])
    assert (hold["index_1"], hold["index_2"]) == ([0.01, 0.5], [0.01, 0.1325, 0.5])
    assert setup["values"][1][1] == pytest.approx(0.5260)
    assert hold["values"][1][1] == pytest.approx(-0.6501325)
    assert tables["setup_rising"]["fall_constraint"]["index_1"] == [0.01, 0.5]
    library = parse_liberty(liberty.library(KIT, [liberty.fragment(KIT, CELL, two_grids())], ["test library"]))
    pin = library.get_group("cell", CELL).get_group("pin", "D")
    timing = {str(t["timing_type"]).strip('"'): t for t in pin.get_groups("timing")}
    read = {name: timing[name.split()[0]].get_group(name.split()[1]) for name in TABLES}
    assert list(read["setup_rising rise_constraint"].get_array("index_1")[0]) == [0.01, 0.255, 0.5]
    assert list(read["setup_rising rise_constraint"].get_array("index_2")[0]) == [0.01, 0.5]
    assert list(read["hold_rising fall_constraint"].get_array("index_1")[0]) == [0.01, 0.5]
    assert list(read["hold_rising fall_constraint"].get_array("index_2")[0]) == [0.01, 0.1325, 0.5]
    assert read["hold_rising fall_constraint"].get_array("values")[0][1] == pytest.approx(-0.6011325)
    assert list(read["setup_rising fall_constraint"].get_array("index_1")[0]) == [0.01, 0.5]


def test_a_figure_off_its_table_grid_is_not_written():
    data = two_grids()
    # the hold fall figure at CLK 0.255 ns exists only because the setup table has that point
    constraint = data["constraints"][0]
    tables, _ = constraint_tables(constraint)
    assert 0.255 not in tables["hold_rising"]["fall_constraint"]["index_1"]
    del constraint["grids"]["hold_rising fall_constraint"]
    with pytest.raises(ModelError, match="hold_rising fall_constraint of D has no grid and no reason"):
        constraint_tables(constraint)
    constraint["left_out"] = {"hold_rising fall_constraint": ["not measured"]}
    tables, reasons = constraint_tables(constraint)
    assert "fall_constraint" not in tables["hold_rising"]
    assert reasons[("hold_rising", "fall_constraint")] == ["not measured"]


def test_table_left_out_by_the_measure_stage():
    data = measured()
    data["constraints"][0]["left_out"] = {"setup_rising rise_constraint": ["still missed after round 3"]}
    tables, reasons = constraint_tables(data["constraints"][0])
    assert "rise_constraint" not in tables["setup_rising"] and "fall_constraint" in tables["setup_rising"]
    assert reasons[("setup_rising", "rise_constraint")] == ["still missed after round 3"]
    assert "rise_constraint" in tables["hold_rising"]


def hdll_groups():
    """A clock arc split by D, and a clear arc with one group per side state, as hdll writes them."""
    index_1, index_2 = [0.01, 0.5], [0.0005, 0.01]

    def values(base):
        return [[base, base + 0.01], [base + 0.1, base + 0.11]]

    clock = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "index_1": index_1, "index_2": index_2,
             "groups": [{"timing_sense": "positive_unate", "when": "(D&RESET_B)", "sdf_cond": "D==1'b1&&RESETB==1'b1",
                         "tables": {"cell_rise": values(0.3), "rise_transition": values(0.05)}},
                        {"timing_sense": "negative_unate", "when": "(!D&RESET_B)", "sdf_cond": "D==1'b0&&RESETB==1'b1",
                         "tables": {"cell_fall": values(0.4), "fall_transition": values(0.06)}}]}
    clear = {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "index_1": index_1, "index_2": index_2,
             "groups": [{"timing_sense": "positive_unate", "when": when,
                         "tables": {"cell_fall": values(0.2 + 0.01 * n), "fall_transition": values(0.07)}}
                        for n, when in enumerate(("(!CLK&!D)", "(!CLK&D)", "(CLK&!D)", "(CLK&D)"))]}
    return [clock, clear]


def test_groups_keep_their_state_and_tables():
    text = "\n".join(line for arc in hdll_groups() for line in liberty.delay_groups(arc))
    cell = parse_liberty("library (x) {\ncell (c) {\npin (Q) {\n" + text + "\n}\n}\n}\n").get_group("cell", "c")
    timings = cell.get_group("pin", "Q").get_groups("timing")
    assert [(str(t["related_pin"]).strip('"'), str(t["timing_type"]).strip('"'), str(t["when"]).strip('"'),
             [g.group_name for g in t.groups]) for t in timings] == [
        ("CLK", "rising_edge", "(D&RESET_B)", ["cell_rise", "rise_transition"]),
        ("CLK", "rising_edge", "(!D&RESET_B)", ["cell_fall", "fall_transition"]),
        ("RESET_B", "clear", "(!CLK&!D)", ["cell_fall", "fall_transition"]),
        ("RESET_B", "clear", "(!CLK&D)", ["cell_fall", "fall_transition"]),
        ("RESET_B", "clear", "(CLK&!D)", ["cell_fall", "fall_transition"]),
        ("RESET_B", "clear", "(CLK&D)", ["cell_fall", "fall_transition"])]
    assert str(timings[0]["sdf_cond"]).strip('"') == "D==1'b1&&RESETB==1'b1"
    assert str(timings[5]["timing_sense"]).strip('"') == "positive_unate"
    assert timings[5].get_group("cell_fall").get_array("values")[1][0] == pytest.approx(0.33)


def test_group_with_no_tables_stops_the_fragment():
    arc = hdll_groups()[1]
    del arc["groups"][2]["tables"]
    with pytest.raises(liberty.LibertyError, match="clear group of Q from RESET_B has no tables"):
        liberty.delay_groups(arc)


def test_a_failed_job_leaves_out_only_the_tables_that_hold_its_point():
    # CLK 0.255 ns lies on the setup rise grid alone, so its failed job leaves the hold fall table written
    data = two_grids()
    constraint = data["constraints"][0]
    failed = next(c for c in constraint["curves"] if c["q_edge"] == "rise" and c["related_slew"] == 0.255)
    failed.clear()
    failed.update({"related_slew": 0.255, "constrained_slew": 0.01, "q_edge": "rise", "failed": "limit of 60 transients"})
    tables, reasons = constraint_tables(constraint)
    assert list(reasons) == [("setup_rising", "rise_constraint")]
    assert "fall_constraint" in tables["hold_rising"]
