"""Datasheet curves from a sign-off run folder.

python3 doc/plots.py build/signoff/eldlogratio/spec writes function_tt.png,
transfer.png, noise.png, loops.png and supply.png beside this script, from the
runs of benches function, conformance, model, noise, stability and ripple of
one whole `signoff run`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from eldlogratio import loopgain, post, tester  # noqa: E402
from eldlogratio.tables import read_table  # noqa: E402

OUT = Path(__file__).resolve().parent


def function_plot(run):
    table = read_table(run / "function" / "tt" / "function.txt")
    time = 1e3 * table["time"]
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot(time, table["out"], lw=1, label="V(outp) - V(outn)")
    top = float(np.max(table["out"]))
    axis.fill_between(time, -0.8, 0.8, where=table["test"] > 0.5, color="0.9", label="test mode")
    for name, ratio in tester.TEST_RATIOS.items():
        high = table[name] > 0.5
        if np.any(high):
            axis.text(np.mean(time[high]), top * 1.05, f"{ratio:g}", ha="center", fontsize=8)
    axis.set_ylim(-0.8, 0.8)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("output (V)")
    axis.set_title("function bench, typical corner, log stage extracted", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(OUT / "function_tt.png", dpi=80)


CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "C0", "slow": "C1", "fast": "C3"}
CURRENT_TICKS = [20, 50, 125, 250, 400]


def current_axis(axis):
    axis.set_xscale("log")
    axis.set_xticks(CURRENT_TICKS)
    axis.set_xticklabels([str(tick) for tick in CURRENT_TICKS])
    axis.minorticks_off()


def model_folder(run, corner):
    folders = [path.parent for path in (run / "model" / corner).glob("t*/agreement.txt")]
    if len(folders) != 1:
        raise FileNotFoundError(f"no single model run at {corner} under {run / 'model'}")
    return folders[0]


def transfer_plot(run):
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 6.6), sharex=True)
    for corner in CORNERS:
        _, ratios, values, errors = post.fitted_sweep(run / "conformance" / corner / "conformance.txt")
        colour = COLOURS[corner]
        upper.plot(125 * ratios, values, "o-", ms=3, color=colour, label=corner)
        lower.plot(125 * ratios, errors, "o-", ms=3, color=colour, label=f"{corner}, transistors")

        folder = model_folder(run, corner)
        agreement = np.loadtxt(folder / "agreement.txt", skiprows=1)
        middle.plot(1e9 * agreement[:, 0], 1e3 * (agreement[:, 2] - agreement[:, 1]), "o-", ms=3, color=colour)
        modelled = np.loadtxt(folder / "model_transfer.txt", skiprows=1)
        lower.plot(1e9 * modelled[:, 0], modelled[:, 2], "--", lw=1, color=colour, label=f"{corner}, model")

    upper.set_ylabel("output (V)")
    upper.legend(fontsize=7)
    upper.set_title("Ix = 125 nA, log stage extracted, other blocks schematic", fontsize=9)
    middle.axhline(0.5, color="r", lw=0.8)
    middle.axhline(-0.5, color="r", lw=0.8)
    middle.set_ylabel("model - transistors\nat log stage (mV)", fontsize=8)
    lower.axhline(1, color="r", lw=0.8)
    lower.axhline(-1, color="r", lw=0.8)
    lower.set_ylabel("ratio error\nafter fit (%)", fontsize=8)
    lower.set_xlabel("Iy (nA)")
    lower.legend(fontsize=6, ncol=2)
    for axis in (upper, middle, lower):
        current_axis(axis)
    figure.tight_layout()
    figure.savefig(OUT / "transfer.png", dpi=80)


def noise_plot(run):
    folder = model_folder(run, "tt")
    modelled = np.loadtxt(folder / "model_noise.txt", skiprows=1)
    frequency = modelled[:, 0]
    slope = post.read_slope(run / "noise" / "tt")
    bench = read_table(run / "noise" / "tt" / "noise.txt")
    log_slope = log_stage_slope(run)

    figure, axis = plt.subplots(figsize=(6, 3.6))
    for index, name in enumerate(("transdiodes", "ota", "gain stage", "photocurrent shot")):
        axis.loglog(frequency, 100 * np.sqrt(modelled[:, index + 1]) / log_slope, lw=1, label=f"model, {name}")
    axis.loglog(frequency, 100 * np.sqrt(modelled[:, 1:4].sum(axis=1)) / log_slope, "k", lw=1.5, label="model, total")
    axis.loglog(bench["frequency"], 100 * np.abs(bench["onoise_spectrum"]) / slope, "k:", lw=1.5,
                label="bench noise (.noise)")
    axis.axvspan(10, 1e3, color="0.93")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("ratio noise (%/rtHz)")
    axis.set_title("Iy = Ix = 20 nA, typical corner", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "noise.png", dpi=80)


def log_stage_slope(run):
    for line in (run / "model" / "tt" / "command.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name == "noise_slope_mv":
            return 1e-3 * float(value)
    raise ValueError("the model run at tt printed no noise_slope_mv")


def loops_plot(run):
    folder = run / "stability" / "tt_iph_20n"
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    loops = (("log_dm_iph", "dm", "log loop"), ("log_cm_iph", "cm", "log CMFB"),
             ("gain_dm_iph", "dm", "gain loop"), ("gain_cm_iph", "cm", "gain CMFB"),
             ("vcm_se_iph", "se", "vcm follower"))
    for stem, kind, label in loops:
        frequency, loop = post.loop_gain(folder, stem, kind)
        margin, crossover = loopgain.phase_margin(frequency, loop)
        unwrapped = np.degrees(np.unwrap(np.angle(loop)))
        unwrapped -= 360 * np.round(unwrapped[0] / 360)
        magnitude.loglog(frequency, np.abs(loop), lw=1, label=f"{label}, {margin:.0f} deg at {crossover / 1e3:.3g} kHz")
        phase.semilogx(frequency, unwrapped, lw=1)
    magnitude.axhline(1, color="0.5", lw=0.8)
    magnitude.set_ylim(1e-3, 1e4)
    magnitude.set_xlim(1, 1e7)
    phase.axhline(-180, color="0.5", lw=0.8)
    phase.set_ylim(-360, 20)
    magnitude.set_ylabel("|T|")
    magnitude.legend(fontsize=7)
    magnitude.set_title("loop gains at Iy = Ix = 20 nA, typical corner, schematic leaves", fontsize=9)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(OUT / "loops.png", dpi=80)


def supply_plot(run):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        folder = run / "ripple" / corner
        slope = post.read_slope(folder)
        for stem, style, label in (("ripple", "-", "cathodes on a quiet supply"), ("ripple_cathode", ":", "cathodes on VDD")):
            table = read_table(folder / f"{stem}.txt")
            error = 100 * np.expm1(post.RIPPLE_V * np.abs(table["supply"]) / slope)
            axis.loglog(np.real(table["frequency"]), error, style, color=COLOURS[corner], lw=1,
                        label=f"{corner}, {label}")
    axis.axhline(0.1, color="0.5", lw=0.8)
    axis.set_xlabel("frequency of 10 mV on VDD (Hz)")
    axis.set_ylabel("ratio error amplitude (%)")
    axis.set_title("supply rejection at Iy 20 nA, Ix 125 nA, log stage extracted", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "supply.png", dpi=80)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/eldlogratio/spec")
    function_plot(run)
    transfer_plot(run)
    noise_plot(run)
    loops_plot(run)
    supply_plot(run)


if __name__ == "__main__":
    main()
