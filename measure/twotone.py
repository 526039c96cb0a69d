# ==============================================================================
# twotone.py : third-order intermodulation of a settled two-tone output
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import BrokenInput, check_sweep, read_table
from measure.tone import phasor, whole_periods

# samples a period of the highest product, at the least
SAMPLES_PER_PERIOD = 24


@dataclass
class Intermodulation:
    out_mv:       float
    im3_low_dbc:  float
    im3_high_dbc: float
    im3_dbc:      float
    oip3_mv:      float


# ------------------------------------------------------------------------------
# Products over whole periods of the beat
# ------------------------------------------------------------------------------

def intermodulation(time, signal, tones, start):
    """Tone level, third-order products and OIP3 over the last whole beat periods.

    The lower product (2 f1 - f2) is taken against the lower tone and the upper
    one (2 f2 - f1) against the upper tone, and IM3 is the larger. The output
    level is the mean of the two tones in mV peak, and OIP3 is extrapolated
    from it along the third-order slope of 3 dB per dB.
    """
    low, high = sorted(float(tone) for tone in tones)
    if low <= 0 or high == low:
        raise BrokenInput("the two tones must be positive and apart")
    beat = high - low
    for tone in (low, high):
        if abs(tone / beat - round(tone / beat)) > 1e-6:
            raise BrokenInput(f"tone {tone:g} Hz is not a whole multiple of the "
                              f"{beat:g} Hz spacing, so the products fall between bins")

    check_sweep(time, "time")
    periods = whole_periods(time, beat, start)
    if periods < 1:
        raise BrokenInput(f"no whole period of the {beat:g} Hz beat after {start:g} s")
    end = time[-1]
    begin = end - periods / beat
    steps = np.diff(time[(time >= begin) & (time <= end)])
    if steps.max() > 1 / (SAMPLES_PER_PERIOD * (2 * high - low)):
        raise BrokenInput(f"time step too coarse for the product at {2 * high - low:g} Hz")

    def level(frequency):
        return abs(phasor(time, signal, frequency, begin, end))

    tone_low, tone_high = level(low), level(high)
    if min(tone_low, tone_high) == 0:
        raise BrokenInput(f"no tone at {low:g} or {high:g} Hz")
    below = 20 * np.log10(max(level(2 * low - high), 1e-30) / tone_low)
    above = 20 * np.log10(max(level(2 * high - low), 1e-30) / tone_high)

    out = (tone_low + tone_high) / 2
    worst = max(below, above)
    return Intermodulation(out_mv=float(1e3 * out), im3_low_dbc=float(below),
                           im3_high_dbc=float(above), im3_dbc=float(worst),
                           oip3_mv=float(1e3 * out * 10 ** (-worst / 40)))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.twotone",
                                     description="IM3 and OIP3 of a two-tone output.")
    parser.add_argument("table", help="wrdata table with columns time, voutp, voutn")
    parser.add_argument("--tones", type=float, nargs=2, required=True, metavar="HZ",
                        help="the two tone frequencies, in either order")
    parser.add_argument("--start", type=float, required=True,
                        help="earliest start of the window in s")
    args = parser.parse_args(argv)

    try:
        time, voutp, voutn = read_table(args.table, ["time", "voutp", "voutn"])
        found = intermodulation(time, voutp - voutn, args.tones, args.start)
    except BrokenInput as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1

    for name in ("out_mv", "im3_low_dbc", "im3_high_dbc", "im3_dbc", "oip3_mv"):
        print(f"{name} = {getattr(found, name):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
