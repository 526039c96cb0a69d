# ==============================================================================
# plot_runs.py : bench runs behind the datasheet plots
# ==============================================================================

import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from runlog import RUN_FAILED, read_values

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "benches/datasheet/plots.toml"
LIMITS  = ROOT / "signoff" / "ifvga.limits.toml"
OUT     = ROOT / "build" / "plots"
SIGNOFF = "signoff"

# At most two ngspice processes at once: two single runs side by side, and
# the mismatch run alone on two cores.
WORKERS = 2

DRAWN      = {"ifvga_core"}
SCHEMATIC  = {"ifvga_loop", "ifvga_dac", "ifvga_bias"}
GAIN_CODES = [f"gain_code{code}" for code in range(8)]

SCHEMATICS  = re.compile(r"^Not a sign-off\. Schematic of (.+); runs in ", re.MULTILINE)
SEED_LINE   = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.MULTILINE)
SWITCH_LINE = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\d+)", re.MULTILINE)
VCM_LINE    = re.compile(r"^\.param\s+vcm\s*=\s*(\S+)", re.MULTILINE)
TEMP_LINE   = re.compile(r"^\.temp\s+(\S+)", re.MULTILINE)

# signoff sim exits with 1 both for a failed run and for a missed row, and
# the 200 seeds at ss_cold hold a seed above the imbalance limit. Failures
# are therefore read from its output and from each run's own log.


class RunError(Exception):
    pass


@dataclass
class Run:
    name:    str
    bench:   str
    corner:  str
    figures: list
    tables:  list = field(default_factory=list)
    post:    list = field(default_factory=list)
    samples: int = 0
    vcm:     float | None = None
    jobs:    int = 1


# ------------------------------------------------------------------------------
# Runs of the plots
# ------------------------------------------------------------------------------

def plan(corners):
    # The transient goes first, because it is the longest single run.
    runs = [
        Run("compression_tt", "p1db", "tt", [], tables=["p1db.txt"],
            post=["gain_small_db", "op1db_mv"]),
        Run("response_tt", "response", "tt", GAIN_CODES,
            tables=[f"response_code{code}.txt" for code in range(8)]),
        Run("noise_tt", "noise_sweep", "tt", ["en_nv"], tables=["noise_sweep.txt"]),
        Run("noise_ss_hot", "noise_sweep", "ss_hot", ["en_nv"], tables=["noise_sweep.txt"]),
    ]
    for corner in corners:
        runs.append(Run(f"codes_{corner}", "codes", corner, GAIN_CODES,
                        vcm=corners[corner]["vcm"]))
    runs.append(Run("imbalance_ss_cold", "ac", "ss_cold", ["imb_db"],
                    samples=200, vcm=corners["ss_cold"]["vcm"], jobs=2))
    return runs


def load_corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: {"temp": float(corner["temp"]),
                             "vcm":  float(corner["params"]["vcm"])}
            for corner in limits["corner"]}


# ------------------------------------------------------------------------------
# Checks of one run folder
# ------------------------------------------------------------------------------

def check_folder(run, folder, corner, seed):
    path = folder / "run.sp"
    if not path.is_file():
        raise RunError(f"{path}: missing")
    deck = path.read_text(errors="replace")
    temp   = TEMP_LINE.search(deck)
    vcm    = VCM_LINE.findall(deck)
    switch = SWITCH_LINE.findall(deck)
    if not temp or not vcm:
        raise RunError(f"{path}: no temperature or vcm")
    if float(temp.group(1)) != corner["temp"]:
        raise RunError(f"{path}: temperature {temp.group(1)}, expected {corner['temp']:g}")
    expected_vcm = run.vcm if run.vcm is not None else corner["vcm"]
    if abs(float(vcm[-1]) - expected_vcm) > 1e-9:
        raise RunError(f"{path}: vcm {vcm[-1]}, expected {expected_vcm:g}")

    mismatch = bool(switch) and switch[-1] == "1"
    if seed is None and mismatch:
        raise RunError(f"{path}: mismatch in a nominal run")
    if seed is not None:
        found = SEED_LINE.search(deck)
        if not mismatch or not found or int(found.group(1)) != seed:
            raise RunError(f"{path}: not seed {seed} with mismatch on")

    read_values(folder / "run.log", run.figures, error=RunError)
    if run.post:
        read_values(folder / "post.log", run.post, error=RunError)
    for table in run.tables:
        path = folder / table
        if not path.is_file() or path.stat().st_size == 0:
            raise RunError(f"{path}: missing or empty")


def check_run(run, corners, output):
    out = OUT / run.name
    corner = corners[run.corner]

    failed = [line for line in output.splitlines() if RUN_FAILED.search(line)]
    if failed:
        raise RunError(f"{run.name}: failed runs:\n" + "\n".join(dict.fromkeys(failed)))

    # The core must come from its extraction and the other leaves from their
    # schematics, as the captions say.
    match = SCHEMATICS.search(output)
    schematics = set(match.group(1).split(", ")) if match else set()
    if schematics != SCHEMATIC:
        raise RunError(f"{run.name}: schematics {sorted(schematics)}, expected {sorted(SCHEMATIC)}")
    netlists = out / "netlists"
    for cell in DRAWN:
        if not (netlists / f"{cell}.spice").is_file():
            raise RunError(f"{netlists}: no extracted {cell}.spice")

    base = run.corner if run.vcm is None else f"{run.corner}_vcm_{run.vcm:.1f}"
    expected = {base: None}
    expected.update({f"{base}_sample_{seed}": seed for seed in range(1, run.samples + 1)})
    spec = out / "spec" / run.bench
    found = {folder.name for folder in spec.iterdir()} if spec.is_dir() else set()
    if found != set(expected):
        extra = sorted(found - set(expected))[:5]
        lacking = sorted(set(expected) - found)[:5]
        raise RunError(f"{spec}: {len(found)} run folders, expected {len(expected)} "
                       f"(unexpected {extra}, missing {lacking})")
    for folder_name, seed in expected.items():
        check_folder(run, spec / folder_name, corner, seed)


# ------------------------------------------------------------------------------
# One signoff sim
# ------------------------------------------------------------------------------

def simulate(run, corners):
    command = [SIGNOFF, "sim", CONFIG, run.bench,
               "--corner", run.corner,
               "--samples", str(run.samples),
               "-j", str(run.jobs),
               "--out", str((OUT / run.name).relative_to(ROOT))]
    if run.vcm is not None:
        command += ["--at", f"vcm={run.vcm:.1f}"]

    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    elapsed = time.monotonic() - start
    output = result.stdout + result.stderr

    # exit 1 also stands for a missed row
    if result.returncode not in (0, 1):
        raise RunError(f"{' '.join(command)} exited with {result.returncode}:\n{output}")
    check_run(run, corners, output)
    return elapsed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    start = time.monotonic()
    corners = load_corners()
    runs = plan(corners)
    single = [run for run in runs if run.jobs == 1]
    wide = [run for run in runs if run.jobs > 1]

    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [(run, pool.submit(simulate, run, corners)) for run in single]
            try:
                for run, future in futures:
                    print(f"plot_runs: {run.name:<18} {future.result():6.1f} s", flush=True)
            except RunError:
                pool.shutdown(cancel_futures=True)
                raise
        for run in wide:
            print(f"plot_runs: {run.name:<18} {simulate(run, corners):6.1f} s", flush=True)
    except RunError as error:
        print(f"plot_runs: {error}", file=sys.stderr)
        return 1

    print(f"plot_runs: {len(runs)} runs in {time.monotonic() - start:.0f} s, under {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
