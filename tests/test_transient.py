import numpy as np
import pytest

from eldlogratio import transient

TIME = np.linspace(0, 10e-3, 10001)


def test_intervals_of_a_pulse_train():
    logic = ((TIME > 1e-3) & (TIME < 2e-3)) | (TIME > 8e-3)
    intervals = transient.high_intervals(TIME, logic * 1.2, 0.6)
    assert len(intervals) == 2
    assert intervals[0][0] == pytest.approx(1e-3, abs=2e-6)
    assert intervals[0][1] == pytest.approx(2e-3, abs=2e-6)
    assert intervals[1][1] == TIME[-1]


def test_reading_takes_the_end_of_the_interval():
    signal = np.where(TIME < 4e-3, 0.0, 0.05)
    assert transient.reading(TIME, signal, 0.0, 5e-3) == pytest.approx(0.05)
    assert transient.reading(TIME, signal, 0.0, 3e-3) == pytest.approx(0.0)


def test_reading_of_an_empty_window_fails():
    with pytest.raises(ValueError):
        transient.reading(TIME, TIME, 5e-3, 5e-3)


def test_settling_of_an_exponential():
    tau = 1e-3
    signal = 0.1 * (1 - np.exp(-(TIME - 1e-3).clip(0) / tau))
    settle = transient.settling_time(TIME, signal, 1e-3, 0.1, 0.001)
    assert settle == pytest.approx(tau * np.log(100), rel=0.01)


def test_settling_in_both_directions():
    tau = 0.5e-3
    rising = 0.1 * (1 - np.exp(-TIME / tau))
    falling = 0.1 * np.exp(-TIME / tau)
    up = transient.settling_time(TIME, rising, 0.0, 0.1, 0.001)
    down = transient.settling_time(TIME, falling, 0.0, 0.0, 0.001)
    assert up == pytest.approx(down, rel=0.01)


def test_never_settling_fails():
    with pytest.raises(ValueError):
        transient.settling_time(TIME, np.sin(2 * np.pi * 1e3 * TIME), 0.0, 0.0, 0.01)
