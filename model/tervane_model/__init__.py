"""Tervane MDLL model: the edge-by-edge loop in Python (numpy and scipy only).

    Params.from_json(path_or_dict)          the parameters file of one corner
    ring_period, line_gain                  T(band, vctl) and Kt = dT/dvctl
    loop_gain, bandwidth_hz                 beta = N G |Kt| / C and beta f_ref / (2 pi)
    ChargeTable                             the PFD and pump's charge a window Q(e), from a table
    track                                   the loop from a preset state, cycle by cycle
    jitter                                  integrated jitter 10 kHz-40 MHz, an estimate
    Mdll                                    the event model a logic bench closes its loops around

See README.md beside this package for the equations and a worked example.
"""
from .params import Params, ParamsError
from .pump import ChargeTable
from .ring import ring_period, line_gain, frequency, vctl_for_period
from .loop import (loop_gain, bandwidth_hz, sampled_step, settle_cycles, lock_period,
                   lock_vctl, vctl_for_error, beta_range)
from .mdll import Mdll, track, johnson_next, JOHNSON_CYCLE
from .jitter import jitter, JitterError

__all__ = ["Params", "ParamsError", "ChargeTable", "ring_period", "line_gain", "frequency", "vctl_for_period",
           "loop_gain", "bandwidth_hz", "sampled_step", "settle_cycles", "lock_period",
           "lock_vctl", "vctl_for_error", "beta_range", "Mdll", "track", "johnson_next", "JOHNSON_CYCLE",
           "jitter", "JitterError"]
__version__ = "0.4.0"
