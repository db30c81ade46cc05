"""Sign-off figures of the sequencer from the metrics of a finished flow run.

Run as `python3 -m eldlogratio.flowreport WORK` with the folder that the flow
used as its WORK_HOME. Each figure is printed as `name = value`, slacks in ns.
"""

import json
import math
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"
ROUTE_VIOLATIONS = "detailedroute__route__drc_errors"

# OpenSTA gives a slack of 1e30 where no path is timed
NO_PATH_NS = 1e29


def log_folder(work):
    return Path(work) / "logs" / PLATFORM / DESIGN / VARIANT


def reject_constant(name):
    raise ValueError(f"{name} is not a number")


class Pairs(list):
    pass


def read_metrics(path):
    """Read one metrics file into a dict of name to list of values.

    A name can stand twice in the flow's own files, so every value is kept.
    """
    path = Path(path)
    text = path.read_text()
    try:
        document = json.loads(text, object_pairs_hook=Pairs, parse_constant=reject_constant)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}:{error.lineno}: cannot be read ({error.msg})") from None
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(document, Pairs):
        raise ValueError(f"{path}: no metrics object")

    metrics = {}
    for name, value in document:
        metrics.setdefault(name, []).append(value)
    return metrics


def figure(metrics, name, path):
    if name not in metrics:
        raise KeyError(f"{path}: metric {name} missing")
    values = metrics[name]
    if any(value != values[0] for value in values):
        raise ValueError(f"{path}: metric {name} given as {values}")
    value = values[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{path}: metric {name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ValueError(f"{path}: metric {name} is not finite")
    return value


def slack(metrics, name, path):
    value = figure(metrics, name, path)
    if abs(value) >= NO_PATH_NS:
        raise ValueError(f"{path}: metric {name} is {value:g}, no path was timed")
    return float(value)


def route_violations(path):
    """Violations left after the last iteration of detailed routing."""
    value = figure(read_metrics(path), ROUTE_VIOLATIONS, path)
    if value != int(value) or value < 0:
        raise ValueError(f"{path}: metric {ROUTE_VIOLATIONS} is {value}, not a count")
    return int(value)


def corner_slacks(path):
    """Worst setup and hold slack at each corner, keyed (check, corner).

    The worst over the corners must equal the final report's own worst slack,
    which shows that the corner metrics were taken from the same timing.
    """
    metrics = read_metrics(path)
    slacks = {}
    for check in CHECKS:
        for corner in CORNERS:
            name = f"finish__timing__{check}__ws__corner:{corner}"
            slacks[check, corner] = slack(metrics, name, path)

        name = f"finish__timing__{check}__ws"
        overall = slack(metrics, name, path)
        worst = min(slacks[check, corner] for corner in CORNERS)
        if not math.isclose(worst, overall, rel_tol=1e-5, abs_tol=1e-6):
            raise ValueError(
                f"{path}: worst {check} slack over the corners is {worst:g} ns, but {name} is {overall:g} ns"
            )
    return slacks


def figures(work):
    folder = log_folder(work)
    values = {"route_violations": route_violations(folder / ROUTE_METRICS)}
    slacks = corner_slacks(folder / FINAL_METRICS)
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[check, corner]
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m eldlogratio.flowreport WORK", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FileNotFoundError as error:
        print(f"flowreport: {error.filename}: missing, the flow did not finish", file=sys.stderr)
        return 1
    except (OSError, KeyError, ValueError) as error:
        message = error.args[0] if isinstance(error, KeyError) else error
        print(f"flowreport: {message}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
