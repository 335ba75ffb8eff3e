import json
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

from slipwindow.cache import SourceError, TransientCache, deck_digest

ROOT = Path(__file__).resolve().parent.parent

RUNNER = textwrap.dedent("""
    import hashlib, json, sys
    import numpy as np
    from pathlib import Path
    from slipwindow.spice import Session, SpiceError

    job = json.loads(sys.argv[1])
    session = Session(job["run"], cache=job["cache"])
    if job.get("cut"):
        # a transient that ends early, as ngspice leaves one it gave up on
        whole = session.vector
        session.vector = lambda name: whole(name)[:len(whole(name)) // 2]
    session.load(Path(job["deck"]).read_text())
    for request in job["requests"]:
        before = (session.transients, session.hits)
        try:
            wave = session.transient(request.get("parameters", {}), request.get("step", 1e-11),
                                     request.get("stop", 5e-9), 1e-11, request.get("vectors", ["v(out)"]))
        except SpiceError as error:
            print(json.dumps({"failed": str(error)}))
            continue
        tau = np.interp(0.632, wave["v(out)"], wave["time"]) - 1.005e-9
        print(json.dumps({
            "simulated": session.transients - before[0], "hit": session.hits - before[1],
            "tau": round(tau * 1e9, 2),
            "digest": hashlib.sha256(b"".join(wave[name].tobytes() for name in sorted(wave))).hexdigest(),
        }))
""")

RC = """* rc
.param r=1k
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out {r}
c1 out 0 1p
.end
"""


def simulate(tmp_path, deck_text, requests, run="run", **options):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    job = {"run": str(tmp_path / run), "cache": str(tmp_path / "cache"), "deck": str(deck),
           "requests": requests, **options}
    outcome = subprocess.run([sys.executable, "-c", RUNNER, json.dumps(job)], capture_output=True, text=True,
                             timeout=120, cwd=ROOT)
    assert outcome.returncode == 0, outcome.stderr
    return [json.loads(line) for line in outcome.stdout.splitlines()]


def stored(tmp_path):
    return sorted((tmp_path / "cache").rglob("*.npz"))


# sessions with ngspice

def test_identical_request_hits_with_equal_arrays(tmp_path):
    first = simulate(tmp_path, RC, [{}, {}])
    assert [(row["simulated"], row["hit"]) for row in first] == [(1, 0), (0, 1)]
    assert first[0]["digest"] == first[1]["digest"]
    again = simulate(tmp_path, RC, [{}], run="another")
    assert (again[0]["simulated"], again[0]["hit"]) == (0, 1)
    assert again[0]["digest"] == first[0]["digest"]
    assert len(stored(tmp_path)) == 1


def test_changed_parameter_misses(tmp_path):
    rows = simulate(tmp_path, RC, [{"parameters": {"r": 1e3}}, {"parameters": {"r": 2e3}},
                                   {}, {"parameters": {"r": 1e3}}])
    assert [row["simulated"] for row in rows] == [1, 1, 0, 0]
    # r keeps its altered value, so the request without parameters is the 2 kohm one
    assert [row["tau"] for row in rows] == [1.0, 2.0, 2.0, 1.0]
    assert rows[2]["digest"] == rows[1]["digest"]


def test_changed_step_stop_or_vectors_miss(tmp_path):
    rows = simulate(tmp_path, RC, [{}, {"step": 2e-11}, {"stop": 6e-9}, {"vectors": ["v(out)", "v(in)"]}])
    assert [row["simulated"] for row in rows] == [1, 1, 1, 1]
    assert len(stored(tmp_path)) == 4


def test_changed_deck_line_misses(tmp_path):
    assert simulate(tmp_path, RC, [{}])[0]["tau"] == 1.0
    row = simulate(tmp_path, RC.replace("c1 out 0 1p", "c1 out 0 2p"), [{}])[0]
    assert (row["simulated"], row["hit"], row["tau"]) == (1, 0, 2.0)


def netlist(tmp_path, capacitor):
    folder = tmp_path / "net"
    folder.mkdir(exist_ok=True)
    (folder / "top.sp").write_text("r1 in out {r}\n.include part.sp\n")
    (folder / "part.sp").write_text(f"c1 out 0 {capacitor}\n")
    return RC.replace("r1 in out {r}\nc1 out 0 1p\n", f'.include "{folder / "top.sp"}"\n')


def test_changed_included_netlist_misses(tmp_path):
    deck = netlist(tmp_path, "1p")
    assert simulate(tmp_path, deck, [{}])[0]["tau"] == 1.0
    netlist(tmp_path, "2.0p")
    row = simulate(tmp_path, deck, [{}])[0]
    assert (row["simulated"], row["hit"], row["tau"]) == (1, 0, 2.0)


def test_copy_in_another_folder_hits(tmp_path):
    first = simulate(tmp_path, netlist(tmp_path, "1p"), [{}])[0]
    copy = tmp_path / "copy"
    shutil.copytree(tmp_path / "net", copy / "net")
    row = simulate(tmp_path, netlist(copy, "1p"), [{}], run="copy/run")[0]
    assert (row["simulated"], row["hit"], row["digest"]) == (0, 1, first["digest"])


LIBRARY = """* made-up corners
.lib fast
.include fast.inc
.endl fast

.lib slow
.param extra=1
.include slow.inc
.endl slow
"""


def library(tmp_path, fast="1p", slow="2p", text=LIBRARY):
    folder = tmp_path / "models"
    folder.mkdir(exist_ok=True)
    (folder / "corners.lib").write_text(text)
    (folder / "fast.inc").write_text(f".param cval={fast}\n")
    (folder / "slow.inc").write_text(f".param cval={slow}\n")
    return RC.replace("c1 out 0 1p", f'.lib "{folder / "corners.lib"}" fast\nc1 out 0 {{cval}}')


def test_model_section(tmp_path):
    deck = library(tmp_path)
    assert simulate(tmp_path, deck, [{}])[0]["tau"] == 1.0

    # the unused section, its text and its include, may change without a miss
    library(tmp_path, slow="4.5p", text=LIBRARY.replace(".param extra=1", ".param extra=22"))
    row = simulate(tmp_path, deck, [{}])[0]
    assert (row["simulated"], row["hit"]) == (0, 1)

    library(tmp_path, fast="3.0p")
    row = simulate(tmp_path, deck, [{}])[0]
    assert (row["simulated"], row["hit"], row["tau"]) == (1, 0, 3.0)


def test_garbled_cache_file_misses_and_is_rewritten(tmp_path):
    first = simulate(tmp_path, RC, [{}])[0]
    [path] = stored(tmp_path)
    path.write_bytes(b"PK\x03\x04" + bytes(range(256)) * 8)
    rows = simulate(tmp_path, RC, [{}, {}])
    assert [(row["simulated"], row["hit"]) for row in rows] == [(1, 0), (0, 1)]
    assert rows[0]["digest"] == rows[1]["digest"] == first["digest"]


def test_failed_transients_are_not_stored(tmp_path):
    rows = simulate(tmp_path, RC, [{"vectors": ["v(nowhere)"]}])
    assert "no vector v(nowhere)" in rows[0]["failed"]
    rows = simulate(tmp_path, RC, [{}], cut=True)
    assert "transient stopped at" in rows[0]["failed"]
    assert stored(tmp_path) == []


# cache files without ngspice

def waves(length=5):
    time = np.linspace(0, 1e-9, length)
    return {"time": time, "v(out)": np.sin(time * 1e9)}


def test_stored_arrays_come_back_equal(tmp_path):
    cache = TransientCache(tmp_path)
    cache.write("ab" * 32, waves())
    back = cache.read("ab" * 32, ("time", "v(out)"))
    assert all(np.array_equal(back[name], wave) for name, wave in waves().items())
    assert cache.read("ab" * 32, ("time", "v(in)")) is None
    assert cache.read("cd" * 32, ("time", "v(out)")) is None
    assert cache.discarded == 1


@pytest.mark.parametrize("damage", ["junk", "truncated", "empty", "other key", "unequal lengths"])
def test_damaged_cache_file_is_a_miss(tmp_path, damage):
    cache = TransientCache(tmp_path)
    key, other = "ab" * 32, "cd" * 32
    cache.write(key, waves())
    cache.write(other, waves(7))
    path = cache.path(key)
    data = path.read_bytes()
    if damage == "junk":
        path.write_bytes(data[:40] + bytes(len(data) - 40))
    elif damage == "truncated":
        path.write_bytes(data[:len(data) // 2])
    elif damage == "empty":
        path.write_bytes(b"")
    elif damage == "other key":
        shutil.copy(cache.path(other), path)
    else:
        np.savez_compressed(path, key=np.array(key), names=np.array(["time", "v(out)"]),
                            vector_0=np.zeros(5), vector_1=np.zeros(4))
    assert cache.read(key, ("time", "v(out)")) is None
    assert cache.discarded == 1


def test_nested_library_is_resolved_from_its_own_folder(tmp_path):
    (tmp_path / "pdk" / "inner").mkdir(parents=True)
    (tmp_path / "pdk" / "top.lib").write_text(".LIB tt\n.lib 'inner/devices.lib' typical\n.ENDL tt\n")
    devices = tmp_path / "pdk" / "inner" / "devices.lib"
    devices.write_text(".lib typical\n.param k=1\n.endl\n.lib other\n.param k=2\n.endl\n")
    (tmp_path / "run").mkdir()
    deck = f'* t\n.lib "{tmp_path / "pdk" / "top.lib"}" TT\n.end\n'
    before = deck_digest(deck, tmp_path / "run")
    devices.write_text(".lib typical\n.param k=1\n.endl\n.lib other\n.param k=33\n.endl\n")
    assert deck_digest(deck, tmp_path / "run") == before
    devices.write_text(".lib typical\n.param k=444\n.endl\n.lib other\n.param k=33\n.endl\n")
    assert deck_digest(deck, tmp_path / "run") != before


@pytest.mark.parametrize("deck, message", [
    ('* t\n.include "missing.sp"\n', "missing.sp was not found"),
    ('* t\n.lib "corners.lib" typical\n', "has no section typical"),
    ('* t\n.lib "open.lib" fast\n', "section fast of"),
])
def test_unreadable_sources_fail(tmp_path, deck, message):
    (tmp_path / "corners.lib").write_text(".lib fast\n.endl\n")
    (tmp_path / "open.lib").write_text(".lib fast\n.param a=1\n")
    with pytest.raises(SourceError, match=message):
        deck_digest(deck, tmp_path)
