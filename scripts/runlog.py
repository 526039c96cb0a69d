# ==============================================================================
# runlog.py : signoff sim runs, their logs and record text
# ==============================================================================

import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# The model package holds the run helper, the log reader and the table
# writer. These scripts run with scripts/ on the path.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.spice import VALUE_LINE, RunError, read_values, scan_log, table  # noqa: E402,F401

SIGNOFF = "signoff"

# Lines that signoff sim prints when a run gave no figures. Its exit status
# is 1 both for these and for a missed row, so the status alone cannot tell.
RUN_FAILED  = re.compile(r"runs? failed|gave no value|not measured|see \S+run\.log")
FIGURE_LIST = re.compile(r"^\w+=\S")
SCHEMATICS  = re.compile(r"^Not a sign-off\. Schematic of (.+); runs in ", re.MULTILINE)

TEMP_LINE   = re.compile(r"^\.temp\s+(\S+)", re.MULTILINE)
PARAM_LINE  = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
SEED_LINE   = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.MULTILINE)


@dataclass
class Sim:
    out:        Path
    printed:    dict
    schematics: set


# ------------------------------------------------------------------------------
# signoff sim
# ------------------------------------------------------------------------------

def configured_netlists(config):
    """The configuration's cells, and those of them with a layout by name."""
    with open(ROOT / config, "rb") as handle:
        setup = tomllib.load(handle)
    drawn = {cell["name"]: cell for cell in setup.get("cell", []) if "layout" in cell}
    return setup["library"]["cells"], drawn


def simulate(config, benches, out, corners=(), samples=0, jobs=2, sweeps=(), echo=None):
    """One signoff sim process, checked for failed runs and for the netlists it used.

    printed holds the figures that signoff printed for each case, by the case's
    name ('ac tt vcm=0.9'). Every drawn cell of the configuration must have run
    from its extraction and every other cell from its schematic.
    """
    command = [SIGNOFF, "sim", config, *benches, "--samples", str(samples), "-j", str(jobs),
               "--out", str(out)]
    if corners:
        command += ["--corner", ",".join(corners)]
    for sweep in sweeps:
        command += ["--at", sweep]
    if echo:
        print(f"{echo}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr

    # exit 1 also stands for a missed row, which is no failure here
    if result.returncode not in (0, 1):
        raise RunError(f"{' '.join(command)} exited with {result.returncode}:\n{output}")
    failed = [line for line in output.splitlines() if RUN_FAILED.search(line)]
    printed = {}
    for line in result.stdout.splitlines():
        case, separator, figures = line.partition(": ")
        if not separator or case.split(" ")[0] not in benches:
            continue
        if FIGURE_LIST.match(figures):
            printed[case] = figures
        else:
            failed.append(line)
    if failed:
        raise RunError(f"{' '.join(benches)}: failed runs:\n" + "\n".join(dict.fromkeys(failed)))

    match = SCHEMATICS.search(result.stdout)
    schematics = set(match.group(1).split(", ")) if match else set()
    folder = ROOT / out / "netlists"
    cells, drawn = configured_netlists(config)
    for cell in cells:
        extracted = cell in drawn
        name = f"{cell}.spice" if extracted else f"{cell}.schematic.spice"
        if not (folder / name).is_file():
            raise RunError(f"{folder}: no {name}")
        if extracted == (cell in schematics):
            raise RunError(f"{' '.join(benches)}: signoff sim ran {cell} "
                           f"{'from its schematic' if extracted else 'extracted'}, "
                           f"not as {config} gives")
    return Sim(out=ROOT / out, printed=printed, schematics=schematics)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def to_number(value):
    text = str(value).strip().lower()
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}.get(text[-1:], 1)
    return round(float(text[:-1] if scale != 1 else text) * scale, 15)


def check_deck(folder, temp, params, seed=None):
    """Fail unless the run's deck is at temp, with the parameters and the seed given.

    Each parameter is its last single definition in the deck, and with no seed
    the mismatch switch must be off.
    """
    path = folder / "run.sp"
    try:
        deck = path.read_text(errors="replace")
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    found = TEMP_LINE.search(deck)
    if not found or float(found.group(1)) != float(temp):
        raise RunError(f"{path}: not at {float(temp):g} C")

    settings = dict(PARAM_LINE.findall(deck))
    for name, value in params.items():
        if name not in settings or to_number(settings[name]) != to_number(value):
            raise RunError(f"{path}: {name} is {settings.get(name, 'unset')}, expected {value}")

    mismatch = settings.get("MC_MM_SWITCH") == "1"
    drawn = SEED_LINE.search(deck)
    if seed is None and mismatch:
        raise RunError(f"{path}: mismatch in a nominal run")
    if seed is not None and (not mismatch or not drawn or int(drawn.group(1)) != seed):
        raise RunError(f"{path}: not seed {seed} with mismatch on")


def read_folder(folder, figures, once=False):
    """The figures of one run folder, from its ngspice log and its post step's log.

    When a figure is missing, the lines of the post step's log that give no
    value are quoted, as they tell why.
    """
    values, notes = {}, []
    for name in ("run.log", "post.log"):
        log = folder / name
        if not log.is_file():
            if name == "run.log":
                raise RunError(f"{log}: missing")
            continue
        found, _ = scan_log(log, figures, once)
        twice = [figure for figure in figures if figure in found and figure in values]
        if once and twice:
            raise RunError(f"{folder}: {', '.join(twice)} printed by both logs")
        values.update(found)
        if name == "post.log":
            notes = [line.strip() for line in log.read_text(errors="replace").splitlines()
                     if line.strip() and not VALUE_LINE.match(line)]

    missing = [name for name in figures if name not in values]
    if missing:
        raise RunError(f"{folder}: no value for {', '.join(missing[:6])}"
                       f"{' and more' if len(missing) > 6 else ''}"
                       + "".join(f"\n  {note}" for note in notes))
    return {name: values[name] for name in figures}


# ------------------------------------------------------------------------------
# Record text
# ------------------------------------------------------------------------------

def wrap(text, width=100):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else [])
