# ============================================================================
# test_capture.py   raw-bit capture and code alignment
# ============================================================================

import numpy as np
import pytest
from conftest import PERIOD, controller_waves, ideal_code, pipeline_waves

from yamrefpipe import capture
from yamrefpipe.waves import MeasurementError

INPUTS = [-0.55, -0.31, -0.149, 0.0004, 0.151, 0.33, 0.52, 0.07]


def test_codes_of_an_ideal_pipeline():
    time, clock, raw = pipeline_waves(INPUTS)
    codes, samples, ready = capture.capture(time, clock, raw, 1.8)
    assert list(codes[: len(INPUTS)]) == [ideal_code(v) for v in INPUTS]


def test_code_weights():
    assert ideal_code(0.0004) - ideal_code(-0.0004) == 1
    assert ideal_code(0.3) - ideal_code(-0.3) == pytest.approx(512, abs=1)


def test_sample_and_ready_instants():
    time, clock, raw = pipeline_waves(INPUTS)
    _, samples, ready = capture.capture(time, clock, raw, 1.8)
    assert samples[0] == pytest.approx(10e-9 + PERIOD / 2, abs=0.3e-9)
    assert ready[0] - samples[0] == pytest.approx(5.5 * PERIOD, abs=0.3e-9)


def test_even_stage_on_the_wrong_edge_is_seen():
    # stage 2's upper bit arriving 100 ns late lands on the other edge
    time, clock, raw = pipeline_waves(INPUTS, late=(16, PERIOD / 2))
    codes, _, _ = capture.capture(time, clock, raw, 1.8)
    assert list(codes[: len(INPUTS)]) != [ideal_code(v) for v in INPUTS]


def test_margin_of_a_clean_pipeline():
    time, clock, raw = pipeline_waves(INPUTS)
    margin = capture.smallest_margin(time, clock, raw, 1.8)
    assert margin == pytest.approx(PERIOD / 2 - 2e-9, abs=0.3e-9)


@pytest.mark.parametrize("bit", [16, 17])
def test_margin_finds_a_late_bit(bit):
    # 93 ns late puts the transition 5 ns before its capture edge
    time, clock, raw = pipeline_waves(INPUTS, late=(bit, 93e-9))
    margin = capture.smallest_margin(time, clock, raw, 1.8)
    assert margin == pytest.approx(5e-9, abs=0.3e-9)


def test_missing_bit_fails():
    time, clock, raw = pipeline_waves(INPUTS)
    del raw[7]
    with pytest.raises(MeasurementError):
        capture.capture(time, clock, raw, 1.8)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 4, 401)
    wave = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert capture.crossings(time, wave, 0.5, +1) == pytest.approx([1.005], abs=0.006)
    assert capture.crossings(time, wave, 0.5, -1) == pytest.approx([2.995], abs=0.006)


def test_capture_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        capture.levels_at(time, time, np.array([1.5]), 0.5)


def test_margin_leaves_out_the_settling_from_the_operating_point():
    time, clock, raw = pipeline_waves(INPUTS)
    raw[5] = raw[5].copy()
    # a latch resolving just after the first rising edge, before any strobe
    raw[5][(time > 11e-9) & (time < 60e-9)] = 1.8 - raw[5][(time > 11e-9) & (time < 60e-9)]
    margin = capture.smallest_margin(time, clock, raw, 1.8)
    assert margin == pytest.approx(PERIOD / 2 - 2e-9, abs=0.3e-9)
    assert capture.smallest_margin(time, clock, raw, 1.8, start=0) < 2e-9


def test_margin_of_frozen_bits_fails():
    time, clock, raw = pipeline_waves(INPUTS)
    frozen = {bit: np.zeros_like(time) for bit in raw}
    with pytest.raises(MeasurementError):
        capture.smallest_margin(time, clock, frozen, 1.8)


def controller_run(shift=0, first_valid=0, wrong=None):
    time, clock, raw = pipeline_waves(INPUTS)
    code, valid = controller_waves(time, INPUTS, shift=shift, first_valid=first_valid, wrong=wrong)
    aligned, _, _ = capture.capture(time, clock, raw, 1.8)
    return aligned, capture.controller_codes(time, clock, code, valid, 1.8)


def test_controller_codes_agree_with_the_alignment():
    aligned, (codes, valid, samples, ready) = controller_run()
    assert list(codes[: len(INPUTS)]) == [ideal_code(v) for v in INPUTS]
    assert list(samples[: len(INPUTS)]) == list(range(len(INPUTS)))
    assert ready[0] == pytest.approx(10e-9 + 6 * PERIOD, abs=0.3e-9)
    assert capture.mismatches(codes, valid, samples, aligned) == 0


@pytest.mark.parametrize("shift", [1, -1])
def test_controller_stream_one_clock_off_is_caught(shift):
    # the inputs all differ, and after the last one both streams hold its code
    aligned, (codes, valid, samples, _) = controller_run(shift=shift)
    assert capture.mismatches(codes, valid, samples, aligned) == len(INPUTS) - 1


@pytest.mark.parametrize("first_valid, count", [(2, 1), (3, 0)])
def test_invalid_controller_codes_are_left_out(first_valid, count):
    aligned, (codes, valid, samples, _) = controller_run(first_valid=first_valid, wrong=(2, 5))
    assert capture.mismatches(codes, valid, samples, aligned) == count


def test_controller_never_valid_fails():
    aligned, (codes, valid, samples, _) = controller_run()
    with pytest.raises(MeasurementError):
        capture.mismatches(codes, np.zeros_like(valid), samples, aligned)


def test_missing_code_bit_fails():
    time, clock, _ = pipeline_waves(INPUTS)
    code, valid = controller_waves(time, INPUTS)
    del code[9]
    with pytest.raises(MeasurementError):
        capture.controller_codes(time, clock, code, valid, 1.8)
