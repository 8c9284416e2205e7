# ============================================================================
# residue.py   stage residue straightness on each comparator segment
# ============================================================================

import numpy as np

from .waves import MeasurementError

POINTS_PER_SEGMENT = 3


def segment_errors(inputs, residues, decisions):
    """Largest distance of the residue from its own least-squares line, for each decision.

    Returns a dict from the decision (-1, 0, +1) to that distance, in the
    units of the residues.
    """
    inputs = np.asarray(inputs, dtype=float)
    residues = np.asarray(residues, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if not inputs.shape == residues.shape == decisions.shape:
        raise MeasurementError("inputs, residues and decisions differ in shape")
    if not set(decisions.tolist()) <= {-1, 0, 1}:
        raise MeasurementError("a decision is not -1, 0 or +1")
    errors = {}
    for decision in (-1, 0, 1):
        chosen = decisions == decision
        if np.count_nonzero(chosen) < POINTS_PER_SEGMENT:
            raise MeasurementError(f"segment {decision:+d} has fewer than {POINTS_PER_SEGMENT} inputs")
        slope, offset = np.polyfit(inputs[chosen], residues[chosen], 1)
        errors[decision] = float(np.max(np.abs(residues[chosen] - (slope * inputs[chosen] + offset))))
    return errors


def worst_segment_error(inputs, residues, decisions):
    return max(segment_errors(inputs, residues, decisions).values())


def dac_step(residue_zero, residue_plus):
    """DAC step of a stage from the residues of one input with its decision forced to 0 and to +1."""
    step = residue_zero - residue_plus
    if step <= 0:
        raise MeasurementError(f"the forced +1 residue is not below the forced 0 one (step {step:.4g})")
    return step


def trim_span_percent(step_low, step_mid, step_high):
    """The smaller of the two trim spans about mid-code, in percent of the mid-code step."""
    if not step_low < step_mid < step_high:
        raise MeasurementError("the DAC step does not rise with the trim code")
    return 100 * min(step_mid - step_low, step_high - step_mid) / step_mid
