# ==============================================================================
# test_twotone.py : tests of the two-tone intermodulation measurement
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import BrokenInput
from measure.twotone import intermodulation, main
from tables import write_table

CASES = Path(__file__).resolve().parent / "cases"
TONES = (50e6, 51e6)
START = 1.5e-6


def two_tones(below=0.001, above=0.0005, level=0.1, step=0.1e-9, stop=2.5e-6):
    """Two equal tones with their third-order products, as OUTP - OUTN."""
    time = np.arange(0, stop + step / 2, step)
    low, high = TONES
    signal = (level * np.sin(2 * np.pi * low * time) + level * np.sin(2 * np.pi * high * time)
              + below * np.cos(2 * np.pi * (2 * low - high) * time)
              + above * np.sin(2 * np.pi * (2 * high - low) * time + 0.3)
              + 0.02 * np.cos(2 * np.pi * (high - low) * time))
    return time, signal


def dbc(product, level=0.1):
    return 20 * np.log10(product / level)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_products():
    time, signal = two_tones()
    found = intermodulation(time, signal, TONES, START)
    assert found.out_mv == pytest.approx(100, rel=1e-4)
    assert found.im3_low_dbc == pytest.approx(dbc(0.001), abs=0.01)
    assert found.im3_high_dbc == pytest.approx(dbc(0.0005), abs=0.01)
    assert found.im3_dbc == found.im3_low_dbc


def test_oip3_from_the_third_order_slope():
    time, signal = two_tones(below=0.001, above=0.001)
    found = intermodulation(time, signal, TONES, START)
    # 100 mV tones with products 40 dB down, so OIP3 is 20 dB above the tones
    assert found.im3_dbc == pytest.approx(-40, abs=0.01)
    assert found.oip3_mv == pytest.approx(1000, rel=1e-3)


def test_tone_order_does_not_matter():
    time, signal = two_tones(below=0.0002, above=0.003)
    forward = intermodulation(time, signal, TONES, START)
    backward = intermodulation(time, signal, TONES[::-1], START)
    assert forward == backward
    assert forward.im3_dbc == pytest.approx(dbc(0.003), abs=0.01)


def test_clean_tones_read_far_down():
    time, signal = two_tones(below=0, above=0)
    assert intermodulation(time, signal, TONES, START).im3_dbc < -100


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tones, start, message", [
    ((50e6, 50e6), START, "apart"),
    ((50e6, 50.3e6), START, "whole multiple"),
    (TONES, 2.0e-6, "no whole period"),
])
def test_unusable_window(tones, start, message):
    time, signal = two_tones()
    with pytest.raises(BrokenInput, match=message):
        intermodulation(time, signal, tones, start)


def test_coarse_step_fails():
    time, signal = two_tones(step=1e-9)
    with pytest.raises(BrokenInput, match="too coarse"):
        intermodulation(time, signal, TONES, START)


def test_command_line(tmp_path, capsys):
    time, signal = two_tones()
    path = write_table(tmp_path / "twotone.txt",
                       {"time": time, "voutp": 1.1 + signal / 2, "voutn": 1.1 - signal / 2})
    assert main([str(path), "--tones", "51e6", "50e6", f"--start={START}"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["out_mv"]) == pytest.approx(100, rel=1e-4)
    assert float(printed["im3_dbc"]) == pytest.approx(dbc(0.001), abs=0.01)
    assert set(printed) == {"out_mv", "im3_low_dbc", "im3_high_dbc", "im3_dbc", "oip3_mv"}


@pytest.mark.parametrize("case", [
    "twotone_missing_column.txt",
    "twotone_garbled.txt",
    "twotone_short_row.txt",
    "empty.txt",
    "absent.txt",
])
def test_missing_or_garbled_table_fails(capsys, case):
    assert main([str(CASES / case), "--tones", "50e6", "51e6", "--start=0"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("twotone: ")
