# ============================================================================
# test_post.py   bench figures from written tables
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest
from conftest import controller_waves, ideal_code, pipeline_waves

from yamrefpipe import post
from yamrefpipe.waves import MeasurementError, read_scalars, read_table

CASES = Path(__file__).parent / "cases"


def write_adc(folder, levels, first=5, gain=1.0, offset=0.0, shift=0, first_valid=1, wrong=None, drop=None):
    """An adc run: the first level through the start-up periods, then one level a period.

    The controller's codes follow shift, first_valid and wrong as in
    controller_waves. drop leaves one column out of the table.
    """
    inputs = np.concatenate([np.full(first, levels[0]), levels])
    converted = inputs * gain + offset
    time, clock, raw = pipeline_waves(converted)
    code, valid = controller_waves(time, converted, shift=shift, first_valid=first_valid, wrong=wrong)
    vind = np.zeros_like(time)
    for n, level in enumerate(inputs):
        vind[time >= 10e-9 + n * 200e-9 - 50e-9] = level
    waves = {"time": time, "v(clk)": clock, "vind": vind}
    waves.update({f"v(raw{bit})": raw[bit] for bit in range(19)})
    waves.update({f"v(code{bit})": code[bit] for bit in range(10)})
    waves["v(valid)"] = valid
    waves.pop(drop, None)
    with open(folder / "adc.txt", "w") as handle:
        handle.write(" ".join(waves) + "\n")
        np.savetxt(handle, np.column_stack(list(waves.values())), fmt="%.6e")
    (folder / "supply.txt").write_text(
        f"qvdda -4e-9\nqsource -6.6667e-11\nwindow 4e-6\nfirst {first}\nlevels 16\nvdd 1.8\nvref 0.6\n")


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


LEVELS = np.linspace(-0.55, 0.55, 16)[[0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]] + 0.37e-3


def test_adc_figures(tmp_path, capsys):
    write_adc(tmp_path, LEVELS)
    assert post.main(["adc", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert float(printed["error_lsb"]) <= 0.5
    assert abs(float(printed["offset_lsb"])) <= 0.5
    assert abs(float(printed["gain_error_pct"])) <= 0.1
    assert float(printed["power_mw"]) == pytest.approx(1.8 + 0.03)
    assert float(printed["margin_ns"]) == pytest.approx(98, abs=0.5)
    assert printed["align_mismatch"] == "0"
    table = (tmp_path / "codes.txt").read_text().splitlines()
    assert len(table) == 16 and table[0].split()[-3] == str(ideal_code(LEVELS[0]))


def test_adc_gain_and_offset_against_ideal(tmp_path, capsys):
    # 2% more gain and 10 LSB of offset at the input of an ideal pipeline
    write_adc(tmp_path, LEVELS, gain=1.02, offset=10 * 1.2 / 1024)
    assert post.main(["adc", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert float(printed["gain_error_pct"]) == pytest.approx(2.0, abs=0.1)
    assert float(printed["offset_lsb"]) == pytest.approx(10.0, abs=0.5)


def test_adc_codes_come_from_the_controller(tmp_path, capsys):
    # one controller code 6 LSB high, in a level's sample
    write_adc(tmp_path, LEVELS, wrong=(9, 6))
    assert post.main(["adc", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert 5.0 < float(printed["error_lsb"]) < 6.5
    assert printed["align_mismatch"] == "1"


def test_adc_stream_one_clock_late_fails(tmp_path, capsys):
    # each level's code is its neighbour's, across the full scale
    write_adc(tmp_path, LEVELS, shift=1)
    assert post.main(["adc", "--dir", str(tmp_path)]) == 1
    assert "fall" in capsys.readouterr().err


def test_adc_invalid_level_code_fails(tmp_path):
    write_adc(tmp_path, LEVELS, first_valid=6)
    assert post.main(["adc", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("column", ["v(code4)", "v(valid)"])
def test_adc_missing_controller_column_fails(tmp_path, column):
    write_adc(tmp_path, LEVELS, drop=column)
    assert post.main(["adc", "--dir", str(tmp_path)]) == 1


def test_adc_level_count_checked(tmp_path):
    write_adc(tmp_path, LEVELS[:15])
    assert post.main(["adc", "--dir", str(tmp_path)]) == 1


def test_adc_repeated_level_fails(tmp_path):
    levels = LEVELS.copy()
    levels[9] = levels[8]
    write_adc(tmp_path, levels)
    assert post.main(["adc", "--dir", str(tmp_path)]) == 1


WAKE_INPUTS = [0.0, 0.0, 0.0, 0.40, 0.47] + [0.5] * 8


def write_wake(folder, shift=0, first_valid=3, drop=None):
    """A wake run: pd falls at 421 ns and the input settles from sample 5 on."""
    time, clock, raw = pipeline_waves(WAKE_INPUTS)
    code, valid = controller_waves(time, WAKE_INPUTS, shift=shift, first_valid=first_valid)
    waves = {"time": time, "v(clk)": clock, "v(pd)": np.where(time < 421e-9, 1.8, 0.0)}
    waves.update({f"v(raw{bit})": raw[bit] for bit in range(19)})
    waves.update({f"v(code{bit})": code[bit] for bit in range(10)})
    waves["v(valid)"] = valid
    waves.pop(drop, None)
    with open(folder / "wake.txt", "w") as handle:
        handle.write(" ".join(waves) + "\n")
        np.savetxt(handle, np.column_stack(list(waves.values())), fmt="%.6e")
    (folder / "supply.txt").write_text("vdd 1.8\nperiod 2e-7\n")


def test_wake_figures(tmp_path, capsys):
    # sample 5 is the first settled one, ready at rising edge 11 (2.21 us),
    # 8.9 clocks after release
    write_wake(tmp_path)
    assert post.main(["wake", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["clocks"] == "9"
    assert printed["align_mismatch"] == "0"


def test_wake_counts_valid_codes_only(tmp_path, capsys):
    # with valid from sample 6, the first code the system sees is ready at edge 12
    write_wake(tmp_path, first_valid=6)
    assert post.main(["wake", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["clocks"] == "10"


def test_wake_stream_one_clock_late(tmp_path, capsys):
    write_wake(tmp_path, shift=1)
    assert post.main(["wake", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys)
    # samples 4 and 5 carry the codes of 3 and 4, the settled ones agree
    assert printed["clocks"] == "10"
    assert printed["align_mismatch"] == "2"


def test_wake_missing_valid_fails(tmp_path):
    write_wake(tmp_path, drop="v(valid)")
    assert post.main(["wake", "--dir", str(tmp_path)]) == 1


def test_missing_table_fails(tmp_path):
    assert post.main(["adc", "--dir", str(tmp_path)]) == 1


def test_garbled_supply_fails(tmp_path):
    shutil.copy(CASES / "garbled_supply.txt", tmp_path / "supply.txt")
    assert post.main(["powerdown", "--dir", str(tmp_path)]) == 1


def test_garbled_table_fails():
    with pytest.raises(MeasurementError):
        read_table(CASES / "garbled_table.txt")


def test_scalars_missing_file():
    with pytest.raises(MeasurementError):
        read_scalars(CASES / "no_such_file.txt")


def test_powerdown_figures(tmp_path, capsys):
    (tmp_path / "supply.txt").write_text("ivdda -1.2e-6\nisource 3e-7\nvdd 1.9\npinmax 0.05\npinmin -0.01\n")
    assert post.main(["powerdown", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["current_ua"]) == pytest.approx(1.5)
    assert float(printed["pin_excursion_mv"]) == pytest.approx(10)


def write_cal_run(path, step1, step2, dither1=0.0, dither2=0.0, calstart=2, periods=7, vdd=1.8,
                  wrong=None):
    """Stages 1 and 2 in cal as the calstages fixture runs them.

    Stage 1 is forced to +1 in period calstart + 1, stage 2 in period
    calstart, both to 0 otherwise; the dither moves from period calstart + 3.
    Stage 1 shows the conversion sampled in period p while the clock is low
    in period p, stage 2 while it is high in period p + 1. wrong = (stage,
    period) gives that conversion the other decision.
    """
    start = 10e-9
    time = np.arange(0, start + periods * 200e-9, 0.5e-9)
    phase = np.mod(time - start, 200e-9)
    clock = np.where((time >= start) & (phase < 100e-9), vdd, 0.0)
    period = np.floor((time - start) / 200e-9).astype(int)
    columns = {name: np.zeros_like(time) for name in ["residue1", "residue2", "d1p", "d1n", "d2p", "d2n"]}
    for stage, step, dither, plus in ((1, step1, dither1, 1), (2, step2, dither2, 0)):
        for p in range(periods):
            forced = p - calstart == plus
            if wrong == (stage, p):
                forced = not forced
            shown = (period == p) & (phase >= 100e-9) if stage == 1 else (period == p + 1) & (phase < 100e-9)
            columns[f"residue{stage}"][shown] = 0.3 - (step if forced else 0.0) + (dither if p >= calstart + 3 else 0.0)
            columns[f"d{stage}p"][shown] = vdd * forced
    rows = np.column_stack([time, clock] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write("time v(clk) residue1 residue2 v(d1p) v(d1n) v(d2p) v(d2n)\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_dacstep_figures(tmp_path, capsys):
    # stage 1 1% long, stage 2 2% short; 11.7 mV of dither is 5 stage-1 output LSB
    write_cal_run(tmp_path / "code64.txt", 0.6 * 1.01, 0.6 * 0.98, dither1=0.0117, dither2=0.0234)
    (tmp_path / "cal.txt").write_text("vdd 1.8\nvref_be 0.6\ncalstart 2\n")
    assert post.main(["dacstep", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert float(printed["step1_lsb"]) == pytest.approx(258.56, abs=0.01)
    assert float(printed["step2_lsb"]) == pytest.approx(125.44, abs=0.01)
    assert float(printed["step_error1_pct"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["step_error2_pct"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["dither_lsb"]) == pytest.approx(2.496, abs=0.01)
    assert float(printed["dither2_lsb"]) == pytest.approx(2.496, abs=0.01)


def test_dacstep_wrong_decision_fails(tmp_path):
    write_cal_run(tmp_path / "code64.txt", 0.6, 0.6, wrong=(2, 2))
    (tmp_path / "cal.txt").write_text("vdd 1.8\nvref_be 0.6\ncalstart 2\n")
    assert post.main(["dacstep", "--dir", str(tmp_path)]) == 1


def test_dacstep_reversed_step_fails(tmp_path):
    write_cal_run(tmp_path / "code64.txt", -0.6, 0.6)
    (tmp_path / "cal.txt").write_text("vdd 1.8\nvref_be 0.6\ncalstart 2\n")
    assert post.main(["dacstep", "--dir", str(tmp_path)]) == 1


def test_trimspan_figures(tmp_path, capsys):
    for code, (scale1, scale2) in {0: (0.973, 0.975), 64: (1.0, 1.0), 127: (1.03, 1.021)}.items():
        write_cal_run(tmp_path / f"code{code}.txt", 0.6 * scale1, 0.6 * scale2, periods=6)
    (tmp_path / "cal.txt").write_text("vdd 1.8\nvref_be 0.6\ncalstart 2\n")
    assert post.main(["trimspan", "--dir", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert float(printed["trim_span_pct"]) == pytest.approx(2.7, abs=1e-3)
    assert float(printed["trim_span2_pct"]) == pytest.approx(2.1, abs=1e-3)
    assert float(printed["step1_code127_lsb"]) == pytest.approx(263.68, abs=0.01)


def test_trimspan_missing_code_fails(tmp_path):
    for code in (0, 64):
        write_cal_run(tmp_path / f"code{code}.txt", 0.6, 0.6, periods=6)
    (tmp_path / "cal.txt").write_text("vdd 1.8\nvref_be 0.6\ncalstart 2\n")
    assert post.main(["trimspan", "--dir", str(tmp_path)]) == 1
