"""Model of the front end's transfer, tester correction and noise.

The log stage gives

    V_log = (V_sg(Iy - Ly) - V_sg(Ix - Lx) + V_os) · A/(1 + A)

where V_sg(I) is the transdiode's source-gate voltage at channel current I,

    V_sg(I) = V_0 + 2·n·U_T·ln(exp(sqrt(I/I_spec)) - 1),

the EKV interpolation, which tends to V_0 + n·U_T·ln(I/I_spec) in weak
inversion and carries the moderate-inversion term above it. Lx and Ly are the
currents that leave each input node other than through the channel, V_os is
the ota's input offset and A its open-loop differential gain. The gain stage
gives V_out = G·V_log + V_g.
"""

from dataclasses import dataclass
import math
import re

import numpy as np
from scipy import integrate, optimize

from . import spectra, tester

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# bench photodiode on each input
INPUT_CAPACITANCE = 10e-12


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


@dataclass(frozen=True)
class Transdiode:
    n: float
    i_spec: float
    v0: float
    temp_c: float

    def vsg(self, current):
        current = np.asarray(current, dtype=float)
        if np.any(current <= 0):
            raise ValueError("transdiode current must be positive")
        root = np.sqrt(current / self.i_spec)
        return self.v0 + 2 * self.n * thermal_voltage(self.temp_c) * np.log(np.expm1(root))

    def slope(self, current):
        """dV_sg/d(ln I) in volts per neper."""
        root = np.sqrt(np.asarray(current, dtype=float) / self.i_spec)
        return self.n * thermal_voltage(self.temp_c) * root / -np.expm1(-root)

    @classmethod
    def fit(cls, vsg, current, temp_c, low, high):
        """Least squares of V_sg on ln I over channel currents from low to high."""
        vsg = np.asarray(vsg, dtype=float)
        current = np.asarray(current, dtype=float)
        if vsg.shape != current.shape:
            raise ValueError("vsg and current must be of one length")
        inside = (current >= low) & (current <= high)
        if np.count_nonzero(inside) < 10 or current.min() > low or current.max() < high:
            raise ValueError(f"the sweep does not span {low:.3g} A to {high:.3g} A")
        vsg, current = vsg[inside], current[inside]
        thermal = thermal_voltage(temp_c)

        # weak-inversion line as the start
        n_start, v_start = np.polyfit(np.log(current), vsg, 1)
        n_start /= thermal

        def residual(parameters):
            n, log_spec, v0 = parameters
            return cls(n, math.exp(log_spec), v0, temp_c).vsg(current) - vsg

        start = [n_start, math.log(100 * high), v_start + n_start * thermal * math.log(100 * high)]
        solution = optimize.least_squares(residual, start, x_scale=[0.1, 1.0, 0.01])
        if not solution.success:
            raise ValueError(f"transdiode fit failed: {solution.message}")
        n, log_spec, v0 = solution.x
        return cls(float(n), math.exp(log_spec), float(v0), temp_c)


@dataclass(frozen=True)
class LogStage:
    diode: Transdiode
    path_x: float
    path_y: float
    lost_x: float
    lost_y: float
    offset: float
    ota_gain: float

    def output(self, iy, ix):
        """V_log for photocurrents iy and ix in normal operation."""
        return self.test_output(np.asarray(iy) - self.path_y, np.asarray(ix) - self.path_x)

    def test_output(self, iy, ix):
        """V_log for currents iy and ix delivered at the log stage's inputs."""
        channel_y = np.asarray(iy, dtype=float) - self.lost_y
        channel_x = np.asarray(ix, dtype=float) - self.lost_x
        held = self.ota_gain / (1.0 + self.ota_gain)
        return (self.diode.vsg(channel_y) - self.diode.vsg(channel_x) + self.offset) * held


@dataclass(frozen=True)
class GainStage:
    gain: float
    offset: float

    def output(self, v_log):
        return self.gain * np.asarray(v_log, dtype=float) + self.offset

    @classmethod
    def fit(cls, v_in, v_out, span):
        """Straight line through the transfer for inputs within +-span."""
        v_in = np.asarray(v_in, dtype=float)
        v_out = np.asarray(v_out, dtype=float)
        inside = np.abs(v_in) <= span
        if np.count_nonzero(inside) < 5 or v_in.min() > -span or v_in.max() < span:
            raise ValueError(f"the gain-stage sweep does not span +-{span} V")
        gain, offset = np.polyfit(v_in[inside], v_out[inside], 1)
        return cls(float(gain), float(offset))


@dataclass(frozen=True)
class FrontEnd:
    log: LogStage
    gain: GainStage

    def output(self, iy, ix):
        return self.gain.output(self.log.output(iy, ix))

    def test_readings(self, test_currents):
        """Output in each test state, from the (iy, ix) that the test path delivers."""
        return {name: float(self.gain.output(self.log.test_output(*test_currents[name])))
                for name in tester.TEST_RATIOS}


def ptat_ratio(fitted, reading, fit_temp_c, temp_c):
    """Iy/Ix from a reading at temp_c, with the slope fitted at fit_temp_c scaled PTAT."""
    slope = fitted.slope * (temp_c + KELVIN) / (fit_temp_c + KELVIN)
    return np.exp((np.asarray(reading, dtype=float) - fitted.offset) / slope)


def ratio_errors_pct(front, fitted, iy, ix, fit_temp_c, temp_c):
    """Ratio error after the tester correction, in percent, of front at temp_c."""
    iy = np.asarray(iy, dtype=float)
    estimate = ptat_ratio(fitted, front.output(iy, ix), fit_temp_c, temp_c)
    return 100.0 * (estimate / (iy / ix) - 1.0)


def tracking_pct(fronts, test_currents, iy, ix, fit_temp_c):
    """Largest ratio error over the temperatures of fronts after a correction at fit_temp_c.

    fronts and test_currents map a temperature in C to the front end and its
    test currents there.
    """
    if fit_temp_c not in fronts or fit_temp_c not in test_currents:
        raise ValueError(f"no model at the fit temperature {fit_temp_c} C")
    fitted = tester.fit(fronts[fit_temp_c].test_readings(test_currents[fit_temp_c]))
    errors = [ratio_errors_pct(front, fitted, iy, ix, fit_temp_c, temp_c) for temp_c, front in fronts.items()]
    return abs(tester.worst(np.concatenate(errors)))


# device groups of the ota's block run, by instance path; the first match counts
OTA_GROUPS = (
    ("cascodes", r"xota\.xm[pn]c\d"),
    ("folding sources", r"xota\.xmp\d"),
    ("sinks", r"xota\.xms\d"),
    ("input pair", r"xota\.xm\d"),
    ("tail", r"xota\.xmtc?$"),
    ("ota bias", r"xota\."),
    ("cmfb", r"xcmfb\."),
    ("loads and bias block", r"(xgain|xdiodes|xbias)\."),
)
DEVICE_NOISE = re.compile(r"^onoise_[a-z]\.(.+)\.(nsg13_lv_[np]mos|nr1)$")


def noise_groups(vectors, groups=OTA_GROUPS):
    """Share of the output noise power that each group of devices carries, at each frequency.

    vectors are the noise densities of one run by name, as ngspice gives them
    with a summary point, and must hold onoise_spectrum and each device's
    total. Every device must fall in a group, and the devices must add up to
    onoise_spectrum.
    """
    if "onoise_spectrum" not in vectors:
        raise ValueError("no onoise_spectrum in the noise run")
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    shares = {name: np.zeros_like(total) for name, _ in groups}
    for vector, density in vectors.items():
        match = DEVICE_NOISE.match(vector)
        if not match:
            continue
        path = match.group(1)
        group = next((name for name, pattern in groups if re.match(pattern, path)), None)
        if group is None:
            raise ValueError(f"device {path} is in no noise group")
        shares[group] += np.asarray(density, dtype=float) ** 2
    summed = sum(shares.values())
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        raise ValueError("the devices do not add up to the output noise")
    return {name: share / total for name, share in shares.items()}


@dataclass(frozen=True)
class Noise:
    """Noise densities in V^2/Hz at the log-stage output, on one frequency grid."""

    frequency: np.ndarray
    diodes: np.ndarray
    ota: np.ndarray
    gain: np.ndarray
    shot: np.ndarray

    @property
    def total(self):
        return self.diodes + self.ota + self.gain

    def ratio_pct(self, density, slope):
        rms = spectra.integrated_rms(self.frequency, np.sqrt(density), *tester.NOISE_BAND_HZ)
        return tester.ratio_pct(rms, slope)

    def budget(self, ota_shares):
        """Share in percent of the band's noise power for each group of devices."""
        low, high = tester.NOISE_BAND_HZ
        inside = (self.frequency > low) & (self.frequency < high)
        band = np.concatenate([[low], self.frequency[inside], [high]])

        def power(density):
            edges = np.interp([low, high], self.frequency, density)
            return integrate.trapezoid(np.concatenate([[edges[0]], density[inside], [edges[1]]]), band)

        parts = {"transdiodes": self.diodes, "gain stage": self.gain}
        parts.update((name, self.ota * share) for name, share in ota_shares.items())
        total = power(self.total)
        return {name: 100.0 * power(density) / total for name, density in parts.items()}


def noise(frequency, current, diode, diode_density, ota_density, gain_density, response):
    """Densities at the log-stage output at Iy = Ix = current.

    diode_density is one transdiode's noise voltage with its gate still,
    ota_density the ota's and gain_density the gain stage's input-referred
    density, all in V^2/Hz. response is the log stage's transfer from
    photocurrent, normalised to 1 at low frequency. The ota's noise sees the
    photodiode capacitance against the transdiode's gm.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.abs(np.asarray(response)) ** 2
    slope = float(diode.slope(current))
    gm = current / slope
    noise_gain = 1.0 + (2 * np.pi * frequency * INPUT_CAPACITANCE / gm) ** 2
    shot = 2 * 2 * CHARGE * current / gm ** 2
    return Noise(
        frequency=frequency,
        diodes=2 * np.asarray(diode_density) * response,
        ota=np.asarray(ota_density) * noise_gain * response,
        gain=np.asarray(gain_density, dtype=float) * np.ones_like(frequency),
        shot=shot * response,
    )
