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

def staircase(time, vin, vout, ibd, frequency, first_edge, hold, codes, settle_window,
              scored=None):
    """Figures of a run that holds codes[0] until first_edge and each next code for hold.

    The worst dip and settling are taken over the scored steps, by default
    every step.
    """
    scored = list(range(len(codes) - 1)) if scored is None else list(scored)
    if not scored or any(not 0 <= step < len(codes) - 1 for step in scored):
        raise BrokenInput(f"scored steps {scored} are not steps 0 to {len(codes) - 2}")
    if len(set(scored)) != len(scored):
        raise BrokenInput(f"scored steps {scored} repeat a step")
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

    worst_dip = max(scored, key=lambda step: dips[step])
    worst_settle = max(scored, key=lambda step: settles[step])
    return StepFigures(dip_db=max(dips[worst_dip], 0.0), dip_step=worst_dip,
                       settle_s=settles[worst_settle], settle_step=worst_settle,
                       gains_db=gains, ibd_move_v=max(moves[step] for step in scored),
                       dips_db=dips, settles_s=settles, moves_v=moves)


# ------------------------------------------------------------------------------
# Code pins of the run
# ------------------------------------------------------------------------------

def pin_crossings(time, pin, threshold, begin, finish):
    """Times in [begin, finish] at which the pin crosses the threshold."""
    inside = np.flatnonzero((time >= begin) & (time <= finish))
    if len(inside) < 2:
        return []
    offset = pin[inside] - threshold
    above = offset > 0
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        left, right = inside[index], inside[index + 1]
        first, second = offset[index], offset[index + 1]
        found.append(float(time[left] + (time[right] - time[left]) * first / (first - second)))
    return found


def check_pins(time, pins, first_edge, hold, codes, skews=None):
    """Check that the pins ({name: values}, MSB first) hold each code and change in order.

    Each hold must read its code at its end. With skews (s per step, None for
    a step not checked), the falling pins of a step must cross half the
    supply first and the rising ones after them, each skew after the one
    before, within a quarter of the skew.
    """
    names, pins = list(pins), list(pins.values())
    width = len(pins)
    high = max(float(np.max(pin)) for pin in pins)
    if high <= 0:
        raise BrokenInput("the code pins never rise")
    threshold = high / 2
    for index, code in enumerate(codes):
        if not 0 <= code < 2 ** width:
            raise BrokenInput(f"code {code} does not fit {width} pins")
        finish = first_edge + index * hold
        read = sum(int(np.interp(finish - 1e-9, time, pin) > threshold) << (width - 1 - bit)
                   for bit, pin in enumerate(pins))
        if read != code:
            raise BrokenInput(f"the pins read code {read} at {1e6 * finish:.4g} us, "
                              f"where the bench holds code {code}")
    for step, skew in enumerate(skews or []):
        if skew is None:
            continue
        edge = first_edge + step * hold
        before, after = codes[step], codes[step + 1]
        changes = []
        for bit, pin in enumerate(pins):
            mask = 1 << (width - 1 - bit)
            if (before ^ after) & mask:
                found = pin_crossings(time, pin, threshold, edge - skew, edge + hold / 2)
                if len(found) != 1:
                    raise BrokenInput(f"{names[bit]} crosses {len(found)} times on step {step}")
                changes.append((found[0], bool(after & mask)))
        changes.sort()
        order = [rising for _, rising in changes]
        if order != sorted(order):
            raise BrokenInput(f"on step {step} ({before} to {after}) a pin rises before one falls")
        gaps = np.diff([at for at, _ in changes])
        if len(gaps) == 0 or np.any(np.abs(gaps - skew) > skew / 4):
            raise BrokenInput(f"the pins of step {step} ({before} to {after}) change "
                              f"{', '.join(f'{1e9 * gap:.2f}' for gap in gaps) or 'no'} ns "
                              f"apart, where the bench sets {1e9 * skew:g} ns")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def whole_numbers(text, what):
    try:
        return [int(word) for word in text.split(",")]
    except ValueError:
        raise BrokenInput(f"{what} '{text}' are not whole numbers") from None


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
    parser.add_argument("--scored", help="steps judged for skew, numbered from 0, with commas; "
                                         "prints step_skew_db in place of step_dip_db")
    parser.add_argument("--skews", help="pin skew of each scored step in ns, with commas")
    parser.add_argument("--pins", help="code pin columns, MSB first, checked against the codes")
    args = parser.parse_args(argv)

    try:
        codes = whole_numbers(args.codes, "codes")
        scored = whole_numbers(args.scored, "scored steps") if args.scored else None
        skews = None
        if args.skews or scored:
            if not (args.skews and scored):
                raise BrokenInput("--scored and --skews go together")
            try:
                skews = [1e-9 * float(word) for word in args.skews.split(",")]
            except ValueError:
                raise BrokenInput(f"skews '{args.skews}' are not numbers") from None
            if len(skews) != len(scored) or min(skews) <= 0:
                raise BrokenInput(f"{len(skews)} skews for {len(scored)} scored steps, "
                                  "each must be positive")
        names = ["time", "vin", "voutp", "voutn", "ibd"]
        pins = args.pins.split(",") if args.pins else []
        time, vin, voutp, voutn, ibd, *columns = read_table(args.table, names + pins)
        if pins:
            per_step = [None] * (len(codes) - 1)
            for step, skew in zip(scored or [], skews or []):
                if 0 <= step < len(per_step):
                    per_step[step] = skew
            check_pins(time, dict(zip(pins, columns)), args.first_edge, args.hold, codes,
                       per_step)
        figures = staircase(time, vin, voutp - voutn, ibd, args.frequency, args.first_edge,
                            args.hold, codes, args.settled, scored)
    except BrokenInput as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1

    for index, gain in enumerate(figures.gains_db):
        print(f"gain_hold{index}_code{codes[index]} = {gain:.4f}")
    if scored:
        for step, skew in zip(scored, skews):
            print(f"fall_{codes[step]}_to_{codes[step + 1]}_skew_{1e9 * skew:g}ns_db = "
                  f"{figures.dips_db[step]:.4f}")
        step = figures.dip_step
        print(f"skew_from_code = {codes[step]}")
        print(f"skew_to_code = {codes[step + 1]}")
        print(f"skew_ns = {1e9 * skews[scored.index(step)]:g}")
        print(f"step_skew_db = {figures.dip_db:.4f}")
        print(f"skew_settle_us = {1e6 * figures.settle_s:.4f}")
        return 0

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
