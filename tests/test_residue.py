# ============================================================================
# test_residue.py   residue straightness, its bench read-out, DAC step, trim span
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from yamrefpipe import post, residue
from yamrefpipe.waves import MeasurementError

CASES = Path(__file__).parent / "cases"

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


# ----------------------------------------------------------------------------
# Residue bench read-out
# ----------------------------------------------------------------------------

# The sweep case holds 12 levels after three warm-up conversions. phi2e falls
# 1.0, 1.6, 2.2 and 1.3 ns after successive rising clock edges. Each
# segment's four residues sit off its line by +a, -a, -a, +a (0.3, 0.1 and
# 0.8 mV for D = -1, 0 and +1). Every residue is 0.12 mV short of its value
# 10 ns before the clock edge, one 0.3 mV over it, and picks up 0.6 mV more
# between the edge and the fall of phi2e, which is not settling. The warm-up
# conversions sit 4 mV off their line and move 5 mV in the last 10 ns.
SCALARS = CASES / "residue_scalars.txt"
FIRST_FALLS = [11.0e-9, 211.6e-9, 412.2e-9, 611.3e-9]
PERIOD = 200e-9
KICK = 0.6e-3


def sweep_case():
    """The sweep case as the bench's wrdata columns."""
    levels = [(-1, x) for x in (-0.6, -0.5, -0.4, -0.3)] + \
             [(0, x) for x in (-0.1, -1 / 30, 1 / 30, 0.1)] + \
             [(1, x) for x in (0.3, 0.4, 0.5, 0.6)]
    offsets = {-1: 0.3e-3, 0: 0.1e-3, 1: 0.8e-3}
    conversions = [(-1, -0.6, 4e-3, 5e-3)] * 3
    for index, (decision, level) in enumerate(levels):
        sign = 1 if index % 4 in (0, 3) else -1
        conversions.append((decision, level, sign * offsets[decision], -0.3e-3 if index == 5 else 0.12e-3))

    ns = 1e-9
    clock, phase, residue, inputs, plus, minus = ([], [], [], [], [], [])
    phase.append((0.0, 1.8))
    for k, (decision, level, offset, settle) in enumerate(conversions):
        edge = 10 * ns + k * PERIOD
        fall = edge + [1.0, 1.6, 2.2, 1.3][k % 4] * ns
        value = 2 * level - decision * VREF + offset
        clock += [(edge - 0.25 * ns, 0.0), (edge + 0.25 * ns, 1.8),
                  (edge + 99.75 * ns, 1.8), (edge + 100.25 * ns, 0.0)]
        phase += [(fall - 0.2 * ns, 1.8), (fall + 0.2 * ns, 0.0),
                  (edge + 101.8 * ns, 0.0), (edge + 102.2 * ns, 1.8)]
        if k > 0:
            residue += [(edge - 99.5 * ns, 0.0), (edge - 97 * ns, value - 0.01)]
        residue += [(edge - 10 * ns, value - settle), (edge, value),
                    (fall - 0.4 * ns, value + KICK), (fall + 0.5 * ns, value + KICK),
                    (fall + 1.5 * ns, 0.0)]
        start = edge - PERIOD + 1 * ns if k > 0 else 0.0
        inputs += [(start, level), (edge + 0.9 * ns, level)]
        strobe = edge - 96 * ns if k > 0 else 0.0
        plus += [(strobe, 1.8 * (decision == 1)), (edge + 103.9 * ns, 1.8 * (decision == 1))]
        minus += [(strobe, 1.8 * (decision == -1)), (edge + 103.9 * ns, 1.8 * (decision == -1))]
    stop = 10 * ns + len(conversions) * PERIOD - 150 * ns

    waves = {"v(clk)": [(0.0, 0.0)] + clock, "v(phi2e)": phase, "vind": inputs,
             "residue": residue, "v(dp)": plus, "v(dn)": minus}
    time = np.unique(np.concatenate([[t for t, _ in points] for points in waves.values()]))
    time = time[(time >= 0) & (time <= stop)]
    table = {"time": time}
    for name, points in waves.items():
        at, value = np.array(points).T
        table[name] = np.interp(time, at, value)
    return table


def bench_folder(folder, sweep=None, scalars=None):
    """A bench folder holding the sweep case, with its table altered by sweep and its scalars replaced."""
    table = sweep_case()
    if sweep:
        sweep(table)
    with open(folder / "sweep.txt", "w") as handle:
        handle.write(" ".join(table) + "\n")
        np.savetxt(handle, np.column_stack(list(table.values())), fmt="%.12e")
    (folder / "residue.txt").write_text(scalars if scalars is not None else SCALARS.read_text())
    return folder


def test_reads_at_each_fall_of_phi2e():
    table = sweep_case()
    time, clock = table["time"], table["v(clk)"]
    falls = post.phase_falls(time, clock, table["v(phi2e)"], 1.8)
    assert len(falls) == 15
    assert falls[:4] == pytest.approx(FIRST_FALLS, abs=1e-12)


def test_bench_figures(tmp_path, capsys):
    assert post.main(["residue", "--dir", str(bench_folder(tmp_path))]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["error_mv"] == pytest.approx(0.8, rel=1e-3)
    assert printed["error_dn_mv"] == pytest.approx(0.3, rel=1e-3)
    assert printed["error_dz_mv"] == pytest.approx(0.1, rel=1e-3)
    assert printed["error_dp_mv"] == pytest.approx(0.8, rel=1e-3)
    assert printed["settle_error_pct"] == pytest.approx(0.05, rel=1e-3)


def test_rising_phi2e_is_not_read(tmp_path):
    def invert(table):
        table["v(phi2e)"] = 1.8 - table["v(phi2e)"]
    with pytest.raises(MeasurementError):
        post.residue_bench(bench_folder(tmp_path, invert))


def test_missing_fall_fails(tmp_path):
    # phi2e held high through the fall after rising edge 6
    def hold(table):
        time = table["time"]
        table["v(phi2e)"][(time > 1.2e-6) & (time < 1.32e-6)] = 1.8
    with pytest.raises(MeasurementError, match="edge 6"):
        post.residue_bench(bench_folder(tmp_path, hold))


def test_run_ending_before_the_last_fall_fails(tmp_path):
    def cut(table):
        kept = table["time"] < 2.8105e-6
        for name in table:
            table[name] = table[name][kept]
    with pytest.raises(MeasurementError, match="11 conversions"):
        post.residue_bench(bench_folder(tmp_path, cut))


def test_missing_phi2e_fails(tmp_path):
    with pytest.raises(MeasurementError, match="phi2e"):
        post.residue_bench(bench_folder(tmp_path, lambda table: table.pop("v(phi2e)")))


def test_garbled_sweep_fails(tmp_path):
    shutil.copy(CASES / "residue_sweep_garbled.txt", tmp_path / "sweep.txt")
    shutil.copy(SCALARS, tmp_path / "residue.txt")
    with pytest.raises(MeasurementError):
        post.residue_bench(tmp_path)


def test_missing_sweep_fails(tmp_path):
    shutil.copy(SCALARS, tmp_path / "residue.txt")
    with pytest.raises(MeasurementError):
        post.residue_bench(tmp_path)


def test_missing_scalar_fails(tmp_path):
    with pytest.raises(MeasurementError, match="vref_be"):
        post.residue_bench(bench_folder(tmp_path, scalars="vdd 1.8\ninputs 12\nfirst 3\n"))


def test_failed_bench_exits_non_zero(tmp_path):
    assert post.main(["residue", "--dir", str(bench_folder(tmp_path, lambda table: table.pop("vind")))]) == 1
