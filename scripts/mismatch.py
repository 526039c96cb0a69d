# ==============================================================================
# mismatch.py : fixed-seed mismatch record of the IF VGA
# ==============================================================================

import csv
import re
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path
from runlog import RUN_FAILED, read_values

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "signoff/ifvga.toml"
SETUP   = ROOT / CONFIG
LIMITS  = ROOT / "signoff" / "ifvga.limits.toml"
BUILD   = ROOT / "build" / "signoff"
RECORD  = ROOT / "runs" / "mismatch.txt"
SIGNOFF = "signoff"

VCM_ENDS = (0.8, 1.0)
JOBS     = 6

SAMPLES = {
    "ac":    200,
    "codes": 50,
}

# figure, bench, unit, worst end, column format
FIGURES = (
    ("gain_db",     "ac",    "dB",  "low",  "{:.2f}"),
    ("fh_mhz",      "ac",    "MHz", "low",  "{:.1f}"),
    ("imb_db",      "ac",    "dB",  "high", "{:.3f}"),
    ("imb_deg",     "ac",    "deg", "high", "{:.2f}"),
    ("step_min_db", "codes", "dB",  "low",  "{:.2f}"),
    ("range_db",    "codes", "dB",  "low",  "{:.2f}"),
    ("offset_mv",   "ac",    "mV",  "high", "{:.2f}"),
    ("ota_margin_mv",  "codes", "mV", "low",  "{:.0f}"),
    ("idle_offset_mv", "codes", "mV", "high", "{:.1f}"),
)

# The bias loop's OTA must stay in saturation at every code under mismatch,
# which no row of the specification states, so its bound is kept here.
DESIGN_BOUNDS = {
    "ota_margin_mv": (0, None),
}

SEED_LINE   = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.MULTILINE)
SWITCH_LINE = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\d+)", re.MULTILINE)
VCM_LINE    = re.compile(r"^\.param\s+vcm\s*=\s*(\S+)", re.MULTILINE)
TEMP_LINE   = re.compile(r"^\.temp\s+(\S+)", re.MULTILINE)
FOLDER_NAME = re.compile(r"^(\w+)_vcm_([0-9.]+)(?:_sample_(\d+))?$")
CASE_WHERE  = re.compile(r"^(\w+) vcm=([0-9.]+) sample (\d+)$")
SCHEMATICS  = re.compile(r"^Not a sign-off\. Schematic of (.+); runs in ", re.MULTILINE)

# Lines that signoff sim prints when a run gave no figures. Its exit status
# is 1 both for these and for a missed row, so the status alone cannot
# tell a failed run from a seed that misses a limit.
FIGURE_LIST = re.compile(r"^\w+=\S")


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def load_limits():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner["name"] for corner in limits["corner"]]

    bounds = {}
    for row in limits["spec"]:
        if row.get("stretch") or "samples" in row:
            continue
        bench, _, figure = row["figure"].partition(".")
        if figure not in {name for name, *_ in FIGURES}:
            continue
        bounds[figure] = (row.get("min"), row.get("max"))
    bounds.update(DESIGN_BOUNDS)
    return corners, bounds


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(bench, corner):
    command = [SIGNOFF, "sim", CONFIG, bench,
               "--corner", corner,
               "--samples", str(SAMPLES[bench]),
               "--at", "vcm=" + ",".join(f"{vcm:.1f}" for vcm in VCM_ENDS),
               "-j", str(JOBS)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr

    # exit 1 also stands for a missed row, which the record reports
    if result.returncode not in (0, 1):
        raise RunError(f"{' '.join(command)} exited with {result.returncode}:\n{output}")
    failed = [line for line in output.splitlines() if RUN_FAILED.search(line)]
    for line in result.stdout.splitlines():
        case, _, figures = line.partition(": ")
        if case.startswith(f"{bench} {corner}") and not FIGURE_LIST.match(figures):
            failed.append(line)
    if failed:
        failed = list(dict.fromkeys(failed))
        raise RunError(f"{bench} at {corner}: failed runs:\n" + "\n".join(failed))

    match = SCHEMATICS.search(result.stdout)
    schematics = set(match.group(1).split(", ")) if match else set()
    return schematics


def read_run(folder, corner, figures):
    deck = (folder / "run.sp").read_text(errors="replace")
    seed   = SEED_LINE.search(deck)
    switch = SWITCH_LINE.findall(deck)
    vcm    = VCM_LINE.findall(deck)
    temp   = TEMP_LINE.search(deck)
    if not seed or not switch or not vcm or not temp:
        raise RunError(f"{folder}/run.sp: no seed, mismatch switch, vcm or temperature")
    if float(temp.group(1)) != float(corner["temp"]):
        raise RunError(f"{folder}/run.sp: temperature {temp.group(1)}, "
                       f"expected {corner['temp']}")
    values = read_values(folder / "run.log", figures, error=RunError)
    seed = int(seed.group(1)) if switch[-1] == "1" else None
    return seed, float(vcm[-1]), values


def collect(bench, corner):
    figures = [name for name, owner, *_ in FIGURES if owner == bench]
    spec = BUILD / f"ifvga.sim.{bench}" / "spec" / bench
    cases = {vcm: {"nominal": None, "seeds": {}} for vcm in VCM_ENDS}

    for folder in sorted(spec.iterdir()):
        match = FOLDER_NAME.match(folder.name)
        if not match or match.group(1) != corner["name"]:
            raise RunError(f"{folder}: not a run of {corner['name']}")
        vcm = float(match.group(2))
        if vcm not in cases:
            raise RunError(f"{folder}: VCM {vcm} was not asked for")

        seed, deck_vcm, values = read_run(folder, corner, figures)
        if abs(deck_vcm - vcm) > 1e-9:
            raise RunError(f"{folder}/run.sp: vcm {deck_vcm}, expected {vcm}")

        sample = match.group(3)
        if sample is None:
            if seed is not None:
                raise RunError(f"{folder}/run.sp: mismatch in a nominal run")
            cases[vcm]["nominal"] = values
        else:
            if seed != int(sample):
                raise RunError(f"{folder}/run.sp: seed {seed} in sample {sample}, "
                               "or mismatch off")
            cases[vcm]["seeds"][seed] = values

    expected = set(range(1, SAMPLES[bench] + 1))
    for vcm, case in cases.items():
        where = f"{bench} at {corner['name']}, VCM {vcm:.1f} V"
        if case["nominal"] is None:
            raise RunError(f"{where}: no nominal run")
        if set(case["seeds"]) != expected:
            raise RunError(f"{where}: {len(case['seeds'])} seeds, "
                           f"expected {SAMPLES[bench]}")
    return cases


def cross_check(bench, corner, cases):
    # The sampled rows of values.csv are signoff's own reading of the same
    # logs. Each must agree with the figure read here.
    rows = {"imbalance_gain_mismatch": "imb_db",
            "imbalance_phase_mismatch": "imb_deg"}
    table = BUILD / f"ifvga.sim.{bench}" / "spec" / "values.csv"
    checked = 0
    with open(table, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in rows:
                continue
            match = CASE_WHERE.match(row["where"])
            if not match or match.group(1) != corner["name"]:
                raise RunError(f"{table}: unexpected case '{row['where']}'")
            vcm, seed = float(match.group(2)), int(match.group(3))
            ours = cases[vcm]["seeds"][seed][rows[row["row"]]]
            theirs = float(row["value"])
            if abs(ours - theirs) > 1e-5 * max(1.0, abs(theirs)):
                raise RunError(f"{table}: {row['row']} at {row['where']} is "
                               f"{theirs}, the log gives {ours}")
            checked += 1

    if bench == "ac" and checked != 2 * len(VCM_ENDS) * SAMPLES[bench]:
        raise RunError(f"{table}: {checked} sampled imbalance values, expected "
                       f"{2 * len(VCM_ENDS) * SAMPLES[bench]}")


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def configured_netlists():
    with open(SETUP, "rb") as handle:
        setup = tomllib.load(handle)
    cells = setup["library"]["cells"]
    drawn = {cell["name"]: cell for cell in setup.get("cell", [])
             if "layout" in cell}
    return cells, drawn


def check_netlists(bench, schematics, cells, drawn):
    # signoff sim names the schematic cells it used, and keeps each netlist
    # as CELL.schematic.spice or, when extracted, CELL.spice
    folder = BUILD / f"ifvga.sim.{bench}" / "netlists"
    for cell in cells:
        extracted = cell in drawn
        name = f"{cell}.spice" if extracted else f"{cell}.schematic.spice"
        if not (folder / name).is_file():
            raise RunError(f"{folder}: no {name}")
        if extracted == (cell in schematics):
            raise RunError(f"{bench}: signoff sim ran {cell} "
                           f"{'from its schematic' if extracted else 'extracted'}, "
                           f"not as {CONFIG} gives")


def describe_netlists(cells, drawn):
    def listing(names):
        return names[0] if len(names) == 1 else \
            ", ".join(names[:-1]) + " and " + names[-1]

    parts = []
    extracted = [cell for cell in cells if cell in drawn]
    schematic = [cell for cell in cells if cell not in drawn]
    if extracted:
        kinds = {drawn[cell].get("parasitics", "") for cell in extracted}
        what = "capacitance" if kinds == {"c"} else "parasitic"
        plural = "s" if len(extracted) > 1 else ""
        parts.append(f"{listing(extracted)} from the {what} extraction{plural} "
                     f"of the drawn layout{plural}")
    if schematic:
        plural = "s" if len(schematic) > 1 else ""
        parts.append(f"{listing(schematic)} from the schematic{plural}")
    return " and ".join(parts)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def summarise(seeds, figure, worst_end, bounds):
    values = {seed: figures[figure] for seed, figures in seeds.items()}
    if worst_end == "low":
        worst_seed = min(values, key=lambda seed: (values[seed], seed))
    else:
        worst_seed = max(values, key=lambda seed: (abs(values[seed]), -seed))

    low, high = bounds.get(figure, (None, None))
    missed = sorted(seed for seed, value in values.items()
                    if (low is not None and value < low)
                    or (high is not None and abs(value) > high))
    return {
        "worst":  values[worst_seed],
        "seed":   worst_seed,
        "sigma":  statistics.stdev(values.values()),
        "missed": missed,
    }


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def limit_text(bounds, figure):
    low, high = bounds.get(figure, (None, None))
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return "none"


def record(corners, bounds, results, netlists, elapsed):
    header = ["corner", "vcm", "figure", "unit", "limit", "nominal",
              "worst", "seed", "sigma", "seeds", "missed"]
    table = [header, ["", "V"] + [""] * (len(header) - 2)]
    misses = []
    for corner in corners:
        for vcm in VCM_ENDS:
            for figure, bench, unit, worst_end, form in FIGURES:
                case = results[corner][bench][vcm]
                summary = summarise(case["seeds"], figure, worst_end, bounds)
                has_limit = figure in bounds
                table.append([
                    corner, f"{vcm:.1f}", figure, unit,
                    limit_text(bounds, figure),
                    form.format(case["nominal"][figure]),
                    form.format(summary["worst"]),
                    str(summary["seed"]),
                    form.format(summary["sigma"]),
                    str(len(case["seeds"])),
                    str(len(summary["missed"])) if has_limit else "-",
                ])
                if summary["missed"]:
                    seeds = ",".join(str(seed) for seed in summary["missed"])
                    misses.append(f"{corner:<8} {vcm:.1f}  {figure:<12} {seeds}")

    widths = [max(len(row[i]) for row in table) for i in range(len(header))]
    left = {0, 2, 3, 4}
    lines = [
        "# generated by scripts/mismatch.py (make mismatch); do not edit",
        f"# {SAMPLES['ac']} fixed seeds of the ac bench and {SAMPLES['codes']} "
        f"of the codes bench were run by signoff sim at every corner of "
        f"signoff/ifvga.limits.toml and both VCM ends, with {netlists}, "
        f"in {elapsed / 60:.1f} min.",
        "# Worst is the lowest value, or the largest magnitude for imbalance "
        "and offset. Sigma is the sample standard deviation over the seeds, "
        "and missed counts the seeds outside the binding limit. ota_margin_mv is "
        "the smallest margin beyond saturation of the bias loop's OTA devices "
        "over the eight codes, held above 0 mV, and idle_offset_mv the largest "
        "distance of IDLE from IN over the codes.",
        "",
    ]
    for row in table:
        cells = [cell.ljust(width) if i in left else cell.rjust(width)
                 for i, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())

    lines += ["", "# Seeds outside a binding limit", ""]
    lines += misses if misses else ["none"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    start = time.monotonic()
    if RECORD.exists():
        RECORD.unlink()

    with open(LIMITS, "rb") as handle:
        corner_table = {corner["name"]: corner
                        for corner in tomllib.load(handle)["corner"]}
    corners, bounds = load_limits()
    if min(SAMPLES.values()) < 2:
        print("mismatch: a sigma needs at least two seeds", file=sys.stderr)
        return 1
    expected = {"gain_db", "fh_mhz", "imb_db", "imb_deg",
                "range_db", "step_min_db"} | set(DESIGN_BOUNDS)
    if set(bounds) != expected:
        print(f"mismatch: {LIMITS} binds {sorted(bounds)}, "
              f"expected {sorted(expected)}", file=sys.stderr)
        return 1

    results = {}
    try:
        cells, drawn = configured_netlists()
        for name in corners:
            corner = corner_table[name]
            results[name] = {}
            for bench in SAMPLES:
                schematics = simulate(bench, name)
                check_netlists(bench, schematics, cells, drawn)
                cases = collect(bench, corner)
                cross_check(bench, corner, cases)
                results[name][bench] = cases
                print(f"mismatch: {bench} at {name} done, "
                      f"{time.monotonic() - start:.0f} s", flush=True)
    except (RunError, OSError, KeyError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    described = describe_netlists(cells, drawn)
    elapsed = time.monotonic() - start
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(record(corners, bounds, results, described, elapsed))
    print(RECORD.read_text(), end="")
    print(f"mismatch: {len(corners)} corners in {elapsed / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
