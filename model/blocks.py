# ==============================================================================
# blocks.py : block decks of the model, run through the sign-off files
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from model.spice import RunError, run

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TOP   = CELLS / "ifvga.spice"

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)", re.IGNORECASE)
PARAM   = re.compile(r"^\s*\.param\b", re.IGNORECASE)
END     = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Setup:
    """The files that signoff hands a command bench for one corner."""
    header:  Path
    netlist: Path
    folder:  Path


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def top_without_leaves():
    """The top cell and its wiring, without the includes of the leaves."""
    return "".join(line for line in TOP.read_text().splitlines(keepends=True)
                   if not INCLUDE.match(line))


def deck(path, setup, params=None):
    """A block deck with the corner's models and the netlist in hand.

    The deck's own includes of cells are dropped, because the netlist holds
    every leaf (the drawn core as extracted). The corner header comes after
    the deck's own .param lines, so its vdd and vcm stand, and the bench's
    own parameters come last of all.
    """
    path = Path(path)
    title, _, body = path.read_text().partition("\n")
    if not title.strip() or title.startswith((".", "*")):
        raise RunError(f"{path}: first line must be the deck's title")

    lines = []
    ended = False
    for line in body.splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match.group(2)).resolve()
            if target.parent != CELLS:
                raise RunError(f"{path}: only cells may be included, not {match.group(2)}")
            continue
        if END.match(line):
            ended = True
            break
        lines.append(line)
    if not ended:
        raise RunError(f"{path}: no .end line")

    tail = [f".include {setup.netlist}", top_without_leaves(), f".include {setup.header}"]
    tail += [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    return "\n".join([title] + lines + tail + [".end"]) + "\n"


def simulate(name, path, setup, params=None, required=()):
    """Run one block deck in a folder of its own and return its printed values."""
    text = deck(path, setup, params)
    return run(setup.folder / name, text, required=required).values
