import os
import re
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from slipwindow import flop, kit, measure

TT = "tt_025C_1v80"
CELL = "sky130_fd_sc_hdll__dfrtp_4"
VDD = 1.8


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset")
    result = kit.run("hdll", TT, [CELL], out_root=folder / "kit")
    return flop.Bench(result, CELL, folder / "run", 2e-12), result, folder


# the asynchronous pin's level

def reset_wave(low):
    time = np.linspace(0, 4e-9, 4001)
    reset = np.interp(time, [0, 1e-9, 1.1e-9, 1.2e-9, 4e-9], [VDD, VDD, low, VDD, VDD])
    return {"time": time, "v(reset_b)": reset}


@pytest.mark.parametrize("low, fails", [(0.905 * VDD, False), (0.895 * VDD, True)])
def test_dip_just_inside_and_past_ten_percent(low, fails):
    held = SimpleNamespace(vdd=VDD, controls=[("RESET_B", "reset_b", "c0", 1)])
    if fails:
        with pytest.raises(flop.SpiceError, match="RESET_B left its inactive level"):
            flop.held(held, reset_wave(low))
    else:
        flop.held(held, reset_wave(low))


def test_deck_of_a_cell_without_clear_is_unchanged(bench):
    _, result, _ = bench
    info = dict(result["cells"][CELL], storage={"kind": "ff", "inactive": {}})
    text = flop.render(dict(result, cells={CELL: info}), CELL, 0.0005)
    assert ".save v(clk) v(q) i(vd) i(vclk)\n" in text
    assert "c0t" not in text and "vreset_b" not in text


def test_deck_holds_reset_high(bench):
    _, result, _ = bench
    text = flop.render(result, CELL, 0.0005)
    assert re.search(r"^vreset_b reset_b 0 pwl\(0 \{vdd\} ", text, re.M)
    assert ".save v(clk) v(q) i(vd) i(vclk) v(reset_b) i(vreset_b)" in text


# real transients

def test_reset_low_during_capture_fails_the_point(bench, monkeypatch):
    b, _, _ = bench
    original = flop.Bench.stimulus

    def reset_low(self, *args, **kwargs):
        stimulus = original(self, *args, **kwargs)
        # RESET_B falls as the capturing edge may come, and stays low
        stimulus["controls"].update(c0t=stimulus["earliest"] - 0.2e-9, c0b=2.0)
        return stimulus

    monkeypatch.setattr(flop.Bench, "stimulus", reset_low)
    monkeypatch.setattr(measure, "_bench", b)
    result = measure._constraint(0.5, 0.5, "rise", flop.PLAIN, {}, 60, True)
    assert "RESET_B left its inactive level" in result["failed"]


def test_clear_arc_against_a_plain_deck(bench):
    """Delay and transition of RESET_B to Q at one point, against a deck written out by hand:
    RESET_B's 0.5 ns slew is a 0.625 ns ramp in hdll (derate 0.75, 20 to 80 %)."""
    b, result, folder = bench
    load = 0.0137291
    [found] = flop.clear_point(b, "RESET_B", 0.5, load, [{"CLK": 0, "D": 1}])
    assert found["q_edge"] == "fall"

    netlist = result["cells"][CELL]["netlist"]
    deck = f"""* RESET_B to Q of {CELL}, written out by hand
.lib "{result['models']}" tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
vpwr vpwr 0 1.8
vclk clk 0 pwl(0 0 0.1n 0 0.12n 1.8 0.62n 1.8 0.64n 0)
vd d 0 1.8
vreset reset_b 0 pwl(0 1.8 3n 1.8 3.625n 0)
xdut clk d reset_b 0 0 vpwr vpwr q {CELL}
cload q 0 {load}p
.control
tran 1p 6n 0 2p
meas tran delay trig v(reset_b) val=0.9 fall=1 targ v(q) val=0.9 fall=1
meas tran upper when v(q)=1.44 fall=1
meas tran lower when v(q)=0.36 fall=1
let slew = (lower - upper) / 0.75
print delay slew
.endc
.end
"""
    (folder / "plain.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    output = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1")).stdout
    delay = float(re.search(r"^delay\s*=\s*(\S+)", output, re.M).group(1)) * 1e9
    slew = float(re.search(r"^slew\s*=\s*(\S+)", output, re.M).group(1)) * 1e9
    print(f"clear at 0.5 ns, {load} pF: bench {found['delay']:.5f} ns, {found['transition']:.5f} ns; plain deck {delay:.5f} ns, {slew:.5f} ns")
    assert found["delay"] == pytest.approx(delay, abs=0.001)
    assert found["transition"] == pytest.approx(slew, rel=0.01)


def test_clear_of_a_pin_the_bench_does_not_drive_fails():
    bench = SimpleNamespace(controls=[], storage={"clocked_on": "CLK", "next_state": "D"})
    with pytest.raises(flop.SpiceError, match="SET_B is not an asynchronous pin"):
        flop.clear_stimulus(bench, "SET_B", 0.5, 0.001, {"CLK": 0, "D": 1})
