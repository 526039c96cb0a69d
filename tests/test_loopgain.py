# ==============================================================================
# test_loopgain.py : tests of the bias-loop phase margin
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import BrokenInput
from measure.loopgain import NoFigure, main, phase_margin
from tables import write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWEEP = np.logspace(0, 10, 101)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def loop_gain(frequency, t0, poles, zeros=()):
    """T0 times left-half-plane zeros over poles, all in Hz."""
    frequency = np.asarray(frequency, dtype=float)
    value = t0 * np.ones_like(frequency, dtype=complex)
    for zero in zeros:
        value *= 1 + 1j * frequency / zero
    for pole in poles:
        value /= 1 + 1j * frequency / pole
    return value


def exact_crossover(t0, poles, zeros=()):
    """Crossover and phase margin by bisection on the expression itself."""
    low, high = 0.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if abs(loop_gain(10 ** middle, t0, poles, zeros)) > 1:
            low = middle
        else:
            high = middle
    fu = 10 ** low
    phase = sum(np.arctan(fu / zero) for zero in zeros) - sum(np.arctan(fu / pole) for pole in poles)
    return fu, 180 + np.degrees(phase)


def figures_of(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

LOOPS = {
    "two_pole":       (1e3, (1e3, 1e6), ()),
    "two_pole_wide":  (1e3, (1e3, 1e8), ()),
    "pole_zero":      (300, (1e2, 1e4, 1e7), (3e4,)),
    "three_pole":     (1e4, (1e3, 1e5, 1e6), ()),
}


@pytest.mark.parametrize("name", LOOPS)
def test_known_loop(name):
    t0, poles, zeros = LOOPS[name]
    fu, pm = exact_crossover(t0, poles, zeros)
    loop = loop_gain(SWEEP, t0, poles, zeros)

    figures = phase_margin(SWEEP, loop.real, loop.imag)

    assert figures.pm_deg == pytest.approx(pm, abs=0.5)
    assert figures.fu_hz == pytest.approx(fu, rel=0.01)
    assert figures.t0 == pytest.approx(abs(loop[0]), rel=1e-9)


def test_three_pole_margin_is_negative():
    t0, poles, zeros = LOOPS["three_pole"]
    loop = loop_gain(SWEEP, t0, poles, zeros)
    assert phase_margin(SWEEP, loop.real, loop.imag).pm_deg < -10


@pytest.mark.parametrize("magnitudes, crossing", [
    ([100.0, 10.0, 1.0, 0.1], 2),
    ([100.0, 1.0, 0.5, 0.1], 1),
    ([100.0, 10.0, 1.0, 10.0], 2),
])
def test_exact_unity_counts_once(magnitudes, crossing):
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    figures = phase_margin(frequency, magnitudes, np.zeros(4))
    assert figures.fu_hz == pytest.approx(frequency[crossing])
    assert figures.pm_deg == pytest.approx(180)


def test_column_order_and_extra_columns(tmp_path):
    loop = loop_gain(SWEEP, *LOOPS["two_pole"])
    table = write_table(tmp_path / "loop_gain.txt",
                        {"tim": loop.imag, "extra": np.ones(len(SWEEP)), "frequency": SWEEP, "tre": loop.real})
    direct = phase_margin(SWEEP, loop.real, loop.imag)

    result = subprocess.run([sys.executable, "-m", "measure.loopgain", str(table)],
                            cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert figures["pm_deg"] == pytest.approx(direct.pm_deg, abs=0.01)
    assert figures["fu_hz"] == pytest.approx(direct.fu_hz, rel=1e-4)
    assert figures["t0"] == pytest.approx(direct.t0, rel=1e-4)


# ------------------------------------------------------------------------------
# Loops that give no figure
# ------------------------------------------------------------------------------

def test_reversed_loop(tmp_path, capsys):
    loop = -loop_gain(SWEEP, *LOOPS["two_pole"])
    with pytest.raises(NoFigure, match="not negative feedback"):
        phase_margin(SWEEP, loop.real, loop.imag)

    table = write_table(tmp_path / "loop_gain.txt", {"frequency": SWEEP, "tre": loop.real, "tim": loop.imag})
    assert main([str(table)]) == 0
    output = capsys.readouterr().out.strip().splitlines()
    assert len(output) == 1
    assert "=" not in output[0] and "phase 179.9 deg" in output[0]


@pytest.mark.parametrize("degrees, accepted", [(15, True), (-15, True), (25, False), (-25, False)])
def test_phase_at_lowest_frequency(degrees, accepted):
    loop = loop_gain(SWEEP, *LOOPS["two_pole"]) * np.exp(1j * np.radians(degrees))
    if accepted:
        shifted = phase_margin(SWEEP, loop.real, loop.imag).pm_deg
        assert shifted == pytest.approx(exact_crossover(*LOOPS["two_pole"])[1] + degrees, abs=0.5)
    else:
        with pytest.raises(NoFigure, match="not negative feedback"):
            phase_margin(SWEEP, loop.real, loop.imag)


def test_two_crossings():
    loop = loop_gain(np.logspace(0, 8, 81), 100, (1e2,), (1e5, 1e5))
    with pytest.raises(NoFigure, match="crosses 0 dB 2 times"):
        phase_margin(np.logspace(0, 8, 81), loop.real, loop.imag)


def test_low_gain_at_lowest_frequency():
    loop = loop_gain(SWEEP, 8, (1e3,))
    with pytest.raises(NoFigure, match="not above 10"):
        phase_margin(SWEEP, loop.real, loop.imag)


def test_no_crossing():
    loop = loop_gain(SWEEP, 1e3, (1e9,), (1e8,))
    with pytest.raises(NoFigure, match="stays above 0 dB"):
        phase_margin(SWEEP, loop.real, loop.imag)


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", [
    "missing.txt",
    "empty.txt",
    "loop_header_only.txt",
    "loop_nonnumeric.txt",
    "loop_missing_column.txt",
    "loop_short_row.txt",
    "loop_two_rows.txt",
    "loop_not_increasing.txt",
])
def test_broken_table(case):
    result = subprocess.run([sys.executable, "-m", "measure.loopgain", str(CASES / case)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_broken_arrays():
    with pytest.raises(BrokenInput):
        phase_margin([1.0, 10.0, 10.0], [100.0, 10.0, 0.1], [0.0, 0.0, 0.0])
    with pytest.raises(BrokenInput):
        phase_margin([0.0, 10.0, 100.0], [100.0, 10.0, 0.1], [0.0, 0.0, 0.0])


# ------------------------------------------------------------------------------
# Worst of several cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("code0", "code7"), ("code7", "code0")])
def test_worst_case_in_either_order(tmp_path, order):
    loops = {"code0": LOOPS["two_pole_wide"], "code7": LOOPS["two_pole"]}
    tables = []
    for label in order:
        loop = loop_gain(SWEEP, *loops[label])
        tables.append(str(write_table(tmp_path / f"loop_gain_{label}.txt",
                                      {"frequency": SWEEP, "tre": loop.real, "tim": loop.imag})))

    result = subprocess.run([sys.executable, "-m", "measure.loopgain", *tables],
                            cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 0
    figures = figures_of(result.stdout)
    narrow = exact_crossover(*LOOPS["two_pole"])
    wide = exact_crossover(*LOOPS["two_pole_wide"])
    assert narrow[1] < wide[1] - 10
    assert figures["pm_deg"] == pytest.approx(narrow[1], abs=0.5)
    assert figures["fu_hz"] == pytest.approx(narrow[0], rel=0.01)
    assert figures["pm_deg_code0"] == pytest.approx(wide[1], abs=0.5)
    assert figures["pm_deg_code7"] == pytest.approx(narrow[1], abs=0.5)


@pytest.mark.parametrize("reversed_label", ["code0", "code7"])
def test_one_reversed_case_voids_the_margin(tmp_path, capsys, reversed_label):
    tables = []
    for label in ("code0", "code7"):
        loop = loop_gain(SWEEP, *LOOPS["two_pole"])
        if label == reversed_label:
            loop = -loop
        tables.append(str(write_table(tmp_path / f"loop_gain_{label}.txt",
                                      {"frequency": SWEEP, "tre": loop.real, "tim": loop.imag})))

    assert main(tables) == 0
    output = capsys.readouterr().out
    assert "pm_deg" not in output
    assert f"no phase margin: {reversed_label}: " in output


def test_missing_second_table_fails(tmp_path):
    loop = loop_gain(SWEEP, *LOOPS["two_pole"])
    first = write_table(tmp_path / "loop_gain_code0.txt", {"frequency": SWEEP, "tre": loop.real, "tim": loop.imag})
    assert main([str(first), str(tmp_path / "loop_gain_code7.txt")]) == 1


@pytest.mark.parametrize("order", [("code0", "code3", "code7"), ("code7", "code3", "code0")])
def test_unity_gain_ratios_against_code7(tmp_path, capsys, order):
    # a one-pole loop crosses near t0 times its pole
    loops = {"code0": (50.0, (1e3,), ()), "code3": (400.0, (1e3,), ()), "code7": (200.0, (1e3,), ())}
    tables = []
    for label in order:
        loop = loop_gain(SWEEP, *loops[label])
        tables.append(str(write_table(tmp_path / f"loop_gain_{label}.txt",
                                      {"frequency": SWEEP, "tre": loop.real, "tim": loop.imag})))
    assert main(tables) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["fu_ratio_low"] == pytest.approx(0.25, rel=0.01)
    assert figures["fu_ratio_high"] == pytest.approx(2.0, rel=0.01)
