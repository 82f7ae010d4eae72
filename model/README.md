# tervane_model: the edge-by-edge model of the Tervane MDLL

The Tervane MDLL (SKY130, 1.8 V; 640 MHz from 80 MHz, N = 8; 400-800 MHz from 50-100 MHz) as a
time-domain model, edge by edge: the ring's edges from its period at the present control
voltage, the divider and its window, the injection of the reference, the PFD clipped to the
window, the pump's charge on the loop capacitor, leakage, the start-up ladder, the bias start-up,
the lock window's flags, align, bypass and a stuck reference. Pure Python with numpy and scipy
(no circuit simulator), for the chip team and for the project's logic bench.

    pip install ./model            # gives the package tervane_model

Every figure the model gives is a **model** figure; it is only as good as its parameters file,
which the project's model and loop benches write from transistor runs at one corner (its
`source` says schematic or extracted layout). The jitter figure is an **estimate** from
simulated noise sensitivities and device noise, and says so.

## The equations

Times are those at the mux's pins. A ring period runs from an edge at the line's input, t_e (a
fbk edge passed by the mux, an injected reference edge, or a restart), to the ring's own next
rising edge at fbk, t_f = t_e + T, with

    T = T(band, vctl)            the parameters' table, monotone cubic (PCHIP) in vctl per band,
                                 held at the end values outside the table (Kt = 0 there)
    Kt = dT/dvctl < 0            a higher vctl makes the line faster (the architecture's sense)

evaluated at mid-period. The divider (a Johnson counter, bit k = q_k: 0, 1, 3, 7, 15, 14, 12, 8)
clocks on tap2's rise, modelled at t_e + T/2; it is held at 0000 while bias_en is low or the line
is forced. inj_en is retimed on the entry to 1111, so it acts between windows. State 0000 with
injection on arms the window around the next fbk rise:

    t_open = t_f - o T,   t_close = t_f + c T,    (o, c) from the window table at 1/T,
                                                 linear in frequency, held at the ends

Inside the window the mux passes the reference in place of fbk (d = inject.path_s):

| reference | the line's next edge | the PFD's reference edge |
|---|---|---|
| already high at the opening (early) | t_e = t_open + d | t_open |
| rises at t_ref inside the window | t_e = t_ref + d | t_ref |
| still low at the close (late) | t_e = t_close (the line's own edge) | t_close |

The PFD sees e = t_f - t_ref_pd (positive when the reference comes first: the ring is slow) and
is reset at the close; once both edges are in, the pump puts Q(e) onto C, vctl += Q(e) / C
(once the pump is usable, below). Q(e) is the parameters' charge table (`pump.py`), the
charge a reference period measured at phase errors e_0 < e_1 < ... with the loop's window:

    Q(e) = Q_i + (e - e_i) (Q_{i+1} - Q_i) / (e_{i+1} - e_i)     for e_i <= e <= e_{i+1}

and outside the table the end segments' lines (the end slopes: UP and DN each keep their own).
The null e0 is the error where Q(e0) = 0 and the gain G is the slope of the segment holding it
(the mean of the two when e0 is a table point), so near lock Q = G (e - e0). A file without a
table gives G and e0 alone, and Q = G (e - e0) at every error.

So with the reference inside the window, cycle after cycle (the architecture, section 1):

    e[k+1] = d + N T(vctl[k+1]) - T_ref,    vctl[k+1] = vctl[k] + G (e[k] - e0) / C
    e[k+1] - e0 = (1 - beta) (e[k] - e0),   beta = N G |Kt| / C,   f_bw = beta f_ref / (2 pi)

The loop settles on the pump's null e0; the ring's period then is (T_ref + e0 - d) / N.

The pump is usable from

    t_ready = max(t_bias_en + bias.startup_s, t_cp_en + bias.pump_startup_s)

t_bias_en and t_cp_en the last rises of bias_en and cp_en (the pump's bias), each held high since:
a window before t_ready charges nothing, and cp_en's fall ends it (its next rise starts the wait
again: the pump's bias restarts from its rails).

Between windows vctl is pulled to the ladder's tap, vctl -> v_tap + (vctl - v_tap) exp(-t / tau),
while vc_en; held while the pump is usable; and discharged at leak_a / C otherwise (before
t_ready too). vctl stays within 0..vdd.

Lock window, with its two tolerances at the ring's frequency 1/T,

    (te, tl) = the parameters' lockwin table at 1/T, linear in frequency, held at the ends

(a tolerance linear in frequency is a fixed delay: tv_lockwin's are gate delays, not a share of
the period): a window's cycle is early when the reference is already high te T before t_f,
late when it is still low tl T after t_f; each flag is a pulse from the late sample, t_f + tl T,
lasting 4 ring periods. Align: with align high, the first line fall (at the divider's clock) that finds the
reference low sets the force flop: line and divider are held (q = 0000); the next reference rise
releases both and is the line's edge 0 (t_e = t_ref + d), so the window surrounds the 8th rising
edge after it. Bypass: the output follows the reference, ring and divider are held (q = 0, div =
0; the mux's force flop). Left with the reference low, as the logic leaves it (on the reference's
fall), the flop holds them until the reference's next rise, edge 0 as align's release; left with
the reference high, the flop clears at once and the ring runs on from the reference's last rise
(or from half a period on, if fbk had already fallen). A reference stuck high acts as
an early one (injected at each opening, UP), stuck low as a late one (the line's edge at each
close, DN), each bounded by the window.

## The parameters file

JSON, one corner. Every key is required except `noise`; `about` (free text) is allowed at the top
and in every section; any other key, a missing key, a wrong length, a non-finite number or a file
that is not JSON raises `ParamsError` naming the file and the key.

```
{ "corner": "tt", "vdd": 1.8, "temp_c": 27, "source": "schematic",
  "n": 8,
  "ring":   {"vctl_v": [ascending control voltages], "period_s": [[T at each vctl] for band 0..15]},
            # free-running output period of the ring (line closed through the mux, with the divider's
            # and output buffer's loads); band 15 fastest; higher vctl = shorter T
  "pump":   {"table_error_s": [e_k ascending], "table_charge_c": [Q(e_k)],
             "gain_a": G, "null_s": e0, "icp_a": Icp, "leak_a": I_leak},
            # charge a window Q(e), e = t(fb_pd) - t(ref_pd) > 0 when the reference comes first,
            # both edges clipped to the window: the table (both keys or neither; Q must rise with
            # e), its G and e0 derived (given beside it they must agree); without a table,
            # Q = G * (e - e0); leak_a > 0 discharges vctl while the pump is off
  "cap_f":  C,
  "ladder": {"v_tap_v": [64 voltages, tap 0..63 ascending], "tau_s": settling onto vctl while vc_en},
  "window": {"freq_hz": [400e6, 640e6, 800e6], "open_frac": [..], "close_frac": [..]},
            # opens open_frac*T before the ring's own 8th rising edge at fbk, closes close_frac*T after
  "inject": {"path_s": d},       # ref->out less fbk->out in the window
  "lockwin":{"freq_hz": [400e6, 640e6, 800e6], "tol_early_frac": [..], "tol_late_frac": [..]},
            # early: the reference high tol_early*T before fbk's rise; late: still low tol_late*T
            # after it; freq_hz may be left out, with two numbers that hold at every frequency
  "bias":   {"startup_s": t1, "pump_startup_s": t2},
            # pump usable t1 after bias_en rises (cp_en already high), t2 after cp_en rises
            # (tv_bias already running)
  "noise":  {"f0_hz": 640e6, "ring_thermal_l1mhz": a, "ring_flicker_l1mhz": b,
             "pump_white_a2_hz": w, "pump_flicker_a2": k, "pump_on_s": ton,
             "refbuf_sigma_s": s1, "outbuf_sigma_s": s2} }
```

`icp_a` is the pump's DC current, kept for reference: the loop uses the short-pulse gain G. The
window fractions must be below 0.5 (the divider's clock comes about 0.5 T after fbk's rise) and
the lock window's tolerances inside the window at every frequency (early below the opening's
fraction, late below the close's). The model bench writes `lockwin` from tv_lockwin on
transistors at its corner: at 400, 640 and 800 MHz, each tolerance the reference's offset at the
cell's ref pin from fbk's armed rising edge at which the flag starts, bisected to 0.001 T (its
`about` says how). An older file's single `"lockwin": {"tol_frac": x}` is still read, as both
tolerances at every frequency, and is written back in the two-key form.

A file may say `"scope": "track"` (the default is `"full"`): the loop bench writes such a file,
with what the loop in track takes and no more. In it a band's row of `ring.period_s` may be
`null` (the band was not measured; at least one is), and `lockwin`, `bias` and `ladder.tau_s`
are left out (it is an error to give them). `track`, `loop_gain`, `lock_vctl`, `vctl_for_error`
and the ring's functions work on its measured bands and raise `ValueError` on the others;
`beta_range` (every band) raises, and so does `Mdll` (`ParamsError`: the cold start, search and
modes need the whole file).

## The jitter estimate

`jitter()` draws seeded noise per edge, each source from its own stream, into the loop linearised
about lock, and integrates the output's time-error spectrum from 10 kHz to 40 MHz:

- ring thermal: white period noise, sigma_T^2 = c T with c = a (1 MHz)^2 / f0^2 (Hajimiri's
  L(f) = f0^2 c / f^2);
- ring flicker: each period T (1 + y_n), y a fractional-frequency noise of two-sided density
  h / |f|, h = b (1 MHz)^3 / f0^2 (so that L(f) = b (1 MHz / f)^3);
- pump: S_i = w + k/f (one-sided) while on for t_on a window: a charge q_k of variance w t_on / 2
  plus t_on times a 1/f sequence of density k / (2 |f|) below f_ref / 2 (flicker above it, up to
  1 / (2 t_on), folded in as white), into vctl as q_k / C and into the period through Kt;
- reference buffer: white on each reference edge (injected edge and PFD alike);
- output buffer: white on each output edge.

With S_k = N Kt dvctl_k, U_k the ring's noise summed over cycle k and r_k the reference edge's
jitter: x[8k + j] = r_k + (j / N) S_k + (ring noise of periods 0..j-1 of the cycle);
e[k+1] = r_k - r_{k+1} + S_k + U_k; S[k+1] = S_k - beta e[k+1] + N Kt q_{k+1} / C. The spectrum
is Welch's (Hann, 2^16 reference cycles, resolution under 5 kHz); L(f) = (2 pi f_out)^2 S_x / 2.
c and h are taken at the parameters' f0 and kept at other bands; the reference source itself is
noiseless.

## API

| call | returns |
|---|---|
| `Params.from_json(path_or_dict)`, `p.to_json(path)`, `p.to_dict()`, `p.replace(**{"pump.gain_a": g})` | the parameters (`ParamsError` if bad) |
| `p.window_fracs(f_out)`, `p.lockwin_tols(f_out)` | (open, close) and (early, late), fractions of T at f_out, linear in frequency |
| `ring_period(p, band, vctl)`, `line_gain(p, band, vctl)` | T (s), Kt = dT/dvctl (s/V, negative) |
| `p.pump_charge(e)`, `ChargeTable(errors_s, charges_c)` (`.charge(e)`, `.null`, `.gain`) | the PFD and pump's charge a window (C) at error e (s): the table's, linear inside, end slopes outside; or G (e - e0) |
| `loop_gain(p, band, vctl)`, `bandwidth_hz(beta, f_ref)` | beta = N G \|Kt\| / C (negative with a wrong sense), beta f_ref / (2 pi) |
| `beta_range(p, f_lo=400e6, f_hi=800e6)` | (beta_min, beta_max, (band, vctl) of each) over every band where f lies in the range |
| `lock_vctl(p, band, f_ref)`, `vctl_for_error(p, band, f_ref, e_s)`, `vctl_for_period(p, band, T)` | vctl (None if the band does not reach it) |
| `sampled_step(e_start, e_null, beta, n)`, `settle_cycles(beta, e_from, e_to)` | the hand-check forms |
| `track(p, band, vctl0, e0_s, n_cycles, f_ref)` | (e, vctl): the PFD's error at each window (s, positive = ring late, clipped to the window) and vctl before its charge, from the preset (injection and pump on, the ring's 8th edge e0_s late at the first window) |
| `jitter(p, band, vctl, f_ref, seed, by_source=False)` | rms jitter (s), an estimate; with by_source `(total, info)`: `info["sources"]` each source alone, `info["offset_hz"]`, `info["l_dbc_hz"][name or "total"]`, `info["label"]`; vctl None = the lock voltage |
| `Mdll(p, f_ref_hz, seed=0)` | the event model (below) |

`Mdll` controls (attributes, or `m.set(**controls)`), set whenever the logic's outputs change:
`bias_en, band (0..15), vc_en, tap (0..63), cp_en, inj_en, align, bypass`, `ref_mode` ("run",
"high", "low"), `f_ref_hz`. `m.next_event()` returns the next `(t_s, name, value)` in time order,
given the controls as they stand: "ref" 0/1 (the reference at the logic's clock pin), "div" 0/1
(q3), "q" 0..15, "early"/"late" 1 then 0. `m.next_event(until=t)` returns None, with m.t moved to
t, when nothing comes before t; `m.advance_to(t)` returns the list of events up to t. Without
`until`, None means nothing can happen under the present controls (bypass with a stuck
reference). State: `m.t`, `m.vctl`, `m.errors` [(t_f, e_s) at each window], `m.q`, `m.div`,
`m.ref`. Options: `vctl0` (0 V: the capacitor empty at power-up), `ref_phase_s` (the reference's
first rise; half a period), `ring_jitter` (white period noise from the noise terms, seeded; off).
The seed also sets the ring's phase at power-up. `m.preset_track(band, vctl, e_s)` puts the model
in track now, the ring's own edge e_s after the reference's next rise at the first window.

## Worked example

`tests/cases/params_example_tt.json` is an **example** written by hand from the schematic figures
of the project's notes (not a run; its `about` says how). Run here with it, model figures
(`examples/worked_example.py` runs the same lines and holds them to these figures; `make
model-package` at the repository's root installs the package in a fresh environment and runs it,
and CI does so on every landing):

```python
import tervane_model as tm
p = tm.Params.from_json("tests/cases/params_example_tt.json")
v = tm.lock_vctl(p, 11, 80e6)          # 0.9876 V: T = (12.5 ns - 0.6 ps - 0.6 ps) / 8 = 1.5623 ns
tm.line_gain(p, 11, v)                 # -0.7665 ns/V
beta = tm.loop_gain(p, 11, v)          # 8 x 86 uA x 0.7665 ns/V / 4.05 pF = 0.1302
tm.bandwidth_hz(beta, 80e6)            # 1.658 MHz
v0 = tm.vctl_for_error(p, 11, 80e6, 50e-12)            # 0.97942 V: the ring 50 ps slow a cycle
e, vc = tm.track(p, 11, v0, 50e-12, 40, 80e6)          # 50.00, 43.27, 37.45, 32.42 ... ps
tm.settle_cycles(beta, 50.6e-12, 1e-12)                 # 29 cycles to within 1 ps of the null
tm.jitter(p, 11, v, 80e6, seed=1, by_source=True)      # 1.552 ps (example noise terms): ring
                                                        # thermal 1.544, flicker 0.124, pump 0.074,
                                                        # reference buffer 0.047, output buffer 0.035
m = tm.Mdll(p, 80e6)
m.preset_track(11, v0, 50e-12)
m.next_event()                          # (6.25e-09, 'ref', 1)
m.next_event()                          # (7.03e-09, 'q', 1) ...
```

A cold start is the logic's: raise `bias_en`; raise `cp_en` (the pump's bias, its switches open:
no window opens without `inj_en`) and search band and tap with `vc_en` on and injection off
(counting `div` edges against `ref`); then `align` for one reference cycle, once `cp_en` has been
high the pump's start; then `inj_en` with `vc_en` off. A scripted driver (not kept; band and tap
set by hand, `cp_en` raised with `inj_en`) ran 20 us at 80 MHz as 19,189 events (12,792 divider states) in 0.17 s on this machine, and at
50 MHz as 11,993 events in 0.10 s; `jitter()` with `by_source` takes about 1 s.

## What the model does not hold

- The first ring period after a hold (align, bypass) is taken equal to the later ones, and the
  select path's own delay at the window's opening and close is not in the parameters (the in-window
  path d is used at the opening; none at the close).
- The PFD's charge is the table's inside its errors (-80..+80 ps as the benches measure it) and
  linear on the end slopes outside (also for the long pulses of a stuck reference, where the
  block's charge tends to Icp times the width); it lands on C at once when both edges are in.
- The lock window's flags are pulses from the late sample (t_f + tl T), not from the window's
  close to the next opening as tv_lockwin's are, and they switch sharply at each tolerance, where
  the cell's flag, not yet resolved, spreads over about a picosecond of offset. The pump's start
  is a step at t_ready: nothing before it, the whole table after (a half-started pump, DN on
  before UP, is not modelled). vctl ripple, supply noise, duty cycle and half-periods are not
  modelled; outside the table's vctl range the ring is held.
- Noise: c and h from f0 are kept at every band; the ring's noise enters as period noise (no
  phase dependence inside a period); the reference source is noiseless.
