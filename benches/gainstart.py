"""Figures of bench gainstart from its run folder.

python3 benches/gainstart.py FOLDER prints the swing of the output common
mode while the inputs are held low and after their release, and the margin of
the common-mode loop in both states. It exits with 1 when the common mode
swings by more than 10 mV in either window or a loop has no margin.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from eldlogratio import loopgain  # noqa: E402
from eldlogratio.post import loop_gain  # noqa: E402
from eldlogratio.tables import read_table  # noqa: E402

WINDOWS = {"held": (0.5e-3, 1.0e-3), "released": (1.5e-3, 2.0e-3)}
SWING_LIMIT_V = 0.01


def swing(table, start, stop):
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"no transient samples between {start} s and {stop} s")
    time = table["time"][inside]
    level = table["outcm"][inside]
    middle = (level.max() + level.min()) / 2
    falls = np.nonzero((level[:-1] > middle) & (level[1:] <= middle))[0]
    period = float(np.median(np.diff(time[falls]))) if falls.size > 2 else float("nan")
    return float(level.max() - level.min()), period


def gain_at_phase_crossover(frequency, loop):
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    beyond = np.nonzero(phase <= -180.0)[0]
    if beyond.size == 0 or beyond[0] == 0:
        return None
    index = beyond[0]
    share = (-180.0 - phase[index - 1]) / (phase[index] - phase[index - 1])
    magnitude = np.log(np.abs(loop[index - 1:index + 1]))
    return float(np.exp(magnitude[0] + share * (magnitude[1] - magnitude[0])))


def main(argv):
    if len(argv) != 2:
        print("usage: gainstart.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    failed = False
    try:
        table = read_table(folder / "gainstart.txt")
        for state, (start, stop) in WINDOWS.items():
            size, period = swing(table, start, stop)
            print(f"{state}_cm_swing_mv = {size * 1e3:.4g}")
            if size > SWING_LIMIT_V:
                print(f"{state}_cm_period_us = {period * 1e6:.4g}")
                failed = True

        for state in WINDOWS:
            frequency, loop = loop_gain(folder, f"cm_{state}", "cm")
            gain = gain_at_phase_crossover(frequency, loop)
            if gain is not None:
                print(f"{state}_cm_gain_at_180 = {gain:.3g}")
            try:
                margin, crossover = loopgain.phase_margin(frequency, loop)
            except ValueError as error:
                print(f"{state}: common-mode loop has no margin: {error}")
                failed = True
            else:
                print(f"{state}_cm_pm_deg = {margin:.4g}")
                print(f"{state}_cm_crossover_khz = {crossover / 1e3:.4g}")
                failed = failed or margin <= 0
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
