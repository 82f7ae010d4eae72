"""Worked example of tervane_model: the loop at 80 MHz in, band 11, on a parameters file.

    python3 worked_example.py PARAMS.json

With the project's example file (tests/cases/params_example_tt.json, written by hand from the
schematic figures of the project's notes; not a run) it prints the figures of the model's README,
section "Worked example", and exits non-zero if one differs from them by more than its stated
tolerance (CI runs it so on a fresh install of the package: make model-package). With any other
parameters file, pass --no-check: it prints the figures only.
"""
import sys

import tervane_model as tm

# the README's figures for the example file, each with the tolerance it is held to
EXPECTED = {
    "lock_vctl_v": (0.9876, 5e-4),
    "line_gain_ns_per_v": (-0.7665, 5e-4),
    "beta": (0.1302, 5e-4),
    "bandwidth_mhz": (1.658, 2e-3),
    "settle_cycles": (29, 0),
    "first_errors_ps": ([50.00, 43.27, 37.45, 32.42], 0.02),
}


def figures(path, band=11, f_ref=80e6):
    p = tm.Params.from_json(path)
    v = tm.lock_vctl(p, band, f_ref)
    beta = tm.loop_gain(p, band, v)
    v0 = tm.vctl_for_error(p, band, f_ref, 50e-12)        # the ring 50 ps slow a cycle
    e, _ = tm.track(p, band, v0, 50e-12, 40, f_ref)
    return {
        "lock_vctl_v": v,
        "line_gain_ns_per_v": tm.line_gain(p, band, v) * 1e9,   # s/V -> ns/V
        "beta": beta,
        "bandwidth_mhz": tm.bandwidth_hz(beta, f_ref) / 1e6,
        "settle_cycles": tm.settle_cycles(beta, 50.6e-12, 1e-12),
        "first_errors_ps": [x * 1e12 for x in e[:4]],
    }


def main(argv):
    args = [a for a in argv[1:] if a != "--no-check"]
    if len(args) != 1:
        sys.exit("usage: worked_example.py PARAMS.json [--no-check]")
    got = figures(args[0])
    bad = []
    for name, value in got.items():
        print("%s = %s" % (name, " ".join("%.4f" % x for x in value) if isinstance(value, list)
                           else ("%.4f" % value if isinstance(value, float) else value)))
        if "--no-check" in argv:
            continue
        want, tol = EXPECTED[name]
        pairs = zip(value, want) if isinstance(want, list) else [(value, want)]
        if isinstance(want, list) and len(value) != len(want):
            bad.append(name)
        elif any(abs(g - w) > tol for g, w in pairs):
            bad.append(name)
    if bad:
        print("differs from the README's worked example: %s" % ", ".join(bad))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
