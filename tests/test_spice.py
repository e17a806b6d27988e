import shutil
import sys
import threading
from pathlib import Path

import pytest
from conftest import needs  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spice  # noqa: E402

GUARD_S = 30.0                    # deadlock guard on the events, never reached when the calls overlap


# TWO RUNS AT A TIME

def test_results_keep_the_call_order_when_the_second_ends_first():
    second_done = threading.Event()

    def first():
        assert second_done.wait(GUARD_S)
        return "first"

    def second():
        second_done.set()
        return "second"

    assert spice.side_by_side([(first,), (second,)]) == ["first", "second"]


def test_arguments_reach_each_call():
    assert spice.side_by_side([(pow, 2, 3), (pow, 3, 2), (divmod, 7, 2)]) == [8, 9, (3, 1)]


def test_no_more_than_two_calls_run_at_once():
    lock = threading.Lock()
    running = [0]
    peak = [0]
    both = threading.Barrier(2)

    def call(index):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        both.wait(GUARD_S)
        with lock:
            running[0] -= 1
        return index

    assert spice.side_by_side([(call, k) for k in range(6)]) == list(range(6))
    assert peak[0] == 2


def test_a_failed_call_fails_after_the_other_has_ended():
    failed = threading.Event()
    ended = []

    def bad():
        failed.set()
        raise spice.BenchError("child run failed")

    def slow():
        assert failed.wait(GUARD_S)
        ended.append(True)
        return 1

    with pytest.raises(spice.BenchError, match="child run failed"):
        spice.side_by_side([(slow,), (bad,)])
    assert ended == [True]


# ONE TIMED RUN

RC_DECK = """* rc step
V1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.tran 10p 100n
.control
run
let last = v(out)[length(v(out)) - 1]
echo "out last $&last"
.endc
.end
"""

needs_ngspice = needs("ngspice")


@needs_ngspice
def test_timed_run_gives_its_log_and_cpu(tmp_path):
    text, cpu = spice.timed_ngspice(RC_DECK, "rc", tmp_path)
    assert "out last" in text
    assert 0 <= cpu < 60
    assert (tmp_path / "rc.log").read_text(errors="replace") == text
    assert spice.run_ngspice(RC_DECK, "rc", tmp_path).count("out last") == 1


@needs_ngspice
def test_garbled_deck_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="ngspice failed on bad"):
        spice.timed_ngspice(RC_DECK.replace("R1 in out 1k", "R1 in out").replace("run", "run\nwrite"), "bad",
                           tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        spice.timed_ngspice(RC_DECK, "rc", tmp_path)


# PIPE-MODE SESSION

RC_SESSION = """* rc step, driven from a 50 Ohm source with 10 ps edges
V1 src 0 pulse(0 1 1n 10p 10p 5n 10n)
Rs src in 50
R1 in out 1k
C1 out 0 1p
.end
"""


@needs_ngspice
def test_session_pauses_and_resumes_one_transient(tmp_path):
    session = spice.Session(RC_SESSION, "rc", tmp_path)
    try:
        session.command("stop after 50\ntran 10p 40n 0 10p")
        first = session.command("let now = time[length(time) - 1]\necho now $&now")
        session.command(["delete all", "stop after 200", "resume"])
        second = session.command("let now = time[length(time) - 1]\necho now $&now")
    finally:
        cpu = session.close()
    early = float([line for line in first if line.startswith("now ")][-1].split()[1])
    later = float([line for line in second if line.startswith("now ")][-1].split()[1])
    assert 0 < early < later <= 40e-9
    assert 0 <= cpu < 60
    log = (tmp_path / "rc.log").read_text()
    assert "> stop after 200" in log and "> wall" in log


@needs_ngspice
def test_session_fails_on_a_failed_line_and_can_be_killed(tmp_path):
    session = spice.Session(RC_SESSION, "rc", tmp_path)
    try:
        with pytest.raises(spice.BenchError, match="ngspice failed on 'nosuchcommand 1 2'"):
            session.command("nosuchcommand 1 2")
    finally:
        session.kill()
    assert session.log.closed


@needs_ngspice
def test_session_takes_its_own_failure_pattern(tmp_path):
    import re
    session = spice.Session(RC_SESSION, "rc", tmp_path, failed=re.compile("marker seen"))
    try:
        assert "error_deg = 1" in session.command("echo error_deg = 1")
        with pytest.raises(spice.BenchError, match="marker seen"):
            session.command("echo marker seen")
    finally:
        session.kill()


# PORT LISTS

def write_cell(tmp_path, text):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "kq_demo.spice").write_text(text)
    return tmp_path


def test_port_list_reads_continuation_lines(tmp_path, monkeypatch):
    root = write_cell(tmp_path, ".subckt kq_demo vdd vss a\n+ b c\n* BODY\nx1 a b c kq_other\n.ends kq_demo\n")
    monkeypatch.setattr(spice, "ROOT", root)
    assert spice.ports("kq_demo") == ["vdd", "vss", "a", "b", "c"]
    line = spice.instance("x1", "kq_demo", {"vdd": "vdd", "vss": "0", "a": "n1", "b": "n2", "c": "n3", "d": "n4"})
    assert line == "x1 vdd 0 n1 n2 n3 kq_demo"


def test_undriven_port_and_missing_cell_fail(tmp_path, monkeypatch):
    root = write_cell(tmp_path, ".subckt kq_demo vdd vss a m3\n.ends kq_demo\n")
    monkeypatch.setattr(spice, "ROOT", root)
    with pytest.raises(spice.BenchError, match="m3"):
        spice.instance("x1", "kq_demo", {"vdd": "vdd", "vss": "0", "a": "a"})
    with pytest.raises(OSError):
        spice.ports("kq_absent")


def test_parameters_on_the_port_line_fail(tmp_path, monkeypatch):
    root = write_cell(tmp_path, ".subckt kq_demo vdd vss a w=2\n.ends kq_demo\n")
    monkeypatch.setattr(spice, "ROOT", root)
    with pytest.raises(spice.BenchError):
        spice.ports("kq_demo")


@needs_ngspice
def test_session_fails_when_its_deck_cannot_be_read(tmp_path, monkeypatch):
    # a relative folder: ngspice starts inside it and looks for the folder again below it
    monkeypatch.chdir(tmp_path)
    (tmp_path / "runs").mkdir()
    with pytest.raises(spice.BenchError, match="did not load"):
        spice.Session(RC_SESSION, "rc", Path("runs"))


@needs_ngspice
def test_session_on_a_garbled_deck_fails_and_leaves_no_process(tmp_path, monkeypatch):
    started = []
    popen = spice.subprocess.Popen

    def keep(*args, **kwargs):
        started.append(popen(*args, **kwargs))
        return started[-1]

    monkeypatch.setattr(spice.subprocess, "Popen", keep)
    with pytest.raises(spice.BenchError):
        spice.Session(RC_SESSION.replace("R1 in out 1k", "R1 in out"), "bad", tmp_path)
    assert started and started[0].poll() is not None
