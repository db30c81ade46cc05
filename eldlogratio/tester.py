"""Production-test fit: offset and slope from the three forced ratios."""

from dataclasses import dataclass
import math

import numpy as np
from scipy import stats

TEST_RATIOS = {"quarter": 0.25, "unity": 1.0, "double": 2.0}
NOISE_BAND_HZ = (10.0, 1e3)


@dataclass(frozen=True)
class Fit:
    offset: float
    slope: float

    def ratio(self, reading):
        """Iy/Ix for an output reading in volts."""
        return np.exp((np.asarray(reading, dtype=float) - self.offset) / self.slope)


def fit(readings):
    """Least-squares line through the readings against ln(Iy/Ix).

    readings maps each of the TEST_RATIOS names to its settled output in volts.
    """
    missing = set(TEST_RATIOS) - set(readings)
    if missing:
        raise ValueError(f"test readings missing: {sorted(missing)}")
    names = sorted(TEST_RATIOS)
    values = np.array([float(readings[name]) for name in names])
    if not np.all(np.isfinite(values)):
        raise ValueError("test reading not finite")
    logs = np.log([TEST_RATIOS[name] for name in names])
    line = stats.linregress(logs, values)
    if not line.slope > 0:
        raise ValueError(f"slope {line.slope:.4g} V/neper is not positive")
    return Fit(offset=float(line.intercept), slope=float(line.slope))


def ratio_errors_pct(fitted, readings, ratios):
    """Ratio error in percent of each reading against its true ratio."""
    readings = np.asarray(readings, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if readings.shape != ratios.shape or readings.size == 0:
        raise ValueError("readings and ratios must be non-empty and of one length")
    if np.any(ratios <= 0):
        raise ValueError("ratios must be positive")
    return 100.0 * (fitted.ratio(readings) / ratios - 1.0)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values[np.argmax(np.abs(values))])


def slope_per_neper(temperature_c, n):
    """n*V_T in volts, for reference against a fitted slope."""
    return n * 1.380649e-23 * (temperature_c + 273.15) / 1.602176634e-19


def ratio_pct(volts, slope):
    """Ratio error in percent from an output amplitude or rms in volts."""
    if not slope > 0:
        raise ValueError("slope must be positive")
    return 100.0 * math.expm1(volts / slope)
