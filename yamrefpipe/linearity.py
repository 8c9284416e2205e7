# ============================================================================
# linearity.py   code error against the best-fit line
# ============================================================================

import numpy as np

from .waves import MeasurementError


def best_fit_error(inputs, codes):
    """Largest distance, in LSB, of the codes from their least-squares line in the input."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.ndim != 1:
        raise MeasurementError("inputs and codes differ in shape")
    if len(np.unique(inputs)) < 3:
        raise MeasurementError("fewer than three distinct input levels")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise MeasurementError("an input or code is not finite")
    gain, offset = np.polyfit(inputs, codes, 1)
    if gain <= 0:
        raise MeasurementError(f"the codes fall as the input rises (gain {gain:.3g} LSB/V)")
    return float(np.max(np.abs(codes - (gain * inputs + offset))))


def ideal_errors(inputs, codes, vref, bits=10):
    """Offset in LSB and gain error in percent of the codes against the ideal transfer.

    The ideal converter puts the transition between the two middle codes at
    zero input and spans 2 vref differential with 2**bits codes.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or len(np.unique(inputs)) < 2:
        raise MeasurementError("the codes need two distinct inputs of the same count")
    if not vref > 0:
        raise MeasurementError(f"the reference {vref} is not positive")
    lsb = 2 * vref / 2 ** bits
    gain, offset = np.polyfit(inputs, codes, 1)
    return float(offset - (2 ** (bits - 1) - 0.5)), float(100 * (gain * lsb - 1))
