# ==============================================================================
# test_model.py : tests of the small-signal model and its fit
# ==============================================================================

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import fit, ifvga

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


# ------------------------------------------------------------------------------
# A model of known values
# ------------------------------------------------------------------------------
# The block runs are given on a grid of 2000 points a decade, so the log
# interpolation between points adds under 1e-6 to any value.

GRID = np.geomspace(1e3, 1e10, 14001)


def swept(function):
    """A Sweep of function(s) on the fine grid."""
    s = 2j * np.pi * GRID
    return ifvga.Sweep(GRID, np.asarray(function(s), dtype=complex) * np.ones(len(GRID)))


def code(gm1=2e-3, gm3=0.5e-3, gm4=None, co=0.0, g_tail=0.0, gm_ota=0.0, c_idle=0.0, c_feed=0.0):
    gm4 = gm3 if gm4 is None else gm4
    return ifvga.Code(itail=190e-6, gm1=gm1, gm2=gm1, cgd=0.0, gms=2.4e-3, g_tail=g_tail,
                      c_tail=0.0, y_dac=swept(lambda s: 0 * s),
                      g_out=((gm3, 0.0), (0.0, gm4)), c_out=((co, 0.0), (0.0, co)),
                      y_gate=swept(lambda s: s * c_idle), y_feed=swept(lambda s: s * c_feed),
                      gm_ota=swept(lambda s: gm_ota + 0 * s), y_ota=swept(lambda s: 0 * s))


def follower(gm9=0.0, gm10=0.3e-3, fc=1e-3, cf=0.0, c1=1.5e-12):
    return ifvga.Follower(g9=swept(lambda s: gm9 * s / (s + 2 * np.pi * fc)),
                          y_follow=swept(lambda s: gm10 + s * cf),
                          y_c1=swept(lambda s: s * c1), y_bottom=swept(lambda s: 0 * s))


def noise(outputs=0.0, follow=0.0, ota=0.0, tail=0.0):
    grid = np.array([1e6, 1e9])
    level = lambda value: np.full(2, value if value else 1e-60)
    return ifvga.Noise(frequency=grid, outputs=level(outputs), follow=level(follow),
                       ota=level(ota), tail=level(tail))


def model(one_code, the_follower=None, the_noise=None, source=50.0):
    return ifvga.Model(codes=tuple([one_code] * 8), follower=the_follower or follower(),
                       noise=the_noise or noise(), temperature=27.0, source=source)


# ------------------------------------------------------------------------------
# Tail law
# ------------------------------------------------------------------------------

UNITS = [15, 7, 10, 14, 20, 28, 40, 54]


def test_tail_law_adds_the_units_up_to_the_code():
    assert ifvga.tail_current(0, UNITS) == 15
    assert ifvga.tail_current(1, UNITS) == 22
    assert ifvga.tail_current(3, UNITS) == 46
    assert ifvga.tail_current(4, UNITS) == 66
    assert ifvga.tail_current(7, UNITS) == 188


def test_tail_law_refuses_a_code_outside_three_bits():
    with pytest.raises(ValueError):
        ifvga.tail_current(8, UNITS)


def test_tail_law_refuses_a_short_unit_list():
    with pytest.raises(ValueError):
        ifvga.tail_current(3, UNITS[:4])


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def test_follower_off_gives_a1():
    result = ifvga.response(model(code()), 7, 1e6)
    assert abs(result.gain) == pytest.approx(4.0, rel=1e-9)
    assert result.gain.real > 0


def test_no_loop_gain_gives_one_plus_k_times_a1():
    # C_IDLE = 0, so all of FOLLOW reaches the M2 gate
    the_follower = follower(gm9=0.3e-3, gm10=0.3e-3)
    result = ifvga.response(model(code(), the_follower), 7, 50e6)
    assert result.share == 1.0
    assert abs(result.gain) == pytest.approx(8.0, rel=1e-6)


def test_follower_share_is_c1_over_c1_plus_c_idle():
    the_follower = follower(gm9=0.3e-3, gm10=0.3e-3, c1=1.5e-12)
    result = ifvga.response(model(code(c_idle=0.5e-12), the_follower), 7, 1e3)
    assert result.share == pytest.approx(0.75)


def test_residual_loop_gain_divides_the_gain():
    the_follower = follower(gm9=0.3e-3, gm10=0.3e-3, c1=1.5e-12)
    frequency = 50e6
    result = ifvga.response(model(code(gm_ota=3e-6), the_follower), 7, frequency)
    s = 2j * math.pi * frequency
    expected_loop = 4.0 * 3e-6 * (1 / 0.3e-3 + 1 / (s * 1.5e-12))
    assert result.loop_gain == pytest.approx(expected_loop, rel=1e-6)
    assert result.gain == pytest.approx(8.0 / (1 + expected_loop), rel=1e-6)
    assert abs(result.gain) < 8.0


def test_feed_through_the_gate_takes_its_share_of_idle():
    # FOLLOW is held by a large gm10, so IDLE sees C1 and C_IDLE to ground
    the_follower = follower(gm10=1e3, c1=1.2e-12)
    result = ifvga.response(model(code(c_idle=0.3e-12, c_feed=0.3e-12), the_follower), 7, 50e6)
    assert result.feed == pytest.approx(0.2, rel=1e-6)
    assert result.gain == pytest.approx(4.0 * 0.8, rel=1e-6)


def test_output_pole_is_gm3_over_co():
    co = 300e-15
    pole = 0.5e-3 / (2 * math.pi * co)
    result = ifvga.response(model(code(co=co)), 7, pole)
    assert abs(result.gain) == pytest.approx(4.0 / math.sqrt(2), rel=1e-6)


def test_follower_corner_halves_the_power_of_k():
    the_follower = follower(gm9=0.3e-3, gm10=0.3e-3, fc=2e6)
    k = ifvga.follower_gain(the_follower, code(), 2e6)
    assert abs(k) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_band_edges_are_fu_and_fo():
    co = 300e-15
    gm_ota, c1 = 1e-6, 1.5e-12
    the_follower = follower(gm10=1e3, c1=c1)
    low, high = ifvga.band_edges(model(code(co=co, gm_ota=gm_ota), the_follower), 7)
    assert low == pytest.approx(4.0 * gm_ota / (2 * math.pi * c1), rel=0.01)
    assert high == pytest.approx(0.5e-3 / (2 * math.pi * co), rel=0.01)


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def test_a_sweep_gives_back_its_points_and_interpolates_in_log_frequency():
    table = fit.read_table(CASES / "model_admittance.txt")
    admittance = fit.sweep(table, "ytail", "model_admittance.txt")
    assert admittance.at(1e6) == pytest.approx(1e-6)
    assert admittance.at(1e7) == pytest.approx(2e-6 + 1e-6j)
    assert admittance.at(1e8) == pytest.approx(3e-6 + 3e-6j)
    assert admittance.at(math.sqrt(10) * 1e6) == pytest.approx(1.5e-6 + 0.5e-6j)
    assert admittance.at(math.sqrt(10) * 1e7) == pytest.approx(2.5e-6 + 2e-6j)


@pytest.mark.parametrize("frequency", [0.5e6, 2e8])
def test_a_sweep_refuses_a_frequency_outside_its_run(frequency):
    admittance = fit.sweep(fit.read_table(CASES / "model_admittance.txt"), "ytail")
    with pytest.raises(ValueError):
        admittance.at(frequency)


@pytest.mark.parametrize("case", ["model_admittance_missing.txt", "model_admittance_nonnumeric.txt",
                                  "model_admittance_not_increasing.txt",
                                  "model_admittance_repeated.txt", "model_no_frequency.txt"])
def test_a_table_with_a_bad_frequency_column_fails(case):
    with pytest.raises(fit.FitError):
        fit.sweep(fit.read_table(CASES / case), "ytail", case)


@pytest.mark.parametrize("frequency, values", [
    ([1e6], [1.0]),
    ([0.0, 1e6], [1.0, 2.0]),
    ([1e6, 1e7], [1.0, np.nan]),
    ([1e6, 1e7], [1.0]),
])
def test_a_sweep_needs_rising_finite_points(frequency, values):
    with pytest.raises(ValueError):
        ifvga.Sweep(frequency, values)


# ------------------------------------------------------------------------------
# Imbalance
# ------------------------------------------------------------------------------

def test_equal_paths_give_no_imbalance():
    # the tail is a perfect current source here
    amplitude, phase = ifvga.imbalance(model(code(co=200e-15)), 7, 50e6)
    assert amplitude == pytest.approx(0.0, abs=1e-9)
    assert phase == pytest.approx(0.0, abs=1e-7)


def test_pair_mismatch_alone_makes_no_imbalance():
    one = replace(code(), gm2=2.2e-3)
    amplitude, phase = ifvga.imbalance(model(one), 7, 50e6)
    assert amplitude == pytest.approx(0.0, abs=1e-9)
    assert abs(ifvga.response(model(one), 7, 1e6).gain) == pytest.approx(
        2 * 2e-3 * 2.2e-3 / 4.2e-3 / 0.5e-3, rel=1e-9)


def test_common_mode_leak_lifts_one_side():
    # IN alone carries 0.5 V of common mode for each volt of vd
    # gm Y_T/(2 gms + Y_T) = 80 uS of leak against 1 mS a side of signal
    amplitude, _ = ifvga.imbalance(model(code(g_tail=0.2e-3)), 7, 1e6)
    assert amplitude == pytest.approx(20 * math.log10(1.04 / 0.96), rel=1e-6)


@pytest.mark.parametrize("gm3, gm4", [(0.5e-3, 0.55e-3), (0.55e-3, 0.5e-3)])
def test_unequal_loads_give_their_ratio_in_either_order(gm3, gm4):
    amplitude, _ = ifvga.imbalance(model(code(gm3=gm3, gm4=gm4)), 7, 1e6)
    assert amplitude == pytest.approx(20 * math.log10(0.55 / 0.5), rel=1e-6)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_source_alone_gives_its_thermal_noise():
    density = ifvga.input_noise(model(code()), 7, 50e6)
    assert density == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 * 50), rel=1e-6)


def test_output_current_is_referred_by_gm1():
    current = 1e-22
    density = ifvga.input_noise(model(code(), the_noise=noise(outputs=current), source=0.0),
                                7, 50e6)
    assert density == pytest.approx(math.sqrt(current) / 2e-3, rel=1e-6)


def test_noise_needs_its_runs():
    with pytest.raises(ValueError):
        ifvga.input_noise(replace(model(code()), noise=None), 7, 50e6)


# ------------------------------------------------------------------------------
# Gain law
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model_gains, circuit_gains", [
    ([1.0, 5.0, 9.3], [1.1, 5.0, 9.0]),
    ([1.3, 5.0, 9.1], [1.0, 5.0, 9.0]),
    ([0.7, 5.0, 9.1], [1.0, 5.0, 9.0]),
])
def test_gain_error_is_the_largest_difference_of_either_sign(model_gains, circuit_gains):
    assert ifvga.gain_error(model_gains, circuit_gains) == pytest.approx(0.3)


def test_gain_error_needs_every_code():
    with pytest.raises(ValueError):
        ifvga.gain_error([1.0, 2.0], [1.0])


BAND_MODEL   = {(0, 2e6): -8.0, (0, 50e6): -3.0, (7, 5e6): 17.3, (7, 200e6): 15.0}
BAND_CIRCUIT = {(0, 2e6): -8.1, (0, 50e6): -3.0, (7, 5e6): 17.0, (7, 200e6): 15.05}


def reversed_points(gains):
    return dict(reversed(list(gains.items())))


@pytest.mark.parametrize("model_gains, circuit_gains", [
    (BAND_MODEL, BAND_CIRCUIT),
    (BAND_CIRCUIT, BAND_MODEL),
    (reversed_points(BAND_MODEL), reversed_points(BAND_CIRCUIT)),
])
def test_band_error_is_the_largest_difference_in_either_order(model_gains, circuit_gains):
    error, worst_code, worst_frequency = ifvga.band_error(model_gains, circuit_gains)
    assert error == pytest.approx(0.3)
    assert (worst_code, worst_frequency) == (7, 5e6)


def test_band_error_needs_the_same_points():
    circuit_gains = dict(BAND_CIRCUIT)
    del circuit_gains[(7, 200e6)]
    with pytest.raises(ValueError):
        ifvga.band_error(BAND_MODEL, circuit_gains)


@pytest.mark.parametrize("gains", [[0, 2, 1, 3], [0, 1, 3, 2]])
def test_smallest_step_is_found_in_either_place(gains):
    assert ifvga.monotonic_steps(gains) == -1


# ------------------------------------------------------------------------------
# Fit from block results
# ------------------------------------------------------------------------------

# The block runs' sweeps, with 1 and 50 MHz among their points
FREQUENCIES = (1e4, 1e5, 1e6, 5e6, 2e7, 5e7, 2e8, 1e9, 2e9)


def write_table(path, columns, frequencies=FREQUENCIES):
    """A wrdata table: frequency, then each vector, complex ones as two columns."""
    names = ["frequency"]
    for name, values in columns.items():
        names += [name, name] if np.iscomplexobj(values) else [name]
    rows = []
    for index, frequency in enumerate(frequencies):
        row = [frequency]
        for values in columns.values():
            value = values[index]
            row += [value.real, value.imag] if np.iscomplexobj(values) else [value]
        rows.append(" ".join(f"{number:.12e}" for number in row))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def ota_form(s, gm_ota=3.7e-6, f_ota=30e6):
    return gm_ota * (1 + 1 / (1 + s / (2 * math.pi * f_ota))) / 2


def block_runs(folder, gm1=1.8e-3, gm3=0.45e-3, co=260e-15, gms=2.2e-3, g_tail=1e-6,
               c_tail=20e-15, g_dac=2e-6, c_dac=30e-15, c_gate=80e-15, c_feed=45e-15,
               gm9=0.33e-3, fc=2.5e6, gm10=0.31e-3, cf=37e-15, c1=1.5e-12, c_bottom=0.2e-12):
    """Core and loop results as the block decks write them, from known values."""
    core, loop, dac = folder / "core", folder / "loop", folder / "dac"
    for made in (core, loop, dac):
        made.mkdir()
    s = np.array([2j * math.pi * f for f in FREQUENCIES])
    y_out = gm3 + s * co
    y_follow = gm10 + s * cf
    pair = np.array([-gm1 / 2 / y_out, gm1 / 2 / y_out])
    y_tail = g_tail + s * c_tail
    gcm = gm1 * y_tail / (2 * gms + y_tail)
    leak = np.array([-gcm / y_out, -gcm / y_out])
    single = pair + 0.5 * leak
    gm9_s = gm9 * s / (s + 2 * math.pi * fc)
    for number in ifvga.CODES:
        write_table(core / f"injectn_code{number}", {"outn": 1 / y_out, "outp": 0 * s})
        write_table(core / f"injectp_code{number}", {"outn": 0 * s, "outp": 1 / y_out})
        write_table(core / f"injectf_code{number}", {"follow": 1 / y_follow})
        write_table(core / f"injectt_code{number}", {"tail": 1 / (2 * gms + y_tail)})
        write_table(dac / f"admittance_code{number}", {"ytail": g_dac + s * c_dac})
        # The differential drive moves IDLE against IN, so it reads the feed too
        write_table(core / f"differential_code{number}",
                    {"outn": pair[0], "outp": pair[1], "yidle": s * (c_gate + c_feed)})
        write_table(core / f"single_code{number}",
                    {"outn": single[0], "outp": single[1], "follow": -gm9_s / y_follow,
                     "feed": s * c_feed})
        write_table(loop / f"differential_code{number}", {"ota": ota_form(s)})
        write_table(loop / f"follow_code{number}", {"through": s * c1, "follow": s * (c1 + c_bottom)})
        write_table(loop / f"idle_code{number}", {"idle": 1e-9 + s * (c1 + 10e-15)})
    return core, loop, dac


def test_fit_recovers_the_values_it_was_given(tmp_path):
    core, loop, dac = block_runs(tmp_path)
    fitted = fit.core_code(core, 7, 190e-6, loop, dac)
    assert fitted.gm1 == pytest.approx(1.8e-3, rel=1e-6)
    assert fitted.g_out[0][0] == pytest.approx(0.45e-3, rel=1e-6)
    assert fitted.c_out[1][1] == pytest.approx(260e-15, rel=1e-6)
    assert fitted.gms == pytest.approx(2.2e-3, rel=1e-6)
    assert fitted.g_tail == pytest.approx(1e-6, rel=1e-6)
    assert fitted.c_tail == pytest.approx(20e-15, rel=1e-6)

    for frequency in (1e6, 50e6, 2e9):
        s = 2j * math.pi * frequency
        assert fitted.y_dac.at(frequency) == pytest.approx(2e-6 + s * 30e-15, rel=1e-6)
        assert fitted.y_gate.at(frequency) == pytest.approx(s * 80e-15, rel=1e-6)
        assert fitted.y_feed.at(frequency) == pytest.approx(s * 45e-15, rel=1e-6)
        assert ifvga.ota_gain(fitted, frequency) == pytest.approx(ota_form(s), rel=1e-9)
        assert fitted.y_ota.at(frequency) == pytest.approx(1e-9 + s * 10e-15, rel=1e-6)
    with pytest.raises(ValueError):
        fitted.y_dac.at(3e9)

    the_follower = fit.follower(core, loop)
    gm9, fc, gm10 = fit.follower_terms(the_follower)
    assert gm9 == pytest.approx(0.33e-3, rel=1e-6)
    assert fc == pytest.approx(2.5e6, rel=1e-6)
    assert gm10 == pytest.approx(0.31e-3, rel=1e-6)
    s = 2j * math.pi * 50e6
    assert the_follower.y_c1.at(50e6) == pytest.approx(s * 1.5e-12, rel=1e-6)
    assert the_follower.y_bottom.at(50e6) == pytest.approx(s * 0.2e-12, rel=1e-6)


def test_the_decks_grid_follows_a_mirror_pole_within_a_percent():
    # The loop deck sweeps 10 kHz to 2 GHz at 20 points a decade
    grid = np.geomspace(1e4, 2e9, 107)
    gm_ota = ifvga.Sweep(grid, ota_form(2j * math.pi * grid, f_ota=5e6))
    for frequency in np.geomspace(1e6, 300e6, 400):
        expected = ota_form(2j * math.pi * frequency, f_ota=5e6)
        assert abs(gm_ota.at(frequency) / expected - 1) < 0.01


def test_runs_on_different_grids_fail(tmp_path):
    core, loop, dac = block_runs(tmp_path)
    grid = (1e4, 1e5, 1e6, 5e6, 2e7, 5e7, 2e8, 1e9, 2.5e9)
    s = np.array([2j * math.pi * f for f in grid])
    write_table(core / "injectf_code7", {"follow": 1 / (0.31e-3 + s * 37e-15)}, grid)
    with pytest.raises(fit.FitError, match="grid"):
        fit.follower(core, loop)


def test_a_core_run_without_the_feed_fails(tmp_path):
    core, loop, dac = block_runs(tmp_path)
    s = np.array([2j * math.pi * f for f in FREQUENCIES])
    write_table(core / "single_code5", {"outn": 0 * s + 1, "outp": 0 * s - 1, "follow": 0 * s})
    with pytest.raises(fit.FitError, match="feed"):
        fit.core_code(core, 5, 140e-6, loop, dac)


def test_fit_fails_on_a_missing_block_result(tmp_path):
    core, loop, dac = block_runs(tmp_path)
    (core / "injectp_code3").unlink()
    with pytest.raises(fit.FitError):
        fit.core_code(core, 3, 100e-6, loop, dac)


@pytest.mark.parametrize("case", ["model_garbled.txt", "model_short_row.txt",
                                  "model_no_frequency.txt", "empty.txt"])
def test_garbled_tables_fail(case):
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / case)


def test_a_table_without_the_wanted_frequency_fails():
    table = fit.read_table(CASES / "model_table.txt")
    assert fit.at(table, "outn", 1e6) == pytest.approx(-2.0 + 0.01j)
    with pytest.raises(fit.FitError):
        fit.at(table, "outn", 50e6)
    with pytest.raises(fit.FitError):
        fit.at(table, "follow", 1e6)


def test_a_dac_sweep_that_does_not_rise_fails(tmp_path):
    core, loop, dac = block_runs(tmp_path)
    table = dac / "admittance_code2"
    lines = table.read_text().splitlines()
    table.write_text("\n".join([lines[0], lines[2], lines[1], lines[3]]) + "\n")
    with pytest.raises(fit.FitError):
        fit.core_code(core, 2, 70e-6, loop, dac)


def test_tail_law_needs_every_unit():
    values = {f"unit{unit}_code{number}": 1e-6 for number in ifvga.CODES for unit in range(number)}
    with pytest.raises(fit.FitError):
        fit.tail_law(values)


# ------------------------------------------------------------------------------
# Noise rawfiles
# ------------------------------------------------------------------------------
# The rawfiles are written here from a few vectors, as ngspice writes a noise
# plot in ASCII: two MOS totals (one with a part), the sense resistor and the
# output spectrum that they add up to.

NOISE_VECTORS = (
    ("frequency", "frequency grid=3", (1e6, 1e9)),
    ("inoise_spectrum", "voltage-density", (1e-8, 1e-8)),
    ("onoise.m.xloop.xinp.msky130_fd_pr__nfet_01v8", "voltage-density", (3e-12, 3e-12)),
    ("onoise.m.xloop.xinp.msky130_fd_pr__nfet_01v8.id", "voltage-density", (3e-12, 3e-12)),
    ("onoise.m.xloop.xtail.msky130_fd_pr__nfet_01v8", "voltage-density", (4e-12, 4e-12)),
    ("onoise_rsense", "voltage-density", (1e-11, 1e-11)),
    ("onoise_rsense_thermal", "voltage-density", (1e-11, 1e-11)),
    ("onoise_spectrum", "voltage-density", (math.sqrt(125) * 1e-12,) * 2),
)


def write_raw(path, vectors=NOISE_VECTORS, drop_last=False):
    lines = ["Title: model noise test case", "Date: none",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 2", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(2):
        for index, (_, _, values) in enumerate(vectors):
            lines.append(f" {point}\t{values[point]:.10e}" if index == 0 else f"\t{values[point]:.10e}")
    if drop_last:
        lines.pop()
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_rawfile_gives_each_device_current(tmp_path):
    raw = fit.read_raw(write_raw(tmp_path / "noise.raw"))
    frequency, current = fit.current_noise(raw, ("rsense",))
    assert list(frequency) == [1e6, 1e9]
    assert current == pytest.approx([3e-12 ** 2 + 4e-12 ** 2] * 2, rel=1e-9)


def renamed(vectors, old, new):
    return tuple((new if name == old else name, kind, values) for name, kind, values in vectors)


def spectrum(vectors, level):
    return tuple((name, kind, (level, level) if name == "onoise_spectrum" else values)
                 for name, kind, values in vectors)


@pytest.mark.parametrize("vectors", [
    renamed(NOISE_VECTORS, "onoise.m.xloop.xtail.msky130_fd_pr__nfet_01v8", "onoise.xloop.strange"),
    spectrum(NOISE_VECTORS, 2e-11),
    spectrum(NOISE_VECTORS, 1e-11),
])
def test_garbled_noise_rawfiles_fail(tmp_path, vectors):
    with pytest.raises(fit.FitError):
        fit.current_noise(fit.read_raw(write_raw(tmp_path / "noise.raw", vectors)), ("rsense",))


def test_a_short_rawfile_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_raw(write_raw(tmp_path / "noise.raw", drop_last=True))


def test_a_missing_rawfile_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_raw(tmp_path / "noise.raw")
