"""Tervane's command benches (python3 -m benches.NAME), the ngspice runner and the measurements.

Run by signoff from the project's root, one corner at a time; each writes its own decks from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. The edge-by-edge model is a separate package,
model/tervane_model, which needs no ngspice.
"""
import atexit
import os
import resource
import time

_START = time.monotonic()


def _write_bench_time():
    """Under signoff (SIGNOFF_DIR set): the bench's own wall time and its CPU time (this process
    and every child it waited for: ngspice, Icarus, the flow), bench.time in the run's folder,
    which scripts/time_table.py reads beside each ngspice run's own NAME.log.time."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        return
    me = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime
    with open(os.path.join(folder, "bench.time"), "w") as out:
        out.write("wall_s %.3f cpu_s %.3f\n" % (time.monotonic() - _START, cpu))


atexit.register(_write_bench_time)
