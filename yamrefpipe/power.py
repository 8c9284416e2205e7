# ============================================================================
# power.py   supply power and power-down current
# ============================================================================

from .waves import MeasurementError


def supply_power_mw(charge, window, volts):
    """Mean power drawn from a supply whose source delivered -charge coulombs in window seconds.

    ngspice counts a source's current from its plus node through the source,
    so a supply that delivers power integrates to a negative charge.
    """
    if window <= 0:
        raise MeasurementError("the measurement window is empty")
    power = -charge * volts / window
    if power < 0:
        raise MeasurementError(f"the supply absorbs {-power * 1e3:.3g} mW, so its current is read with the wrong sign")
    return power * 1e3


def powerdown_current_ua(supply_current, source_current):
    """Sum of the magnitudes of the VDDA current and the bias source's current, in uA."""
    return (abs(supply_current) + abs(source_current)) * 1e6


def rail_excursion(lowest, highest, volts):
    """How far a pin went outside the rails 0 and volts, or 0 if it stayed inside."""
    if lowest > highest:
        raise MeasurementError("the lowest value of the pin lies above its highest")
    return max(highest - volts, -lowest, 0.0)
