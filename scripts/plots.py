# ==============================================================================
# plots.py : datasheet plots from the runs under build/plots
# ==============================================================================

import argparse
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib                                                   # noqa: E402
matplotlib.use("Agg")
import matplotlib.image as image                                    # noqa: E402
import matplotlib.pyplot as plt                                     # noqa: E402

from measure import BrokenInput, check_sweep, read_table            # noqa: E402
from measure.compression import (COMPRESSION_DB, NoFigure,          # noqa: E402
                                 compression_point, step_tones)
from runlog import PARAM_LINE, SEED_LINE, RunError, read_values     # noqa: E402

CONFIG = ROOT / "benches" / "datasheet" / "plots.toml"
LIMITS = ROOT / "signoff" / "ifvga.limits.toml"
RUNS   = ROOT / "build" / "plots"
DOC    = ROOT / "doc"

CODES     = range(8)
SEEDS     = 200
DRAWN     = ("ifvga_core",)
SCHEMATIC = ("ifvga_loop", "ifvga_dac", "ifvga_bias")

SIZE_IN = (6.4, 4.0)
DPI     = 100
LEVELS  = 16


@dataclass
class RunFolder:
    name:   str
    bench:  str
    deck:   str
    corner: str
    vcm:    float
    path:   Path


# ------------------------------------------------------------------------------
# Run outputs
# ------------------------------------------------------------------------------

def bench_decks():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return {bench["name"]: bench for bench in config["bench"]}


def load_limits():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    rows = {row["name"]: row for row in limits["spec"]}
    corners = {corner["name"]: float(corner["params"]["vcm"]) for corner in limits["corner"]}
    return corners, rows


def check_netlists(name):
    # The captions say extracted core, so the run must have used it.
    folder = RUNS / name / "netlists"
    for cell in DRAWN:
        if not (folder / f"{cell}.spice").is_file() or (folder / f"{cell}.schematic.spice").exists():
            raise RunError(f"{folder}: {cell} was not simulated from its extraction")
    for cell in SCHEMATIC:
        if not (folder / f"{cell}.schematic.spice").is_file():
            raise RunError(f"{folder}: no schematic of {cell}")


def run_folder(name, bench, corner, decks, vcm=None, sample=None):
    check_netlists(name)
    folder = corner if vcm is None else f"{corner}_vcm_{vcm:.1f}"
    if sample is not None:
        folder += f"_sample_{sample}"
    path = RUNS / name / "spec" / bench / folder
    deck = path / "run.sp"
    if not deck.is_file():
        raise RunError(f"{deck}: missing, run scripts/plot_runs.py first")

    text = deck.read_text(errors="replace")
    found = dict(PARAM_LINE.findall(text)).get("vcm")
    if found is None:
        raise RunError(f"{deck}: no vcm")
    try:
        deck_vcm = float(found)
    except ValueError:
        raise RunError(f"{deck}: unparsed vcm '{found}'") from None
    if vcm is not None and abs(deck_vcm - vcm) > 1e-9:
        raise RunError(f"{deck}: vcm {deck_vcm:g}, expected {vcm:g}")
    if sample is not None:
        seed = SEED_LINE.search(text)
        if not seed or int(seed.group(1)) != sample:
            raise RunError(f"{deck}: not seed {sample}")
    return RunFolder(name, bench, decks[bench]["deck"], corner, deck_vcm, path)


def read_curve(path, names):
    try:
        columns = read_table(path, names)
    except BrokenInput as error:
        raise RunError(str(error)) from None
    try:
        check_sweep(columns[0], names[0])
    except BrokenInput as error:
        raise RunError(f"{path}: {error}") from None
    return columns


def covers(scale, low, high, path):
    if scale[0] > low * (1 + 1e-6) or scale[-1] < high * (1 - 1e-6):
        raise RunError(f"{path}: sweep from {scale[0]:g} to {scale[-1]:g}, "
                         f"expected {low:g} to {high:g}")


def log_interp(x, xs, ys):
    return float(np.interp(np.log10(x), np.log10(xs), ys))


# ------------------------------------------------------------------------------
# Data of each plot
# ------------------------------------------------------------------------------

def gain_frequency_data(decks):
    run = run_folder("response_tt", "response", "tt", decks)
    printed = read_values(run.path / "run.log", [f"gain_code{code}" for code in CODES])

    curves = {}
    for code in CODES:
        path = run.path / f"response_code{code}.txt"
        frequency, gain = read_curve(path, ["frequency", "gain_db"])
        covers(frequency, 100e3, 2e9, path)
        at_50 = log_interp(50e6, frequency, gain)
        if abs(at_50 - printed[f"gain_code{code}"]) > 0.05:
            raise RunError(f"{path}: {at_50:.3f} dB at 50 MHz, the run printed "
                             f"{printed[f'gain_code{code}']:.3f} dB")
        curves[code] = (frequency, gain)

    # Every code must give its own curve
    gains = [printed[f"gain_code{code}"] for code in CODES]
    steps = np.diff(gains)
    if np.any(steps < 0.5):
        raise RunError(f"{run.path}: gain at 50 MHz does not rise by code: "
                         + ", ".join(f"{gain:.2f}" for gain in gains) + " dB")
    return run, curves


def gain_code_data(decks, corners):
    runs, gains = {}, {}
    for corner, vcm in corners.items():
        run = run_folder(f"codes_{corner}", "codes", corner, decks, vcm=vcm)
        values = read_values(run.path / "run.log", [f"gain_code{code}" for code in CODES])
        runs[corner] = run
        gains[corner] = [values[f"gain_code{code}"] for code in CODES]
    return runs, gains


def imbalance_data(decks, corners):
    vcm = corners["ss_cold"]
    nominal = run_folder("imbalance_ss_cold", "ac", "ss_cold", decks, vcm=vcm)
    spec = nominal.path.parent
    names = {folder.name for folder in spec.iterdir()}
    expected = {nominal.path.name} | {f"{nominal.path.name}_sample_{seed}"
                                      for seed in range(1, SEEDS + 1)}
    if names != expected:
        raise RunError(f"{spec}: {len(names)} run folders, expected {len(expected)}")

    center = read_values(nominal.path / "run.log", ["imb_db"])["imb_db"]
    seeds = {}
    for seed in range(1, SEEDS + 1):
        run = run_folder("imbalance_ss_cold", "ac", "ss_cold", decks, vcm=vcm, sample=seed)
        seeds[seed] = read_values(run.path / "run.log", ["imb_db"])["imb_db"]
    return nominal, center, seeds


def noise_data(decks):
    runs, curves = {}, {}
    for corner in ("tt", "ss_hot"):
        run = run_folder(f"noise_{corner}", "noise_sweep", corner, decks)
        path = run.path / "noise_sweep.txt"
        frequency, density = read_curve(path, ["frequency", "inoise_nv"])
        covers(frequency, 1e6, 1e9, path)
        if np.any(density <= 0):
            raise RunError(f"{path}: a density at or below zero")
        at_50 = read_values(run.path / "run.log", ["en_nv"])["en_nv"]
        swept = 10 ** log_interp(50e6, frequency, np.log10(density))
        if abs(swept / at_50 - 1) > 0.01:
            raise RunError(f"{path}: {swept:.3f} nV/rtHz at 50 MHz, the run printed {at_50:.3f}")
        runs[corner] = run
        curves[corner] = (frequency, density, at_50)
    return runs, curves


def step_options(post):
    # The step timing is read from the bench's own post command, so that it is
    # stated once.
    words = shlex.split(post)
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("table")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--step-time", type=float, required=True)
    parser.add_argument("--settle", type=float, required=True)
    if words[:3] != ["python3", "-m", "measure.compression"]:
        raise RunError(f"{CONFIG}: p1db post is not measure.compression")
    options, unknown = parser.parse_known_args(words[3:])
    if unknown:
        raise RunError(f"{CONFIG}: unknown p1db post options {unknown}")
    return options


def compression_data(decks):
    run = run_folder("compression_tt", "p1db", "tt", decks)
    options = step_options(decks["p1db"]["post"])
    path = run.path / "p1db.txt"
    time, vin, voutp, voutn = read_curve(path, ["time", "vin", "voutp", "voutn"])
    try:
        tones = step_tones(time, vin, voutp - voutn, options.frequency,
                           options.steps, options.step_time, options.settle)
        point = compression_point(tones)
    except (BrokenInput, NoFigure) as error:
        raise RunError(f"{path}: {error}") from None

    printed = read_values(run.path / "post.log", ["op1db_mv"])["op1db_mv"]
    if abs(point.op1db_mv / printed - 1) > 1e-4:
        raise RunError(f"{path}: {point.op1db_mv:.4g} mV here, {printed:.4g} mV in post.log")
    return run, options, tones, point


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

NETLISTS = "ifvga_core from its capacitance extraction, ifvga_loop, ifvga_dac and ifvga_bias schematic"


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.22)
    axes.set_title(title, fontsize=11)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="major", linewidth=0.5, alpha=0.5)
    return fig, axes


def save(fig, name, where, source, runs):
    fig.text(0.01, 0.055, f"signoff sim, extracted core, {where}, {source}",
             fontsize=6.5, color="0.25")
    fig.text(0.01, 0.015, f"{runs}, {NETLISTS}", fontsize=6.5, color="0.25")

    # Each channel is rounded to 16 levels before writing. The antialiased
    # edges otherwise take thousands of colours, and a plot of eight curves
    # grows to 80 kB.
    fig.canvas.draw()
    pixels = np.asarray(fig.canvas.buffer_rgba(), dtype=float)
    step = 255 / (LEVELS - 1)
    pixels = (np.round(pixels / step) * step).astype(np.uint8)
    plt.close(fig)

    path = DOC / name
    image.imsave(path, pixels, format="png", metadata={"Software": None},
                 pil_kwargs={"optimize": True})
    return path


def plot_gain_frequency(run, curves):
    fig, axes = figure("Differential gain against frequency, codes 0 to 7",
                       "Frequency (Hz)", "Gain (dB)")
    for code in reversed(CODES):
        frequency, gain = curves[code]
        axes.semilogx(frequency, gain, linewidth=1.2, label=f"code {code}")
    axes.set_xlim(100e3, 2e9)
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    return save(fig, "plot_gain_frequency.png", f"tt, VCM {run.vcm:.1f} V", run.deck,
                f"run build/plots/{run.name}")


def plot_gain_code(runs, gains):
    fig, axes = figure("Differential gain at 50 MHz against code, five corners",
                       "Code", "Gain at 50 MHz (dB)")
    for corner, values in gains.items():
        axes.plot(list(CODES), values, marker="o", markersize=3.5, linewidth=1.0,
                  label=f"{corner}, VCM {runs[corner].vcm:.1f} V")
    axes.set_xticks(list(CODES))
    axes.legend(fontsize=7, loc="lower right")
    deck = next(iter(runs.values())).deck
    return save(fig, "plot_gain_code.png", f"{len(runs)} corners at their own VCM", deck,
                "runs build/plots/codes_CORNER")


def plot_imbalance(nominal, center, seeds, limit):
    values = np.array(list(seeds.values()))
    above = sorted(seed for seed, value in seeds.items() if value > limit)
    if not above:
        beyond = "none above the limit"
    else:
        beyond = f"{len(above)} above the limit (seed {', '.join(map(str, above[:3]))}"
        beyond += ", ...)" if len(above) > 3 else ")"
    fig, axes = figure(f"Amplitude imbalance at 50 MHz, code 7, {len(values)} mismatch seeds",
                       "Amplitude imbalance |OUTP / OUTN| (dB)", "Seeds per bin")
    top = max(limit, values.max()) * 1.08
    axes.hist(values, bins=np.linspace(0, top, 33), color="tab:blue", edgecolor="white",
              linewidth=0.5, label=f"seeds 1 to {len(values)}, {beyond}")
    axes.axvline(center, color="0.3", linestyle="--", linewidth=1.0,
                 label=f"no mismatch, {center:.3f} dB")
    axes.axvline(limit, color="tab:red", linewidth=1.5,
                 label=f"specification limit, {limit:g} dB")
    axes.set_xlim(0, top)
    axes.legend(fontsize=7, loc="upper right")
    where = f"ss_cold, VCM {nominal.vcm:.1f} V, seeds 1 to {len(values)}"
    return save(fig, "plot_imbalance_seeds.png", where, nominal.deck,
                f"run build/plots/{nominal.name}")


def plot_noise(runs, curves, limit):
    fig, axes = figure("Input-referred noise density, code 7",
                       "Frequency (Hz)", "Input noise density (nV/rtHz)")
    for corner, (frequency, density, at_50) in curves.items():
        line, = axes.loglog(frequency, density, linewidth=1.2,
                            label=f"{corner}, {at_50:.2f} nV/rtHz at 50 MHz")
        axes.plot([50e6], [at_50], marker="o", markersize=4, color=line.get_color())
    axes.plot([50e6], [limit], marker="v", markersize=8, color="tab:red", linestyle="none",
              label=f"stretch limit, {limit:g} nV/rtHz at 50 MHz")
    axes.axvline(50e6, color="0.6", linestyle=":", linewidth=0.8)
    axes.set_xlim(1e6, 1e9)
    axes.legend(fontsize=7, loc="upper right")
    where = " and ".join(f"{run.corner} (VCM {run.vcm:.1f} V)" for run in runs.values())
    names = ",".join(runs)
    return save(fig, "plot_noise.png", where, runs["tt"].deck, f"runs build/plots/noise_{{{names}}}")


def plot_compression(run, options, tones, point):
    inputs = np.array([tone.input_mv for tone in tones])
    outputs = np.array([tone.output_mv for tone in tones])
    slope = outputs[0] / inputs[0]

    # Input at the compression point, by the interpolation of compression_point
    drop = np.array([point.gain_small_db - tone.gain_db for tone in tones])
    index = int(np.flatnonzero(drop >= COMPRESSION_DB)[0])
    share = (COMPRESSION_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
    log_inputs = np.log10(inputs)
    input_point = 10 ** (log_inputs[index - 1] + share * (log_inputs[index] - log_inputs[index - 1]))

    frequency_mhz = options.frequency / 1e6
    fig, axes = figure(f"Output compression at {frequency_mhz:g} MHz, code 7",
                       "Input amplitude at IN (mV peak)",
                       "Output OUTP - OUTN (mV peak, differential)")
    span = np.array([0, inputs.max() * 1.05])
    axes.plot(span, slope * span, color="0.5", linestyle="--", linewidth=1.0,
              label=f"linear from the smallest step, {point.gain_small_db:.2f} dB")
    axes.plot(span, slope * span * 10 ** (-COMPRESSION_DB / 20), color="0.5", linestyle=":",
              linewidth=1.0, label=f"linear less {COMPRESSION_DB:g} dB")
    axes.plot(inputs, outputs, marker="o", markersize=4, linewidth=1.2, color="tab:blue",
              label=f"{len(tones)} steps")
    axes.plot([input_point], [point.op1db_mv], marker="D", markersize=7, color="tab:red",
              linestyle="none", label=f"1 dB compression, {point.op1db_mv:.0f} mV out")
    axes.set_xlim(span)
    axes.set_ylim(0, max(slope * span[1], outputs.max()) * 1.05)
    axes.legend(fontsize=7, loc="upper left")
    return save(fig, "plot_compression.png", f"tt, VCM {run.vcm:.1f} V", run.deck,
                f"run build/plots/{run.name}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        decks = bench_decks()
        corners, rows = load_limits()
        imbalance_limit = rows["imbalance_gain_mismatch"]["max"]
        noise_limit = rows["noise"]["max"]

        # Every run is read before any plot is drawn
        response = gain_frequency_data(decks)
        codes = gain_code_data(decks, corners)
        imbalance = imbalance_data(decks, corners)
        noise = noise_data(decks)
        compression = compression_data(decks)
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    paths = [
        plot_gain_frequency(*response),
        plot_gain_code(*codes),
        plot_imbalance(*imbalance, imbalance_limit),
        plot_noise(*noise, noise_limit),
        plot_compression(*compression),
    ]
    for path in paths:
        print(f"plots: {path.relative_to(ROOT)}, {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
