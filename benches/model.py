"""The `model` bench: Tervane's block measurements at one corner, then the edge-by-edge model.

Run by signoff once a corner (python3 -m benches.model), every block as transistors through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (schematic until a block is drawn). Steps:
 1. the block measurements of benches/blocks.py (ring period table of all 16 bands, pump, leakage,
    loop capacitor, PFD and pump gain and null, ladder, window and injection path, the lock
    window's early and late tolerances at 400, 640 and 800 MHz, bias start-up, the pump's start
    from cp_en)
    and the noise estimate's inputs (benches/noise.py) at the 640 MHz operating point; the model's
    parameters file, params.json in $SIGNOFF_DIR, printed;
 2. the search of the architecture (section 2) emulated on the model's ring: the band by
    successive approximation with vctl at the ladder's middle tap, then the tap, for every output
    frequency from 400 to 800 MHz in 5 MHz steps (reference = f / 8); the loop settles each at the
    vctl where the model's ring gives the lock period; there the loop gain beta = N G |Kt| / C
    (model, from the measured blocks): beta_min, beta_max, and bandwidth_mhz = beta f_ref / 2 pi at
    640 MHz from 80 MHz;
 3. lock from power-up, band search included: tb/coldstart.py (the RTL in Icarus through cocotb
    around the model's Mdll, from the parameters file) at 80, 50 and 100 MHz: lock_time_us,
    lock_time_50mhz_us, lock_time_100mhz_us;
 4. jitter_rms_ps: the model's integrated jitter 10 kHz-40 MHz at the 640 MHz band and vctl, an
    estimate from simulated sensitivities and .noise (never from a noisy transient), with each
    source alone; at the typical corner only, the jitter row's corner (`python3 -m benches.noise
    --params` makes the estimate at the other corners from this bench's parameters file).
Figures are printed as 'name = number'; every other line is plain text. A figure whose part is
missing (the model package, the cold-start runner, the noise measurement) is not printed: the
bench prints the rest and exits non-zero. Any failed simulation exits non-zero.
"""
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import blocks, measure, spice
from benches.blocks import log

TARGET_STEP_HZ = 5e6        # the search's targets, every 5 MHz from 400 to 800 MHz
F_LO, F_HI = 400e6, 800e6
LOCK_REFS = (("lock_time_us", 80e6), ("lock_time_50mhz_us", 50e6), ("lock_time_100mhz_us", 100e6))
COLDSTART = blocks.ROOT / "tb" / "coldstart.py"
SEED = 1                    # the model's noise and the cold start's seed: fixed
JITTER_SEED = 1


def operating_points(tm, p, v_taps):
    """For every target frequency: (f_out, band, tap, f at the tap, vctl in lock, beta).
    A band that the search picks but the ring can't bring to the target raises MeasureError."""
    rows = []
    n = int(round((F_HI - F_LO) / TARGET_STEP_HZ))
    for k in range(n + 1):
        f = F_LO + k * TARGET_STEP_HZ
        band, tap, f_tap = blocks.search(lambda b, v: tm.ring_period(p, b, v), v_taps, f)
        v_lock = tm.lock_vctl(p, band, f / p.n)
        if v_lock is None:
            raise measure.MeasureError("the search picks band %d for %.0f MHz, which the ring "
                                       "does not reach over the table" % (band, f / 1e6))
        rows.append((f, band, tap, f_tap, v_lock, tm.loop_gain(p, band, v_lock)))
    return rows


def coldstart(params_path, f_ref, folder):
    """tb/coldstart.py at F_REF: the lock time (s) it prints as 'lock_time_us = X'."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cmd = [sys.executable, str(COLDSTART), "--params", str(params_path), "--fref", "%.6g" % f_ref,
           "--seed", str(SEED), "--dir", str(folder)]
    code, text = spice.timed(cmd, blocks.ROOT, folder / "coldstart.log")
    if code != 0:
        raise spice.SimError("tb/coldstart.py at %.0f MHz exited %d; see %s"
                             % (f_ref / 1e6, code, folder / "coldstart.log"))
    vals = [line.split("=", 1)[1] for line in text.splitlines()
            if line.split("=", 1)[0].strip() == "lock_time_us"]
    if len(vals) != 1:
        raise spice.SimError("tb/coldstart.py at %.0f MHz printed %d lock_time_us lines; see %s"
                             % (f_ref / 1e6, len(vals), folder / "coldstart.log"))
    try:
        us = float(vals[0])
    except ValueError:
        raise spice.SimError("tb/coldstart.py printed a garbled lock time '%s'" % vals[0]) from None
    if not math.isfinite(us) or us <= 0:
        raise spice.SimError("tb/coldstart.py printed lock_time_us %r" % vals[0])
    return us * 1e-6


def run_model(env, folder, params, info, jitter=True, lock=True):
    """Steps 2-4 on PARAMS; prints the figures. Returns the names of the figures that could not
    be made (empty when all were)."""
    failed = []
    tm = blocks.model_module()
    if tm is None:
        return ["bandwidth_mhz", "beta_min", "beta_max"] + [k for k, _ in LOCK_REFS] + ["jitter_rms_ps"]
    try:
        p = tm.Params.from_json(params)
    except Exception as exc:
        log("the model refuses the parameters: %s" % exc)
        return ["bandwidth_mhz", "beta_min", "beta_max"] + [k for k, _ in LOCK_REFS] + ["jitter_rms_ps"]
    v_taps = params["ladder"]["v_tap_v"]
    try:
        rows = operating_points(tm, p, v_taps)
    except (measure.MeasureError, AttributeError, ValueError) as exc:
        log("search emulation failed: %s" % exc)
        rows = None
        failed += ["bandwidth_mhz", "beta_min", "beta_max"]
    if rows is not None:
        log("search on the model's ring (SAR, band at tap 32, then the tap) and the loop gain in lock:")
        for f, band, tap, f_tap, v_lock, beta in rows:
            if round(f / 1e6) % 50 == 0:
                log("  %.0f MHz: band %d, tap %d (%.2f MHz, %+.3f %%), lock at %.4f V, Kt %.3f ns/V, "
                    "beta %.4f" % (f / 1e6, band, tap, f_tap / 1e6, 100 * (f_tap / f - 1), v_lock,
                                   tm.line_gain(p, band, v_lock) * 1e9, beta))
        lo = min(rows, key=lambda r: r[5])
        hi = max(rows, key=lambda r: r[5])
        res = max(rows, key=lambda r: abs(r[3] / r[0] - 1))
        mid = [r for r in rows if abs(r[0] - 640e6) < 1.0][0]
        print("bandwidth_mhz = %.4f" % (tm.bandwidth_hz(mid[5], mid[0] / p.n) / 1e6))
        print("beta_640 = %.4f" % mid[5])
        print("beta_min = %.4f" % lo[5])
        print("beta_max = %.4f" % hi[5])
        print("search_residual_max_pct = %.4f" % abs(100 * (res[3] / res[0] - 1)))
        log("beta smallest %.4f at %.0f MHz (band %d, %.3f V), largest %.4f at %.0f MHz (band %d, "
            "%.3f V); largest search residual at %.0f MHz" % (lo[5], lo[0] / 1e6, lo[1], lo[4],
                                                               hi[5], hi[0] / 1e6, hi[1], hi[4],
                                                               res[0] / 1e6))
        if not (0.0 < lo[5] and hi[5] < 1.0):
            log("loop gain outside 0..1 (design review R1): the loop's sense or gain is wrong")
    if lock:
        failed += lock_times(folder, params)
    if jitter:
        if rows is None:
            failed.append("jitter_rms_ps")
        else:
            failed += jitter_figure(tm, p, info, mid[1], mid[4])
    return failed


def lock_times(folder, params):
    """The three cold starts side by side; prints each lock time. Returns the failed names."""
    if not COLDSTART.is_file():
        log("lock times not run: tb/coldstart.py is missing (the logic's cold-start runner)")
        return [k for k, _ in LOCK_REFS]
    path = Path(folder) / "params.json"
    failed = []
    with ThreadPoolExecutor(max_workers=len(LOCK_REFS)) as ex:
        jobs = [(name, f, ex.submit(coldstart, path, f, Path(folder) / ("coldstart_%.0fmhz" % (f / 1e6))))
                for name, f in LOCK_REFS]
        for name, f, job in jobs:
            try:
                t = job.result()
            except spice.SimError as exc:
                log("lock from power-up at %.0f MHz failed: %s" % (f / 1e6, exc))
                failed.append(name)
                continue
            print("%s = %.3f" % (name, t * 1e6))
            log("lock from power-up at %.0f MHz in: %.3f us (the RTL around the model, seed %d)"
                % (f / 1e6, t * 1e6, SEED))
    return failed


def jitter_figure(tm, p, info, band, vctl):
    """jitter_rms_ps from the model at the 640 MHz band and lock vctl; by source too. Returns
    the failed names."""
    if p.noise is None:
        log("jitter not estimated: no noise inputs (%s)" % info.get("noise_error", "not measured"))
        return ["jitter_rms_ps"]
    if not hasattr(tm, "jitter"):
        log("jitter not estimated: the model has no jitter() yet")
        return ["jitter_rms_ps"]
    try:
        total, parts = tm.jitter(p, band, vctl, blocks.F_REF, JITTER_SEED, by_source=True)[:2]
    except Exception as exc:
        log("jitter estimate failed: %s: %s" % (type(exc).__name__, exc))
        return ["jitter_rms_ps"]
    print("jitter_rms_ps = %.4f" % (total * 1e12))
    srcs = parts.get("sources", parts) if isinstance(parts, dict) else {}
    log("integrated jitter 10 kHz-40 MHz at 640 MHz, an estimate from simulated sensitivities and "
        ".noise (model, seed %d): %.3f ps rms; by source alone: %s"
        % (JITTER_SEED, total * 1e12, ", ".join("%s %.3f ps" % (k, v * 1e12)
                                                 for k, v in srcs.items()
                                                 if isinstance(v, (int, float)))))
    return []


def main():
    t_wall = time.time()
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    os.environ["TERVANE_BENCH"] = "model"
    # the jitter row is bound at the typical corner only (the specification): the noise inputs and
    # the jitter estimate are made there; at the other corners the bench says so and prints none
    jitter_here = env["SIGNOFF_CORNER"] == "tt"
    params, info = blocks.measure_blocks(env, folder / "blocks", noise=jitter_here)
    path = blocks.write_params(params, folder)
    log("parameters file %s" % path)
    blocks.print_params(params)
    print_block_figures(params, info)
    log("block measurements: %.0f s of wall time" % (time.time() - t_wall))
    if not jitter_here:
        log("jitter not estimated at %s: the jitter row is the typical corner's; noise inputs not "
            "measured here" % env["SIGNOFF_CORNER"])
    failed = run_model(env, folder, params, info, jitter=jitter_here)
    log("model bench wall time %.0f s" % (time.time() - t_wall))
    if failed:
        log("figures not made: %s" % ", ".join(failed))
        return 1
    return 0


def print_block_figures(params, info):
    """The block figures that both benches print."""
    p = params["pump"]
    print("icp_ua = %.3f" % (p["icp_a"] * 1e6))
    print("pd_gain_ua = %.3f" % (p["gain_a"] * 1e6))
    print("pd_null_ps = %.3f" % (p["null_s"] * 1e12))
    print("leak_pa = %.2f" % (p["leak_a"] * 1e12))
    print("cap_pf = %.4f" % (params["cap_f"] * 1e12))
    if "tau_s" in params["ladder"]:             # the model bench's (the loop bench's file has none)
        print("ladder_tau_ns = %.3f" % (params["ladder"]["tau_s"] * 1e9))
    if "bias" in params:
        print("bias_startup_ns = %.2f" % (params["bias"]["startup_s"] * 1e9))
        print("pump_start_us = %.4g" % (params["bias"]["pump_startup_s"] * 1e6))
    print("inject_path_ps = %.3f" % (params["inject"]["path_s"] * 1e12))
    print("band = %d" % info["band"])
    print("vlock_v = %.4f" % info["v_op"])


if __name__ == "__main__":
    try:
        code = main()
        if code:
            # every non-zero exit says so in one line, as an exception's does below
            print("model bench failed: a check in the lines above did not hold")
        sys.exit(code)
    except (spice.SimError, measure.MeasureError) as exc:
        print("model bench failed: %s" % str(exc).replace("=", ":"), file=sys.stderr)
        sys.exit(1)
