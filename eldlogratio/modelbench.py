"""Block runs of the model bench and its figures.

Run as `python3 -m eldlogratio.modelbench` from the project root with the
sign-off command environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_TEMP). Each block deck is simulated through the corner's header and
netlist, at the corner's process and supply and at 0 C, 27 C and 70 C.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, tester
from .post import emit
from .tables import column, read_raw, read_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

FIT_TEMP_C = 27.0
TRACKING_TEMPS_C = (0.0, 27.0, 70.0)
REFERENCE_A = 125e-9
SWEEP_A = np.array([20, 25, 32, 40, 50, 63, 80, 100, 125, 160, 200, 250, 320, 400]) * 1e-9
NOISE_CURRENT_A = 20e-9

# transdiode fit range, wider than the transfer so that its ends are not extrapolated
DIODE_FIT_A = (8e-9, 1e-6)
GAIN_FIT_SPAN_V = 0.06

# ota outputs held within this of balance, or its open-loop run is void
OTA_BALANCE_V = 0.05

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ERROR = re.compile(r"error", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def header_at(text, temp_c):
    """The corner's header with its temperature set to temp_c."""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if line.lower().startswith(".temp")]
    if len(found) != 1:
        raise RunError(f"header has {len(found)} .temp lines, expected one")
    lines[found[0]] = f".temp {temp_c:g}"
    return "\n".join(lines) + "\n"


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"cannot read {line.strip()!r}") from None
    return values


class Runner:
    def __init__(self, folder, header, netlist, pdk_root):
        self.folder = Path(folder)
        self.header = header
        self.netlist = Path(netlist)
        self.pdk_root = Path(pdk_root)

    def prepare(self, temp_c):
        folder = self.folder / f"t{temp_c:g}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header_at(self.header, temp_c))

        # ngspice reads its start-up file from the run folder
        init = (self.pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
        init += "set num_threads=1\noptran 1 1 1 1u 10m 2m\n"
        (folder / ".spiceinit").write_text(init)
        return folder

    def run(self, deck, folder, **params):
        text = Path(deck).read_text().replace("$ROOT", str(ROOT))
        title, _, body = text.partition("\n")
        lines = [title, f".include {folder / 'header.spice'}", f".include {self.netlist}"]
        lines += [f".param {name}={value:.9g}" for name, value in params.items()]
        name = Path(deck).stem
        (folder / f"{name}.sp").write_text("\n".join(lines) + "\n" + body)

        environment = dict(os.environ, PDK_ROOT=str(self.pdk_root), PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=1800)
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise RunError(f"{folder.name}/{name}: ngspice exited {result.returncode}")
        errors = [line for line in log.splitlines() if ERROR.search(line) and not FIGURE.match(line.strip())]
        if errors:
            raise RunError(f"{folder.name}/{name}: {errors[0].strip()}")
        return figures(log)


def need(values, name, run):
    if name not in values:
        raise RunError(f"{run} printed no {name}")
    return values[name]


def blocks_at(runner, temp_c):
    """Log stage, gain stage and test currents from the block runs at temp_c."""
    folder = runner.prepare(temp_c)

    lost = runner.run(ROOT / "benches" / "lost.sp", folder)
    level_x = need(lost, "level_x_v", "lost")
    level_y = need(lost, "level_y_v", "lost")
    path = {side: 1e-9 * need(lost, f"path_{side}_na", "lost") for side in "xy"}
    downstream = {side: 1e-9 * need(lost, f"lost_{side}_na", "lost") - path[side] for side in "xy"}
    level = 0.5 * (level_x + level_y)

    runner.run(DECKS / "diode.sp", folder, level=level)
    table = read_table(folder / "diode.txt")
    diode = model.Transdiode.fit(column(table, "vsg"), column(table, "channel"), temp_c, *DIODE_FIT_A)

    ota = runner.run(DECKS / "ota.sp", folder, level=level)
    balance = need(ota, "ota_balance_v", "ota")
    if abs(balance) > OTA_BALANCE_V:
        raise RunError(f"ota outputs {balance:.3g} V apart in its open-loop run")
    ota_gain = need(ota, "ota_gain", "ota")
    if not ota_gain > 1:
        raise RunError(f"ota open-loop gain {ota_gain:.3g} is not a gain")

    log = model.LogStage(diode, path["x"], path["y"], downstream["x"], downstream["y"], level_x - level_y, ota_gain)

    currents = runner.run(DECKS / "testpath.sp", folder)
    test_currents = {name: (need(currents, f"{name}_iy_a", "testpath"), need(currents, f"{name}_ix_a", "testpath"))
                     for name in tester.TEST_RATIOS}

    runner.run(DECKS / "gain.sp", folder)
    table = read_table(folder / "gain.txt")
    gain = model.GainStage.fit(column(table, "v-sweep"), column(table, "out"), GAIN_FIT_SPAN_V)

    return model.FrontEnd(log, gain), test_currents, level, folder


def transfer_at(runner, folder):
    """Log-stage output of the transistors, with the log stage as the netlist gives it."""
    runner.run(DECKS / "transfer.sp", folder)
    table = read_table(folder / "transfer.txt")
    current = column(table, "iy_a")
    if len(current) != len(SWEEP_A) or not np.allclose(current, SWEEP_A, rtol=1e-6):
        raise RunError("transfer.txt does not hold the swept currents")
    return column(table, "v_log")


def noise_at(runner, folder, front, level):
    diode = front.log.diode
    gate = level - float(diode.vsg(NOISE_CURRENT_A))
    runner.run(DECKS / "diode_noise.sp", folder, level=level, gate=gate)
    runner.run(ROOT / "benches" / "response.sp", folder)

    diode_table = read_table(folder / "diode_noise.txt")
    frequency = column(diode_table, "frequency")
    ota_table = read_table(folder / "ota_noise.txt")
    gain_table = read_table(folder / "gain_noise.txt")
    for table, name in ((ota_table, "ota_noise.txt"), (gain_table, "gain_noise.txt")):
        if not np.allclose(column(table, "frequency"), frequency):
            raise RunError(f"{name} is on another frequency grid")
    response_table = read_table(folder / "response.txt")
    response = np.abs(column(response_table, "out"))
    response = np.interp(np.log(frequency), np.log(np.real(column(response_table, "frequency"))),
                         response / response[0])

    devices = read_raw(folder / "ota_devices.raw")
    if not np.allclose(column(devices, "frequency", "ota_devices.raw"), frequency):
        raise RunError("ota_devices.raw is on another frequency grid")

    noise = model.noise(frequency, NOISE_CURRENT_A, diode,
                        column(diode_table, "onoise_spectrum") ** 2,
                        column(ota_table, "inoise_spectrum") ** 2,
                        column(gain_table, "inoise_spectrum") ** 2,
                        response)
    return noise, model.noise_groups(devices)


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            print(f"{name} is not set", file=sys.stderr)
            return 2
    if shutil.which("ngspice") is None:
        print("ngspice not found", file=sys.stderr)
        return 2
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    runner = Runner(os.environ["SIGNOFF_DIR"], Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    os.environ["SIGNOFF_NETLIST"], os.environ.get("PDK_ROOT", "/opt/pdk"))

    fronts = {}
    test_currents = {}
    levels = {}
    folders = {}
    for temp_c in sorted(set(TRACKING_TEMPS_C) | {corner_temp}):
        fronts[temp_c], test_currents[temp_c], levels[temp_c], folders[temp_c] = blocks_at(runner, temp_c)

    # parameters at the corner
    front = fronts[corner_temp]
    log = front.log
    emit("n", log.diode.n)
    emit("i_spec_ua", 1e6 * log.diode.i_spec)
    emit("slope_mv", 1e3 * float(log.diode.slope(REFERENCE_A)))
    emit("lost_x_na", 1e9 * (log.path_x + log.lost_x))
    emit("lost_y_na", 1e9 * (log.path_y + log.lost_y))
    emit("offset_mv", 1e3 * log.offset)
    emit("ota_gain_db", 20 * np.log10(log.ota_gain))
    emit("gain", front.gain.gain)
    emit("gain_offset_mv", 1e3 * front.gain.offset)

    # agreement with the transistors on the log transfer
    measured = transfer_at(runner, folders[corner_temp])
    predicted = log.output(SWEEP_A, REFERENCE_A)
    difference = 1e3 * (predicted - measured)
    np.savetxt(folders[corner_temp] / "agreement.txt",
               np.column_stack([SWEEP_A, measured, predicted]), header="iy_a v_log v_model", comments="")
    emit("agreement_mv", abs(tester.worst(difference)))

    # the model's own conformance after a fit at the corner
    fitted = tester.fit(front.test_readings(test_currents[corner_temp]))
    errors = model.ratio_errors_pct(front, fitted, SWEEP_A, REFERENCE_A, corner_temp, corner_temp)
    np.savetxt(folders[corner_temp] / "model_transfer.txt",
               np.column_stack([SWEEP_A, front.output(SWEEP_A, REFERENCE_A), errors]),
               header="iy_a v_out error_pct", comments="")
    emit("fit_error_pct", abs(tester.worst(errors)))

    # tracking after a fit at 27 C
    tracking = {temp_c: fronts[temp_c] for temp_c in TRACKING_TEMPS_C}
    emit("tracking_pct", model.tracking_pct(tracking, test_currents, SWEEP_A, REFERENCE_A, FIT_TEMP_C))

    # noise at 20 nA
    noise, ota_shares = noise_at(runner, folders[corner_temp], front, levels[corner_temp])
    slope = float(log.diode.slope(NOISE_CURRENT_A))
    emit("noise_slope_mv", 1e3 * slope)
    emit("noise_pct", noise.ratio_pct(noise.total, slope))
    emit("diode_noise_pct", noise.ratio_pct(noise.diodes, slope))
    emit("ota_noise_pct", noise.ratio_pct(noise.ota, slope))
    emit("gain_noise_pct", noise.ratio_pct(noise.gain, slope))
    emit("shot_pct", noise.ratio_pct(noise.shot, slope))

    # share of the band's noise power by device group
    for name, share in noise.budget(ota_shares).items():
        emit(f"share_{name.replace(' ', '_')}_pct", share)
    np.savetxt(folders[corner_temp] / "model_noise.txt",
               np.column_stack([noise.frequency, noise.diodes, noise.ota, noise.gain, noise.shot]),
               header="frequency diodes ota gain shot", comments="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
