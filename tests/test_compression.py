# ==============================================================================
# test_compression.py : tests of the output 1 dB compression measurement
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.compression import main
from tables import write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FREQUENCY  = 50e6
STEP_TIME  = 1e-6
SETTLE     = 0.5e-6
SAMPLE     = 0.25e-9
AMPLITUDES = np.array([4, 8, 12, 16, 20, 25, 30, 40]) * 1e-3

LINEAR_GAIN = 10.0
ONE_DB      = 1 - 10 ** (-1 / 20)
INPUT_1DB   = 27e-3
CUBIC       = -ONE_DB * LINEAR_GAIN / (0.75 * INPUT_1DB ** 2)
OUTPUT_1DB  = LINEAR_GAIN * INPUT_1DB * 10 ** (-1 / 20)


# ------------------------------------------------------------------------------
# Synthetic amplitude steps
# ------------------------------------------------------------------------------

def transient(sign=1.0, cubic=CUBIC, glitch=0.0):
    """Stepped input tone on 0.9 V through y = a1 x + a3 x^3, split onto two outputs."""
    time = np.arange(0, len(AMPLITUDES) * STEP_TIME + SAMPLE / 2, SAMPLE)
    step = np.minimum((time / STEP_TIME).astype(int), len(AMPLITUDES) - 1)
    x = AMPLITUDES[step] * np.sin(2 * np.pi * FREQUENCY * time)
    y = sign * (LINEAR_GAIN * x + cubic * x ** 3)
    offset = time - step * STEP_TIME
    burst = (offset > 2 * SAMPLE) & (offset < SETTLE - 2 * SAMPLE)
    y += glitch * burst * np.cos(2 * np.pi * FREQUENCY * time)
    return {
        "time":  time,
        "vin":   0.9 + x,
        "voutp": 0.9 + y / 2,
        "voutn": 0.9 - y / 2,
    }


def arguments(table, steps=len(AMPLITUDES), settle=SETTLE):
    return [str(table), f"--frequency={FREQUENCY}", f"--steps={steps}",
            f"--step-time={STEP_TIME}", f"--settle={settle}"]


def figures_of(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def measured(tmp_path, capsys, columns):
    assert main(arguments(write_table(tmp_path / "p1db.txt", columns))) == 0
    return capsys.readouterr().out


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------

def test_cubic_amplifier(tmp_path):
    table = write_table(tmp_path / "p1db.txt", transient())
    result = subprocess.run([sys.executable, "-m", "measure.compression", *arguments(table)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert set(figures) == {"op1db_mv", "gain_small_db"}
    assert figures["op1db_mv"] == pytest.approx(1e3 * OUTPUT_1DB, rel=0.03)
    small = 20 * np.log10(LINEAR_GAIN + 0.75 * CUBIC * AMPLITUDES[0] ** 2)
    assert figures["gain_small_db"] == pytest.approx(small, abs=0.01)


def test_inverting_amplifier(tmp_path, capsys):
    straight = figures_of(measured(tmp_path, capsys, transient()))
    inverted = figures_of(measured(tmp_path, capsys, transient(sign=-1.0)))
    assert inverted == pytest.approx(straight, rel=1e-6)


def test_settle_is_skipped(tmp_path, capsys):
    clean = figures_of(measured(tmp_path, capsys, transient()))
    glitched = figures_of(measured(tmp_path, capsys, transient(glitch=0.3)))
    assert glitched == pytest.approx(clean, rel=1e-6)


def test_linear_amplifier_gives_no_figure(tmp_path, capsys):
    output = measured(tmp_path, capsys, transient(cubic=0.0))
    figures = figures_of(output)
    assert "op1db_mv" not in figures
    assert figures["gain_small_db"] == pytest.approx(20, abs=0.01)
    assert "no compression point" in output


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", [
    "missing.txt",
    "empty.txt",
    "compression_missing_column.txt",
    "compression_garbled.txt",
])
def test_broken_table(case):
    command = [sys.executable, "-m", "measure.compression", *arguments(CASES / case)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


@pytest.mark.parametrize("steps, settle", [
    (len(AMPLITUDES) + 1, SETTLE),
    (1, SETTLE),
    (len(AMPLITUDES), STEP_TIME),
])
def test_steps_that_do_not_fit(tmp_path, capsys, steps, settle):
    table = write_table(tmp_path / "p1db.txt", transient())
    assert main(arguments(table, steps, settle)) != 0
    assert capsys.readouterr().out == ""


def test_time_not_increasing(tmp_path, capsys):
    columns = transient()
    columns["time"][100], columns["time"][101] = columns["time"][101], columns["time"][100]
    table = write_table(tmp_path / "p1db.txt", columns)
    assert main(arguments(table)) != 0
    assert capsys.readouterr().out == ""
