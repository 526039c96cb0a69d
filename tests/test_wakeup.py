# ==============================================================================
# test_wakeup.py : tests of the wake-up and start-up measurement
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import BrokenInput
from measure.wakeup import (NoFigure, en_reference, main, preset_kick, supply_reference,
                            wakeup)
from tables import tone_columns, write_table

CASES     = Path(__file__).resolve().parent / "cases"
FREQUENCY = 50e6
STEP      = 0.25e-9
EDGE      = 1e-6
END       = 7e-6
RAMP      = 10e-9


def run(gain_tau=0.2e-6, idle_tau=0.4e-6, idle_start=0.02, drift=0.0, edge=EDGE, vdd=1.8,
        end=END, en_tied=False, off_current=1e-6, kick=0.0, wake_before=0.0, late_step_db=0.0):
    """A supply ramp, EN rising at edge, then the gain and IDLE settling.

    The gain rises from 40 dB below its final 18 dB and IDLE falls from an
    offset to 0.9 V, both from edge - wake_before on. PRESET is high until
    0.5 us after edge, and IDLE sits kick above IN for its last 0.1 us. The
    gain steps by late_step_db at 6.1 us.
    """
    time = np.arange(0, end + STEP / 2, STEP)
    start = edge - wake_before
    after = np.clip(time - start, 0, None)
    gain_db = 18 - 40 * np.exp(-after / gain_tau)
    gain_db[time < start] = -22
    gain_db[time >= 6.1e-6] += late_step_db
    idle = 0.9 + idle_start * np.exp(-after / idle_tau) + drift * after
    columns = tone_columns(time, gain_db)
    supply = vdd * np.clip(time / RAMP, 0, 1)
    if en_tied:
        enable = supply.copy()
    else:
        enable = np.interp(time, [0, edge - 0.5e-9, edge + 0.5e-9, end + 1], [0, 0, vdd, vdd])
    preset = np.where(time < edge + 0.5e-6, supply, 0.0)
    if kick:
        kicked = (time > edge + 0.4e-6) & (time < edge + 0.5e-6)
        idle[kicked] = columns["vin"][kicked] + kick
    isupply = np.where(time < edge, off_current, 0.5e-3)
    return {**columns, "idle": idle, "supply": supply, "enable": enable, "preset": preset,
            "isupply": isupply}


def figures(columns, edge=EDGE):
    return wakeup(columns["time"], columns["vin"], columns["voutp"] - columns["voutn"],
                  columns["idle"], FREQUENCY, edge, 1e-6)


def printed(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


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


def test_twice_the_time_constant_doubles_the_time():
    short = figures(run(gain_tau=0.05e-6, idle_tau=0.4e-6)).wake_s
    long = figures(run(gain_tau=0.05e-6, idle_tau=0.8e-6)).wake_s
    assert long == pytest.approx(2 * short, rel=0.05)
    assert long == pytest.approx(0.8e-6 * np.log(20), abs=25e-9)


def test_drifting_idle_gives_no_figure():
    with pytest.raises(NoFigure, match="still moves"):
        figures(run(drift=1e3))


def test_settled_at_the_reference_fails():
    # the IP woke 2 us before the edge, so both are in their bands at it
    with pytest.raises(NoFigure, match="already at the reference"):
        figures(run(wake_before=2e-6, edge=3e-6), edge=3e-6)


def test_settled_before_a_late_reference_fails():
    columns = run()
    with pytest.raises(NoFigure, match="already at the reference"):
        figures(columns, edge=4e-6)


def test_settling_inside_the_last_window_fails():
    with pytest.raises(NoFigure, match="inside the last"):
        figures(run(late_step_db=2.0))


def test_edge_too_late_fails():
    with pytest.raises(BrokenInput, match="settled window"):
        figures(run(), edge=6.5e-6)


# ------------------------------------------------------------------------------
# References and the preset
# ------------------------------------------------------------------------------

def test_en_reference_is_the_half_supply_crossing():
    columns = run(edge=2.5e-6)
    assert en_reference(columns["time"], columns["supply"], columns["enable"]) == \
        pytest.approx(2.5e-6, abs=0.3e-9)


def test_en_held_at_one_volt_fails():
    columns = run()
    with pytest.raises(BrokenInput, match="EN"):
        en_reference(columns["time"], columns["supply"], np.full_like(columns["time"], 1.0))


def test_en_that_never_rises_fails():
    columns = run()
    with pytest.raises(BrokenInput, match="EN is low in turn"):
        en_reference(columns["time"], columns["supply"], np.zeros_like(columns["time"]))


@pytest.mark.parametrize("vdd, reached", [(1.8, 9e-9), (1.62, 10e-9)])
def test_supply_reference(vdd, reached):
    # the 1 mV band moves a 10 ns ramp's crossing by 1 mV over its slope
    columns = run(vdd=vdd)
    band = 1e-3 / (vdd / RAMP)
    assert supply_reference(columns["time"], columns["supply"]) == \
        pytest.approx(reached - band, abs=1e-12)


def test_supply_without_a_ramp_fails():
    time = run()["time"]
    with pytest.raises(BrokenInput, match="no ramp"):
        supply_reference(time, np.full_like(time, 1.8))


def test_supply_that_ends_at_zero_fails():
    columns = run()
    supply = columns["supply"].copy()
    supply[-1] = 0.0
    with pytest.raises(BrokenInput, match="ends at"):
        supply_reference(columns["time"], supply)


@pytest.mark.parametrize("kick", [0.02, 0.3])
def test_preset_kick(kick):
    columns = run(kick=kick, idle_start=0.0)
    found = preset_kick(columns["time"], columns["vin"], columns["idle"], columns["preset"],
                        columns["supply"], EDGE)
    assert found == pytest.approx(kick, abs=1e-9)


def test_kick_after_the_preset_is_left_out():
    columns = run(kick=0.01, idle_start=0.0)
    late = columns["time"] > EDGE + 1e-6
    columns["idle"][late] += 0.5
    found = preset_kick(columns["time"], columns["vin"], columns["idle"], columns["preset"],
                        columns["supply"], EDGE)
    assert found == pytest.approx(0.01, abs=1e-9)


def test_preset_low_at_its_start_fails():
    columns = run()
    with pytest.raises(NoFigure, match="PRESET is already low"):
        preset_kick(columns["time"], columns["vin"], columns["idle"], columns["preset"],
                    columns["supply"], EDGE + 0.6e-6)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_wake_from_en(tmp_path, capsys):
    table = write_table(tmp_path / "wake.txt", run(idle_tau=0.5e-6, gain_tau=0.05e-6, kick=0.04))
    assert main([str(table), "--frequency=50e6", "--start=en"]) == 0
    values = printed(capsys.readouterr().out)
    assert values["wakeup_us"] == pytest.approx(0.5 * np.log(20), abs=0.025)
    assert values["reference_us"] == pytest.approx(1e6 * EDGE, abs=1e-3)
    assert values["off_current_ua"] == pytest.approx(1.0, abs=0.01)
    assert values["preset_kick_mv"] == pytest.approx(40, abs=0.01)


def test_start_from_the_supply(tmp_path, capsys):
    # EN tied: the idle offset and gain start at the ramp, timed from 1.62 V
    columns = run(idle_tau=0.5e-6, gain_tau=0.05e-6, edge=RAMP, en_tied=True)
    table = write_table(tmp_path / "startup.txt", columns)
    assert main([str(table), "--frequency=50e6", "--start=supply", "--name=startup"]) == 0
    values = printed(capsys.readouterr().out)
    assert values["reference_us"] == pytest.approx(1e-3 * (9 - 1e-3 / 0.18), abs=1e-4)
    assert values["startup_us"] == pytest.approx(0.5 * np.log(20) + 0.001, abs=0.025)
    assert "wakeup_us" not in values


def test_current_before_en_above_5_ua_fails(tmp_path, capsys):
    table = write_table(tmp_path / "wake.txt", run(off_current=6e-6))
    assert main([str(table), "--frequency=50e6", "--start=en"]) == 1
    assert "above 5 uA" in capsys.readouterr().err


def test_woken_before_en_fails(tmp_path, capsys):
    table = write_table(tmp_path / "wake.txt", run(wake_before=2e-6, edge=3e-6))
    assert main([str(table), "--frequency=50e6", "--start=en"]) == 1
    assert "already at the reference" in capsys.readouterr().err


def test_en_stuck_at_one_volt_fails(tmp_path, capsys):
    columns = run()
    columns["enable"] = np.full_like(columns["time"], 1.0)
    table = write_table(tmp_path / "wake.txt", columns)
    assert main([str(table), "--frequency=50e6", "--start=en"]) == 1
    assert "EN" in capsys.readouterr().err


def test_en_not_tied_in_a_start_up_fails(tmp_path, capsys):
    table = write_table(tmp_path / "startup.txt", run())
    assert main([str(table), "--frequency=50e6", "--start=supply"]) == 1
    assert "where the bench drives high" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    columns = run()
    del columns["preset"]
    table = write_table(tmp_path / "wake.txt", columns)
    assert main([str(table), "--frequency=50e6", "--start=en"]) == 1


@pytest.mark.parametrize("case", ["wakeup_garbled.txt", "empty.txt"])
def test_garbled_table_fails(case):
    assert main([str(CASES / case), "--frequency=50e6", "--start=en"]) == 1


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.txt"), "--frequency=50e6", "--start=supply"]) == 1
