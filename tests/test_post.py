# ============================================================================
# test_post.py   bench figures from written tables
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest
from conftest import pipeline_waves

from yamrefpipe import post
from yamrefpipe.waves import MeasurementError, read_scalars, read_table

CASES = Path(__file__).parent / "cases"


def write_adc(folder, levels):
    inputs = np.repeat(levels, 2)
    time, clock, raw = pipeline_waves(inputs)
    vind = np.zeros_like(time)
    for n, level in enumerate(inputs):
        vind[time >= 10e-9 + n * 200e-9 - 50e-9] = level
    names = ["time", "v(clk)", "vind"] + [f"v(raw{bit})" for bit in range(19)]
    columns = [time, clock, vind] + [raw[bit] for bit in range(19)]
    rows = np.column_stack(columns)
    with open(folder / "adc.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.6e")
    (folder / "supply.txt").write_text("qvdda -6e-9\nqsource -1e-10\nwindow 6e-6\nvdd 1.8\n")


def test_adc_figures(tmp_path, capsys):
    levels = np.linspace(-0.55, 0.55, 16) + 0.37e-3
    write_adc(tmp_path, levels)
    assert post.main(["adc", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["error_lsb"]) <= 0.5
    assert float(printed["power_mw"]) == pytest.approx(1.8 + 0.03)
    assert float(printed["margin_ns"]) == pytest.approx(98, abs=0.5)


def test_adc_level_count_checked(tmp_path):
    write_adc(tmp_path, np.linspace(-0.5, 0.5, 15))
    assert post.main(["adc", "--dir", str(tmp_path)]) == 1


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


def write_residue_run(path, inputs, step, dither_step, calstart, periods, bow=0.0, vdd=1.8):
    """A stage-1 run: the input of period p is converted and its residue shown through the next phi2."""
    time = np.arange(0, 10e-9 + periods * 200e-9, 0.5e-9)
    start = 10e-9
    clock = np.where((time >= start) & (np.mod(time - start, 200e-9) < 100e-9), vdd, 0.0)
    period = np.floor((time - start) / 200e-9).astype(int)
    vind, residue, dp, dn = (np.zeros_like(time) for _ in range(4))
    for p in range(periods):
        held = (time >= start + p * 200e-9 - 50e-9) & (time < start + (p + 1) * 200e-9 - 50e-9)
        vin = inputs[p] if p < len(inputs) else 0.15
        vind[held] = vin
        now = period == p
        if calstart <= p < calstart + 6:
            forced = (p - calstart) % 2 == 1 and p < calstart + 4
            out = 0.3 - (step if forced else 0.0) + (dither_step if p == calstart + 5 else 0.0)
            decision = 1 if forced else 0
        else:
            decision = 1 if vin > 0.15 else (-1 if vin < -0.15 else 0)
            out = 2 * vin - decision * 0.6 + bow * (abs(vin) < 0.03)
        residue[now] = out
        dp[now] = vdd * (decision == 1)
        dn[now] = vdd * (decision == -1)
    rows = np.column_stack([time, clock, vind, residue, dp, dn])
    with open(path, "w") as handle:
        handle.write("time v(clk) vind residue v(dp) v(dn)\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_residue_figures(tmp_path, capsys):
    inputs = [0.0, 0.0] + list(np.linspace(-0.6, 0.6, 30))
    write_residue_run(tmp_path / "sweep.txt", inputs, 0.6, 0.0117, 32, 40)
    write_residue_run(tmp_path / "cal0.txt", [0.0, 0.0], 0.6 * 0.973, 0.0, 2, 9)
    write_residue_run(tmp_path / "cal127.txt", [0.0, 0.0], 0.6 * 1.027, 0.0, 2, 9)
    (tmp_path / "residue.txt").write_text("vdd 1.8\nvref_be 0.6\ninputs 30\nfirst 3\ncal_sweep 32\ncal_short 2\n")
    assert post.main(["residue", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["error_mv"]) < 1e-3
    assert float(printed["dac_step64_lsb"]) == pytest.approx(256, abs=0.01)
    assert float(printed["trim_span_pct"]) == pytest.approx(2.7, abs=0.01)
    # 11.7 mV of residue is 5 residue LSB, half of it 2.5
    assert float(printed["dither_lsb"]) == pytest.approx(2.5, abs=0.01)


def test_residue_with_a_bent_segment(tmp_path, capsys):
    inputs = [0.0, 0.0] + list(np.linspace(-0.6, 0.6, 30))
    # 2 mV on the two inputs nearest zero, against a line through eight points
    write_residue_run(tmp_path / "sweep.txt", inputs, 0.6, 0.0, 32, 40, bow=0.002)
    write_residue_run(tmp_path / "cal0.txt", [0.0, 0.0], 0.6 * 0.973, 0.0, 2, 9)
    write_residue_run(tmp_path / "cal127.txt", [0.0, 0.0], 0.6 * 1.027, 0.0, 2, 9)
    (tmp_path / "residue.txt").write_text("vdd 1.8\nvref_be 0.6\ninputs 30\nfirst 3\ncal_sweep 32\ncal_short 2\n")
    assert post.main(["residue", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert 1.2 < float(printed["error_mv"]) < 2.0
