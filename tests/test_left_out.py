import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from slipwindow import report

ROOT = Path(__file__).resolve().parent.parent
HEADING = "## Tables left out"
MISS = re.compile(r"^miss:\S+\s+(\w+) (\w+_constraint) of (\w+) of (\S+) is left out of (libs/[^\s:]+):")


def unquoted(value):
    return str(value).strip('"')


def readme_rows():
    text = (ROOT / "README.md").read_text()
    assert HEADING in text, f"the README has no section '{HEADING}'"
    section = text.split(HEADING, 1)[1].split("\n## ", 1)[0]
    rows = set()
    for line in section.splitlines():
        if not line.startswith("|") or line.startswith("|---") or line.startswith("| library"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        assert len(cells) == 5 and all(cells), f"garbled row in the README's left-out table: {line}"
        library, cell, pin, table, _ = cells
        timing_type, constraint = table.split()
        rows.add((library.strip("`"), cell, pin, timing_type, constraint))
    return rows


def recorded_rows():
    return {(f"libs/{record['kit']}/{record['corner']}", record["cell"], constraint["pin"], *table.split())
            for record in report.load_records(ROOT / "libs")
            for constraint in record["constraints"] for table in constraint["left_out"]}


def pending_rows():
    rows = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.startswith("miss:") or "is left out of" not in line:
            continue
        found = MISS.match(line)
        assert found, f"a miss: row that leaves a table out does not name it as 'TYPE CONSTRAINT of PIN of CELL': {line}"
        timing_type, constraint, pin, cell, library = found.groups()
        rows.add((library, cell, pin, timing_type, constraint))
    return rows


def test_the_readme_names_every_left_out_table():
    named = readme_rows()
    assert named == recorded_rows()
    assert named == pending_rows()


def library_cell(library, cell):
    path = ROOT / library / f"{Path(library).name}.lib"
    return parse_liberty(path.read_text()).get_group("cell", cell)


def partner(row):
    library, cell, pin, timing_type, constraint = row
    other = "rise_constraint" if constraint == "fall_constraint" else "fall_constraint"
    return library, cell, pin, timing_type, other


def test_each_library_leaves_the_table_out():
    rows = readme_rows()
    for row in sorted(rows):
        library, cell, pin, timing_type, constraint = row
        groups = [timing for timing in library_cell(library, cell).get_group("pin", pin).get_groups("timing")
                  if unquoted(timing["timing_type"]) == timing_type]
        names = {group.group_name for timing in groups for group in timing.groups}
        assert constraint not in names, f"{library} writes {cell} {pin} {timing_type} {constraint}"
        # the partner table is kept unless it is left out too
        if partner(row) in rows:
            assert not names & {"rise_constraint", "fall_constraint"}, f"{library} writes {cell} {pin} {timing_type}"
        else:
            assert groups, f"{cell} {pin} has no {timing_type} group at all"
            assert names, f"{cell} {pin} {timing_type} holds no table"


def netlist(cell, pin):
    """Two of the cell, the first one's stored output driving the second one's constrained pin."""
    ff = cell.get_groups("ff")[0]
    stored = unquoted(ff.args[0])
    clock = unquoted(ff["clocked_on"])
    output = next(unquoted(p.args[0]) for p in cell.get_groups("pin") if unquoted(p.get("function")) == stored)
    inputs = [unquoted(p.args[0]) for p in cell.get_groups("pin") if unquoted(p["direction"]) == "input"]
    name = unquoted(cell.args[0])
    ports = sorted(set(inputs) - {clock})
    launch = [f".{clock}(clk)", f".{output}(n1)"] + [f".{port}(launch_{port.lower()})" for port in ports]
    capture = [f".{clock}(clk)", f".{output}(q)"] + [
        f".{port}({'n1' if port == pin else 'capture_' + port.lower()})" for port in ports]
    top = ["clk", "q"] + [f"launch_{port.lower()}" for port in ports] + [
        f"capture_{port.lower()}" for port in ports if port != pin]
    return "\n".join([f"module reg2reg ({', '.join(top)});",
                      "  input " + ", ".join(port for port in top if port != "q") + ";",
                      "  output q;", "  wire n1;",
                      f"  {name} launch ({', '.join(launch)});",
                      f"  {name} capture ({', '.join(capture)});", "endmodule", ""])


def opensta_answers(folder, row):
    library, cell, pin, timing_type, constraint = row
    folder.mkdir()
    (folder / "reg2reg.v").write_text(netlist(library_cell(library, cell), pin))
    delay = {"hold_rising": "min", "setup_rising": "max"}[timing_type]
    left_out, kept = ("-fall_to", "-rise_to") if constraint == "fall_constraint" else ("-rise_to", "-fall_to")
    script = [f"read_liberty {ROOT / library / (Path(library).name + '.lib')}", "read_verilog reg2reg.v",
              "link_design reg2reg", "create_clock -name clk -period 10 [get_ports clk]",
              f'puts "== {left_out}"', f"report_checks -path_delay {delay} {left_out} [get_pins capture/{pin}]",
              f'puts "== {kept}"', f"report_checks -path_delay {delay} {kept} [get_pins capture/{pin}]", "exit"]
    (folder / "check.tcl").write_text("\n".join(script) + "\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "check.tcl"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert f"== {left_out}" in output and f"== {kept}" in output, output
    missing, present = output.split(f"== {kept}")
    return {"min": "library hold time", "max": "library setup time"}[delay], missing, present, output


def test_opensta_checks_only_the_kept_edge(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not installed"
    rows = readme_rows()
    for number, row in enumerate(sorted(rows)):
        check, missing, present, output = opensta_answers(tmp_path / str(number), row)
        assert "No paths found" in missing and check not in missing, output
        if partner(row) in rows:
            assert "No paths found" in present and check not in present, output
        else:
            assert check in present and "Endpoint: capture" in present, output


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="miss:hd_tt_sdfrtp_1_sce_hold_fall_no_record")
def test_sdfrtp_1_holds_its_sce_hold_fall():
    cell = library_cell("libs/hd/tt_025C_1v80", "sky130_fd_sc_hd__sdfrtp_1")
    found = [(unquoted(timing["timing_type"]), group.group_name)
             for pin in cell.get_groups("pin") if unquoted(pin.args[0]) == "SCE"
             for timing in pin.get_groups("timing") for group in timing.groups]
    assert ("hold_rising", "fall_constraint") in found, sorted(set(found))
