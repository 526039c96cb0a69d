# ==============================================================================
# test_release.py : tests of the released-pin measurement
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import BrokenInput
from measure.release import main, releases
from tables import write_table

CASES  = Path(__file__).resolve().parent / "cases"
VDD    = 1.8
STEP   = 5e-9
END    = 26e-6
T_LOW  = 2e-6
T_HIGH = 12e-6
T_EN   = 20e-6
WINDOW = 6e-6
PINS   = ("code2", "code1", "code0")


def run(taus=None, en_taus=(1e-6,), en_at_high_release=1.0, stuck=None):
    """The pins bench: code pins released at T_LOW and T_HIGH, EN released at T_EN.

    Each released pin decays from VDD with its time constant, taus[(pin, case)]
    in s, so it reads low (VDD / 3) after tau ln 3. A stuck pin never falls.
    """
    taus = taus or {}
    time = np.arange(0, END + STEP / 2, STEP)
    supply = VDD * np.clip(time / 10e-9, 0, 1)
    oe_code = np.ones_like(time)
    for release in (T_LOW, T_HIGH):
        oe_code[(time > release) & (time <= release + WINDOW)] = 0
    oe_en = np.where(time > T_EN, 0.0, 1.0)
    enable = np.where(time > T_LOW + WINDOW, VDD * en_at_high_release, 0.0)
    enable = np.where(time > T_EN, VDD * np.exp(-(time - T_EN) / en_taus[0]), enable)
    columns = {"time": time, "supply": supply, "enable": enable, "oe_code": oe_code,
               "oe_en": oe_en}
    for pin in PINS:
        values = supply.copy()
        for case, release in (("low", T_LOW), ("high", T_HIGH)):
            inside = (time > release) & (time <= release + WINDOW)
            if stuck == (pin, case):
                continue
            tau = taus.get((pin, case), 0.5e-6)
            values[inside] = VDD * np.exp(-(time[inside] - release) / tau)
        columns[pin] = values
    return columns


def found(columns, expected=("low", "high")):
    return releases(columns["time"], columns["supply"], {pin: columns[pin] for pin in PINS},
                    columns["enable"], columns["oe_code"], columns["oe_en"], list(expected))


def printed(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_each_case_takes_tau_ln3():
    result = found(run(taus={("code1", "low"): 1e-6, ("code0", "high"): 2e-6}))
    times = {(release.pin, release.en): release.fall_s for release in result}
    assert times[("code1", "low")] == pytest.approx(1e-6 * np.log(3), abs=STEP)
    assert times[("code0", "high")] == pytest.approx(2e-6 * np.log(3), abs=STEP)
    assert times[("code2", "low")] == pytest.approx(0.5e-6 * np.log(3), abs=STEP)
    assert times[("en", "released")] == pytest.approx(1e-6 * np.log(3), abs=STEP)
    assert len(result) == 7


@pytest.mark.parametrize("slow", [("code2", "low"), ("code0", "high")])
def test_worst_in_either_case(tmp_path, capsys, slow):
    table = write_table(tmp_path / "pins.txt", run(taus={slow: 3e-6}))
    assert main([str(table)]) == 0
    values = printed(capsys.readouterr().out)
    assert values["pin_release_us"] == pytest.approx(3 * np.log(3), abs=0.01)
    assert values[f"release_{slow[0]}_en_{slow[1]}_us"] == pytest.approx(3 * np.log(3), abs=0.01)


def test_en_sets_the_worst(tmp_path, capsys):
    table = write_table(tmp_path / "pins.txt", run(en_taus=(4e-6,)))
    assert main([str(table)]) == 0
    values = printed(capsys.readouterr().out)
    assert values["release_en_us"] == pytest.approx(4 * np.log(3), abs=0.01)
    assert values["pin_release_us"] == values["release_en_us"]


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stuck", [("code2", "low"), ("code1", "high")])
def test_a_pin_that_never_falls_fails(tmp_path, capsys, stuck):
    table = write_table(tmp_path / "pins.txt", run(stuck=stuck))
    assert main([str(table)]) == 1
    output = capsys.readouterr()
    assert f"{stuck[0]} en {stuck[1]}" in output.err
    assert "pin_release_us" not in output.out


def test_a_fall_after_the_window_fails():
    # ln 3 of 6 us is 6.6 us, past the 6 us window
    result = found(run(taus={("code0", "low"): 6e-6}))
    assert [release.fall_s for release in result if release.pin == "code0"][0] is None


def test_en_that_never_falls_fails(tmp_path):
    table = write_table(tmp_path / "pins.txt", run(en_taus=(1.0,)))
    assert main([str(table)]) == 1


def test_en_not_high_at_the_second_release_fails():
    with pytest.raises(BrokenInput, match="where the bench drives it high"):
        found(run(en_at_high_release=0.5))


def test_wrong_count_of_releases_fails():
    with pytest.raises(BrokenInput, match="released 2 times"):
        found(run(), expected=("low", "high", "low"))


def test_pin_not_driven_high_fails():
    columns = run()
    columns["code1"][columns["time"] < T_LOW + 1e-6] = 0.0
    with pytest.raises(BrokenInput, match="not driven high"):
        found(columns)


def test_missing_column_fails(tmp_path):
    columns = run()
    del columns["oe_en"]
    table = write_table(tmp_path / "pins.txt", columns)
    assert main([str(table)]) == 1


@pytest.mark.parametrize("case", ["release_garbled.txt", "empty.txt"])
def test_garbled_table_fails(case):
    assert main([str(CASES / case)]) == 1


def test_garbled_en_levels_fail(tmp_path):
    table = write_table(tmp_path / "pins.txt", run())
    assert main([str(table), "--en=low,on"]) == 1
