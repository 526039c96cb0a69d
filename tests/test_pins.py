# ==============================================================================
# test_pins.py : tests of the floating code pin measurement
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import BrokenInput
from measure.pins import NotLow, floating_pins, main
from tables import write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

RAMP = 1e-6
END  = 3e-6


# ------------------------------------------------------------------------------
# Synthetic supply ramp
# ------------------------------------------------------------------------------

def ramp_run():
    time = np.linspace(0, END, 3001)
    supply = 1.8 * np.clip(time / RAMP, 0, 1)
    return time, supply


def bump(time, peak, at, width=0.05e-6):
    """A triangle of the given peak centred on at."""
    return peak * np.clip(1 - np.abs(time - at) / width, 0, None)


def figures_of(output):
    return {name.strip(): value.strip() for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# ------------------------------------------------------------------------------
# Peak and settling
# ------------------------------------------------------------------------------

def test_known_peak():
    time, supply = ramp_run()
    pins = {"code2": bump(time, 1.73, 0.33e-6), "code1": bump(time, 0.4, 0.5e-6),
            "code0": np.zeros_like(time)}
    figures = floating_pins(time, supply, pins)
    assert figures.peak_v == pytest.approx(1.73)
    assert figures.peak_pin == "code2"
    assert figures.peak_at == pytest.approx(0.33e-6)
    assert figures.supply_v == pytest.approx(0.594)
    # code1 is the last pin above 0.1 V, 0.75 of its half width after its peak
    assert figures.low_after == pytest.approx(0.5e-6 + 0.75 * 0.05e-6, abs=1e-9)


@pytest.mark.parametrize("first, second, pin, at", [
    (1.2, 0.9, "code2", 0.3e-6),
    (0.9, 1.2, "code0", 0.6e-6),
])
def test_highest_pin_in_either_order(first, second, pin, at):
    time, supply = ramp_run()
    pins = {"code2": bump(time, first, 0.3e-6), "code1": np.zeros_like(time),
            "code0": bump(time, second, 0.6e-6)}
    figures = floating_pins(time, supply, pins)
    assert figures.peak_pin == pin
    assert figures.peak_at == pytest.approx(at)
    assert figures.supply_v == pytest.approx(1.8 * at / RAMP)
    assert figures.low_after == pytest.approx(0.6e-6 + (1 - 0.1 / second) * 0.05e-6, abs=1e-9)


def test_pins_never_high():
    time, supply = ramp_run()
    figures = floating_pins(time, supply, {"code0": np.full_like(time, 0.02)})
    assert figures.low_after == 0
    assert figures.peak_v == pytest.approx(0.02)


def test_pin_high_at_the_end():
    time, supply = ramp_run()
    with pytest.raises(NotLow, match="code1"):
        floating_pins(time, supply, {"code2": np.zeros_like(time), "code1": 0.5 * supply})


def test_unequal_lengths():
    time, supply = ramp_run()
    with pytest.raises(BrokenInput):
        floating_pins(time, supply, {"code2": np.zeros(10)})
    with pytest.raises(BrokenInput):
        floating_pins(time, supply[:-1], {"code2": np.zeros_like(time)})
    with pytest.raises(BrokenInput):
        floating_pins(time, supply, {})


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line(tmp_path):
    time, supply = ramp_run()
    table = write_table(tmp_path / "floating.txt", {
        "time": time, "vdd": supply, "code2": bump(time, 1.73, 0.33e-6),
        "code1": np.zeros_like(time), "code0": bump(time, 0.5, 0.2e-6)})
    result = subprocess.run([sys.executable, "-m", "measure.pins", str(table)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert float(figures["peak_v"]) == pytest.approx(1.73)
    assert float(figures["peak_us"]) == pytest.approx(0.33)
    assert float(figures["supply_v"]) == pytest.approx(0.594)
    assert float(figures["low_us"]) == pytest.approx(0.33 + 0.05 * (1 - 0.1 / 1.73), abs=1e-3)
    assert figures["peak_pin"] == "code2"


def test_command_line_pin_high(tmp_path, capsys):
    time, supply = ramp_run()
    table = write_table(tmp_path / "floating.txt", {
        "time": time, "vdd": supply, "code2": 0.2 * supply,
        "code1": np.zeros_like(time), "code0": np.zeros_like(time)})
    assert main([str(table)]) == 0
    output = capsys.readouterr().out
    assert "not low" in output and "peak_v" not in output


@pytest.mark.parametrize("case", [
    "missing.txt",
    "empty.txt",
    "pins_missing_column.txt",
    "pins_garbled.txt",
])
def test_broken_table(case):
    result = subprocess.run([sys.executable, "-m", "measure.pins", str(CASES / case)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
