# ==============================================================================
# harmonics.py : harmonic distortion of a settled tone
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import BrokenInput, check_sweep, read_table
from measure.tone import phasor, whole_periods


@dataclass
class Harmonics:
    out_mv:   float
    hd2_dbc:  float
    hd3_dbc:  float


# ------------------------------------------------------------------------------
# Harmonics over whole periods
# ------------------------------------------------------------------------------

def harmonics(time, signal, frequency, start):
    """Fundamental in mV peak and the second and third harmonics in dBc.

    The window is the last whole periods after start, so every harmonic
    falls on a bin.
    """
    if frequency <= 0:
        raise BrokenInput("frequency must be positive")
    check_sweep(time, "time")
    periods = whole_periods(time, frequency, start)
    if periods < 4:
        raise BrokenInput(f"{periods} whole periods after {start:g} s, at least 4 are needed")
    period = 1 / frequency
    end = time[-1]
    begin = end - periods * period

    # The highest harmonic needs a few samples a period
    steps = np.diff(time[(time >= begin) & (time <= end)])
    if len(steps) == 0 or steps.max() > period / 24:
        raise BrokenInput(f"time step too coarse for the third harmonic of {frequency:g} Hz")

    tones = [abs(phasor(time, signal, order * frequency, begin, end)) for order in (1, 2, 3)]
    if tones[0] == 0:
        raise BrokenInput(f"no tone at {frequency:g} Hz")
    return Harmonics(out_mv=float(1e3 * tones[0]),
                     hd2_dbc=float(20 * np.log10(max(tones[1], 1e-30) / tones[0])),
                     hd3_dbc=float(20 * np.log10(max(tones[2], 1e-30) / tones[0])))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.harmonics",
                                     description="Harmonics of a settled tone at the outputs.")
    parser.add_argument("table", help="wrdata table with columns time, voutp, voutn")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="start of the window in s")
    parser.add_argument("--nodes", nargs="*", default=[],
                        help="more columns to analyse on their own, printed with their name")
    args = parser.parse_args(argv)

    try:
        columns = read_table(args.table, ["time", "voutp", "voutn", *args.nodes])
        time, voutp, voutn = columns[:3]
        results = [("", harmonics(time, voutp - voutn, args.frequency, args.start))]
        for name, signal in zip(args.nodes, columns[3:]):
            results.append((f"_{name}", harmonics(time, signal, args.frequency, args.start)))
    except BrokenInput as error:
        print(f"harmonics: {error}", file=sys.stderr)
        return 1

    for suffix, result in results:
        print(f"out_mv{suffix} = {result.out_mv:.6g}")
        print(f"hd2_dbc{suffix} = {result.hd2_dbc:.6g}")
        print(f"hd3_dbc{suffix} = {result.hd3_dbc:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
