"""Plot the output's phase noise by source, an estimate: generates doc/img/phase_noise_tt.png.

    python3 scripts/plot_phase_noise.py PARAMS.json [--noise NOISE.json] [--run NAME]
                                        [--band B] [--vctl V] [--f-ref HZ] [--seed S] [--out PNG]

PARAMS.json is a parameters file of the model (the model bench writes $SIGNOFF_DIR/params.json
from the transistor runs at one corner, with the noise terms of benches/noise.py). The curves come
from tervane_model.jitter(..., by_source=True): seeded per-edge noise in the edge-by-edge model,
from the noise terms, which are themselves estimates from simulated sensitivities and .noise (no
noisy transient). The plot says so, and names the parameters file, its corner and source
(schematic or extracted), and the run given by --run.

--noise takes the "noise" section from another file (benches/noise.py's noise.json, or a parameters
file) in place of PARAMS' own; the plot then names both.

Band: --band, or else the band whose lock voltage at N f_ref lies nearest the middle of the control
range (0.85 V); vctl: --vctl, or else that band's lock voltage.
"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import matplotlib                                   # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402
import numpy as np                                  # noqa: E402

import tervane_model as tm                          # noqa: E402
from tervane_model.loop import lock_vctl            # noqa: E402

VC_MID = 0.85
NAMES = {"ring_thermal": "ring, thermal", "ring_flicker": "ring, flicker",
         "pump": "pump and bias", "refbuf": "reference buffer", "outbuf": "output buffer",
         "total": "total"}


def pick_band(p, f_ref):
    """(band, vctl): the band whose lock voltage lies nearest VC_MID."""
    best = None
    for b in range(16):
        v = lock_vctl(p, b, f_ref)
        if v is not None and (best is None or abs(v - VC_MID) < abs(best[1] - VC_MID)):
            best = (b, float(v))
    if best is None:
        raise SystemExit("no band of %s reaches %g Hz" % (p.where, p.n * f_ref))
    return best


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--noise", default=None, help="take the noise terms from this file")
    ap.add_argument("--run", default=None, help="the run that wrote PARAMS (named on the plot)")
    ap.add_argument("--band", type=int, default=None)
    ap.add_argument("--vctl", type=float, default=None)
    ap.add_argument("--f-ref", type=float, default=80e6)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--out", default=str(ROOT / "doc/img/phase_noise_tt.png"))
    ap.add_argument("--source", help="what the blocks were, in place of the file's own 'source' "
                    "(a file written before the benches read it from signoff's netlist)")
    a = ap.parse_args()

    d = json.loads(Path(a.params).read_text())
    if a.source:
        d["source"] = a.source
    noise_from = "%s runs" % d.get("source", "?")
    if a.noise:
        nd = json.loads(Path(a.noise).read_text())
        d["noise"] = nd["noise"] if "noise" in nd else nd
        det = nd.get("details", {})
        noise_from = ("benches/noise.py at %s, band %s, vctl %.3f V (schematic)"
                      % (det["corner"], det["band"], det["vctl_v"]) if "corner" in det
                      else a.noise)
    p = tm.Params.from_json(d)
    band, vctl = (a.band, a.vctl) if a.band is not None else pick_band(p, a.f_ref)
    if a.band is not None and vctl is None:
        vctl = lock_vctl(p, band, a.f_ref)
    total, info = tm.jitter(p, band, vctl, a.f_ref, a.seed, by_source=True)
    f = np.asarray(info["offset_hz"])
    if f.size < 2 or not np.all(np.isfinite(f)):
        raise SystemExit("the model gave no spectrum")

    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for name in ("ring_thermal", "ring_flicker", "pump", "refbuf", "outbuf", "total"):
        l = np.asarray(info["l_dbc_hz"][name])
        rms = total if name == "total" else info["sources"][name]
        ax.semilogx(f, l, lw=2.2 if name == "total" else 1.2,
                    color="k" if name == "total" else None,
                    label="%s: %.2f ps rms" % (NAMES[name], rms * 1e12))
    ax.set_xlim(1e4, 4e7)
    ax.set_xlabel("offset from %.0f MHz (Hz)" % (info["f_out_hz"] / 1e6))
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="lower left", fontsize=8, title="jitter 10 kHz-40 MHz", title_fontsize=8)
    run = a.run or a.params
    ax.set_title("Tervane output phase noise by source: an ESTIMATE (edge-by-edge model)\n"
                 "loop parameters: %s, corner %s\nnoise terms: %s\n"
                 "band %d, vctl %.3f V, beta %.3f, seed %d; run: %s"
                 % (p.source, p.corner, noise_from, band, float(info["vctl"]), info["beta"],
                    a.seed, run), fontsize=7.5)
    fig.text(0.01, 0.005, "Estimate: seeded per-edge noise in the edge-by-edge model from the "
             "ISF and .noise terms (no noisy transient). Generated by scripts/plot_phase_noise.py.",
             fontsize=7)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.out)
    print("wrote %s: total %.3f ps rms (estimate), band %d, vctl %.3f V"
          % (a.out, total * 1e12, band, float(info["vctl"])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
