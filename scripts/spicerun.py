# ==============================================================================
# spicerun.py : bench decks and device tables for the scripts
# ==============================================================================

import re
import sys
from pathlib import Path

# The model package holds the corner headers and the run helper, so that it
# stands alone. These scripts run with scripts/ on the path.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.spice import Corner, RunError, header, limits_corners, run  # noqa: E402,F401

INCLUDE = re.compile(r"^(\.include|\.inc|\.lib)\s+(\S+)(.*)$", re.IGNORECASE)
TEMP    = re.compile(r"^\.temp\b", re.IGNORECASE)
END     = re.compile(r"^\.end\s*$", re.IGNORECASE)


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
# Device tables and temperatures
# ------------------------------------------------------------------------------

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
