# ==============================================================================
# recovery.py : tone and loop recovery after an input burst
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import BrokenInput, check_sweep, read_table
from measure.settling import NotSettled, moving_mean, settling
from measure.tone import mean, phasor

TOLERANCE_DB = 1.0
TOLERANCE_MV = 1.0
REFERENCE    = 0.5e-6
WINDOW       = 0.5e-6


@dataclass
class RecoveryFigures:
    gain_db:       float
    tone_s:        float
    idle_s:        float
    idle_level:    float
    excursion:     float
    excursion_at:  float
    peak:          float
    peak_at:       float


# ------------------------------------------------------------------------------
# Moving tone amplitude
# ------------------------------------------------------------------------------

def moving_amplitude(time, signal, frequency, periods=2, points=64):
    """Amplitude of the tone in Hann windows of whole periods, at every window's centre.

    The signal is resampled on an even grid of the given points a period.
    Returns the start and centre of each window and the amplitude in it.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise BrokenInput("time and signal differ in length")
    check_sweep(time, "time")
    if points % 2:
        raise BrokenInput("points a period must be even")
    step = 1 / (frequency * points)
    length = periods * points
    grid = time[0] + step * np.arange(int(np.floor((time[-1] - time[0]) / step * (1 + 1e-12))) + 1)
    if len(grid) < length + points:
        raise BrokenInput(f"run of {time[-1] - time[0]:g} s is shorter than {periods + 1} periods")
    values = np.interp(grid, time, signal)

    # Level drift
    # The output level drifts by about 1 V/us after the burst, which would add
    # a few mV to the tone in any short window. A centred mean over one period
    # follows such a ramp exactly and has a zero at the tone, so it is taken
    # off first.
    box = np.ones(points + 1)
    box[[0, -1]] = 0.5
    level = np.convolve(values, box / points, mode="valid")
    grid = grid[points // 2:len(grid) - points // 2]
    values = values[points // 2:len(values) - points // 2] - level

    window = np.sin(np.pi * (np.arange(length) + 0.5) / length) ** 2
    rotated = values * np.exp(-2j * np.pi * frequency * grid)
    sums = np.convolve(rotated, window[::-1], mode="valid")
    starts = grid[:len(sums)]
    return starts, starts + (length - 1) / 2 * step, 2 * np.abs(sums) / window.sum()


def tone_recovery(time, signal, frequency, burst_end, reference, tolerance_db,
                  periods=2, window=WINDOW):
    """Time after the burst at which the tone amplitude last left the band about the reference.

    Only windows that start at or after the end of the burst count, and each
    is placed at its centre. The amplitude must stay inside the band for the
    last two end windows of the run, or NotSettled is raised.
    """
    if reference <= 0:
        raise BrokenInput("reference amplitude must be positive")
    if burst_end + periods / frequency >= time[-1] - 2 * window:
        raise BrokenInput(f"burst end at {burst_end:g} s leaves no two {window:g} s windows "
                          f"in a run ending at {time[-1]:g} s")
    starts, centres, amplitude = moving_amplitude(time, signal, frequency, periods)
    after = starts >= burst_end - 1e-15
    centres = centres[after]
    with np.errstate(divide="ignore"):
        error_db = 20 * np.log10(amplitude[after] / reference)
    outside = np.flatnonzero(np.abs(error_db) > tolerance_db)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if centres[last] > time[-1] - 2 * window:
        raise NotSettled(f"the tone was still {error_db[last]:+.3g} dB from its level before "
                         f"the burst at {centres[last]:g} s, inside the last {2 * window:g} s")
    return float(centres[last + 1] - burst_end)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def recovery(time, vin, vout, idle, frequency, burst_start, burst_end,
             reference=REFERENCE, tolerance_db=TOLERANCE_DB, tolerance=1e-3 * TOLERANCE_MV,
             width=None, window=WINDOW):
    """Recovery of the output tone and of the idle level from an input burst.

    The levels before the burst are taken over the reference time that ends at
    the burst, and the idle level must have been steady there, within a tenth
    of the tolerance from the reference time before it.
    """
    time, vin, vout, idle = (np.asarray(column, dtype=float) for column in (time, vin, vout, idle))
    check_sweep(time, "time")
    if frequency <= 0 or reference <= 0 or window <= 0 or tolerance <= 0 or tolerance_db <= 0:
        raise BrokenInput("frequency, reference, window and tolerances must be positive")
    period = 1 / frequency
    width = period if width is None else width
    if burst_end <= burst_start:
        raise BrokenInput(f"burst ends at {burst_end:g} s, not after its start at {burst_start:g} s")
    if burst_start - 2 * reference < time[0]:
        raise BrokenInput(f"burst at {burst_start:g} s leaves no two {reference:g} s "
                          f"reference windows before it")

    # Levels before the burst
    before = (burst_start - reference, burst_start)
    tone_in = abs(phasor(time, vin, frequency, *before))
    tone_out = abs(phasor(time, vout, frequency, *before))
    if tone_in == 0 or tone_out == 0:
        raise BrokenInput(f"no tone at {frequency:g} Hz before the burst")
    level = mean(time, idle, *before)
    drift = level - mean(time, idle, burst_start - 2 * reference, burst_start - reference)
    if abs(drift) > tolerance / 10:
        raise NotSettled(f"idle moved {1e3 * drift:+.3g} mV between the two "
                         f"{reference:g} s windows before the burst")

    # Largest idle excursions from the burst on
    # Only means over whole periods of one tone amplitude count. A window
    # across either edge of the burst holds part of a large cycle, whose share
    # reads as a level shift.
    ends, means = moving_mean(time, idle, width)
    margin = width * (1 - 1e-9)
    during = ((ends >= burst_start + margin) & (ends <= burst_end)) | (ends >= burst_end + margin)
    deviation = means[during] - level
    worst = int(np.argmax(np.abs(deviation)))
    late = time >= burst_start
    raw = idle[late] - level
    peak = int(np.argmax(np.abs(raw)))

    tone_s = tone_recovery(time, vout, frequency, burst_end, tone_out, tolerance_db, window=window)
    idle_s = settling(time, idle, burst_end + margin, tolerance, width, window, final=level).settle_s
    if idle_s > 0:
        idle_s += margin
    return RecoveryFigures(
        gain_db=float(20 * np.log10(tone_out / tone_in)),
        tone_s=tone_s,
        idle_s=float(idle_s),
        idle_level=float(level),
        excursion=float(deviation[worst]),
        excursion_at=float(ends[during][worst] - burst_start),
        peak=float(raw[peak]),
        peak_at=float(time[late][peak] - burst_start),
    )


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.recovery",
                                     description="Tone and loop recovery after an input burst.")
    parser.add_argument("table", help="wrdata table with columns time, vin, voutp, voutn, idle")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--burst-start", type=float, required=True, help="start of the burst in s")
    parser.add_argument("--burst-end", type=float, required=True, help="end of the burst in s")
    parser.add_argument("--reference", type=float, default=REFERENCE,
                        help="time before the burst that sets the levels, in s")
    parser.add_argument("--tolerance-db", type=float, default=TOLERANCE_DB,
                        help="tone amplitude band in dB")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_MV, help="idle band in mV")
    parser.add_argument("--window", type=float, default=WINDOW,
                        help="end window that must stay inside the bands, in s")
    args = parser.parse_args(argv)

    try:
        time, vin, voutp, voutn, idle = read_table(args.table,
                                                   ["time", "vin", "voutp", "voutn", "idle"])
        figures = recovery(time, vin, voutp - voutn, idle, args.frequency,
                           args.burst_start, args.burst_end, args.reference,
                           args.tolerance_db, 1e-3 * args.tolerance, window=args.window)
    except BrokenInput as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    except NotSettled as reason:
        print(f"not recovered: {reason}")
        return 0

    print(f"gain_before_db = {figures.gain_db:.6g}")
    print(f"tone_recovery_us = {1e6 * figures.tone_s:.6g}")
    print(f"idle_recovery_us = {1e6 * figures.idle_s:.6g}")
    print(f"idle_before_v = {figures.idle_level:.6g}")
    print(f"idle_excursion_mv = {1e3 * figures.excursion:.6g}")
    print(f"idle_excursion_us = {1e6 * figures.excursion_at:.6g}")
    print(f"idle_peak_mv = {1e3 * figures.peak:.6g}")
    print(f"idle_peak_us = {1e6 * figures.peak_at:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
