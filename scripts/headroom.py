# ==============================================================================
# headroom.py : operating-point headroom at every corner and VCM end
# ==============================================================================

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from runlog import table
from spicerun import RunError, check_temperature, deck, limits_corners, run

ROOT      = Path(__file__).resolve().parent.parent
LIMITS    = ROOT / "signoff" / "ifvga.limits.toml"
BENCH     = ROOT / "benches" / "headroom.sp"
BUILD     = ROOT / "build" / "headroom"
RECORD    = ROOT / "runs" / "headroom.txt"

VCM_ENDS  = (0.8, 1.0)
WORKERS   = 3
SPARE_MV  = 50.0

DAC_UNITS = ("unit0", "unit1", "unit2", "unit3",
             "unit4", "unit5", "unit6", "unit7")

REQUIRED = (
    ["c7_vdd", "c7_in", "c7_code2", "c7_code1", "c7_code0",
     "c7_tail", "c7_src9", "c7_follow", "c7_outp", "c7_outn", "c7_otatail"]
    + [f"c7_drain{unit}" for unit in range(1, len(DAC_UNITS))]
    + [f"c7_vdsat_{unit}" for unit in DAC_UNITS]
    + ["c7_vdsat_ib4", "c7_vdsat_m1", "c7_vdsat_m2", "c7_vdsat_m9",
       "c7_vdsat_xtail",
       "c7_gm_m1", "c7_gm_m3", "c7_gm_m4",
       "c7_gds_m1", "c7_gds_m2", "c7_gds_ib2n", "c7_gds_ib2p",
       "c7_id_m1", "c7_id_m2", "c7_id_ib2n", "c7_id_ib2p", "c7_isupply",
       "c0_vdd", "c0_code2", "c0_code1", "c0_code0", "c0_outp", "c0_outn",
       "c0_vdsat_ib2n", "c0_vdsat_ib2p",
       "c0_id_m1", "c0_id_m2", "c0_isupply"]
    + [f"{code}_{name}" for code in ("c7", "c0")
       for name in ("idle", "diode", "ota_tail", "vdsat_inp", "vdsat_inn",
                    "vdsat_mirn", "vdsat_otatail")]
)

MARGINS = ("tail", "s9", "m1", "m9", "ib2", "otatail", "ota7", "ota0")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def measure(job):
    corner, vcm, folder = job
    result = run(folder, deck(BENCH, corner, {"vcm": vcm}), REQUIRED)
    check_temperature(result, corner)
    check(result.values, corner, vcm, result.log)
    return result.values


def check(values, corner, vcm, log):
    vdd = corner.vdd
    for prefix in ("c7", "c0"):
        if abs(values[f"{prefix}_vdd"] - vdd) > 1e-6:
            raise RunError(f"{log}: {prefix}_vdd is not {vdd} V")
    if abs(values["c7_in"] - vcm) > 1e-3:
        raise RunError(f"{log}: input sits at {values['c7_in']} V, not {vcm} V")

    # every pin high at code 7, low at code 0
    for bit in ("code2", "code1", "code0"):
        if values[f"c7_{bit}"] < 0.9 * vdd or values[f"c0_{bit}"] > 0.1 * vdd:
            raise RunError(f"{log}: pin {bit} does not follow the code")


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def ota_margin(v, code):
    """Smallest margin of the OTA's devices at one code, in volts."""
    tail = v[f"{code}_ota_tail"]
    return min(v[f"{code}_diode"] - tail - v[f"{code}_vdsat_inp"],
               v[f"{code}_idle"] - tail - v[f"{code}_vdsat_inn"],
               v[f"{code}_vdd"] - v[f"{code}_idle"] - abs(v[f"{code}_vdsat_mirn"]),
               tail - v[f"{code}_vdsat_otatail"])


def unit_drain(v, index):
    """Unit 0 sits on TAIL, every other unit below its own switch."""
    return v["c7_tail"] if index == 0 else v[f"c7_drain{index}"]


def margins(v):
    tail = min(unit_drain(v, index) - v[f"c7_vdsat_{unit}"]
               for index, unit in enumerate(DAC_UNITS))
    m1_side = v["c7_outn"] - v["c7_tail"] - v["c7_vdsat_m1"]
    m2_side = v["c7_outp"] - v["c7_tail"] - v["c7_vdsat_m2"]
    ib2n    = v["c0_vdd"] - v["c0_outn"] - abs(v["c0_vdsat_ib2n"])
    ib2p    = v["c0_vdd"] - v["c0_outp"] - abs(v["c0_vdsat_ib2p"])
    gds_m   = (v["c7_gds_m1"] + v["c7_gds_ib2n"]) / v["c7_gm_m3"]
    gds_p   = (v["c7_gds_m2"] + v["c7_gds_ib2p"]) / v["c7_gm_m4"]
    return {
        "tail":    1e3 * tail,
        "s9":      1e3 * (v["c7_src9"] - v["c7_vdsat_ib4"]),
        "m1":      1e3 * min(m1_side, m2_side),
        "m9":      1e3 * (v["c7_follow"] - v["c7_src9"] - v["c7_vdsat_m9"]),
        "ib2":     1e3 * min(ib2n, ib2p),
        "otatail": 1e3 * (v["c7_otatail"] - v["c7_vdsat_xtail"]),
        "ota7":    1e3 * ota_margin(v, "c7"),
        "ota0":    1e3 * ota_margin(v, "c0"),
        "idle7":   1e3 * (v["c7_idle"] - v["c7_in"]),
        "idle0":   1e3 * (v["c0_idle"] - v["c7_in"]),
        "gm1/gm3": v["c7_gm_m1"] / v["c7_gm_m3"],
        "gds/gm":  max(gds_m, gds_p),
        "itail7":  1e6 * (abs(v["c7_id_m1"]) + abs(v["c7_id_m2"])),
        "itail0":  1e6 * (abs(v["c0_id_m1"]) + abs(v["c0_id_m2"])),
        "i(ib2)":  1e6 * abs(v["c7_id_ib2n"]),
        "idd":     1e6 * v["c7_isupply"],
    }


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

COLUMNS = (
    ("corner",  "",   None),
    ("vcm",     "V",  "{:.1f}"),
    ("tail",    "mV", "{:.0f}"),
    ("s9",      "mV", "{:.0f}"),
    ("m1",      "mV", "{:.0f}"),
    ("m9",      "mV", "{:.0f}"),
    ("ib2",     "mV", "{:.0f}"),
    ("otatail", "mV", "{:.0f}"),
    ("ota7",    "mV", "{:.0f}"),
    ("ota0",    "mV", "{:.0f}"),
    ("idle7",   "mV", "{:+.1f}"),
    ("idle0",   "mV", "{:+.1f}"),
    ("gm1/gm3", "",   "{:.2f}"),
    ("gds/gm",  "",   "{:.3f}"),
    ("itail7",  "uA", "{:.1f}"),
    ("itail0",  "uA", "{:.1f}"),
    ("i(ib2)",  "uA", "{:.1f}"),
    ("idd",     "uA", "{:.1f}"),
    ("under",   "",   None),
)


def record(rows):
    cells = [[name for name, _, _ in COLUMNS],
             [unit for _, unit, _ in COLUMNS]]
    cells[1][-1] = "50 mV"
    for corner, vcm, figures in rows:
        low = [name for name in MARGINS if figures[name] < SPARE_MV]
        row = [corner, COLUMNS[1][2].format(vcm)]
        row += [form.format(figures[name]) for name, _, form in COLUMNS[2:-1]]
        row.append(",".join(low) if low else "none")
        cells.append(row)

    lines = [
        "# generated by scripts/headroom.py (make headroom); do not edit",
        "# Margins are the available voltage less the vdsat of the named "
        "device, in mV, from the schematic with estimated wire loads; each "
        "needs 50 mV of spare. All at code 7 except ib2 and itail0 at code 0; "
        "tail is the smallest margin of the DAC's units, each at its own drain "
        "below its switch (unit 0 at TAIL); ota7 and ota0 are the smallest "
        "margin of the bias loop's OTA devices at codes 7 and 0, and idle7 and idle0 are IDLE less IN there; "
        "gds/gm is gds of M1 or M2 plus gds of IB2 over gm of the M3 or M4 "
        "diode on the same output, the larger side.",
        "",
    ]
    lines += table(cells)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    start = time.monotonic()
    if RECORD.exists():
        RECORD.unlink()

    try:
        corners = limits_corners(LIMITS)
    except RunError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    jobs = [(corner, vcm, BUILD / f"{corner.name}_vcm{vcm:.1f}")
            for corner in corners for vcm in VCM_ENDS]

    failures = []
    rows = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(measure, job) for job in jobs]
        for (corner, vcm, _), future in zip(jobs, futures):
            try:
                rows.append((corner.name, vcm, margins(future.result())))
            except (RunError, ZeroDivisionError) as error:
                failures.append(f"{corner.name} vcm {vcm:.1f}: {error}")

    if failures:
        for failure in failures:
            print("headroom: " + failure, file=sys.stderr)
        return 1

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(record(rows))
    print(RECORD.read_text(), end="")
    print(f"headroom: {len(jobs)} runs in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
