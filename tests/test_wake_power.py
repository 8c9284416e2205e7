# ============================================================================
# test_wake_power.py   wake-up count, supply power, power-down current
# ============================================================================

import numpy as np
import pytest

from yamrefpipe import power, wake
from yamrefpipe.waves import MeasurementError

PERIOD = 200e-9
RELEASE = 420e-9


def ready_instants(count, first_edge=2):
    return 10e-9 + PERIOD * (np.arange(count) + first_edge + 6)


def test_wake_count():
    codes = [0, 3, 400, 700, 810, 860, 897, 898, 900, 901, 900, 900, 899, 900]
    ready = ready_instants(len(codes))
    # code 7 (898) is the first within 2 LSB of 900 that stays; it is ready
    # at 3.01 us, which is 12.95 clocks after release
    assert wake.wake_clocks(codes, ready, RELEASE, PERIOD) == 13


def test_late_outlier_counts():
    codes = [897, 899, 900, 901, 905, 900, 900, 899, 900, 900, 900]
    ready = ready_instants(len(codes))
    assert wake.wake_clocks(codes, ready, RELEASE, PERIOD) == int(np.ceil((ready[5] - RELEASE) / PERIOD))


def test_unsettled_end_fails():
    codes = [900, 900, 900, 900, 900, 900, 880, 900, 920, 900, 905]
    with pytest.raises(MeasurementError):
        wake.wake_clocks(codes, ready_instants(len(codes)), RELEASE, PERIOD)


def test_too_few_codes_fail():
    with pytest.raises(MeasurementError):
        wake.wake_clocks([900, 900], ready_instants(2), RELEASE, PERIOD)


def test_supply_power():
    # 1 mA for 6 us from 1.8 V is 1.8 mW
    assert power.supply_power_mw(-6e-9, 6e-6, 1.8) == pytest.approx(1.8)


def test_supply_power_sign():
    with pytest.raises(MeasurementError):
        power.supply_power_mw(6e-9, 6e-6, 1.8)


def test_powerdown_current_adds_magnitudes():
    assert power.powerdown_current_ua(-1.5e-6, 0.5e-6) == pytest.approx(2.0)
    assert power.powerdown_current_ua(0.5e-6, -1.5e-6) == pytest.approx(2.0)


def test_rail_excursion_both_rails():
    assert power.rail_excursion(-0.02, 1.0, 1.9) == pytest.approx(0.02)
    assert power.rail_excursion(0.1, 2.0, 1.9) == pytest.approx(0.1)
    assert power.rail_excursion(0.0, 1.9, 1.9) == 0.0


def test_rail_excursion_swapped_fails():
    with pytest.raises(MeasurementError):
        power.rail_excursion(1.0, 0.0, 1.9)
