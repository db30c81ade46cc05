import math

import numpy as np
import pytest

from eldlogratio import tester

OFFSET = 0.004
SLOPE = 0.0345


def readings_for(ratios, offset=OFFSET, slope=SLOPE):
    return {name: offset + slope * math.log(ratio) for name, ratio in ratios.items()}


def test_fit_recovers_offset_and_slope():
    fitted = tester.fit(readings_for(tester.TEST_RATIOS))
    assert fitted.offset == pytest.approx(OFFSET, abs=1e-9)
    assert fitted.slope == pytest.approx(SLOPE, rel=1e-9)


def test_ratio_of_known_reading():
    fitted = tester.fit(readings_for(tester.TEST_RATIOS))
    reading = OFFSET + SLOPE * math.log(20 / 125)
    assert fitted.ratio(reading) == pytest.approx(0.16, rel=1e-9)


def test_error_catches_a_factor_of_two():
    fitted = tester.fit(readings_for(tester.TEST_RATIOS))
    reading = OFFSET + SLOPE * math.log(2 * 400 / 125)
    error = tester.ratio_errors_pct(fitted, [reading], [400 / 125])
    assert error[0] == pytest.approx(100.0, rel=1e-6)


def test_error_sign_follows_the_reading():
    fitted = tester.fit(readings_for(tester.TEST_RATIOS))
    high = OFFSET + SLOPE * math.log(1.01 * 0.16)
    low = OFFSET + SLOPE * math.log(0.99 * 0.16)
    errors = tester.ratio_errors_pct(fitted, [high, low], [0.16, 0.16])
    assert errors[0] == pytest.approx(1.0, rel=1e-6)
    assert errors[1] == pytest.approx(-1.0, rel=1e-6)


def test_swapped_inputs_give_a_negative_slope_and_fail():
    with pytest.raises(ValueError, match="slope"):
        tester.fit(readings_for(tester.TEST_RATIOS, slope=-SLOPE))


def test_missing_reading_fails():
    readings = readings_for(tester.TEST_RATIOS)
    del readings["unity"]
    with pytest.raises(ValueError, match="missing"):
        tester.fit(readings)


def test_garbled_reading_fails():
    readings = readings_for(tester.TEST_RATIOS)
    readings["double"] = float("nan")
    with pytest.raises(ValueError):
        tester.fit(readings)
    readings["double"] = "0.02x"
    with pytest.raises(ValueError):
        tester.fit(readings)


def test_worst_in_both_orders():
    assert tester.worst([0.2, -0.7, 0.5]) == -0.7
    assert tester.worst([0.5, -0.7, 0.2]) == -0.7
    assert tester.worst([0.9, -0.1]) == 0.9
    assert tester.worst([-0.1, 0.9]) == 0.9


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        tester.worst([])
    with pytest.raises(ValueError):
        tester.worst([0.1, float("nan")])


def test_ratio_error_lengths_must_agree():
    fitted = tester.fit(readings_for(tester.TEST_RATIOS))
    with pytest.raises(ValueError):
        tester.ratio_errors_pct(fitted, [0.0, 0.01], [1.0])


def test_slope_per_neper_at_room_temperature():
    assert tester.slope_per_neper(27.0, 1.3) == pytest.approx(0.03362, rel=1e-3)


def test_ratio_error_of_known_rms():
    assert tester.ratio_pct(27e-6, 0.034) == pytest.approx(0.0794, rel=1e-3)
    with pytest.raises(ValueError):
        tester.ratio_pct(27e-6, -0.034)
