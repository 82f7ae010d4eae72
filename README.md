# Tervane

Tervane is a multiplying delay-locked loop (MDLL) on SKY130 at 1.8 V for the transmit clock of a
serial-link PHY: 640 MHz from an 80 MHz reference (N = 8), 400 to 800 MHz from 50 to 100 MHz
references, 2 MHz loop bandwidth. Once a reference period an edge-select mux injects the clean
reference edge into a ring of current-starved inverters, so jitter never accumulates past 8 cycles;
a low-spur charge pump (switches at the mirrors' sources, discharge devices, and a replica branch held
at the control voltage by an op-amp) trims the ring so that the injected edge lands where the
ring's own would have. It ships to a chip team as IP with its start-up sequence, modes and model.

```
            +--------------------------------------------- fbk ---------------+
            |                                                                 |
refin -> [refbuf] -ref-> [mux] -lin-> [line: 5 starved inverters, band caps] -+-> [outbuf] -> clkout
                          ^ win, frc     ^ vctl            ^ b[3:0]           |      (serializer load)
                          |   ref_pd, fb_pd                                   | tap1, tap2
                          |      v                                            v
                          |    [pfd] -upb/dn-> [pump] -> vctl <- [loopcap]  [div8: TSPC Johnson /8]
                          |                      ^ ib_cp, ib_op  ^ t[5:0]     | win, div, q[3:0]
                          +----------------------|---------------|------------+
                                              [bias]        [vcinit ladder]
```

## Results

RESULTS_TABLE

## Use

Two commands, from the repository's root:

- `make loop` runs the main job: the whole transistor loop at the typical corner, from a preset band
  and control voltage with the ring 50 ps slow per reference cycle, and prints its figures
  (residual, edges per reference cycle, static offset, spur, power, loop gain, model agreement).
- `make check` passes the tests: the Python tests, then `signoff run signoff/tervane.toml`, whole,
  then the pending list. This is what CI runs (`.ci/run` installs what it needs first).

One bench at one corner while designing: `make line CORNER=ss_hot` (also `pump`, `bias`, `loop`).

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines (`signoff help`). It runs
the benches at the typical, slow-hot and fast-cold corners and holds every figure to the locked rows
of the specification (`signoff/tervane.limits.toml`, an unchanged copy). Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the one list of unmet rows and unbuilt parts, which CI prints.

## Layout of the repository

| path | what |
|---|---|
| `spice/` | one hand-written subcircuit a block; `tv_mdll.spice` is the top level |
| `benches/` | plain ngspice decks of the pump and bias benches |
| `model/` | the command benches (`line_bench`, `loop`), the measurements, the ngspice runner |
| `tests/` | pytest tests of the measurements; `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked rows, the pending list |
| `docs/` | review table, design notes |
