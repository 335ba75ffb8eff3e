import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slipwindow import flop, kit, measure, model
from slipwindow.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
TT = "tt_025C_1v80"
SDFRTP = "sky130_fd_sc_hd__sdfrtp_1"
SCAN = "(D&!SCE) | (SCD&SCE)"
VDD = 1.8
PINS = {name: {"direction": "input"} for name in ("CLK", "D", "DE", "SCD", "SCE", "RESET_B")}
PINS["Q"] = {"direction": "output"}


def modes_of(expression, state="IQ"):
    inputs = kit.next_state_inputs(expression, PINS, state)
    return inputs, {pin: kit.modes(expression, pin, inputs, state) for pin in inputs}


# modes by hand

def test_scan_flop_modes():
    inputs, found = modes_of(SCAN)
    assert inputs == ["D", "SCE", "SCD"]
    assert found == {
        "D": [{"name": "!SCE", "fixed": {"SCE": 0}, "free": ["SCD"], "polarity": 1}],
        "SCE": [{"name": "!D&SCD", "fixed": {"D": 0, "SCD": 1}, "free": [], "polarity": 1},
                {"name": "D&!SCD", "fixed": {"D": 1, "SCD": 0}, "free": [], "polarity": -1}],
        "SCD": [{"name": "SCE", "fixed": {"SCE": 1}, "free": ["D"], "polarity": 1}],
    }


def test_enable_flop_modes_hold_the_stored_state_only_for_the_enable():
    inputs, found = modes_of("(D&DE) | (IQ&!DE)")
    assert inputs == ["D", "DE"]
    assert found["D"] == [{"name": "DE", "fixed": {"DE": 1}, "free": [], "polarity": 1}]
    assert found["DE"] == [{"name": "!D&IQ", "fixed": {"D": 0, "IQ": 1}, "free": [], "polarity": -1},
                           {"name": "D&!IQ", "fixed": {"D": 1, "IQ": 0}, "free": [], "polarity": 1}]
    info = {"storage": {"state": "IQ", "inputs": inputs, "modes": found}}
    assert [side["levels"] for side in flop.sides(info, "D")] == [{"DE": 1}]
    with pytest.raises(flop.SpiceError, match="one stored value"):
        flop.sides(info, "DE")


def test_plain_flop_has_one_mode_with_no_side_pin():
    inputs, found = modes_of("D")
    assert inputs == ["D"]
    assert found == {"D": [{"name": "", "fixed": {}, "free": [], "polarity": 1}]}
    info = {"storage": {"state": "IQ", "inputs": inputs, "modes": found}}
    assert flop.sides(info, "D") == [flop.PLAIN]


def test_held_pins_of_each_side_state():
    inputs, found = modes_of(SCAN)
    info = {"storage": {"state": "IQ", "inputs": inputs, "modes": found}}
    assert [side["levels"] for side in flop.sides(info, "D")] == [{"SCE": 0, "SCD": 0}, {"SCE": 0, "SCD": 1}]
    assert [side["levels"] for side in flop.sides(info, "SCD")] == [{"SCE": 1, "D": 0}, {"SCE": 1, "D": 1}]
    assert [side["levels"] for side in flop.sides(info, "SCE")] == [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]


def test_select_pin_curves_by_table():
    # each of SCE's tables takes one curve of each D and SCD pair, and the two differ in Q edge
    inputs, found = modes_of(SCAN)
    info = {"storage": {"state": "IQ", "inputs": inputs, "modes": found}}
    feeds = {}
    for side in flop.sides(info, "SCE"):
        for edge in ("rise", "fall"):
            q_edge = flop.q_edge_of(edge, side["polarity"])
            for kind in ("setup", "hold"):
                table = " ".join(flop.TABLES[flop.case_name(q_edge, kind, side["polarity"])])
                feeds.setdefault(table, []).append((side["state"], q_edge))
    assert feeds == {
        "setup_rising rise_constraint": [("D=0 SCD=1", "rise"), ("D=1 SCD=0", "fall")],
        "hold_rising fall_constraint": [("D=0 SCD=1", "rise"), ("D=1 SCD=0", "fall")],
        "setup_rising fall_constraint": [("D=0 SCD=1", "fall"), ("D=1 SCD=0", "rise")],
        "hold_rising rise_constraint": [("D=0 SCD=1", "fall"), ("D=1 SCD=0", "rise")],
    }


@pytest.mark.parametrize("expression, message", [
    ("(D&!SCE) | (SCD&", "operand is missing"),
    ("D & Q", "neither an input pin nor the state"),
    ("IQ", "names no input pin"),
    ("D | !D", "never changes"),
])
def test_garbled_next_state_fails(expression, message):
    with pytest.raises(KitError, match=message):
        inputs = kit.next_state_inputs(expression, PINS, "IQ")
        for pin in inputs:
            kit.modes(expression, pin, inputs, "IQ")


# side states of the arcs

def test_clock_arc_states_capture_the_edge_by_the_first_sensitive_pin():
    inputs, found = modes_of(SCAN)
    storage = {"next_state": SCAN, "inputs": inputs}
    rising = flop.capturing(storage, 1)
    assert [levels for levels, _ in rising] == [{"D": 0, "SCE": 1, "SCD": 1}, {"D": 1, "SCE": 0, "SCD": 0},
                                               {"D": 1, "SCE": 0, "SCD": 1}, {"D": 1, "SCE": 1, "SCD": 1}]
    assert [(side["pin"], side["polarity"]) for _, side in rising] == [("SCE", 1), ("D", 1), ("D", 1), ("SCD", 1)]
    assert len(flop.capturing(storage, 0)) == 4
    assert [levels for levels, _ in flop.capturing({"next_state": "D", "inputs": ["D"]}, 0)] == [{"D": 0}]


def test_clear_arc_states_and_the_storing_levels():
    inputs, found = modes_of(SCAN)
    info = {"delays": [{"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "index_1": [0.01, 1.5],
                        "index_2": [0.0005, 0.18], "tables": ["cell_fall", "fall_transition"]}],
            "storage": {"clocked_on": "CLK", "next_state": SCAN, "inputs": inputs, "inactive": {"RESET_B": 1}}}
    states = measure.arcs_of(info)[0]["states"]
    assert len(states) == 16 and states[0] == {"CLK": 0, "D": 0, "SCE": 0, "SCD": 0}
    assert states[-1] == {"CLK": 1, "D": 1, "SCE": 1, "SCD": 1}
    storage = info["storage"]
    # one pin moved, the first in order that stores a 1
    assert flop.storing(storage, {"D": 0, "SCE": 0, "SCD": 0}) == {"D": 1, "SCE": 0, "SCD": 0}
    assert flop.storing(storage, {"D": 0, "SCE": 1, "SCD": 1}) == {"D": 0, "SCE": 1, "SCD": 1}


# the worse side state

def curve(state, q_edge, edge, setup, hold, x=0.5, y=0.5):
    setup_case, hold_case = f"setup_{edge}", f"hold_{flop.other(edge)}"
    return {"related_slew": x, "constrained_slew": y, "q_edge": q_edge, "edge": edge, "state": state,
            "setup": {"case": setup_case, "weste_harris": setup},
            "hold": {"case": hold_case, "weste_harris": hold}}


def select_constraint(curves):
    grid = {"index_1": [0.5], "index_2": [0.5]}
    tables = ("setup_rising rise_constraint", "setup_rising fall_constraint", "hold_rising rise_constraint",
              "hold_rising fall_constraint")
    return {"pin": "SCE", "curves": curves, "grids": {table: grid for table in tables}, "left_out": {},
            "modes": [{"name": "!D&SCD", "fixed": {"D": 0, "SCD": 1}, "free": [], "polarity": 1},
                      {"name": "D&!SCD", "fixed": {"D": 1, "SCD": 0}, "free": [], "polarity": -1}]}


@pytest.mark.parametrize("first, second", [(100e-12, 120e-12), (120e-12, 100e-12)])
def test_each_entry_takes_the_larger_side_state(first, second):
    curves = [curve("D=0 SCD=1", "rise", "rise", first, -first), curve("D=1 SCD=0", "fall", "rise", second, -second),
              curve("D=0 SCD=1", "fall", "fall", 50e-12, 10e-12), curve("D=1 SCD=0", "rise", "fall", 50e-12, 10e-12)]
    tables, reasons = model.constraint_tables(select_constraint(curves))
    assert not reasons
    setup = tables["setup_rising"]["rise_constraint"]
    hold = tables["hold_rising"]["fall_constraint"]
    assert setup["values"] == [[pytest.approx(0.12)]]
    assert hold["values"] == [[pytest.approx(-0.1)]]
    larger = "D=0 SCD=1 Q rise" if first > second else "D=1 SCD=0 Q fall"
    smaller = "D=1 SCD=0 Q fall" if first > second else "D=0 SCD=1 Q rise"
    assert setup["set_by"] == [[[larger]]]
    assert hold["set_by"] == [[[smaller]]]
    # equal figures name both curves
    assert tables["setup_rising"]["fall_constraint"]["set_by"] == [[["D=0 SCD=1 Q fall", "D=1 SCD=0 Q rise"]]]


def test_a_side_state_with_no_figure_leaves_the_table_out():
    curves = [curve("D=0 SCD=1", "rise", "rise", 100e-12, -50e-12), curve("D=1 SCD=0", "fall", "rise", None, -40e-12),
              curve("D=0 SCD=1", "fall", "fall", 50e-12, 10e-12), curve("D=1 SCD=0", "rise", "fall", 50e-12, 10e-12)]
    curves[1]["setup"]["missed"] = {"weste_harris": "not met in the window"}
    tables, reasons = model.constraint_tables(select_constraint(curves))
    assert "rise_constraint" not in tables["setup_rising"]
    assert reasons[("setup_rising", "rise_constraint")] == ["CLK 0.5 ns, SCE 0.5 ns D=1 SCD=0: not met in the window"]
    assert tables["hold_rising"]["fall_constraint"]["values"] == [[pytest.approx(-0.04)]]


def test_a_missed_push_out_leaves_no_table_out():
    curves = [curve("D=0 SCD=1", "rise", "rise", 100e-12, -50e-12), curve("D=1 SCD=0", "fall", "rise", 90e-12, -40e-12),
              curve("D=0 SCD=1", "fall", "fall", 50e-12, 10e-12), curve("D=1 SCD=0", "rise", "fall", 50e-12, 10e-12)]
    curves[1]["setup"].update(pushout=None, missed={"pushout": "not met in the window"})
    tables, reasons = model.constraint_tables(select_constraint(curves))
    assert not reasons and tables["setup_rising"]["rise_constraint"]["values"] == [[pytest.approx(0.1)]]


def test_three_side_states_of_two_pins_leave_no_pin_free():
    # side states 00, 10 and 01 of (A, B) but not 11: neither A nor B is free, and each state is its own mode
    pins = {name: {"direction": "input"} for name in ("C", "A", "B")}
    expression = "C ^ (A & B)"
    inputs = kit.next_state_inputs(expression, pins)
    found = kit.modes(expression, "C", inputs)
    assert [mode["fixed"] for mode in found] == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    found = kit.modes("(C & !(A & B))", "C", kit.next_state_inputs("(C & !(A & B))", pins))
    assert [(mode["fixed"], mode["free"]) for mode in found] == [({"A": 0, "B": 0}, []), ({"A": 0, "B": 1}, []),
                                                                 ({"A": 1, "B": 0}, [])]


def test_a_missing_side_state_is_an_error():
    curves = [curve("D=0 SCD=1", "rise", "rise", 100e-12, -50e-12),
              curve("D=0 SCD=1", "fall", "fall", 50e-12, 10e-12), curve("D=1 SCD=0", "rise", "fall", 50e-12, 10e-12)]
    with pytest.raises(model.ModelError, match="no curve of D=1 SCD=0"):
        model.constraint_tables(select_constraint(curves))


def test_a_case_that_does_not_follow_from_the_edge_is_an_error():
    wrong = curve("D=1 SCD=0", "fall", "rise", 100e-12, -50e-12)
    wrong["setup"]["case"] = "setup_fall"
    with pytest.raises(model.ModelError, match="does not follow"):
        model.constraint_tables(select_constraint([wrong]))


# screening of the free pin's levels

PAIRS = [(x, y) for x in (0.01, 0.5, 1.5) for y in (0.01, 0.5, 1.5)]
D_SIDES = [{"pin": "D", "mode": "!SCE", "levels": {"SCE": 0, "SCD": level}, "polarity": 1,
            "state": f"SCE=0 SCD={level}", "free": ["SCD"]} for level in (0, 1)]


def screen_results(shift, at=(1.5, 1.5), figure=("hold", "pushout"), failed=False):
    results = {}
    for edge in ("rise", "fall"):
        for x, y in PAIRS:
            for side in D_SIDES:
                figures = {kind: {name: 100e-12 + 1e-12 * k for k, name in enumerate(("weste_harris", "pushout", "pass_fail"))}
                           for kind in ("setup", "hold")}
                if side["levels"]["SCD"] == 1 and (x, y) == at and edge == "fall":
                    figures[figure[0]][figure[1]] += shift
                result = {"state": side["state"], **figures}
                if failed and side["levels"]["SCD"] == 1 and (x, y) == at and edge == "fall":
                    result = {"state": side["state"], "failed": "no bracket"}
                results[((edge, "D", side["state"]), x, y)] = result
    return results


@pytest.mark.parametrize("shift", [0.5e-12, -0.5e-12])
def test_levels_just_inside_agree(shift):
    found = measure.screen(screen_results(shift), D_SIDES, PAIRS)
    assert found["agree"] and found["largest_ps"] == pytest.approx(0.5)
    assert [side["state"] for side in measure.chosen(D_SIDES, found["agree"])] == ["SCE=0 SCD=0"]


@pytest.mark.parametrize("shift", [0.501e-12, -0.501e-12])
def test_levels_just_past_disagree(shift):
    found = measure.screen(screen_results(shift), D_SIDES, PAIRS)
    assert not found["agree"]
    assert "hold pushout differs by 0.501 ps" in found["reason"] and "fall CLK 1.5 ns, D 1.5 ns" in found["reason"]
    assert [side["state"] for side in measure.chosen(D_SIDES, found["agree"])] == ["SCE=0 SCD=0", "SCE=0 SCD=1"]


def test_a_failed_level_or_a_figure_at_one_level_only_disagrees():
    assert not measure.screen(screen_results(0.0, failed=True), D_SIDES, PAIRS)["agree"]
    results = screen_results(0.0)
    results[(("rise", "D", "SCE=0 SCD=1"), 0.5, 0.5)]["setup"]["weste_harris"] = None
    found = measure.screen(results, D_SIDES, PAIRS)
    assert not found["agree"] and "measured at one level only" in found["reason"]


# held pins

def held_wave(level, stray):
    time = np.linspace(0, 4e-9, 4001)
    return {"time": time, "v(sce)": np.interp(time, [0, 1e-9, 1.1e-9, 4e-9], [level * VDD, level * VDD, level * VDD + stray,
                                                                            level * VDD])}


@pytest.mark.parametrize("stray, fails", [(0.179, False), (0.181, True), (-0.181, True)])
def test_held_pin_just_inside_and_past_ten_percent(stray, fails):
    bench = type("Held", (), {"vdd": VDD, "controls": []})()
    level = 0 if stray > 0 else 1
    if fails:
        with pytest.raises(flop.SpiceError, match="SCE left its side level"):
            flop.held(bench, held_wave(level, stray), {"sce": level})
    else:
        flop.held(bench, held_wave(level, stray), {"sce": level})


# the scan flop in ngspice; libngspice allows one session per process, so the bench runs in a
# process of its own

BENCH = """
import json, sys
from pathlib import Path
from slipwindow import flop, kit

folder = Path(sys.argv[1])
result = kit.run("hd", "tt_025C_1v80", ["sky130_fd_sc_hd__sdfrtp_1"], out_root=folder / "kit")
info = result["cells"]["sky130_fd_sc_hd__sdfrtp_1"]
bench = flop.Bench(result, "sky130_fd_sc_hd__sdfrtp_1", folder / "run", 2e-12)
found = {"netlist": info["netlist"], "models": result["models"], "ports": info["ports"]}

# SCE held high while the side state of D asks for it low
side = flop.sides(info, "D")[0]
stimulus = bench.stimulus(0.5, 0.5, flop.CASES["rise"]["setup"], bench.delay_load, side=side)
prefix = next(source for pin, _, source in bench.sources if pin == "SCE")
stimulus["data"].update({prefix + stage: 1.0 for stage in "abc"})
wave = bench.run(stimulus, 0.3e-9, bench.window["settle"])
try:
    flop.outcome(bench, stimulus, wave, True, hold=False)
    found["wrong_level"] = "passed"
except flop.SpiceError as error:
    found["wrong_level"] = str(error)

# SCE rising with D high and SCD low
side = next(side for side in flop.sides(info, "SCE") if side["levels"] == {"D": 1, "SCD": 0})
q_edge = flop.q_edge_of("rise", side["polarity"])
stimulus = bench.stimulus(0.5, 0.5, flop.CASES[q_edge]["setup"], bench.delay_load, side=side)
wave = bench.run(stimulus, 0.3e-9, bench.window["settle"])
tcq, captured = flop.outcome(bench, stimulus, wave, q_edge == "rise", hold=False)
found.update(q_edge=q_edge, case=flop.case_name(q_edge, "setup", side["polarity"]), tcq=float(tcq), captured=bool(captured))
print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def scan(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scan")
    done = subprocess.run([sys.executable, "-c", BENCH, str(folder)], capture_output=True, text=True, timeout=900,
                          cwd=ROOT)
    assert done.returncode == 0, done.stderr[-3000:]
    return json.loads(done.stdout.strip().splitlines()[-1]), folder


def test_select_pin_at_the_wrong_level_fails_the_point(scan):
    found, _ = scan
    assert "SCE left its side level 0" in found["wrong_level"]


HAND_DECK = """* sdfrtp_1: SCE rises 300 ps before CLK with D high and SCD low, so Q falls
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17
vpwr vpwr 0 1.8
vreset reset_b 0 1.8
vd d 0 1.8
vscd scd 0 0
* the first clock pulse stores D (SCE low); the second edge crosses 0.9 V at 3 ns with a
* 0.8333 ns ramp (0.5 ns between 20 % and 80 %)
vclk clk 0 pwl(0 0 50p 0 70p 1.8 570p 1.8 590p 0 2.583333n 0 3.416667n 1.8)
* SCE crosses 0.9 V at 2.7 ns with the same ramp
vsce sce 0 pwl(0 0 2.283333n 0 3.116667n 1.8)
xdut clk d reset_b scd sce 0 0 vpwr vpwr q sky130_fd_sc_hd__sdfrtp_1
cload q 0 0.5f
.tran 2p 5n 0 2p
.meas tran tclk when v(clk)=0.9 rise=2
.meas tran tq when v(q)=0.9 fall=1
.meas tran qend find v(q) at=4.9n
.end
"""


def test_select_pin_case_against_a_deck_written_by_hand(scan):
    found, folder = scan
    assert found["ports"][:10] == ["CLK", "D", "RESET_B", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    deck = folder / "hand.sp"
    deck.write_text(HAND_DECK.format(models=found["models"], netlist=found["netlist"]))
    output = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=600).stdout
    values = {name: float(value) for name, value in re.findall(r"^(tclk|tq|qend)\s*=\s*([-+0-9.eE]+)", output, re.M)}
    assert set(values) == {"tclk", "tq", "qend"}, output[-2000:]
    assert values["qend"] < 0.1 * VDD
    assert found["q_edge"] == "fall" and found["case"] == "setup_rise" and found["captured"]
    assert found["tcq"] == pytest.approx(values["tq"] - values["tclk"], abs=0.5e-12)
