# ==============================================================================
# test_harmonics.py : tests of the harmonic distortion measurement
# ==============================================================================

import numpy as np
import pytest

from measure import BrokenInput
from measure.harmonics import harmonics, main
from tables import write_table

FREQUENCY = 50e6
STEP      = 0.1e-9
END       = 2.0e-6
START     = 1.5e-6


def output(second=0.01, third=0.001, step=STEP):
    time = np.arange(0, END + step / 2, step)
    omega = 2 * np.pi * FREQUENCY
    vout = 0.2 * np.sin(omega * time) + second * np.cos(2 * omega * time) + third * np.sin(3 * omega * time)
    return time, vout


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_harmonics():
    time, vout = output()
    result = harmonics(time, vout, FREQUENCY, START)
    assert result.out_mv == pytest.approx(200, rel=1e-3)
    assert result.hd2_dbc == pytest.approx(20 * np.log10(0.01 / 0.2), abs=0.05)
    assert result.hd3_dbc == pytest.approx(20 * np.log10(0.001 / 0.2), abs=0.05)


@pytest.mark.parametrize("second, third", [(0.02, 0.002), (0.002, 0.02)])
def test_harmonics_kept_apart(second, third):
    time, vout = output(second=second, third=third)
    result = harmonics(time, vout, FREQUENCY, START)
    assert result.hd2_dbc == pytest.approx(20 * np.log10(second / 0.2), abs=0.05)
    assert result.hd3_dbc == pytest.approx(20 * np.log10(third / 0.2), abs=0.05)


def test_no_second_harmonic_reads_far_down():
    time, vout = output(second=0.0)
    assert harmonics(time, vout, FREQUENCY, START).hd2_dbc < -100


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def test_coarse_step_fails():
    time, vout = output(step=1e-9)
    with pytest.raises(BrokenInput, match="too coarse"):
        harmonics(time, vout, FREQUENCY, START)


def test_short_window_fails():
    time, vout = output()
    with pytest.raises(BrokenInput, match="whole periods"):
        harmonics(time, vout, FREQUENCY, END - 30e-9)


def test_command_line(tmp_path, capsys):
    time, vout = output()
    table = write_table(tmp_path / "hd2.txt", {"time": time, "voutp": 0.9 + vout / 2,
                                               "voutn": 0.9 - vout / 2, "follow": 0.9 + vout})
    assert main([str(table), "--frequency=50e6", f"--start={START}", "--nodes", "follow"]) == 0
    printed = capsys.readouterr().out
    assert "hd2_dbc = -26.02" in printed
    level = float(printed.split("out_mv_follow = ")[1].split()[0])
    assert level == pytest.approx(200, rel=1e-3)


def test_missing_column_fails(tmp_path):
    time, vout = output()
    table = write_table(tmp_path / "hd2.txt", {"time": time, "voutp": vout})
    assert main([str(table), "--frequency=50e6", f"--start={START}"]) == 1


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "hd2.txt"
    table.write_text(" time voutp voutn\n 0 1 x\n")
    assert main([str(table), "--frequency=50e6", f"--start={START}"]) == 1
