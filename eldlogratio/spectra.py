"""Bandwidth and integrated noise."""

import numpy as np
from scipy import integrate


def bandwidth(frequency, response):
    """Frequency where |response| first falls 3 dB below its first point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 2 or frequency.shape != magnitude.shape:
        raise ValueError("frequency and response must be arrays of one length")
    if not magnitude[0] > 0:
        raise ValueError("no response at the first frequency")
    target = magnitude[0] / np.sqrt(2.0)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        raise ValueError("response never falls 3 dB")
    index = below[0]
    log_f = np.log(frequency[index - 1:index + 1])
    log_m = np.log(magnitude[index - 1:index + 1])
    share = (np.log(target) - log_m[0]) / (log_m[1] - log_m[0])
    return float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))


def magnitude_at(frequency, response, at):
    """|response| at the frequency at, interpolated on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 2 or frequency.shape != magnitude.shape:
        raise ValueError("frequency and response must be arrays of one length")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    if not np.all(magnitude > 0):
        raise ValueError("response must be non-zero")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude))))


def integrated_rms(frequency, density, low, high):
    """rms of a noise density (per root hertz) over low to high.

    The band's edges rarely fall on the analysis grid, so the density is
    interpolated there on log-log axes and the band is integrated whole.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.abs(np.asarray(density, dtype=float))
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be arrays of one length")
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise ValueError(f"data from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not span {low} to {high} Hz")
    if not np.all(density > 0):
        raise ValueError("noise density must be positive")
    inside = (frequency > low) & (frequency < high)
    edges = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(density)))
    band = np.concatenate([[low], frequency[inside], [high]])
    power = np.concatenate([[edges[0]], density[inside], [edges[1]]]) ** 2
    return float(np.sqrt(integrate.trapezoid(power, band)))
