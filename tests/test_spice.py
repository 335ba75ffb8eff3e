import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_session(body, tmp_path):
    script = textwrap.dedent(f"""
        import sys
        sys.path.insert(0, {str(ROOT)!r})
        from slipwindow.spice import Session, SpiceError
        session = Session({str(tmp_path / 'run')!r})
    """) + textwrap.dedent(body)
    return subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120)


RC = """
* rc
.param r=1k
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out {r}
c1 out 0 1p
.end
"""


def test_transient_and_alterparam(tmp_path):
    (tmp_path / "rc.sp").write_text(RC)
    body = f"""
        from pathlib import Path
        session.load(Path({str(tmp_path / "rc.sp")!r}).read_text())
        import numpy as np
        for r in (1e3, 2e3):
            wave = session.transient({{"r": r}}, 1e-11, 5e-9, 1e-11, ["v(out)"])
            t = np.interp(0.632, wave["v(out)"], wave["time"]) - 1.005e-9
            print(f"tau {{t * 1e9:.3f}}")
        print("transients", session.transients, "hits", session.hits)
    """
    run = run_session(body, tmp_path)
    assert run.returncode == 0, run.stderr
    taus = [float(line.split()[1]) for line in run.stdout.splitlines() if line.startswith("tau")]
    # r times c by hand: 1 ns, then 2 ns after alterparam
    assert abs(taus[0] - 1.0) < 0.02 and abs(taus[1] - 2.0) < 0.04
    assert "transients 2 hits 0" in run.stdout


def test_unknown_model_is_an_error(tmp_path):
    body = """
        try:
            session.load('''* bad
        m1 d g 0 0 nosuchmodel w=1u l=1u
        v1 d 0 1
        v2 g 0 1
        .end''')
            session.transient({}, 1e-11, 1e-9, 1e-11, ["v(d)"])
        except SpiceError as error:
            print("failed:", error)
    """
    run = run_session(body, tmp_path)
    assert "failed:" in run.stdout, run.stdout + run.stderr


def test_missing_vector_is_an_error(tmp_path):
    (tmp_path / "rc.sp").write_text(RC)
    body = f"""
        from pathlib import Path
        session.load(Path({str(tmp_path / "rc.sp")!r}).read_text())
        try:
            session.transient({{}}, 1e-11, 2e-9, 1e-11, ["v(nowhere)"])
        except SpiceError as error:
            print("failed:", error)
    """
    run = run_session(body, tmp_path)
    assert "failed:" in run.stdout, run.stdout + run.stderr


def test_second_session_in_one_process_is_refused(tmp_path):
    body = """
        try:
            Session('second')
        except SpiceError as error:
            print("failed:", error)
    """
    run = run_session(body, tmp_path)
    assert "one ngspice session per process" in run.stdout, run.stdout + run.stderr
