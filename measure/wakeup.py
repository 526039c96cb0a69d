# ==============================================================================
# wakeup.py : wake-up and start-up time to settled gain and IDLE
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import BrokenInput, check_sweep, read_table
from measure.enable import rises
from measure.envelope import envelope, settle_time, settled, window
from measure.tone import mean

GAIN_BAND_DB  = 0.5
IDLE_BAND_V   = 1e-3
MAX_DRIFT_V   = 0.2e-3
READY_V       = 1.62
READY_BAND_V  = 1e-3
OFF_LIMIT_A   = 5e-6
OFF_WINDOW_S  = 50e-9
OFF_GUARD_S   = 5e-9
COLUMNS       = ["time", "vin", "voutp", "voutn", "idle", "supply", "enable", "preset", "isupply"]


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
    """Wake-up after the reference edge, against the levels of the run's last window.

    The last window is split in two halves, and IDLE's mean must agree
    between them, so that a run still drifting gives no figure. A response
    already settled at the edge, or still settling inside the last window,
    gives none either.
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
    wake = max(gain_time, idle_time)
    if wake <= 0:
        raise NoFigure(f"the gain and IDLE are within their bands already at the reference "
                       f"{1e6 * edge:.4g} us, so the IP woke before it")
    if edge + wake > curve.start[late[0]] + 1e-6 / frequency:
        raise NoFigure(f"the response settles {1e6 * wake:.4g} us after the reference, inside "
                       f"the last {1e6 * settled_window:g} us that give the settled levels")
    return WakeFigures(wake_s=wake, gain_s=gain_time, idle_s=idle_time, gain_db=gain, idle_v=level)


# ------------------------------------------------------------------------------
# References from the run's own waveform
# ------------------------------------------------------------------------------

def en_reference(time, supply, enable):
    """EN's one rise through half the supply, after a low phase."""
    return rises(time, supply, enable, ["low", "high"])[0]


def supply_reference(time, supply, ready=READY_V, band=READY_BAND_V):
    """First time the supply comes within band of min(ready, its final value)."""
    if supply[-1] <= band:
        raise BrokenInput(f"the supply ends at {supply[-1]:.4g} V")
    target = min(ready, supply[-1]) - band
    above = np.flatnonzero(supply >= target)
    if len(above) == 0:
        raise BrokenInput(f"the supply never comes within {1e3 * band:g} mV of {target + band:.4g} V")
    index = int(above[0])
    if index == 0:
        raise BrokenInput(f"the supply is at {supply[0]:.4g} V from the start, with no ramp")
    before, after = supply[index - 1], supply[index]
    return float(time[index - 1] + (time[index] - time[index - 1]) * (target - before) / (after - before))


def off_current(time, isupply, reference):
    """Mean supply current just before the reference edge."""
    begin = reference - OFF_GUARD_S - OFF_WINDOW_S
    if begin < time[0]:
        raise BrokenInput(f"the reference at {1e6 * reference:.4g} us leaves no time before it")
    return float(mean(time, isupply, begin, reference - OFF_GUARD_S))


def preset_kick(time, vin, idle, preset, supply, start):
    """Largest |IDLE - IN| while PRESET is high, from start on."""
    later = time >= start
    if not np.any(later):
        raise BrokenInput(f"the run ends before {1e6 * start:.4g} us")
    high = later & (preset > supply / 2)
    first = int(np.flatnonzero(later)[0])
    if not high[first]:
        raise NoFigure(f"PRESET is already low at {1e6 * time[first]:.4g} us, where it must "
                       f"still be high")
    return float(np.max(np.abs(idle[high] - vin[high])))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wakeup",
                                     description="Wake-up or start-up time of a supply-ramp run.")
    parser.add_argument("table", help="wrdata table with columns " + ", ".join(COLUMNS))
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--start", choices=["en", "supply"], required=True,
                        help="time from EN rising through half the supply, or from the supply "
                             "reaching 1.62 V (or its final value, if lower)")
    parser.add_argument("--name", default="wakeup", help="prefix of the printed figures")
    parser.add_argument("--settled", type=float, default=1e-6,
                        help="window at the run's end for the settled levels, in s")
    args = parser.parse_args(argv)

    try:
        columns = dict(zip(COLUMNS, read_table(args.table, COLUMNS)))
        time, supply = columns["time"], columns["supply"]
        check_sweep(time, "time")
        if args.start == "en":
            reference = en_reference(time, supply, columns["enable"])
            idle_current = off_current(time, columns["isupply"], reference)
            print(f"off_current_ua = {1e6 * idle_current:.4f}")
            if idle_current > OFF_LIMIT_A:
                raise NoFigure(f"the IP draws {1e6 * idle_current:.3g} uA before EN rises, "
                               f"above {1e6 * OFF_LIMIT_A:g} uA, so it has not settled off")
            kick_from = reference
        else:
            rises(time, supply, columns["enable"], ["high"])
            reference = supply_reference(time, supply)
            kick_from = supply_reference(time, supply, ready=supply[-1])
        figures = wakeup(time, columns["vin"], columns["voutp"] - columns["voutn"],
                         columns["idle"], args.frequency, reference, args.settled)
        kick = preset_kick(time, columns["vin"], columns["idle"], columns["preset"], supply,
                           kick_from)
    except BrokenInput as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    except NoFigure as reason:
        print(f"wakeup: no {args.name} time: {reason}", file=sys.stderr)
        return 1

    print(f"reference_us = {1e6 * reference:.4f}")
    print(f"{args.name}_gain_us = {1e6 * figures.gain_s:.4f}")
    print(f"{args.name}_idle_us = {1e6 * figures.idle_s:.4f}")
    print(f"gain_db = {figures.gain_db:.4f}")
    print(f"idle_v = {figures.idle_v:.5f}")
    print(f"preset_kick_mv = {1e3 * kick:.3f}")
    print(f"{args.name}_us = {1e6 * figures.wake_s:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
