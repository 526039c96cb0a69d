# ==============================================================================
# test_steps.py : tests of the gain step measurement
# ==============================================================================

import numpy as np
import pytest

from measure import BrokenInput
from measure.steps import main, staircase
from tables import tone_columns, write_table

FREQUENCY = 50e6
STEP      = 0.25e-9
FIRST     = 1e-6
HOLD      = 0.8e-6
CODES     = [0, 1, 2, 1, 0]
GAINS     = {0: 0.0, 1: 6.0, 2: 10.0}


def run(dip=None, settle=0.0, bias_dip=0.0, end=None):
    """Staircase with gains per code, an optional dip (step, depth dB, length s) and settling."""
    end = FIRST + (len(CODES) - 1) * HOLD if end is None else end
    time = np.arange(0, end + STEP / 2, STEP)
    gain_db = np.full_like(time, GAINS[CODES[0]])
    ibd = np.full_like(time, 0.5)
    for step in range(len(CODES) - 1):
        edge = FIRST + step * HOLD
        after = time >= edge
        old, new = GAINS[CODES[step]], GAINS[CODES[step + 1]]
        tau = settle if settle > 0 else 1e-15
        gain_db[after] = new + (old - new) * np.exp(-(time[after] - edge) / tau)
        if dip is not None and dip[0] == step:
            inside = after & (time < edge + dip[2])
            gain_db[inside] = min(old, new) - dip[1]
        if bias_dip and step == 1:
            inside = after & (time < edge + 20e-9)
            ibd[inside] -= bias_dip
    return {**tone_columns(time, gain_db), "ibd": ibd}


def figures(columns):
    return staircase(columns["time"], columns["vin"], columns["voutp"] - columns["voutn"],
                     columns["ibd"], FREQUENCY, FIRST, HOLD, CODES, 0.2e-6)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_steps():
    result = figures(run())
    assert result.gains_db == pytest.approx([GAINS[code] for code in CODES], abs=0.01)
    assert result.dip_db == pytest.approx(0, abs=0.01)
    assert result.settle_s <= 20e-9
    assert result.ibd_move_v == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("step", [0, 2])
def test_dip_found_on_its_step(step):
    result = figures(run(dip=(step, 3.0, 100e-9)))
    assert result.dip_db == pytest.approx(3.0, abs=0.05)
    assert result.dip_step == step


def test_settling_time():
    # 0.5 dB of a 6 dB step is left after ln(12) time constants
    result = figures(run(settle=50e-9))
    assert result.settle_s == pytest.approx(50e-9 * np.log(12), abs=25e-9)


def test_bias_dip():
    result = figures(run(bias_dip=0.004))
    assert result.ibd_move_v == pytest.approx(0.004, abs=1e-5)


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def test_short_run_fails():
    with pytest.raises(BrokenInput, match="before the last hold"):
        figures(run(end=FIRST + 2 * HOLD))


def test_command_line(tmp_path, capsys):
    table = write_table(tmp_path / "staircase.txt", run(dip=(1, 2.0, 100e-9)))
    arguments = [str(table), "--frequency=50e6", f"--first-edge={FIRST}", f"--hold={HOLD}",
                 "--codes", ",".join(str(code) for code in CODES)]
    assert main(arguments) == 0
    printed = capsys.readouterr().out
    assert "step_dip_db = 2.0" in printed
    assert "dip_from_code = 1" in printed


def test_bad_codes_fail(tmp_path):
    table = write_table(tmp_path / "staircase.txt", run())
    assert main([str(table), "--frequency=50e6", f"--first-edge={FIRST}", f"--hold={HOLD}",
                 "--codes", "0,one"]) == 1


def test_missing_column_fails(tmp_path):
    columns = run()
    del columns["ibd"]
    table = write_table(tmp_path / "staircase.txt", columns)
    assert main([str(table), "--frequency=50e6", f"--first-edge={FIRST}", f"--hold={HOLD}",
                 "--codes", "0,1,2,1,0"]) == 1
