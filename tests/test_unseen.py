import os
import shutil
from pathlib import Path

import pytest

from directrun import grid, library, run, sweep

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"

# a point that no refinement round can measure (3/7 and 8/49 of the kit's first intervals), where
# the kit's 3 x 3 setup grids of both cells missed by 13 ps
POINT = (0.22, 0.09)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the sky130 kit cannot be found"
    return Path(root)


def committed_table(cell, timing_type, constraint):
    root = library.parse(ROOT / "libs" / "hd" / CORNER / f"{CORNER}.lib")
    found = [table for table in library.constraint_tables(root, cell)
             if (table.pin, table.timing_type, table.constraint) == ("D", timing_type, constraint)]
    assert len(found) == 1, f"the committed library has {len(found)} D {timing_type} {constraint} tables of {cell}"
    return root, found[0]


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4"])
def test_committed_setup_fall_at_an_unseen_point(tmp_path, cell):
    assert shutil.which("ngspice"), "ngspice is not installed"
    root, table = committed_table(cell, "setup_rising", "fall_constraint")
    bounds = grid.bounds()
    written = grid.bilinear(*POINT, table.related_index, table.constrained_index, table.values) * 1e-9

    kit = kit_root() / "sky130A"
    bench = run.Bench(root, cell, CORNER, library.kit_header("hd", CORNER)[2], bounds,
                      kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice",
                      kit / "libs.tech" / "combined" / "sky130.lib.spice", tmp_path)
    entry = {"pin": "D", "related_pin": "CLK", "related_slew": POINT[0], "constrained_slew": POINT[1],
             "edge": "fall", "q_edge": "fall", "levels": {}, "requested": False,
             "tables": [{"curve": "setup", "value": written}]}

    # the direct runs' window around the written value: a figure outside it is further than the
    # bound from it, so the setup fails
    job = run.job_of(entry, bench)
    assert job.runs == (True, False) and job.windows[0].centre == written
    setup = sweep.run(job)["setup"]

    assert setup["failed"] == [], (f"written {written * 1e12:.2f} ps at CLK {POINT[0]} ns, D {POINT[1]} ns: "
                                   f"{'; '.join(setup['failed'])}")
    error = abs(setup["weste_harris"] - written)
    assert error <= bounds.limit(setup["weste_harris"]), (
        f"written {written * 1e12:.2f} ps, direct {setup['weste_harris'] * 1e12:.2f} ps, error {error * 1e12:.2f} ps")
