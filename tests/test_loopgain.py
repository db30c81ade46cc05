import numpy as np
import pytest

from eldlogratio import loopgain

FREQUENCY = np.logspace(0, 7, 701)
POLE1 = 1e3
POLE2 = 50e3
DC_GAIN = 1000.0


def two_pole_loop(frequency):
    s = 2j * np.pi * frequency
    return DC_GAIN / ((1 + s / (2 * np.pi * POLE1)) * (1 + s / (2 * np.pi * POLE2)))


def injections(frequency, driver_impedance, load_impedance):
    """Tian's two measurements on a transconductor loop, solved by nodal analysis.

    The driver delivers g*v(load) - v(x)/Zd into node x, the load takes v(y)/Zl,
    and g is chosen so that the true loop gain is two_pole_loop.
    """
    parallel = driver_impedance * load_impedance / (driver_impedance + load_impedance)
    g = -two_pole_loop(frequency) / parallel

    # run 1: v(y) = v(x) + 1, no current source
    vx = (g * 1.0 - 1.0 / load_impedance) / (1.0 / driver_impedance + 1.0 / load_impedance - g)
    # run 2: 1 A into x, v(y) = v(x)
    v = 1.0 / (1.0 / driver_impedance + 1.0 / load_impedance - g)
    i2 = v / load_impedance
    return vx, i2


def expected_margin():
    magnitude = np.abs(two_pole_loop(FREQUENCY))
    fine = np.logspace(2, 6, 400001)
    crossover = fine[np.argmin(np.abs(np.abs(two_pole_loop(fine)) - 1))]
    phase = np.degrees(np.arctan(crossover / POLE1) + np.arctan(crossover / POLE2))
    return 180.0 - phase, crossover


@pytest.mark.parametrize("ratio", [0.01, 1.0, 30.0])
def test_tian_recovers_the_loop_whatever_the_impedances(ratio):
    load = 1e6 / (1 + 2j * np.pi * FREQUENCY * 1e6 * 2e-12)
    driver = ratio * load
    vx, i2 = injections(FREQUENCY, driver, load)
    assert np.allclose(loopgain.tian(vx, i2), two_pole_loop(FREQUENCY), rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    margin, crossover = loopgain.phase_margin(FREQUENCY, two_pole_loop(FREQUENCY))
    expected, expected_crossover = expected_margin()
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert 10 < margin < 30


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="negative feedback"):
        loopgain.phase_margin(FREQUENCY, -two_pole_loop(FREQUENCY))


def test_loop_below_one_fails():
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY, 0.5 * two_pole_loop(FREQUENCY) / DC_GAIN)


def test_loop_never_crossing_fails():
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY, np.full(FREQUENCY.shape, 10.0 + 0j))


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY[:10], two_pole_loop(FREQUENCY))


def test_modes_in_both_orders():
    assert loopgain.mode(3.0, 1.0, "dm") == 1.0
    assert loopgain.mode(1.0, 3.0, "dm") == -1.0
    assert loopgain.mode(3.0, 1.0, "cm") == 2.0
    assert loopgain.mode(1.0, 3.0, "cm") == 2.0
    with pytest.raises(ValueError):
        loopgain.mode(1.0, 3.0, "diff")
