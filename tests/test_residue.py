# ============================================================================
# test_residue.py   residue straightness, DAC step and trim span
# ============================================================================

import numpy as np
import pytest

from yamrefpipe import residue
from yamrefpipe.waves import MeasurementError

VREF = 0.6
INPUTS = np.linspace(-0.6, 0.6, 30)
DECISIONS = np.where(INPUTS > VREF / 4, 1, np.where(INPUTS > -VREF / 4, 0, -1))
RESIDUES = 2 * INPUTS - DECISIONS * VREF


def test_straight_segments():
    assert residue.worst_segment_error(INPUTS, RESIDUES, DECISIONS) < 1e-12


def test_each_segment_has_its_own_line():
    # a step of 10 mV between segments is no error: each segment is fitted alone
    bent = RESIDUES + 0.01 * DECISIONS
    assert residue.worst_segment_error(INPUTS, bent, DECISIONS) < 1e-12


@pytest.mark.parametrize("size", [1e-3, 2e-3])
def test_bow_in_one_segment(size):
    bowed = RESIDUES + size * (DECISIONS == 0) * (1 - (INPUTS / 0.15) ** 2)
    error = residue.worst_segment_error(INPUTS, bowed, DECISIONS)
    assert 0.5 * size < error < 0.8 * size


def test_worst_segment_in_both_orders():
    low, high = RESIDUES.copy(), RESIDUES.copy()
    low[2] += 2e-3
    low[27] += 0.5e-3
    high[2] += 0.5e-3
    high[27] += 2e-3
    errors_low = residue.segment_errors(INPUTS, low, DECISIONS)
    errors_high = residue.segment_errors(INPUTS, high, DECISIONS)
    assert errors_low[-1] > errors_low[1] and errors_high[1] > errors_high[-1]
    assert max(errors_low.values()) == pytest.approx(max(errors_high.values()), rel=1e-6)


def test_dac_step_sign():
    assert residue.dac_step(0.3, -0.3) == pytest.approx(0.6)
    with pytest.raises(MeasurementError):
        residue.dac_step(-0.3, 0.3)


def test_trim_span():
    assert residue.trim_span_percent(0.6 * 0.973, 0.6, 0.6 * 1.03) == pytest.approx(2.7)
    with pytest.raises(MeasurementError):
        residue.trim_span_percent(0.6 * 1.03, 0.6, 0.6 * 0.973)


def test_sparse_segment_fails():
    with pytest.raises(MeasurementError):
        residue.segment_errors(INPUTS[:12], RESIDUES[:12], DECISIONS[:12])


def test_bad_decision_fails():
    with pytest.raises(MeasurementError):
        residue.segment_errors(INPUTS, RESIDUES, DECISIONS * 2)
