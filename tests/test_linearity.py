# ============================================================================
# test_linearity.py   best-fit code error
# ============================================================================

import numpy as np
import pytest

from yamrefpipe.linearity import best_fit_error, ideal_errors
from yamrefpipe.waves import MeasurementError

LEVELS = np.linspace(-0.55, 0.55, 16)
CODES = np.round(511.5 + LEVELS * 1024 / 1.2)


def test_straight_codes():
    assert best_fit_error(LEVELS, CODES) <= 0.5


@pytest.mark.parametrize("planted", [3, 6])
def test_planted_error(planted):
    codes = CODES.copy()
    codes[7] += planted
    assert best_fit_error(LEVELS, codes) == pytest.approx(planted * 15 / 16, abs=0.6)


def test_worst_in_both_orders():
    first, second = CODES.copy(), CODES.copy()
    first[2] += 1
    first[12] -= 4
    second[2] -= 4
    second[12] += 1
    assert best_fit_error(LEVELS, first) == pytest.approx(best_fit_error(LEVELS, second), abs=0.6)
    assert best_fit_error(LEVELS, first) > 3


def test_gain_and_offset_are_removed():
    assert best_fit_error(LEVELS, np.round(300 + LEVELS * 700)) <= 0.5


def test_falling_codes_fail():
    with pytest.raises(MeasurementError):
        best_fit_error(LEVELS, CODES[::-1])


@pytest.mark.parametrize("codes", [CODES[:5], np.where(LEVELS > 0, np.nan, CODES)])
def test_garbled_codes_fail(codes):
    with pytest.raises(MeasurementError):
        best_fit_error(LEVELS, codes)


def test_too_few_levels_fail():
    with pytest.raises(MeasurementError):
        best_fit_error([0.1, 0.1, 0.2], [600, 600, 700])


def test_ideal_errors_known_offset_and_gain():
    codes = 511.5 + 3 + 0.99 * LEVELS * 1024 / 1.2
    offset, gain_error = ideal_errors(LEVELS, codes, 0.6)
    assert offset == pytest.approx(3.0)
    assert gain_error == pytest.approx(-1.0)


def test_ideal_errors_bad_reference_fails():
    with pytest.raises(MeasurementError):
        ideal_errors(LEVELS, CODES, 0.0)
