import os
import stat

import numpy as np
import pytest

from eldlogratio import modelbench

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""


def test_header_takes_the_temperature():
    text = modelbench.header_at(HEADER, 70.0)
    assert ".temp 70\n" in text
    assert ".temp 27" not in text
    assert ".param vdd=1.2" in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 0\n"])
def test_header_without_one_temperature_fails(header):
    with pytest.raises(modelbench.RunError, match="temp"):
        modelbench.header_at(header, 0.0)


def test_figures_of_a_log():
    log = "Circuit: x\nlost_x_na = 0.0294792\n  level_x_v = 0.629227\nota_gain = 1109.2\nnote = text\n"
    with pytest.raises(modelbench.RunError, match="note"):
        modelbench.figures(log)
    values = modelbench.figures(log.replace("note = text\n", ""))
    assert values == {"lost_x_na": 0.0294792, "level_x_v": 0.629227, "ota_gain": 1109.2}


def fake_ngspice(folder, script):
    folder.mkdir(exist_ok=True)
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.fixture
def runner(tmp_path):
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "deck.sp").write_text("title line\nr1 a 0 1k\n.end\n")
    return modelbench.Runner(tmp_path / "run", HEADER, tmp_path / "cells.spice", tmp_path / "kit")


def use(monkeypatch, folder):
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_deck_gets_header_netlist_and_parameters(runner, tmp_path, monkeypatch):
    use(monkeypatch, fake_ngspice(tmp_path / "bin", 'echo "level = 0.5"\n'))
    folder = runner.prepare(0.0)
    values = runner.run(tmp_path / "deck.sp", folder, level=0.629227)
    assert values == {"level": 0.5}
    deck = (folder / "deck.sp").read_text().splitlines()
    assert deck[0] == "title line"
    assert deck[1] == f".include {folder / 'header.spice'}"
    assert deck[2] == f".include {tmp_path / 'cells.spice'}"
    assert deck[3] == ".param level=0.629227"
    assert ".temp 0" in (folder / "header.spice").read_text()
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


def test_ngspice_error_fails_even_with_exit_zero(runner, tmp_path, monkeypatch):
    use(monkeypatch, fake_ngspice(tmp_path / "bin", 'echo "Error: no such vector onoise_spectrum"\n'))
    with pytest.raises(modelbench.RunError, match="onoise_spectrum"):
        runner.run(tmp_path / "deck.sp", runner.prepare(27.0))


def test_ngspice_exit_fails(runner, tmp_path, monkeypatch):
    use(monkeypatch, fake_ngspice(tmp_path / "bin", "exit 1\n"))
    with pytest.raises(modelbench.RunError, match="exited 1"):
        runner.run(tmp_path / "deck.sp", runner.prepare(27.0))


def transfer_file(folder, currents, garble=False):
    lines = ["iy_a v_log"] + [f"{current:g} {0.03 * np.log(current / 125e-9):.9f}" for current in currents]
    if garble:
        lines[3] = lines[3].split()[0]
    (folder / "transfer.txt").write_text("\n".join(lines) + "\n")


class Quiet:
    def run(self, deck, folder, **params):
        return {}


def test_transfer_reads_the_sweep(tmp_path):
    transfer_file(tmp_path, modelbench.SWEEP_A)
    values = modelbench.transfer_at(Quiet(), tmp_path)
    assert values[0] == pytest.approx(0.03 * np.log(20 / 125), rel=1e-6)
    assert values[-1] == pytest.approx(0.03 * np.log(400 / 125), rel=1e-6)


@pytest.mark.parametrize("currents, garble", [(modelbench.SWEEP_A[:-1], False), (modelbench.SWEEP_A, True)])
def test_transfer_short_or_garbled_fails(tmp_path, currents, garble):
    transfer_file(tmp_path, currents, garble)
    with pytest.raises((modelbench.RunError, ValueError)):
        modelbench.transfer_at(Quiet(), tmp_path)


def test_transfer_missing_fails(tmp_path):
    with pytest.raises(OSError):
        modelbench.transfer_at(Quiet(), tmp_path)


def test_main_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main() == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
