# Inputs of tests/test_sweeps.py

Written for the sweeps' readers (scripts/sweep_pump.py, scripts/sweep_lock.py, scripts/sweeplib.py):

- `values.csv`: signoff's spec/values.csv layout, three samples of the pump's mismatch row, sample 3
  set over the limit by hand; `values_garbled.csv`: a number that does not read.
- `pump_run.log`: the figure lines of one sample's ngspice log of the pump bench (sample 1 of a
  3-sample run at tt).
- `trace_locked.txt`, `results_locked.jsonl`: tb/coldstart.py's trace (rows cut to two a state
  change) and case record of a cold start at tt, 50 MHz, seed 1, on tests/cases/params_tt.json.
- `trace_calfail.txt`, `results_calfail.jsonl`: a cold start that ends in cal_fail, written by hand
  in the same formats.
