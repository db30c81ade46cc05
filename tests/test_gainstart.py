import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "gainstart.py"
spec = importlib.util.spec_from_file_location("gainstart", SCRIPT)
gainstart = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gainstart)


def write_table(path, names, columns):
    lines = [" ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def three_poles(frequency):
    return 1000.0 / ((1 + 1j * frequency / 100.0) * (1 + 1j * frequency / 300e3) ** 2)


def write_run(folder, ring_period=None, held=three_poles, released=three_poles):
    time = np.linspace(0.0, 2e-3, 20001)
    outcm = np.full_like(time, 0.54)
    if ring_period is not None:
        inside = (time > 0.2e-3) & (time < 1e-3)
        outcm[inside] += 0.25 * np.sin(2 * np.pi * time[inside] / ring_period)
    zeros = np.zeros_like(time)
    write_table(folder / "gainstart.txt", ["time", "outcm", "outdiff", "vcm", "cmfb", "tail_mid"],
                [time, outcm, zeros, zeros + 0.54, zeros, zeros])

    # a unilateral loop: the voltage injection sees the loop gain, the current injection none
    frequency = np.logspace(0, 8, 321)
    for state, loop in (("held", held), ("released", released)):
        gain = loop(frequency)
        vx = -gain / (1 + gain)
        i2 = np.full_like(gain, 1 / (1 + 1e12))
        write_table(folder / f"cm_{state}_v.txt", ["frequency", "vxp", "vxp", "vxn", "vxn"],
                    [frequency, vx.real, vx.imag, vx.real, vx.imag])
        write_table(folder / f"cm_{state}_i.txt", ["frequency", "ivp", "ivp", "ivn", "ivn"],
                    [frequency, i2.real, i2.imag, i2.real, i2.imag])


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def expected_margin():
    frequency = np.logspace(4, 7, 300001)
    gain = three_poles(frequency)
    index = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + math.degrees(np.angle(gain[index]) - 2 * math.pi * (np.angle(gain[index]) > 0)), frequency[index]


def test_steady_run_passes_with_known_margin(tmp_path, capsys):
    write_run(tmp_path)
    assert gainstart.main(["gainstart.py", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    margin, crossover = expected_margin()
    assert found["held_cm_swing_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["held_cm_pm_deg"] == pytest.approx(margin, abs=0.5)
    assert found["released_cm_crossover_khz"] == pytest.approx(crossover / 1e3, rel=0.02)
    assert found["held_cm_gain_at_180"] == pytest.approx(abs(three_poles(300e3)), rel=0.05)


def test_limit_cycle_fails_with_its_period(tmp_path, capsys):
    write_run(tmp_path, ring_period=8.5e-6)
    assert gainstart.main(["gainstart.py", str(tmp_path)]) == 1
    found = figures(capsys.readouterr().out)
    assert found["held_cm_swing_mv"] == pytest.approx(500.0, rel=0.01)
    assert found["held_cm_period_us"] == pytest.approx(8.5, rel=0.01)
    assert found["released_cm_swing_mv"] == pytest.approx(0.0, abs=1e-6)


def test_loop_without_margin_fails(tmp_path, capsys):
    write_run(tmp_path, held=lambda frequency: 3 * three_poles(frequency) * 1e3)
    assert gainstart.main(["gainstart.py", str(tmp_path)]) == 1
    found = figures(capsys.readouterr().out)
    assert found["held_cm_pm_deg"] < 0
    assert found["held_cm_gain_at_180"] == pytest.approx(500, rel=0.05)
    assert found["released_cm_pm_deg"] > 0


def test_loop_that_never_crosses_fails(tmp_path, capsys):
    write_run(tmp_path, released=lambda frequency: 3 + 0 * frequency)
    assert gainstart.main(["gainstart.py", str(tmp_path)]) == 1
    assert "released: common-mode loop has no margin" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "cm_released_i.txt").unlink()
    assert gainstart.main(["gainstart.py", str(tmp_path)]) == 2
    assert "cm_released_i.txt" in capsys.readouterr().err
