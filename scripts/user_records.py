# ==============================================================================
# user_records.py : datasheet figures that no specification row binds
# ==============================================================================

import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path
from runlog import wrap

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "benches/datasheet/datasheet.toml"
LIMITS  = ROOT / "signoff" / "ifvga.limits.toml"
BUILD   = ROOT / "build" / "datasheet-user"
RECORD  = ROOT / "runs" / "user.txt"
SIGNOFF = "signoff"
JOBS    = 2

CODES       = range(8)
POINTS      = ("1mhz", "10mhz", "50mhz", "100mhz", "worst")
IREFS       = ("8u", "9u", "10u", "11u", "12u")
VCM_OUTSIDE = ("0.7", "1.1")
SCHEMATICS  = {"ifvga_loop", "ifvga_dac", "ifvga_bias"}

PSRR_FIGURES = tuple(
    f"{kind}_db_code{code}_{point}" for code in CODES
    for kind in ("ps_diff", "ps_cm", "psrr_diff") for point in POINTS) + tuple(
    f"gain_db_code{code}" for code in CODES)
OVERLOAD_FIGURES = ("gain_before_db", "tone_recovery_us", "idle_recovery_us", "idle_before_v",
                    "idle_excursion_mv", "idle_excursion_us", "idle_peak_mv", "idle_peak_us")
AC_FIGURES = ("offset_mv", "gain_db", "fh_mhz", "imb_db", "imb_deg")

VALUE_LINE   = re.compile(r"^(\w+)\s*=\s*(\S+)")
PARAM_LINE   = r"^\.param\s+{}\s*=\s*(\S+)\s*$"
TEMP_LINE    = re.compile(r"^\.temp\s+(\S+)", re.MULTILINE)
FIGURE_LIST  = re.compile(r"^\w+=\S")
SCHEMATIC_OF = re.compile(r"^Not a sign-off\. Schematic of (.+); runs in ", re.MULTILINE)
FATAL        = re.compile(r"^\s*Error\b|failed!|Timestep too small|singular matrix|aborted",
                          re.IGNORECASE)


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(name, benches, corners, sweeps=()):
    """One signoff sim process, with the run folders under BUILD / name."""
    out = BUILD / name
    command = [SIGNOFF, "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(JOBS), "--out", str(out.relative_to(ROOT))]
    for sweep in sweeps:
        command += ["--at", sweep]
    print(f"user_records: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr

    # Exit 1 also stands for a specification row missed outside its range.
    if result.returncode not in (0, 1):
        raise RunError(f"{' '.join(command)} exited with {result.returncode}:\n{output}")
    failed = []
    for line in result.stdout.splitlines():
        case, separator, figures = line.partition(": ")
        if separator and case.split(" ")[0] in benches and not FIGURE_LIST.match(figures):
            failed.append(line)
    if failed:
        raise RunError(f"{name}: failed runs:\n" + "\n".join(failed))

    match = SCHEMATIC_OF.search(result.stdout)
    if not match or set(match.group(1).split(", ")) != SCHEMATICS:
        raise RunError(f"{name}: signoff sim did not name exactly {', '.join(sorted(SCHEMATICS))} "
                       f"as schematics:\n{output}")
    if not (out / "netlists" / "ifvga_core.spice").is_file():
        raise RunError(f"{name}: no extracted netlist of ifvga_core")
    return out


def read_run(folder, corner, figures, params):
    """Figures of one run folder, after checking its deck's corner and parameters."""
    try:
        deck = (folder / "run.sp").read_text(errors="replace")
    except OSError as error:
        raise RunError(f"{folder}: {error.strerror}") from None
    temp = TEMP_LINE.search(deck)
    if not temp or float(temp.group(1)) != float(corner["temp"]):
        raise RunError(f"{folder}/run.sp: not at {corner['temp']:g} C")
    for name, value in {"vdd": corner["vdd"], **params}.items():
        found = re.findall(PARAM_LINE.format(name), deck, re.MULTILINE)
        if not found or to_number(found[-1]) != to_number(value):
            raise RunError(f"{folder}/run.sp: {name} is {found[-1] if found else 'unset'}, "
                           f"expected {value}")

    values, notes = {}, []
    for log in ("run.log", "post.log"):
        path = folder / log
        if log == "post.log" and not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if FATAL.search(line):
                raise RunError(f"{path}: {line.strip()}")
            match = VALUE_LINE.match(line.strip())
            if not match:
                if log == "post.log" and line.strip():
                    notes.append(line.strip())
                continue
            if match.group(1) not in figures:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise RunError(f"{path}: unparsed value in '{line.strip()}'") from None
            if not math.isfinite(value):
                raise RunError(f"{path}: {line.strip()}")
            values[match.group(1)] = value

    missing = [name for name in figures if name not in values]
    if missing:
        raise RunError(f"{folder}: no value for {', '.join(missing[:6])}"
                       f"{' and more' if len(missing) > 6 else ''}"
                       + "".join(f"\n  {note}" for note in notes))
    return values


def to_number(value):
    text = str(value).strip().lower()
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}.get(text[-1:], 1)
    return round(float(text[:-1] if scale != 1 else text) * scale, 15)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def check_codes(corner, values):
    gains = [values[f"gain_db_code{code}"] for code in CODES]
    falls = [code for code in CODES[1:] if gains[code] <= gains[code - 1]]
    if falls:
        raise RunError(f"psrr at {corner}: signal gain does not rise into code "
                       f"{', '.join(map(str, falls))}, so the code did not change")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def table(header, units, rows):
    cells = [header, units] + rows
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    lines = []
    for row in cells:
        line = [row[0].ljust(widths[0])] + [cell.rjust(width)
                                            for cell, width in zip(row[1:], widths[1:])]
        lines.append("  ".join(line).rstrip())
    lines.insert(2, "  ".join("-" * width for width in widths))
    return lines


def section(number, title, text):
    heading = f"{number}. {title}"
    return ["", heading, "=" * len(heading), ""] + wrap(text) + [""]


def record(corners, results, elapsed):
    names = [corner["name"] for corner in corners]
    lines = ["# generated by scripts/user_records.py (make user-records); do not edit", ""]
    lines += wrap(
        f"The benches psrr, overload and ac of {CONFIG} were run by signoff sim at the five "
        f"corners of the specification with --samples 0, in {elapsed / 60:.1f} min. ifvga_core is "
        "simulated from the capacitance extraction of its drawn layout (build/gds/ifvga_core.gds), "
        "and ifvga_loop, ifvga_dac and ifvga_bias from their schematics, so every figure below "
        "comes from the extracted core with schematic blocks around it. Each bench runs at the "
        "corner's own VCM unless a table says otherwise. The run folders are under "
        f"{BUILD.relative_to(ROOT)}/, one for each signoff sim command named in the sections.")
    lines += [""] + table(
        ["corner", "process", "vdd", "temp", "vcm"], ["", "", "V", "C", "V"],
        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
          f"{corner['params']['vcm']:.1f}"] for corner in corners])

    # Supply rejection
    psrr = results["psrr"]
    lines += section(1, "Supply rejection", (
        "The psrr bench (benches/datasheet/psrr.sp, run folder main/spec/psrr/CORNER) puts 1 V of "
        "AC ripple on the supply with the input quiet, at each code in turn, and then drives the "
        "input alone for the signal gain at 50 MHz. The supply-to-output gains are in dB against "
        "the ripple, and worst is the largest from 1 to 100 MHz. PSRR is the signal gain at 50 MHz "
        "of that code less the supply-to-differential gain, so a larger number is better, and its "
        "worst is taken against the largest supply gain. The first table gives the differential "
        "output (OUTP - OUTN)."))
    point_header = ["1 MHz", "10 MHz", "50 MHz", "100 MHz", "worst"]
    for kind, sentence, extra in (
            ("ps_diff", None, False),
            ("ps_cm", "The next table gives the common-mode output, (OUTP + OUTN) / 2.", False),
            ("psrr_diff", "The last table gives the signal gain at 50 MHz and the PSRR.", True)):
        if sentence:
            lines += [""] + wrap(sentence) + [""]
        rows = []
        for name in names:
            for code in CODES:
                row = [name, str(code)]
                if extra:
                    row.append(f"{psrr[name][f'gain_db_code{code}']:.2f}")
                row += [f"{psrr[name][f'{kind}_db_code{code}_{point}']:.2f}" for point in POINTS]
                rows.append(row)
        header = ["corner", "code"] + (["gain 50 MHz"] if extra else []) + point_header
        lines += table(header, ["", ""] + ["dB"] * (len(header) - 2), rows)

    # Overload
    overload = results["overload"]
    lines += section(2, "Overload recovery", (
        "The overload bench (benches/datasheet/overload.sp, run folder main/spec/overload/CORNER) "
        "runs code 7 from its operating point with a 5 mV tone at 50 MHz, raises the tone to "
        "600 mV peak from 2 to 3 us and lowers it again to 5 mV. measure/recovery.py reads the "
        "waveforms. Gain is the tone gain before the burst. Tone recovery is the time after the "
        "burst at which the amplitude of OUTP - OUTN, in Hann windows of two periods with the "
        "level drift taken off, last left 1 dB about its level before the burst. Idle recovery "
        "is the time after the burst at which the 20 ns mean of IDLE last left 1 mV about its "
        "mean before the burst. Excursion is the largest deviation of that mean over whole "
        "periods of a steady tone, during or after the burst, and peak is the largest "
        "instantaneous deviation of IDLE. The times of both are counted from the start of the "
        "burst."))
    columns = (("gain_before_db", "gain", "dB", "{:.2f}"),
               ("tone_recovery_us", "tone recovery", "us", "{:.3f}"),
               ("idle_recovery_us", "idle recovery", "us", "{:.3f}"),
               ("idle_before_v", "idle before", "V", "{:.4f}"),
               ("idle_excursion_mv", "excursion", "mV", "{:+.1f}"),
               ("idle_excursion_us", "at", "us", "{:.3f}"),
               ("idle_peak_mv", "peak", "mV", "{:+.1f}"),
               ("idle_peak_us", "at", "us", "{:.4f}"))
    lines += table(["corner"] + [title for _, title, _, _ in columns],
                   [""] + [unit for _, _, unit, _ in columns],
                   [[name] + [form.format(overload[name][figure]) for figure, _, _, form in columns]
                    for name in names])

    # Reference current
    reference = results["iref"]
    lines += section(3, "Reference current", (
        "The ac bench (benches/ac.sp, code 7, run folders iref_CORNER/spec/ac) runs with the "
        "reference at 8 to 12 uA by --at iref, at the corner's own VCM. The tables give the "
        "untrimmed output DC offset, the gain at 50 MHz and the upper -3 dB frequency. Mismatch "
        "is off, so the offset is the systematic part alone."))
    for figure, title, unit, form in (("offset_mv", "Output offset", "mV", "{:+.2f}"),
                                      ("gain_db", "Gain at 50 MHz", "dB", "{:.2f}"),
                                      ("fh_mhz", "Upper -3 dB frequency", "MHz", "{:.1f}")):
        lines += [f"{title}, {unit}:", ""]
        lines += table(["corner"] + [f"{iref}A" for iref in IREFS], [""] + [unit] * len(IREFS),
                       [[name] + [form.format(reference[name][iref][figure]) for iref in IREFS]
                        for name in names])
        lines.append("")
    lines.pop()

    # Input common mode outside the operating range
    outside = results["vcm"]
    lines += section(4, "Input common mode outside the operating range", (
        "The ac bench (benches/ac.sp, code 7, run folder vcm/spec/ac) runs with VCM at 0.7 and "
        "1.1 V, outside the range of 0.8 to 1.0 V that the specification gives. The "
        "specification's limits of 15 dB, 0.5 dB and 5 deg do not apply there."))
    header, units = ["corner"], [""]
    for vcm in VCM_OUTSIDE:
        header += [f"gain {vcm} V", f"imb {vcm} V", f"imb {vcm} V"]
        units += ["dB", "dB", "deg"]
    rows = []
    for name in names:
        row = [name]
        for vcm in VCM_OUTSIDE:
            values = outside[name][vcm]
            row += [f"{values['gain_db']:.2f}", f"{values['imb_db']:.3f}", f"{values['imb_deg']:.2f}"]
        rows.append(row)
    lines += table(header, units, rows)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    start = time.monotonic()
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    names = [corner["name"] for corner in corners]
    results = {"psrr": {}, "overload": {}, "iref": {}, "vcm": {}}

    try:
        out = simulate("main", ["psrr", "overload"], names)
        for corner in corners:
            name, own = corner["name"], {"vcm": corner["params"]["vcm"]}
            results["psrr"][name] = read_run(out / "spec" / "psrr" / name, corner, PSRR_FIGURES, own)
            check_codes(name, results["psrr"][name])
            results["overload"][name] = read_run(out / "spec" / "overload" / name, corner,
                                                 OVERLOAD_FIGURES, own)

        for corner in corners:
            name, vcm = corner["name"], f"{corner['params']['vcm']:.1f}"
            out = simulate(f"iref_{name}", ["ac"], [name],
                           [f"iref={','.join(IREFS)}", f"vcm={vcm}"])
            results["iref"][name] = {
                iref: read_run(out / "spec" / "ac" / f"{name}_iref_{iref}_vcm_{vcm}", corner,
                               AC_FIGURES, {"iref": iref, "vcm": vcm})
                for iref in IREFS}

        out = simulate("vcm", ["ac"], names, [f"vcm={','.join(VCM_OUTSIDE)}"])
        for corner in corners:
            name = corner["name"]
            results["vcm"][name] = {
                vcm: read_run(out / "spec" / "ac" / f"{name}_vcm_{vcm}", corner,
                              AC_FIGURES, {"vcm": vcm})
                for vcm in VCM_OUTSIDE}
    except (RunError, OSError, KeyError, ValueError) as error:
        print(f"user_records: {error}", file=sys.stderr)
        return 1

    elapsed = time.monotonic() - start
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(record(corners, results, elapsed))
    print(f"user_records: wrote {RECORD.relative_to(ROOT)} in {elapsed / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
