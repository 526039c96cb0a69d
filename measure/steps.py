# ==============================================================================
# steps.py : gain dip and settling on one-code steps
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import BrokenInput, read_table
from measure.envelope import envelope, settle_time, settled, window

SETTLE_BAND_DB = 0.5


@dataclass
class StepFigures:
    dip_db:      float       # largest fall below the lower settled gain of a step
    dip_step:    int
    settle_s:    float       # longest time to within the band of the new gain
    settle_step: int
    gains_db:    list        # settled gain of each hold
    ibd_move_v:  float       # largest move of the DAC bias line during a step
    dips_db:     list        # each step's figures, in order
    settles_s:   list
    moves_v:     list


# ------------------------------------------------------------------------------
# Staircase
# ------------------------------------------------------------------------------

def staircase(time, vin, vout, ibd, frequency, first_edge, hold, codes, settle_window):
    """Figures of a run that holds codes[0] until first_edge and each next code for hold."""
    if hold <= settle_window or settle_window <= 0:
        raise BrokenInput("the settled window must be positive and shorter than a hold")
    if len(codes) < 2:
        raise BrokenInput("at least two codes are needed")
    if first_edge < hold:
        raise BrokenInput(f"first edge {first_edge:g} s leaves less than one hold before it")
    last_end = first_edge + (len(codes) - 1) * hold
    if time[-1] < last_end * (1 - 1e-9):
        raise BrokenInput(f"run ends at {time[-1]:g} s, before the last hold ends at {last_end:g} s")

    curve = envelope(time, vin, vout, ibd, frequency, first_edge - hold)
    edges = first_edge + hold * np.arange(len(codes) - 1)
    ends = np.append(edges, last_end)
    gains = [settled(curve.gain_db, window(curve, finish - settle_window, finish), f"hold {index}")
             for index, finish in enumerate(ends)]
    bias = [settled(curve.level, window(curve, finish - settle_window, finish), f"hold {index}")
            for index, finish in enumerate(ends)]

    dips, settles, moves = [], [], []
    for step, edge in enumerate(edges):
        inside = window(curve, edge, edge + hold)
        if len(inside) == 0:
            raise BrokenInput(f"no whole period in step {step}")
        lower = min(gains[step], gains[step + 1])
        dips.append(lower - float(np.min(curve.gain_db[inside])))
        settles.append(settle_time(curve, curve.gain_db, gains[step + 1], SETTLE_BAND_DB,
                                   edge, edge + hold))
        raw = (time >= edge) & (time <= edge + hold)
        moves.append(float(np.max(np.abs(ibd[raw] - bias[step]))))

    worst_dip = int(np.argmax(dips))
    worst_settle = int(np.argmax(settles))
    return StepFigures(dip_db=max(dips[worst_dip], 0.0), dip_step=worst_dip,
                       settle_s=settles[worst_settle], settle_step=worst_settle,
                       gains_db=gains, ibd_move_v=max(moves),
                       dips_db=dips, settles_s=settles, moves_v=moves)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.steps",
                                     description="Gain dip and settling on one-code steps.")
    parser.add_argument("table", help="wrdata table with columns time, vin, voutp, voutn, ibd")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--first-edge", type=float, required=True, help="first code edge in s")
    parser.add_argument("--hold", type=float, required=True, help="time each code is held in s")
    parser.add_argument("--codes", required=True, help="codes in order, with commas")
    parser.add_argument("--settled", type=float, default=0.2e-6,
                        help="window at the end of each hold for its settled gain, in s")
    args = parser.parse_args(argv)

    try:
        try:
            codes = [int(code) for code in args.codes.split(",")]
        except ValueError:
            raise BrokenInput(f"codes '{args.codes}' are not whole numbers") from None
        time, vin, voutp, voutn, ibd = read_table(args.table, ["time", "vin", "voutp", "voutn", "ibd"])
        figures = staircase(time, vin, voutp - voutn, ibd, args.frequency, args.first_edge,
                            args.hold, codes, args.settled)
    except BrokenInput as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1

    for index, gain in enumerate(figures.gains_db):
        print(f"gain_hold{index}_code{codes[index]} = {gain:.4f}")
    step = figures.dip_step
    print(f"dip_from_code = {codes[step]}")
    print(f"dip_to_code = {codes[step + 1]}")
    step = figures.settle_step
    print(f"settle_from_code = {codes[step]}")
    print(f"settle_to_code = {codes[step + 1]}")
    print(f"step_dip_db = {figures.dip_db:.4f}")
    print(f"step_settle_us = {1e6 * figures.settle_s:.4f}")
    print(f"ibd_move_mv = {1e3 * figures.ibd_move_v:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
