# ==============================================================================
# pins.py : floating code pins through a supply ramp
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import BrokenInput, check_sweep, read_table

LOW_V = 0.1


class NotLow(Exception):
    """A pin was not below the low level at the end of the run."""


@dataclass
class PinFigures:
    peak_v:    float
    peak_pin:  str
    peak_at:   float
    supply_v:  float
    low_after: float


def floating_pins(time, supply, pins, low=LOW_V):
    """Highest pin voltage, the supply at that moment, and when every pin stays below low."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    check_sweep(time, "time")
    if not pins:
        raise BrokenInput("no pin columns")
    for name, values in pins.items():
        if np.shape(values) != time.shape:
            raise BrokenInput(f"pin {name} differs in length from time")
    if supply.shape != time.shape:
        raise BrokenInput("supply differs in length from time")

    names = list(pins)
    stack = np.vstack([np.asarray(pins[name], dtype=float) for name in names])
    pin, index = np.unravel_index(int(np.argmax(stack)), stack.shape)

    highest = stack.max(axis=0)
    above = np.flatnonzero(highest >= low)
    if len(above) and above[-1] == len(time) - 1:
        raise NotLow(f"pin {names[int(np.argmax(stack[:, -1]))]} ends at "
                     f"{stack[:, -1].max():.3g} V, not below {low:g} V")
    low_after = 0.0 if len(above) == 0 else float(time[above[-1] + 1])

    return PinFigures(peak_v=float(stack[pin, index]), peak_pin=names[pin],
                      peak_at=float(time[index]), supply_v=float(supply[index]),
                      low_after=low_after)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pins",
                                     description="Floating code pins through a supply ramp.")
    parser.add_argument("table", help="wrdata table with columns time, vdd and the pins")
    parser.add_argument("--pins", default="code2,code1,code0", help="comma-separated pin columns")
    parser.add_argument("--low", type=float, default=LOW_V, help="low level in V")
    args = parser.parse_args(argv)

    names = [name for name in args.pins.split(",") if name]
    try:
        time, supply, *columns = read_table(args.table, ["time", "vdd"] + names)
        figures = floating_pins(time, supply, dict(zip(names, columns)), args.low)
    except BrokenInput as error:
        print(f"pins: {error}", file=sys.stderr)
        return 1
    except NotLow as reason:
        print(f"pins not low: {reason}")
        return 0

    print(f"peak_v = {figures.peak_v:.6g}")
    print(f"peak_us = {1e6 * figures.peak_at:.6g}")
    print(f"supply_v = {figures.supply_v:.6g}")
    print(f"low_us = {1e6 * figures.low_after:.6g}")
    print(f"peak_pin = {figures.peak_pin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
