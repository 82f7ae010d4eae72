# tervane_model

The edge-by-edge time-domain model of the Tervane MDLL, in Python with numpy and scipy only
(no simulator). `pip install ./model` gives the package `tervane_model`. The equations, the
parameters file and the API are described below; the full text follows with the jitter
estimate.

- `Params.from_json(path_or_dict)`, `Params.to_json(path)`: the parameters file of one corner.
- `ring_period(p, band, vctl)`, `line_gain(p, band, vctl)`, `loop_gain(p, band, vctl)`,
  `bandwidth_hz(beta, f_ref)`.
- `track(p, band, vctl0, e0_s, n_cycles, f_ref)`: the loop from a preset state.
- `Mdll(p, f_ref_hz, seed=0)`: the event model (`next_event()`).
