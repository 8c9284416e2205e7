# ============================================================================
# test_model.py   known answers of the behavioural model
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from blocktable import VREF, ideal_blocks, references, write_blocks
from yamrefpipe import model
from yamrefpipe.waves import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_ideal_converter_reaches_ideal_sndr():
    converter = model.build(ideal_blocks())
    sndr, _ = model.sndr(converter, 64, 64)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.3)


def test_capacitor_ratio_error_gives_its_inl_before_calibration():
    converter = model.build(ideal_blocks(c1_1=1.01 * 500e-15))
    inl, _, _ = model.inl_dnl(model.transitions(converter, 64, 64))

    level = np.linspace(-0.6, 0.6, 100001)
    decision = (level > VREF / 4).astype(int) + (level > -VREF / 4).astype(int) - 1
    codes = 256 * 2.01 * level / VREF - 256 * 0.01 * decision
    gain, offset = np.polyfit(level, codes, 1)
    expected = np.max(np.abs(codes - (gain * level + offset)))
    assert inl == pytest.approx(expected, abs=0.1)
    assert expected > 1.5


@pytest.mark.parametrize("scale, direction", [(1.005, -1), (0.995, +1)])
def test_calibration_converges_from_both_sides(scale, direction):
    converter = model.build(ideal_blocks(**references(1, scale), **references(2, 2 - scale)))
    result = model.calibrate(converter)
    assert np.sign(result.trim1 - 64) == direction
    assert np.sign(result.trim2 - 64) == -direction
    assert abs(model.step_error_lsb(converter, 1, result.trim1, result.trim2)) <= 0.15
    assert abs(model.step_error_lsb(converter, 2, result.trim1, result.trim2)) <= 0.15
    assert result.trim_limit == 0
    assert 0 < result.conversions <= model.IDLE_BUDGET


def test_step_beyond_trim_span_saturates_and_misses():
    converter = model.build(ideal_blocks(**references(1, 0.95)))
    result = model.calibrate(converter)
    assert result.trim1 == 127 and result.trim_limit == 1
    assert result.conversions == model.NOT_REACHED


def test_step_error_follows_reference():
    converter = model.build(ideal_blocks(**references(1, 1.005)))
    assert model.step_error_lsb(converter, 1, 64, 64) == pytest.approx(0.005 * 256, abs=0.05)
    assert model.step_error_lsb(converter, 2, 64, 64) == pytest.approx(0.0, abs=0.05)


def test_sampling_distortion_is_recovered():
    blocks = ideal_blocks()
    x = blocks["sine_ideal"]
    blocks["sine_sampled"] = 0.98 * x + 0.02 * x ** 3
    a2, a3, b11 = model.fit_distortion(blocks)
    assert a3 == pytest.approx(0.02 / 0.98, rel=0.02)
    assert abs(a2) < 1e-6 and abs(b11) < 1e-6
    assert model.hd3_db(a3) == pytest.approx(20 * np.log10(0.02 / 0.98 * 0.5348 ** 2 / 4), abs=0.2)


def test_gain_error_has_size_and_sign():
    blocks = ideal_blocks()
    vin, decision = blocks["res1_vin"], blocks["res1_d"]
    blocks["res1_vout"] = 2.01 * vin - decision * VREF
    error = model.gain_error_pct(model.build(blocks), blocks)
    assert error == pytest.approx(100 * (2 / 2.01 - 1), abs=0.01)


def test_garbled_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_blocks(CASES / "blocks_garbled.txt")
    blocks = ideal_blocks()
    del blocks["thr3_lo"]
    with pytest.raises(MeasurementError, match="thr3_lo"):
        model.read_blocks(write_blocks(tmp_path / "blocks.txt", blocks))
    with pytest.raises(MeasurementError):
        model.read_blocks(tmp_path / "absent.txt")


def test_table_round_trip(tmp_path):
    blocks = model.read_blocks(write_blocks(tmp_path / "blocks.txt", ideal_blocks()))
    assert blocks["ref1_64"] == pytest.approx(VREF)
    assert len(blocks["stage1_vout"]) == 9


def test_dnl_of_a_missing_code():
    converter = model.build(ideal_blocks())
    levels = model.transitions(converter, 64, 64)
    _, dnl, _ = model.inl_dnl(levels)
    assert dnl < 0.05
    levels[500] = levels[501]
    _, dnl, _ = model.inl_dnl(levels)
    assert dnl == pytest.approx(1.0, abs=0.05)
