import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from directrun import library, sweep

cases = Path(__file__).parent / "cases" / "directrun"
scan = cases / "sdfrtp.lib"
sdfrtp = "sky130_fd_sc_hd__sdfrtp_1"
tt = "tt_025C_1v80"
ps = 1e-12


def scan_job(folder, netlist, models, head, related, constrained, edge, levels):
    root = library.parse(scan)
    electrical = library.electrical(root, sdfrtp, "CLK", tt)
    _, states = library.next_state(root, sdfrtp)
    state = next(state for state in states["D"] if state.levels == levels)
    held = {pin.pin: electrical.voltage(pin.level) for pin in library.held(root, sdfrtp)}
    held.update({pin: electrical.voltage("high" if level else "low") for pin, level in levels.items()})
    return sweep.Job(
        name="deck", folder=str(folder), cell=sdfrtp, corner=tt, models=str(models), section="tt",
        netlist=str(netlist), temperature=electrical.temperature, supplies=electrical.supplies,
        power=electrical.power, ground=electrical.ground, related_pin="CLK", pin="D", output=electrical.output,
        load=electrical.load, related_slew=related, constrained_slew=constrained, q_edge=state.q_edge(edge),
        clock_ramp=head.ramp(related, "rise"), data_ramps={name: head.ramp(constrained, name) for name in ("rise", "fall")},
        input_threshold=head.input_threshold, output_threshold=head.output_threshold, held=held, levels=levels,
        edge=edge)


def deck_value(deck, name):
    return float(re.search(rf"^let {name} = (\S+)$", deck, re.MULTILINE).group(1))


def deck_values(deck, name):
    return [float(value) for value in re.findall(r"\(([^)]+)\)",
                                                 re.search(rf"^compose {name} values (.+)$", deck, re.MULTILINE).group(1))]


def samples_of(folder, curve):
    curves, errors = sweep.parse((Path(folder) / "ngspice.out").read_text(), "rise")
    return curves[curve].samples, errors


# stop and x through $&

def resistor_job(tmp_path):
    """A setup curve alone of a made-up cell whose Q is a resistor to ground, with its model library."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    models = tmp_path / "models.spice"
    models.write_text(".lib tt\n.endl tt\n")
    netlist = tmp_path / "scan.spice"
    netlist.write_text(f".subckt {sdfrtp} CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q\nR0 Q VGND 1k\n.ends\n")
    head = library.Header.of(library.judged_header(library.parse(scan)), scan)
    work = scan_job(tmp_path / "run", netlist, models, head, 0.5, 1.0, "rise", {"SCE": 0, "SCD": 0})
    work.runs = (True, False)
    return work, models


def test_stop_and_x_reach_the_transient_whole(tmp_path):
    """Five transients of a made-up cell at x near 1.2 ns, where $& keeps steps of 0.01 ps and would
    move every sample by 0.0049 ps."""
    work, models = resistor_job(tmp_path)
    window = sweep.Window(centre=1234.5649 * ps, half=2 * ps, step=1 * ps)
    work.windows = (window, None)
    sweep.run(work)

    # meas hands its result over with seven digits, so a crossing near 3 ns is known to 0.0005 ps
    samples, errors = samples_of(work.folder, 0)
    assert errors == []
    assert len(samples) == window.count
    x = np.array([sample["clockcross"] - sample["datacross"] for sample in samples])
    assert np.max(np.abs(x - (window.low + np.arange(window.count) * window.step))) < 0.002 * ps
    assert np.max(np.abs(np.diff(x) - window.step)) < 0.002 * ps
    for sample in samples:
        assert sample["tstop"] / ps == pytest.approx(round(sample["tstop"] / ps), abs=1e-6)
        assert sample["tlast"] == sample["tstop"]


# the transient that stopped 6e-18 s short

def kit_spice():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the sky130 kit cannot be found"
    netlists = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    models = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert netlists.is_file() and models.is_file(), "the sky130 kit is not installed"
    return netlists, models


@pytest.mark.slow
def test_hold_sample_that_stopped_short_gets_its_figure(tmp_path):
    """D of sdfrtp_1 at CLK 0.3775 ns and D 0.19375 ns with SCE=0 and SCD=0, hold of the fall setup
    edge: with the stop written by $& as 2.78071 ns, the sample at x = -78.25 ps stopped with
    "timestep too small" 6e-18 s short of it, and the old completion test took it as done."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    netlists, models = kit_spice()
    _, _, head = library.kit_header("hd", tt)
    work = scan_job(tmp_path, netlists, models, head, 0.3775, 0.19375, "fall", {"SCE": 0, "SCD": 0})

    # the stop of the sample from the deck's own timeline
    x = -78.25 * ps
    deck = sweep.render(work)
    ramp, fraction = deck_values(deck, "ramps")[1], deck_values(deck, "fractions")[1]
    stop = deck_value(deck, "tc") + x - fraction * ramp + ramp + deck_value(deck, "settle")
    assert stop == pytest.approx(2.780708333e-9, abs=1e-18)

    work.windows = (sweep.Window(centre=195 * ps, half=8 * ps, step=1 * ps),
                    sweep.Window(centre=x, half=8 * ps, step=2 * ps))
    result = sweep.run(work)
    hold = result["hold"]
    assert result["setup"]["failed"] == [] and hold["failed"] == [], result
    assert hold["case"] == "hold_rise" and hold["transients"] == 9
    assert -90 * ps < hold["weste_harris"] < -66 * ps
    assert hold["crossing_slope"] < 0

    samples, errors = samples_of(work.folder, 1)
    assert errors == []
    sample = next(sample for sample in samples if abs(sample["x"] - x) < 1e-3 * ps)
    assert sample["tstop"] == pytest.approx(math.ceil(stop / ps) * ps, abs=1e-21)
    assert sample["tlast"] == sample["tstop"]


def test_a_job_with_the_same_deck_reads_its_log_again(tmp_path, monkeypatch):
    work, models = resistor_job(tmp_path)
    work.windows = (sweep.Window(centre=100 * ps, half=1 * ps, step=1 * ps), None)
    first = sweep.run(work)
    assert not first["reused"] and first["cpu_seconds"] > 0

    # the same deck reads the log again; a changed window or model library simulates
    started = []
    popen = sweep.subprocess.Popen
    monkeypatch.setattr(sweep.subprocess, "Popen", lambda *arguments, **options: started.append(1) or popen(*arguments, **options))
    again = sweep.run(work)
    assert again["reused"] and again["cpu_seconds"] == 0 and not started
    assert again["setup"]["trace"] == first["setup"]["trace"]
    work.windows = (sweep.Window(centre=101 * ps, half=1 * ps, step=1 * ps), None)
    assert not sweep.run(work)["reused"] and len(started) == 1
    models.write_text(".lib tt\n* changed\n.endl tt\n")
    assert not sweep.run(work)["reused"] and len(started) == 2
