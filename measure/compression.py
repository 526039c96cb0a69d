# ==============================================================================
# compression.py : output 1 dB compression from amplitude steps
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import BrokenInput, check_sweep, read_table
from measure.tone import phasor

COMPRESSION_DB = 1.0


class NoFigure(Exception):
    """The steps give no compression point, for the reason in the message."""


@dataclass
class StepTone:
    input_mv:  float
    output_mv: float
    gain_db:   float


@dataclass
class CompressionFigures:
    op1db_mv:      float
    gain_small_db: float


# ------------------------------------------------------------------------------
# Tones of each step
# ------------------------------------------------------------------------------

def step_tones(time, vin, vout, frequency, steps, step_time, settle):
    """Input and output fundamentals over the whole periods after each step settles."""
    if frequency <= 0 or step_time <= 0 or settle < 0:
        raise BrokenInput("frequency and step time must be positive, settle not negative")
    if steps < 2:
        raise BrokenInput(f"{steps} steps, at least 2 are needed")
    check_sweep(time, "time")

    # Steps against the run
    # The allowances keep a step that ends exactly on the last sample, or a window of
    # exactly n periods, from rounding the wrong way.
    period = 1 / frequency
    periods = np.floor((step_time - settle) / period + 1e-9)
    if periods < 1:
        raise BrokenInput(f"no whole period between settle {settle:g} s and step end {step_time:g} s")
    if time[0] > 0:
        raise BrokenInput(f"run starts at {time[0]:g} s, after the first step")
    last_end = steps * step_time
    if time[-1] < last_end * (1 - 1e-9):
        raise BrokenInput(f"run ends at {time[-1]:g} s, before step {steps} ends at {last_end:g} s")

    tones = []
    for step in range(steps):
        begin = step * step_time + settle
        end = begin + periods * period
        tone_in = abs(phasor(time, vin, frequency, begin, end))
        tone_out = abs(phasor(time, vout, frequency, begin, end))
        if tone_in == 0 or tone_out == 0:
            raise BrokenInput(f"no {frequency:g} Hz tone in step {step + 1}")
        tones.append(StepTone(input_mv=float(1e3 * tone_in),
                              output_mv=float(1e3 * tone_out),
                              gain_db=float(20 * np.log10(tone_out / tone_in))))
    return tones


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------

def compression_point(tones):
    """Output amplitude where the gain has fallen 1 dB below the first step's."""
    gain_small = tones[0].gain_db
    drop = np.array([gain_small - tone.gain_db for tone in tones])
    output = np.log10([tone.output_mv for tone in tones])

    past = np.flatnonzero(drop >= COMPRESSION_DB)
    if len(past) == 0:
        raise NoFigure(f"the largest fall from the first step's gain is {drop.max():.3g} dB, "
                       f"at up to {max(tone.output_mv for tone in tones):.4g} mV out")

    # Interpolation in log output amplitude
    index = past[0]
    fraction = (COMPRESSION_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
    log_point = output[index - 1] + fraction * (output[index] - output[index - 1])
    return CompressionFigures(op1db_mv=float(10 ** log_point), gain_small_db=float(gain_small))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.compression",
                                     description="Output 1 dB compression from amplitude steps.")
    parser.add_argument("table", help="wrdata table with columns time, vin, voutp, voutn")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--steps", type=int, required=True, help="number of amplitude steps")
    parser.add_argument("--step-time", type=float, required=True, help="length of each step in s")
    parser.add_argument("--settle", type=float, required=True, help="time skipped after each step start in s")
    args = parser.parse_args(argv)

    try:
        time, vin, voutp, voutn = read_table(args.table, ["time", "vin", "voutp", "voutn"])
        tones = step_tones(time, vin, voutp - voutn, args.frequency,
                           args.steps, args.step_time, args.settle)
    except BrokenInput as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    print(f"gain_small_db = {tones[0].gain_db:.6g}")
    try:
        figures = compression_point(tones)
    except NoFigure as reason:
        print(f"no compression point: {reason}")
        return 0
    print(f"op1db_mv = {figures.op1db_mv:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
