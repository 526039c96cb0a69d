# ==============================================================================
# spicerun.py : corner headers and ngspice runs for the scripts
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
INCLUDE    = re.compile(r"^(\.include|\.inc|\.lib)\s+(\S+)(.*)$", re.IGNORECASE)
TEMP       = re.compile(r"^\.temp\b", re.IGNORECASE)
END        = re.compile(r"^\.end\s*$", re.IGNORECASE)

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
# Decks
# ------------------------------------------------------------------------------

def deck(bench, corner, params=None, extra=()):
    """A bench with the corner header after its title and the parameters at its end.

    The bench's own model library call and .temp line are dropped, because the
    header sets both. Relative includes are made absolute, since the deck runs
    in a folder of its own. The parameters go last, as ngspice keeps the last
    definition of a .param.
    """
    bench = Path(bench)
    text = bench.read_text()
    title, _, body = text.partition("\n")
    if not title.strip() or title.startswith((".", "*")):
        raise RunError(f"{bench}: first line must be the deck's title")

    lines = []
    ended = False
    for line in body.splitlines():
        stripped = line.strip()
        match = INCLUDE.match(stripped)
        if match:
            keyword, path, rest = match.groups()
            if keyword.lower() == ".lib" and rest.strip():
                continue
            if not Path(path).is_absolute():
                path = str((bench.parent / path).resolve())
            if not Path(path).is_file():
                raise RunError(f"{bench}: included file {path} not found")
            lines.append(f"{keyword} {path}{rest}")
            continue
        if TEMP.match(stripped):
            continue
        if END.match(stripped):
            ended = True
            break
        lines.append(line)

    settings = dict(corner.params)
    settings["vdd"] = corner.vdd
    settings.update(params or {})
    tail = [f".param {name}={format_value(value)}" for name, value in settings.items()]
    tail += list(extra)

    if not ended:
        raise RunError(f"{bench}: no .end line")
    return "\n".join([title] + header(corner) + lines + tail + [".end"]) + "\n"


def format_value(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Result:
    values: dict
    temps:  set
    folder: Path
    log:    Path


def run(folder, text, required=(), files=None, timeout=TIMEOUT_S):
    """Run one deck in its own folder and return the values that it printed.

    A value is a line 'name = number'. Any fatal ngspice message, a required
    name without a value, or a value that is not a finite number fails the run.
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

    log = folder / "run.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                    stdout=output, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"{log}: ngspice did not finish in {timeout} s") from None
    except FileNotFoundError:
        raise RunError("ngspice not found on PATH") from None

    values = {}
    temps = set()
    for line in log.read_text(errors="replace").splitlines():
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
            values[name] = number
    if result.returncode != 0:
        raise RunError(f"{log}: ngspice exited with {result.returncode}")

    missing = [name for name in required if name not in values]
    if missing:
        raise RunError(f"{log}: no value for " + ", ".join(missing))
    return Result(values=values, temps=temps, folder=folder, log=log)


def device_tables(log, prefix, names=("vds", "vdsat", "id", "gm", "gds")):
    """Parameters of the devices under an instance prefix, from 'show m' tables.

    Each table follows a line 'devices LABEL'. Returns {label: {path below the
    prefix: {parameter: value}}}. ngspice cuts each column to 21 characters,
    so the instance path is read from the model row ('path:model'), and a
    path under the prefix that was cut before its colon fails.
    """
    tables = {}
    label = None
    paths = None
    for line in Path(log).read_text(errors="replace").splitlines():
        tokens = line.split()
        if len(tokens) == 2 and tokens[0] == "devices":
            label = tokens[1]
            tables[label] = {}
            paths = None
            continue
        if label is None or not tokens:
            continue
        if tokens[0] == "device":
            paths = None
            continue
        if tokens[0] == "model":
            paths = []
            for cell in tokens[1:]:
                if not cell.startswith(prefix):
                    paths.append(None)
                    continue
                if ":" not in cell:
                    raise RunError(f"{log}: device path cut short in the show table: {cell}")
                path = cell.split(":")[0][len(prefix):]
                tables[label].setdefault(path, {})
                paths.append(path)
            continue
        if paths is not None and tokens[0] in names:
            if len(tokens) - 1 != len(paths):
                raise RunError(f"{log}: {tokens[0]} row has {len(tokens) - 1} values for "
                               f"{len(paths)} devices")
            for path, text in zip(paths, tokens[1:]):
                if path is None:
                    continue
                try:
                    tables[label][path][tokens[0]] = float(text)
                except ValueError:
                    raise RunError(f"{log}: unparsed {tokens[0]} '{text}' of {path}") from None
            continue
        paths = None

    if not tables:
        raise RunError(f"{log}: no device tables")
    for label, devices in tables.items():
        if not devices:
            raise RunError(f"{log}: no devices under {prefix} in '{label}'")
        for path, values in devices.items():
            missing = [name for name in names if name not in values]
            if missing:
                raise RunError(f"{log}: {path} in '{label}' has no {', '.join(missing)}")
    return tables


def check_temperature(result, corner):
    if result.temps != {float(corner.temp)}:
        raise RunError(f"{result.log}: analysis temperatures {sorted(result.temps)}, "
                       f"expected {corner.temp:g}")
