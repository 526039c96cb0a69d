# ==============================================================================
# spice.py : corner headers, ngspice runs and record tables
# ==============================================================================

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PROCESSES = ("tt", "ss", "ff")
PASSIVES  = {"typical": "nom", "high": "high", "low": "low"}

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

TIMEOUT_S = 1800

VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
TEMP_LINE  = re.compile(r"Doing analysis at TEMP = (\S+)")

# Messages of ngspice that end a run, on stdout or stderr. ngspice keeps going
# after most of them and exits 0, so the log is read line by line.
FATAL = re.compile(
    r"^\s*Error\b"
    r"|no such command"
    r"|failed!"
    r"|checkvalid"
    r"|unrecognized"
    r"|unimplemented"
    r"|unknown subckt"
    r"|could not find"
    r"|Timestep too small"
    r"|simulation\(s\) aborted"
    r"|singular matrix",
    re.IGNORECASE,
)


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    temp:    float
    vdd:     float
    res:     str = "typical"
    cap:     str = "typical"
    params:  dict = field(default_factory=dict, compare=False, hash=False)

    def describe(self):
        return (f"{self.process}, {self.vdd:g} V, {self.temp:g} C, "
                f"res {self.res}, cap {self.cap}")


def limits_corners(path):
    """The corners of a specification limits file, in its order."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise RunError(f"{path}: no [[corner]] entries")
    return [Corner(name=entry["name"], process=entry["process"],
                   temp=float(entry["temp"]), vdd=float(entry["vdd"]),
                   res=entry.get("res", "typical"), cap=entry.get("cap", "typical"),
                   params=dict(entry.get("params", {})))
            for entry in entries]


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set, so the sky130A models cannot be found")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise RunError(f"{folder}: no such folder under PDK_ROOT")
    return folder


def header(corner):
    """Model includes and temperature of one corner, from the kit's combined files."""
    if corner.process not in PROCESSES:
        raise RunError(f"{corner.name}: process {corner.process} is not one of {', '.join(PROCESSES)}")
    for kind, value in (("res", corner.res), ("cap", corner.cap)):
        if value not in PASSIVES:
            raise RunError(f"{corner.name}: {kind} {value} is not one of {', '.join(PASSIVES)}")

    models = models_folder()
    continuous = models / "continuous"
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    includes = [
        continuous / f"parameters_fet_{corner.process}.spice",
        continuous / f"parameters_res_{PASSIVES[corner.res]}.spice",
        continuous / f"parameters_cap_{PASSIVES[corner.cap]}.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        continuous / "models_bjt.spice",
        continuous / "models_diodes.spice",
        continuous / "models_resistors.spice",
        continuous / "models_capacitors.spice",
        models / "corners" / f"{corner.process}.spice",
        models / "corners" / corner.process / "specialized_cells.spice",
        models / "rescap" / f"{rescap}.spice",
        models / "rescap" / f"{rescap}__lin.spice",
    ]
    missing = [str(path) for path in includes if not path.is_file()]
    if missing:
        raise RunError("model files not found: " + ", ".join(missing))

    lines = [
        f"* run at {corner.name}: {corner.describe()}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {path}" for path in includes]
    lines.append(f".temp {corner.temp:g}")
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Result:
    values: dict
    temps:  set
    folder: Path
    log:    Path


def scan_log(log, required=(), once=False):
    """The values and analysis temperatures that an ngspice log printed.

    A value is a line 'name = number'. Any fatal ngspice message, or a
    required value that is not a finite number, fails the log. With once, a
    required value printed twice fails it too.
    """
    values = {}
    temps = set()
    for line in Path(log).read_text(errors="replace").splitlines():
        if FATAL.search(line):
            raise RunError(f"{log}: {line.strip()}")
        match = TEMP_LINE.search(line)
        if match:
            temps.add(float(match.group(1)))
        match = VALUE_LINE.match(line)
        if match:
            name, text_value = match.groups()
            try:
                number = float(text_value)
            except ValueError:
                if name in required:
                    raise RunError(f"{log}: unparsed value in '{line.strip()}'") from None
                continue
            if name in required and not math.isfinite(number):
                raise RunError(f"{log}: {name} is {text_value}")
            if once and name in required and name in values:
                raise RunError(f"{log}: {name} is printed twice")
            values[name] = number
    return values, temps


def check_required(values, required, log):
    missing = [name for name in required if name not in values]
    if missing:
        raise RunError(f"{log}: no value for " + ", ".join(missing))


def read_values(log, required, once=False):
    """The required values of a finished run's log, each a finite number."""
    if not Path(log).is_file():
        raise RunError(f"{log}: missing")
    values, _ = scan_log(log, required, once)
    check_required(values, required, log)
    return {name: values[name] for name in required}


def run(folder, text, required=(), files=None, timeout=TIMEOUT_S):
    """Run one deck in its own folder and return the values that it printed.

    A fatal ngspice message, a required name without a value, or a value that
    is not a finite number fails the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    for name, content in (files or {}).items():
        (folder / name).write_text(content)

    # ngspice writes its notes, such as gmin stepping, to stderr unbuffered, and
    # in a file shared with stdout one can land inside a long printed row. So
    # stderr has a file of its own, read for fatal messages as the log is.
    log = folder / "run.log"
    messages = folder / "run.err"
    try:
        with open(log, "w") as output, open(messages, "w") as notes:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                    stdout=output, stderr=notes,
                                    stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"{log}: ngspice did not finish in {timeout} s") from None
    except FileNotFoundError:
        raise RunError("ngspice not found on PATH") from None

    scan_log(messages)
    values, temps = scan_log(log, required)
    if result.returncode != 0:
        raise RunError(f"{log}: ngspice exited with {result.returncode}")
    check_required(values, required, log)
    return Result(values=values, temps=temps, folder=folder, log=log)


# ------------------------------------------------------------------------------
# Record tables
# ------------------------------------------------------------------------------

def table(rows, left=(0,), rule=None):
    """Rows of cells as text lines, in columns two spaces apart.

    The columns numbered in left are flush left and the others flush right.
    With rule, a line of dashes follows that many leading rows.
    """
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) if index in left else cell.rjust(width)
                       for index, (cell, width) in enumerate(zip(row, widths))).rstrip()
             for row in rows]
    if rule is not None:
        lines.insert(rule, "  ".join("-" * width for width in widths))
    return lines
