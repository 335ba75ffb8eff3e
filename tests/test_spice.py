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


# a stub of libngspice's command call that stops the first `stops` tran commands as ngspice-45
# stopped one of hd sdfrtp_1's, with its own words on stderr, and passes every other command on
STUB = """
    real = session.lib
    sent = []

    class Stub:
        stops = {stops}

        def __getattr__(self, name):
            return getattr(real, name)

        def ngSpice_Command(self, text):
            sent.append(text.decode())
            if text.startswith(b"tran") and Stub.stops > 0:
                Stub.stops -= 1
                for line in ({message!r}, "stderr tran simulation(s) aborted"):
                    session._on_text(line.encode(), 0, None)
                return 0
            return real.ngSpice_Command(text)

    session.lib = Stub()
"""

STOP = 'stderr doAnalyses: TRAN:  Timestep too small; time = 2.27687e-09, timestep = 2.5e-24: trouble with node "x"'


def stub_run(tmp_path, stops, message=STOP, moved=None):
    (tmp_path / "rc.sp").write_text(RC)
    run = textwrap.dedent(f"""
        from pathlib import Path
        import numpy as np
    """) + textwrap.dedent(STUB.format(stops=stops, message=message)) + textwrap.dedent(f"""
        session.load(Path({str(tmp_path / "rc.sp")!r}).read_text())
        try:
            wave = session.transient({{"r": 2e3}}, 1e-11, 8e-9, 1e-11, ["v(out)"], moved={moved!r})
            t = np.interp(0.632, wave["v(out)"], wave["time"]) - 1.005e-9
            print(f"tau {{t * 1e9:.3f}}")
        except SpiceError as error:
            print("failed:", type(error).__name__, error)
        print("retries", session.retries, "transients", session.transients)
        print("tran", " | ".join(line for line in sent if line.startswith("tran")))
    """)
    outcome = run_session(run, tmp_path)
    assert outcome.returncode == 0, outcome.stderr
    return outcome.stdout


def test_a_transient_stopped_once_is_run_again_with_a_smaller_step(tmp_path):
    out = stub_run(tmp_path, stops=1)
    # the retried run gives the figure: r times c by hand is 2 ns
    tau = float(next(line for line in out.splitlines() if line.startswith("tau")).split()[1])
    assert abs(tau - 2.0) < 0.04, out
    assert "retries 1 transients 2" in out
    # the second run has its step and step limit 0.985 times the first's, and the same stop
    assert "tran tran 1.000000e-11 8.000000e-09 0 1.000000e-11 | tran 9.850000e-12 8.000000e-09 0 9.850000e-12" in out


def test_a_transient_stopped_twice_fails(tmp_path):
    out = stub_run(tmp_path, stops=2)
    assert "failed: SolverStop ngspice reported on 'tran 9.850000e-12" in out and "Timestep too small" in out
    assert "retries 1 transients 2" in out
    # no third run
    assert "tran tran 1.000000e-11 8.000000e-09 0 1.000000e-11 | tran 9.850000e-12 8.000000e-09 0 9.850000e-12\n" in out


def test_a_transient_that_completes_is_run_once(tmp_path):
    out = stub_run(tmp_path, stops=0)
    assert "retries 0 transients 1" in out and "tran tran 1.000000e-11 8.000000e-09 0 1.000000e-11\n" in out


def test_another_failure_is_not_run_again(tmp_path):
    out = stub_run(tmp_path, stops=1, message="stderr Error: singular matrix:  check node x")
    assert "failed: SpiceError ngspice reported on 'tran 1.000000e-11" in out
    assert "retries 0 transients 1" in out


def test_a_stopped_transient_runs_again_with_the_parameters_its_caller_moves(tmp_path):
    out = stub_run(tmp_path, stops=1, moved={"r": 3e3})
    # the second run has the moved r and the first run's step: r times c by hand is 3 ns
    tau = float(next(line for line in out.splitlines() if line.startswith("tau")).split()[1])
    assert abs(tau - 3.0) < 0.06, out
    assert "retries 1 transients 2" in out
    assert "tran tran 1.000000e-11 8.000000e-09 0 1.000000e-11 | tran 1.000000e-11 8.000000e-09 0 1.000000e-11\n" in out


def test_a_transient_stopped_twice_with_moved_parameters_fails(tmp_path):
    out = stub_run(tmp_path, stops=2, moved={"r": 3e3})
    assert "failed: SolverStop" in out and "retries 1 transients 2" in out
