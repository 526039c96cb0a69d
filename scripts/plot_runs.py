# ==============================================================================
# plot_runs.py : bench runs behind the datasheet plots
# ==============================================================================

import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import runlog
from runlog import ROOT, RunError, check_deck, read_folder

CONFIG  = "benches/datasheet/plots.toml"
LIMITS  = ROOT / "signoff" / "ifvga.limits.toml"
OUT     = ROOT / "build" / "plots"

# At most two ngspice processes at once: two single runs side by side, and
# the mismatch run alone on two cores.
WORKERS = 2

GAIN_CODES = [f"gain_code{code}" for code in range(8)]

# signoff sim exits with 1 both for a failed run and for a missed row, and
# the 200 seeds at ss_cold hold a seed above the imbalance limit. Failures
# are therefore read from its output and from each run's own log.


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
    vcm = run.vcm if run.vcm is not None else corner["vcm"]
    check_deck(folder, corner["temp"], {"vcm": vcm}, seed)
    read_folder(folder, run.figures + run.post)
    for table in run.tables:
        path = folder / table
        if not path.is_file() or path.stat().st_size == 0:
            raise RunError(f"{path}: missing or empty")


def check_run(run, corners):
    base = run.corner if run.vcm is None else f"{run.corner}_vcm_{run.vcm:.1f}"
    expected = {base: None}
    expected.update({f"{base}_sample_{seed}": seed for seed in range(1, run.samples + 1)})
    spec = OUT / run.name / "spec" / run.bench
    found = {folder.name for folder in spec.iterdir()} if spec.is_dir() else set()
    if found != set(expected):
        extra = sorted(found - set(expected))[:5]
        lacking = sorted(set(expected) - found)[:5]
        raise RunError(f"{spec}: {len(found)} run folders, expected {len(expected)} "
                       f"(unexpected {extra}, missing {lacking})")
    for folder_name, seed in expected.items():
        check_folder(run, spec / folder_name, corners[run.corner], seed)


# ------------------------------------------------------------------------------
# One signoff sim
# ------------------------------------------------------------------------------

def simulate(run, corners):
    # The core must come from its extraction and the other leaves from their
    # schematics, as the captions say, which the launcher checks.
    start = time.monotonic()
    sweeps = [f"vcm={run.vcm:.1f}"] if run.vcm is not None else []
    runlog.simulate(CONFIG, [run.bench], (OUT / run.name).relative_to(ROOT), [run.corner],
                    samples=run.samples, jobs=run.jobs, sweeps=sweeps)
    elapsed = time.monotonic() - start
    check_run(run, corners)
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
