# ==============================================================================
# test_settling.py : tests of the step settling measurement
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import BrokenInput
from measure.settling import (NotSettled, excursion, far_nodes, final_level, main,
                              moving_mean, settling)
from tables import write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FREQUENCY = 50e6
PERIOD    = 1 / FREQUENCY
STEP      = 1e-6
END       = 8e-6
SAMPLE    = 0.25e-9
TAU       = 0.5e-6


# ------------------------------------------------------------------------------
# Synthetic step responses
# ------------------------------------------------------------------------------

def grid(jitter=0.0):
    time = np.arange(0, END + SAMPLE / 2, SAMPLE)
    time[1:-1] += jitter * SAMPLE * np.random.default_rng(3).uniform(-0.5, 0.5, len(time) - 2)
    return time


def tone(time, amplitude=5e-3):
    return amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.3)


def decay(time, height, tau=TAU, level=0.9):
    """A level that jumps by height at the step and decays back with tau."""
    after = time >= STEP
    return level + after * height * np.exp(-np.clip(time - STEP, 0, None) / tau)


def expected_settle(height, tau=TAU, tolerance=1e-3):
    return tau * np.log(abs(height) / tolerance)


def arguments(table, step=STEP):
    return [str(table), f"--step={step}"]


def figures_of(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# ------------------------------------------------------------------------------
# Moving mean
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("jitter", [0.0, 0.8])
def test_moving_mean_removes_whole_periods(jitter):
    time = grid(jitter)
    ends, means = moving_mean(time, 0.7 + tone(time, 0.05), PERIOD)
    assert ends[0] == pytest.approx(PERIOD, abs=SAMPLE)
    assert np.max(np.abs(means - 0.7)) < 2e-5


def test_moving_mean_of_a_ramp_lags_half_a_width():
    time = grid()
    ends, means = moving_mean(time, 1e6 * time, PERIOD)
    assert np.allclose(means, 1e6 * (ends - PERIOD / 2), atol=1e-9)


def test_moving_mean_needs_a_longer_run():
    with pytest.raises(BrokenInput):
        moving_mean(np.linspace(0, 10e-9, 5), np.zeros(5), PERIOD)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("height", [10e-3, -10e-3, 40e-3])
def test_known_settling_time(height):
    time = grid()
    figures = settling(time, decay(time, height) + tone(time), STEP, 1e-3)
    assert figures.settle_s == pytest.approx(expected_settle(height), abs=0.03e-6)
    assert figures.final == pytest.approx(0.9, abs=1e-5)
    assert np.sign(figures.excursion) == np.sign(height)
    assert abs(figures.excursion) == pytest.approx(abs(height), rel=0.05)


def test_slower_loop_settles_later():
    time = grid(0.5)
    fast = settling(time, decay(time, 10e-3, TAU), STEP, 1e-3).settle_s
    slow = settling(time, decay(time, 10e-3, 2 * TAU), STEP, 1e-3).settle_s
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_no_movement_settles_at_once():
    time = grid()
    assert settling(time, 0.9 + tone(time), STEP, 1e-3).settle_s == 0


def test_pre_step_disturbance_is_ignored():
    time = grid()
    signal = 0.9 + 0.02 * ((time > 0.3e-6) & (time < 0.5e-6))
    assert settling(time, signal, STEP, 1e-3).settle_s == 0


def test_still_moving_at_the_end():
    time = grid()
    with pytest.raises(NotSettled, match="windows differ"):
        settling(time, decay(time, 10e-3, 3e-6), STEP, 1e-3)


def test_given_final_level_times_a_slow_tail():
    time = grid()
    signal = decay(time, 10e-3, 2.2e-6) + tone(time)
    figures = settling(time, signal, STEP, 1e-3, final=0.9)
    assert figures.settle_s == pytest.approx(expected_settle(10e-3, 2.2e-6), abs=0.03e-6)
    with pytest.raises(NotSettled):
        settling(time, signal, STEP, 1e-3, final=0.8995)


def test_given_final_level_far_from_the_end():
    time = grid()
    with pytest.raises(NotSettled, match="still"):
        settling(time, decay(time, 10e-3), STEP, 1e-3, final=0.905)


def test_late_kick_is_not_settled():
    time = grid()
    signal = 0.9 + 5e-3 * ((time > END - 0.8e-6) & (time < END - 0.7e-6))
    with pytest.raises(NotSettled):
        settling(time, signal, STEP, 1e-3)


@pytest.mark.parametrize("step", [-1e-6, END - 0.5e-6])
def test_step_outside_the_run(step):
    time = grid()
    with pytest.raises(BrokenInput):
        settling(time, decay(time, 10e-3), step, 1e-3)


# ------------------------------------------------------------------------------
# Excursion and final level
# ------------------------------------------------------------------------------

def bumps(time, first, second):
    """Two 100 ns bumps after the step, of the given heights, in that order."""
    return (first * ((time > 1.5e-6) & (time < 1.6e-6))
            + second * ((time > 3.0e-6) & (time < 3.1e-6)))


@pytest.mark.parametrize("first, second, worst, at", [
    (3e-3, -5e-3, -5e-3, 2.05e-6),
    (-5e-3, 3e-3, -5e-3, 0.55e-6),
    (5e-3, -3e-3, 5e-3, 0.55e-6),
    (-3e-3, 5e-3, 5e-3, 2.05e-6),
])
def test_excursion_picks_the_largest_either_sign(first, second, worst, at):
    time = grid()
    value, when = excursion(time, 0.01 + tone(time) + bumps(time, first, second), STEP)
    assert value == pytest.approx(worst, rel=0.01)
    assert when == pytest.approx(at, abs=50e-9)


def test_final_level_is_the_last_window():
    time = grid()
    signal = 0.5 + 0.1 * (time > END - 0.25e-6)
    assert final_level(time, signal, 0.5e-6) == pytest.approx(0.55, abs=1e-4)


# ------------------------------------------------------------------------------
# Nodes far from their operating point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("outp", "idle"), ("idle", "outp")])
def test_far_nodes_worst_first(order):
    ends = {"outp": 1.010, "idle": 0.880, "tail": 0.2701}
    targets = {name: {"outp": 1.0, "idle": 0.9, "tail": 0.27}[name] for name in order + ("tail",)}
    far = far_nodes(ends, targets, 5e-3)
    assert [name for name, _ in far] == ["idle", "outp"]
    assert far[0][1] == pytest.approx(-0.020)
    assert far[1][1] == pytest.approx(0.010)


def test_far_nodes_missing_end():
    with pytest.raises(BrokenInput, match="tail"):
        far_nodes({"outp": 1.0}, {"outp": 1.0, "tail": 0.27}, 5e-3)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def step_table(path, idle_height=10e-3, output_bump=(4e-3, -2e-3), tau=TAU):
    time = grid()
    difference = 2e-3 + 10 * tone(time) + bumps(time, *output_bump)
    return write_table(path, {
        "time":  time,
        "voutp": 1.0 + difference / 2,
        "voutn": 1.0 - difference / 2,
        "idle":  decay(time, idle_height, tau) + tone(time),
    })


def test_command_line(tmp_path):
    table = step_table(tmp_path / "steps.txt")
    result = subprocess.run([sys.executable, "-m", "measure.settling", *arguments(table)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert figures["settle_us"] == pytest.approx(1e6 * expected_settle(10e-3), abs=0.03)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["excursion_mv"] == pytest.approx(4.0, rel=0.01)
    assert figures["excursion_us"] == pytest.approx(0.55, abs=0.05)
    assert figures["idle_v"] == pytest.approx(0.9, abs=1e-5)


def test_command_line_not_settled(tmp_path, capsys):
    table = step_table(tmp_path / "steps.txt", tau=3e-6)
    assert main(arguments(table)) == 0
    output = capsys.readouterr().out
    assert "not settled" in output
    assert "settle_us" not in figures_of(output)


@pytest.mark.parametrize("case", [
    "missing.txt",
    "empty.txt",
    "settling_missing_column.txt",
    "settling_garbled.txt",
    "settling_short_row.txt",
])
def test_broken_table(case):
    result = subprocess.run([sys.executable, "-m", "measure.settling", str(CASES / case),
                             "--step=1e-9"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_time_not_increasing(tmp_path, capsys):
    table = step_table(tmp_path / "steps.txt")
    lines = table.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    table.write_text("\n".join(lines) + "\n")
    assert main(arguments(table)) != 0
    assert capsys.readouterr().out == ""


def test_command_line_with_a_final_level(tmp_path):
    table = step_table(tmp_path / "steps.txt", tau=2.2e-6)
    result = subprocess.run([sys.executable, "-m", "measure.settling", *arguments(table),
                             "--final=0.9"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert figures["settle_us"] == pytest.approx(1e6 * expected_settle(10e-3, 2.2e-6), abs=0.03)
    assert figures["idle_v"] == pytest.approx(0.9)
