import math

import numpy as np
import pytest

from pathlib import Path

from eldlogratio import model, tables, tester

CASES = Path(__file__).parent / "cases"
N = 1.22
SPEC = 2e-6
V0 = 0.45
SWEEP = np.array([20, 50, 125, 250, 400]) * 1e-9
TEST_CURRENTS = {"quarter": (31.25e-9, 125e-9), "unity": (125e-9, 125e-9), "double": (250e-9, 125e-9)}


def diode(temp_c=27.0, n=N, i_spec=SPEC):
    return model.Transdiode(n, i_spec, V0, temp_c)


def front(temp_c=27.0, n=N, i_spec=1e3, offset=0.0, ota_gain=1e12, lost=(0.0, 0.0)):
    log = model.LogStage(diode(temp_c, n, i_spec), 0.0, 0.0, lost[0], lost[1], offset, ota_gain)
    return model.FrontEnd(log, model.GainStage(8.0, 0.0))


def test_weak_inversion_slope_is_n_vt():
    weak = diode(i_spec=1e3)
    step = float(weak.vsg(200e-9) - weak.vsg(100e-9))
    assert step == pytest.approx(N * model.thermal_voltage(27.0) * math.log(2), rel=1e-3)
    assert step == pytest.approx(0.021872, rel=1e-3)


def test_moderate_inversion_raises_the_slope():
    strong = diode()
    for current in (20e-9, 400e-9):
        numeric = (strong.vsg(current * 1.001) - strong.vsg(current / 1.001)) / math.log(1.001 ** 2)
        assert float(strong.slope(current)) == pytest.approx(float(numeric), rel=1e-5)
    assert strong.slope(400e-9) > 1.15 * strong.slope(20e-9) > 1.15 * N * model.thermal_voltage(27.0)


def test_fit_recovers_the_diode():
    current = np.logspace(-9, -5.5, 200)
    fitted = model.Transdiode.fit(diode().vsg(current), current, 27.0, 8e-9, 1e-6)
    assert fitted.n == pytest.approx(N, rel=1e-4)
    assert fitted.i_spec == pytest.approx(SPEC, rel=1e-3)
    assert fitted.v0 == pytest.approx(V0, abs=1e-5)


def test_fit_fails_on_a_short_sweep():
    current = np.logspace(-8, -7, 50)
    with pytest.raises(ValueError, match="span"):
        model.Transdiode.fit(diode().vsg(current), current, 27.0, 8e-9, 1e-6)


def test_log_stage_signs():
    thermal = N * model.thermal_voltage(27.0)
    plain = front().log
    assert float(plain.output(250e-9, 125e-9)) == pytest.approx(thermal * math.log(2), rel=1e-4)
    assert float(plain.output(62.5e-9, 125e-9)) == pytest.approx(-thermal * math.log(2), rel=1e-4)

    # a lost current on the signal side lowers its reading
    lossy = front(lost=(0.0, 1e-9)).log
    assert float(lossy.output(20e-9, 125e-9)) == pytest.approx(thermal * math.log(19e-9 / 125e-9), rel=1e-4)

    # offset at the inputs, and the ota's finite gain
    shifted = front(offset=1e-3, ota_gain=99.0).log
    assert float(shifted.output(125e-9, 125e-9)) == pytest.approx(0.99e-3, rel=1e-6)


def test_gain_stage_fit():
    v_in = np.linspace(-0.08, 0.08, 81)
    v_out = 7.9 * v_in + 0.002 + 30 * v_in ** 3 * (np.abs(v_in) > 0.07)
    stage = model.GainStage.fit(v_in, v_out, 0.06)
    assert stage.gain == pytest.approx(7.9, rel=1e-9)
    assert stage.offset == pytest.approx(0.002, abs=1e-12)
    with pytest.raises(ValueError):
        model.GainStage.fit(v_in[v_in > -0.05], v_out[v_in > -0.05], 0.06)


def test_ptat_ratio():
    fitted = tester.Fit(offset=0.01, slope=0.25)
    reading = 0.01 + 0.25 * (343.15 / 300.15) * math.log(2)
    assert float(model.ptat_ratio(fitted, reading, 27.0, 70.0)) == pytest.approx(2.0, rel=1e-9)
    assert float(model.ptat_ratio(fitted, reading, 27.0, 27.0)) > 2.1


def test_tracking_of_an_ideal_front_end_is_zero():
    fronts = {temp: front(temp) for temp in (0.0, 27.0, 70.0)}
    currents = {temp: TEST_CURRENTS for temp in fronts}
    assert model.tracking_pct(fronts, currents, SWEEP, 125e-9, 27.0) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("cold_n, hot_n", [(1.20, 1.26), (1.26, 1.20)])
def test_tracking_takes_the_worst_temperature(cold_n, hot_n):
    fronts = {0.0: front(0.0, cold_n), 27.0: front(27.0), 70.0: front(70.0, hot_n)}
    currents = {temp: TEST_CURRENTS for temp in fronts}
    worst = model.tracking_pct(fronts, currents, SWEEP, 125e-9, 27.0)

    # n 3.3 % high at one end reads 20 nA as 0.16 ** 1.033
    expected = 100 * (1 - 0.16 ** (1.26 / N - 1))
    assert worst == pytest.approx(expected, rel=1e-4)
    assert 5.5 < worst < 6.0


def test_tracking_needs_the_fit_temperature():
    fronts = {0.0: front(0.0), 70.0: front(70.0)}
    with pytest.raises(ValueError, match="fit temperature"):
        model.tracking_pct(fronts, {0.0: TEST_CURRENTS, 70.0: TEST_CURRENTS}, SWEEP, 125e-9, 27.0)


def test_noise_of_white_densities():
    frequency = np.logspace(np.log10(5), np.log10(2e3), 53)
    flat = np.ones_like(frequency)
    weak = diode(i_spec=1e3)
    noise = model.noise(frequency, 20e-9, weak, 1e-12 * flat, 0 * flat, 4e-12 * flat, flat)
    slope = float(weak.slope(20e-9))

    # two transdiodes and the gain stage, 990 Hz wide
    rms = math.sqrt(6e-12 * 990)
    assert noise.ratio_pct(noise.total, slope) == pytest.approx(100 * math.expm1(rms / slope), rel=2e-3)
    assert noise.ratio_pct(noise.gain, slope) > noise.ratio_pct(noise.diodes, slope)

    # photocurrent shot noise of both inputs, 2qI each, over gm
    shot = 2 * 2 * model.CHARGE * 20e-9 * (slope / 20e-9) ** 2
    assert noise.shot[0] == pytest.approx(shot, rel=1e-9)


def test_ota_noise_rises_with_the_input_capacitance():
    frequency = np.array([5.0, 10.0, 100.0, 1e3, 2e3])
    flat = np.ones_like(frequency)
    weak = diode(i_spec=1e3)
    noise = model.noise(frequency, 20e-9, weak, 0 * flat, flat, 0 * flat, flat)
    gm = 20e-9 / float(weak.slope(20e-9))
    assert noise.ota[3] == pytest.approx(1 + (2 * math.pi * 1e3 * 10e-12 / gm) ** 2, rel=1e-9)


def test_noise_outside_the_band_fails():
    frequency = np.logspace(2, 3, 11)
    flat = np.ones_like(frequency)
    noise = model.noise(frequency, 20e-9, diode(i_spec=1.0), flat, flat, flat, flat)
    with pytest.raises(ValueError, match="span"):
        noise.ratio_pct(noise.total, 0.03)


def test_noise_groups_of_known_devices():
    shares = model.noise_groups(tables.read_raw(CASES / "noise_devices.raw"))
    # 3 uV against 4 uV at 10 Hz: 9/25.01 and 16/25.01 of the power, and a little resistor
    assert shares["input pair"][0] == pytest.approx(9 / 25.01, rel=1e-6)
    assert shares["folding sources"][0] == pytest.approx(16 / 25.01, rel=1e-6)
    assert shares["cmfb"][0] == pytest.approx(0.01 / 25.01, rel=1e-6)
    assert sum(share[2] for share in shares.values()) == pytest.approx(1.0)


def test_device_outside_every_group_fails():
    vectors = tables.read_raw(CASES / "noise_devices.raw")
    vectors["onoise_n.xspare.xm9.nsg13_lv_nmos"] = vectors.pop("onoise_n.xota.xm1.nsg13_lv_nmos")
    with pytest.raises(ValueError, match="xspare"):
        model.noise_groups(vectors)


def test_devices_that_miss_the_output_noise_fail():
    vectors = tables.read_raw(CASES / "noise_devices.raw")
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    with pytest.raises(ValueError, match="add up"):
        model.noise_groups(vectors)


def test_budget_splits_the_band_power():
    frequency = np.logspace(0, 4, 81)
    flat = np.ones_like(frequency)
    # equal white densities of the transdiodes and the gain stage
    noise = model.noise(frequency, 20e-9, diode(i_spec=1.0), 0.5e-12 * flat, 2e-12 * flat, 1e-12 * flat, flat)
    whole = noise.budget({"ota": flat})
    assert whole["transdiodes"] == pytest.approx(whole["gain stage"], rel=1e-9)
    assert sum(whole.values()) == pytest.approx(100.0, rel=1e-9)
    budget = noise.budget({"input pair": 0.25 * flat, "folding sources": 0.75 * flat})
    assert budget["input pair"] == pytest.approx(0.25 * whole["ota"], rel=1e-9)
    assert budget["folding sources"] == pytest.approx(3 * budget["input pair"], rel=1e-9)
    assert sum(budget.values()) == pytest.approx(100.0, rel=1e-9)
