# ==============================================================================
# release.py : pins falling after their driver is tri-stated
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import BrokenInput, check_sweep, read_table

LOW_SHARE  = 1 / 3     # of the supply, a pin that reads low
HIGH_SHARE = 2 / 3     # of the supply, a pin that is driven high


@dataclass
class Release:
    pin:      str
    en:       str        # EN at the release: "low", "high", or "released" for EN itself
    at:       float      # s
    fall_s:   float      # s, None where the pin never reads low
    finish:   float      # s, end of the release's window
    left_v:   float      # pin at the end of the window


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def enable_edges(time, enable):
    """Falling and rising crossings of an output enable through half its range."""
    middle = (np.max(enable) + np.min(enable)) / 2
    if np.max(enable) - np.min(enable) <= 0:
        return [], []
    above = enable > middle
    change = np.flatnonzero(above[1:] != above[:-1])
    falls = [float(time[index + 1]) for index in change if above[index]]
    rises = [float(time[index + 1]) for index in change if not above[index]]
    return falls, rises


def fall_time(time, supply, pin, release, finish, name):
    """Time from release to the pin's first crossing below LOW_SHARE of the supply.

    A pin that stays above it up to finish gives None.
    """
    start = int(np.searchsorted(time, release))
    if start >= len(time):
        raise BrokenInput(f"the run ends before {name} is released")
    level = np.interp(release, time, pin)
    if level < HIGH_SHARE * np.interp(release, time, supply):
        raise BrokenInput(f"{name} is at {level:.3g} V when released, not driven high")
    inside = np.flatnonzero((time >= release) & (time <= finish))
    low = inside[pin[inside] < LOW_SHARE * supply[inside]]
    if len(low) == 0:
        return None
    index = int(low[0])
    before = pin[index - 1] - LOW_SHARE * supply[index - 1]
    after = pin[index] - LOW_SHARE * supply[index]
    crossing = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
    return max(float(crossing - release), 0.0)


def before(time, pin, finish):
    """The pin's last sample before finish."""
    return float(pin[max(int(np.searchsorted(time, finish)) - 1, 0)])


# ------------------------------------------------------------------------------
# Releases
# ------------------------------------------------------------------------------

def releases(time, supply, pins, enable, code_enable, en_enable, expected_en):
    """Every release of the code pins and of EN, with the time each pin takes to read low.

    expected_en gives EN's level ("low" or "high") at each release of the
    code pins, in turn. EN itself must be high when it is released.
    """
    time = np.asarray(time, dtype=float)
    check_sweep(time, "time")
    for name, values in [("supply", supply), ("enable", enable), *pins.items(),
                         ("code output enable", code_enable), ("EN output enable", en_enable)]:
        if np.shape(values) != time.shape:
            raise BrokenInput(f"{name} differs in length from time")
    if not pins:
        raise BrokenInput("no pin columns")

    found = []
    falls, rises = enable_edges(time, code_enable)
    if len(falls) != len(expected_en):
        raise BrokenInput(f"the code pins are released {len(falls)} times, where the bench "
                          f"releases them {len(expected_en)} times")
    for release, wanted in zip(falls, expected_en):
        level = np.interp(release, time, enable)
        supply_now = np.interp(release, time, supply)
        state = "low" if level < LOW_SHARE * supply_now else "high" if level > HIGH_SHARE * supply_now else None
        if state != wanted:
            raise BrokenInput(f"EN is at {level:.3g} V when the code pins are released at "
                              f"{1e6 * release:.4g} us, where the bench drives it {wanted}")
        later = [rise for rise in rises if rise > release]
        finish = later[0] if later else float(time[-1])
        for name, pin in pins.items():
            found.append(Release(name, wanted, release,
                                 fall_time(time, supply, pin, release, finish, name),
                                 finish, before(time, pin, finish)))

    falls, rises = enable_edges(time, en_enable)
    if len(falls) != 1:
        raise BrokenInput(f"EN is released {len(falls)} times, where the bench releases it once")
    later = [rise for rise in rises if rise > falls[0]]
    finish = later[0] if later else float(time[-1])
    found.append(Release("en", "released", falls[0],
                         fall_time(time, supply, enable, falls[0], finish, "EN"),
                         finish, before(time, enable, finish)))
    return found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.release",
                                     description="Time for released pins to read low.")
    parser.add_argument("table", help="wrdata table with columns time, supply, the pins, "
                                      "enable, oe_code and oe_en")
    parser.add_argument("--pins", default="code2,code1,code0", help="comma-separated pin columns")
    parser.add_argument("--en", default="low,high",
                        help="EN's level at each release of the code pins, in turn")
    args = parser.parse_args(argv)

    names = [name for name in args.pins.split(",") if name]
    expected = [word for word in args.en.split(",") if word]
    try:
        if any(word not in ("low", "high") for word in expected):
            raise BrokenInput(f"EN levels '{args.en}' are not low or high")
        time, supply, enable, code_enable, en_enable, *columns = read_table(
            args.table, ["time", "supply", "enable", "oe_code", "oe_en"] + names)
        found = releases(time, supply, dict(zip(names, columns)), enable, code_enable,
                         en_enable, expected)
    except BrokenInput as error:
        print(f"release: {error}", file=sys.stderr)
        return 1

    stuck = []
    for release in found:
        case = "" if release.pin == "en" else f"_en_{release.en}"
        if release.fall_s is None:
            stuck.append(f"{release.pin}{case.replace('_', ' ')} released at "
                         f"{1e6 * release.at:.4g} us is still at {release.left_v:.3g} V at "
                         f"{1e6 * release.finish:.4g} us")
            continue
        print(f"release_{release.pin}{case}_us = {1e6 * release.fall_s:.4f}")
    if stuck:
        for line in stuck:
            print(f"release: never reads low: {line}", file=sys.stderr)
        return 1
    print(f"pin_release_us = {1e6 * max(release.fall_s for release in found):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
