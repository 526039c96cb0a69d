# ==============================================================================
# compare_records.py : IF VGA against the RC-biased input stage
# ==============================================================================

import re
import sys
import time
import tomllib

import runlog
from runlog import ROOT, RunError, check_deck, read_folder, table

CONFIG  = "benches/datasheet/compare.toml"
BUILD   = ROOT / "build" / "datasheet-compare"
RECORD  = ROOT / "runs" / "compare.txt"
GDS     = ROOT / "build" / "gds" / "ifvga_core.gds"

CORNERS = ("tt", "ss_hot", "ss_cold")
JOBS    = 2

IP_BENCHES = ("ac", "loop")
REFERENCE  = "rc_pair"
BENCHES    = IP_BENCHES + (REFERENCE,)

# row, unit, IF VGA bench and figure, RC pair figure, format
ROWS = (
    ("Gain at 50 MHz",             "dB",   "ac",   "gain_db",      "gain_db",   "{:.2f}"),
    ("Upper -3 dB frequency",      "MHz",  "ac",   "fh_mhz",       "fh_mhz",    "{:.1f}"),
    ("Lower -3 dB frequency",      "MHz",  "loop", "fl_mhz_code7", "fl_mhz",    "{:.2f}"),
    ("Input impedance at 100 MHz", "kohm", "ac",   "zin_kohm",     "zin_kohm",  "{:.2f}"),
    ("Output offset",              "mV",   "ac",   "offset_mv",    "offset_mv", "{:+.2f}"),
)

FOLDER_NAME = re.compile(r"^(\w+)_vcm_([0-9.]+)$")
EXTRACTED   = re.compile(r"^\* ifvga_core, extracted\b", re.MULTILINE)
FIGURE_ITEM = re.compile(r"^(\w+)=(\S+)$")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_setup():
    with open(ROOT / CONFIG, "rb") as handle:
        setup = tomllib.load(handle)
    with open(ROOT / setup["include"], "rb") as handle:
        limits = tomllib.load(handle)

    corners = {corner["name"]: corner for corner in limits["corner"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RunError(f"{setup['include']}: no corner " + ", ".join(missing))

    declared = {bench["name"] for bench in setup.get("bench", [])}
    undeclared = [bench for bench in BENCHES if bench not in declared]
    if undeclared:
        raise RunError(f"{CONFIG}: no bench " + ", ".join(undeclared))

    drawn = {cell["name"]: cell for cell in setup.get("cell", []) if "layout" in cell}
    if "ifvga_core" not in drawn:
        raise RunError(f"{CONFIG}: ifvga_core has no layout, so it would run as a schematic")
    return corners, drawn


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(corner):
    name = corner["name"]
    vcm = float(corner["params"]["vcm"])
    sim = runlog.simulate(CONFIG, BENCHES, BUILD / name, [name], jobs=JOBS,
                          sweeps=[f"vcm={vcm:.1f}"])

    printed = {}
    for case, figures in sim.printed.items():
        words = case.split()
        if len(words) == 3 and words[1] == name:
            printed[words[0]] = figures
    silent = [bench for bench in BENCHES if bench not in printed]
    if silent:
        raise RunError(f"{name}: signoff sim printed no figures for " + ", ".join(silent))
    return sim.out, vcm, printed


def run_folder(out, bench, corner, vcm):
    folders = sorted((out / "spec" / bench).iterdir())
    if len(folders) != 1:
        raise RunError(f"{out}/spec/{bench}: {len(folders)} runs, expected one")
    folder = folders[0]
    match = FOLDER_NAME.match(folder.name)
    if not match or match.group(1) != corner["name"] or float(match.group(2)) != vcm:
        raise RunError(f"{folder}: not the run of {corner['name']} at VCM {vcm} V")
    check_deck(folder, corner["temp"], {"vdd": corner["vdd"], "vcm": vcm})

    cells = (folder / "cells.spice").read_text(errors="replace")
    if bench in IP_BENCHES and not EXTRACTED.search(cells):
        raise RunError(f"{folder}/cells.spice: ifvga_core is not the extracted one")
    if bench == REFERENCE and ".subckt rc_pair" not in (folder / "run.sp").read_text():
        raise RunError(f"{folder}/run.sp: no rc_pair stage")
    return folder


def cross_check(log, values, printed):
    # signoff's own reading of the same log, to five digits
    items = dict(FIGURE_ITEM.match(item).groups() for item in printed.split(", ")
                 if FIGURE_ITEM.match(item))
    for name, value in values.items():
        if name not in items:
            raise RunError(f"{log}: signoff sim did not print {name}")
        try:
            theirs = float(items[name])
        except ValueError:
            raise RunError(f"{log}: signoff sim printed {name}={items[name]}")
        if abs(theirs - value) > 1e-4 * max(abs(value), 1e-3):
            raise RunError(f"{log}: {name} is {value}, signoff sim printed {theirs}")


def measure(corner):
    out, vcm, printed = simulate(corner)
    figures = {}
    for bench in BENCHES:
        if bench == REFERENCE:
            names = [reference for _, _, _, _, reference, _ in ROWS]
        else:
            names = [ip for _, _, owner, ip, _, _ in ROWS if owner == bench]
        folder = run_folder(out, bench, corner, vcm)
        values = read_folder(folder, names, once=True)
        cross_check(folder / "run.log", values, printed[bench])
        figures[bench] = values
    return vcm, figures


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def number(form, value):
    text = form.format(value)
    # a rounded zero carries no sign
    return text.lstrip("+-") if float(text) == 0 else text


def record(results, corners, drawn, elapsed):
    kind = "capacitance" if drawn["ifvga_core"].get("parasitics") == "c" else "parasitic"
    where = ", ".join(f"{name} (VCM {results[name][0]:.1f} V)" for name in CORNERS)

    header = [["", ""], ["", ""], ["", ""]]
    for name in CORNERS:
        header[0] += [name, name]
        header[1] += [f"{results[name][0]:.1f} V"] * 2
        header[2] += ["IF VGA", "RC pair"]
    header[0][0], header[0][1] = "figure", "unit"

    rows = header[:]
    for label, unit, owner, ip, reference, form in ROWS:
        cells = [label, unit]
        for name in CORNERS:
            figures = results[name][1]
            cells.append(number(form, figures[owner][ip]))
            cells.append(number(form, figures[REFERENCE][reference]))
        rows.append(cells)

    lines = [
        "# generated by scripts/compare_records.py (make compare); do not edit",
        f"# signoff sim of {CONFIG} was run at {where}, top code, no mismatch, "
        f"in {elapsed / 60:.1f} min, with at most {JOBS} simulations at a time.",
        f"# IF VGA: benches ac and loop, with ifvga_core from the {kind} extraction "
        "of its drawn layout and ifvga_loop, ifvga_dac and ifvga_bias from their "
        "schematics.",
        f"# RC pair: bench {REFERENCE}, a schematic. It is the core's pair, "
        "diode loads and IB2 sources without the follower and the bias loop, "
        "with the idle gate fed from IN through a res_high_po resistor and "
        "returned to VSS by the MIM area of C1 and C2. Its tail and bias come "
        "from the ifvga_dac and ifvga_bias schematics, and its wiring is the "
        "estimate of the top cell with the core's own wiring.",
        "# The IF VGA's lower edge is the loop bench's figure at code 7 "
        "(fl_mhz_code7). Offset is the output offset of the operating point "
        "with no mismatch, so the RC pair's is zero by symmetry and the bias "
        "loop's cancellation of the pair's mismatch is not shown.",
        "",
    ]
    lines += table(rows, left=(0, 1))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    start = time.monotonic()
    if RECORD.exists():
        RECORD.unlink()

    results = {}
    try:
        if not GDS.is_file():
            raise RunError(f"{GDS} is missing, make layout draws it")
        corners, drawn = load_setup()
        for name in CORNERS:
            results[name] = measure(corners[name])
            print(f"compare: {name} done, {time.monotonic() - start:.0f} s", flush=True)
    except (RunError, OSError, KeyError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    elapsed = time.monotonic() - start
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(record(results, corners, drawn, elapsed))
    print(RECORD.read_text(), end="")
    print(f"compare: {len(CORNERS)} corners in {elapsed:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
