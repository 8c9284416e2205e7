# ============================================================================
# test_controller.py   controller reference, vectors and Icarus benches
# ============================================================================

import random
import re
from pathlib import Path

import pytest

from yamrefpipe import capture, ctrlbench
from yamrefpipe.capture import LATENCY, stage_bits
from yamrefpipe.controller import (GAP, LAST_ARRIVAL, LFSR_SEED, RELEASE_WAIT, STAGE_WINDOWS, TRIM_RESET,
                                   WINDOW_CLOCKS, WINDOW_PAIRS, Controller, lfsr_next)
from yamrefpipe.ctrlvectors import Run

CASES = Path(__file__).parent / "cases"
RTL = Path(__file__).resolve().parent.parent / "rtl" / "yamrefpipe_ctrl.sv"


def word_of(flash, stage1=0):
    """Raw word of a sample: stage 1 deciding stage1, stages 2 to 8 deciding 0, flash count given."""
    word = 0
    for stage in range(2, 9):
        word |= 1 << stage_bits(stage)[1]
    upper, lower = stage_bits(1)
    word |= (stage1 >= 1) << upper | (stage1 >= 0) << lower
    return word | ((1 << flash) - 1)


def pair_words(a_flash, b_flash, a_stage1=0, b_stage1=0):
    """Sampler giving one word to the forced-0 conversions of a pair and another to the forced-1."""
    def sample(control):
        force = control.force2 if control.cal2 else control.force1
        if force & 1:
            return word_of(b_flash, b_stage1)
        return word_of(a_flash, a_stage1)
    return sample


def started(trims=(TRIM_RESET, TRIM_RESET)):
    """A run converting after reset with the trims loaded."""
    run = Run()
    run.clocks(2, rst_n=0)
    run.clock(trim_load=1, trim1_in=trims[0], trim2_in=trims[1])
    run.clocks(10)
    return run


# ----------------------------------------------------------------------------
# Alignment
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_codes_equal_capture_alignment(seed):
    rng = random.Random(seed)
    rising = [rng.getrandbits(19) for _ in range(300)]
    falling = [rng.getrandbits(19) for _ in range(300)]
    control = Controller()
    codes = []
    for rise_word, fall_word in zip(rising, falling):
        codes.append(control.rising(rise_word).code)
        control.falling(fall_word)
    expected = capture.align([[word >> bit & 1 for word in rising] for bit in range(19)],
                             [[word >> bit & 1 for word in falling] for bit in range(19)])
    got = codes[LATENCY:]
    assert len(got) >= 290
    assert got == [int(code) for code in expected[:len(got)]]


def test_valid_after_reset_and_release():
    run = started()
    rows = run.clocks(3, pd=1) + run.clocks(10)
    assert [row["valid"] for row in rows] == [0] * 3 + [0] * LATENCY + [1] * 4


# ----------------------------------------------------------------------------
# Votes and trim steps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("a_flash, b_flash, code", [(3, 1, TRIM_RESET - 1), (1, 3, TRIM_RESET + 1),
                                                    (2, 2, TRIM_RESET)])
def test_window_vote_sum_moves_stage_2(a_flash, b_flash, code):
    # A positive sum lowers the code, at the edge that brings the last pair in
    run = started()
    sampler = pair_words(a_flash, b_flash)
    run.clock(cal_start=1, word=sampler)
    rows = run.clocks(LAST_ARRIVAL, word=sampler)
    assert rows[-2]["trim2_code"] == TRIM_RESET
    assert rows[-1]["trim2_code"] == code
    assert rows[-1]["trim1_code"] == TRIM_RESET


def test_stage_2_votes_leave_stage_1_out():
    run = started()
    sampler = pair_words(2, 2, a_stage1=1, b_stage1=-1)
    run.clock(cal_start=1, word=sampler)
    run.clocks(WINDOW_CLOCKS, word=sampler)
    assert run.control.trim2_code == TRIM_RESET


def test_stage_1_follows_stage_2():
    run = started()
    still, lower = pair_words(2, 2), pair_words(3, 1)
    run.clock(cal_start=1, word=still)
    run.clocks(STAGE_WINDOWS * WINDOW_CLOCKS - 1, word=still)
    first = run.clock(word=lower)
    assert (first["cal1"], first["cal2"], first["force1"]) == (1, 0, 2)
    run.clocks(LAST_ARRIVAL, word=lower)
    assert (run.control.trim1_code, run.control.trim2_code) == (TRIM_RESET - 1, TRIM_RESET)


def test_pairs_and_dither():
    run = started()
    first = len(run.rows)
    rows = [run.clock(cal_start=1)] + run.clocks(WINDOW_CLOCKS)
    assert [row["force1"] for row in rows[:4]] == [0] * 4
    assert [row[-1] for row in run.rows[first - 1:first + 4]] == [0, 2, 3, 2, 3]
    assert rows[0]["dither"] == lfsr_next(LFSR_SEED) & 7 == 5
    assert rows[1]["dither"] == rows[0]["dither"]
    assert rows[2]["dither"] == lfsr_next(lfsr_next(LFSR_SEED)) & 7
    assert rows[2 * WINDOW_PAIRS]["dither"] == rows[2 * WINDOW_PAIRS - 1]["dither"]
    assert all(row["cal2"] for row in rows)
    assert len(rows) == 2 * WINDOW_PAIRS + GAP + 1


def test_lfsr_is_maximal():
    state, seen = LFSR_SEED, set()
    while state not in seen:
        seen.add(state)
        state = lfsr_next(state)
    assert len(seen) == 127 and state == LFSR_SEED


@pytest.mark.parametrize("start, a_flash, b_flash, rail", [(1, 3, 1, 0), (126, 1, 3, 127)])
def test_saturation_sets_trim_limit_without_wrapping(start, a_flash, b_flash, rail):
    run = started((start, start))
    sampler = pair_words(a_flash, b_flash)
    run.clock(cal_start=1, word=sampler)
    rows = run.clocks(LAST_ARRIVAL, word=sampler)
    assert (rows[-1]["trim2_code"], rows[-1]["trim_limit"]) == (rail, 0)
    rows = run.clocks(3 * WINDOW_CLOCKS, word=sampler)
    assert all(row["trim2_code"] == rail for row in rows)
    assert rows[WINDOW_CLOCKS - 2]["trim_limit"] == 0 and rows[WINDOW_CLOCKS - 1]["trim_limit"] == 1
    assert rows[-1]["trim_limit"] == 1

    # Sticky through pd, cleared by the next accepted cal_start
    run.clocks(2, pd=1)
    assert run.control.trim_limit == 1
    assert run.clock(cal_start=1)["trim_limit"] == 0


# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------

def test_pd_ends_calibration_keeping_codes():
    run = started()
    sampler = pair_words(3, 1)
    run.clock(cal_start=1, word=sampler)
    run.clocks(2 * WINDOW_CLOCKS + 20, word=sampler)
    assert run.control.trim2_code == TRIM_RESET - 2
    rows = run.clocks(5, pd=1)
    assert not any(row["cal_busy"] or row["cal2"] or row["valid"] or row["dither"] for row in rows)
    rows = run.clocks(100, word=sampler)
    assert not any(row["cal_busy"] or row["cal2"] for row in rows)
    assert (run.control.trim1_code, run.control.trim2_code) == (TRIM_RESET, TRIM_RESET - 2)


def test_cal_start_waits_after_release():
    run = started()
    run.clocks(4, pd=1)
    assert run.clock(pd=1, cal_start=1)["cal_busy"] == 0
    rows = [run.clock(cal_start=1)] + run.clocks(RELEASE_WAIT + 2)
    assert rows[0]["cal_busy"] == 1
    assert [row["cal2"] for row in rows].index(1) == RELEASE_WAIT


# ----------------------------------------------------------------------------
# Constants shared with the RTL
# ----------------------------------------------------------------------------

def test_rtl_constants_match():
    text = RTL.read_text()
    values = dict(re.findall(r"localparam\s+\w+(?:\s*\[[^\]]*\])?\s+(\w+)\s*=\s*([^;]+);", text))
    assert int(values["WINDOW_PAIRS"]) == WINDOW_PAIRS
    assert int(values["GAP"]) == GAP
    assert int(values["STAGE_WINDOWS"]) == STAGE_WINDOWS
    assert int(values["LATENCY"]) == LATENCY
    assert values["LFSR_SEED"].strip() == f"7'h{LFSR_SEED:X}"
    assert values["RELEASE_WAIT"].strip() == "20 + LATENCY" and RELEASE_WAIT == 20 + LATENCY


# ----------------------------------------------------------------------------
# Icarus benches
# ----------------------------------------------------------------------------

def short_vectors(folder):
    run = Run()
    run.clocks(3, rst_n=0)
    run.clocks(40, level=0.3)
    path = folder / "short.txt"
    run.write(path)
    return path


def test_short_vectors_pass(tmp_path):
    assert ctrlbench.run(tmp_path, short_vectors(tmp_path)) == (0, 0)


def test_wrong_expected_code_is_counted(tmp_path):
    lines = short_vectors(tmp_path).read_text().splitlines()
    fields = lines[20].split()
    fields[9] = f"{int(fields[9], 16) ^ 1:x}"
    lines[20] = " ".join(fields)
    path = tmp_path / "wrong.txt"
    path.write_text("\n".join(lines) + "\n")
    failures, _ = ctrlbench.run(tmp_path, path)
    assert failures == 2


def test_garbled_vector_file_fails(tmp_path):
    garbled = CASES / "ctrl_garbled_vectors.txt"
    good = tmp_path / "good.txt"
    good.write_text("".join(garbled.read_text().splitlines(keepends=True)[:2]))
    assert ctrlbench.main(["--dir", str(tmp_path / "good"), "--vectors", str(good)]) == 0
    assert ctrlbench.main(["--dir", str(tmp_path / "bad"), "--vectors", str(garbled)]) != 0


def test_missing_vector_file_fails(tmp_path):
    assert ctrlbench.main(["--dir", str(tmp_path), "--vectors", str(tmp_path / "none.txt")]) != 0


def test_unexpected_bench_line_fails():
    lines = ["ctrl_tb checked 5 clocks, 0 mismatches", "WARNING: something else"]
    with pytest.raises(ctrlbench.BenchError):
        ctrlbench.read_summary(lines, ctrlbench.CHECKED, "ctrl_tb")
    with pytest.raises(ctrlbench.BenchError):
        ctrlbench.read_summary([], ctrlbench.CHECKED, "ctrl_tb")


def test_unreset_output_is_unknown(tmp_path):
    text = RTL.read_text()
    reset = "            trim_limit <= 1'b0;\n            trim1_code <= TRIM_RESET;"
    assert reset in text
    copy = tmp_path / "yamrefpipe_ctrl.sv"
    copy.write_text(text.replace(reset, "            trim1_code <= TRIM_RESET;"))
    failures, unknown = ctrlbench.run(tmp_path, short_vectors(tmp_path), copy)
    assert unknown > 0 and failures > 0
