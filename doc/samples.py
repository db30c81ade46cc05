"""Table of the function bench's mismatch samples from a `signoff sim` run folder.

python3 doc/samples.py build/signoff/eldlogratio.sim.function/spec/function
prints a Markdown table of error_pct and settle_us for each run folder, then
the spread over the samples. A run without both figures is listed as failed,
and then the exit status is 1.
"""

import math
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("error_pct", "settle_us")
FOLDER = re.compile(r"^(?P<corner>[a-z]+)(?:_sample_(?P<sample>\d+))?$")


def read_figures(run):
    post = run / "post.log"
    if not post.is_file():
        return None, "no post.log"
    figures = {}
    for line in post.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                return None, f"unread line {line!r}"
    missing = [name for name in FIGURES if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        return None, "no " + ", ".join(missing)
    return figures, ""


def collect(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"no run folder {folder}")
    runs = []
    for run in folder.iterdir():
        match = FOLDER.match(run.name)
        if run.is_dir() and match:
            sample = int(match["sample"]) if match["sample"] else 0
            runs.append((match["corner"], sample, run))
    if not any(sample for _, sample, _ in runs):
        raise ValueError(f"no sample runs in {folder}")
    runs.sort()
    return [(corner, sample, *read_figures(run)) for corner, sample, run in runs]


def table(rows):
    lines = ["| Run | ratio error after the fit (%) | settling after test mode (us) |", "|---|---|---|"]
    for corner, sample, figures, reason in rows:
        name = f"{corner}, sample {sample}" if sample else f"{corner}, no mismatch"
        if figures is None:
            lines.append(f"| {name} | failed: {reason} | |")
        else:
            lines.append(f"| {name} | {figures['error_pct']:.3f} | {figures['settle_us']:.0f} |")

    passed = [figures for _, sample, figures, _ in rows if sample and figures is not None]
    failed = sum(1 for _, sample, figures, _ in rows if sample and figures is None)
    lines.append("")
    lines.append(f"{len(passed)} samples measured, {failed} failed.")
    for name in FIGURES:
        values = [figures[name] for figures in passed]
        if len(values) > 1:
            lines.append(f"{name}: mean {statistics.mean(values):.4g}, sigma {statistics.stdev(values):.4g}, "
                         f"least {min(values):.4g}, most {max(values):.4g}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: samples.py FOLDER", file=sys.stderr)
        return 2
    try:
        rows = collect(argv[1])
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    return 1 if any(figures is None for _, _, figures, _ in rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
