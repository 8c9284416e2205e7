# ============================================================================
# test_compare.py   raw decisions of two runs
# ============================================================================

import numpy as np
from conftest import pipeline_waves

from yamrefpipe import compare

LEVELS = np.linspace(-0.5, 0.5, 8)


def write_run(folder, late=None, flip=None):
    time, clock, raw = pipeline_waves(LEVELS, late=late)
    if flip:
        bit, start, stop = flip
        chosen = (time >= start) & (time < stop)
        raw[bit][chosen] = 1.8 - raw[bit][chosen]
    names = ["time", "v(clk)"] + [f"v(raw{bit})" for bit in range(19)]
    rows = np.column_stack([time, clock] + [raw[bit] for bit in range(19)])
    folder.mkdir()
    with open(folder / "adc.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.6e")
    (folder / "supply.txt").write_text("vdd 1.8\n")


def test_equal_runs(tmp_path, capsys):
    write_run(tmp_path / "a")
    write_run(tmp_path / "b")
    assert compare.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    assert "differing_decisions = 0" in capsys.readouterr().out


def test_one_flipped_decision(tmp_path, capsys):
    # stage 2 (raw bit 16) is captured at falling edges: flip it over one of them
    write_run(tmp_path / "a")
    write_run(tmp_path / "b", flip=(16, 10e-9 + 3 * 200e-9 + 60e-9, 10e-9 + 3 * 200e-9 + 140e-9))
    assert compare.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    out = capsys.readouterr().out
    assert "differing_decisions = 1" in out
    assert "edge 3 raw bit 16" in out


def test_flip_between_edges_is_no_difference(tmp_path, capsys):
    # the same flip placed where no edge captures raw bit 16
    write_run(tmp_path / "a")
    write_run(tmp_path / "b", flip=(16, 10e-9 + 3 * 200e-9 + 10e-9, 10e-9 + 3 * 200e-9 + 60e-9))
    assert compare.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    assert "differing_decisions = 0" in capsys.readouterr().out


def test_missing_run_fails(tmp_path):
    write_run(tmp_path / "a")
    assert compare.main([str(tmp_path / "a"), str(tmp_path / "none")]) == 1


def test_early_sample_left_out(tmp_path, capsys):
    # raw bit 16 at falling edge 3 is stage 2 of sample 2
    write_run(tmp_path / "a")
    write_run(tmp_path / "b", flip=(16, 10e-9 + 3 * 200e-9 + 60e-9, 10e-9 + 3 * 200e-9 + 140e-9))
    assert compare.main([str(tmp_path / "a"), str(tmp_path / "b"), "--first", "3"]) == 0
    assert "differing_decisions = 0" in capsys.readouterr().out
    assert compare.main([str(tmp_path / "a"), str(tmp_path / "b"), "--first", "2"]) == 0
    assert "differing_decisions = 1" in capsys.readouterr().out


def test_sample_of_each_edge():
    assert compare.sample_of(7, 18) == 6
    assert compare.sample_of(7, 4) == 3
    assert compare.sample_of(7, 0) == 2
