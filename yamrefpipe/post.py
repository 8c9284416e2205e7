# ============================================================================
# post.py   figures of the converter testbenches from their tables
# ============================================================================
"""Usage: python3 -m yamrefpipe.post BENCH [--dir DIR]

Reads what the deck of BENCH (adc, wake, residue, dacstep, trimspan, powerdown) wrote in DIR
(default $SIGNOFF_DIR) and prints its figures as 'name = value'. Exits
non-zero when a figure cannot be made.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import capture, linearity, power, residue, wake
from .waves import MeasurementError, column, read_scalars, read_table, run_folder

LEVEL_STEP = 1e-3
SETTLE_BEFORE = 10e-9
SAMPLE_BEFORE = 1e-9


def raw_waves(table):
    return {bit: column(table, f"v(raw{bit})") for bit in range(capture.RAW_BITS)}


def controller_codes(table, vdd):
    """Codes, valid flags, sample numbers and ready instants of the controller in the loop."""
    code = {bit: column(table, f"v(code{bit})") for bit in range(capture.CODE_BITS)}
    return capture.controller_codes(column(table, "time"), column(table, "v(clk)"), code,
                                    column(table, "v(valid)"), vdd)


def adc(folder):
    table = read_table(folder / "adc.txt")
    scalars = read_scalars(folder / "supply.txt")
    time, clock = column(table, "time"), column(table, "v(clk)")
    vdd = scalars["vdd"]
    aligned, samples, _ = capture.capture(time, clock, raw_waves(table), vdd)
    codes, valid, numbers, _ = controller_codes(table, vdd)
    first, count = int(scalars["first"]), int(scalars["levels"])
    if min(len(samples), len(codes)) < first + count:
        raise MeasurementError(f"{min(len(samples), len(codes))} codes, but the levels need {first + count}")
    chosen = slice(first, first + count)
    if not np.all(valid[chosen]):
        raise MeasurementError(f"the controller's codes of samples {list(numbers[chosen][~valid[chosen]])} "
                               "are not valid")
    levels = np.interp(samples[chosen], time, column(table, "vind"))
    chosen_codes = codes[chosen]
    if len(np.unique(np.round(levels / LEVEL_STEP))) != count:
        raise MeasurementError(f"the {count} sampled levels are not all distinct")
    margin = capture.smallest_margin(time, clock, raw_waves(table), vdd)
    supply = power.supply_power_mw(scalars["qvdda"], scalars["window"], vdd)
    source = power.supply_power_mw(scalars["qsource"], scalars["window"], vdd)
    offset, gain_error = linearity.ideal_errors(levels, chosen_codes, scalars["vref"])
    rows = [f"{level * 1e3:9.3f} mV  code {code:5d}  aligned {python:5d}"
            for level, code, python in zip(levels, chosen_codes, aligned[chosen])]
    (folder / "codes.txt").write_text("\n".join(rows) + "\n")
    return {
        "error_lsb": linearity.best_fit_error(levels, chosen_codes),
        "offset_lsb": offset,
        "gain_error_pct": gain_error,
        "power_mw": supply + source,
        "margin_ns": margin * 1e9,
        "align_mismatch": capture.mismatches(codes, valid, numbers, aligned),
    }


def wake_bench(folder):
    table = read_table(folder / "wake.txt")
    scalars = read_scalars(folder / "supply.txt")
    time, clock = column(table, "time"), column(table, "v(clk)")
    vdd = scalars["vdd"]
    releases = capture.crossings(time, column(table, "v(pd)"), vdd / 2, -1)
    if len(releases) != 1:
        raise MeasurementError(f"pd falls {len(releases)} times, not once")
    aligned, _, _ = capture.capture(time, clock, raw_waves(table), vdd)
    codes, valid, numbers, ready = controller_codes(table, vdd)
    after = valid & (ready > releases[0])
    for code, when in zip(codes[after], ready[after]):
        print(f"* code {code:5d} ready at {when * 1e9:9.1f} ns")
    clocks = wake.wake_clocks(codes[after], ready[after], releases[0], scalars["period"])
    after_release = time > releases[0]
    margin = capture.smallest_margin(time[after_release], clock[after_release],
                                     {bit: wave[after_release] for bit, wave in raw_waves(table).items()}, vdd)
    return {
        "clocks": clocks,
        "margin_ns": margin * 1e9,
        "align_mismatch": capture.mismatches(codes, valid, numbers, aligned),
    }


def phase_falls(time, clock, phase, vdd):
    """The fall of a phase within half a period after each rising clock edge.

    A run that ends before the fall after its last edge loses that edge.
    """
    rising = capture.crossings(time, clock, vdd / 2, +1)
    falls = capture.crossings(time, phase, vdd / 2, -1)
    if len(rising) < 2:
        raise MeasurementError("the clock rises fewer than twice")
    half = np.median(np.diff(rising)) / 2
    found = []
    for edge, when in enumerate(rising):
        inside = falls[(falls > when) & (falls <= when + half)]
        if len(inside) == 0 and edge == len(rising) - 1 and time[-1] < when + half:
            break
        if len(inside) != 1:
            raise MeasurementError(f"the phase falls {len(inside)} times in the half period after "
                                   f"rising clock edge {edge}, not once")
        found.append(inside[0])
    return np.array(found)


def sample_residues(table, vdd, before=0.0):
    """Residue, input and decision at each fall of phi2e, taken 'before' seconds ahead of it.

    Stage 2 keeps what stage 1 shows when phi2e falls and its bottom-plate
    switch opens. The residue of the conversion sampled in period p is read
    at the fall after rising edge p + 1, edge 0 being the first rising edge
    of the run. Its input is the one at the clock's fall before, where
    stage 1's sampling ends.
    """
    time, clock = column(table, "time"), column(table, "v(clk)")
    reads = phase_falls(time, clock, column(table, "v(phi2e)"), vdd)
    at = reads - before
    out = np.interp(at, time, column(table, "residue"))
    ends = capture.crossings(time, clock, vdd / 2, -1)
    held = np.full(len(reads), np.nan)
    for index, when in enumerate(reads):
        earlier = ends[ends < when]
        if len(earlier):
            held[index] = np.interp(earlier[-1], time, column(table, "vind"))
    decision = (np.interp(at, time, column(table, "v(dp)")) > vdd / 2).astype(int) \
        - (np.interp(at, time, column(table, "v(dn)")) > vdd / 2).astype(int)
    return out, held, decision


def amplification_ends(table, vdd, count):
    """Residue at the first count rising clock edges, where stage 1's amplification ends, and SETTLE_BEFORE ahead.

    Settling ends at the clock edge. Between it and the fall of phi2e the
    falling phase's own edge couples a few tenths of a mV into the residue,
    an offset that is not settling.
    """
    time = column(table, "time")
    rising = capture.crossings(time, column(table, "v(clk)"), vdd / 2, +1)[:count]
    if len(rising) != count:
        raise MeasurementError(f"the clock rises {len(rising)} times, not {count}")
    out = column(table, "residue")
    return np.interp(rising, time, out), np.interp(rising - SETTLE_BEFORE, time, out)


def residue_bench(folder):
    scalars = read_scalars(folder / "residue.txt")
    missing = {"vdd", "vref_be", "inputs", "first"} - set(scalars)
    if missing:
        raise MeasurementError(f"residue.txt has no {', '.join(sorted(missing))}")
    vdd, count, first = scalars["vdd"], int(scalars["inputs"]), int(scalars["first"])
    table = read_table(folder / "sweep.txt")
    settled, inputs, decisions = sample_residues(table, vdd)
    end, early = amplification_ends(table, vdd, len(settled))
    chosen = slice(first, first + count)
    if len(settled[chosen]) != count:
        raise MeasurementError(f"the sweep holds {len(settled[chosen])} conversions, not {count}")
    if not np.all(np.isfinite(inputs[chosen])):
        raise MeasurementError("a conversion has no clock fall before it to hold its input")
    errors = residue.segment_errors(inputs[chosen], settled[chosen], decisions[chosen])
    settling = np.max(np.abs(early[chosen] - end[chosen]))
    return {
        "error_mv":         max(errors.values()) * 1e3,
        "error_dn_mv":      errors[-1] * 1e3,
        "error_dz_mv":      errors[0] * 1e3,
        "error_dp_mv":      errors[1] * 1e3,
        "settle_error_pct": 100 * settling / scalars["vref_be"],
    }


def calibration_residues(table, vdd, stage):
    """Residue and decision of a calibrated stage at the end of each of its amplification phases.

    Stage 1 amplifies while the clock is low and stage 2 while it is high,
    so the conversion sampled in period p is read just before rising edge
    p + 1 (stage 1) or falling edge p + 1 (stage 2), edge 0 being the first
    of its kind in the run.
    """
    time, clock = column(table, "time"), column(table, "v(clk)")
    edges = capture.crossings(time, clock, vdd / 2, +1 if stage == 1 else -1)
    at = edges - SAMPLE_BEFORE
    out = np.interp(at, time, column(table, f"residue{stage}"))
    decision = (np.interp(at, time, column(table, f"v(d{stage}p)")) > vdd / 2).astype(int) \
        - (np.interp(at, time, column(table, f"v(d{stage}n)")) > vdd / 2).astype(int)
    return out, decision


# Periods after calstart of each stage's forced +1 and 0 conversions, and of
# its forced-0 conversions with the dither word at 0 and at 7
PLUS = {1: 1, 2: 0}
ZERO = {1: 2, 2: 1}
DITHER_REST = {1: 2, 2: 1}
DITHER_MOVED = {1: 3, 2: 3}


def forced_pair(table, vdd, stage, start):
    """Residues of the forced 0 and +1 conversions of one stage, with all residues and decisions."""
    out, decision = calibration_residues(table, vdd, stage)
    zero, plus = start + ZERO[stage] + 1, start + PLUS[stage] + 1
    if len(out) <= max(zero, plus):
        raise MeasurementError(f"the run ends before the forced pair of stage {stage}")
    if decision[zero] != 0 or decision[plus] != 1:
        raise MeasurementError(f"stage {stage} decided {decision[zero]:+d} and {decision[plus]:+d}, "
                               "not the forced 0 and +1")
    return out[zero], out[plus], out, decision


def dacstep(folder):
    scalars = read_scalars(folder / "cal.txt")
    vdd, reference, start = scalars["vdd"], scalars["vref_be"], int(scalars["calstart"])
    table = read_table(folder / "code64.txt")
    figures = {}
    for stage in (1, 2):
        zero, plus, out, decision = forced_pair(table, vdd, stage, start)
        step = residue.dac_step(zero, plus)
        rest, moved = start + DITHER_REST[stage] + 1, start + DITHER_MOVED[stage] + 1
        if len(out) <= moved or decision[rest] != 0 or decision[moved] != 0:
            raise MeasurementError(f"stage {stage} has no forced-0 dither pair")
        output_lsb = 2 * reference / (512 if stage == 1 else 256)
        suffix = "" if stage == 1 else "2"
        figures[f"step{stage}_lsb"] = step / reference * (256 if stage == 1 else 128)
        figures[f"step_error{stage}_pct"] = abs(100 * (step / reference - 1))
        figures[f"dither{suffix}_lsb"] = abs(out[moved] - out[rest]) / 2 / output_lsb
    return figures


def trimspan(folder):
    scalars = read_scalars(folder / "cal.txt")
    vdd, reference, start = scalars["vdd"], scalars["vref_be"], int(scalars["calstart"])
    steps = {1: {}, 2: {}}
    for code in (0, 64, 127):
        table = read_table(folder / f"code{code}.txt")
        for stage in (1, 2):
            zero, plus, _, _ = forced_pair(table, vdd, stage, start)
            steps[stage][code] = residue.dac_step(zero, plus)
    figures = {}
    for stage, weight in ((1, 256), (2, 128)):
        for code in (0, 64, 127):
            figures[f"step{stage}_code{code}_lsb"] = steps[stage][code] / reference * weight
    figures["trim_span_pct"] = residue.trim_span_percent(steps[1][0], steps[1][64], steps[1][127])
    figures["trim_span2_pct"] = residue.trim_span_percent(steps[2][0], steps[2][64], steps[2][127])
    return figures


def powerdown(folder):
    scalars = read_scalars(folder / "supply.txt")
    return {
        "current_ua": power.powerdown_current_ua(scalars["ivdda"], scalars["isource"]),
        "pin_excursion_mv": power.rail_excursion(scalars["pinmin"], scalars["pinmax"], scalars["vdd"]) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a converter testbench")
    parser.add_argument("bench", choices=["adc", "wake", "residue", "dacstep", "trimspan", "powerdown"])
    options, folder = run_folder(parser, argv)
    try:
        if options.bench == "adc":
            figures = adc(folder)
        elif options.bench == "wake":
            figures = wake_bench(folder)
        elif options.bench == "residue":
            figures = residue_bench(folder)
        elif options.bench == "dacstep":
            figures = dacstep(folder)
        elif options.bench == "trimspan":
            figures = trimspan(folder)
        else:
            figures = powerdown(folder)
    except (MeasurementError, KeyError) as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
