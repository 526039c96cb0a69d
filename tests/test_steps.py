# ==============================================================================
# test_steps.py : tests of the gain step measurement
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import BrokenInput
from measure.steps import main, staircase
from tables import tone_columns, write_table

CASES = Path(__file__).resolve().parent / "cases"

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


# ------------------------------------------------------------------------------
# Scored steps with skewed pins
# ------------------------------------------------------------------------------
# 1 to 2 and back moves two pins; 2 to 3 moves one and is not scored.

SKEW_CODES  = [1, 2, 1, 2, 3]
SKEW_GAINS  = {1: 6.0, 2: 10.0, 3: 12.0, 6: 16.0}
SCORED      = [0, 1, 2]
SKEWS       = [1e-9, 1e-9, 5e-9]


def skew_run(dips=(), rising_first=False, skews=SKEWS, codes=SKEW_CODES):
    """Steps of SKEW_CODES with dips (step, depth dB) and pins changing skews[step] apart."""
    end = FIRST + (len(codes) - 1) * HOLD
    time = np.arange(0, end + STEP / 2, STEP)
    gain_db = np.full_like(time, SKEW_GAINS[codes[0]])
    bits = {bit: np.full_like(time, 1.8 * ((codes[0] >> bit) & 1)) for bit in range(3)}
    for step in range(len(codes) - 1):
        edge = FIRST + step * HOLD
        before, after = codes[step], codes[step + 1]
        gain_db[time >= edge] = SKEW_GAINS[after]
        for depth_step, depth in dips:
            if depth_step == step:
                inside = (time >= edge) & (time < edge + 40e-9)
                gain_db[inside] = min(SKEW_GAINS[before], SKEW_GAINS[after]) - depth
        falls = [bit for bit in range(3) if (before >> bit) & 1 and not (after >> bit) & 1]
        rises = [bit for bit in range(3) if not (before >> bit) & 1 and (after >> bit) & 1]
        order = rises + falls if rising_first else falls + rises
        skew = skews[step] if step < len(skews) else 1e-9
        for place, bit in enumerate(order):
            start = edge + place * skew
            level = 1.8 * ((after >> bit) & 1)
            ramp = np.clip((time - start) / 1e-9, 0, 1)
            later = time >= start
            bits[bit][later] = (bits[bit][later] + (level - bits[bit][later]) * ramp[later])
    return {**tone_columns(time, gain_db), "ibd": np.full_like(time, 0.5),
            "code2": bits[2], "code1": bits[1], "code0": bits[0]}


def skew_arguments(table, scored="0,1,2", skews="1,1,5"):
    return [str(table), "--frequency=50e6", f"--first-edge={FIRST}", f"--hold={HOLD}",
            "--codes", ",".join(str(code) for code in SKEW_CODES), "--scored", scored,
            "--skews", skews, "--pins", "code2,code1,code0"]


def skew_figures(columns, scored=SCORED):
    return staircase(columns["time"], columns["vin"], columns["voutp"] - columns["voutn"],
                     columns["ibd"], FREQUENCY, FIRST, HOLD, SKEW_CODES, 0.2e-6, scored)


@pytest.mark.parametrize("dips, worst", [(((0, 2.0), (2, 5.0)), 2), (((0, 5.0), (2, 2.0)), 0)])
def test_worst_scored_step_in_either_order(dips, worst):
    result = skew_figures(skew_run(dips=dips))
    assert result.dip_step == worst
    assert result.dip_db == pytest.approx(5.0, abs=0.05)


def test_unscored_step_is_left_out():
    result = skew_figures(skew_run(dips=((1, 1.0), (3, 8.0))))
    assert result.dip_step == 1
    assert result.dip_db == pytest.approx(1.0, abs=0.05)
    assert result.dips_db[3] == pytest.approx(8.0, abs=0.05)


def test_bad_scored_steps_fail():
    with pytest.raises(BrokenInput, match="not steps"):
        skew_figures(skew_run(), scored=[0, 4])
    with pytest.raises(BrokenInput, match="repeat"):
        skew_figures(skew_run(), scored=[0, 0])


def test_skew_command_line(tmp_path, capsys):
    table = write_table(tmp_path / "skew.txt", skew_run(dips=((1, 3.0), (2, 1.5))))
    assert main(skew_arguments(table)) == 0
    printed = capsys.readouterr().out
    assert "fall_2_to_1_skew_1ns_db = 3.0" in printed
    assert "fall_1_to_2_skew_5ns_db = 1.5" in printed
    assert "step_skew_db = 3.0" in printed
    assert "skew_ns = 1" in printed
    assert "step_dip_db" not in printed


def test_rising_pin_first_fails(tmp_path, capsys):
    table = write_table(tmp_path / "skew.txt", skew_run(rising_first=True))
    assert main(skew_arguments(table)) == 1
    assert "rises before one falls" in capsys.readouterr().err


def test_wrong_skew_fails(tmp_path, capsys):
    table = write_table(tmp_path / "skew.txt", skew_run(skews=[1e-9, 1e-9, 2e-9]))
    assert main(skew_arguments(table)) == 1
    assert "where the bench sets 5 ns" in capsys.readouterr().err


def test_pins_off_their_code_fail(tmp_path, capsys):
    table = write_table(tmp_path / "skew.txt", skew_run(codes=[1, 2, 1, 2, 6]))
    assert main(skew_arguments(table)) == 1
    assert "read code 6" in capsys.readouterr().err


@pytest.mark.parametrize("scored, skews", [("0,1", "1,1,5"), ("0,x,2", "1,1,5"), ("0,1,2", "1,1,-5")])
def test_garbled_scored_steps_fail(tmp_path, scored, skews):
    table = write_table(tmp_path / "skew.txt", skew_run())
    assert main(skew_arguments(table, scored, skews)) == 1


def test_scored_without_skews_fails(tmp_path):
    table = write_table(tmp_path / "skew.txt", skew_run())
    arguments = skew_arguments(table)
    assert main(arguments[:arguments.index("--skews")] + arguments[-2:]) == 1


def test_missing_pin_column_fails(tmp_path):
    columns = skew_run()
    del columns["code1"]
    table = write_table(tmp_path / "skew.txt", columns)
    assert main(skew_arguments(table)) == 1


def test_garbled_skew_table_fails():
    assert main(skew_arguments(CASES / "skew_garbled.txt")) == 1
