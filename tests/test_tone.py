# ==============================================================================
# test_tone.py : tests of the tone gain and settling measurement
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.tone import idle_drift_mv, main, tone_gain
from tables import write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FREQUENCY = 50e6
PERIOD    = 1 / FREQUENCY
STEP      = 0.2e-9
END       = 1.2347e-6
START     = 0.4123e-6
WINDOW    = 0.2e-6


# ------------------------------------------------------------------------------
# Synthetic transient
# ------------------------------------------------------------------------------

def transient(gain=2.0, delay=0.0, jitter=0.0, idle=None):
    """Input tone on a 0.9 V level and a differential output with offset and harmonic."""
    time = np.arange(0, END, STEP)
    time[1:-1] += jitter * STEP * np.random.default_rng(7).uniform(-0.5, 0.5, len(time) - 2)
    omega = 2 * np.pi * FREQUENCY
    vin = 0.9 + 0.01 * np.sin(omega * time)
    vout = 0.005 + gain * 0.01 * np.sin(omega * (time - delay)) + 0.002 * np.sin(2 * omega * time)
    return {
        "time":  time,
        "vin":   vin,
        "voutp": 0.9 + vout / 2,
        "voutn": 0.9 - vout / 2,
        "idle":  np.full_like(time, 0.5) if idle is None else idle(time),
    }


def measured(columns, start=START):
    return tone_gain(columns["time"], columns["vin"], columns["voutp"] - columns["voutn"], FREQUENCY, start)


def arguments(table, start=START, window=WINDOW):
    return [str(table), f"--frequency={FREQUENCY}", f"--start={start}", f"--window={window}"]


def run(table):
    return [sys.executable, "-m", "measure.tone", *arguments(table)]


def figures_of(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# ------------------------------------------------------------------------------
# Gain and phase
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, gain_db", [(2.0, 6.0206), (4.0, 12.0412)])
def test_known_gain(gain, gain_db):
    tone = measured(transient(gain=gain))
    assert tone.gain_db == pytest.approx(gain_db, abs=0.01)
    assert tone.phase_deg == pytest.approx(0, abs=0.1)


def test_delayed_output_lags():
    tone = measured(transient(delay=1e-9))
    assert tone.phase_deg == pytest.approx(-18, abs=0.1)


def test_inverted_output():
    tone = measured(transient(gain=-2.0))
    assert tone.gain_db == pytest.approx(6.0206, abs=0.01)
    assert abs(tone.phase_deg) == pytest.approx(180, abs=0.1)


def test_swapped_outputs():
    columns = transient(delay=1e-9)
    straight = measured(columns)
    columns["voutp"], columns["voutn"] = columns["voutn"], columns["voutp"]
    swapped = measured(columns)
    assert swapped.gain_db == pytest.approx(straight.gain_db, abs=1e-6)
    assert straight.phase_deg == pytest.approx(-18, abs=0.1)
    assert swapped.phase_deg == pytest.approx(162, abs=0.1)


def test_uneven_time_steps():
    tone = measured(transient(gain=4.0, delay=1e-9, jitter=0.5))
    assert tone.gain_db == pytest.approx(12.0412, abs=0.01)
    assert tone.phase_deg == pytest.approx(-18, abs=0.1)


def test_partial_period_after_start_is_skipped():
    columns = transient()
    time = columns["time"]
    begin = time[-1] - np.floor((time[-1] - START) / PERIOD) * PERIOD
    burst = (time >= START) & (time < begin - STEP)
    assert burst.sum() > 5
    columns["voutp"] = columns["voutp"] + 0.5 * burst

    tone = measured(columns)
    assert tone.gain_db == pytest.approx(6.0206, abs=0.01)
    assert tone.phase_deg == pytest.approx(0, abs=0.1)


def test_command_line(tmp_path):
    table = write_table(tmp_path / "tone.txt", transient(gain=4.0, delay=1e-9))
    result = subprocess.run(run(table), cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert set(figures) == {"idle_drift_mv", "gain_db", "phase_deg"}
    assert figures["gain_db"] == pytest.approx(12.0412, abs=0.01)
    assert figures["phase_deg"] == pytest.approx(-18, abs=0.1)
    assert figures["idle_drift_mv"] == pytest.approx(0, abs=1e-6)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def ramp(drift_mv):
    return lambda time: 0.5 + 1e-3 * drift_mv * (time - time[-1]) / WINDOW


def step(at, height_mv):
    return lambda time: 0.5 + 1e-3 * height_mv * (time >= time[-1] - at)


@pytest.mark.parametrize("drift_mv", [2.0, -2.0, 0.5, -0.5])
def test_drift_in_both_directions(tmp_path, capsys, drift_mv):
    table = write_table(tmp_path / "tone.txt", transient(idle=ramp(drift_mv)))
    assert main(arguments(table)) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)
    assert figures["idle_drift_mv"] == pytest.approx(abs(drift_mv), rel=1e-3)
    if abs(drift_mv) < 1:
        assert figures["gain_db"] == pytest.approx(6.0206, abs=0.01)
    else:
        assert "gain_db" not in figures and "phase_deg" not in figures
        assert "not settled" in output


@pytest.mark.parametrize("height_mv", [3.0, -3.0])
def test_only_last_two_windows_count(height_mv):
    time = transient()["time"]
    inside = idle_drift_mv(time, step(1.5 * WINDOW, height_mv)(time), WINDOW)
    earlier = idle_drift_mv(time, step(2.5 * WINDOW, height_mv)(time), WINDOW)
    assert inside == pytest.approx(1.5, rel=0.01)
    assert earlier == pytest.approx(0, abs=1e-9)


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", [
    "missing.txt",
    "empty.txt",
    "tone_nonnumeric.txt",
    "tone_missing_column.txt",
    "tone_short_row.txt",
])
def test_broken_table(case):
    result = subprocess.run(run(CASES / case), cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


@pytest.mark.parametrize("start, window", [
    (START, 10e-9),
    (END - 0.5 * PERIOD, WINDOW),
    (-1e-6, WINDOW),
    (START, 0.7e-6),
])
def test_bad_windows(tmp_path, capsys, start, window):
    table = write_table(tmp_path / "tone.txt", transient())
    assert main(arguments(table, start, window)) != 0
    assert capsys.readouterr().out == ""


def test_time_not_increasing(tmp_path, capsys):
    columns = transient()
    columns["time"][100], columns["time"][101] = columns["time"][101], columns["time"][100]
    table = write_table(tmp_path / "tone.txt", columns)
    assert main(arguments(table)) != 0
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Steps packed around an edge
# ------------------------------------------------------------------------------
# ngspice packs its steps around every edge. The period that holds such a
# cluster must read the same tone as its neighbours, which sit on 0.5 ns steps,
# and the input's DC level of about 1 V must not leak into it.

def test_phasor_ignores_a_cluster_of_steps():
    from measure.tone import phasor
    edge = PERIOD + 3e-9
    before = np.arange(0, edge, 0.5e-9)
    cluster = edge + np.cumsum(np.geomspace(2e-12, 0.5e-9, 30))
    after = np.arange(cluster[-1] + 0.5e-9, 4 * PERIOD, 0.5e-9)
    time = np.concatenate((before, cluster, after))
    delay = 3.3e-9
    signal = 1.0 + 0.02 * np.sin(2 * np.pi * FREQUENCY * (time - delay))
    plain = abs(phasor(time, signal, FREQUENCY, 0, PERIOD))
    packed = abs(phasor(time, signal, FREQUENCY, PERIOD, 2 * PERIOD))
    assert 20 * np.log10(packed / plain) == pytest.approx(0, abs=0.005)
    assert plain == pytest.approx(0.02, rel=3e-3)
