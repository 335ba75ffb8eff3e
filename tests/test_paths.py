import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ("tests", "libs", "reports")

# a path that starts at the file system's root or a home folder, with at least two parts
ABSOLUTE = re.compile(r"""(?:^|(?<=[\s"'=(\[,:]))(~?/(?:[\w.+-]+/)+[\w.+-]*)""", re.M)

# the only committed files that are not text
PICTURES = ".png"


def committed(root, folders):
    run = subprocess.run(["git", "ls-files", "-z", "--", *folders], cwd=root, capture_output=True)
    if run.returncode:
        raise RuntimeError(f"git ls-files failed in {root}: {run.stderr.decode(errors='replace').strip()}")
    files = [root / name for name in run.stdout.decode().split("\0") if name]
    if not files:
        raise RuntimeError(f"git lists no committed file under {', '.join(folders)} in {root}")
    return files


def machine_paths(path):
    """Absolute paths that a committed text file names, as (line number, path)."""
    data = path.read_bytes()
    if b"\0" in data:
        if path.suffix != PICTURES:
            raise ValueError(f"{path} is binary and not a picture")
        return []
    text = data.decode("utf-8")
    return [(text.count("\n", 0, match.start()) + 1, match.group(1)) for match in ABSOLUTE.finditer(text)]


def test_committed_files_name_no_absolute_path():
    found = [f"{path.relative_to(ROOT)}:{line}: {name}"
             for path in committed(ROOT, FOLDERS) for line, name in machine_paths(path)]
    assert not found, "committed files name paths of the machine:\n" + "\n".join(found)


def test_a_netlist_named_by_its_absolute_path_is_found(tmp_path):
    planted = tmp_path / "kit.json"
    planted.write_text(f'{{\n "netlist": "{tmp_path / "build" / "cell.spice"}"\n}}\n')
    assert machine_paths(planted) == [(2, str(tmp_path / "build" / "cell.spice"))]


def test_a_path_given_to_an_option_is_found(tmp_path):
    planted = tmp_path / "command.txt"
    planted.write_text(f"python3 -m directrun gate --liberty={tmp_path / 'tt.lib'} --results results.json\n")
    assert machine_paths(planted) == [(1, str(tmp_path / "tt.lib"))]


@pytest.mark.parametrize("text", ['"netlist": "build/kit/hd/cell.spice"', "$PDK_ROOT/sky130A/libs.ref",
                                  "D/CLK/setup_rising/rise_constraint", "/* comment */", "see https://example.org/a/b"])
def test_relative_paths_and_labels_pass(tmp_path, text):
    planted = tmp_path / "case.txt"
    planted.write_text(text + "\n")
    assert machine_paths(planted) == []


def test_a_binary_file_that_is_no_picture_fails(tmp_path):
    planted = tmp_path / "waveform.raw"
    planted.write_bytes(b"binary\0data")
    with pytest.raises(ValueError, match="not a picture"):
        machine_paths(planted)


def test_listing_outside_a_repository_fails(tmp_path):
    with pytest.raises(RuntimeError, match="git"):
        committed(tmp_path, FOLDERS)
