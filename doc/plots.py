"""Datasheet curves from a sign-off run folder.

python3 doc/plots.py build/signoff/eldlogratio/spec writes doc/function_tt.png
and doc/transfer_tt.png from the typical-corner runs of benches function and
conformance. Both plots come from the extracted log stage, with the other
blocks as schematics.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from eldlogratio import tester  # noqa: E402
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


def transfer_plot(run):
    readings = {}
    points = []
    for line in (run / "conformance" / "tt" / "conformance.txt").read_text().splitlines():
        key, value = line.split()
        if key in tester.TEST_RATIOS:
            readings[key] = float(value)
        else:
            points.append((float(key), float(value)))
    fitted = tester.fit(readings)
    ratios, values = (np.array(column) for column in zip(*points))
    errors = tester.ratio_errors_pct(fitted, values, ratios)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.semilogx(125 * ratios, values, "o-", ms=3, label="transistors")
    upper.semilogx(125 * ratios, fitted.offset + fitted.slope * np.log(ratios), "--", lw=1, label="tester fit")
    upper.set_ylabel("output (V)")
    upper.legend(fontsize=7)
    upper.set_title("conformance bench, Ix = 125 nA, typical corner, log stage extracted", fontsize=9)
    lower.semilogx(125 * ratios, errors, "o-", ms=3)
    lower.axhline(1, color="r", lw=0.8)
    lower.axhline(-1, color="r", lw=0.8)
    lower.set_ylabel("ratio error (%)")
    lower.set_xlabel("Iy (nA)")
    lower.set_xticks([20, 50, 125, 250, 400])
    lower.set_xticklabels(["20", "50", "125", "250", "400"])
    lower.minorticks_off()
    upper.minorticks_off()
    figure.tight_layout()
    figure.savefig(OUT / "transfer_tt.png", dpi=80)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/eldlogratio/spec")
    function_plot(run)
    transfer_plot(run)


if __name__ == "__main__":
    main()
