# ------------------------------------------------------------------
# test_iip3.py  Known answers for the two-tone intercept
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from jialna import measure

LOW, HIGH = 1.595e9, 1.605e9
START, STOP = 30e-9, 230e-9


def two_tone(amplitude, a1, a3):
    """EMF of two equal tones and a cubic output y = a1*x + a3*x^3."""
    time = np.arange(0, 240e-9, 2e-12)
    x = amplitude * (np.cos(2 * math.pi * LOW * time) + np.cos(2 * math.pi * HIGH * time))
    y = a1 * x + a3 * x ** 3
    return time, x, y


def expected_dbm(a1, a3):
    # intercept EMF amplitude sqrt(4/3*|a1/a3|), as available power from 50 ohm
    return 10 * math.log10((4 / 3) * abs(a1 / a3) / (8 * 50) / 1e-3)


def test_known_cubic():
    time, emf, out = two_tone(2e-3, 5.0, -50.0)
    assert measure.iip3_dbm(time, emf, out, LOW, HIGH, START, STOP) == pytest.approx(
        expected_dbm(5.0, -50.0), abs=0.05)


def test_factor_of_two_in_a3_is_seen():
    time, emf, out = two_tone(2e-3, 5.0, -100.0)
    assert measure.iip3_dbm(time, emf, out, LOW, HIGH, START, STOP) == pytest.approx(
        expected_dbm(5.0, -50.0) - 3.01, abs=0.05)


@pytest.mark.parametrize("product_hz", [2 * LOW - HIGH, 2 * HIGH - LOW])
def test_worse_side_is_taken(product_hz):
    time, emf, out = two_tone(2e-3, 5.0, -50.0)
    product = 0.75 * 50.0 * (2e-3) ** 3
    # a3 < 0, so this triples the product on one side only
    skewed = out - 2 * product * np.cos(2 * math.pi * product_hz * time)
    value = measure.iip3_dbm(time, emf, skewed, LOW, HIGH, START, STOP)
    assert value == pytest.approx(expected_dbm(5.0, -50.0) - 10 * math.log10(3), abs=0.05)


def test_window_of_broken_periods_fails():
    time, emf, out = two_tone(2e-3, 5.0, -50.0)
    with pytest.raises(measure.MeasurementError, match="whole number"):
        measure.iip3_dbm(time, emf, out, LOW, HIGH, START, STOP - 0.05e-9)
