# ==============================================================================
# tables.py : wrdata-style tables written by the tests
# ==============================================================================

import numpy as np


def write_table(path, columns):
    """Table in the wrdata layout with a header line."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<15s}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path
