# ==============================================================================
# loopgain.py : phase margin of the bias loop
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import BrokenInput, check_sweep, read_table

MAX_START_PHASE_DEG = 20.0
MIN_START_GAIN      = 10.0


class NoFigure(Exception):
    """The loop gain gives no phase margin, for the reason in the message."""


@dataclass
class LoopFigures:
    pm_deg: float
    fu_hz:  float
    t0:     float


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def phase_margin(frequency, real, imag):
    """Phase margin at the single 0 dB crossing of the loop gain T."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    if frequency.shape != loop.shape:
        raise BrokenInput("frequency and loop gain differ in length")
    check_sweep(frequency, "frequency")
    if frequency[0] <= 0:
        raise BrokenInput(f"lowest frequency {frequency[0]:g} Hz is not positive")

    # Loop at the lowest frequency
    # A reversed loop can balance with normal magnitudes, so the sign is checked first.
    lowest = frequency[0]
    t0 = abs(loop[0])
    start_phase = np.degrees(np.angle(loop[0]))
    if loop[0].real <= 0 or abs(start_phase) > MAX_START_PHASE_DEG:
        raise NoFigure(f"loop gain at {lowest:g} Hz has phase {start_phase:.1f} deg, "
                       f"so the loop is not negative feedback")
    if t0 <= MIN_START_GAIN:
        raise NoFigure(f"loop gain at {lowest:g} Hz is {t0:.3g}, not above {MIN_START_GAIN:g}")

    # Unity-gain crossings
    # A point at exactly 0 dB ends a crossing, so touching 0 dB counts once.
    side = np.sign(np.abs(loop) - 1)
    crossings = np.flatnonzero((side[:-1] * side[1:] < 0) | ((side[1:] == 0) & (side[:-1] != 0)))
    if len(crossings) == 0:
        raise NoFigure(f"loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    if len(crossings) > 1:
        near = ", ".join(f"{frequency[index + 1]:g}" for index in crossings)
        raise NoFigure(f"loop gain crosses 0 dB {len(crossings)} times, near {near} Hz")

    # Interpolation in log frequency
    index = crossings[0]
    pair = slice(index, index + 2)
    log_frequency = np.log10(frequency[pair])
    log_gain = np.log10(np.abs(loop[pair]))
    phase = np.degrees(np.unwrap(np.angle(loop)))[pair]
    fraction = -log_gain[0] / (log_gain[1] - log_gain[0])
    fu = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    pm = 180 + phase[0] + fraction * (phase[1] - phase[0])
    return LoopFigures(pm_deg=float(pm), fu_hz=float(fu), t0=float(t0))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def label_of(table):
    """Name of a table's case, from its file name after 'loop_gain_'."""
    stem = Path(table).stem
    return stem[len("loop_gain_"):] if stem.startswith("loop_gain_") else stem


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loopgain",
                                     description="Phase margin of the bias loop, the worst of its cases.")
    parser.add_argument("tables", nargs="+", help="wrdata tables with columns frequency, tre, tim")
    args = parser.parse_args(argv)

    labels = [label_of(table) for table in args.tables]
    if len(set(labels)) != len(labels):
        print(f"loopgain: two tables share a case name in {', '.join(labels)}", file=sys.stderr)
        return 1

    # Every case must give a margin
    # One reversed or unsettled case voids the figure, so no margin is printed at all.
    cases = []
    for label, table in zip(labels, args.tables):
        try:
            cases.append((label, phase_margin(*read_table(table, ["frequency", "tre", "tim"]))))
        except BrokenInput as error:
            print(f"loopgain: {error}", file=sys.stderr)
            return 1
        except NoFigure as reason:
            prefix = f"{label}: " if len(args.tables) > 1 else ""
            print(f"no phase margin: {prefix}{reason}")
            return 0

    if len(cases) > 1:
        for label, figures in cases:
            print(f"pm_deg_{label} = {figures.pm_deg:.6g}")
            print(f"fu_hz_{label} = {figures.fu_hz:.6g}")
    # Unity-gain frequency of every code against the top code's
    found = dict(cases)
    if "code7" in found and len(cases) > 1:
        ratios = [figures.fu_hz / found["code7"].fu_hz for figures in found.values()]
        print(f"fu_ratio_low = {min(ratios):.4g}")
        print(f"fu_ratio_high = {max(ratios):.4g}")
    worst = min((figures for _, figures in cases), key=lambda figures: figures.pm_deg)
    print(f"pm_deg = {worst.pm_deg:.6g}")
    print(f"fu_hz = {worst.fu_hz:.6g}")
    print(f"t0 = {worst.t0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
