# ==============================================================================
# ifvga.py : small-signal model of gain, imbalance and noise
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CODES     = range(8)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Code:
    """Values of one code: the pair, the two output loads and the loop."""
    itail:   float      # A, tail current from the DAC's units
    gm1:     float      # S, M1 (OUTN side)
    gm2:     float      # S, M2 (OUTP side)
    cgd:     float      # F, gate-drain feedthrough of each pair device
    gms:     float      # S, gm + gmb of each pair device, seen from the tail
    g_tail:  float      # S, tail node to ground in the core
    c_tail:  float      # F
    y_dac:   tuple      # (Hz, S) pairs, the DAC's output admittance at this code
    g_out:   tuple      # S, 2 x 2 output conductance (OUTN, OUTP)
    c_out:   tuple      # F, 2 x 2 output capacitance
    c_idle:  float      # F, IDLE to ground, M2 gate and wiring, loop side included
    gm_ota:  float      # S, OTA transconductance into IDLE
    f_ota:   float      # Hz, OTA mirror pole, inf for none


@dataclass(frozen=True)
class Follower:
    gm9:      float     # S
    fc:       float     # Hz, corner set by C2
    gm10:     float     # S, FOLLOW node conductance
    cf_own:   float     # F, FOLLOW node in the core
    c_bottom: float     # F, C1 bottom plate
    c1:       float     # F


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

def tail_current(code, unit0, unit1, unit2, unit4):
    """ITAIL = I0 + b0 IU1 + b1 IU2 + b2 IU4."""
    if code not in CODES:
        raise ValueError(f"code {code} is not 0 to 7")
    return (unit0 + (code & 1) * unit1 + ((code >> 1) & 1) * unit2
            + ((code >> 2) & 1) * unit4)


# ------------------------------------------------------------------------------
# Blocks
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


def common_leak(code, s):
    """(vN, vP) per volt of input common mode.

    The tail node sees 2 gms through the pair and Y_T of the core and the DAC
    to ground, so each drain passes gm Y_T/(2 gms + Y_T) of the common mode.
    """
    tail = code.g_tail + s * code.c_tail + dac_admittance(code, s / (2j * math.pi))
    leak = (code.gm1 + code.gm2) / 2 * tail / (2 * code.gms + tail)
    return output_impedance(code, s) @ np.array([-leak, -leak])


def dac_admittance(code, frequency):
    """The DAC's output admittance, interpolated in log frequency from its run."""
    frequency = abs(frequency)
    grid = np.array([point[0] for point in code.y_dac])
    if not grid[0] <= frequency <= grid[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the DAC run's sweep")
    values = np.array([point[1] for point in code.y_dac], dtype=complex)
    where = math.log(frequency)
    return complex(np.interp(where, np.log(grid), values.real),
                   np.interp(where, np.log(grid), values.imag))


def series(first, second):
    return first * second / (first + second)


def follower_load(follower, c_idle):
    """CF: the FOLLOW node's own capacitance, C1's bottom plate, and C1 in series with IDLE."""
    return follower.cf_own + follower.c_bottom + series(follower.c1, c_idle)


def follower_gain(follower, c_idle, s):
    """k = gm9/gm10 * s/(s + wc) / (1 + s/wF), wc = 2 pi fc, wF = gm10/CF."""
    corner = 2 * math.pi * follower.fc
    return (follower.gm9 / follower.gm10 * s / (s + corner)
            / (1 + s * follower_load(follower, c_idle) / follower.gm10))


def follower_share(follower, c_idle):
    """d = C1/(C1 + C_IDLE), the part of FOLLOW that reaches M2's gate."""
    return follower.c1 / (follower.c1 + c_idle)


def idle_impedance(follower, c_idle, s):
    """IDLE to ground: C_IDLE beside C1 in series with FOLLOW (1/gm10 + 1/(s C1) when C_IDLE is small)."""
    follow = follower.gm10 + s * (follower.cf_own + follower.c_bottom)
    return 1 / (s * c_idle + 1 / (1 / (s * follower.c1) + 1 / follow))


def ota_gain(code, s):
    """Gm of the OTA, half of it through the mirror pole."""
    return code.gm_ota * (1 + 1 / (1 + s / (2 * math.pi * code.f_ota))) / 2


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
    share:     float


def response(model, code_number, frequency):
    """A = (1 + k d) A1 / (1 + T_IF), T_IF = A1 Gm Z_IDLE, with the common-mode leak per side."""
    code = model.codes[code_number]
    follower = model.follower
    s = 2j * math.pi * frequency

    sides = pair_gain(code, s)
    a1 = sides[1] - sides[0]
    k = follower_gain(follower, code.c_idle, s)
    share = follower_share(follower, code.c_idle)
    loop_gain = a1 * ota_gain(code, s) * idle_impedance(follower, code.c_idle, s)

    differential = (1 + k * share) / (1 + loop_gain)
    common = (1 + 1 - differential) / 2
    outn, outp = sides * differential + common_leak(code, s) * common
    return Response(gain=outp - outn, a1=a1, outn=outn, outp=outp, loop_gain=loop_gain,
                    k=k, share=share)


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
    follow = (follower.gm10 + s * follower_load(follower, code.c_idle))
    common = impedance @ np.array([0.5, 0.5])

    thermal = 4 * BOLTZMANN * (model.temperature + 273.15) * model.source
    return {
        "outputs": abs(differential) ** 2 * model.noise.at("outputs", frequency) / feedback,
        "follower": abs(a1 * result.share / follow) ** 2
                    * model.noise.at("follow", frequency) / feedback,
        "loop": abs(a1 * idle_impedance(follower, code.c_idle, s)) ** 2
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


def monotonic_steps(gains):
    """Smallest step of the gain law; negative where it folds."""
    return min(b - a for a, b in zip(gains, gains[1:]))
