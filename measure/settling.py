# ==============================================================================
# settling.py : loop settling and output excursion after a step
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import BrokenInput, check_sweep, read_table
from measure.tone import mean

PERIOD        = 20e-9
TOLERANCE_MV  = 1.0
WINDOW        = 0.5e-6


class NotSettled(Exception):
    """The signal had not settled by the end of the run."""


@dataclass
class StepFigures:
    settle_s:     float
    final:        float
    excursion:    float
    excursion_at: float


# ------------------------------------------------------------------------------
# Moving mean
# ------------------------------------------------------------------------------

def running_integral(time, signal):
    steps = np.diff(time) * (signal[1:] + signal[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def integral_at(time, signal, integral, points):
    """Exact integral of the piecewise-linear signal from time[0] to each point."""
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    value = np.interp(points, time, signal)
    return integral[index] + (points - time[index]) * (signal[index] + value) / 2


def moving_mean(time, signal, width):
    """Mean over the preceding width, at every sample from time[0] + width on."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise BrokenInput("time and signal differ in length")
    check_sweep(time, "time")
    if width <= 0:
        raise BrokenInput("moving-mean width must be positive")
    ends = time[time >= time[0] + width * (1 - 1e-9)]
    if len(ends) == 0:
        raise BrokenInput(f"run of {time[-1] - time[0]:g} s is shorter than one {width:g} s mean")
    integral = running_integral(time, signal)
    starts = np.maximum(ends - width, time[0])
    means = (integral_at(time, signal, integral, ends)
             - integral_at(time, signal, integral, starts)) / width
    return ends, means


# ------------------------------------------------------------------------------
# Step figures
# ------------------------------------------------------------------------------

def final_level(time, signal, window=WINDOW):
    end = time[-1]
    if end - window < time[0]:
        raise BrokenInput(f"run of {end - time[0]:g} s is shorter than the {window:g} s final window")
    return float(mean(time, signal, end - window, end))


def settling(time, signal, step, tolerance, width=PERIOD, window=WINDOW, final=None):
    """Time after the step at which the moving mean last left the band about the final level.

    Without a given final level, the mean over the last window stands in for
    it, and the two last windows must agree within a tenth of the tolerance.
    Either way the moving mean must have stayed inside the band for the last
    two windows. Otherwise the run was too short to tell, and NotSettled is
    raised.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if tolerance <= 0:
        raise BrokenInput("tolerance must be positive")
    ends, means = moving_mean(time, signal, width)
    if step < time[0] or step >= time[-1] - 2 * window:
        raise BrokenInput(f"step at {step:g} s leaves no two {window:g} s windows "
                          f"in a run from {time[0]:g} s to {time[-1]:g} s")
    if final is None:
        final = final_level(time, signal, window)
        drift = final - mean(time, signal, time[-1] - 2 * window, time[-1] - window)
        if abs(drift) > tolerance / 10:
            raise NotSettled(f"the last two {window:g} s windows differ by {1e3 * drift:+.3g} mV")

    after = ends >= step
    ends, deviation = ends[after], means[after] - final
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if len(outside) == 0:
        settle = 0.0
    else:
        last = outside[-1]
        settle = ends[min(last + 1, len(ends) - 1)] - step
        if ends[last] > time[-1] - 2 * window:
            raise NotSettled(f"the {width:g} s mean was still {1e3 * deviation[last]:+.3g} mV "
                             f"from its final level at {ends[last]:g} s, inside the last "
                             f"{2 * window:g} s")

    worst = int(np.argmax(np.abs(deviation)))
    return StepFigures(settle_s=float(settle), final=float(final),
                       excursion=float(deviation[worst]), excursion_at=float(ends[worst] - step))


def excursion(time, signal, step, width=PERIOD, window=WINDOW):
    """Largest signed deviation of the moving mean from its final level after the step."""
    ends, means = moving_mean(time, signal, width)
    final = final_level(time, signal, window)
    after = ends >= step
    if not np.any(after):
        raise BrokenInput(f"no mean after the step at {step:g} s")
    deviation = means[after] - final
    worst = int(np.argmax(np.abs(deviation)))
    return float(deviation[worst]), float(ends[after][worst] - step)


def far_nodes(ends, targets, limit):
    """Nodes whose final level differs from its target by more than the limit, worst first."""
    missing = sorted(set(targets) - set(ends))
    if missing:
        raise BrokenInput(f"no final level for {', '.join(missing)}")
    far = [(name, ends[name] - targets[name]) for name in targets
           if abs(ends[name] - targets[name]) > limit]
    return sorted(far, key=lambda item: -abs(item[1]))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settling",
                                     description="Loop settling and output excursion after a step.")
    parser.add_argument("table", help="wrdata table with columns time, voutp, voutn, idle")
    parser.add_argument("--step", type=float, required=True, help="time of the step in s")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_MV, help="settling band in mV")
    parser.add_argument("--width", type=float, default=PERIOD, help="moving-mean width in s")
    parser.add_argument("--window", type=float, default=WINDOW, help="final window in s")
    parser.add_argument("--final", type=float, help="final idle level in V, if known")
    args = parser.parse_args(argv)

    try:
        time, voutp, voutn, idle = read_table(args.table, ["time", "voutp", "voutn", "idle"])
        output = excursion(time, voutp - voutn, args.step, args.width, args.window)
        offset = final_level(time, voutp - voutn, args.window)
        idle_figures = settling(time, idle, args.step, 1e-3 * args.tolerance,
                                args.width, args.window, args.final)
    except BrokenInput as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    except NotSettled as reason:
        print(f"offset_mv = {1e3 * offset:.6g}")
        print(f"excursion_mv = {1e3 * output[0]:.6g}")
        print(f"idle not settled: {reason}")
        return 0

    print(f"offset_mv = {1e3 * offset:.6g}")
    print(f"excursion_mv = {1e3 * output[0]:.6g}")
    print(f"excursion_us = {1e6 * output[1]:.6g}")
    print(f"settle_us = {1e6 * idle_figures.settle_s:.6g}")
    print(f"idle_v = {idle_figures.final:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
