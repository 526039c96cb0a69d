# ==============================================================================
# bench.py : model bench, block runs, fit and whole-circuit comparison
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from model import fit, ifvga
from model.blocks import ROOT, Setup, simulate
from model.spice import RunError

DECKS = ROOT / "benches" / "model"

# Frequencies of the band comparison, Hz
BAND = (2e6, 5e6, 20e6, 50e6, 100e6, 150e6, 200e6)

# First guess of the tail voltage below VCM, replaced by the core run's own
TAIL_DROP = 0.55


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def run_dac(setup, tail_voltages, name):
    params = {f"vtail{code}": level for code, level in enumerate(tail_voltages)}
    values = simulate(name, DECKS / "dac.sp", setup, params,
                      required=[f"unit{unit}_code{code}" for code in ifvga.CODES
                                for unit in range(code + 1)])
    return fit.tail_law(values)


def run_core(setup, currents, name):
    params = {f"itail{code}": current for code, current in enumerate(currents)}
    required = [f"{quantity}_code{code}" for code in ifvga.CODES
                for quantity in ("vtail", "voutp", "voutn", "vfollow", "supply", "vcm")]
    return simulate(name, DECKS / "core.sp", setup, params, required=required)


def check_conditions(values, vdd, vcm):
    """The core run must sit at the corner's supply and common mode."""
    for code in ifvga.CODES:
        for name, expected in ((f"supply_code{code}", vdd), (f"vcm_code{code}", vcm)):
            if abs(values[name] - expected) > 1e-3:
                raise RunError(f"core run: {name} is {values[name]:g} V, not {expected:g} V")


def fit_corner(setup, vdd, vcm, temperature, with_noise=True):
    """Tail law, core and loop values at one corner, in two passes for the tail voltage."""
    guess = [vcm - TAIL_DROP] * 8
    currents = run_dac(setup, guess, "dac_first")
    core = run_core(setup, currents, "core_first")
    currents = run_dac(setup, [core[f"vtail_code{code}"] for code in ifvga.CODES], "dac")
    core = run_core(setup, currents, "core")
    check_conditions(core, vdd, vcm)

    outputs = {f"vout{code}": (core[f"voutp_code{code}"] + core[f"voutn_code{code}"]) / 2
               for code in ifvga.CODES}
    outputs["vfollow"] = core["vfollow_code7"]
    simulate("loop", DECKS / "loop.sp", setup, outputs)
    if with_noise:
        simulate("core_noise", DECKS / "core_noise.sp", setup, {"itail7": currents[7]})

    return fit.model(setup.folder, currents, temperature, with_noise)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def model_figures(model):
    figures = {}
    gains = [ifvga.gain_db(model, code, 50e6) for code in ifvga.CODES]
    for code, gain in enumerate(gains):
        figures[f"model_gain_code{code}"] = gain
    figures["model_step_min_db"] = ifvga.monotonic_steps(gains)
    low, high = ifvga.band_edges(model, 7)
    figures["model_fl_mhz"] = low / 1e6
    figures["model_fh_mhz"] = high / 1e6
    amplitude, phase = ifvga.imbalance(model, 7, 50e6)
    figures["model_imb_db"] = amplitude
    figures["model_imb_deg"] = phase
    if model.noise is not None:
        figures["model_en_nv"] = ifvga.input_noise(model, 7, 50e6) * 1e9
    return figures, gains


def terms(model):
    """The architecture's terms at the top code, for the log."""
    code = model.codes[7]
    follower = model.follower
    high = fit.HIGH
    w = 2 * math.pi * high
    # differential-mode load of OUTN
    gm3 = code.g_out[0][0] - code.g_out[0][1]
    co = code.c_out[0][0] - code.c_out[0][1]
    gm9, fc, gm10 = fit.follower_terms(follower)
    cf = ifvga.follower_load(follower, code, high).imag / w
    c1 = follower.y_c1.at(high).imag / w
    gm_ota = ifvga.ota_gain(code, fit.LOW).real
    result = ifvga.response(model, 7, high)
    return {
        "itail_ua": code.itail * 1e6,
        "gm1_ms": code.gm1 * 1e3,
        "gm3_ms": gm3 * 1e3,
        "a1": code.gm1 / gm3,
        "fo_mhz": gm3 / (2 * math.pi * co) / 1e6,
        "k": gm9 / gm10,
        "fc_mhz": fc / 1e6,
        "c2_pf": gm9 / (2 * math.pi * fc) * 1e12,
        "ff_mhz": gm10 / (2 * math.pi * cf) / 1e6,
        "share": abs(result.share),
        "c1_pf": c1 * 1e12,
        "cidle_ff": ifvga.idle_admittance(code, high).imag / w * 1e15,
        "gm_ota_us": gm_ota * 1e6,
        "fu_khz": code.gm1 / gm3 * gm_ota / (2 * math.pi * c1) / 1e3,
        "tif_db": 20 * math.log10(abs(1 + result.loop_gain)),
        "k_at_50mhz": abs(result.k),
        "feed": abs(result.feed),
    }


def circuit_band(folder):
    """The whole circuit's gain in dB at every code and band frequency."""
    gains = {}
    for code in ifvga.CODES:
        path = folder / f"response_code{code}"
        table = fit.read_table(path)
        for frequency in BAND:
            gain = fit.at(table, "outp", frequency, path) - fit.at(table, "outn", frequency, path)
            gains[(code, frequency)] = 20 * math.log10(abs(gain))
    return gains


def model_band(model):
    return {(code, frequency): ifvga.gain_db(model, code, frequency)
            for code in ifvga.CODES for frequency in BAND}


def main():
    parser = argparse.ArgumentParser(description="IF VGA model against the transistors")
    parser.parse_args()
    try:
        setup = Setup(header=Path(os.environ["SIGNOFF_HEADER"]),
                      netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                      folder=Path(os.environ["SIGNOFF_DIR"]))
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcm = float(os.environ["SIGNOFF_VCM"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff's setting missing or unreadable: {error}", file=sys.stderr)
        return 1

    try:
        model = fit_corner(setup, vdd, vcm, temperature)
        circuit = simulate("circuit", DECKS / "circuit.sp", setup,
                           required=[f"gain_code{code}" for code in ifvga.CODES])
        figures, gains = model_figures(model)
        band, worst_code, worst_frequency = ifvga.band_error(model_band(model),
                                                             circuit_band(setup.folder / "circuit"))
    except (RunError, fit.FitError, ValueError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    circuit_gains = [circuit[f"gain_code{code}"] for code in ifvga.CODES]
    for code in ifvga.CODES:
        print(f"circuit_gain_code{code} = {circuit[f'gain_code{code}']:.4f}")
    for name, number in terms(model).items():
        print(f"term_{name} = {number:.4g}")
    for name, number in figures.items():
        print(f"{name} = {number:.4f}")
    print(f"gain_error_db = {ifvga.gain_error(gains, circuit_gains):.4f}")
    print(f"band_error_db = {band:.4f}")
    print(f"band_worst_code = {worst_code}")
    print(f"band_worst_mhz = {worst_frequency / 1e6:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
