# =============================================================================
# regulator.py              Maglo DC output and noise model
# =============================================================================
"""Maglo as equations whose parameters come from block runs.

The output is VOUT = (VREF + Vos + (Vg(I) - Vg0) / A) / beta(code). The ea
takes FB on its non-inverting input, so the gate rises when FB exceeds VREF.
Vos is the input offset read with the gate at Vg0, A the gain there, Vg(I)
the gate voltage at which the pass device carries I into VOUT at the range's
target (0.85 V in range 0, 0.75 V in range 1), and beta the divider's ratio
FB / VOUT at the trim code of that range's taps.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import brentq

CODES = range(8)
NOMINAL_VOUT = 0.85
NOMINAL_LOAD = 5e-3
BAND = (10.0, 10e6)

# Gain is fitted to the sweep points within 20 mV of Vg0, enough of them to
# average the solver's rounding and few enough to stay on the straight part
# of the curve.
GAIN_WINDOW_V = 0.02


class ModelError(Exception):
    """A block run whose output cannot be used."""


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------


@dataclass(frozen=True)
class Amplifier:
    offset: float         # Vos, V at the input, FB - VREF
    gain: float           # A, V/V at Vg0
    gate0: float          # Vg0, V


@dataclass(frozen=True)
class Divider:
    beta: dict            # {code: FB / VOUT}
    resistance: float     # VOUT to VSS, ohm


@dataclass(frozen=True)
class PassDevice:
    gate: np.ndarray      # V, rising
    current: np.ndarray   # A into VOUT, falling

    def gate_for(self, load):
        """Vg(I): the gate voltage at which the pass carries the load."""
        if not self.current[-1] < load < self.current[0]:
            raise ModelError(f"{load * 1e3:.4g} mA lies outside the pass run's {self.current[-1] * 1e3:.4g} "
                             f"to {self.current[0] * 1e3:.4g} mA")
        return float(np.interp(load, self.current[::-1], self.gate[::-1]))


def finite_columns(table, columns, what):
    """The table as a float array of the given width, at least three finite rows."""
    try:
        array = np.asarray(table, dtype=float)
    except ValueError:
        raise ModelError(f"the {what} holds something other than numbers") from None
    if array.ndim != 2 or array.shape[1] != columns or array.shape[0] < 3:
        raise ModelError(f"the {what} should have {columns} columns and three rows or more, not shape {array.shape}")
    if not np.isfinite(array).all():
        raise ModelError(f"the {what} holds values that are not finite")
    return array


def amplifier(differential, gate, gate0):
    """Vos and A of the ea from a sweep of FB - VREF against the gate, read at Vg0."""
    sweep = finite_columns(np.column_stack([differential, gate]), 2, "ea sweep")
    differential, gate = sweep[:, 0], sweep[:, 1]
    if not (np.diff(differential) > 0).all():
        raise ModelError("the ea sweep does not step FB upward")
    if gate[-1] <= gate[0]:
        raise ModelError("the gate falls as FB rises, so FB reaches the ea's inverting input and the loop would latch")
    if not gate.min() < gate0 < gate.max():
        raise ModelError(f"Vg0 = {gate0:.4f} V lies outside the ea sweep's gate range of "
                         f"{gate.min():.4f} to {gate.max():.4f} V")
    if not (np.diff(gate) >= 0).all():
        raise ModelError("the gate does not rise steadily with FB over the ea sweep")

    offset = float(np.interp(gate0, gate, differential))
    near = np.abs(gate - gate0) <= GAIN_WINDOW_V
    if near.sum() < 3:
        raise ModelError(f"fewer than three ea sweep points lie within {GAIN_WINDOW_V * 1e3:g} mV of Vg0")
    slope = np.polyfit(differential[near], gate[near], 1)[0]
    if not slope > 0:
        raise ModelError(f"the ea gain at Vg0 is {slope:.4g}")
    return Amplifier(offset=offset, gain=float(slope), gate0=float(gate0))


def pass_device(gate, current):
    """The pass run's gate sweep, checked for a current that falls as the gate rises."""
    sweep = finite_columns(np.column_stack([gate, current]), 2, "pass sweep")
    gate, current = sweep[:, 0], sweep[:, 1]
    if not (np.diff(gate) > 0).all():
        raise ModelError("the pass sweep does not step the gate upward")
    if not (np.diff(current) < 0).all():
        raise ModelError("the pass current does not fall steadily as the gate rises")
    return PassDevice(gate=gate, current=current)


def divider(ratios, resistance):
    """beta for every code and the string's resistance, checked."""
    if sorted(ratios) != list(CODES):
        raise ModelError(f"the divider run needs all eight codes, got {sorted(ratios)}")
    if not all(0 < ratios[code] < 1 for code in CODES):
        raise ModelError("a divider ratio lies outside 0 to 1")
    if not all(ratios[code] > ratios[code + 1] for code in CODES[:-1]):
        raise ModelError("the divider ratio does not fall from code 0 to code 7")
    if not (math.isfinite(resistance) and resistance > 0):
        raise ModelError(f"the string resistance is {resistance} ohm")
    return Divider(beta=dict(ratios), resistance=float(resistance))


# -----------------------------------------------------------------------------
# DC output
# -----------------------------------------------------------------------------


def output_voltage(vref, offset, gate, gate0, gain, beta):
    """VOUT = (VREF + Vos + (Vg - Vg0) / A) / beta."""
    return (vref + offset + (gate - gate0) / gain) / beta


def regulated_output(vref, ea, string, device, code, load_resistance):
    """(VOUT, Vg) of the closed loop, with the load and the string drawn from VOUT itself."""
    beta = string.beta[code]

    def mismatch(vout):
        load = vout / load_resistance + vout / string.resistance
        return output_voltage(vref, ea.offset, device.gate_for(load), ea.gate0, ea.gain, beta) - vout

    guess = output_voltage(vref, ea.offset, ea.gate0, ea.gate0, ea.gain, beta)
    low, high = 0.9 * guess, 1.1 * guess
    try:
        vout = brentq(mismatch, low, high, xtol=1e-9)
    except ValueError:
        raise ModelError(f"no output between {low:.3f} and {high:.3f} V satisfies the model") from None
    return vout, device.gate_for(vout / load_resistance + vout / string.resistance)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------


def unity_frequency(frequency, gain):
    """Where |gain| falls through 1, interpolated on log axes."""
    table = finite_columns(np.column_stack([frequency, gain]), 2, "ea gain run")
    frequency, gain = table[:, 0], np.abs(table[:, 1])
    if not (np.diff(frequency) > 0).all():
        raise ModelError("the ea gain run's frequencies do not rise")
    below = np.nonzero((gain[:-1] >= 1) & (gain[1:] < 1))[0]
    if below.size != 1:
        raise ModelError(f"the ea gain crosses unity {below.size} times in the run, not once")
    k = below[0]
    fraction = math.log(gain[k]) / math.log(gain[k] / gain[k + 1])
    return float(math.exp(math.log(frequency[k]) + fraction * math.log(frequency[k + 1] / frequency[k])))


def output_noise(frequency, ea_density, divider_density, beta, bandwidth, band=BAND):
    """Output noise in V rms over the band.

    The two densities are referred to FB (V/rtHz). Both reach VOUT times
    1 / beta below the loop's unity-gain frequency and roll off above it as a
    single pole.
    """
    table = finite_columns(np.column_stack([frequency, ea_density, divider_density]), 3, "noise spectra")
    frequency, ea_density, divider_density = table.T
    if (table[:, 1:] < 0).any():
        raise ModelError("a noise density is negative")
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise ModelError(f"the spectra span {frequency[0]:g} to {frequency[-1]:g} Hz, short of the band")
    if not bandwidth > 0:
        raise ModelError(f"the loop bandwidth is {bandwidth} Hz")

    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    shaping = 1 / (1 + (frequency[inside] / bandwidth) ** 2)
    density = (ea_density[inside] ** 2 + divider_density[inside] ** 2) * shaping / beta ** 2
    return float(math.sqrt(trapezoid(density, frequency[inside])))
