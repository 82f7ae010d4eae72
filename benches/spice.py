"""Run ngspice decks for the project's command benches.

A bench script writes a deck that includes $SIGNOFF_HEADER (models, corner, temperature, seed)
and $SIGNOFF_NETLIST (the cells as signoff supplies them), runs it here in batch mode, one
thread, in its own folder, and reads the vectors back. Any failure raises SimError: a missing
header or netlist, a non-zero exit, an error line in the log, or a missing or short output file.

The solver: a deck with a transient analysis and no noise analysis runs with KLU (the runner
adds `.options klu` under its title line); a noise deck keeps ngspice's default sparse solver,
because KLU breaks .noise, and so does a deck whose caller asks for it (run(klu=False): a flop
sampled at its metastable point, where the two solvers' rounding resolves it differently). On
the project's other decks KLU gave the same waveforms (edges within 0.001 ps) in 5-20 % less
time (design notes, "CI time").

How many run at once:
- a bench process runs at most WORKERS ngspice processes at a time, whatever its threads
  (TERVANE_WORKERS, 1 to 8, default 2);
- across benches, when TERVANE_SLOTS_DIR names a folder (make signoff sets it, with
  TERVANE_SLOTS the machine's cores), every run first takes one of TERVANE_SLOTS slots there, so
  the benches that signoff starts side by side never run more processes than the machine has
  cores; a waiting run takes a free slot only when no run of a higher priority (PRIORITY, by
  bench: the longest chains of runs first) and no earlier run of its own priority waits.
"""
import contextlib
import fcntl
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

WORKERS = int(os.environ.get("TERVANE_WORKERS", "2"))
if not 1 <= WORKERS <= 8:
    raise RuntimeError("TERVANE_WORKERS must be 1 to 8")
_WORKERS = threading.BoundedSemaphore(WORKERS)

# Priority of a bench's runs for a slot (higher first): the supply bench's two long runs and the
# loop bench's chain of runs set the sign-off run's end (the time table in doc/ci-time.md); the
# drawn block's null runs beside the loop's (its own configuration), the model bench's chain and
# the flow (one slot for minutes) next; every other bench fills the slots they leave.
PRIORITY = {"supply": 3, "loop": 2, "pfdcp": 2, "model": 1, "flow": 1}
POLL_S = 0.25               # a waiting run looks for a slot this often (each look tests the
                            # waiters ahead of it until one lives, and the free slots: a few
                            # system calls, so fifty waiters cost a few per cent of a core)


class SimError(RuntimeError):
    """A simulation that did not run to the end, or whose output can't be read."""


_ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find|unknown subckt|no such|"
                         r"timestep too small|singular matrix|simulation interrupted|"
                         r"measure.*failed", re.IGNORECASE | re.MULTILINE)


def signoff_env():
    """The corner's header and netlist paths and its settings, from signoff's environment."""
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise SimError("not run by signoff: %s unset (use 'signoff sim CONFIG BENCH')"
                       % ", ".join(missing))
    env = {k: os.environ[k] for k in os.environ if k.startswith("SIGNOFF_")}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[key]).is_file():
            raise SimError("%s names a missing file: %s" % (key, env[key]))
    return env


def preamble(env):
    """Deck lines that load the corner and the cells."""
    return ".include %s\n.include %s\n" % (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"


def _write_deck(deck, folder, name, klu):
    """FOLDER (made), FOLDER/NAME.sp (DECK, with KLU's lines when KLU and it has a transient) and
    FOLDER/NAME.log's path; the run's .spiceinit (one thread, no model check, 10 digits)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    sp = folder / (name + ".sp")
    sp.write_text(with_solver(deck) if klu else deck)
    return folder, sp, folder / (name + ".log")


def run(deck, folder, name, timeout_s=None, klu=True):
    """Write DECK as FOLDER/NAME.sp, run ngspice in batch mode, return the log text.

    The deck writes its own vectors (wrdata) into FOLDER. timeout_s: None waits as long as the
    run takes; signoff's own bench time-out bounds the whole script. klu=False keeps the default
    solver for a transient deck whose figure rests on a flop sampling at its metastable point
    (the lock window's replays: there KLU's rounding moved a late flag's rise by up to 44 ps).
    """
    folder, sp, log = _write_deck(deck, folder, name, klu)
    with _WORKERS, slot():
        code, text = timed(["ngspice", "-b", sp.name], folder, log, timeout_s=timeout_s)
    _check(code, text, sp, log)
    return text


class Pipe:
    """One ngspice process (ngspice -p, its commands from this process) for a chain of
    analyses of one circuit that differ by `alter` of its sources: the deck is read and its
    cells expanded once (about 6-8 s of CPU for the ring of tv_mdll, a fifth of one of its
    runs; about 2 s of a line bench ring run's 5-6 at tt), where a batch run a point pays it
    again. On the ring decks a band's analysis after another band's in one pipe wrote the
    same edges as its own batch run, to the last digit (tt, bands 5 and 7), and a transient in a
    pipe the same file as the same run in a batch deck of its own (tests/test_spice.py;
    design notes, "CI time").

    A context manager: entering it takes a worker and a slot as run() does and starts ngspice
    on FOLDER/NAME.sp (DECK, which has no .control section; KLU's lines added under its title
    when KLU); `commands(text)` sends ngspice's commands and returns what ngspice wrote for
    them; leaving it quits ngspice and adds the process's wall and CPU time to NAME.log.time
    (one line: one run for the time table). Everything ngspice writes goes into NAME.log. A
    command ngspice reports as an error (run()'s error lines), an exit, or output that ends
    raises SimError."""

    def __init__(self, deck, folder, name, klu=True):
        self.folder = Path(folder)
        self.name = name
        self.klu = klu
        self.deck = (deck.partition("\n")[0] + "\n" + KLU_LINES + deck.partition("\n")[2]
                     if klu else deck)
        self.proc = None
        self.count = 0
        self.state = None

    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        sp = self.folder / (self.name + ".sp")
        sp.write_text(self.deck)
        self.log_path = self.folder / (self.name + ".log")
        self._held = contextlib.ExitStack()
        self._held.enter_context(_WORKERS)
        self._held.enter_context(slot())
        self.t0 = time.monotonic()
        self.log = open(self.log_path, "w")
        try:
            self.proc = subprocess.Popen(["ngspice", "-p", sp.name], cwd=self.folder,
                                         stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                         stderr=subprocess.STDOUT, text=True, bufsize=1)
            self.commands("")                  # the deck read: its errors raise here
        except BaseException:
            self._close()
            raise
        return self

    def commands(self, text):
        """Send TEXT (ngspice commands, a line each), wait until ngspice has done them, return
        its output for them; SimError on an error line, or when ngspice ends."""
        self.count += 1
        mark = "@@done%d" % self.count
        try:
            self.proc.stdin.write(text.rstrip("\n") + "\necho %s\n" % mark)
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimError("ngspice ended before its commands; see %s" % self.log_path) from None
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise SimError("ngspice ended in a pipe's commands; see %s" % self.log_path)
            self.log.write(line)
            if line.strip() == mark:
                break
            out.append(line)
        self.log.flush()
        chunk = "".join(out)
        bad = _ERROR_LINE.search(chunk)
        if bad:
            raise SimError("ngspice reported '%s' in %s; see %s"
                           % (chunk[bad.start():].lstrip().splitlines()[0].strip(), self.folder,
                              self.log_path))
        return chunk

    def run_deck(self, deck, params):
        """Run a batch deck's analysis in this pipe: DECK (a deck run() could run, with a
        .control section and at most one .tran card) may differ from the pipe's own only in
        comment lines and in the values of independent voltage sources, each that differs from
        the circuit as the pipe's last deck left it set by `alter` (a DC value, or a pulse or
        pwl function of the pipe deck's kind); then its .tran card as a command and its
        .control lines but `run`; then `destroy all`. Values
        in braces are PARAMS' (names to numbers as text). Returns ngspice's output for them.
        SimError on any other difference."""
        # against the circuit as the pipe's last analysis left it, not its first deck: a
        # source set by an earlier deck must be set back
        mine = self.state if self.state is not None else split_deck(self.deck)[0]
        theirs, tran, control = split_deck(with_solver(deck) if self.klu else deck)
        if len(mine) != len(theirs):
            raise SimError("a deck of %d lines for a pipe's of %d" % (len(theirs), len(mine)))
        cmds = []
        for a, b in zip(mine, theirs):
            if a == b or (a.startswith("*") and b.startswith("*")):
                continue
            cmds.append(alter_line(a, b, params))
        if tran:
            cmds.append(tran)
        cmds += control
        self.state = theirs
        return self.commands("\n".join(cmds + ["destroy all"]))

    def _close(self):
        try:
            if self.proc is not None:
                with contextlib.suppress(BrokenPipeError, OSError, ValueError):
                    self.proc.stdin.write("quit\n")
                    self.proc.stdin.close()
                rest = self.proc.stdout.read()
                self.log.write(rest)
                _, status, usage = os.wait4(self.proc.pid, 0)
                self.proc.returncode = os.waitstatus_to_exitcode(status)
                with open(str(self.log_path) + ".time", "a") as f:
                    f.write("wall_s %.3f cpu_s %.3f\n" % (time.monotonic() - self.t0,
                                                         usage.ru_utime + usage.ru_stime))
        finally:
            self.log.close()
            self._held.close()

    def __exit__(self, kind, value, tb):
        self._close()
        if kind is None and self.proc.returncode != 0:
            raise SimError("ngspice exited %d at a pipe's end; see %s"
                           % (self.proc.returncode, self.log_path))
        return False


def split_deck(deck):
    """(circuit lines, tran command, control lines) of a deck: its lines ('+' continuations
    joined) without its .tran card and its .control section; the card as a command ('tran
    ...', or '' when it has none); the section's lines but `run` (which runs the card)."""
    circuit, control, tran, inside = [], [], "", False
    logical = []
    for line in deck.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    for line in logical:
        low = line.strip().lower()
        if low == ".control":
            inside = True
        elif low == ".endc":
            inside = False
        elif inside:
            if low != "run":
                control.append(line.strip())
        elif low.startswith(".tran"):
            if tran:
                raise SimError("a deck with two .tran cards")
            tran = line.strip()[1:]
        else:
            circuit.append(line)
    return circuit, tran, control


_SOURCE = re.compile(r"^(V\S*)\s+(\S+)\s+(\S+)\s+(?:dc\s+)?(\S+?|(?:pulse|pwl)\(.*\))\s*$",
                     re.IGNORECASE)
_SCALE = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3"}


def alter_line(old, new, params):
    """The `alter` command that turns the voltage source line OLD into NEW (the same name and
    nodes): 'alter NAME dc=VALUE' for a DC value, 'alter @name[pulse] = [ .. ]' (or pwl) for a
    function of OLD's kind; a value in braces is PARAMS' and a scale suffix (f, p, n, u, m) is
    written as its power of ten. SimError on anything else."""
    a, b = _SOURCE.match(old.strip()), _SOURCE.match(new.strip())
    if not a or not b or a.groups()[:3] != b.groups()[:3]:
        raise SimError("a pipe can't turn '%s' into '%s'" % (old.strip(), new.strip()))

    def number(x):
        if x.startswith("{") and x.endswith("}"):
            if x[1:-1] in params:
                return params[x[1:-1]]
            x = x[1:-1]
        if x and x[-1].lower() in _SCALE and x[:-1]:
            x = x[:-1] + _SCALE[x[-1].lower()]
        try:
            float(x)
        except ValueError:
            raise SimError("a source value '%s' that is no number" % x) from None
        return x
    va, vb = a.group(4), b.group(4)
    fa = va.split("(")[0].lower() if "(" in va else ""
    fb = vb.split("(")[0].lower() if "(" in vb else ""
    if fa != fb:
        raise SimError("a pipe can't turn a %s source into a %s one: '%s'"
                       % (fa or "DC", fb or "DC", new.strip()))
    if not fb:
        return "alter %s dc=%s" % (b.group(1), number(vb))
    args = vb[vb.index("(") + 1:vb.rindex(")")].split()
    return "alter @%s[%s] = [ %s ]" % (b.group(1).lower(), fb, " ".join(number(x) for x in args))


_TRAN = re.compile(r"^[ \t]*\.?tran\b", re.IGNORECASE | re.MULTILINE)
_NOISE = re.compile(r"^[ \t]*\.?noise\b", re.IGNORECASE | re.MULTILINE)
KLU_LINES = "* the runner's solver: KLU (a transient deck with no noise analysis)\n.options klu\n"


def with_solver(deck):
    """DECK as the runner writes it: KLU's two lines under the title line when the deck has a
    transient analysis and no noise analysis; otherwise the deck unchanged."""
    if not _TRAN.search(deck) or _NOISE.search(deck):
        return deck
    title, _, rest = deck.partition("\n")
    return title + "\n" + KLU_LINES + rest


def bench_name():
    """The command bench this process runs (python3 -m benches.NAME), or ''."""
    main = Path(sys.argv[0]) if sys.argv and sys.argv[0] else Path()
    return main.stem if main.parent.name == "benches" else ""


@contextlib.contextmanager
def slot(folder=None, slots=None, priority=None):
    """Hold one of the machine's ngspice slots (TERVANE_SLOTS_DIR, TERVANE_SLOTS) for the body;
    without TERVANE_SLOTS_DIR, no wait. A slot is an exclusive lock on one of the files
    slot0..slotN-1 in the folder; a waiting run is a file in its folder queue/, named by its
    priority and its arrival, locked while the run lives (a file no run holds is left by a run
    that died, and is removed by the next that sees it)."""
    folder = folder or os.environ.get("TERVANE_SLOTS_DIR")
    if not folder:
        yield
        return
    slots = int(slots or os.environ.get("TERVANE_SLOTS", "0"))
    if slots < 1:
        raise SimError("TERVANE_SLOTS_DIR is set and TERVANE_SLOTS is not a count of slots")
    prio = PRIORITY.get(bench_name(), 0) if priority is None else priority
    queue = Path(folder) / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    name = "%d-%020d-%d-%d" % (9 - prio, time.time_ns(), os.getpid(), threading.get_ident())
    me = queue / name
    mine = open(queue / ("." + name), "w")        # locked before it shows in the queue
    fcntl.flock(mine, fcntl.LOCK_EX)
    os.rename(queue / ("." + name), me)
    held = None
    try:
        while held is None:
            if not _ahead(queue, me.name):
                held = _free_slot(Path(folder), slots)
            if held is None:
                time.sleep(POLL_S)
        me.unlink()
        mine.close()
        mine = None
        yield
    finally:
        if mine is not None:
            mine.close()
            with contextlib.suppress(FileNotFoundError):
                me.unlink()
        if held is not None:
            held.close()


def _ahead(queue, mine):
    """Whether a waiting run ahead of MINE (a name of QUEUE that sorts before it: a higher
    priority, or the same and earlier) still lives, its process holding its file's lock; the
    files ahead that no run holds are removed on the way, up to the first live one."""
    for name in sorted(n for n in os.listdir(queue) if not n.startswith(".") and n < mine):
        path = queue / name
        try:
            f = open(path, "r")
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(f, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        else:
            with contextlib.suppress(FileNotFoundError):
                path.unlink()
        finally:
            f.close()
    return False


def _free_slot(folder, slots):
    """An open, exclusively locked slot file of FOLDER's SLOTS, or None when all are taken."""
    for k in range(slots):
        f = open(folder / ("slot%d" % k), "a")
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            f.close()
            continue
        return f
    return None


def timed(argv, cwd, log, timeout_s=None, env=None):
    """Run ARGV in CWD with both streams into the file LOG; return (exit code, the log's text).

    Beside the log it adds to LOG.time the run's wall time and its CPU time (user plus system of
    the process and every child it waited for, from wait4), a line 'wall_s X cpu_s Y' a run, so
    that a run made again in the same folder (a retry) adds its own; scripts/time_table.py sums
    them. A run past TIMEOUT_S seconds is killed and raises SimError."""
    log = Path(log)
    t0 = time.monotonic()
    with open(log, "w") as out:
        proc = subprocess.Popen(argv, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=env)
        deadline = None if timeout_s is None else t0 + timeout_s
        while True:
            pid, status, usage = os.wait4(proc.pid, os.WNOHANG if deadline else 0)
            if pid:
                break
            if time.monotonic() > deadline:
                proc.kill()
                os.wait4(proc.pid, 0)
                proc.returncode = -9
                raise SimError("%s ran past %g s; see %s" % (argv[0], timeout_s, log))
            time.sleep(0.2)
    proc.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - t0
    with open(str(log) + ".time", "a") as f:
        f.write("wall_s %.3f cpu_s %.3f\n" % (wall, usage.ru_utime + usage.ru_stime))
    return proc.returncode, log.read_text(errors="replace")


def read_wrdata(path, ncols):
    """Read an ngspice 'wrdata' file of NCOLS vectors: returns (t, [v1, v2, ...]).

    wrdata writes a time column before every vector; all must agree. Raises SimError on a
    missing, empty, short or garbled file, or on non-finite or non-increasing times.
    """
    path = Path(path)
    if not path.is_file():
        raise SimError("no output file %s" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimError("garbled output %s: %s" % (path, exc)) from None
    if data.shape[0] < 3 or data.shape[1] != 2 * ncols:
        raise SimError("%s holds %s values, expected %d columns and at least 3 rows"
                       % (path, data.shape, 2 * ncols))
    if not np.all(np.isfinite(data)):
        raise SimError("non-finite value in %s" % path)
    t = data[:, 0]
    for k in range(1, ncols):
        if not np.array_equal(t, data[:, 2 * k]):
            raise SimError("time columns disagree in %s" % path)
    if np.any(np.diff(t) <= 0):
        raise SimError("time does not increase in %s" % path)
    return t, [data[:, 2 * k + 1] for k in range(ncols)]


def measured(log, name):
    """The value of a '.meas' or echo line 'NAME = value' in an ngspice log; SimError if absent."""
    m = re.search(r"^\s*%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), log, re.MULTILINE)
    if not m:
        raise SimError("no value for %s in the log" % name)
    return float(m.group(1))


# ---- a run halted partway and then resumed or ended (ngspice's pipe mode) --------------------

HALT_MARK = "tervane-halted"    # the deck's control block echoes this once it has halted
END_MARK = "tervane-ended"
READY_MARK = "tervane-ready"    # run_halted's own, sent at the start: read once the deck is through
_HALT_LINES = re.compile(r"^\s*(run )?simulation interrupted\s*$", re.IGNORECASE | re.MULTILINE)


def halt_control(t_halt, commands):
    """The control block of a deck run by run_halted: the transient halted at the first time
    point past T_HALT (s; `stop when`), COMMANDS (e.g. wrdata of what the caller reads there),
    then the mark that run_halted waits for."""
    return ".control\nstop when time > %.6e\nrun\n%s\necho %s\n.endc\n" % (t_halt, commands,
                                                                         HALT_MARK)


class Halted:
    """An ngspice run in pipe mode that its deck halted partway (halt_control), its worker and
    slot still held. The caller reads what the deck wrote at the halt and then calls resume()
    (the same transient runs on to its .tran's end: `resume` after the halt's breakpoint is
    deleted, the waveforms the same as those of a run never halted) or end() (the run stops
    there). Either way NAME.log.time gets the run's wall and CPU time, as timed() writes them."""

    def __init__(self, proc, hold, log, out, t0, sp):
        self.proc, self.hold, self.log, self.out, self.t0, self.sp = proc, hold, log, out, t0, sp
        self.done = False

    def _finish(self, commands, time_log=None):
        """Send COMMANDS, read the rest of the output, reap the process, release its slot, add
        the run's time line to TIME_LOG (default: beside the log); returns (exit code, the whole
        log's text)."""
        try:
            if commands:
                try:
                    self.proc.stdin.write(commands)
                    self.proc.stdin.flush()
                except BrokenPipeError:
                    pass
            with contextlib.suppress(BrokenPipeError):
                self.proc.stdin.close()
            for line in self.proc.stdout:
                self.out.write(line)
            _, status, usage = os.wait4(self.proc.pid, 0)
            self.proc.returncode = os.waitstatus_to_exitcode(status)
            self.out.close()
            time_log = Path(time_log or str(self.log) + ".time")
            time_log.parent.mkdir(parents=True, exist_ok=True)
            with open(time_log, "a") as f:
                f.write("wall_s %.3f cpu_s %.3f\n" % (time.monotonic() - self.t0,
                                                      usage.ru_utime + usage.ru_stime))
        finally:
            self.done = True
            self.hold.close()
        return self.proc.returncode, Path(self.log).read_text(errors="replace")

    def resume(self, commands, time_log=None):
        """Run on to the deck's end, then COMMANDS (e.g. wrdata of the whole run); returns the
        log's text. SimError as run() raises it. TIME_LOG: where the run's time line goes, when
        the run counts as another part than the halted ones beside it (the loop bench's kept
        preset try: its transistor run)."""
        code, text = self._finish("delete all\nresume\n%s\necho %s\nquit\n"
                                  % (commands, END_MARK), time_log)
        _check(code, _HALT_LINES.sub("", text, count=1), self.sp, self.log)
        if END_MARK not in text:
            raise SimError("ngspice did not finish the resumed run %s; see %s" % (self.sp, self.log))
        return text

    def end(self):
        """Stop the run at its halt."""
        if not self.done:
            self._finish("quit\n")


def _check(code, text, sp, log):
    """SimError for a run that exited non-zero or whose log TEXT holds an error line."""
    if code != 0:
        raise SimError("ngspice exited %d on %s; see %s" % (code, sp, log))
    bad = _ERROR_LINE.search(text)
    if bad:
        line = text[bad.start():].splitlines()[0]
        raise SimError("ngspice reported '%s' on %s; see %s" % (line.strip(), sp, log))


def run_halted(deck, folder, name, klu=True):
    """Write DECK as FOLDER/NAME.sp (its control block from halt_control) and run ngspice on it in
    pipe mode up to the halt, holding a worker and a slot as run() does. Returns a Halted run,
    once the deck has written what it writes at the halt; SimError (the run ended) when ngspice
    stopped before the halt or reported an error up to it."""
    folder, sp, log = _write_deck(deck, folder, name, klu)
    hold = contextlib.ExitStack()
    hold.enter_context(_WORKERS)
    try:
        hold.enter_context(slot())
        t0 = time.monotonic()
        out = open(log, "w")
        proc = subprocess.Popen(["ngspice", "-p", sp.name], cwd=folder, stdin=subprocess.PIPE,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                bufsize=1)
    except BaseException:
        hold.close()
        raise
    run = Halted(proc, hold, log, out, t0, sp)
    # read from the pipe once the deck's control block is through, halted or not (a deck that
    # fails to load skips its control block): the output ends there, never waits on the pipe
    proc.stdin.write("echo %s\n" % READY_MARK)
    proc.stdin.flush()
    text = []
    for line in proc.stdout:
        out.write(line)
        text.append(line)
        if line.strip() == READY_MARK:
            break
    out.flush()
    text = "".join(text)
    try:
        if not re.search(r"^%s\s*$" % HALT_MARK, text, re.MULTILINE):
            code, whole = run._finish("")
            _check(code, whole, sp, log)
            raise SimError("ngspice ended before the halt on %s; see %s" % (sp, log))
        bad = _ERROR_LINE.search(_HALT_LINES.sub("", text, count=1))
        if bad:
            raise SimError("ngspice reported '%s' on %s; see %s"
                           % (text[bad.start():].splitlines()[0].strip(), sp, log))
    except BaseException:
        run.end()
        raise
    return run
