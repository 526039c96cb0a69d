# ==============================================================================
# test_recovery.py : tests of the burst recovery measurement
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import BrokenInput
from measure.recovery import main, moving_amplitude, recovery
from measure.settling import NotSettled
from tables import write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FREQUENCY = 50e6
SAMPLE    = 0.25e-9
START     = 2e-6
END       = 3e-6
STOP      = 8e-6
LEVEL     = 0.9
TONE      = 40e-3
TAU       = 0.3e-6

# Amplitude ratios at the edges of a 1 dB band
LOW_EDGE  = 1 - 10 ** (-1 / 20)
HIGH_EDGE = 10 ** (1 / 20) - 1


# ------------------------------------------------------------------------------
# Synthetic burst
# ------------------------------------------------------------------------------

def grid(jitter=0.0):
    time = np.arange(0, STOP + SAMPLE / 2, SAMPLE)
    time[1:-1] += jitter * SAMPLE * np.random.default_rng(5).uniform(-0.5, 0.5, len(time) - 2)
    return time


def after(time, tau):
    """Decay from 1 at the end of the burst, 0 before it."""
    return (time >= END) * np.exp(-np.clip(time - END, 0, None) / tau)


def burst(time, tone_drop=0.6, tone_tau=TAU, idle_during=-0.25, idle_after=0.05,
          idle_tau=0.4e-6, drift=0.15):
    """Input, differential output and idle level around a 1 us burst.

    The output tone is 40 mV before the burst, 700 mV in it, and afterwards
    comes back from (1 - tone_drop) times its level with tone_tau. The output
    level also falls back by drift volts with tone_tau, a ramp that a plain
    one-period mean would read as tone.
    """
    # The burst takes its first sample half a step after START, so that the
    # sample closing the reference window is one of the tone.
    phase = 2 * np.pi * FREQUENCY * time
    inside = (time > START + SAMPLE / 2) & (time < END)
    vin = LEVEL + np.where(inside, 0.6, 5e-3) * np.sin(phase)
    amplitude = np.where(inside, 0.7, TONE * (1 - tone_drop * after(time, tone_tau)))
    vout = 2e-3 + drift * after(time, tone_tau) + amplitude * np.sin(phase + 0.4)
    idle = (LEVEL + idle_during * inside + idle_after * after(time, idle_tau)
            + np.where(inside, 0.1, 1e-3) * np.sin(phase + 2.0))
    return vin, vout, idle


def measured(time, columns, **options):
    return recovery(time, *columns, FREQUENCY, START, END, **options)


def expected_tone(drop, tau=TAU):
    edge = LOW_EDGE if drop > 0 else HIGH_EDGE
    return tau * np.log(abs(drop) / edge)


def expected_idle(height, tau=0.4e-6, tolerance=1e-3):
    return tau * np.log(abs(height) / tolerance)


def arguments(table):
    return [str(table), f"--frequency={FREQUENCY}", f"--burst-start={START}", f"--burst-end={END}"]


def figures_of(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# ------------------------------------------------------------------------------
# Moving amplitude
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("jitter", [0.0, 0.8])
def test_steady_tone_amplitude(jitter):
    time = grid(jitter)
    signal = 0.3 + 0.02 * np.sin(2 * np.pi * FREQUENCY * time + 1.0)
    _, _, amplitude = moving_amplitude(time, signal, FREQUENCY)
    assert np.max(np.abs(amplitude - 0.02)) < 2e-5


def test_ramp_is_not_read_as_tone():
    time = grid()
    _, _, amplitude = moving_amplitude(time, 1e6 * time, FREQUENCY)
    assert np.max(amplitude) < 1e-4


def test_amplitude_step_is_placed_at_the_window_centre():
    time = grid()
    signal = np.where(time >= 4e-6, 0.02, 0.01) * np.sin(2 * np.pi * FREQUENCY * time)
    _, centres, amplitude = moving_amplitude(time, signal, FREQUENCY)
    crossing = centres[np.argmax(amplitude > 0.015)]
    assert crossing == pytest.approx(4e-6, abs=2e-9)


# ------------------------------------------------------------------------------
# Recovery times
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drop", [0.6, 0.3, -0.5])
def test_known_tone_recovery(drop):
    time = grid()
    figures = measured(time, burst(time, tone_drop=drop))
    assert figures.tone_s == pytest.approx(expected_tone(drop), abs=0.02e-6)
    assert figures.gain_db == pytest.approx(20 * np.log10(TONE / 5e-3), abs=0.01)


@pytest.mark.parametrize("height", [0.05, -0.02])
def test_known_idle_recovery(height):
    time = grid(0.5)
    figures = measured(time, burst(time, idle_after=height))
    assert figures.idle_s == pytest.approx(expected_idle(height), abs=0.03e-6)
    assert figures.idle_level == pytest.approx(LEVEL, abs=1e-5)


def test_slower_recovery_takes_twice_as_long():
    time = grid()
    fast = measured(time, burst(time, tone_tau=TAU, idle_tau=0.3e-6))
    slow = measured(time, burst(time, tone_tau=2 * TAU, idle_tau=0.6e-6))
    assert slow.tone_s == pytest.approx(2 * fast.tone_s, rel=0.05)
    assert slow.idle_s == pytest.approx(2 * fast.idle_s, rel=0.05)


def test_no_disturbance_recovers_at_once():
    time = grid()
    figures = measured(time, burst(time, tone_drop=0, idle_after=0, drift=0))
    assert figures.tone_s == 0
    assert figures.idle_s == 0


@pytest.mark.parametrize("first, second", [(0.5, 0.2), (0.2, 0.5)])
def test_last_tone_dip_counts(first, second):
    time = grid()
    vin, vout, idle = burst(time, tone_drop=0, drift=0)
    tone = np.sin(2 * np.pi * FREQUENCY * time + 0.4)
    vout = vout - TONE * tone * (first * ((time > 3.2e-6) & (time < 3.4e-6))
                                 + second * ((time > 4.5e-6) & (time < 4.6e-6)))
    figures = measured(time, (vin, vout, idle))
    assert figures.tone_s == pytest.approx(1.6e-6, abs=0.03e-6)


# ------------------------------------------------------------------------------
# Idle excursions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("during, later, worst, at", [
    (-0.03, 0.05, 0.05, 1.0e-6),
    (-0.05, 0.03, -0.05, 0.5e-6),
    (0.05, -0.03, 0.05, 0.5e-6),
    (0.03, -0.05, -0.05, 1.0e-6),
])
def test_excursion_picks_the_largest_either_sign(during, later, worst, at):
    time = grid()
    figures = measured(time, burst(time, idle_during=during, idle_after=later))
    assert figures.excursion == pytest.approx(worst, rel=0.03)
    if at < 1e-6:
        assert 0.02e-6 <= figures.excursion_at <= 1.0e-6
    else:
        assert figures.excursion_at == pytest.approx(at, abs=0.03e-6)


@pytest.mark.parametrize("during, later", [(-0.25, 0.05), (0.25, -0.05)])
def test_peak_takes_the_raw_swing(during, later):
    time = grid()
    figures = measured(time, burst(time, idle_during=during, idle_after=later))
    assert figures.peak == pytest.approx(during + np.sign(during) * 0.1, abs=1e-3)
    assert 0 <= figures.peak_at < 1e-6


# ------------------------------------------------------------------------------
# Runs too short or unsettled
# ------------------------------------------------------------------------------

def test_tone_still_low_at_the_end():
    time = grid()
    with pytest.raises(NotSettled, match="tone"):
        measured(time, burst(time, tone_tau=3e-6))


def test_idle_still_moving_at_the_end():
    time = grid()
    with pytest.raises(NotSettled):
        measured(time, burst(time, idle_tau=3e-6))


def test_idle_moving_before_the_burst():
    time = grid()
    vin, vout, idle = burst(time)
    idle = idle + 2e-3 * (time > 1.6e-6)
    with pytest.raises(NotSettled, match="before the burst"):
        measured(time, (vin, vout, idle))


@pytest.mark.parametrize("start, end", [(3e-6, 2e-6), (0.5e-6, 1e-6), (2e-6, 7.5e-6)])
def test_bad_burst_times(start, end):
    time = grid()
    with pytest.raises(BrokenInput):
        recovery(time, *burst(time), FREQUENCY, start, end)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def burst_table(path, **options):
    time = grid()
    vin, vout, idle = burst(time, **options)
    return write_table(path, {
        "time":  time,
        "vin":   vin,
        "voutp": 1.0 + vout / 2,
        "voutn": 1.0 - vout / 2,
        "idle":  idle,
    })


def test_command_line(tmp_path):
    table = burst_table(tmp_path / "overload.txt")
    result = subprocess.run([sys.executable, "-m", "measure.recovery", *arguments(table)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert figures["tone_recovery_us"] == pytest.approx(1e6 * expected_tone(0.6), abs=0.02)
    assert figures["idle_recovery_us"] == pytest.approx(1e6 * expected_idle(0.05), abs=0.03)
    assert figures["idle_excursion_mv"] == pytest.approx(-250, rel=0.01)
    assert figures["idle_peak_mv"] == pytest.approx(-350, abs=1)
    assert figures["gain_before_db"] == pytest.approx(18.062, abs=0.01)


def test_command_line_not_recovered(tmp_path, capsys):
    table = burst_table(tmp_path / "overload.txt", tone_tau=3e-6)
    assert main(arguments(table)) == 0
    output = capsys.readouterr().out
    assert "not recovered" in output
    assert figures_of(output) == {}


@pytest.mark.parametrize("case", [
    "missing.txt",
    "empty.txt",
    "recovery_garbled.txt",
    "recovery_missing_column.txt",
    "recovery_short_row.txt",
])
def test_broken_table(case):
    result = subprocess.run([sys.executable, "-m", "measure.recovery", *arguments(CASES / case)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_time_not_increasing(tmp_path, capsys):
    table = burst_table(tmp_path / "overload.txt")
    lines = table.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    table.write_text("\n".join(lines) + "\n")
    assert main(arguments(table)) != 0
    assert capsys.readouterr().out == ""
