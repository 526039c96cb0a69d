# ==============================================================================
# enable.py : EN levels and edges of a bench's own run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import BrokenInput, check_sweep, read_table

LOW_SHARE  = 0.2       # of the final supply
HIGH_SHARE = 0.8       # of the supply at that instant
EDGE_S     = 20e-9     # longest stay between the levels at an edge
LEVELS     = ("low", "high")


class WrongStimulus(BrokenInput):
    """The run's EN is not the waveform that the bench means to drive."""


# ------------------------------------------------------------------------------
# Levels and edges
# ------------------------------------------------------------------------------

def levels(supply, signal):
    """Per sample: 0 low, 1 high, 2 unknown (supply below half its final value), -1 neither."""
    final = supply[-1]
    if final <= 0:
        raise BrokenInput(f"the supply ends at {final:g} V")
    state = np.full(len(signal), -1)
    state[signal < LOW_SHARE * final] = 0
    state[signal > HIGH_SHARE * supply] = 1
    state[supply < final / 2] = 2
    return state


def half_crossing(time, supply, signal, first, last):
    """Time at which signal crosses half the supply between samples first and last."""
    offset = signal[first:last + 1] - supply[first:last + 1] / 2
    above = offset > 0
    change = np.flatnonzero(above[1:] != above[:-1])
    if len(change) == 0:
        return float(time[last])
    index = first + int(change[0])
    before, after = offset[index - first], offset[index - first + 1]
    return float(time[index] + (time[index + 1] - time[index]) * before / (before - after))


def edges(time, supply, signal, phases, name="EN", longest_edge=EDGE_S):
    """Edges of a signal that must hold the given levels in turn, as (time, rising).

    Between its edges the signal stays below LOW_SHARE of the final supply or
    above HIGH_SHARE of the supply at that instant, and each edge passes
    between the two in at most longest_edge. While the supply is below half
    its final value the levels are not judged.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (time.shape == supply.shape == signal.shape):
        raise BrokenInput(f"time, supply and {name} differ in length")
    check_sweep(time, "time")
    if not phases or any(level not in LEVELS for level in phases):
        raise BrokenInput(f"phases {phases} are not a list of low and high")
    if any(left == right for left, right in zip(phases, phases[1:])):
        raise BrokenInput(f"phases {phases} repeat a level")

    state = levels(supply, signal)
    found = []
    last = None
    for index, level in enumerate(state):
        if level < 0:
            continue
        if last is None and time[index] - time[0] > EDGE_S:
            raise WrongStimulus(f"{name} is neither low nor high until {1e6 * time[index]:.4g} us")
        if level == 2:
            last = index
            continue
        if not found:
            found.append((level, float(time[0])))
        elif level == found[-1][0]:
            if last is not None and index - last > 1:
                raise WrongStimulus(f"{name} leaves its {LEVELS[level]} level from "
                                    f"{1e6 * time[last]:.4g} to {1e6 * time[index]:.4g} us")
        else:
            gap = time[index] - time[last]
            if gap > longest_edge:
                raise WrongStimulus(f"{name} stays between its levels for {1e9 * gap:.3g} ns "
                                    f"from {1e6 * time[last]:.4g} us")
            found.append((level, half_crossing(time, supply, signal, last, index)))
        last = index

    if not found:
        raise WrongStimulus(f"{name} is never low nor high (it ends at {signal[-1]:.3g} V "
                            f"with the supply at {supply[-1]:.3g} V)")
    if last < len(state) - 1:
        raise WrongStimulus(f"{name} leaves its {LEVELS[found[-1][0]]} level at "
                            f"{1e6 * time[last]:.4g} us and ends between levels")

    seen = [LEVELS[level] for level, _ in found]
    if seen != list(phases):
        raise WrongStimulus(f"{name} is {', '.join(seen)} in turn, where the bench drives "
                            f"{', '.join(phases)}")
    return [(at, LEVELS[level] == "high") for level, at in found[1:]]


def rises(time, supply, signal, phases, name="EN", longest_edge=EDGE_S):
    return [at for at, rising in edges(time, supply, signal, phases, name, longest_edge) if rising]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_phases(text):
    return [word for word in text.replace(",", " ").split() if word]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.enable",
                                     description="Check that EN holds the levels a bench drives.")
    parser.add_argument("table", help="wrdata table with columns time, supply and enable")
    phases = parser.add_mutually_exclusive_group(required=True)
    phases.add_argument("--phases", help="levels in turn, for example low,high")
    phases.add_argument("--phases-file", help="file with the levels in turn, written by the deck")
    parser.add_argument("--column", default="enable", help="column of the checked pin")
    args = parser.parse_args(argv)

    try:
        if args.phases_file:
            try:
                text = Path(args.phases_file).read_text()
            except OSError as error:
                raise BrokenInput(f"{args.phases_file}: {error.strerror}") from None
        else:
            text = args.phases
        time, supply, signal = read_table(args.table, ["time", "supply", args.column])
        found = edges(time, supply, signal, parse_phases(text), args.column)
    except BrokenInput as error:
        print(f"enable: {error}", file=sys.stderr)
        return 1

    counts = {True: 0, False: 0}
    for at, rising in found:
        counts[rising] += 1
        kind = "rise" if rising else "fall"
        print(f"{args.column}_{kind}{counts[rising]}_us = {1e6 * at:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
