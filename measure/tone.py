# ==============================================================================
# tone.py : tone gain and loop settling of a transient
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import BrokenInput, check_sweep, read_table

MAX_IDLE_DRIFT_MV = 1.0


@dataclass
class ToneFigures:
    gain_db:   float
    phase_deg: float


# ------------------------------------------------------------------------------
# Integrals over a time window
# ------------------------------------------------------------------------------

def segment(time, signal, begin, end):
    """Samples of the signal on [begin, end], with both ends interpolated."""
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    return points, np.interp(points, time, signal)


def mean(time, signal, begin, end):
    points, values = segment(time, signal, begin, end)
    return np.trapezoid(values, points) / (end - begin)


def phasor(time, signal, frequency, begin, end):
    """Fourier coefficient of the straight-line interpolant of the samples.

    The integral is taken exactly over each step. A trapezoid sum of the
    product was exact only on an even grid, and the simulator packs its steps
    around every edge, which made the period that holds an edge read up to
    0.25 dB low at 0.5 ns steps.
    """
    points, values = segment(time, signal, begin, end)
    step = np.diff(points)
    keep = step > 0
    start, step = points[:-1][keep], step[keep]
    first, slope = values[:-1][keep], (np.diff(values)[keep] / step)
    rate = 2j * np.pi * frequency
    decay = np.exp(-rate * step)
    flat = -np.expm1(-rate * step) / rate
    ramp = (flat - step * decay) / rate
    total = np.sum(np.exp(-rate * start) * (first * flat + slope * ramp))
    return 2 * total / (end - begin)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def whole_periods(time, frequency, start):
    """Number of whole periods from start to the end of the run."""
    if start < time[0]:
        raise BrokenInput(f"start {start:g} s is before the first sample at {time[0]:g} s")
    # The small allowance keeps a window of exactly n periods from rounding down to n - 1.
    return int(np.floor((time[-1] - start) * frequency + 1e-9))


def tone_gain(time, vin, vout, frequency, start):
    """Gain and phase of vout against vin over the last whole periods after start."""
    period = 1 / frequency
    end = time[-1]

    # Whole periods, the last ones that fit
    periods = whole_periods(time, frequency, start)
    if periods < 1:
        raise BrokenInput(f"run ends at {end:g} s, before start {start:g} s plus one period")
    begin = end - periods * period

    tone_in = phasor(time, vin, frequency, begin, end)
    if tone_in == 0:
        raise BrokenInput(f"no input tone at {frequency:g} Hz")
    ratio = phasor(time, vout, frequency, begin, end) / tone_in

    phase = np.degrees(np.angle(ratio))
    if phase <= -180:
        phase += 360
    return ToneFigures(gain_db=float(20 * np.log10(abs(ratio))), phase_deg=float(phase))


def idle_drift_mv(time, idle, window):
    """Change of the mean idle level between the last two windows, in mV."""
    end = time[-1]
    if end - 2 * window < time[0]:
        raise BrokenInput(f"run of {end - time[0]:g} s is shorter than two {window:g} s windows")
    late = mean(time, idle, end - window, end)
    early = mean(time, idle, end - 2 * window, end - window)
    return float(1e3 * abs(late - early))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tone",
                                     description="Tone gain and loop settling of a transient.")
    parser.add_argument("table", help="wrdata table with columns time, vin, voutp, voutn, idle")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="start of the gain window in s")
    parser.add_argument("--window", type=float, required=True, help="settling window in s")
    args = parser.parse_args(argv)

    try:
        if args.frequency <= 0 or args.window <= 0:
            raise BrokenInput("frequency and window must be positive")
        if args.window < 1 / args.frequency:
            raise BrokenInput(f"window {args.window:g} s is shorter than one period")
        time, vin, voutp, voutn, idle = read_table(args.table, ["time", "vin", "voutp", "voutn", "idle"])
        check_sweep(time, "time")
        drift = idle_drift_mv(time, idle, args.window)
        tone = tone_gain(time, vin, voutp - voutn, args.frequency, args.start)
    except BrokenInput as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1

    print(f"idle_drift_mv = {drift:.6g}")
    if drift >= MAX_IDLE_DRIFT_MV:
        print(f"no gain: the loop had not settled, idle moved {drift:.3g} mV "
              f"between the last two {args.window:g} s windows (limit {MAX_IDLE_DRIFT_MV:g} mV)")
        return 0
    print(f"gain_db = {tone.gain_db:.6g}")
    print(f"phase_deg = {tone.phase_deg:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
