import numpy as np
import pytest

from eldlogratio import spectra

FREQUENCY = np.logspace(0, 6, 601)


def test_bandwidth_of_a_single_pole():
    response = 0.034 / (1 + 1j * FREQUENCY / 4e3)
    assert spectra.bandwidth(FREQUENCY, response) == pytest.approx(4e3, rel=0.01)


def test_bandwidth_scales_with_the_pole():
    slow = spectra.bandwidth(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 2e3))
    fast = spectra.bandwidth(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 4e3))
    assert fast / slow == pytest.approx(2.0, rel=0.01)


def test_flat_response_fails():
    with pytest.raises(ValueError):
        spectra.bandwidth(FREQUENCY, np.ones(FREQUENCY.shape))


def test_white_noise_integrates_to_its_band():
    density = np.full(FREQUENCY.shape, 10e-9)
    rms = spectra.integrated_rms(FREQUENCY, density, 10, 1e3)
    assert rms == pytest.approx(10e-9 * np.sqrt(990), rel=1e-3)


def test_flicker_noise_integrates_to_its_log():
    density = 1e-6 / np.sqrt(FREQUENCY)
    rms = spectra.integrated_rms(FREQUENCY, density, 10, 1e3)
    assert rms == pytest.approx(1e-6 * np.sqrt(np.log(100)), rel=2e-3)


def test_band_edges_off_the_grid():
    # ngspice's grid from 5 Hz at 20 points a decade misses both edges
    grid = 5 * 10 ** (np.arange(0, 53) / 20)
    rms = spectra.integrated_rms(grid, 1e-6 / np.sqrt(grid), 10, 1e3)
    assert rms == pytest.approx(1e-6 * np.sqrt(np.log(100)), rel=2e-3)
    rms = spectra.integrated_rms(grid, np.full(grid.shape, 10e-9), 10, 1e3)
    assert rms == pytest.approx(10e-9 * np.sqrt(990), rel=1e-6)


def test_band_not_covered_fails():
    with pytest.raises(ValueError):
        spectra.integrated_rms(FREQUENCY[120:], np.full(FREQUENCY[120:].shape, 1e-9), 10, 1e3)
    with pytest.raises(ValueError):
        spectra.integrated_rms(FREQUENCY, np.ones(5), 10, 1e3)


def test_magnitude_between_grid_points():
    frequency = np.array([100.0, 1e3, 1e4])
    response = np.array([1.0, 10.0, 100.0]) * 1j
    assert spectra.magnitude_at(frequency, response, 3162.2776601683795) == pytest.approx(31.6227766, rel=1e-6)
    assert spectra.magnitude_at(frequency, response, 1e3) == pytest.approx(10.0)


def test_magnitude_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside"):
        spectra.magnitude_at(np.array([100.0, 1e3]), np.array([1.0, 2.0]), 1e4)
