# ==============================================================================
# ifvga.py : small-signal model of gain, imbalance and noise
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CODES     = range(8)


# ------------------------------------------------------------------------------
# Block runs over frequency
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    """A block run's complex response, interpolated in log frequency.

    The real and imaginary parts are interpolated apart, so every point of
    the run gives back its own value.
    """
    frequency: np.ndarray   # Hz, rising
    values:    np.ndarray   # complex
    grid:      np.ndarray = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        frequency = np.asarray(self.frequency, dtype=float)
        values = np.asarray(self.values, dtype=complex)
        if frequency.ndim != 1 or len(frequency) < 2 or values.shape != frequency.shape:
            raise ValueError("a sweep needs two points or more, with one value at each")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
            raise ValueError("a point of the sweep is not finite")
        if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
            raise ValueError("the sweep's frequencies do not rise from above 0 Hz")
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "values", values)
        object.__setattr__(self, "grid", np.log(frequency))

    def at(self, frequency):
        where = math.log(frequency)
        if not self.grid[0] - 1e-9 <= where <= self.grid[-1] + 1e-9:
            raise ValueError(f"{frequency:g} Hz lies outside the sweep, "
                             f"{self.frequency[0]:g} to {self.frequency[-1]:g} Hz")
        return complex(np.interp(where, self.grid, self.values.real),
                       np.interp(where, self.grid, self.values.imag))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Code:
    """Values of one code: the pair, the two output loads, the tail and the loop."""
    itail:   float      # A, tail current from the DAC's units
    gm1:     float      # S, M1 (OUTN side)
    gm2:     float      # S, M2 (OUTP side)
    cgd:     float      # F, gate-drain feedthrough of each pair device
    gms:     float      # S, gm + gmb of each pair device, seen from the tail
    g_tail:  float      # S, tail node to ground in the core
    c_tail:  float      # F
    y_dac:   Sweep      # S, the DAC's output admittance at this code
    g_out:   tuple      # S, 2 x 2 output conductance (OUTN, OUTP)
    c_out:   tuple      # F, 2 x 2 output capacitance
    y_gate:  Sweep      # S, IDLE into the core with IN held (M2 gate, wiring)
    y_feed:  Sweep      # S, current per volt of IN into a held IDLE through M2's gate
    gm_ota:  Sweep      # S, OTA transconductance into a held IDLE
    y_ota:   Sweep      # S, IDLE into the loop with FOLLOW held, C1 excluded


@dataclass(frozen=True)
class Follower:
    """The follower and C1, from the top code's runs."""
    g9:       Sweep     # S, M9's drain current per volt of IN
    y_follow: Sweep     # S, FOLLOW into the core with IN held
    y_c1:     Sweep     # S, through C1
    y_bottom: Sweep     # S, C1's bottom plate


@dataclass(frozen=True)
class Noise:
    """Short-circuit noise currents (A^2/Hz) on the frequency grid."""
    frequency: np.ndarray
    outputs:   np.ndarray   # OUTP less OUTN, core devices
    follow:    np.ndarray   # into FOLLOW, follower devices
    ota:       np.ndarray   # into IDLE, bias loop
    tail:      np.ndarray   # into the tail, DAC

    def at(self, name, frequency):
        values = getattr(self, name)
        return float(np.exp(np.interp(math.log(frequency), np.log(self.frequency),
                                      np.log(values))))


@dataclass(frozen=True)
class Model:
    codes:       tuple      # Code per code, 0 to 7
    follower:    Follower
    noise:       Noise      # None where no noise run was made
    temperature: float      # C
    source:      float = 50.0


# ------------------------------------------------------------------------------
# Tail law
# ------------------------------------------------------------------------------

def tail_current(code, units):
    """ITAIL = I0 + I1 + ... + In for code n, one unit for each step of the thermometer."""
    if code not in CODES:
        raise ValueError(f"code {code} is not 0 to 7")
    if len(units) != len(CODES):
        raise ValueError(f"{len(units)} unit currents, not {len(CODES)}")
    return sum(units[:code + 1])


# ------------------------------------------------------------------------------
# Pair and tail
# ------------------------------------------------------------------------------

def output_impedance(code, s):
    """Z of the two outputs (OUTN, OUTP) from Y = G + sC."""
    admittance = np.array(code.g_out, dtype=complex) + s * np.array(code.c_out, dtype=complex)
    return np.linalg.inv(admittance)


def pair_gain(code, s):
    """A1 = gm1/gm3 with the output poles fo = gm3/(2 pi CO), as (vN, vP) per volt of vd.

    The tail carries a fixed current, so both drains swing by the same current,
    gm1 gm2/(gm1 + gm2) per volt of vd, and a mismatch of the pair alone makes
    no imbalance.
    """
    current = code.gm1 * code.gm2 / (code.gm1 + code.gm2) - s * code.cgd / 2
    return output_impedance(code, s) @ np.array([-current, current])


def common_leak(code, frequency):
    """(vN, vP) per volt of input common mode.

    The tail node sees 2 gms through the pair and Y_T of the core and the DAC
    to ground, so each drain passes gm Y_T/(2 gms + Y_T) of the common mode.
    """
    s = 2j * math.pi * frequency
    tail = code.g_tail + s * code.c_tail + code.y_dac.at(frequency)
    leak = (code.gm1 + code.gm2) / 2 * tail / (2 * code.gms + tail)
    return output_impedance(code, s) @ np.array([-leak, -leak])


# ------------------------------------------------------------------------------
# Follower, IDLE and the bias loop
# ------------------------------------------------------------------------------

def series(first, second):
    return first * second / (first + second)


def idle_admittance(code, frequency):
    """Y_IDLE: IDLE to ground with FOLLOW and IN held, C1 excluded."""
    return code.y_gate.at(frequency) + code.y_ota.at(frequency)


def follow_admittance(follower, frequency):
    """FOLLOW to ground with IDLE held, C1 excluded: the core's node and C1's bottom plate."""
    return follower.y_follow.at(frequency) + follower.y_bottom.at(frequency)


def follower_load(follower, code, frequency):
    """Y_F: FOLLOW's own admittance and C1 in series with IDLE."""
    return (follow_admittance(follower, frequency)
            + series(follower.y_c1.at(frequency), idle_admittance(code, frequency)))


def follower_gain(follower, code, frequency):
    """k = G9/Y_F, which rises as gm9/gm10 s/(s + wc) and falls at wF = gm10/CF."""
    return follower.g9.at(frequency) / follower_load(follower, code, frequency)


def follower_share(follower, code, frequency):
    """d = Y_C1/(Y_C1 + Y_IDLE), the part of FOLLOW that reaches M2's gate."""
    through = follower.y_c1.at(frequency)
    return through / (through + idle_admittance(code, frequency))


def idle_impedance(follower, code, frequency):
    """Z_IDLE: Y_IDLE beside C1 in series with FOLLOW (1/gm10 + 1/(s C1) when Y_IDLE is small)."""
    return 1 / (idle_admittance(code, frequency)
                + series(follower.y_c1.at(frequency), follow_admittance(follower, frequency)))


def gate_feed(follower, code, frequency):
    """e = Z_IDLE Y_FEED, the part of IN that M2's own gate carries onto IDLE."""
    return idle_impedance(follower, code, frequency) * code.y_feed.at(frequency)


def ota_gain(code, frequency):
    """Gm of the OTA into IDLE."""
    return code.gm_ota.at(frequency)


# ------------------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Response:
    gain:      complex      # (OUTP - OUTN) / IN
    a1:        complex      # (OUTP - OUTN) / vd
    outn:      complex
    outp:      complex
    loop_gain: complex      # T_IF
    k:         complex
    share:     complex      # d
    feed:      complex      # e


def response(model, code_number, frequency):
    """A = (1 + k d - e) A1 / (1 + T_IF), T_IF = A1 Gm Z_IDLE, with the common-mode leak per side."""
    code = model.codes[code_number]
    follower = model.follower
    s = 2j * math.pi * frequency

    sides = pair_gain(code, s)
    a1 = sides[1] - sides[0]
    k = follower_gain(follower, code, frequency)
    share = follower_share(follower, code, frequency)
    feed = gate_feed(follower, code, frequency)
    loop_gain = a1 * ota_gain(code, frequency) * idle_impedance(follower, code, frequency)

    differential = (1 + k * share - feed) / (1 + loop_gain)
    common = (1 + 1 - differential) / 2
    outn, outp = sides * differential + common_leak(code, frequency) * common
    return Response(gain=outp - outn, a1=a1, outn=outn, outp=outp, loop_gain=loop_gain,
                    k=k, share=share, feed=feed)


def gain_db(model, code_number, frequency):
    return 20 * math.log10(abs(response(model, code_number, frequency).gain))


def imbalance(model, code_number, frequency):
    """Amplitude (dB) and phase (deg) of -OUTP/OUTN."""
    result = response(model, code_number, frequency)
    ratio = -result.outp / result.outn
    return abs(20 * math.log10(abs(ratio))), abs(math.degrees(np.angle(ratio)))


def band_edges(model, code_number, start=1e4, stop=2e9, points=2000):
    """Lower and upper -3 dB frequencies of the model's response."""
    frequencies = np.geomspace(start, stop, points)
    return edges(frequencies, [gain_db(model, code_number, f) for f in frequencies])


def edges(frequencies, gains):
    """Where a response falls 3 dB below its peak on either side, in log frequency."""
    gains = np.asarray(gains, dtype=float)
    peak = int(np.argmax(gains))
    edge = gains[peak] - 3

    below = np.nonzero(gains[:peak] < edge)[0]
    above = np.nonzero(gains[peak:] < edge)[0]
    if len(below) == 0 or len(above) == 0:
        raise ValueError("the response does not fall 3 dB on both sides")
    low = below[-1]
    high = peak + above[0]
    return (crossing(frequencies, gains, low, low + 1, edge),
            crossing(frequencies, gains, high - 1, high, edge))


def crossing(frequencies, gains, first, second, level):
    share = (level - gains[first]) / (gains[second] - gains[first])
    return math.exp(math.log(frequencies[first])
                    + share * (math.log(frequencies[second]) - math.log(frequencies[first])))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_terms(model, code_number, frequency):
    """Output noise density (V^2/Hz) of each group of devices and of the source."""
    if model.noise is None:
        raise ValueError("the model was fitted without its noise runs")
    code = model.codes[code_number]
    follower = model.follower
    s = 2j * math.pi * frequency
    result = response(model, code_number, frequency)
    feedback = abs(1 + result.loop_gain) ** 2

    impedance = output_impedance(code, s)
    differential = (impedance[0, 0] - impedance[0, 1] + impedance[1, 1] - impedance[1, 0]) / 2
    a1 = result.a1
    follow = follower_load(follower, code, frequency)
    common = impedance @ np.array([0.5, 0.5])

    thermal = 4 * BOLTZMANN * (model.temperature + 273.15) * model.source
    return {
        "outputs": abs(differential) ** 2 * model.noise.at("outputs", frequency) / feedback,
        "follower": abs(a1 * result.share / follow) ** 2
                    * model.noise.at("follow", frequency) / feedback,
        "loop": abs(a1 * idle_impedance(follower, code, frequency)) ** 2
                * model.noise.at("ota", frequency) / feedback,
        "tail": abs(common[1] - common[0]) ** 2 * model.noise.at("tail", frequency),
        "source": abs(result.gain) ** 2 * thermal,
    }


def input_noise(model, code_number, frequency):
    """Input-referred noise density in V/rtHz, the 50 ohm source included."""
    total = sum(noise_terms(model, code_number, frequency).values())
    return math.sqrt(total) / abs(response(model, code_number, frequency).gain)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def gain_error(model_gains, circuit_gains):
    """Largest difference of the two gain laws, either sign, over the codes."""
    if len(model_gains) != len(circuit_gains) or not model_gains:
        raise ValueError("the gain laws do not cover the same codes")
    return max(abs(a - b) for a, b in zip(model_gains, circuit_gains))


def band_error(model_gains, circuit_gains):
    """Largest difference of model and circuit gain, either sign, and where it lies.

    Both take {(code, frequency): dB} over the same points. Returns the
    difference in dB with its code and frequency.
    """
    if set(model_gains) != set(circuit_gains) or not model_gains:
        raise ValueError("the model and the circuit do not cover the same points")
    worst = max(model_gains, key=lambda point: abs(model_gains[point] - circuit_gains[point]))
    return abs(model_gains[worst] - circuit_gains[worst]), *worst


def monotonic_steps(gains):
    """Smallest step of the gain law; negative where it folds."""
    return min(b - a for a, b in zip(gains, gains[1:]))
