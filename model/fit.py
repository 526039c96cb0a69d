# ==============================================================================
# fit.py : model parameters from the block runs
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from model.ifvga import CODES, Code, Follower, Model, Noise, Sweep, tail_current

LOW  = 1e6      # Hz, conductances and transconductances
HIGH = 50e6     # Hz, capacitances

# Sense resistors of the noise runs, 1 ohm each
SENSE = 1.0

MOS_TOTAL  = re.compile(r"^onoise\.m\.(\S+)\.(m[^.]+)$")
MOS_PART   = re.compile(r"^onoise\.m\.\S+\.m[^.]+\.(id|1overf|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")
RES_TOTAL  = re.compile(r"^onoise_(r\w+?)$")
RES_PART   = re.compile(r"^onoise_r\w+_(1overf|thermal)$")


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_table(path):
    """A wrdata table with vector names: {name: values}, complex where a name has two columns."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise FitError(f"{path}: no data rows")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(value) for value in row] for row in rows if len(row) == len(names)])
    except ValueError:
        raise FitError(f"{path}: a value is not a number") from None
    if len(data) != len(rows):
        raise FitError(f"{path}: a row does not have {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    if "frequency" not in table:
        raise FitError(f"{path}: no frequency column")
    return table


def at(table, name, frequency, path=""):
    if name not in table:
        raise FitError(f"{path}: no column {name}")
    matches = np.nonzero(np.isclose(table["frequency"], frequency, rtol=1e-6))[0]
    if len(matches) != 1:
        raise FitError(f"{path}: no row at {frequency:g} Hz")
    return complex(table[name][matches[0]])


def read_raw(path):
    """An ASCII rawfile of one real plot: {vector: values}."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise FitError(f"{path}: not an ASCII rawfile") from None

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise FitError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])

    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise FitError(f"{path}: garbled value line '{line}'") from None
    if len(numbers) != count * points:
        raise FitError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def device_noise(raw, path=""):
    """Each device's output noise density from a noise plot: {instance: V/rtHz per point}.

    Every onoise vector must be a device's total or one of its parts, and the
    totals must add up to onoise_spectrum, so that none is lost or counted twice.
    """
    devices = {}
    for name, values in raw.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        if MOS_PART.match(name) or RES_PART.match(name):
            continue
        match = MOS_TOTAL.match(name) or RES_TOTAL.match(name)
        if not match:
            raise FitError(f"{path}: unrecognised noise vector {name}")
        devices[match.group(1)] = values
    if "onoise_spectrum" not in raw or not devices:
        raise FitError(f"{path}: no noise contributions")

    total = np.sqrt(sum(values ** 2 for values in devices.values()))
    if not np.allclose(total, raw["onoise_spectrum"], rtol=1e-3, atol=0):
        raise FitError(f"{path}: device contributions do not add up to onoise_spectrum")
    return devices


def current_noise(raw, exclude, path=""):
    """Short-circuit noise current (A^2/Hz) of every device but the sense resistors."""
    devices = device_noise(raw, path)
    missing = [name for name in exclude if name not in devices]
    if missing:
        raise FitError(f"{path}: no contribution of {', '.join(missing)}")
    kept = [values ** 2 for name, values in devices.items() if name not in exclude]
    return raw["frequency"], sum(kept) / SENSE ** 2


# ------------------------------------------------------------------------------
# Values printed by the block decks
# ------------------------------------------------------------------------------

def value(values, name, source=""):
    if name not in values:
        raise FitError(f"{source}: no value {name}")
    number = values[name]
    if not math.isfinite(number):
        raise FitError(f"{source}: {name} is {number}")
    return number


def tail_law(values):
    """Tail current of each code from the DAC's units at that code's tail voltage."""
    currents = []
    for code in CODES:
        units = [value(values, f"unit{unit}_code{code}", "DAC run") for unit in range(code + 1)]
        units += [0.0] * (len(CODES) - len(units))
        currents.append(tail_current(code, units))
    return currents


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def sweep(table, name, path=""):
    """One column of a block run's table over its frequencies."""
    if name not in table:
        raise FitError(f"{path}: no column {name}")
    try:
        return Sweep(table["frequency"], table[name])
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None


def point(table, name, frequency, path=""):
    """One column of a swept table at one frequency, between its points if need be."""
    try:
        return sweep(table, name, path).at(frequency)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None


def joined(how, *parts, source=""):
    """A sweep made point by point from sweeps on one frequency grid."""
    grid = parts[0].frequency
    for part in parts[1:]:
        if part.frequency.shape != grid.shape \
                or not np.allclose(part.frequency, grid, rtol=1e-9, atol=0):
            raise FitError(f"{source}: the block runs do not share one frequency grid")
    try:
        return Sweep(grid, how(*(part.values for part in parts)))
    except (ValueError, ZeroDivisionError) as error:
        raise FitError(f"{source}: {error}") from None


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def omega(frequency):
    return 2 * math.pi * frequency


def sides(table, frequency, path):
    """(OUTN, OUTP) of a swept table at one frequency."""
    return np.array([point(table, "outn", frequency, path), point(table, "outp", frequency, path)])


def output_admittance(folder, code):
    """Y of the outputs at LOW and HIGH, from a unit current into each in turn."""
    columns = {LOW: [], HIGH: []}
    for side in ("n", "p"):
        path = folder / f"inject{side}_code{code}"
        table = read_table(path)
        for frequency in columns:
            columns[frequency].append(sides(table, frequency, path))
    return {frequency: np.linalg.inv(np.column_stack(impedance))
            for frequency, impedance in columns.items()}


def ota(loop_folder, code):
    """The OTA's transconductance into IDLE and IDLE's admittance on the loop side.

    The IDLE run holds FOLLOW, so its admittance includes C1, which the
    follower takes from its own run. C1's current is taken out here.
    """
    path = loop_folder / f"differential_code{code}"
    gm_ota = sweep(read_table(path), "ota", path)
    if gm_ota.at(LOW).real <= 0:
        raise FitError(f"{path}: OTA transconductance {gm_ota.at(LOW).real:g} S is not positive")

    path = loop_folder / f"idle_code{code}"
    idle = sweep(read_table(path), "idle", path)
    path = loop_folder / f"follow_code{code}"
    through = sweep(read_table(path), "through", path)
    return gm_ota, joined(lambda idle, through: idle - through, idle, through, source=path)


def core_code(folder, code, itail, loop_folder, dac_folder):
    """One code's Code from the core, loop and DAC runs."""
    admittance = output_admittance(folder, code)

    # Drive of vd = 1 V, as currents into the outputs
    path = folder / f"differential_code{code}"
    table = read_table(path)
    differential = {frequency: sides(table, frequency, path) for frequency in (LOW, HIGH)}
    y_differential = sweep(table, "yidle", path)
    low = admittance[LOW] @ differential[LOW]
    high = admittance[HIGH] @ differential[HIGH]
    gm1, gm2 = -2 * low[0].real, 2 * low[1].real
    cgd = (high[0].imag - high[1].imag) / omega(HIGH)

    # IN alone is vd = 1 V and a common mode of 0.5 V
    path = folder / f"single_code{code}"
    table = read_table(path)
    leak = {frequency: -(admittance[frequency]
                         @ (2 * (sides(table, frequency, path) - differential[frequency]))).mean()
            for frequency in (LOW, HIGH)}

    # IDLE alone is IN alone less twice the differential drive, so the gate's
    # own admittance is the differential drive's less the feed from IN.
    y_feed = sweep(table, "feed", path)
    y_gate = joined(lambda driven, feed: driven - feed, y_differential, y_feed, source=path)

    # Tail node: 1/Z = 2 gms + Y_core, and the leak is gm Y_core / (2 gms + Y_core)
    path = folder / f"injectt_code{code}"
    table = read_table(path)
    node = {frequency: 1 / point(table, "tail", frequency, path) for frequency in (LOW, HIGH)}
    core = {frequency: leak[frequency] * node[frequency] / ((gm1 + gm2) / 2)
            for frequency in (LOW, HIGH)}

    path = dac_folder / f"admittance_code{code}"
    y_dac = sweep(read_table(path), "ytail", path)
    gm_ota, y_ota = ota(loop_folder, code)

    return Code(itail=itail, gm1=gm1, gm2=gm2, cgd=cgd,
                gms=(node[LOW] - core[LOW]).real / 2,
                g_tail=core[LOW].real, c_tail=core[HIGH].imag / omega(HIGH),
                y_dac=y_dac,
                g_out=tuple(map(tuple, admittance[LOW].real)),
                c_out=tuple(map(tuple, admittance[HIGH].imag / omega(HIGH))),
                y_gate=y_gate, y_feed=y_feed, gm_ota=gm_ota, y_ota=y_ota)


def follower(folder, loop_folder):
    """The follower and C1 at the top code, from IN alone and FOLLOW driven."""
    path = folder / "injectf_code7"
    impedance = sweep(read_table(path), "follow", path)
    y_follow = joined(lambda impedance: 1 / impedance, impedance, source=path)

    path = folder / "single_code7"
    follow = sweep(read_table(path), "follow", path)
    g9 = joined(lambda follow, admittance: -follow * admittance, follow, y_follow, source=path)

    path = loop_folder / "follow_code7"
    table = read_table(path)
    through = sweep(table, "through", path)
    bottom = joined(lambda follow, through: follow - through,
                    sweep(table, "follow", path), through, source=path)
    return Follower(g9=g9, y_follow=y_follow, y_c1=through, y_bottom=bottom)


def follower_terms(follower):
    """gm9, fc and gm10 of the follower, the architecture's terms.

    gm9 and gm10 are taken at 50 MHz, where C2 grounds M9's source, and fc at
    1 MHz from 1/gm9(s) = (1 + wc/s)/gm9. At 1 MHz the real part of M9's
    source impedance (IB4's output conductance) still degenerates it by a few
    percent, which would read as a lower gm9.
    """
    inverse = {frequency: 1 / follower.g9.at(frequency) for frequency in (LOW, HIGH)}
    gm9 = 1 / inverse[HIGH].real
    corner = -inverse[LOW].imag * omega(LOW) / inverse[LOW].real
    return gm9, corner / (2 * math.pi), follower.y_follow.at(HIGH).real


def noise(core_folder, loop_folder, dac_folder):
    frequency, outputs = current_noise(read_raw(core_folder / "noise_outputs.raw"),
                                       ("rsensep", "rsensen", "rsensef"), core_folder)
    grid, follow = current_noise(read_raw(core_folder / "noise_follow.raw"),
                                 ("rsensep", "rsensen", "rsensef"), core_folder)
    _, ota = current_noise(read_raw(loop_folder / "noise.raw"), ("rsense",), loop_folder)
    _, tail = current_noise(read_raw(dac_folder / "noise.raw"), ("rsense",), dac_folder)
    if not all(len(values) == len(frequency) for values in (follow, ota, tail)) \
            or not np.allclose(grid, frequency, rtol=1e-9, atol=0):
        raise FitError("noise runs do not share one frequency grid")
    return Noise(frequency=frequency, outputs=outputs, follow=follow, ota=ota, tail=tail)


def model(folder, currents, temperature, with_noise=True):
    """The model from the block runs in folder: core, loop, dac and core_noise."""
    folder = Path(folder)
    core, loop = folder / "core", folder / "loop"
    codes = tuple(core_code(core, code, currents[code], loop, folder / "dac") for code in CODES)
    return Model(codes=codes, follower=follower(core, loop),
                 noise=noise(folder / "core_noise", loop, folder / "dac") if with_noise else None,
                 temperature=temperature)
