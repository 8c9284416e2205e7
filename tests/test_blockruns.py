# ============================================================================
# test_blockruns.py   block-run readers, netlist tracing and deck filling
# ============================================================================

import os
import re
import stat
from pathlib import Path

import pytest

from yamrefpipe import blockruns
from yamrefpipe.blockruns import BlockRunError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Printed results
# ----------------------------------------------------------------------------

def test_results_are_read_by_name():
    refs = blockruns.read_results(case("blockruns_refs.out"))
    assert blockruns.need(refs, "ref1_127") == pytest.approx(0.625949)
    assert blockruns.need(refs, "taps3", 5)[2] == pytest.approx(0.9)


def test_garbled_results_fail():
    with pytest.raises(BlockRunError, match="unreadable"):
        blockruns.read_results(case("blockruns_refs_garbled.out"))
    for text in ("ref1_64\n", "ref1_64 0.6\nref1_64 0.61\n", "ref1_64 nan\n"):
        with pytest.raises(BlockRunError):
            blockruns.read_results(text)


def test_missing_figure_fails():
    refs = blockruns.read_results(case("blockruns_refs_missing.out"))
    with pytest.raises(BlockRunError, match="no ref1_127"):
        blockruns.need(refs, "ref1_127")
    with pytest.raises(BlockRunError, match="2 values, not 5"):
        blockruns.need(refs, "taps1", 5)


# ----------------------------------------------------------------------------
# Comparator thresholds
# ----------------------------------------------------------------------------

def test_thresholds_follow_taps_and_input_devices():
    refs = blockruns.read_results(case("blockruns_refs.out"))
    comps = blockruns.read_results(case("blockruns_comps.out"))
    thresholds = blockruns.comparator_thresholds(refs, comps)
    assert len(thresholds) == 19
    # an inp device 20 mV high weakens the left branch, which then needs 20 mV more input
    assert thresholds["thr1_hi"] == pytest.approx(0.150 + 0.020)
    # the lower comparator swaps the taps; a thp device 10 mV high weakens the right branch
    assert thresholds["thr1_lo"] == pytest.approx(-0.150 - 0.010)
    assert thresholds["thr2_hi"] == pytest.approx(0.150)
    assert thresholds["thr8_lo"] == pytest.approx(-0.150)
    assert thresholds["thrf_0"] == pytest.approx(-0.300)
    assert thresholds["thrf_1"] == pytest.approx(-0.005 + 0.012)
    assert thresholds["thrf_2"] == pytest.approx(0.300)


def test_missing_comparator_fails():
    refs = blockruns.read_results(case("blockruns_refs.out"))
    comps = blockruns.read_results(case("blockruns_comps.out").replace("vth_5lo", "vth_5xx"))
    with pytest.raises(BlockRunError, match="vth_5lo"):
        blockruns.comparator_thresholds(refs, comps)


# ----------------------------------------------------------------------------
# Stage transfers
# ----------------------------------------------------------------------------

def transfer_results(rows):
    lines = [f"conversions {blockruns.STARTUP + len(rows)}"]
    lines += [f"point_{blockruns.STARTUP + k} " + " ".join(f"{v:g}" for v in row) for k, row in enumerate(rows)]
    return blockruns.read_results("\n".join(lines))


ROWS = [(-0.6, 0.0, VDD, -0.5990, 4e-4, -0.5980),
        (0.0, 0.0, 0.0, 0.0001, 0.0, 0.0001),
        (0.6, VDD, 0.0, 0.5990, -4e-4, 0.5995)]


def test_transfer_points_read_decisions_from_the_pins():
    points = blockruns.transfer_points(transfer_results(ROWS), [-1, 0, 1], VDD, "case")
    assert points["d"] == [-1, 0, 1]
    assert points["vout"] == pytest.approx([-0.599, 0.0001, 0.599])
    assert points["vx"][0] == pytest.approx(4e-4)


def test_transfer_points_catch_a_wrong_decision():
    with pytest.raises(BlockRunError, match="forced"):
        blockruns.transfer_points(transfer_results(ROWS), [-1, 0, -1], VDD, "case")
    both = [ROWS[0], ROWS[1], (0.6, VDD, VDD, 0.599, 0.0, 0.599)]
    with pytest.raises(BlockRunError, match="both high"):
        blockruns.transfer_points(transfer_results(both), [-1, 0, 1], VDD, "case")
    with pytest.raises(BlockRunError, match="3 conversions for 4"):
        blockruns.transfer_points(transfer_results(ROWS), [-1, 0, 1, 1], VDD, "case")


def test_settling_error_is_the_worst_relative_step():
    outputs, early = [-0.6, 0.0001, 0.3], [-0.5994, 0.0003, 0.2999]
    assert blockruns.settling_error(outputs, early) == pytest.approx(0.001)
    assert blockruns.settling_error(outputs[::-1], early[::-1]) == pytest.approx(0.001)
    assert blockruns.settling_error([0.3, -0.6], [0.2997, -0.5999]) == pytest.approx(0.001)
    with pytest.raises(BlockRunError):
        blockruns.settling_error([0.05, -0.02], [0.04, -0.01])


# ----------------------------------------------------------------------------
# Stimuli
# ----------------------------------------------------------------------------

def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(t[:-1]) * 1e-9, v) for t, v in zip(words[::2], words[1::2])]


def level_at(points, time):
    held = points[0][1]
    for when, value in points:
        if when <= time:
            held = value
    return held


@pytest.mark.parametrize("even", [False, True])
def test_levels_hold_while_sampled_and_decisions_while_amplified(even):
    levels, decisions = [0.0, -0.6, 0.3, 0.6], [0, -1, 0, 1]
    text = blockruns.transfer_stimulus(levels, decisions, even)
    inputs, plus, minus = pwl_points(text, "vinp"), pwl_points(text, "vdp"), pwl_points(text, "vdn")
    shift = blockruns.EVEN_OFFSET if even else 0.0
    for k, (level, decision) in enumerate(zip(levels, decisions)):
        edge = blockruns.FIRST_EDGE + k * blockruns.PERIOD + shift
        for sampled in (edge + 7e-9, edge + 100e-9):
            assert level_at(inputs, sampled) == f"{{0.9+({level:+.5f})/2}}"
        for amplified in (edge + 107e-9, edge + 199e-9):
            assert (level_at(plus, amplified) == "{vdd}") == (decision == 1)
            assert (level_at(minus, amplified) == "{vdd}") == (decision == -1)


def test_sine_decisions_follow_the_sub_adc():
    text, conversions = blockruns.sine_stimulus()
    assert conversions == blockruns.STARTUP + blockruns.SINE_SAMPLES
    plus, minus = pwl_points(text, "vdp"), pwl_points(text, "vdn")
    for k in range(conversions):
        start = blockruns.FIRST_EDGE + k * blockruns.PERIOD
        level = blockruns.SINE_AMPLITUDE * blockruns.math.sin(
            2 * blockruns.math.pi * blockruns.SINE_FREQUENCY * (start + blockruns.SAMPLE_INSTANT))
        assert (level_at(plus, start + 150e-9) == "{vdd}") == (level > 0.15)
        assert (level_at(minus, start + 150e-9) == "{vdd}") == (level < -0.15)
    assert "sin(0.9 0.26740 937500)" in text and "sin(0.9 -0.26740 937500)" in text


def test_decisions_outside_minus_one_to_one_fail():
    with pytest.raises(BlockRunError):
        blockruns.transfer_stimulus([0.0, 0.1], [0, 2])


# ----------------------------------------------------------------------------
# Netlist tracing
# ----------------------------------------------------------------------------

MIMS = {"xc1ap": 100e-15, "xc1bp": 100e-15, "xc2p": 200e-15, "xcdp": 8e-15,
        "xc1an": 110e-15, "xc1bn": 110e-15, "xc2n": 190e-15, "xcdn": 9e-15}


def test_spice_values():
    assert blockruns.spice_value("5f") == pytest.approx(5e-15)
    assert blockruns.spice_value("3.4214e-14") == pytest.approx(3.4214e-14)
    assert blockruns.spice_value("1meg") == pytest.approx(1e6)
    assert blockruns.spice_value("2.5pF") == pytest.approx(2.5e-12)
    for text in ("f5", "{10e-15*scale}", ""):
        with pytest.raises(BlockRunError):
            blockruns.spice_value(text)


def test_plates_are_told_apart_by_their_switches():
    network = blockruns.summing_network(blockruns.read_subckts(case("blockruns_stage.sp")), "stagetest")
    kinds = {mim["name"]: (mim["kind"], mim["side"]) for mim in network["mims"]}
    assert kinds == {"xc1ap": ("c1", "p"), "xc1bp": ("c1", "p"), "xc2p": ("c2", "p"), "xcdp": ("cd", "p"),
                     "xc1an": ("c1", "n"), "xc1bn": ("c1", "n"), "xc2n": ("c2", "n"), "xcdn": ("cd", "n")}
    inputs = [(device["path"], device["side"]) for device in network["inputs"]]
    assert inputs == [(("xm2",), "p"), (("xm1",), "n")]


def test_capacitor_totals_with_parasitics():
    network = blockruns.summing_network(blockruns.read_subckts(case("blockruns_stage.sp")), "stagetest")
    sides = blockruns.capacitor_sides(network, MIMS)
    # p: 2 fF to its own C1 plate, 1 fF to the n-side C2 plate, 3 fF to sumn, 10 fF to ground
    assert sides["p"]["c1"] == pytest.approx(202e-15)
    assert sides["p"]["c2"] == pytest.approx(199e-15)
    assert sides["p"]["cpar"] == pytest.approx(10e-15 + 2e-15 + 6e-15)
    assert sides["n"]["cpar"] == pytest.approx(20e-15 + 6e-15)
    totals = blockruns.capacitor_totals(network, MIMS)
    assert totals["c1"] == pytest.approx(211e-15)
    assert totals["c2"] == pytest.approx(194.5e-15)
    assert totals["cd"] == pytest.approx(8.5e-15)
    assert totals["cpar"] == pytest.approx(22e-15)


def test_unswitched_plate_fails():
    text = case("blockruns_stage.sp").replace("xsfp  c2p  fbp  pha vssa sw\n", "")
    text = text.replace("xb2p  inp c2p  phi vdda vssa boot\n", "")
    with pytest.raises(BlockRunError, match="c2p"):
        blockruns.summing_network(blockruns.read_subckts(text), "stagetest")


def test_missing_cell_fails():
    with pytest.raises(BlockRunError, match="nosuch"):
        blockruns.summing_network(blockruns.read_subckts(case("blockruns_stage.sp")), "nosuch")


def test_held_charge_weights():
    network = blockruns.summing_network(blockruns.read_subckts(case("blockruns_stage.sp")), "stagetest")
    expression = blockruns.held_expression(network, MIMS, "p", 30e-15)
    pairs = re.findall(r"([0-9.e-]+)\*v\(xdut\.(\w+)\)", expression)
    terms = {node: float(weight) for weight, node in pairs}
    signal = 202e-15 + 199e-15
    assert terms["c1ap"] == pytest.approx(102e-15 / signal, rel=1e-5)
    assert terms["c2p"] == pytest.approx(200e-15 / signal, rel=1e-5)
    assert terms["c2n"] == pytest.approx(1e-15 / signal, rel=1e-5)
    assert terms["sumn"] == pytest.approx(3e-15 / signal, rel=1e-5)
    assert terms["sump"] == pytest.approx((408e-15 + 16e-15 + 30e-15) / signal, rel=1e-5)
    assert expression.index("- ") < expression.index("v(xdut.sump)")


def test_bootstrap_capacitors_are_found():
    subckts = blockruns.read_subckts(case("blockruns_stage.sp"))
    network = blockruns.summing_network(subckts, "stagetest")
    lines = blockruns.bootstrap_helpers(subckts, network, "stagetest").splitlines()
    assert len(lines) == 12
    assert "bboot0 boot0 0 v = v(xdut.xb1ap.bot) + {vdd}" in lines
    assert "rboot0 boot0 xdut.xb1ap.top 1e10 noisy=0" in lines


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def test_fill_needs_every_placeholder_and_value():
    assert blockruns.fill("a @ONE@ b @ROOT@", {"ONE": 1}, {"ROOT": "/r", "HEADER": "h"}) == "a 1 b /r"
    with pytest.raises(BlockRunError, match="missing"):
        blockruns.fill("a @ONE@ @TWO@", {"ONE": 1})
    with pytest.raises(BlockRunError, match="unused"):
        blockruns.fill("a @ONE@", {"ONE": 1, "TWO": 2})


def test_every_deck_has_a_title_the_includes_and_rusage():
    for path in sorted(blockruns.DECKS.glob("*.sp")):
        text = path.read_text()
        assert text.splitlines()[0] and not text.startswith("*"), f"{path.name} has no title line"
        assert ".include @HEADER@" in text and ".include @NETLIST@" in text
        assert "rusage all" in text and ".control\nset num_threads=1\n" in text


CLEAN_LOG = """Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
tedge               =  2.102502e-07
Note: Simulation executed from .control section
"""


@pytest.mark.parametrize("line", [
    " meas tran tedge when v(clk)=0.9 rise=1 td=2e-06 failed!",
    "Error: measure  tedge  when(WHEN) : out of interval",
    "Warning from checkvalid: vector onoise_total is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1e-21: trouble with node",
    "Note: Transient op started",
    "Error: no such vector v(heldp)",
])
def test_log_errors_are_found(line):
    assert blockruns.log_errors(CLEAN_LOG) == []
    assert blockruns.log_errors(CLEAN_LOG + line + "\n") == [line.strip()]


def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("body, message", [
    ('echo "Error: unknown subckt"\n', "unknown subckt"),
    ("exit 1\n", "exit status 1"),
])
def test_a_failed_simulation_raises(tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BlockRunError, match=message):
        blockruns.run_deck(tmp_path, "deck", "title\n.end\n")


def test_a_clean_simulation_returns_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, 'echo "Note: Simulation executed from .control section"\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    assert "Simulation executed" in blockruns.run_deck(tmp_path, "deck", "title\n.end\n")
    assert (tmp_path / "deck.sp").read_text() == "title\n.end\n"


# ----------------------------------------------------------------------------
# Environment and output
# ----------------------------------------------------------------------------

def signoff_environment(monkeypatch, tmp_path, seed):
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, str(value))


@pytest.mark.parametrize("seed, expected", [("none", None), ("", None), ("3", 3)])
def test_seed_none_or_empty_is_the_nominal_run(monkeypatch, tmp_path, seed, expected):
    signoff_environment(monkeypatch, tmp_path, seed)
    assert blockruns.environment()["seed"] == expected


def test_missing_environment_exits_non_zero(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, "none")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert blockruns.main(["--out", str(tmp_path)]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
    signoff_environment(monkeypatch, tmp_path, "none")
    assert blockruns.main(["--out", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_blocks_text_lines():
    text = blockruns.blocks_text([("corner", "tt"), ("seed", "none")],
                                 [("ref1_64", 0.6030321), ("stage1_d", [-1, 0, 1]), ("c1_1", 5.2228e-13)],
                                 ["one comment"])
    lines = text.splitlines()
    assert lines[0].startswith("#") and lines[1] == "# one comment"
    assert lines[2:] == ["corner tt", "seed none", "ref1_64 0.6030321", "stage1_d -1 0 1", "c1_1 5.2228e-13"]


def test_blocks_text_reads_back():
    text = blockruns.blocks_text([("corner", "ss_cold"), ("seed", 4), ("temp", "0"), ("vdd", "1.7")],
                                 [("ref1_64", 0.6030321), ("stage1_d", [-1, 0, 1])])
    blocks = blockruns.read_blocks(text)
    assert blocks["ref1_64"] == [pytest.approx(0.6030321)]
    assert blocks["stage1_d"] == [-1, 0, 1]
    assert blocks["vdd"] == [1.7] and "corner" not in blocks


def test_a_gmin_step_that_recovers_is_no_error():
    log = CLEAN_LOG + "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
    assert blockruns.log_errors(log) == []
    assert blockruns.log_errors(log + "Transient solution failed -\n") == ["Transient solution failed -"]


def test_sine_samples_and_input_capacitance():
    lines = [f"conversions {blockruns.STARTUP + blockruns.SINE_SAMPLES}"]
    lines += [f"sample_{k} {0.01 * k:g} {0.01 * k + 0.001:g}"
              for k in range(blockruns.STARTUP, blockruns.STARTUP + blockruns.SINE_SAMPLES)]
    ideal, sampled = blockruns.sine_points(blockruns.read_results("\n".join(lines)))
    assert len(ideal) == blockruns.SINE_SAMPLES and sampled[0] - ideal[0] == pytest.approx(0.001)
    with pytest.raises(BlockRunError, match="sample_5"):
        kept = [line for line in lines if "sample_5 " not in line]
        blockruns.sine_points(blockruns.read_results("\n".join(kept)))
    network = {"inputs": [{"path": ("xm2",), "side": "p"}, {"path": ("xm1",), "side": "n"}]}
    results = blockruns.read_results("cin1_xm2 10e-15 1e-15 1e-15\ncin1_xm1 12e-15 1e-15 1e-15\n")
    assert blockruns.input_capacitance(results, network, "1") == pytest.approx(13e-15)
