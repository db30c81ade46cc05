"""Loop gain by Tian's two injections, and phase margin."""

import numpy as np


def tian(vx, i2):
    """Loop gain from a voltage and a current injection at one break.

    vx: driver-side voltage with 1 V injected in series towards the load.
    i2: current from the driver side into the load with 1 A injected into
    the driver-side node. Positive real at low frequency for negative feedback.
    """
    vx = np.asarray(vx, dtype=complex)
    i2 = np.asarray(i2, dtype=complex)
    voltage_gain = -vx / (vx + 1.0)
    current_gain = -(i2 - 1.0) / i2
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


def mode(plus, minus, kind):
    """Half-difference (differential) or half-sum (common mode) of two sides.

    A single-ended loop (se) has one side only, and minus is not read.
    """
    if kind == "se":
        return np.asarray(plus)
    if kind == "dm":
        return (np.asarray(plus) - np.asarray(minus)) / 2.0
    if kind == "cm":
        return (np.asarray(plus) + np.asarray(minus)) / 2.0
    raise ValueError(f"unknown mode {kind!r}")


def phase_margin(frequency, loop):
    """Phase margin in degrees and the crossover frequency.

    The first fall of |T| through 1 is taken. A loop whose gain never
    reaches 1, starts below 1 or starts as positive feedback raises.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 2 or frequency.shape != loop.shape:
        raise ValueError("frequency and loop gain must be arrays of one length")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above 1")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls to 1")
    index = below[0]
    if loop[0].real <= 0:
        raise ValueError("loop gain is not negative feedback at the first frequency")

    phase = np.unwrap(np.angle(loop))
    # start the unwrapped phase near zero, where a negative loop sits at dc
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))

    log_f = np.log(frequency[index - 1:index + 1])
    log_m = np.log(magnitude[index - 1:index + 1])
    share = (0.0 - log_m[0]) / (log_m[1] - log_m[0])
    crossover = float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + float(np.degrees(phase_at)), crossover
