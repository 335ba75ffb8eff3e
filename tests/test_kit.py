import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from slipwindow import kit
from slipwindow.kit import KitError

CASES = Path(__file__).parent / "cases" / "kit"
FIXTURES = Path(__file__).parent / "fixtures" / "kit"
TT = "tt_025C_1v80"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hdll__dfrtp_4"
SDFRTP = "sky130_fd_sc_hdll__sdfrtp_1"
SLEWS = [0.01, 0.5, 1.5]


@pytest.fixture(scope="module")
def hd_header():
    return kit.read_header("hd", TT)


@pytest.fixture(scope="module")
def hdll_header():
    return kit.read_header("hdll", TT)


def devices(path):
    return [line.split() for line in Path(path).read_text().splitlines() if line.startswith("X")]


# stimulus

def test_ramp_hd(hd_header):
    assert kit.ramp_time(hd_header, 0.5, "rise") == pytest.approx(0.8333, abs=1e-4)
    assert kit.measured_slew(hd_header, 0.5, "rise") == pytest.approx(0.5)


def test_ramp_hdll(hdll_header):
    assert kit.ramp_time(hdll_header, 0.5, "fall") == pytest.approx(0.625)
    assert kit.measured_slew(hdll_header, 0.375, "fall") == pytest.approx(0.5)


# header

def test_hd_header(hd_header):
    assert hd_header["slew_derate_from_library"] == 1.0
    assert hd_header["driver_model"] == "ramp"
    for edge in kit.EDGES:
        assert hd_header[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert hd_header[f"slew_upper_threshold_pct_{edge}"] == 80.0
        assert hd_header[f"input_threshold_pct_{edge}"] == 50.0
        assert hd_header[f"output_threshold_pct_{edge}"] == 50.0
    assert hd_header["time_unit"] == "1ns"
    assert hd_header["capacitive_load_unit"] == [1.0, "pf"]
    assert hd_header["operating_conditions"] == {
        "name": TT, "process": 1.0, "voltage": 1.8, "temperature": 25.0, "tree_type": "balanced_tree"}
    assert ["VPWR", 1.8] in hd_header["voltage_map"]


def test_hdll_header(hdll_header):
    assert hdll_header["slew_derate_from_library"] == 0.75
    assert hdll_header["driver_model"] == "snps_predriver"
    assert hdll_header["voltage_map"][0] == ["VPWR", 1.8]


# cells

def test_dfxtp_indices():
    cell = kit.read_cell("hd", TT, DFXTP)
    assert cell["area"] == pytest.approx(20.0192)
    assert list(cell["pins"]) == ["CLK", "D", "Q"]
    assert cell["pins"]["CLK"]["clock"] is True
    assert cell["pins"]["Q"]["function"] == "IQ"

    assert [entry["timing_type"] for entry in cell["constraints"]] == ["setup_rising", "hold_rising"]
    for entry in cell["constraints"]:
        assert (entry["pin"], entry["related_pin"]) == ("D", "CLK")
        assert entry["index_1"] == SLEWS and entry["index_2"] == SLEWS

    [delay] = cell["delays"]
    assert (delay["related_pin"], delay["timing_type"], delay["timing_sense"]) == ("CLK", "rising_edge", "non_unate")
    assert len(delay["index_1"]) == 7 and len(delay["index_2"]) == 7
    assert delay["index_1"][0] == 0.01 and delay["index_2"][0] == 0.0005

    assert cell["groups"].lstrip().startswith('ff ("IQ","IQ_N")')
    assert cell["groups"].count("pg_pin (") == 4
    assert "values" not in json.dumps(cell)


def test_hdll_groups_by_state():
    cell = kit.read_cell("hdll", TT, DFRTP)
    groups = [(entry["related_pin"], entry["timing_type"], entry["timing_sense"], entry.get("when"), entry["tables"])
              for entry in cell["delays"]]
    assert groups == [
        ("CLK", "rising_edge", "positive_unate", "(D&RESET_B)", ["cell_rise", "rise_transition"]),
        ("CLK", "rising_edge", "negative_unate", "(!D&RESET_B)", ["cell_fall", "fall_transition"]),
        ("RESET_B", "clear", "positive_unate", "(!CLK&!D)", ["cell_fall", "fall_transition"]),
        ("RESET_B", "clear", "positive_unate", "(!CLK&D)", ["cell_fall", "fall_transition"]),
        ("RESET_B", "clear", "positive_unate", "(CLK&!D)", ["cell_fall", "fall_transition"]),
        ("RESET_B", "clear", "positive_unate", "(CLK&D)", ["cell_fall", "fall_transition"])]
    assert [entry["timing_type"] for entry in cell["constraints"]] == ["setup_rising", "hold_rising"]
    assert cell["storage"] == {"kind": "ff", "state": "IQ", "clocked_on": "CLK", "next_state": "D", "inactive": {"RESET_B": 1},
                               "inputs": ["D"], "modes": {"D": [{"name": "", "fixed": {}, "free": [], "polarity": 1}]}}


def test_hdll_sdfrtp_groups_by_state():
    cell = kit.read_cell("hdll", TT, SDFRTP)
    clocked = [(entry["timing_sense"], entry["when"], entry["tables"]) for entry in cell["delays"]
               if entry["related_pin"] == "CLK"]
    assert clocked == [
        ("positive_unate", "(!D&RESET_B&SCD&SCE)", ["cell_rise", "rise_transition"]),
        ("positive_unate", "(D&RESET_B&!SCD&!SCE)", ["cell_rise", "rise_transition"]),
        ("positive_unate", "(D&RESET_B&SCD&!SCE)", ["cell_rise", "rise_transition"]),
        ("positive_unate", "(D&RESET_B&SCD&SCE)", ["cell_rise", "rise_transition"]),
        ("negative_unate", "(!D&RESET_B&!SCD&!SCE)", ["cell_fall", "fall_transition"]),
        ("negative_unate", "(!D&RESET_B&!SCD&SCE)", ["cell_fall", "fall_transition"]),
        ("negative_unate", "(!D&RESET_B&SCD&!SCE)", ["cell_fall", "fall_transition"]),
        ("negative_unate", "(D&RESET_B&!SCD&SCE)", ["cell_fall", "fall_transition"])]
    # every state of D, SCD and SCE under each CLK level, one clear group each
    clears = [entry["when"] for entry in cell["delays"] if entry["related_pin"] == "RESET_B"]
    assert len(clears) == len(set(clears)) == 16
    assert [(entry["pin"], entry["timing_type"]) for entry in cell["constraints"]] == [
        (pin, kind) for pin in ("D", "SCD", "SCE") for kind in ("setup_rising", "hold_rising")]
    assert all("when" not in entry for entry in cell["constraints"])
    storage = cell["storage"]
    assert storage["inactive"] == {"RESET_B": 1}
    assert storage["next_state"] == "(D&!SCE) | (SCD&SCE)"
    assert storage["modes"] == {
        "D": [{"name": "!SCE", "fixed": {"SCE": 0}, "free": ["SCD"], "polarity": 1}],
        "SCE": [{"name": "!D&SCD", "fixed": {"D": 0, "SCD": 1}, "free": [], "polarity": 1},
                {"name": "D&!SCD", "fixed": {"D": 1, "SCD": 0}, "free": [], "polarity": -1}],
        "SCD": [{"name": "SCE", "fixed": {"SCE": 1}, "free": ["D"], "polarity": 1}]}


def test_hd_dfrtp_groups():
    cell = kit.read_cell("hd", TT, "sky130_fd_sc_hd__dfrtp_4")
    groups = [(entry["related_pin"], entry["timing_type"], entry["timing_sense"], entry.get("when"), entry["tables"])
              for entry in cell["delays"]]
    assert groups == [
        ("CLK", "rising_edge", "non_unate", None, ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]),
        ("RESET_B", "clear", "positive_unate", None, ["cell_fall", "fall_transition"])]
    assert cell["storage"]["inactive"] == {"RESET_B": 1}


# boolean expressions

@pytest.mark.parametrize("expression, levels, expected", [
    ("(D&RESET_B)", {"D": 1, "RESET_B": 1}, True),
    ("(!D&RESET_B)", {"D": 1, "RESET_B": 1}, False),
    ("(!CLK&!D)", {"CLK": 0, "D": 0}, True),
    ("CLK D", {"CLK": 1, "D": 0}, False),
    ("A' + B", {"A": 1, "B": 0}, False),
    ("A' + B", {"A": 0, "B": 0}, True),
    ("A ^ B", {"A": 1, "B": 0}, True),
    ("!(A | B)", {"A": 0, "B": 0}, True),
])
def test_holds(expression, levels, expected):
    assert kit.holds(expression, levels) is expected


@pytest.mark.parametrize("expression, message", [
    ("(A", "not closed"), ("A &", "operand is missing"), ("A # B", "not a Liberty operator"),
    ("C", "no level is given for C"), ("A B)", "unexpected"),
])
def test_holds_garbled(expression, message):
    with pytest.raises(KitError, match=message):
        kit.holds(expression, {"A": 1, "B": 1})


@pytest.mark.parametrize("expression, expected", [
    ("!RESET_B", ("RESET_B", 1)), ("SET_B'", ("SET_B", 1)), ("RESET", ("RESET", 0)),
])
def test_inactive_level(expression, expected):
    assert kit.inactive_level(expression) == expected


def test_inactive_level_garbled():
    with pytest.raises(KitError, match="not one pin"):
        kit.inactive_level("!A & !B")


def test_table_indices():
    with pytest.raises(KitError, match="different indices"):
        kit.read_cell("hd", TT, "skewed_inv", liberty=CASES / "tables.lib")
    with pytest.raises(KitError, match="index_1 is missing"):
        kit.read_cell("hd", TT, "template_flop", liberty=CASES / "tables.lib")


# netlists

def test_hd_netlist(tmp_path):
    out = tmp_path / f"{DFXTP}.spice"
    ports = kit.extract_netlist("hd", DFXTP, out)
    assert ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert len(devices(out)) == 24
    assert out.read_text() in kit.netlist_path("hd").read_text()


def test_hdll_conversion(tmp_path):
    out = tmp_path / f"{DFRTP}.spice"
    ports = kit.extract_netlist("hdll", DFRTP, out)
    assert ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]

    cdl = kit.netlist_path("hdll").read_text()
    block = re.search(rf"^\.SUBCKT {DFRTP} .*?^\.ENDS", cdl, re.M | re.S).group()
    converted = devices(out)
    assert len(converted) == len(re.findall(r"^M", block, re.M))
    text = out.read_text()
    assert "$" not in text and "PININFO" not in text
    assert not re.search(r"sky130_fd_pr__nfet_01v8 w=0\.36 ", text)
    assert sum(device[5] == "sky130_fd_pr__special_nfet_01v8" for device in converted) == 4
    assert sum("m=4" in device for device in converted) == 2


def cdl_devices(block):
    """Name, nodes, model, width, length and multiplier of each device of a CDL subckt."""
    lines = []
    for line in block.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.startswith("M"):
            lines.append(line)
    found = {}
    for line in lines:
        words = line.split()
        values = dict(word.split("=") for word in words[6:])
        found[words[0]] = (words[1:5], words[5], float(values["w"]), float(values["l"]),
                           int(values["m"]) * int(values["mult"]))
    return found


@pytest.mark.parametrize("cell", [DFRTP, SDFRTP])
def test_hdll_conversion_keeps_every_device(tmp_path, cell):
    out = tmp_path / f"{cell}.spice"
    kit.extract_netlist("hdll", cell, out)
    block = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", kit.netlist_path("hdll").read_text(), re.M | re.S).group()
    expected = cdl_devices(block)

    converted = {}
    for device in devices(out):
        values = dict(word.split("=") for word in device[6:])
        converted[device[0].removeprefix("X")] = (device[1:5], device[5].removeprefix("sky130_fd_pr__"),
                                                  float(values["w"]), float(values["l"]), int(values.get("m", 1)))
    assert sorted(converted) == sorted(expected)

    # the four 0.36 um pass devices are the only change
    changed = sorted(name for name in expected if converted[name] != expected[name])
    assert changed == ["MI4", "MI42", "MI649", "MI655"]
    for name in changed:
        nodes, model, width, length, multiplier = expected[name]
        assert (model, width) == ("nfet_01v8", 0.36)
        assert converted[name] == (nodes, "special_nfet_01v8", width, length, multiplier)


def test_hdll_model_bins(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    cells = {}
    sizes = set()
    for cell in (DFRTP, SDFRTP):
        netlist = tmp_path / f"{cell}.spice"
        cells[cell] = kit.extract_netlist("hdll", cell, netlist)
        sizes |= {(device[5], device[6], device[7]) for device in devices(netlist)}

    deck = ["* model bins of the converted hdll netlists",
            f'.lib "{kit.models_path()}" tt', ".temp 25", "vdd vdd 0 1.8"]
    for number, (model, width, length) in enumerate(sorted(sizes)):
        bias = "0 0 vdd vdd" if "pfet" in model else "vdd vdd 0 0"
        deck.append(f"x{number} {bias} {model} {width} {length}")
    for number, (cell, ports) in enumerate(cells.items()):
        deck.append(f'.include "{tmp_path / (cell + ".spice")}"')
        nodes = ["vdd" if port in ("VPWR", "VPB") else f"q{number}" if port == "Q" else "0" for port in ports]
        deck.append(f"xcell{number} {' '.join(nodes)} {cell}")
    deck += [".control", "op", "print v(q0) v(q1)", ".endc", ".end"]
    (tmp_path / "bins.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    result = subprocess.run(["ngspice", "-b", "bins.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert "could not find a valid modelname" not in output
    assert re.search(r"^v\(q0\) = ", output, re.M), output[-2000:]


# stage

def test_run(tmp_path):
    result = kit.run("hd", TT, [DFXTP], out_root=tmp_path)
    written = json.loads((tmp_path / "hd" / f"{TT}.json").read_text())
    assert written == result
    assert list(written) == ["kit", "corner", "library", "liberty", "process", "vdd", "temp", "models",
                             "header", "cells"]
    assert (written["library"], written["process"], written["vdd"], written["temp"]) == (
        f"sky130_fd_sc_hd__{TT}", "tt", 1.8, 25.0)
    cell = written["cells"][DFXTP]
    assert list(cell) == ["area", "netlist", "ports", "groups", "pins", "storage", "constraints", "delays"]
    assert Path(cell["netlist"]).read_text().startswith(f".subckt {DFXTP} ")


# errors

@pytest.mark.parametrize("call", [
    lambda out: kit.read_header("nokit", TT),
    lambda out: kit.read_cell("nokit", TT, DFXTP),
    lambda out: kit.extract_netlist("nokit", DFXTP, out / "x.spice"),
    lambda out: kit.run("nokit", TT, [DFXTP], out_root=out),
])
def test_unknown_kit(call, tmp_path):
    with pytest.raises(KitError, match="nokit"):
        call(tmp_path)


def test_truncated_liberty(tmp_path):
    truncated = FIXTURES / "truncated.lib"
    with pytest.raises(KitError, match="truncated"):
        kit.read_header("hd", TT, liberty=truncated)
    with pytest.raises(KitError, match="truncated"):
        kit.read_cell("hd", TT, "sky130_fd_sc_hd__a2111o_1", liberty=truncated)

    inside = tmp_path / "inside.lib"
    inside.write_text("".join(truncated.read_text().splitlines(keepends=True)[:100]))
    with pytest.raises(KitError, match="truncated"):
        kit.read_header("hd", TT, liberty=inside)


def test_missing_derate():
    with pytest.raises(KitError, match="slew_derate_from_library is missing"):
        kit.read_header("hd", TT, liberty=CASES / "no_derate.lib")


def test_missing_cell(tmp_path):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell"):
        kit.extract_netlist("hd", "sky130_fd_sc_hd__nocell", tmp_path / "x.spice")
    with pytest.raises(KitError, match="sky130_fd_sc_hdll__dfxtp_1"):
        kit.extract_netlist("hdll", "sky130_fd_sc_hdll__dfxtp_1", tmp_path / "x.spice")
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell"):
        kit.read_cell("hd", TT, "sky130_fd_sc_hd__nocell")
