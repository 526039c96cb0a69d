# ==============================================================================
# test_enable.py : tests of the EN check and the deck's phases
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from measure import BrokenInput
from measure.enable import WrongStimulus, edges, main, rises
from tables import write_table

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from spicerun import RunError, run  # noqa: E402

STEP = 0.5e-9
END  = 8e-6
RAMP = 10e-9


def supply_ramp(vdd=1.8):
    time = np.arange(0, END + STEP / 2, STEP)
    return time, vdd * np.clip(time / RAMP, 0, 1)


def driven(time, vdd, levels_at, edge=1e-9):
    """EN from 0 V, stepping to each (time, level) with a linear edge."""
    enable = np.zeros_like(time)
    for at, level in levels_at:
        ramp = np.clip((time - at) / edge, 0, 1)
        enable = enable + (level * vdd - enable) * ramp * (time >= at)
    return enable


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_one_rise():
    time, supply = supply_ramp()
    enable = driven(time, 1.8, [(2e-6, 1)])
    found = edges(time, supply, enable, ["low", "high"])
    assert len(found) == 1
    assert found[0][1] is True
    assert found[0][0] == pytest.approx(2e-6 + 0.5e-9, abs=0.05e-9)


def test_toggling_gives_each_edge():
    time, supply = supply_ramp()
    steps = [(2e-6, 1), (2.5e-6, 0), (3e-6, 1), (3.5e-6, 0), (4e-6, 1)]
    enable = driven(time, 1.8, steps)
    found = edges(time, supply, enable, ["low", "high", "low", "high", "low", "high"])
    assert [rising for _, rising in found] == [True, False, True, False, True]
    assert [at for at, _ in found] == pytest.approx([at + 0.5e-9 for at, _ in steps], abs=0.05e-9)
    assert rises(time, supply, enable, ["low", "high", "low", "high", "low", "high"])[-1] == \
        pytest.approx(4e-6 + 0.5e-9, abs=0.05e-9)


def test_tied_en_follows_the_ramp():
    time, supply = supply_ramp(1.62)
    assert edges(time, supply, supply * 0.99, ["high"]) == []


def test_fall():
    time, supply = supply_ramp()
    enable = 1.8 - driven(time, 1.8, [(1e-6, 1)])
    found = edges(time, supply, enable, ["high", "low"])
    assert found[0][1] is False


# ------------------------------------------------------------------------------
# Wrong stimulus
# ------------------------------------------------------------------------------

def test_en_at_one_volt_fails():
    # what the unparenthesised driver gave
    time, supply = supply_ramp()
    with pytest.raises(WrongStimulus, match="ends between levels"):
        edges(time, supply, np.full_like(time, 1.0), ["low", "high"])


def test_en_that_never_rises_fails():
    time, supply = supply_ramp()
    with pytest.raises(WrongStimulus, match="EN is low in turn, where the bench drives low, high"):
        edges(time, supply, np.zeros_like(time), ["low", "high"])


def test_en_high_before_its_edge_fails():
    time, supply = supply_ramp()
    with pytest.raises(WrongStimulus, match="EN is high in turn"):
        edges(time, supply, supply.copy(), ["low", "high"])


def test_a_missing_toggle_fails():
    time, supply = supply_ramp()
    enable = driven(time, 1.8, [(2e-6, 1), (2.5e-6, 0), (3e-6, 1)])
    with pytest.raises(WrongStimulus, match="in turn"):
        edges(time, supply, enable, ["low", "high", "low", "high", "low", "high"])


def test_a_slow_edge_fails():
    time, supply = supply_ramp()
    enable = driven(time, 1.8, [(2e-6, 1)], edge=0.2e-6)
    with pytest.raises(WrongStimulus, match="between its levels"):
        edges(time, supply, enable, ["low", "high"])


def test_a_slow_edge_passes_when_allowed():
    time, supply = supply_ramp()
    enable = driven(time, 1.8, [(2e-6, 1)], edge=1e-6)
    found = edges(time, supply, enable, ["low", "high"], longest_edge=1e-6)
    assert found[0][0] == pytest.approx(2.5e-6, abs=1e-9)
    with pytest.raises(WrongStimulus, match="between its levels"):
        edges(time, supply, enable, ["low", "high"], longest_edge=0.5e-6)


def test_a_dip_inside_the_high_phase_fails():
    time, supply = supply_ramp()
    enable = driven(time, 1.8, [(2e-6, 1)])
    enable[(time > 4e-6) & (time < 4.1e-6)] = 0.9
    with pytest.raises(WrongStimulus, match="leaves its high level"):
        edges(time, supply, enable, ["low", "high"])


def test_phases_that_repeat_a_level_fail():
    time, supply = supply_ramp()
    with pytest.raises(BrokenInput, match="repeat"):
        edges(time, supply, np.zeros_like(time), ["low", "low"])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def table(tmp_path, enable):
    time, supply = supply_ramp()
    return write_table(tmp_path / "enable.txt", {"time": time, "supply": supply,
                                                 "enable": enable(time)})


def test_command_line(tmp_path, capsys):
    path = table(tmp_path, lambda time: driven(time, 1.8, [(2e-6, 1), (3e-6, 0), (4e-6, 1)]))
    phases = tmp_path / "en_phases.txt"
    phases.write_text("low high low high\n")
    assert main([str(path), f"--phases-file={phases}"]) == 0
    printed = capsys.readouterr().out
    assert "enable_rise2_us = 4.0005" in printed
    assert "enable_fall1_us = 3.0005" in printed


def test_command_line_fails_on_a_stuck_en(tmp_path, capsys):
    path = table(tmp_path, lambda time: np.full_like(time, 1.0))
    assert main([str(path), "--phases=low,high"]) == 1
    assert "enable:" in capsys.readouterr().err


def test_missing_phases_file_fails(tmp_path):
    path = table(tmp_path, lambda time: driven(time, 1.8, [(2e-6, 1)]))
    assert main([str(path), f"--phases-file={tmp_path / 'none.txt'}"]) == 1


def test_garbled_phases_fail(tmp_path):
    path = table(tmp_path, lambda time: driven(time, 1.8, [(2e-6, 1)]))
    assert main([str(path), "--phases=low,up"]) == 1


@pytest.mark.parametrize("case", ["enable_garbled.txt", "empty.txt", "enable_missing_column.txt"])
def test_garbled_table_fails(case):
    assert main([str(CASES / case), "--phases=low,high"]) == 1


# ------------------------------------------------------------------------------
# The enable deck's own phases
# ------------------------------------------------------------------------------

def phase_block():
    text = (ROOT / "benches" / "enable.sp").read_text()
    start = text.index("* EN levels in turn")
    return text[start:text.index(".endc", start)]


@pytest.mark.parametrize("mode, toggles, phases", [
    (0, 0, "low high"),
    (0, 3, "low high low high low high low high"),
    (1, 0, "high"),
    (2, 0, "low"),
])
def test_deck_writes_its_phases(tmp_path, mode, toggles, phases):
    deck = (f"phases of the enable deck\n.param en_mode={mode} toggles={toggles}\n"
            ".csparam en_mode={en_mode}\n.csparam toggles={toggles}\nr1 a 0 1k\nv1 a 0 1\n"
            f".control\nop\n{phase_block()}.endc\n.end\n")
    run(tmp_path / "run", deck)
    assert (tmp_path / "run" / "en_phases.txt").read_text().split() == phases.split()


def test_deck_phases_without_toggles_fail(tmp_path):
    deck = ("phases of the enable deck\n.param en_mode=0\n.csparam en_mode={en_mode}\n"
            f"r1 a 0 1k\nv1 a 0 1\n.control\nop\n{phase_block()}.endc\n.end\n")
    with pytest.raises(RunError):
        run(tmp_path / "run", deck)
