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


# ---- pipes (run ngspice: a missing ngspice fails the test) ---------------------------------

RC_PULSE = ("* an RC driven by a pulse, no analysis\nV1 a 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)\n"
      "R1 a b 1k\nC1 b 0 1p\nVc c 0 0.5\nR2 c 0 1k\n.end\n")


def _batch(tmp_path, name, value):
    """The same point as a batch deck of its own (run()), its vectors' file's bytes."""
    deck = RC_PULSE.replace("Vc c 0 0.5", "Vc c 0 %g" % value).replace(
        ".end\n", ".control\ntran 10p 12n 0 10p\nwrdata out.txt v(b) v(c)\n.endc\n.end\n")
    spice.run(deck, tmp_path / name, "rc")
    return (tmp_path / name / "out.txt").read_bytes()


def test_a_pipe_runs_a_chain_and_gives_the_batch_runs_bytes(tmp_path, monkeypatch):
    monkeypatch.delenv("TERVANE_SLOTS_DIR", raising=False)
    folder = tmp_path / "pipe"
    with spice.Pipe(RC_PULSE, folder, "rc") as s:
        for k, value in enumerate((0.5, 0.8)):
            out = s.commands("alter vc %g\ndestroy all\ntran 10p 12n 0 10p\nwrdata %s v(b) v(c)"
                            % (value, folder / ("p%d.txt" % k)))
            assert "-> tran" in out
    assert (folder / "rc.sp").read_text().splitlines()[2] == ".options klu"
    assert (folder / "p0.txt").read_bytes() == _batch(tmp_path, "b0", 0.5)
    assert (folder / "p1.txt").read_bytes() == _batch(tmp_path, "b1", 0.8)
    words = (folder / "rc.log.time").read_text().split()
    assert words[0] == "wall_s" and words[2] == "cpu_s" and len(words) == 4
    assert float(words[3]) > 0
    assert ".options klu" not in spice.Pipe(RC_PULSE, folder, "x", klu=False).deck


def test_a_pipe_fails_on_an_error_line_a_bad_deck_or_ngspice_ending(tmp_path, monkeypatch):
    monkeypatch.delenv("TERVANE_SLOTS_DIR", raising=False)
    with pytest.raises(spice.SimError, match="no such command"):
        with spice.Pipe(RC_PULSE, tmp_path / "a", "rc") as s:
            s.commands("nosuchcommand 1 2")
    with pytest.raises(spice.SimError, match="unknown subckt"):
        with spice.Pipe(RC_PULSE.replace("R2 c 0 1k", "X2 c 0 nosuch"), tmp_path / "b", "rc"):
            pass
    with pytest.raises(spice.SimError, match="ended"):
        with spice.Pipe(RC_PULSE, tmp_path / "c", "rc") as s:
            s.commands("quit")
    # every pipe left its time, failed or not
    for name in "abc":
        assert (tmp_path / name / "rc.log.time").is_file()

# ---- a pipe: one ngspice process, analyses by command (runs ngspice) ------------------------

RC = """* a pipe's deck: a pwl source into an RC of 1 ns
V1 a 0 pwl(0 0 1n 0 1.1n 1)
R1 a b 1k
C1 b 0 1p
.end
"""


def test_a_pipe_runs_altered_analyses_in_one_process(tmp_path, monkeypatch):
    """Two transients in one ngspice: the second after `alter` of the pwl to a step of 2 V reads
    twice the first's settled value (a lost alter or a swapped file fails); one line of time for
    the pipe; KLU's lines in its deck."""
    monkeypatch.delenv("TERVANE_SLOTS_DIR", raising=False)
    with spice.Pipe(RC, tmp_path, "rc") as s:
        s.commands("tran 10p 12n 0 10p\nwrdata one.txt v(b)\ndestroy all")
        s.commands("alter @v1[pwl] = [ 0 0 1e-9 0 1.1e-9 2 ]\ntran 10p 12n 0 10p\n"
                   "wrdata two.txt v(b)")
    _, (one,) = spice.read_wrdata(tmp_path / "one.txt", 1)
    _, (two,) = spice.read_wrdata(tmp_path / "two.txt", 1)
    assert one[-1] == pytest.approx(1.0, abs=1e-3)
    assert two[-1] == pytest.approx(2.0, abs=2e-3)
    assert len((tmp_path / "rc.log.time").read_text().splitlines()) == 1
    assert ".options klu" in (tmp_path / "rc.sp").read_text()


def test_a_pipe_command_that_fails_raises(tmp_path, monkeypatch):
    """An error ngspice reports (a source that does not exist) raises SimError; the pipe
    still ends and writes its time."""
    monkeypatch.delenv("TERVANE_SLOTS_DIR", raising=False)
    with pytest.raises(spice.SimError):
        with spice.Pipe(RC, tmp_path, "rc") as s:
            s.commands("alter @v9[pwl] = [ 0 0 1e-9 1 ]\ntran 10p 2n 0 10p")
    assert (tmp_path / "rc.log.time").is_file()


def test_a_pipe_on_a_deck_that_does_not_load_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("TERVANE_SLOTS_DIR", raising=False)
    with pytest.raises(spice.SimError):
        with spice.Pipe(RC.replace("R1 a b 1k", ".include /no/such/file.spice\nR1 a b 1k"),
                           tmp_path, "rc"):
            pass


def test_split_deck_takes_the_tran_card_and_the_control_lines_but_run():
    deck = ("* t\nV1 a 0 1\n.tran 1p 10n 0 2p\n.control\nrun\nmeas tran x find v(a) at=1n\n"
            ".endc\n.end\n")
    circuit, tran, control = spice.split_deck(deck)
    assert circuit == ["* t", "V1 a 0 1", ".end"]
    assert tran == "tran 1p 10n 0 2p"
    assert control == ["meas tran x find v(a) at=1n"]
    with pytest.raises(spice.SimError):
        spice.split_deck(deck.replace(".end\n", ".tran 1p 2n\n.end\n"))


def test_alter_line_sets_a_dc_value_or_a_function_of_the_same_kind():
    p = {"vdd": "1.71"}
    assert spice.alter_line("V_b0 s_b0 vss {0}", "V_b0 s_b0 vss {vdd}", p) == "alter V_b0 dc=1.71"
    assert spice.alter_line("Vctl vctl vss 0.874931", "Vctl vctl vss 1.032100", p) == \
        "alter Vctl dc=1.032100"
    assert spice.alter_line("Vr rs 0 pulse(0 {vdd} 2015.000p 50p 50p 367.579p 12500p)",
                            "Vr rs 0 pulse(0 {vdd} 1935.000p 50p 50p 447.579p 12500p)", p) == \
        "alter @vr[pulse] = [ 0 1.71 1935.000e-12 50e-12 50e-12 447.579e-12 12500e-12 ]"
    for old, new in (("V1 a 0 1", "V1 b 0 1"),                        # other nodes
                     ("R1 a 0 1k", "R1 a 0 2k"),                      # not a source
                     ("V1 a 0 1", "V1 a 0 pulse(0 1 1n 1p 1p 1n 2n)"),  # DC to a function
                     ("V1 a 0 1", "V1 a 0 {nope}")):                  # no such value
        with pytest.raises(spice.SimError):
            spice.alter_line(old, new, p)


def _rc_batch(amp):
    return ("* rc, a step of %g V\nV1 a 0 pwl(0 0 1n 0 1.1n %g)\nR1 a b 1k\nC1 b 0 1p\n"
            ".tran 10p 12n 0 10p\n.control\nrun\nmeas tran vend find v(b) at=11n\n.endc\n.end\n"
            % (amp, amp))


def test_a_pipe_runs_batch_decks_that_differ_in_a_source(tmp_path, monkeypatch):
    """Two batch decks, steps of 1 and 2 V into the RC, in one pipe: each ends at its own
    step (a lost alter or swapped order fails); a deck that differs in a resistor fails."""
    monkeypatch.delenv("TERVANE_SLOTS_DIR", raising=False)
    circuit, _, _ = spice.split_deck(_rc_batch(1.0))
    with spice.Pipe("\n".join(circuit) + "\n", tmp_path, "rc") as s:
        one = spice.measured(s.run_deck(_rc_batch(1.0), {}), "vend")
        two = spice.measured(s.run_deck(_rc_batch(2.0), {}), "vend")
        # the pipe's own deck again: its source set back from the 2 V that the last left
        back = spice.measured(s.run_deck(_rc_batch(1.0), {}), "vend")
        with pytest.raises(spice.SimError):
            s.run_deck(_rc_batch(1.0).replace("R1 a b 1k", "R1 a b 2k"), {})
    assert one == pytest.approx(1.0, abs=1e-3)
    assert two == pytest.approx(2.0, abs=2e-3)
    assert back == pytest.approx(1.0, abs=1e-3)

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
