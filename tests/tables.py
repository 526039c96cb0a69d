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


def tone_columns(time, gain_db, amplitude=0.005, frequency=50e6):
    """Input tone on 0.9 V and differential outputs at a gain that may vary in time."""
    omega = 2 * np.pi * frequency
    vout = 10 ** (np.asarray(gain_db) / 20) * amplitude * np.sin(omega * time)
    return {"time": time, "vin": 0.9 + amplitude * np.sin(omega * time),
            "voutp": 0.9 + vout / 2, "voutn": 0.9 - vout / 2}
