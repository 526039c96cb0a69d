# ==============================================================================
# crossings.py : block and whole-circuit runs at the range crossings
# ==============================================================================

import argparse
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from measure import BrokenInput, read_table                      # noqa: E402
from measure.enable import (EDGE_S, LOW_SHARE, HIGH_SHARE,       # noqa: E402
                            WrongStimulus, edges, parse_phases)
from measure.envelope import envelope, settle_time, window      # noqa: E402
from measure.pins import NotLow, floating_pins                   # noqa: E402
from measure.release import releases                             # noqa: E402
from measure.settling import (NotSettled, excursion, far_nodes,  # noqa: E402
                              final_level, settling)
from measure.steps import staircase                              # noqa: E402
from measure.tone import tone_gain                               # noqa: E402
from measure.wakeup import (GAIN_BAND_DB, IDLE_BAND_V, NoFigure,  # noqa: E402
                            supply_reference, wakeup)
from runlog import table, wrap                                   # noqa: E402
from spicerun import (Corner, RunError, check_temperature,       # noqa: E402
                      deck, device_tables, limits_corners, run)

LIMITS  = ROOT / "signoff" / "ifvga.limits.toml"
PROJECT = ROOT / "signoff" / "ifvga.toml"
BENCHES = ROOT / "benches"
BUILD   = ROOT / "build" / "crossings"
RECORD  = ROOT / "runs" / "crossings.txt"

MAX_WORKERS = 4
VCM_ENDS    = (0.8, 1.0)
IREF_ENDS   = ("9u", "11u")

TONE_HZ       = 50e6
PERIOD        = 1 / TONE_HZ
TOLERANCE     = 1e-3
FINAL_WINDOW  = 0.5e-6
SETTLE_MAX_US = 5.0
FAR_MV        = 5.0
PIN_LOW_V     = 0.1
DAC_DROP_PCT  = 10.0

# Targets of the lean DAC that no row states ("IF variable-gain amplifier:
# architecture", Section 6.5).
IBD_KICK_MV  = 1.5
PULL_DOWN_NA = 200.0

STEP_TIME    = 1e-6
STEP_STOP    = 13e-6
STEPS        = ((0, 7), (7, 0), (3, 4))
RAMPS        = (("10n", 10e-9),)
RAMP_SETTLE  = 12e-6
SUPPLY_RAMPS = (("10n", 10e-9), ("1u", 1e-6), ("100u", 100e-6))

# Crossings of the specification's ranges. The first two move the supply to
# the other end for a process and temperature, the others swap the passives
# against the transistors at both temperatures.
CROSSINGS = (
    Corner("ss_cold_1v98",   "ss", -40, 1.98, "high", "high"),
    Corner("ff_hot_1v62",    "ff",  85, 1.62, "low",  "low"),
    Corner("ss_cold_rclow",  "ss", -40, 1.62, "low",  "low"),
    Corner("ss_hot_rclow",   "ss",  85, 1.62, "low",  "low"),
    Corner("ff_cold_rchigh", "ff", -40, 1.98, "high", "high"),
    Corner("ff_hot_rchigh",  "ff",  85, 1.98, "high", "high"),
)

TRANSIENT_CORNERS = ("tt", "ss_cold")

# The DAC bench's holds in order. Steps 0 to 13 move one unit, step 14 moves
# three at once (0 to 3) and step 15 goes from 3 to 4 with the pins 5 ns apart,
# through code 0.
DAC_CODES    = (0, 1, 2, 3, 4, 5, 6, 7, 6, 5, 4, 3, 2, 1, 0, 3, 4)
DAC_ONE_CODE = 14
DAC_TAILS    = (0.2, 0.5)

SKEWED      = ((0, 7), (7, 0), (3, 4))
SKEW        = 1e-9
STAIR_CODES = (0, 1, 2, 3, 4, 5, 6, 7, 6, 5, 4, 3, 2, 1, 0)
STAIR_FIRST = 1e-6
STAIR_HOLD  = 0.5e-6

WAKE_CODES  = (0, 7)
EN_RISE     = 2e-6
EN_EDGES    = (("1n", 1e-9), ("1u", 1e-6))
EN_PULSES   = (("20n", 20e-9), ("200n", 200e-9))
EN_TOGGLES  = (("1M", 1e-6, 5), ("100k", 10e-6, 2))
EN_CHANGES  = ((7, 0), (0, 7))
WAKE_AFTER  = 6e-6
SAVE_FROM_V = 1.3
SETTLED     = 1e-6
OPEN_AFTER  = 5e-6
OFF_GAIN_DB = -20.0

# The whole circuit runs on the schematic core, so it takes the top cell's
# estimate of the core's own wiring as well.
WHOLE = {"core_wiring": 1}

AC_FIGURES  = ("gain_db", "fh_mhz", "imb_db", "imb_deg", "zin_kohm")
DAC_VALUES  = tuple(f"itail_hold{step}_code{code}_ua" for step, code in enumerate(DAC_CODES)) \
    + tuple(f"ibd_move_step{step}_mv" for step in range(len(DAC_CODES) - 1))
BIAS_VALUES = ("en_10u_v", "en_30u_v", "vdd1_5n_v", "vdd3_50u_v", "block_off_na", "codes_na",
               "leg_na", "off_total_na", "pulldown_na", "release_us",
               "open1_max_v", "open2_max_v", "open3_max_v")
NODES = ("voutp", "voutn", "idle", "follow", "tail", "nb", "pb", "ibd")

# The preset switch, its inverter and the two switches of FOLLOW's load in the
# loop block work as switches, so they have no saturation margin to keep.
LOOP_SWITCHES = ("xpresetn", "xpresetp", "xinvn", "xinvp", "xcslowsw", "xcslowrst")
ROWS  = [f"ac.{name}" for name in AC_FIGURES] + [
    "idd.idd_max_ma", "tran.gain_db", "staircase.step_dip_db", "staircase.step_settle_us",
    "powerdown.power_down_ua", "pins.pin_release_us", "wakeup.wakeup_us", "startup.startup_us"]


# ------------------------------------------------------------------------------
# Specification limits
# ------------------------------------------------------------------------------

@dataclass
class Limit:
    name:    str
    low:     float = None
    high:    float = None
    corners: tuple = None

    def missed(self, value, corner):
        if self.corners is not None and corner not in self.corners:
            return None
        if self.low is not None and value < self.low:
            return f"{self.name} {value:.4g} below {self.low:g}"
        if self.high is not None and value > self.high:
            return f"{self.name} {value:.4g} above {self.high:g}"
        return None


def spec_limits():
    """The binding rows and the project's own rows by figure, without the mismatch rows."""
    rows = []
    for path in (LIMITS, PROJECT):
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    limits = {}
    for row in rows:
        if row.get("samples") or row.get("stretch"):
            continue
        figure = row["figure"]
        if figure in limits and row.get("corners") is not None:
            continue
        limits[figure] = Limit(name=row["name"], low=row.get("min"), high=row.get("max"),
                               corners=tuple(row["corners"]) if "corners" in row else None)
    missing = [name for name in ROWS if name not in limits]
    if missing:
        raise RunError(f"{LIMITS} and {PROJECT}: no row for {', '.join(missing)}")
    return limits


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

@dataclass
class Job:
    group:    str
    bench:    Path
    corner:   Corner
    params:   dict
    labels:   dict
    figures:  object
    required: tuple = ()
    cost:     float = 1.0
    folder:   Path = None
    depends:  object = None
    derive:   object = None


@dataclass
class Outcome:
    job:      Job
    values:   dict = field(default_factory=dict)
    figures:  dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    error:    str = None
    seconds:  float = 0.0


def folder_name(corner, labels):
    parts = [corner.name] + [f"{key}{value}" for key, value in labels.items() if key != "corner"]
    return "_".join(str(part).replace(" ", "").replace(",", "").replace("->", "to")
                    for part in parts)


def block_jobs():
    """Block runs, chained at each crossing so that every block sees its neighbours' levels.

    The core takes the DAC's code 0 and code 7 currents with the tail at its
    lower level, and the OTA takes the core's output common modes at those
    codes.
    """
    jobs = []
    for corner in CROSSINGS:
        dacs = {}
        for tail in DAC_TAILS:
            dacs[tail] = Job("dac", BENCHES / "blocks" / "dac.sp", corner, {"vtail": tail},
                             {"corner": corner.name, "tail": tail}, dac_figures, DAC_VALUES,
                             cost=2)
        jobs += dacs.values()
        jobs.append(Job("bias", BENCHES / "blocks" / "bias.sp", corner, {},
                        {"corner": corner.name}, bias_figures, BIAS_VALUES, cost=2))
        for vcm in VCM_ENDS:
            labels = {"corner": corner.name, "vcm": vcm}
            core = Job("core", BENCHES / "blocks" / "core.sp", corner, {"vcm": vcm}, dict(labels),
                       core_figures, ("gain_db", "fh_mhz", "follower_gain", "c7_outp", "c0_outp"),
                       cost=1.5, depends=dacs[min(DAC_TAILS)], derive=tail_currents)
            loop = Job("loop", BENCHES / "blocks" / "loop.sp", corner, {"vcm": vcm}, dict(labels),
                       loop_figures, ("c7_gm_us", "c0_gm_us"),
                       depends=core, derive=output_levels)
            jobs += [core, loop]
    return jobs


def hold_name(step):
    return f"itail_hold{step}_code{DAC_CODES[step]}_ua"


def tail_currents(values):
    return {"itail7": f"{1e-6 * values[hold_name(7)]:.6g}",
            "itail0": f"{1e-6 * values[hold_name(0)]:.6g}"}


def output_levels(values):
    return {"vout7": f"{values['c7_outp']:.6g}", "vout0": f"{values['c0_outp']:.6g}"}


def whole_jobs(corners):
    jobs = []
    for corner in corners:
        for vcm in VCM_ENDS:
            for iref in IREF_ENDS:
                labels = {"corner": corner.name, "vcm": vcm, "iref": iref}
                params = {**WHOLE, "vcm": vcm, "iref": iref}
                jobs.append(Job("ac", BENCHES / "ac.sp", corner, params, labels,
                                ac_figures, AC_FIGURES + ("offset_mv",)))
                jobs.append(Job("idd", BENCHES / "idd.sp", corner, params, labels,
                                idd_figures, ("idd_max_ma",), cost=3))
    return jobs


def transient_jobs(corners):
    """Code steps and start-up at two corners, open code pins at every corner."""
    jobs = []
    for corner in corners:
        for vcm in VCM_ENDS:
            for name, seconds in SUPPLY_RAMPS:
                params = {**WHOLE, "vcm": vcm, "ramp": name, "tstop": f"{seconds + 2e-6:g}"}
                jobs.append(Job("floating", BENCHES / "floating.sp", corner, params,
                                {"corner": corner.name, "vcm": vcm, "ramp": name},
                                floating_figures, cost=3))
        if corner.name not in TRANSIENT_CORNERS:
            continue
        for vcm in VCM_ENDS:
            for start, end in STEPS:
                params = {**WHOLE, "vcm": vcm, "code_from": start, "code_to": end,
                          "tstep": STEP_TIME, "tstop": STEP_STOP}
                jobs.append(Job("steps", BENCHES / "steps.sp", corner, params,
                                {"corner": corner.name, "vcm": vcm, "step": f"{start}->{end}"},
                                step_figures, tuple(f"dc_{node}" for node in NODES),
                                cost=20))
            for name, seconds in RAMPS:
                params = {**WHOLE, "vcm": vcm, "ramp": name, "settle": f"{RAMP_SETTLE:g}"}
                jobs.append(Job("ramps", BENCHES / "ramp.sp", corner, params,
                                {"corner": corner.name, "vcm": vcm, "ramp": name},
                                ramp_figures, tuple(f"dc_{node}" for node in NODES),
                                cost=20 + 1.5e6 * seconds))
    return jobs


def skewed_jobs(corners):
    """Code steps with the three pins changing 1 ns apart, in either order."""
    jobs = []
    for corner in corners:
        if corner.name != "tt":
            continue
        for start, end in SKEWED:
            for order in (1, -1):
                params = {**WHOLE, "code_from": start, "code_to": end, "tstep": STEP_TIME,
                          "tstop": STEP_STOP, "skew": SKEW, "order": order}
                labels = {"corner": corner.name, "step": f"{start}->{end}",
                          "first": "CODE0" if order == 1 else "CODE2"}
                jobs.append(Job("skewed", BENCHES / "steps.sp", corner, params, labels,
                                step_figures, tuple(f"dc_{node}" for node in NODES), cost=20))
    return jobs


def wake_job(corner, case, code, params, cost):
    return Job("wake", BENCHES / "enable.sp", corner, {**WHOLE, **params},
               {"corner": corner.name, "case": case, "code": code}, wake_figures, cost=cost)


def ramp_save(seconds, corner):
    """Start of the saved waveform on a supply ramp, 1 us before VDD reaches SAVE_FROM_V.

    The supply-ready detector trips above that level, so PRESET's release is
    always inside the saved waveform.
    """
    return max(0.0, seconds * SAVE_FROM_V / corner.vdd - 1e-6)


def enable_jobs(corners):
    """Staircase, power-down, pin release, the EN and supply sequences and open EN, every corner."""
    jobs = []
    for corner in corners:
        labels = {"corner": corner.name}
        jobs.append(Job("staircase", BENCHES / "staircase.sp", corner, dict(WHOLE), dict(labels),
                        staircase_figures, cost=10))
        jobs.append(Job("off", BENCHES / "powerdown.sp", corner, dict(WHOLE), dict(labels),
                        off_figures, ("power_down_ua", "vdd_ua", "pins_ua", "iref_mv",
                                      "outp_mv", "outn_mv", "iref_forced_ua")))
        jobs.append(Job("pins", BENCHES / "pins.sp", corner, dict(WHOLE), dict(labels),
                        pin_figures, cost=3))

        for code in WAKE_CODES:
            same = {"code_off": code, "code_on": code}
            for name, edge in EN_EDGES:
                params = {**same, "en_rise": EN_RISE, "en_edge": edge,
                          "tstop": EN_RISE + WAKE_AFTER}
                jobs.append(wake_job(corner, f"EN edge {name}", code, params, 6))
            for name, width in EN_PULSES:
                until = EN_RISE + 2 * width
                params = {**same, "en_rise": EN_RISE, "en_period": 2 * width, "en_until": until,
                          "tstop": until + WAKE_AFTER}
                jobs.append(wake_job(corner, f"EN pulse {name}", code, params, 6))
            for name, period, count in EN_TOGGLES:
                until = EN_RISE + count * period
                params = {**same, "en_rise": EN_RISE, "en_period": period, "en_until": until,
                          "tstop": until + WAKE_AFTER}
                jobs.append(wake_job(corner, f"EN toggling {name}", code, params,
                                     6 + 0.5e6 * until))
            for name, seconds in SUPPLY_RAMPS:
                params = {**same, "ramp": name, "en_mode": 1, "tstop": seconds + WAKE_AFTER,
                          "tsave": ramp_save(seconds, corner)}
                jobs.append(wake_job(corner, f"supply ramp {name}, EN tied", code, params,
                                     6 + 1.5e6 * seconds))

        for before, after in EN_CHANGES:
            params = {"en_rise": EN_RISE, "en_edge": 1e-9, "code_off": before, "code_on": after,
                      "tstop": EN_RISE + WAKE_AFTER}
            jobs.append(wake_job(corner, f"code {before} to {after} while off", after, params, 6))

        for name, seconds in SUPPLY_RAMPS:
            params = {**WHOLE, "ramp": name, "en_mode": 2, "code_off": 7, "code_on": 7,
                      "tstop": seconds + OPEN_AFTER}
            jobs.append(Job("float", BENCHES / "enable.sp", corner, params,
                            {**labels, "ramp": name}, float_figures, cost=4 + 1.5e6 * seconds))
    return jobs


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def margins(devices):
    """vds less vdsat in mV for every device."""
    return {path: 1e3 * (values["vds"] - values["vdsat"]) for path, values in devices.items()}


def worst(found):
    device = min(found, key=found.get)
    return found[device], device


def saturation(outcome, found, where):
    for device, margin in sorted(found.items()):
        if margin < 0:
            outcome.failures.append(f"{device} out of saturation {where}, "
                                    f"vds - vdsat = {margin:.0f} mV")


def core_figures(result, job, outcome, limits):
    values = result.values
    tables = device_tables(result.log, "xcore.")
    figures = {
        "gain_db":  values["gain_db"],
        "fh_mhz":   values["fh_mhz"],
        "follower": values["follower_gain"],
        "vout7":    values["c7_outp"],
        "vout0":    values["c0_outp"],
    }
    for code in (7, 0):
        found = margins(tables[f"code{code}"])
        figures[f"margin{code}"], figures[f"device{code}"] = worst(found)
        saturation(outcome, found, f"at code {code}")
    return figures


def loop_figures(result, job, outcome, limits):
    tables = device_tables(result.log, "xloop.")
    figures = {}
    for code in (7, 0):
        found = {device: margin for device, margin in margins(tables[f"code{code}"]).items()
                 if device not in LOOP_SWITCHES}
        vout = result.values[f"c{code}_vout"]
        gm = result.values[f"c{code}_gm_us"]
        figures[f"vout{code}"] = vout
        figures[f"gm{code}"] = gm
        figures[f"margin{code}"], figures[f"device{code}"] = worst(found)
        saturation(outcome, found, f"with the outputs at {vout:.3f} V (code {code})")
        if gm <= 0:
            outcome.failures.append(f"OTA Gm {gm:.3g} uS with the outputs at {vout:.3f} V, "
                                    f"so IDLE falls when OUTP rises")
    return figures


def bias_figures(result, job, outcome, limits):
    values = result.values
    vdd = job.corner.vdd

    # stimulus
    expected = (
        ("en_10u_v",   "EN at 10 us, driven low",  values["en_10u_v"] < LOW_SHARE * vdd),
        ("en_30u_v",   "EN at 30 us, driven high", values["en_30u_v"] > HIGH_SHARE * vdd),
        ("vdd1_5n_v",  "the 10 ns ramp half way",  abs(values["vdd1_5n_v"] / vdd - 0.5) < 0.05),
        ("vdd3_50u_v", "the 100 us ramp half way", abs(values["vdd3_50u_v"] / vdd - 0.5) < 0.05),
    )
    for name, what, right in expected:
        if not right:
            outcome.failures.append(f"stimulus not as the bench drives it: {what} "
                                    f"reads {values[name]:.3g} V")

    figures = {
        "off_na":      values["off_total_na"],
        "leg_na":      values["leg_na"],
        "en_pin_na":   values["pulldown_na"],
        "code_pin_na": values["codes_na"] / 3,
        "release_us":  values["release_us"],
    }
    for name, pin in (("en_pin_na", "EN"), ("code_pin_na", "each code pin")):
        if figures[name] > PULL_DOWN_NA:
            outcome.failures.append(f"pull-down of {figures[name]:.0f} nA from {pin} driven high, "
                                    f"above {PULL_DOWN_NA:g} nA")
    missed = limits["pins.pin_release_us"].missed(figures["release_us"], job.corner.name)
    if figures["release_us"] <= 0 or missed:
        outcome.failures.append(f"EN released from high reads low after "
                                f"{figures['release_us']:.3g} us ({missed or 'not after release'})")
    for index, (ramp, _) in enumerate(SUPPLY_RAMPS, 1):
        peak = values[f"open{index}_max_v"]
        figures[f"open_{ramp}_mv"] = 1e3 * peak
        if peak >= LOW_SHARE * vdd:
            outcome.failures.append(f"open EN reaches {peak:.3f} V on the {ramp} ramp, above "
                                    f"{LOW_SHARE:g} of the supply")
    return figures


def dac_figures(result, job, outcome, limits):
    values = result.values
    currents = [values[hold_name(step)] for step in range(len(DAC_CODES))]
    moves = [values[f"ibd_move_step{step}_mv"] for step in range(len(DAC_CODES) - 1)]
    figures = {"c0_ua": currents[0], "c7_ua": currents[7]}

    # one-code steps, up and back down
    changes = []
    for step in range(DAC_ONE_CODE):
        before, after = DAC_CODES[step], DAC_CODES[step + 1]
        changes.append((currents[step + 1] - currents[step]) * np.sign(after - before))
    smallest = int(np.argmin(changes))
    figures["step_ua"] = changes[smallest]
    if changes[smallest] <= 0:
        outcome.failures.append(f"tail current does not follow the code from "
                                f"{DAC_CODES[smallest]} to {DAC_CODES[smallest + 1]}")

    largest = int(np.argmax(moves[:DAC_ONE_CODE]))
    figures["kick_mv"] = moves[largest]
    figures["kick_step"] = f"{DAC_CODES[largest]}->{DAC_CODES[largest + 1]}"
    if figures["kick_mv"] > IBD_KICK_MV:
        outcome.failures.append(f"IBD moves {figures['kick_mv']:.2f} mV on the step from code "
                                f"{DAC_CODES[largest]} to {DAC_CODES[largest + 1]}, above "
                                f"{IBD_KICK_MV:g} mV")
    figures["skew_mv"] = max(moves[DAC_ONE_CODE:])
    return figures


def compare_tails(outcomes):
    """Code 7's current with the tail low against that with the tail high, at each crossing."""
    found = {(outcome.job.corner.name, outcome.job.labels["tail"]): outcome
             for outcome in outcomes if outcome.job.group == "dac"}
    for corner in CROSSINGS:
        low = found.get((corner.name, min(DAC_TAILS)))
        high = found.get((corner.name, max(DAC_TAILS)))
        if low is None or high is None or "c7_ua" not in low.figures or "c7_ua" not in high.figures:
            continue
        drop = 100 * (1 - low.figures["c7_ua"] / high.figures["c7_ua"])
        low.figures["drop_pct"] = drop
        if drop > DAC_DROP_PCT:
            low.failures.append(f"units out of saturation with the tail at {min(DAC_TAILS):g} V, "
                                f"code 7 current {drop:.1f}% below that at {max(DAC_TAILS):g} V")


# ------------------------------------------------------------------------------
# Whole-circuit figures
# ------------------------------------------------------------------------------

def ac_figures(result, job, outcome, limits):
    figures = {name: result.values[name] for name in AC_FIGURES + ("offset_mv",)}
    for name in AC_FIGURES:
        missed = limits[f"ac.{name}"].missed(figures[name], job.corner.name)
        if missed:
            outcome.failures.append(missed)
    return figures


def idd_figures(result, job, outcome, limits):
    figures = {"idd_max_ma": result.values["idd_max_ma"]}
    missed = limits["idd.idd_max_ma"].missed(figures["idd_max_ma"], job.corner.name)
    if missed:
        outcome.failures.append(missed)
    return figures


def settled_run(result, table, step, outcome, what):
    """Figures common to the code-step and ramp transients, IDLE settling last."""
    columns = read_table(result.folder / table, ("time", "vin") + NODES)
    time, vin = columns[0], columns[1]
    nodes = dict(zip(NODES, columns[2:]))
    difference = nodes["voutp"] - nodes["voutn"]
    targets = {node: result.values[f"dc_{node}"] for node in NODES}

    figures = {}
    worst_value, worst_at = excursion(time, difference, step, PERIOD, FINAL_WINDOW)
    figures["excursion_mv"] = 1e3 * worst_value
    figures["excursion_us"] = 1e6 * worst_at
    figures["offset_mv"] = 1e3 * final_level(time, difference, FINAL_WINDOW)
    figures["gain_db"] = tone_gain(time, vin, difference, TONE_HZ,
                                   time[-1] - 2 * FINAL_WINDOW).gain_db

    after = time >= step
    figures["ibd_dip_mv"] = 1e3 * max(0.0, targets["ibd"] - float(np.min(nodes["ibd"][after])))

    ends = {node: final_level(time, nodes[node], FINAL_WINDOW) for node in NODES}
    far = far_nodes(ends, targets, 1e-3 * FAR_MV)
    figures["far"] = ",".join(name for name, _ in far) or "none"
    for name, difference_v in far:
        outcome.failures.append(f"{name} ends {1e3 * difference_v:+.1f} mV from the "
                                f"operating point it should reach")

    try:
        idle = settling(time, nodes["idle"], step, TOLERANCE, PERIOD, FINAL_WINDOW,
                        final=targets["idle"])
        figures["settle_us"] = 1e6 * idle.settle_s
        figures["idle_v"] = idle.final
    except NotSettled as reason:
        outcome.failures.append(f"IDLE not settled {what} by the end: {reason}")
    return figures


def step_figures(result, job, outcome, limits):
    figures = settled_run(result, "steps.txt", STEP_TIME, outcome, "after the step")
    if figures.get("settle_us", 0) > SETTLE_MAX_US:
        outcome.failures.append(f"IDLE settles in {figures['settle_us']:.2f} us, "
                                f"above {SETTLE_MAX_US:g} us")
    return figures


def floating_figures(result, job, outcome, limits):
    time, supply, *pins = read_table(result.folder / "floating.txt",
                                     ("time", "vdd", "code2", "code1", "code0"))
    try:
        pin = floating_pins(time, supply, dict(zip(("code2", "code1", "code0"), pins)), PIN_LOW_V)
    except NotLow as reason:
        outcome.failures.append(f"code pins not low at the end: {reason}")
        return {}
    if pin.peak_v >= LOW_SHARE * job.corner.vdd:
        outcome.failures.append(f"open {pin.peak_pin} reaches {pin.peak_v:.3f} V at "
                                f"{1e6 * pin.peak_at:.3g} us, above {LOW_SHARE:g} of the supply")
    return {"peak_v": pin.peak_v, "pin": pin.peak_pin, "peak_us": 1e6 * pin.peak_at,
            "supply_v": pin.supply_v, "low_us": 1e6 * pin.low_after}


def ramp_figures(result, job, outcome, limits):
    ramp_end = dict(RAMPS)[job.params["ramp"]]
    figures = settled_run(result, "ramp.txt", ramp_end, outcome, "after the ramp")
    missed = limits["tran.gain_db"].missed(figures["gain_db"], job.corner.name)
    if missed:
        outcome.failures.append(f"tone gain after start-up: {missed}")
    return figures


def staircase_figures(result, job, outcome, limits):
    time, vin, voutp, voutn, ibd = read_table(result.folder / "staircase.txt",
                                              ("time", "vin", "voutp", "voutn", "ibd"))
    steps = staircase(time, vin, voutp - voutn, ibd, TONE_HZ, STAIR_FIRST, STAIR_HOLD,
                      STAIR_CODES, 0.2e-6)
    for index, move in enumerate(steps.moves_v):
        if 1e3 * move > IBD_KICK_MV:
            outcome.failures.append(f"IBD moves {1e3 * move:.2f} mV on the step "
                                    f"{STAIR_CODES[index]} to {STAIR_CODES[index + 1]}, above "
                                    f"{IBD_KICK_MV:g} mV")
    figures = {"dip_db": steps.dip_db, "settle_us": 1e6 * steps.settle_s,
               "ibd_mv": 1e3 * steps.ibd_move_v,
               "ibd_steps": " ".join(f"{1e3 * move:.1f}" for move in steps.moves_v)}
    for name, row, step in (("dip_db", "staircase.step_dip_db", steps.dip_step),
                            ("settle_us", "staircase.step_settle_us", steps.settle_step)):
        missed = limits[row].missed(figures[name], job.corner.name)
        if missed:
            outcome.failures.append(f"{missed} on the step {STAIR_CODES[step]} to "
                                    f"{STAIR_CODES[step + 1]}")
    return figures


def off_figures(result, job, outcome, limits):
    names = ("power_down_ua", "vdd_ua", "pins_ua", "iref_mv", "outp_mv", "outn_mv", "iref_forced_ua")
    figures = {name: result.values[name] for name in names}
    missed = limits["powerdown.power_down_ua"].missed(figures["power_down_ua"], job.corner.name)
    if missed:
        outcome.failures.append(f"{missed} uA with EN low")
    return figures


PIN_COLUMNS = ("time", "supply", "code2", "code1", "code0", "enable", "oe_code", "oe_en")
PIN_EN      = ("low", "high")


def pin_figures(result, job, outcome, limits):
    columns = dict(zip(PIN_COLUMNS, read_table(result.folder / "pins.txt", PIN_COLUMNS)))
    pins = {name: columns[name] for name in ("code2", "code1", "code0")}
    found = releases(columns["time"], columns["supply"], pins, columns["enable"],
                     columns["oe_code"], columns["oe_en"], PIN_EN)
    limit = limits["pins.pin_release_us"]

    figures = {}
    for case in PIN_EN + ("released",):
        chosen = [release for release in found if release.en == case]
        stuck = [release for release in chosen if release.fall_s is None]
        name = "en" if case == "released" else f"en_{case}"
        for release in stuck:
            outcome.failures.append(f"{release.pin.upper()} released from high "
                                    f"{'' if case == 'released' else f'with EN {case} '}at "
                                    f"{1e6 * release.at:.4g} us is still at {release.left_v:.3f} V "
                                    f"at {1e6 * release.finish:.4g} us")
        if stuck:
            figures[f"{name}_us"] = float("inf")
            figures[f"{name}_pin"] = stuck[0].pin.upper()
            continue
        slowest = max(chosen, key=lambda release: release.fall_s)
        figures[f"{name}_us"] = 1e6 * slowest.fall_s
        figures[f"{name}_pin"] = slowest.pin.upper()
        missed = limit.missed(figures[f"{name}_us"], job.corner.name)
        if missed:
            outcome.failures.append(f"{slowest.pin.upper()} released from high "
                                    f"{'' if case == 'released' else f'with EN {case} '}reads "
                                    f"low after {figures[f'{name}_us']:.2f} us: {missed}")
    return figures


ENABLE_COLUMNS = ("time", "vin", "voutp", "voutn", "idle", "supply", "enable", "preset", "isupply")


def enable_table(result):
    return dict(zip(ENABLE_COLUMNS, read_table(result.folder / "enable.txt", ENABLE_COLUMNS)))


def en_edges(result, job, table):
    """EN's edges in the run, checked against the levels that the deck wrote for it.

    A slow EN edge is allowed to stay between the levels for its own length.
    """
    path = result.folder / "en_phases.txt"
    try:
        phases = parse_phases(path.read_text())
    except OSError as error:
        raise BrokenInput(f"{path}: {error.strerror}") from None
    longest = max(EDGE_S, float(job.params.get("en_edge", 0)))
    return edges(table["time"], table["supply"], table["enable"], phases, "EN", longest)


def preset_release(table):
    """PRESET's last fall through half the supply, or None where it never falls."""
    high = np.flatnonzero(table["preset"] > table["supply"] / 2)
    if len(high) == 0 or high[-1] == len(table["time"]) - 1:
        return None
    return float(table["time"][high[-1] + 1])


def wake_figures(result, job, outcome, limits):
    table = enable_table(result)
    try:
        found = en_edges(result, job, table)
    except WrongStimulus as reason:
        outcome.failures.append(f"EN is not the waveform that the deck drives: {reason}")
        return {}

    # reference from the run: the supply reaching 1.62 V, or EN's last rise
    tied = job.params.get("en_mode") == 1
    rising = [at for at, up in found if up]
    if tied:
        reference = supply_reference(table["time"], table["supply"])
        limit = limits["startup.startup_us"]
    elif rising:
        reference = rising[-1]
        limit = limits["wakeup.wakeup_us"]
    else:
        raise BrokenInput("EN never rises in the run")

    figures = {"reference_us": 1e6 * reference}
    released = preset_release(table)
    if released is not None:
        figures["release_us"] = 1e6 * (released - reference)
        figures["release_v"] = float(np.interp(released, table["time"], table["supply"]))
    vout = table["voutp"] - table["voutn"]
    try:
        wake = wakeup(table["time"], table["vin"], vout, table["idle"], TONE_HZ, reference, SETTLED)
    except NoFigure as reason:
        outcome.failures.append(f"no wake-up time: {reason}")
        return figures
    figures.update({"wake_us": 1e6 * wake.wake_s, "gain_us": 1e6 * wake.gain_s,
                    "idle_us": 1e6 * wake.idle_s, "gain_db": wake.gain_db, "idle_v": wake.idle_v})
    missed = limit.missed(figures["wake_us"], job.corner.name)
    if missed:
        outcome.failures.append(f"wakes in {figures['wake_us']:.2f} us (gain "
                                f"{figures['gain_us']:.2f} us, IDLE {figures['idle_us']:.2f} us): "
                                f"{missed}")

    # every earlier high phase of a toggling EN
    if not job.labels["case"].startswith("EN toggling"):
        return figures
    curve = envelope(table["time"], table["vin"], vout, table["idle"], TONE_HZ, rising[0])
    longest = 0.0
    for (start, up), (end, _) in zip(found, found[1:]):
        if not up or not len(window(curve, start, end)):
            continue
        gain = settle_time(curve, curve.gain_db, wake.gain_db, GAIN_BAND_DB, start, end)
        level = settle_time(curve, curve.level, wake.idle_v, IDLE_BAND_V, start, end)
        longest = max(longest, gain, level)

        # only a phase longer than the limit is judged
        missed = limit.missed(1e6 * max(gain, level), job.corner.name)
        if 1e6 * (end - start) > limit.high and missed:
            outcome.failures.append(f"the high phase from {1e6 * start:.3f} us wakes in "
                                    f"{1e6 * max(gain, level):.2f} us: {missed}")
    figures["phase_us"] = 1e6 * longest
    return figures


def float_figures(result, job, outcome, limits):
    table = enable_table(result)
    late = table["time"] >= table["time"][-1] - SETTLED
    peak = int(np.argmax(table["enable"]))
    figures = {
        "en_max_v":     float(table["enable"][peak]),
        "en_max_us":    1e6 * float(table["time"][peak]),
        "supply_v":     float(table["supply"][peak]),
        "preset_min_v": float(np.min(table["preset"][late])),
        "isupply_ua":   1e6 * float(np.mean(table["isupply"][late])),
        "gain_db":      tone_gain(table["time"], table["vin"], table["voutp"] - table["voutn"],
                                  TONE_HZ, table["time"][-1] - SETTLED).gain_db,
    }
    try:
        en_edges(result, job, table)
    except WrongStimulus as reason:
        outcome.failures.append(f"open EN does not stay low: {reason}")
    if figures["en_max_v"] >= LOW_SHARE * job.corner.vdd:
        outcome.failures.append(f"open EN reaches {figures['en_max_v']:.3f} V at "
                                f"{figures['en_max_us']:.3g} us, above {LOW_SHARE:g} of the "
                                f"supply")
    if figures["preset_min_v"] < job.corner.vdd / 2 or figures["gain_db"] > OFF_GAIN_DB:
        outcome.failures.append(f"the IP woke with EN open (PRESET {figures['preset_min_v']:.2f} V, "
                                f"gain {figures['gain_db']:.1f} dB)")
    return figures


def compare_codes(outcomes):
    """A code changed while off must wake into the gain of that code woken directly."""
    direct = {(outcome.job.corner.name, outcome.job.labels["code"]): outcome.figures.get("gain_db")
              for outcome in outcomes
              if outcome.job.group == "wake" and outcome.job.labels["case"] == "EN edge 1n"}
    for outcome in outcomes:
        if outcome.job.group != "wake" or "while off" not in outcome.job.labels["case"]:
            continue
        gain = outcome.figures.get("gain_db")
        reference = direct.get((outcome.job.corner.name, outcome.job.labels["code"]))
        if gain is None or reference is None:
            continue
        outcome.figures["direct_db"] = reference
        if abs(gain - reference) > 0.1:
            outcome.failures.append(f"wakes at {gain:.2f} dB against {reference:.2f} dB "
                                    f"for code {outcome.job.labels['code']} woken directly")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def execute(job, limits, futures):
    outcome = Outcome(job=job)
    params = dict(job.params)
    if job.depends is not None:
        source = futures[id(job.depends)].result()
        if source.error or not source.values:
            outcome.error = f"not run, because its {source.job.group} run failed"
            return outcome
        params.update(job.derive(source.values))

    start = time.monotonic()
    try:
        text = deck(job.bench, job.corner, params)
        result = run(job.folder, text, job.required)
        check_temperature(result, job.corner)
        outcome.values = result.values
        outcome.figures = job.figures(result, job, outcome, limits)
    except (RunError, BrokenInput) as error:
        outcome.error = str(error)
    except Exception as error:
        outcome.error = f"{type(error).__name__}: {error}"
    outcome.seconds = time.monotonic() - start
    return outcome


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def cell(figures, name, form):
    if name not in figures:
        return "-"
    value = figures[name]
    return form.format(value) if form and not isinstance(value, str) else str(value)


def status(outcome):
    if outcome.error:
        return "crashed"
    return "fail" if outcome.failures else "pass"


SECTIONS = (
    ("core", "Core block",
     "The core bench feeds the tail pin with the DAC's code 7 and code 0 currents at the same crossing "
     f"(tail at {min(DAC_TAILS):g} V) and takes NB and PB from the bias block. The gain is "
     "that of the pair alone, with IDLE AC-grounded through 3 pF, and the follower column is the "
     "magnitude of FOLLOW over IN at 50 MHz. The output common mode and the margin (vds less vdsat "
     "of the core's worst device) are given at codes 7 and 0.",
     (("corner", "", "labels", None), ("vcm", "V", "labels", "{:.1f}"),
      ("gain_db", "dB", "figures", "{:.2f}"), ("fh_mhz", "MHz", "figures", "{:.0f}"),
      ("follower", "", "figures", "{:.3f}"),
      ("vout7", "V", "figures", "{:.3f}"), ("vout0", "V", "figures", "{:.3f}"),
      ("margin7", "mV", "figures", "{:.0f}"), ("device7", "", "figures", None),
      ("margin0", "mV", "figures", "{:.0f}"), ("device0", "", "figures", None))),
    ("loop", "Bias-loop OTA",
     "The OTA runs with both inputs at the core's output common mode of codes 7 and 0 at the same "
     "crossing and VCM, and IDLE held at VCM. Gm is positive when IDLE rises with OUTP, and each "
     "margin is that of the OTA's worst device, leaving out the preset switch and its inverter.",
     (("corner", "", "labels", None), ("vcm", "V", "labels", "{:.1f}"),
      ("vout7", "V", "figures", "{:.3f}"), ("gm7", "uS", "figures", "{:.2f}"),
      ("margin7", "mV", "figures", "{:.0f}"), ("device7", "", "figures", None),
      ("vout0", "V", "figures", "{:.3f}"), ("gm0", "uS", "figures", "{:.2f}"),
      ("margin0", "mV", "figures", "{:.0f}"), ("device0", "", "figures", None))),
    ("bias", "Bias block",
     "The bias block bench holds EN low to 20 us, drives it high to 40 us and then lets it go. "
     "Off is the current of the block and of the three code-pin pull-downs, copied from the PDN "
     "leg with their pins at VDD, while EN is low, and leg the current of the shared leg. The pin "
     "columns give the pull-down current from EN driven high and from each code pin, and release "
     "the time from EN's driver letting go to EN below a third of the supply. The open columns "
     "give the highest voltage of an open EN on supply ramps of 10 ns, 1 us and 100 us. A "
     f"pull-down above {PULL_DOWN_NA:g} nA, a release slower than the row pin_release or an open EN "
     f"above {LOW_SHARE:g} of the supply counts as a failure.",
     (("corner", "", "labels", None),
      ("off_na", "nA", "figures", "{:.1f}"), ("leg_na", "nA", "figures", "{:.1f}"),
      ("en_pin_na", "nA", "figures", "{:.1f}"), ("code_pin_na", "nA", "figures", "{:.1f}"),
      ("release_us", "us", "figures", "{:.3f}"), ("open_10n_mv", "mV", "figures", "{:.1f}"),
      ("open_1u_mv", "mV", "figures", "{:.1f}"), ("open_100u_mv", "mV", "figures", "{:.1f}"))),
    ("dac", "Tail DAC",
     "The DAC bench holds TAIL at the level given behind 300 ohm and steps the code one code at a "
     "time from 0 to 7 and back, then from 0 to 3 with every pin at once, and from 3 to 4 with the "
     "pins 5 ns apart through code 0. The currents are those of codes 0 and 7, and step the "
     "smallest change of the tail current on a one-code step, taken in the direction of the code. "
     "Drop is the fall of the code 7 current from the higher tail level to the lower one, and above "
     f"{DAC_DROP_PCT:g}% counts as the units leaving saturation. Kick is the largest move of IBD on a "
     f"one-code step, on the step given, and above {IBD_KICK_MV:g} mV counts as a failure. Skew is "
     "the largest move of IBD on the two steps that move several pins, which is not judged.",
     (("corner", "", "labels", None), ("tail", "V", "labels", "{:.2f}"),
      ("c0_ua", "uA", "figures", "{:.2f}"), ("c7_ua", "uA", "figures", "{:.1f}"),
      ("step_ua", "uA", "figures", "{:.2f}"), ("drop_pct", "%", "figures", "{:.1f}"),
      ("kick_mv", "mV", "figures", "{:.2f}"), ("kick_step", "", "figures", None),
      ("skew_mv", "mV", "figures", "{:.2f}"))),
    ("ac", "Whole circuit, small signal at the reference ends",
     "The ac bench runs at code 7 with the reference at 9 and 11 uA.",
     (("corner", "", "labels", None), ("vcm", "V", "labels", "{:.1f}"),
      ("iref", "A", "labels", None),
      ("gain_db", "dB", "figures", "{:.2f}"), ("fh_mhz", "MHz", "figures", "{:.1f}"),
      ("imb_db", "dB", "figures", "{:.3f}"), ("imb_deg", "deg", "figures", "{:.2f}"),
      ("zin_kohm", "kohm", "figures", "{:.2f}"), ("offset_mv", "mV", "figures", "{:+.2f}"))),
    ("idd", "Whole circuit, supply current at the reference ends",
     "The idd bench gives the largest supply current over the eight codes. Its limit binds at tt only.",
     (("corner", "", "labels", None), ("vcm", "V", "labels", "{:.1f}"),
      ("iref", "A", "labels", None), ("idd_max_ma", "mA", "figures", "{:.4f}"))),
    ("steps", "Code steps",
     "Each run steps the code with a 5 mV 50 MHz tone running. Settle is the time after the step at "
     "which the 20 ns mean of IDLE last left a 1 mV band about its operating point at the final "
     "code, and the excursion is the largest deviation of the 20 ns mean of OUTP - OUTN from its "
     "final level, at the time given. Offset and gain are taken over the last microsecond, and far "
     "lists nodes that end more than 5 mV from the operating point of the final code.",
     (("corner", "", "labels", None), ("vcm", "V", "labels", "{:.1f}"),
      ("step", "", "labels", None),
      ("settle_us", "us", "figures", "{:.3f}"), ("excursion_mv", "mV", "figures", "{:+.2f}"),
      ("excursion_us", "us", "figures", "{:.3f}"), ("offset_mv", "mV", "figures", "{:+.3f}"),
      ("idle_v", "V", "figures", "{:.4f}"), ("gain_db", "dB", "figures", "{:.2f}"),
      ("ibd_dip_mv", "mV", "figures", "{:.1f}"), ("far", "", "figures", None))),
    ("skewed", "Code steps with the pins 1 ns apart",
     "The steps of the previous section at tt with the three code pins changing 1 ns apart, CODE0 first "
     "or CODE2 first, so that the DAC passes through the codes between. The columns are those of "
     "the previous section, and the IBD dip is the largest fall of the DAC's bias line below its "
     "operating point after the first edge.",
     (("corner", "", "labels", None), ("step", "", "labels", None), ("first", "", "labels", None),
      ("settle_us", "us", "figures", "{:.3f}"), ("excursion_mv", "mV", "figures", "{:+.2f}"),
      ("gain_db", "dB", "figures", "{:.2f}"), ("ibd_dip_mv", "mV", "figures", "{:.1f}"),
      ("far", "", "figures", None))),
    ("staircase", "One-code steps",
     "The staircase bench steps the code one code at a time from 0 to 7 and back, each held "
     "0.5 us with the tone running. Dip and settle are the figures of the rows step_dip and "
     "step_settle over the whole staircase (measure/steps.py), judged against those rows' limits, "
     "and the IBD column gives the largest move of the DAC's bias line on each of the 14 steps in "
     f"order, in mV. More than {IBD_KICK_MV:g} mV on a step counts as a failure.",
     (("corner", "", "labels", None), ("dip_db", "dB", "figures", "{:.3f}"),
      ("settle_us", "us", "figures", "{:.3f}"), ("ibd_mv", "mV", "figures", "{:.2f}"),
      ("ibd_steps", "mV", "figures", None))),
    ("off", "Power-down",
     "The powerdown bench holds code 7 on the pins through their drivers, forces 10 uA into IREF "
     "from a supply of its own, and takes EN low. Currents are means over the last microsecond "
     "of a 6 us run, 5 us after EN fell. The total is the current into VDD and into every pin but "
     "IREF, judged against the row power_down_current at every corner, and the pin voltages are "
     "those of the IP while it is off.",
     (("corner", "", "labels", None), ("power_down_ua", "uA", "figures", "{:.3f}"),
      ("vdd_ua", "uA", "figures", "{:.3f}"), ("pins_ua", "uA", "figures", "{:.3f}"),
      ("iref_forced_ua", "uA", "figures", "{:.1f}"), ("iref_mv", "mV", "figures", "{:.1f}"),
      ("outp_mv", "mV", "figures", "{:.1f}"), ("outn_mv", "mV", "figures", "{:.1f}"))),
    ("pins", "Pins released from high",
     "The pins bench drives the three code pins high and lets them go with EN low, drives them "
     "high again and lets them go with EN high, and finally lets EN go from high (measure/release.py). "
     "Each time is from the driver letting go to the pin below a third of the supply, the slowest "
     "pin of the three with EN low and with EN high, and EN's own. A pin that is still high when "
     "its driver takes it again, or one slower than the row pin_release, counts as a failure.",
     (("corner", "", "labels", None),
      ("en_low_us", "us", "figures", "{:.3f}"), ("en_low_pin", "", "figures", None),
      ("en_high_us", "us", "figures", "{:.3f}"), ("en_high_pin", "", "figures", None),
      ("en_us", "us", "figures", "{:.3f}"))),
    ("wake", "Wake-up sequences",
     "The enable bench runs each case with the tone running, and its EN is checked against the "
     "levels that the deck writes for it (measure/enable.py), so a case whose EN is not what the "
     "deck drives fails and gives no figure. A 1 us EN edge may stay between the levels for its "
     "own length. The reference is taken from the run, as EN's last rise through half the supply, "
     "or the supply coming within 1 mV of 1.62 V where EN is tied to VDD. Wake is the time from the "
     "reference to the gain within 0.5 dB and IDLE within 1 mV of their levels over the last "
     "microsecond (measure/wakeup.py), and the longer of the two times given. A response that is "
     "already settled at the reference gives no figure and fails. Release is the time of PRESET's "
     "last fall from the reference, with the supply at that moment. A pulse holds EN high for the "
     "time given and then low for as long before it rises for good, and toggling runs five periods "
     "at 1 MHz or two at 100 kHz before EN stays high. Phase is the longest wake within the earlier "
     "high phases of a toggling EN, judged only where a phase lasts longer than the limit. A code "
     "changed while the IP is off must give the gain of that code woken directly (direct) within "
     "0.1 dB. A wake slower than the row wakeup, or the row startup where EN is tied, counts as a "
     "failure.",
     (("corner", "", "labels", None), ("case", "", "labels", None), ("code", "", "labels", None),
      ("reference_us", "us", "figures", "{:.3f}"), ("release_us", "us", "figures", "{:+.3f}"),
      ("release_v", "V", "figures", "{:.3f}"), ("wake_us", "us", "figures", "{:.3f}"),
      ("gain_us", "us", "figures", "{:.3f}"), ("idle_us", "us", "figures", "{:.3f}"),
      ("phase_us", "us", "figures", "{:.3f}"),
      ("gain_db", "dB", "figures", "{:.2f}"), ("direct_db", "dB", "figures", "{:.2f}"),
      ("idle_v", "V", "figures", "{:.4f}"))),
    ("float", "Open EN",
     "EN is left open while the supply and reference ramp, with code 7 on the pins and the tone "
     "running. The largest EN voltage is given with its time and the supply at that moment, and "
     f"EN must stay below {LOW_SHARE:g} of the supply throughout. The IP must stay off: PRESET high "
     "and the tone gain below -20 dB over the last microsecond. The supply current is a mean over "
     "that microsecond and holds the 10 uA reference, which the bench feeds from the same supply.",
     (("corner", "", "labels", None), ("ramp", "s", "labels", None),
      ("en_max_v", "V", "figures", "{:.3f}"), ("en_max_us", "us", "figures", "{:.3g}"),
      ("supply_v", "V", "figures", "{:.3f}"), ("preset_min_v", "V", "figures", "{:.3f}"),
      ("gain_db", "dB", "figures", "{:.1f}"), ("isupply_ua", "uA", "figures", "{:.3f}"))),
    ("floating", "Open code pins",
     "The code pins are left open while the supply ramps, with EN tied to VDD. Peak is the highest "
     "pin voltage, with the pin, the time and the supply at that moment, and low is when every pin "
     f"has stayed below 0.1 V. A pin above {LOW_SHARE:g} of the supply at any time counts as a "
     "failure.",
     (("corner", "", "labels", None), ("vcm", "V", "labels", "{:.1f}"),
      ("ramp", "s", "labels", None),
      ("peak_v", "V", "figures", "{:.3f}"), ("pin", "", "figures", None),
      ("peak_us", "us", "figures", "{:.3f}"), ("supply_v", "V", "figures", "{:.3f}"),
      ("low_us", "us", "figures", "{:.3f}"))),
    ("ramps", "Start-up from a supply ramp",
     "The supply, reference and code 7 pins ramp together with the tone running. Settle is the "
     "time after the end of the ramp at which the 20 ns mean of IDLE last left a 1 mV band about "
     "its operating point with the supply up. Offset and gain are taken over the last "
     "microsecond, and far lists nodes that end more than 5 mV from that operating point.",
     (("corner", "", "labels", None), ("vcm", "V", "labels", "{:.1f}"),
      ("ramp", "s", "labels", None),
      ("settle_us", "us", "figures", "{:.3f}"), ("idle_v", "V", "figures", "{:.4f}"),
      ("offset_mv", "mV", "figures", "{:+.3f}"), ("gain_db", "dB", "figures", "{:.2f}"),
      ("far", "", "figures", None))),
)


def crossing_rows():
    header = ["corner", "process", "temp", "vdd", "res", "cap"]
    units = ["", "", "C", "V", "", ""]
    rows = [[corner.name, corner.process, f"{corner.temp:g}", f"{corner.vdd:g}", corner.res, corner.cap]
            for corner in CROSSINGS]
    return table([header, units] + rows)


def record(outcomes, command, groups=None, quick=False):
    intro = (
        "Every figure is from the schematic with estimated wire loads. The block benches run at the "
        "crossings of the specification's ranges in the table below. The first two keep the passives "
        "of their process corner and move the supply to its other end, and the other four set the "
        "passives against the transistors. The whole-circuit benches run at the five corners of "
        f"{LIMITS.relative_to(ROOT)}. The small-signal and supply-current benches and the open code "
        f"pins run at both ends of VCM, and so do the code steps and the start-up from a supply ramp, "
        f"which run at {' and '.join(TRANSIENT_CORNERS)} alone. The staircase, power-down, pin "
        "release, the EN and supply sequences and the open EN run at every corner at its own VCM. "
        "Limits are those of the specification's rows and of the project's rows, and where no row "
        "states one, the targets of the lean DAC (\"IF variable-gain amplifier: architecture\", "
        "Section 6.5). The DAC, bias block and supply-current figures are the benches' own ngspice "
        "measurements, and those of the other transients come from the measurements under measure/. "
        "Each run gives its status (pass, fail or crashed), and every failure is listed in the last "
        "section."
    )
    lines = [f"# generated by {command}; do not edit", ""]
    lines += wrap(intro) + [""]
    if groups:
        lines += wrap("This record holds only the groups " + ", ".join(groups) + ", run by "
                      "scripts/crossings.py --write with those groups" + (
                          " and --quick, which leaves out the 100 us supply ramps and the 100 kHz "
                          "toggling of EN" if quick else "") + ". The others were not run for "
                      "it.") + [""]
    elif quick:
        lines += wrap("This record was run with --quick, which leaves out the 100 us supply ramps "
                      "and the 100 kHz toggling of EN.") + [""]
    lines += crossing_rows()

    number = 0
    for group, title, sentence, columns in SECTIONS:
        chosen = [outcome for outcome in outcomes if outcome.job.group == group]
        if not chosen:
            continue
        number += 1
        lines += ["", f"{number}. {title}", "=" * (len(title) + len(str(number)) + 2), ""]
        lines += wrap(sentence) + [""]
        header = [name for name, _, _, _ in columns] + ["status"]
        units = [unit for _, unit, _, _ in columns] + [""]
        rows = []
        for outcome in chosen:
            row = []
            for name, _, source, form in columns:
                values = outcome.job.labels if source == "labels" else outcome.figures
                row.append(cell(values, name, form))
            rows.append(row + [status(outcome)])
        lines += table([header, units] + rows)

    number += 1
    title = "Failures"
    lines += ["", f"{number}. {title}", "=" * (len(title) + len(str(number)) + 2), ""]
    failures = failure_lines(outcomes)
    lines += failures if failures else ["None."]
    return "\n".join(lines) + "\n"


def failure_lines(outcomes):
    lines = []
    for outcome in outcomes:
        where = outcome.job.group + " " + ", ".join(
            f"{key} {value}" if key != "corner" else str(value)
            for key, value in outcome.job.labels.items())
        if outcome.error:
            lines.append(f"- {where}: run crashed: {outcome.error}")
        for failure in outcome.failures:
            lines.append(f"- {where}: {failure}")
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py",
                                     description="Block and whole-circuit runs at the range crossings.")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS,
                        help=f"parallel ngspice runs, at most {MAX_WORKERS}")
    parser.add_argument("--quick", action="store_true",
                        help="leave out the 100 us supply ramps and the 100 kHz toggling of EN")
    parser.add_argument("--write", action="store_true",
                        help="with --group, write the record of those groups alone")
    parser.add_argument("--group", action="append",
                        help="run only this group (core, loop, bias, dac, ac, idd, steps, floating, "
                             "ramps, skewed, staircase, off, pins, wake, float); the record is then "
                             "printed, not written, unless --write is given")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    workers = max(1, min(args.workers, MAX_WORKERS))
    command = " ".join(["python3 scripts/crossings.py"] + argv)

    start = time.monotonic()
    try:
        corners = limits_corners(LIMITS)
        limits = spec_limits()
    except RunError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    jobs = (block_jobs() + whole_jobs(corners) + transient_jobs(corners) + skewed_jobs(corners)
            + enable_jobs(corners))
    if args.quick:
        jobs = [job for job in jobs if job.params.get("ramp") != "100u"
                and job.params.get("en_period") != 10e-6]
    if args.group:
        unknown = sorted(set(args.group) - {job.group for job in jobs})
        if unknown:
            print(f"crossings: no group {', '.join(unknown)}", file=sys.stderr)
            return 1
        wanted = {id(job) for job in jobs if job.group in args.group}
        for job in jobs:
            source = job.depends
            while id(job) in wanted and source is not None:
                wanted.add(id(source))
                source = source.depends
        jobs = [job for job in jobs if id(job) in wanted]
    for job in jobs:
        job.folder = BUILD / job.group / folder_name(job.corner, job.labels)

    # Longest runs first. A chained run waits in its worker for the run that it
    # depends on, which always leaves the queue before it, so no wait can block.
    order = sorted(range(len(jobs)), key=lambda index: -jobs[index].cost)
    outcomes = [None] * len(jobs)
    futures = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for index in order:
            futures[id(jobs[index])] = pool.submit(execute, jobs[index], limits, futures)
        for index in order:
            outcomes[index] = futures[id(jobs[index])].result()
            outcome = outcomes[index]
            print(f"crossings: {outcome.job.folder.relative_to(ROOT)} {status(outcome)} "
                  f"in {outcome.seconds:.1f} s", flush=True)

    compare_tails(outcomes)
    compare_codes(outcomes)
    text = record(outcomes, command, args.group if args.write else None, args.quick)
    cpu = sum(outcome.seconds for outcome in outcomes)
    if args.group and not args.write:
        print(text, end="")
    else:
        RECORD.parent.mkdir(parents=True, exist_ok=True)
        RECORD.write_text(text)
        print(f"crossings: wrote {RECORD.relative_to(ROOT)}")
    failed = sum(1 for outcome in outcomes if status(outcome) == "fail")
    crashed = sum(1 for outcome in outcomes if status(outcome) == "crashed")
    print(f"crossings: {len(jobs)} runs, {failed} with failures, {crashed} crashed, "
          f"{cpu:.0f} s of runs in {time.monotonic() - start:.0f} s on {workers} workers")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
