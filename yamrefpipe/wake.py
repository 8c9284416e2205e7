# ============================================================================
# wake.py   clocks from power-down release to settled codes
# ============================================================================

import numpy as np

from .waves import MeasurementError

FINAL_CODES = 5


def wake_clocks(codes, ready, release, period, tolerance=2):
    """Clocks after release until the first code from which every code stays within tolerance of final.

    codes are in sample order, ready their availability instants, release
    the instant pd falls and period the clock period. The final code is the
    median of the last FINAL_CODES codes, which must agree among themselves.
    """
    codes = np.asarray(codes, dtype=float)
    ready = np.asarray(ready, dtype=float)
    usable = np.isfinite(ready)
    codes, ready = codes[usable], ready[usable]
    if len(codes) < FINAL_CODES + 1:
        raise MeasurementError("too few codes to find a final value")
    final = np.median(codes[-FINAL_CODES:])
    if np.max(np.abs(codes[-FINAL_CODES:] - final)) > tolerance:
        raise MeasurementError("the last codes disagree, so the converter has not settled")
    outside = np.nonzero(np.abs(codes - final) > tolerance)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return int(np.ceil((ready[first] - release) / period - 1e-6))
