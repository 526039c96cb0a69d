# ==============================================================================
# test_wakeup.py : tests of the wake-up measurement
# ==============================================================================

import numpy as np
import pytest

from measure import BrokenInput
from measure.wakeup import NoFigure, main, wakeup
from tables import tone_columns, write_table

FREQUENCY = 50e6
STEP      = 0.25e-9
EDGE      = 1e-6
END       = 7e-6


def run(gain_tau=0.2e-6, idle_tau=0.4e-6, idle_start=0.02, drift=0.0):
    """Gain from far below to 18 dB and IDLE from an offset to 0.9 V after EN rises."""
    time = np.arange(0, END + STEP / 2, STEP)
    after = np.clip(time - EDGE, 0, None)
    gain_db = 18 - 40 * np.exp(-after / gain_tau)
    idle = 0.9 + idle_start * np.exp(-after / idle_tau) + drift * after
    return {**tone_columns(time, gain_db), "idle": idle}


def figures(columns):
    return wakeup(columns["time"], columns["vin"], columns["voutp"] - columns["voutn"],
                  columns["idle"], FREQUENCY, EDGE, 1e-6)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_gain_sets_the_time():
    # 40 dB down falls to 0.5 dB after ln(80) time constants
    result = figures(run(gain_tau=0.5e-6, idle_tau=0.05e-6))
    assert result.gain_s == pytest.approx(0.5e-6 * np.log(80), abs=25e-9)
    assert result.wake_s == result.gain_s
    assert result.gain_db == pytest.approx(18, abs=0.01)


def test_idle_sets_the_time():
    # 20 mV falls to 1 mV after ln(20) time constants
    result = figures(run(gain_tau=0.05e-6, idle_tau=0.5e-6))
    assert result.idle_s == pytest.approx(0.5e-6 * np.log(20), abs=25e-9)
    assert result.wake_s == result.idle_s


def test_drifting_idle_gives_no_figure():
    with pytest.raises(NoFigure, match="still moves"):
        figures(run(drift=1e3))


def test_edge_too_late_fails():
    columns = run()
    with pytest.raises(BrokenInput, match="settled window"):
        wakeup(columns["time"], columns["vin"], columns["voutp"] - columns["voutn"],
               columns["idle"], FREQUENCY, 6.5e-6, 1e-6)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_worst_of_two_codes(tmp_path, capsys):
    slow = write_table(tmp_path / "wake_code0", run(idle_tau=0.5e-6, gain_tau=0.05e-6))
    fast = write_table(tmp_path / "wake_code7", run(idle_tau=0.1e-6, gain_tau=0.05e-6))
    for order in ([slow, fast], [fast, slow]):
        assert main([*map(str, order), "--frequency=50e6", f"--edge={EDGE}"]) == 0
        printed = capsys.readouterr().out
        assert f"wakeup_us = {0.5 * np.log(20):.2f}" in printed


def test_missing_column_fails(tmp_path):
    columns = run()
    del columns["idle"]
    table = write_table(tmp_path / "wake_code7", columns)
    assert main([str(table), "--frequency=50e6", f"--edge={EDGE}"]) == 1
