# ==============================================================================
# __init__.py : bench table reader shared by the measurements
# ==============================================================================

from pathlib import Path

import numpy as np


class BrokenInput(ValueError):
    """The bench output cannot be measured."""


def read_table(path, names):
    """Return the named columns of a wrdata table, in the order asked."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BrokenInput(f"{path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, cells) for number, cells in lines if cells]
    if not lines:
        raise BrokenInput(f"{path}: empty file")

    header = lines[0][1]
    missing = [name for name in names if name not in header]
    if missing:
        raise BrokenInput(f"{path}: no column {', '.join(missing)} in the header")

    rows = []
    for number, cells in lines[1:]:
        if len(cells) != len(header):
            raise BrokenInput(f"{path}:{number}: {len(cells)} cells under a header of {len(header)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise BrokenInput(f"{path}:{number}: non-numeric cell") from None
    if not rows:
        raise BrokenInput(f"{path}: header without rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BrokenInput(f"{path}: nan or inf in the table")
    return [table[:, header.index(name)] for name in names]


def check_sweep(scale, name):
    """Reject a sweep scale that is too short or not strictly increasing."""
    if len(scale) < 3:
        raise BrokenInput(f"{len(scale)} {name} points, at least 3 are needed")
    if np.any(np.diff(scale) <= 0):
        raise BrokenInput(f"{name} is not strictly increasing")
