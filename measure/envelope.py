# ==============================================================================
# envelope.py : tone gain and mean level period by period
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from measure import BrokenInput, check_sweep
from measure.tone import mean, phasor, whole_periods


@dataclass
class Envelope:
    start:   np.ndarray      # s, start of each period
    end:     np.ndarray      # s, end of each period
    gain_db: np.ndarray      # vout against vin over that period
    level:   np.ndarray      # mean of the level signal over that period


# ------------------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------------------

def envelope(time, vin, vout, level, frequency, origin):
    """Gain and mean level over each whole period from origin to the run's end.

    The periods are laid from origin, so an edge placed on a whole number of
    periods from it starts a period.
    """
    if frequency <= 0:
        raise BrokenInput("frequency must be positive")
    check_sweep(time, "time")
    count = whole_periods(time, frequency, origin)
    period = 1 / frequency
    if count < 2:
        raise BrokenInput(f"fewer than 2 whole periods after {origin:g} s")
    steps = np.diff(time[time >= origin])
    if steps.max() > period / 16:
        raise BrokenInput(f"time step {steps.max():g} s too coarse for {frequency:g} Hz")

    start = origin + period * np.arange(count)
    end = start + period
    gains = np.empty(count)
    levels = np.empty(count)
    for index, (begin, finish) in enumerate(zip(start, end)):
        tone_in = phasor(time, vin, frequency, begin, finish)
        if abs(tone_in) == 0:
            raise BrokenInput(f"no input tone between {begin:g} and {finish:g} s")
        ratio = phasor(time, vout, frequency, begin, finish) / tone_in
        gains[index] = 20 * np.log10(max(abs(ratio), 1e-30))
        levels[index] = mean(time, level, begin, finish)
    return Envelope(start=start, end=end, gain_db=gains, level=levels)


def window(curve, begin, finish):
    """Indices of the periods that lie wholly inside [begin, finish]."""
    tolerance = 1e-6 * (curve.end[0] - curve.start[0])
    return np.flatnonzero((curve.start >= begin - tolerance) & (curve.end <= finish + tolerance))


def settled(values, indices, what):
    if len(indices) == 0:
        raise BrokenInput(f"no whole period in the settled window of {what}")
    return float(np.mean(values[indices]))


def settle_time(curve, values, target, band, edge, finish):
    """Time from edge to the end of the last period in [edge, finish] outside target +- band.

    A response that never leaves the band settles in no time.
    """
    indices = window(curve, edge, finish)
    if len(indices) == 0:
        raise BrokenInput(f"no whole period between {edge:g} and {finish:g} s")
    outside = indices[np.abs(values[indices] - target) > band]
    if len(outside) == 0:
        return 0.0
    return float(curve.end[outside[-1]] - edge)
