"""The ngspice runner (benches/spice.py): the solver it gives a deck, its run timing, and the
machine's slots that it shares between benches (who gets a freed slot first)."""
import fcntl
import os
import threading
import time
from pathlib import Path

import pytest

from benches import spice

TRAN = "* a transient deck\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n\n.end\n"
NOISE = "* a noise deck\nV1 a 0 dc 1 ac 1\nR1 a 0 1k\n.noise v(a) V1 dec 10 1 1e6\n.tran 1n 10n\n.end\n"
DC = "* an operating point\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
CONTROL = "* tran in a control block\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n"


def test_a_transient_deck_gets_klu_under_its_title():
    out = spice.with_solver(TRAN)
    lines = out.splitlines()
    assert lines[0] == "* a transient deck"          # the title stays the first line
    assert lines[2] == ".options klu"
    assert out.count(".options klu") == 1
    assert out.replace(spice.KLU_LINES, "") == TRAN   # nothing else changes
    assert ".options klu" in spice.with_solver(CONTROL)


def test_a_noise_deck_and_a_deck_without_transient_keep_the_default_solver():
    assert spice.with_solver(NOISE) == NOISE
    assert spice.with_solver(DC) == DC
    # a comment naming an analysis is no analysis
    assert spice.with_solver("* deck\n* runs .tran later\n.op\n") == "* deck\n* runs .tran later\n.op\n"


def test_timed_writes_wall_and_cpu_and_fails_on_a_bad_exit(tmp_path):
    code, text = spice.timed(["python3", "-c", "print('hello'); sum(range(3000000))"], tmp_path,
                             tmp_path / "a.log")
    assert code == 0 and "hello" in text
    words = (tmp_path / "a.log.time").read_text().split()
    assert words[0] == "wall_s" and words[2] == "cpu_s" and len(words) == 4
    assert float(words[1]) > 0 and float(words[3]) > 0
    # the same log again (a retry in the same folder) adds a line
    spice.timed(["python3", "-c", "pass"], tmp_path, tmp_path / "a.log")
    assert len((tmp_path / "a.log.time").read_text().splitlines()) == 2
    code, _ = spice.timed(["python3", "-c", "import sys; sys.exit(3)"], tmp_path, tmp_path / "b.log")
    assert code == 3


def test_timed_kills_a_run_past_its_time_out(tmp_path):
    with pytest.raises(spice.SimError, match="ran past"):
        spice.timed(["sleep", "5"], tmp_path, tmp_path / "c.log", timeout_s=0.5)


def test_no_slot_folder_means_no_wait(monkeypatch):
    monkeypatch.delenv("TERVANE_SLOTS_DIR", raising=False)
    with spice.slot():
        pass


def test_a_slot_folder_without_a_count_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("TERVANE_SLOTS_DIR", str(tmp_path))
    monkeypatch.delenv("TERVANE_SLOTS", raising=False)
    with pytest.raises(spice.SimError):
        with spice.slot():
            pass


def _waiter(folder, prio, order, started):
    started.set()
    with spice.slot(folder, 1, prio):
        order.append(prio)


def test_a_freed_slot_goes_to_the_higher_priority_in_either_order(tmp_path):
    for first, second in ((0, 3), (3, 0)):
        folder = tmp_path / ("%d%d" % (first, second))
        order = []
        with spice.slot(folder, 1, 1):          # the only slot, held
            threads = []
            for prio in (first, second):
                ev = threading.Event()
                th = threading.Thread(target=_waiter, args=(folder, prio, order, ev))
                th.start()
                ev.wait()
                time.sleep(0.3)                 # both are queued before the slot frees
                threads.append(th)
            assert order == []                  # nobody ran while the slot was held
        for th in threads:
            th.join(5)
        assert order == [3, 0]


def test_equal_priorities_take_turns_by_arrival(tmp_path):
    order = []
    with spice.slot(tmp_path, 1, 0):
        threads = []
        for k in (1, 2, 3):
            ev = threading.Event()
            th = threading.Thread(target=lambda k=k, ev=ev: (ev.set(), _take(tmp_path, order, k)))
            th.start()
            ev.wait()
            time.sleep(0.3)
            threads.append(th)
    for th in threads:
        th.join(5)
    assert order == [1, 2, 3]


def _take(folder, order, k):
    with spice.slot(folder, 1, 0):
        order.append(k)


def test_two_slots_let_two_runs_in_at_once(tmp_path):
    inside, most = [0], [0]
    lock = threading.Lock()

    def run():
        with spice.slot(tmp_path, 2, 0):
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.4)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=run) for _ in range(4)]
    for th in threads:
        th.start()
    for th in threads:
        th.join(10)
    assert most[0] == 2


def test_a_waiter_left_by_a_dead_run_does_not_block(tmp_path):
    queue = tmp_path / "queue"
    queue.mkdir()
    # a higher-priority waiter whose process is gone: its file, with no lock on it
    (queue / "0-00000000000000000001-1-1").write_text("")
    done = []
    t0 = time.time()
    with spice.slot(tmp_path, 1, 0):
        done.append(1)
    assert done and time.time() - t0 < 2
    assert not (queue / "0-00000000000000000001-1-1").exists()


def test_a_held_slot_file_is_not_taken(tmp_path):
    f = open(tmp_path / "slot0", "a")
    fcntl.flock(f, fcntl.LOCK_EX)               # another process's run in slot 0
    try:
        assert spice._free_slot(tmp_path, 1) is None
        g = spice._free_slot(tmp_path, 2)
        assert g is not None and Path(g.name).name == "slot1"
        g.close()
    finally:
        f.close()


def test_priority_by_bench(monkeypatch):
    monkeypatch.setattr("sys.argv", [os.path.join("x", "benches", "supply.py")])
    assert spice.bench_name() == "supply"
    assert spice.PRIORITY[spice.bench_name()] > spice.PRIORITY["loop"] > spice.PRIORITY["model"]
    monkeypatch.setattr("sys.argv", ["pytest"])
    assert spice.bench_name() == ""


# ---- a run halted partway (runs ngspice: a missing ngspice fails the test) ---------------------

HALT_DECK = """* an RC low-pass and an inverter's worth of nonlinearity, pulsed
V1 a 0 pulse(0 1 1n 0.1n 0.1n 2n 4n)
R1 a b 1k
C1 b 0 1p
M1 c b 0 0 nm w=1u l=0.2u
R2 c vd 10k
Vd vd 0 1
.model nm nmos level=1
.options method=trap reltol=1e-4
.tran 1p 40n 0 5p
.save v(b) v(c)
{control}.end
"""


def _rows(path):
    import numpy as np
    return np.loadtxt(path, ndmin=2)


def test_a_halted_run_resumed_gives_the_run_never_halted(tmp_path, monkeypatch):
    """Halted at 9 ns and resumed, the transient writes the same rows, to the last digit, as the
    same deck run through in batch mode; at the halt it had written the rows up to the first
    time point past 9 ns; the run's time line goes where resume() is told."""
    monkeypatch.delenv("TERVANE_SLOTS_DIR", raising=False)
    straight = HALT_DECK.format(control=".control\nrun\nwrdata out.dat v(b) v(c)\n.endc\n")
    spice.run(straight, tmp_path / "straight", "rc")
    deck = HALT_DECK.format(control=spice.halt_control(9e-9, "wrdata out.dat v(b) v(c)"))
    run = spice.run_halted(deck, tmp_path / "halted", "rc")
    at_halt = _rows(tmp_path / "halted" / "out.dat")
    assert 9e-9 < at_halt[-1, 0] < 9.1e-9 and at_halt[-2, 0] <= 9e-9
    run.resume("wrdata out.dat v(b) v(c)", tmp_path / "elsewhere" / "rc.log.time")
    whole = _rows(tmp_path / "halted" / "out.dat")
    ref = _rows(tmp_path / "straight" / "out.dat")
    assert whole.shape == ref.shape and (whole == ref).all()
    assert (whole[:len(at_halt)] == at_halt).all()
    assert not (tmp_path / "halted" / "rc.log.time").exists()
    line = (tmp_path / "elsewhere" / "rc.log.time").read_text()
    assert line.startswith("wall_s ") and " cpu_s " in line


def test_a_halted_run_ended_stops_there_and_times_itself(tmp_path, monkeypatch):
    monkeypatch.delenv("TERVANE_SLOTS_DIR", raising=False)
    deck = HALT_DECK.format(control=spice.halt_control(5e-9, "wrdata out.dat v(b) v(c)"))
    run = spice.run_halted(deck, tmp_path, "rc")
    run.end()
    assert _rows(tmp_path / "out.dat")[-1, 0] < 5.1e-9
    assert len((tmp_path / "rc.log.time").read_text().splitlines()) == 1
    run.end()                                   # a second end does nothing
    assert len((tmp_path / "rc.log.time").read_text().splitlines()) == 1


def test_a_halted_run_that_fails_before_its_halt_raises(tmp_path, monkeypatch):
    """A deck naming a missing model stops before the halt: SimError, the run timed."""
    monkeypatch.delenv("TERVANE_SLOTS_DIR", raising=False)
    deck = HALT_DECK.replace("nm w=1u", "nowhere w=1u").format(
        control=spice.halt_control(5e-9, "wrdata out.dat v(b) v(c)"))
    with pytest.raises(spice.SimError):
        spice.run_halted(deck, tmp_path, "rc")
    assert (tmp_path / "rc.log.time").is_file()
