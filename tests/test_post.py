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
