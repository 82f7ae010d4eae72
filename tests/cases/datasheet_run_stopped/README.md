# A sign-off run with the loop bench stopped at ff_cold

Input of tests/test_datasheet.py: a run folder as `signoff run` leaves it (values.csv and the loop
bench's log at each corner), for the datasheet generator. The loop bench exited non-zero at
ff_cold, so values.csv holds none of the loop rows bound at every corner; lock_tt and power, bound
at tt alone, are there. The rows' figures (lock_residual_ps, model_error_pct, edges_per_ref,
spo_ps, spur_dbc, power_mw at tt) are those of a run on the extracted PFD and pump; range_low,
jitter and power_mw at ss_hot and ff_cold are from the README's table of that run. The lines
settle_model_error_pct are written for the test, with values no row holds, so that a figure read
from the wrong line shows.
