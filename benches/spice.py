"""Run ngspice decks for the project's command benches.

A bench script writes a deck that includes $SIGNOFF_HEADER (models, corner, temperature, seed)
and $SIGNOFF_NETLIST (the cells as signoff supplies them), runs it here in batch mode, one
thread, in its own folder, and reads the vectors back. Any failure raises SimError: a missing
header or netlist, a non-zero exit, an error line in the log, or a missing or short output file.
"""
import os
import re
import subprocess
from pathlib import Path

import numpy as np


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


def run(deck, folder, name, timeout_s=None):
    """Write DECK as FOLDER/NAME.sp, run ngspice in batch mode, return the log text.

    The deck writes its own vectors (wrdata) into FOLDER. timeout_s: None waits as long as the
    run takes; signoff's own bench time-out bounds the whole script.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
    sp = folder / (name + ".sp")
    sp.write_text(deck)
    log = folder / (name + ".log")
    proc = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=timeout_s)
    log.write_text(proc.stdout)
    if proc.returncode != 0:
        raise SimError("ngspice exited %d on %s; see %s" % (proc.returncode, sp, log))
    bad = _ERROR_LINE.search(proc.stdout)
    if bad:
        line = proc.stdout[bad.start():].splitlines()[0]
        raise SimError("ngspice reported '%s' on %s; see %s" % (line.strip(), sp, log))
    return proc.stdout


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
