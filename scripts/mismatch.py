# ==============================================================================
# mismatch.py : fixed-seed mismatch record of the IF VGA
# ==============================================================================

import csv
import re
import statistics
import sys
import time
import tomllib

import runlog
from runlog import ROOT, RunError, check_deck, read_folder, table

CONFIG  = "signoff/ifvga.toml"
LIMITS  = ROOT / "signoff" / "ifvga.limits.toml"
BUILD   = ROOT / "build" / "signoff"
RECORD  = ROOT / "runs" / "mismatch.txt"

VCM_ENDS = (0.8, 1.0)
JOBS     = 3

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

FOLDER_NAME = re.compile(r"^(\w+)_vcm_([0-9.]+)(?:_sample_(\d+))?$")
CASE_WHERE  = re.compile(r"^(\w+) vcm=([0-9.]+) sample (\d+)$")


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
    runlog.simulate(CONFIG, [bench], BUILD.relative_to(ROOT) / f"ifvga.sim.{bench}", [corner],
                    samples=SAMPLES[bench], jobs=JOBS,
                    sweeps=["vcm=" + ",".join(f"{vcm:.1f}" for vcm in VCM_ENDS)])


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

        seed = int(match.group(3)) if match.group(3) else None
        check_deck(folder, corner["temp"], {"vcm": vcm}, seed)
        values = read_folder(folder, figures)
        if seed is None:
            cases[vcm]["nominal"] = values
        else:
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
    sheet = BUILD / f"ifvga.sim.{bench}" / "spec" / "values.csv"
    checked = 0
    with open(sheet, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in rows:
                continue
            match = CASE_WHERE.match(row["where"])
            if not match or match.group(1) != corner["name"]:
                raise RunError(f"{sheet}: unexpected case '{row['where']}'")
            vcm, seed = float(match.group(2)), int(match.group(3))
            ours = cases[vcm]["seeds"][seed][rows[row["row"]]]
            theirs = float(row["value"])
            if abs(ours - theirs) > 1e-5 * max(1.0, abs(theirs)):
                raise RunError(f"{sheet}: {row['row']} at {row['where']} is "
                               f"{theirs}, the log gives {ours}")
            checked += 1

    if bench == "ac" and checked != 2 * len(VCM_ENDS) * SAMPLES[bench]:
        raise RunError(f"{sheet}: {checked} sampled imbalance values, expected "
                       f"{2 * len(VCM_ENDS) * SAMPLES[bench]}")


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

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
    rows = [header, ["", "V"] + [""] * (len(header) - 2)]
    misses = []
    for corner in corners:
        for vcm in VCM_ENDS:
            for figure, bench, unit, worst_end, form in FIGURES:
                case = results[corner][bench][vcm]
                summary = summarise(case["seeds"], figure, worst_end, bounds)
                has_limit = figure in bounds
                rows.append([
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
    lines += table(rows, left=(0, 2, 3, 4))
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
        cells, drawn = runlog.configured_netlists(CONFIG)
        for name in corners:
            corner = corner_table[name]
            results[name] = {}
            for bench in SAMPLES:
                simulate(bench, name)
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
