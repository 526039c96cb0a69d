# ==============================================================================
# test_codes.py : tests of the codes bench's step statistics
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from spicerun import RunError, run  # noqa: E402

FIGURES = ("range_db", "mean_step_db", "step_min_db", "step_spread_db")


def statistics_block():
    """The codes bench's lines from its step statistics to the end of its control section."""
    text = (ROOT / "benches" / "codes.sp").read_text()
    start = text.index("* range, each one-code step")
    lines = text[start:text.index(".endc", start)].splitlines()
    return "\n".join(line for line in lines if "ota_min" not in line and "idle_max" not in line)


def statistics(tmp_path, gains):
    """Run the block on the given gains, one per code, None for a gain never set."""
    settings = "\n".join(f'set gain{code} = "{gain}"' for code, gain in enumerate(gains)
                         if gain is not None)
    deck = (f"step statistics of the codes bench\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
            f"{settings}\n{statistics_block()}\n.endc\n.end\n")
    steps = [f"step_code{code}_to{code + 1}_db" for code in range(7)]
    return run(tmp_path / "run", deck, required=FIGURES + tuple(steps)).values


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_steps_of_the_first_release(tmp_path):
    gains = [-3.04, 4.89, 8.82, 11.49, 13.52, 15.19, 16.62, 17.89]
    values = statistics(tmp_path, gains)
    steps = np.diff(gains)
    assert values["range_db"] == pytest.approx(20.93, abs=1e-4)
    assert values["mean_step_db"] == pytest.approx(20.93 / 7, abs=1e-4)
    assert values["step_code0_to1_db"] == pytest.approx(7.93, abs=1e-4)
    assert values["step_code6_to7_db"] == pytest.approx(1.27, abs=1e-4)
    assert values["step_min_db"] == pytest.approx(1.27, abs=1e-4)
    assert values["step_spread_db"] == pytest.approx(max(abs(steps - 20.93 / 7)), abs=1e-4)


@pytest.mark.parametrize("steps, spread", [
    ([1, 1, 1, 1, 1, 1, 8], 6.0),
    ([8, 1, 1, 1, 1, 1, 1], 6.0),
    ([3, 3, 3, 3, 3, 3, 3.7], 0.6),
    ([3.7, 3, 3, 3, 3, 3, 3], 0.6),
])
def test_spread_found_at_either_end(tmp_path, steps, spread):
    values = statistics(tmp_path, np.concatenate(([0.0], np.cumsum(steps))))
    assert values["step_spread_db"] == pytest.approx(spread, abs=1e-4)


def test_falling_step(tmp_path):
    # range 16 dB, mean 16 / 7 dB, the -2 dB step lies 4.29 dB below it
    values = statistics(tmp_path, np.concatenate(([0.0], np.cumsum([3, 3, -2, 3, 3, 3, 3]))))
    assert values["step_min_db"] == pytest.approx(-2.0, abs=1e-4)
    assert values["step_spread_db"] == pytest.approx(2 + 16 / 7, abs=1e-4)


def test_every_step_falling(tmp_path):
    values = statistics(tmp_path, -np.arange(8.0))
    assert values["step_min_db"] == pytest.approx(-1.0, abs=1e-4)
    assert values["step_spread_db"] == pytest.approx(0.0, abs=1e-4)


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def test_missing_gain_fails(tmp_path):
    with pytest.raises(RunError):
        statistics(tmp_path, [0, 5, 9, 12, 14, None, 17, 18])


def test_garbled_gain_fails(tmp_path):
    with pytest.raises(RunError):
        statistics(tmp_path, [0, 5, 9, 12, 14, "high", 17, 18])
