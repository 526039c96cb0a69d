# ==============================================================================
# wakeup.py : time from EN rising to settled gain and IDLE
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import BrokenInput, read_table
from measure.envelope import envelope, settle_time, settled, window

GAIN_BAND_DB  = 0.5
IDLE_BAND_V   = 1e-3
MAX_DRIFT_V   = 0.2e-3


class NoFigure(Exception):
    """The run gives no wake-up time, for the reason in the message."""


@dataclass
class WakeFigures:
    wake_s:      float
    gain_s:      float
    idle_s:      float
    gain_db:     float
    idle_v:      float


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def wakeup(time, vin, vout, idle, frequency, edge, settled_window):
    """Wake-up after an EN edge, against the levels of the run's last window.

    The last window is split in two halves, and IDLE's mean must agree
    between them, so that a run still drifting gives no figure.
    """
    if settled_window <= 0:
        raise BrokenInput("the settled window must be positive")
    if time[-1] - settled_window <= edge:
        raise BrokenInput(f"run ends at {time[-1]:g} s, within the settled window of the edge")

    curve = envelope(time, vin, vout, idle, frequency, edge)
    finish = curve.end[-1]
    late = window(curve, finish - settled_window, finish)
    gain = settled(curve.gain_db, late, "the gain")
    level = settled(curve.level, late, "IDLE")

    half = len(late) // 2
    if half == 0:
        raise BrokenInput("settled window shorter than two periods")
    drift = abs(np.mean(curve.level[late[half:]]) - np.mean(curve.level[late[:half]]))
    if drift >= MAX_DRIFT_V:
        raise NoFigure(f"IDLE still moves {1e3 * drift:.3g} mV within the settled window "
                       f"(limit {1e3 * MAX_DRIFT_V:g} mV)")

    gain_time = settle_time(curve, curve.gain_db, gain, GAIN_BAND_DB, edge, finish)
    idle_time = settle_time(curve, curve.level, level, IDLE_BAND_V, edge, finish)
    return WakeFigures(wake_s=max(gain_time, idle_time), gain_s=gain_time, idle_s=idle_time,
                       gain_db=gain, idle_v=level)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wakeup",
                                     description="Wake-up time after EN rises.")
    parser.add_argument("tables", nargs="+",
                        help="wrdata tables with columns time, vin, voutp, voutn, idle, "
                             "named as NAME_codeN")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--edge", type=float, required=True, help="EN edge in s")
    parser.add_argument("--settled", type=float, default=1e-6,
                        help="window at the run's end for the settled levels, in s")
    args = parser.parse_args(argv)

    worst = None
    for path in args.tables:
        name = path.rsplit("/", 1)[-1].rsplit(".", 1)[0].rsplit("_", 1)[-1]
        try:
            time, vin, voutp, voutn, idle = read_table(path, ["time", "vin", "voutp", "voutn", "idle"])
            figures = wakeup(time, vin, voutp - voutn, idle, args.frequency, args.edge, args.settled)
        except BrokenInput as error:
            print(f"wakeup: {error}", file=sys.stderr)
            return 1
        except NoFigure as reason:
            print(f"no wake-up time for {name}: {reason}")
            return 0
        print(f"wakeup_gain_us_{name} = {1e6 * figures.gain_s:.4f}")
        print(f"wakeup_idle_us_{name} = {1e6 * figures.idle_s:.4f}")
        print(f"gain_db_{name} = {figures.gain_db:.4f}")
        worst = figures.wake_s if worst is None else max(worst, figures.wake_s)
    print(f"wakeup_us = {1e6 * worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
