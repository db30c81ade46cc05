"""Figures from the files that a bench deck writes into its run folder.

Run as `python3 -m eldlogratio.post BENCH` from the project root, with
SIGNOFF_DIR naming the run folder. Each figure is printed as `name = value`.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import loopgain, spectra, tester, transient
from .tables import column, read_table

# tester reads within 0.1 % of ratio of the settled output
SETTLE_BAND_RATIO = 1e-3
STEP_CURRENTS_NA = (20.0, 50.0, 125.0, 250.0, 400.0)

# the sampling bench's output is settled from 40 us, and its capacitors are switched on at 50 us
SAMPLE_SETTLED_S = 40e-6
SAMPLE_SWITCHED_S = 50e-6

# supply ripple on vdd, and the frequencies where it is read
RIPPLE_V = 0.01
RIPPLE_HZ = (1e3, 1e4)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def only_interval(time, logic, name):
    threshold = 0.5 * float(np.max(logic))
    if not threshold > 0:
        raise ValueError(f"{name} never rises")
    intervals = transient.high_intervals(time, logic, threshold)
    if len(intervals) != 1:
        raise ValueError(f"{name} is high {len(intervals)} times, expected once")
    return intervals[0]


def output_range(time, sides, start):
    """Lowest and highest level of any side from start to the end of the record."""
    after = np.asarray(time) >= start
    if np.count_nonzero(after) < 2:
        raise ValueError("fewer than two samples after test mode")
    low = min(float(np.min(np.asarray(side)[after])) for side in sides)
    high = max(float(np.max(np.asarray(side)[after])) for side in sides)
    return low, high


def function(folder):
    table = read_table(folder / "function.txt")
    time = column(table, "time")
    output = column(table, "out")
    test = column(table, "test")

    readings = {}
    for name in tester.TEST_RATIOS:
        start, end = only_interval(time, column(table, name), name)
        readings[name] = transient.reading(time, output, start, end)
    fitted = tester.fit(readings)
    emit("offset_mv", 1e3 * fitted.offset)
    emit("slope_mv", 1e3 * fitted.slope)

    test_end = only_interval(time, test, "test")[1]
    low, high = output_range(time, (column(table, "out_p"), column(table, "out_n")), test_end)
    emit("out_low_v", low)
    emit("out_high_v", high)

    signal = column(table, "iy_na")
    reference = column(table, "ix_na")
    after = time > test_end
    errors = []
    first_window = None
    for current in STEP_CURRENTS_NA:
        inside = np.nonzero(after & (np.abs(signal - current) < 1e-3 * current))[0]
        if inside.size < 2:
            raise ValueError(f"no window with Iy at {current:g} nA after test mode")
        start, end = time[inside[0]], time[inside[-1]]
        if first_window is None:
            first_window = (start, end)
        value = transient.reading(time, output, start, end)
        emit(f"out_{current:g}n_v", value)
        ratio = current / float(reference[inside[-1]])
        error = float(tester.ratio_errors_pct(fitted, [value], [ratio])[0])
        emit(f"error_{current:g}n_pct", error)
        errors.append(error)
    emit("error_pct", abs(tester.worst(errors)))

    # output after test mode, against its settled value at the first step
    final = transient.reading(time, output, *first_window)
    band = fitted.slope * np.log1p(SETTLE_BAND_RATIO)
    before_step = time < first_window[1]
    settle = transient.settling_time(time[before_step], output[before_step], test_end, final, band)
    emit("settle_us", 1e6 * settle)


def sampling(folder):
    table = read_table(folder / "sampling.txt")
    time = column(table, "time")
    output = column(table, "out")
    settled = transient.reading(time, output, SAMPLE_SETTLED_S, SAMPLE_SWITCHED_S, share=1.0)
    after = time >= SAMPLE_SWITCHED_S
    if np.count_nonzero(after) < 2:
        raise ValueError("no samples after the capacitors are switched on")
    band = read_slope(folder) * np.log1p(SETTLE_BAND_RATIO)
    emit("step_mv", 1e3 * float(np.max(np.abs(output[after] - settled))))
    emit("settle_us", 1e6 * transient.settling_time(time, output, SAMPLE_SWITCHED_S, settled, band))


def fitted_sweep(path):
    """Tester fit from the three test readings of a DC record, with each swept ratio, reading and ratio error."""
    readings = {}
    points = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path.name}: cannot read {line!r}")
        key, value = fields[0], float(fields[1])
        if key in tester.TEST_RATIOS:
            readings[key] = value
        else:
            points.append((float(key), value))
    if len(points) < 2:
        raise ValueError(f"{path.name}: fewer than two swept points")
    fitted = tester.fit(readings)
    ratios, values = (np.array(entries) for entries in zip(*points))
    return fitted, ratios, values, tester.ratio_errors_pct(fitted, values, ratios)


def conformance(folder):
    fitted, _, _, errors = fitted_sweep(folder / "conformance.txt")
    emit("slope_mv", 1e3 * fitted.slope)
    emit("error_pct", abs(tester.worst(errors)))


def wide(folder):
    fitted, ratios, _, errors = fitted_sweep(folder / "wide.txt")
    emit("slope_mv", 1e3 * fitted.slope)
    for ratio, error in zip(ratios, errors):
        emit(f"error_{125 * ratio:g}n_pct".replace(".", "p"), error)
    emit("error_pct", abs(tester.worst(errors)))


def loop_gain(folder, stem, kind):
    first = read_table(folder / f"{stem}_v.txt")
    second = read_table(folder / f"{stem}_i.txt")
    frequency = column(first, "frequency")
    if not np.allclose(frequency, column(second, "frequency")):
        raise ValueError(f"{stem}: the two injections differ in frequency")
    single = kind == "se"
    vx = loopgain.mode(column(first, "vxp"), None if single else column(first, "vxn"), kind)

    # the deck reads i(vinj), which flows from the load into the driver
    i2 = -loopgain.mode(column(second, "ivp"), None if single else column(second, "ivn"), kind)
    return np.real(frequency), loopgain.tian(vx, i2)


def loop_margin(folder, stem, kind):
    return loopgain.phase_margin(*loop_gain(folder, stem, kind))


def stability(folder):
    loops = {
        "pm_log_deg": ("log", "dm"),
        "pm_log_cm_deg": ("log", "cm"),
        "pm_gain_deg": ("gain", "dm"),
        "pm_gain_cm_deg": ("gain", "cm"),
        "pm_vcm_deg": ("vcm", "se"),
        "pm_ref_deg": ("ref", "se"),
    }
    for figure, (loop, kind) in loops.items():
        stems = sorted(path.name[:-6] for path in folder.glob(f"{loop}_{kind}_*_v.txt"))
        if not stems:
            raise ValueError(f"no loop-gain files for {loop} {kind}")
        margins = []
        for stem in stems:
            margin, crossover = loop_margin(folder, stem, kind)
            emit(f"{stem}_deg", margin)
            emit(f"{stem}_khz", crossover / 1e3)
            margins.append(margin)
        emit(figure, min(margins))


def log_response(folder):
    table = read_table(folder / "response.txt")
    emit("bw_khz", spectra.bandwidth(np.real(column(table, "frequency")), column(table, "out")) / 1e3)
    return table


def response(folder):
    table = log_response(folder)
    emit("bw_out_khz", spectra.bandwidth(np.real(column(table, "frequency")), column(table, "out_gain")) / 1e3)


def read_slope(folder):
    """Output volts per neper that a deck wrote into slope.txt."""
    fields = (folder / "slope.txt").read_text().split()
    if len(fields) != 2 or fields[0] != "slope":
        raise ValueError(f"{folder / 'slope.txt'}: cannot read {' '.join(fields)!r}")
    return float(fields[1])


def noise(folder):
    table = read_table(folder / "noise.txt")
    rms = spectra.integrated_rms(column(table, "frequency"), column(table, "onoise_spectrum"), *tester.NOISE_BAND_HZ)
    emit("noise_uv", 1e6 * rms)
    emit("ratio_noise_pct", tester.ratio_pct(rms, read_slope(folder)))


def ripple(folder):
    slope = read_slope(folder)
    quiet = []
    for prefix, stem in (("", "ripple"), ("cathode_", "ripple_cathode")):
        table = read_table(folder / f"{stem}.txt")
        frequency = np.real(column(table, "frequency"))
        for at in RIPPLE_HZ:
            gain = spectra.magnitude_at(frequency, column(table, "supply"), at)
            error = tester.ratio_pct(RIPPLE_V * gain, slope)
            emit(f"{prefix}transfer_{at / 1e3:g}k_vv", gain)
            emit(f"{prefix}error_{at / 1e3:g}k_pct", error)
            if not prefix:
                quiet.append(error)
                for node in ("vcm", "inx"):
                    emit(f"{node}_transfer_{at / 1e3:g}k_vv", spectra.magnitude_at(frequency, column(table, f"{node}_ripple"), at))
    emit("ripple_pct", max(quiet))


BENCHES = {
    "function": function,
    "conformance": conformance,
    "wide": wide,
    "stability": stability,
    "response": response,
    "log_response": log_response,
    "noise": noise,
    "ripple": ripple,
    "sampling": sampling,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m eldlogratio.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    BENCHES[argv[1]](Path(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
