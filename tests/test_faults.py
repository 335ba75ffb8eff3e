import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_three_faults():
    assert [p.stem for p in PATCHES] == ["constrained_edge_swapped", "hold_sign_flipped", "setup_slope_half"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_the_tree(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    run = subprocess.run(["patch", "-p1", "-F0", "--dry-run", "--silent", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
