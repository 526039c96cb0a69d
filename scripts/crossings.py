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
from runlog import table, wrap

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from measure import BrokenInput, read_table                      # noqa: E402
from measure.pins import NotLow, floating_pins                   # noqa: E402
from measure.settling import (NotSettled, excursion, far_nodes,  # noqa: E402
                              final_level, settling)
from measure.envelope import envelope, settle_time, window      # noqa: E402
from measure.steps import staircase                              # noqa: E402
from measure.tone import tone_gain                               # noqa: E402
from measure.wakeup import (GAIN_BAND_DB, IDLE_BAND_V, NoFigure, # noqa: E402
                            wakeup)
from spicerun import (Corner, RunError, check_temperature,       # noqa: E402
                      deck, device_tables, limits_corners, run)

LIMITS  = ROOT / "signoff" / "ifvga.limits.toml"
BENCHES = ROOT / "benches"
BUILD   = ROOT / "build" / "crossings"
RECORD  = ROOT / "runs" / "crossings.txt"

MAX_WORKERS = 6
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

STEP_TIME  = 1e-6
STEP_STOP  = 13e-6
STEPS      = ((0, 7), (7, 0), (3, 4))
RAMPS      = (("10n", 10e-9),)
FLOATS     = (("10n", 10e-9), ("1u", 1e-6), ("100u", 100e-6))
RAMP_SETTLE = 12e-6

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

SKEWED      = ((0, 7), (7, 0), (3, 4))
SKEW        = 1e-9
STAIR_CODES = (0, 1, 2, 3, 4, 5, 6, 7, 6, 5, 4, 3, 2, 1, 0)
STAIR_FIRST = 1e-6
STAIR_HOLD  = 0.5e-6

WAKE_MAX_US  = 3.0
EN_RISE      = 2e-6
EN_EDGES     = (("1n", 1e-9), ("1u", 1e-6))
EN_RAMPS     = (("10n", 10e-9), ("1u", 1e-6), ("100u", 100e-6))
EN_TOGGLE_CODES = (0,)
EN_TOGGLES   = (("100k", 10e-6, 2), ("1M", 1e-6, 5))
EN_CHANGES   = ((7, 0), (0, 7))
READY_V      = 1.62
SLOW_RAMP    = 10e-6

# The sequences run where FOLLOW settles slowest and the wake-up row is
# worst (ss_cold).
ENABLE_CORNERS = ("ss_cold",)
OFF_GAIN_DB  = -20.0
OFF_UA       = 1.0

# The whole circuit runs on the schematic core, so it takes the top cell's
# estimate of the core's own wiring as well.
WHOLE = {"core_wiring": 1}

AC_FIGURES = ("gain_db", "fh_mhz", "imb_db", "imb_deg", "zin_kohm")
DAC_VALUES = tuple(f"itail_c{code}_mv{level}" for level in (200, 500) for code in range(8)) + tuple(
    f"iota_c{code}" for code in range(8)) + ("ipin_code2", "ipin_code1", "ipin_code0")
BIAS_VALUES = ("nb_v", "pb_v", "ibd_ua", "en_high_ua", "iref_off_mv", "release_us",
               "ramp1_release_us", "ramp2_release_us", "ramp3_release_us")
NODES = ("voutp", "voutn", "idle", "follow", "tail", "nb", "pb", "ibd")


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
    """The binding rows of the limits file by figure, without the mismatch rows."""
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    limits = {}
    for row in rows:
        if row.get("samples") or row.get("stretch"):
            continue
        figure = row["figure"]
        if figure in limits and row.get("corners") is not None:
            continue
        limits[figure] = Limit(name=row["name"], low=row.get("min"), high=row.get("max"),
                               corners=tuple(row["corners"]) if "corners" in row else None)
    wanted = [f"ac.{name}" for name in AC_FIGURES] + ["idd.idd_max_ma", "tran.gain_db"]
    missing = [name for name in wanted if name not in limits]
    if missing:
        raise RunError(f"{LIMITS}: no row for {', '.join(missing)}")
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
    return "_".join(str(part).replace(" ", "").replace("->", "to") for part in parts)


def block_jobs():
    """Block runs, chained at each crossing so that every block sees its neighbours' levels.

    The core takes the DAC's code 0 and code 7 currents, and the OTA takes the
    core's output common modes at those codes.
    """
    jobs = []
    for corner in CROSSINGS:
        dac = Job("dac", BENCHES / "blocks" / "dac.sp", corner, {}, {"corner": corner.name},
                  dac_figures, DAC_VALUES, cost=25)
        jobs.append(dac)
        jobs.append(Job("bias", BENCHES / "blocks" / "bias.sp", corner, {},
                        {"corner": corner.name}, bias_figures, BIAS_VALUES, cost=10))
        for vcm in VCM_ENDS:
            labels = {"corner": corner.name, "vcm": vcm}
            core = Job("core", BENCHES / "blocks" / "core.sp", corner, {"vcm": vcm}, dict(labels),
                       core_figures, ("gain_db", "fh_mhz", "follower_gain", "c7_outp", "c0_outp"),
                       cost=1.5, depends=dac, derive=tail_currents)
            loop = Job("loop", BENCHES / "blocks" / "loop.sp", corner, {"vcm": vcm}, dict(labels),
                       loop_figures, ("c7_gm_us", "c0_gm_us"),
                       depends=core, derive=output_levels)
            jobs += [core, loop]
    return jobs


def tail_currents(values):
    return {"itail7": f"{1e-6 * values['itail_c7_mv200']:.6g}", "itail0": f"{1e-6 * values['itail_c0_mv200']:.6g}"}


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
    jobs = []
    for corner in corners:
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
            for name, seconds in FLOATS:
                params = {**WHOLE, "vcm": vcm, "ramp": name, "tstop": f"{seconds + 2e-6:g}"}
                jobs.append(Job("floating", BENCHES / "floating.sp", corner, params,
                                {"corner": corner.name, "vcm": vcm, "ramp": name},
                                floating_figures, cost=3))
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


def enable_jobs(corners):
    """Staircase and power-down at every corner, the EN and supply sequences at three."""
    jobs = []
    for corner in corners:
        labels = {"corner": corner.name}
        jobs.append(Job("staircase", BENCHES / "staircase.sp", corner, dict(WHOLE), dict(labels),
                        staircase_figures, cost=10))
        jobs.append(Job("off", BENCHES / "powerdown.sp", corner, dict(WHOLE), dict(labels),
                        off_figures, ("power_down_ua", "vdd_ua", "pins_ua", "iref_mv",
                                      "outp_mv", "outn_mv", "iref_forced_ua")))
        if corner.name not in ENABLE_CORNERS:
            continue
        for code in (0, 7):
            for name, edge in EN_EDGES:
                params = {**WHOLE, "en_rise": EN_RISE, "en_edge": edge, "code_off": code,
                          "code_on": code, "tstop": EN_RISE + 6e-6}
                jobs.append(Job("wake", BENCHES / "enable.sp", corner, params,
                                {**labels, "case": f"EN edge {name}", "code": code},
                                wake_figures, cost=6))
            for name, seconds in EN_RAMPS:
                params = {**WHOLE, "ramp": name, "en_mode": 1, "code_off": code, "code_on": code,
                          "tstop": seconds + 6e-6, "tsave": max(0.0, seconds - 1e-6)}
                if seconds > SLOW_RAMP:
                    params.update({"tone": 0, "step": "2n"})
                jobs.append(Job("wake", BENCHES / "enable.sp", corner, params,
                                {**labels, "case": f"supply ramp {name}, EN tied", "code": code},
                                wake_figures, cost=6 + 1.5e6 * seconds))
            for name, period, count in EN_TOGGLES if code in EN_TOGGLE_CODES else ():
                until = EN_RISE + count * period
                params = {**WHOLE, "en_rise": EN_RISE, "en_period": period, "en_until": until,
                          "code_off": code, "code_on": code, "tstop": until + 6e-6}
                jobs.append(Job("wake", BENCHES / "enable.sp", corner, params,
                                {**labels, "case": f"EN toggling {name}", "code": code},
                                wake_figures, cost=6 + 0.5e6 * until))
        for before, after in EN_CHANGES:
            params = {**WHOLE, "en_rise": EN_RISE, "en_edge": 1e-9, "code_off": before,
                      "code_on": after, "tstop": EN_RISE + 6e-6}
            jobs.append(Job("wake", BENCHES / "enable.sp", corner, params,
                            {**labels, "case": f"code {before} to {after} while off", "code": after},
                            wake_figures, cost=6))
        params = {**WHOLE, "ramp": "1u", "en_mode": 2, "code_off": 7, "code_on": 7, "tstop": 6e-6}
        jobs.append(Job("float", BENCHES / "enable.sp", corner, params,
                        {**labels, "case": "EN open, supply ramp 1u"}, float_figures, cost=4))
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
        found = margins(tables[f"code{code}"])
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
    figures = {name: result.values[name] for name in BIAS_VALUES}
    if figures["release_us"] <= 0:
        outcome.failures.append("PRESET does not release after EN rises")
    return figures


def dac_figures(result, job, outcome, limits):
    values = result.values
    figures = {}
    for level in (200, 500):
        currents = [values[f"itail_c{code}_mv{level}"] for code in range(8)]
        figures[f"c0_{level}"] = currents[0]
        figures[f"c7_{level}"] = currents[7]
        steps = [after - before for before, after in zip(currents, currents[1:])]
        figures[f"step_{level}"] = min(steps)
        if min(steps) <= 0:
            code = steps.index(min(steps))
            outcome.failures.append(f"tail current falls from code {code} to {code + 1} "
                                    f"with the tail at {level} mV")
    figures["drop_pct"] = 100 * (1 - figures["c7_200"] / figures["c7_500"])
    if figures["drop_pct"] > DAC_DROP_PCT:
        outcome.failures.append(f"units out of saturation with the tail at 200 mV, code 7 "
                                f"current {figures['drop_pct']:.1f}% below that at 500 mV")
    moves = [value for name, value in values.items()
             if name.startswith("vbias_move_") and name.endswith("_mv200")]
    if not moves:
        raise BrokenInput("no vbias_move figures in the DAC run")
    figures["move_mv"] = max(moves)
    if figures["move_mv"] > 4:
        outcome.failures.append(f"IBD moves {figures['move_mv']:.2f} mV on a one-code step")
    figures["ota_ratio"] = values["iota_c0"] / values["iota_c7"]
    figures["ipin_ua"] = max(values[f"ipin_code{bit}"] for bit in (2, 1, 0))
    return figures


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
    if pin.peak_v > pin.supply_v:
        outcome.failures.append(f"floating {pin.peak_pin} reaches {pin.peak_v:.2f} V "
                                f"while the supply is at {pin.supply_v:.2f} V")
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
    rows = []
    for index, (dip, settle, move) in enumerate(zip(steps.dips_db, steps.settles_s, steps.moves_v)):
        rows.append(f"{STAIR_CODES[index]}->{STAIR_CODES[index + 1]}")
        if move > 4e-3:
            outcome.failures.append(f"IBD moves {1e3 * move:.1f} mV on the step "
                                    f"{STAIR_CODES[index]} to {STAIR_CODES[index + 1]}")
    return {"dip_db": steps.dip_db, "settle_us": 1e6 * steps.settle_s,
            "ibd_mv": 1e3 * steps.ibd_move_v,
            "ibd_steps": " ".join(f"{1e3 * move:.1f}" for move in steps.moves_v)}


def off_figures(result, job, outcome, limits):
    names = ("power_down_ua", "vdd_ua", "pins_ua", "iref_mv", "outp_mv", "outn_mv", "iref_forced_ua")
    figures = {name: result.values[name] for name in names}
    if job.corner.name == "tt" and figures["power_down_ua"] > OFF_UA:
        outcome.failures.append(f"{figures['power_down_ua']:.3g} uA with EN low, above {OFF_UA:g} uA")
    return figures


ENABLE_COLUMNS = ("time", "vin", "voutp", "voutn", "idle", "supply", "enable", "preset", "isupply")


def enable_table(result):
    return dict(zip(ENABLE_COLUMNS, read_table(result.folder / "enable.txt", ENABLE_COLUMNS)))


def wake_reference(job, table):
    """The instant a wake is timed from: EN's last rise, or the supply reaching 1.62 V."""
    params = job.params
    if params.get("en_mode") == 1:
        ready = min(READY_V, job.corner.vdd) * (1 - 1e-4)
        reached = np.flatnonzero(table["supply"] >= ready)
        if len(reached) == 0:
            raise BrokenInput(f"the supply never reaches {ready:.3f} V")
        return float(table["time"][reached[0]])
    rise = params.get("en_until") if params.get("en_period") else params["en_rise"]
    return rise + params.get("en_edge", 1e-9) / 2


def wake_figures(result, job, outcome, limits):
    table = enable_table(result)
    reference = wake_reference(job, table)
    vout = table["voutp"] - table["voutn"]

    # a slow ramp without the tone: IDLE alone
    if job.params.get("tone") == 0:
        try:
            idle = settling(table["time"], table["idle"], reference, TOLERANCE, PERIOD, FINAL_WINDOW)
        except NotSettled as reason:
            outcome.failures.append(f"IDLE not settled after the supply reached 1.62 V: {reason}")
            return {}
        figures = {"wake_us": 1e6 * idle.settle_s, "idle_v": idle.final}
        if figures["wake_us"] > WAKE_MAX_US:
            outcome.failures.append(f"IDLE settles in {figures['wake_us']:.2f} us, above {WAKE_MAX_US:g} us")
        return figures
    try:
        wake = wakeup(table["time"], table["vin"], vout, table["idle"], TONE_HZ, reference, 1e-6)
    except NoFigure as reason:
        outcome.failures.append(f"no wake-up: {reason}")
        return {}
    figures = {"wake_us": 1e6 * wake.wake_s, "gain_db": wake.gain_db, "idle_v": wake.idle_v}
    if figures["wake_us"] > WAKE_MAX_US:
        outcome.failures.append(f"wakes in {figures['wake_us']:.2f} us, above {WAKE_MAX_US:g} us")

    # every earlier high phase of a toggling EN
    period = job.params.get("en_period")
    if period:
        curve = envelope(table["time"], table["vin"], vout, table["idle"], TONE_HZ,
                         job.params["en_rise"])
        edges = job.params["en_rise"] + period * np.arange(round((job.params["en_until"] -
                                                                   job.params["en_rise"]) / period))
        worst = 0.0
        for edge in edges:
            end = edge + period / 2
            if not len(window(curve, edge, end)):
                continue
            gain = settle_time(curve, curve.gain_db, wake.gain_db, GAIN_BAND_DB, edge, end)
            idle = settle_time(curve, curve.level, wake.idle_v, IDLE_BAND_V, edge, end)
            worst = max(worst, gain, idle)
        figures["phase_us"] = 1e6 * worst
        if period / 2 > WAKE_MAX_US * 1e-6 and worst > WAKE_MAX_US * 1e-6:
            outcome.failures.append(f"a wake within the toggling takes {1e6 * worst:.2f} us")
    return figures


def float_figures(result, job, outcome, limits):
    table = enable_table(result)
    late = table["time"] >= table["time"][-1] - 1e-6
    figures = {
        "isupply_ua": 1e6 * float(np.mean(table["isupply"][late])),
        "en_max_v": float(np.max(table["enable"])),
        "preset_min_v": float(np.min(table["preset"][late])),
        "gain_db": tone_gain(table["time"], table["vin"], table["voutp"] - table["voutn"], TONE_HZ,
                             table["time"][-1] - 1e-6).gain_db,
    }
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
    return form.format(value) if form else str(value)


def status(outcome):
    if outcome.error:
        return "crashed"
    return "fail" if outcome.failures else "pass"


SECTIONS = (
    ("core", "Core block",
     "The core bench feeds the tail pin with the DAC's code 7 and code 0 currents at the same crossing "
     "(tail at 200 mV) and takes NB and PB from the bias block. The gain is "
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
     "margin is that of the OTA's worst device.",
     (("corner", "", "labels", None), ("vcm", "V", "labels", "{:.1f}"),
      ("vout7", "V", "figures", "{:.3f}"), ("gm7", "uS", "figures", "{:.2f}"),
      ("margin7", "mV", "figures", "{:.0f}"), ("device7", "", "figures", None),
      ("vout0", "V", "figures", "{:.3f}"), ("gm0", "uS", "figures", "{:.2f}"),
      ("margin0", "mV", "figures", "{:.0f}"), ("device0", "", "figures", None))),
    ("bias", "Bias block",
     "The bias block bench runs from a 10 uA reference with IBD into the DAC at code 0. It gives "
     "the bias lines with EN high, the current from a driven EN pin, the IREF pin with EN low, the "
     "release of PRESET after EN rises, and its release after supply ramps of 10 ns, 1 us and "
     "100 us with EN tied to VDD (ramp1 to ramp3, from the end of the ramp).",
     (("corner", "", "labels", None),
      ("nb_v", "V", "figures", "{:.3f}"), ("pb_v", "V", "figures", "{:.3f}"),
      ("ibd_ua", "uA", "figures", "{:.2f}"), ("en_high_ua", "uA", "figures", "{:.3f}"),
      ("iref_off_mv", "mV", "figures", "{:.1f}"), ("release_us", "us", "figures", "{:.2f}"),
      ("ramp1_release_us", "us", "figures", "{:.2f}"), ("ramp2_release_us", "us", "figures", "{:.2f}"),
      ("ramp3_release_us", "us", "figures", "{:.2f}"))),
    ("dac", "Tail DAC",
     "The DAC bench holds the tail at 200 and 500 mV and steps the code one code at a time from 0 "
     f"to 7 and back. Drop is the fall of the code 7 current from 500 to 200 mV, and above "
     f"{DAC_DROP_PCT:g}% counts as the units leaving saturation. Move is the largest move of the "
     "bias line IBD on a one-code step (more than 4 mV counts as a failure), the OTA column the "
     "OTAB current at code 0 over that at code 7, and pin the current from a code pin driven high.",
     (("corner", "", "labels", None),
      ("c0_200", "uA", "figures", "{:.2f}"), ("c7_200", "uA", "figures", "{:.1f}"),
      ("c7_500", "uA", "figures", "{:.1f}"), ("step_200", "uA", "figures", "{:.2f}"),
      ("drop_pct", "%", "figures", "{:.1f}"), ("move_mv", "mV", "figures", "{:.2f}"),
      ("ota_ratio", "", "figures", "{:.2f}"), ("ipin_ua", "uA", "figures", "{:.3f}"))),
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
     "0.5 us with the tone running, on the schematic with the core's wiring estimate. Dip and "
     "settle are the rows step_dip and step_settle of the whole staircase (measure/steps.py), and "
     "the IBD column gives the largest move of the DAC's bias line on each of the 14 steps in "
     "order, in mV. More than 4 mV on a step counts as a failure.",
     (("corner", "", "labels", None), ("dip_db", "dB", "figures", "{:.3f}"),
      ("settle_us", "us", "figures", "{:.3f}"), ("ibd_mv", "mV", "figures", "{:.2f}"),
      ("ibd_steps", "mV", "figures", None))),
    ("off", "Power-down",
     "The powerdown bench holds code 7 on the pins through their drivers, forces 10 uA into IREF "
     "from a supply of its own, and takes EN low. Currents are means over the last microsecond "
     "of a 6 us run, 5 us after EN fell. The total is the current into VDD and into every pin but "
     "IREF, whose limit of 1 uA binds at tt only, and the pin voltages are those of the IP while "
     "it is off.",
     (("corner", "", "labels", None), ("power_down_ua", "uA", "figures", "{:.3f}"),
      ("vdd_ua", "uA", "figures", "{:.3f}"), ("pins_ua", "uA", "figures", "{:.3f}"),
      ("iref_forced_ua", "uA", "figures", "{:.1f}"), ("iref_mv", "mV", "figures", "{:.1f}"),
      ("outp_mv", "mV", "figures", "{:.1f}"), ("outn_mv", "mV", "figures", "{:.1f}"))),
    ("wake", "Wake-up sequences",
     "The enable bench runs each case with the tone running. Wake is the time from EN's last "
     "rising edge (its midpoint), or from the supply reaching 1.62 V where EN is tied to VDD, to "
     "the gain within 0.5 dB and IDLE within 1 mV of their levels over the last microsecond "
     "(measure/wakeup.py). The 100 us ramp runs without the tone, and its wake is IDLE's alone "
     "(the 20 ns mean within 1 mV of its final level, measure/settling.py). Phase is the longest wake within the high phases of a toggling EN, "
     "judged only where a phase lasts longer than 3 us. A code changed while the IP is off must "
     "give the gain of that code woken directly (direct) within 0.1 dB. A wake over 3 us counts "
     "as a failure.",
     (("corner", "", "labels", None), ("case", "", "labels", None), ("code", "", "labels", None),
      ("wake_us", "us", "figures", "{:.3f}"), ("phase_us", "us", "figures", "{:.3f}"),
      ("gain_db", "dB", "figures", "{:.2f}"), ("direct_db", "dB", "figures", "{:.2f}"),
      ("idle_v", "V", "figures", "{:.4f}"))),
    ("float", "Open EN",
     "EN is left open while the supply and reference ramp in 1 us, with code 7 on the pins. The IP "
     "must stay off: PRESET high and the tone gain below -20 dB over the last microsecond. The supply "
     "current is a mean over that microsecond and holds the 10 uA reference, which the bench "
     "feeds from the same supply.",
     (("corner", "", "labels", None), ("isupply_ua", "uA", "figures", "{:.3f}"),
      ("en_max_v", "V", "figures", "{:.3f}"), ("preset_min_v", "V", "figures", "{:.3f}"),
      ("gain_db", "dB", "figures", "{:.1f}"))),
    ("floating", "Floating code pins",
     "The code pins are left open while the supply ramps. Peak is the highest pin voltage, with "
     "the pin, the time and the supply at that moment, and low is when every pin has stayed below "
     "0.1 V.",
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


def record(outcomes, groups=None, quick=False):
    intro = (
        "Every figure is from the schematic with estimated wire loads. The block benches run at the "
        "crossings of the specification's ranges in the table below. The first two keep the passives "
        "of their process corner and move the supply to its other end, and the other four set the "
        "passives against the transistors. The whole-circuit benches run at the five corners of "
        f"{LIMITS.relative_to(ROOT)}, and the code steps, floating pins and ramps at "
        f"{' and '.join(TRANSIENT_CORNERS)}, all at both ends of VCM. The DAC and supply-current "
        "figures are the benches' own ngspice measurements, and those of the other transients come "
        "from measure/settling.py, measure/pins.py and measure/tone.py. Each run gives its status "
        "(pass, fail or crashed), and every failure is listed in the last section."
    )
    lines = ["# generated by scripts/crossings.py (make crossings); do not edit", ""]
    lines += wrap(intro) + [""]
    if groups:
        lines += wrap("This record holds only the groups " + ", ".join(groups) + ", run by "
                      "scripts/crossings.py --write with those groups" + (
                          " and --quick, which leaves out the 100 us supply ramp and the 100 kHz "
                          "toggling of EN" if quick else "") + ". The others were not run for "
                      "it.") + [""]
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
                        help="leave out the 100 us supply ramp and the 100 kHz toggling of EN")
    parser.add_argument("--write", action="store_true",
                        help="with --group, write the record of those groups alone")
    parser.add_argument("--group", action="append",
                        help="run only this group (core, loop, bias, dac, ac, idd, steps, floating, "
                             "ramps, skewed, staircase, off, wake, float); the record is then "
                             "printed, not written, unless --write is given")
    args = parser.parse_args(argv)
    workers = max(1, min(args.workers, MAX_WORKERS))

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

    compare_codes(outcomes)
    text = record(outcomes, args.group if args.write else None, args.quick)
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
