# ============================================================================
# post.py   figures of the converter testbenches from their tables
# ============================================================================
"""Usage: python3 -m yamrefpipe.post BENCH [--dir DIR]

Reads what the deck of BENCH (adc, wake, residue, powerdown) wrote in DIR
(default $SIGNOFF_DIR) and prints its figures as 'name = value'. Exits
non-zero when a figure cannot be made.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import capture, linearity, power, residue, wake
from .waves import MeasurementError, column, read_scalars, read_table

LEVEL_STEP = 1e-3
RESIDUE_LSB = 2 * 0.6 / 512
SETTLE_BEFORE = 10e-9
SAMPLE_BEFORE = 1e-9


def raw_waves(table):
    return {bit: column(table, f"v(raw{bit})") for bit in range(capture.RAW_BITS)}


def held_levels(inputs, codes):
    """The last code of each run of samples that share one input level, with its level."""
    levels, chosen = [], []
    start = 0
    for index in range(1, len(inputs) + 1):
        if index == len(inputs) or abs(inputs[index] - inputs[start]) > LEVEL_STEP:
            if index - start >= 2:
                levels.append(inputs[index - 1])
                chosen.append(codes[index - 1])
            start = index
    return np.array(levels), np.array(chosen)


def adc(folder, expected_levels):
    table = read_table(folder / "adc.txt")
    scalars = read_scalars(folder / "supply.txt")
    time, clock = column(table, "time"), column(table, "v(clk)")
    vdd = scalars["vdd"]
    codes, samples, _ = capture.capture(time, clock, raw_waves(table), vdd)
    inputs = np.interp(samples, time, column(table, "vind"))
    levels, chosen = held_levels(inputs, codes)
    if len(levels) != expected_levels:
        raise MeasurementError(f"found {len(levels)} held input levels, not {expected_levels}")
    margin = capture.smallest_margin(time, clock, raw_waves(table), vdd)
    supply = power.supply_power_mw(scalars["qvdda"], scalars["window"], vdd)
    source = power.supply_power_mw(scalars["qsource"], scalars["window"], vdd)
    for level, code in zip(levels, chosen):
        print(f"* level {level * 1e3:9.3f} mV  code {code:5d}")
    return {
        "error_lsb": linearity.best_fit_error(levels, chosen),
        "power_mw": supply + source,
        "margin_ns": margin * 1e9,
    }


def wake_bench(folder):
    table = read_table(folder / "wake.txt")
    scalars = read_scalars(folder / "supply.txt")
    time, clock = column(table, "time"), column(table, "v(clk)")
    vdd = scalars["vdd"]
    releases = capture.crossings(time, column(table, "v(pd)"), vdd / 2, -1)
    if len(releases) != 1:
        raise MeasurementError(f"pd falls {len(releases)} times, not once")
    codes, samples, ready = capture.capture(time, clock, raw_waves(table), vdd)
    after = samples > releases[0]
    for code, when in zip(codes[after], ready[after]):
        print(f"* code {code:5d} ready at {when * 1e9:9.1f} ns")
    clocks = wake.wake_clocks(codes[after], ready[after], releases[0], scalars["period"])
    after_release = time > releases[0]
    margin = capture.smallest_margin(time[after_release], clock[after_release],
                                     {bit: wave[after_release] for bit, wave in raw_waves(table).items()}, vdd)
    return {"clocks": clocks, "margin_ns": margin * 1e9}


def sample_residues(table, vdd, before):
    """Residue, input and decision at each rising clock edge, taken 'before' seconds ahead of it.

    The residue of the conversion sampled in period p is read at rising edge
    p + 1, with edge 0 the first rising edge of the run.
    """
    time, clock = column(table, "time"), column(table, "v(clk)")
    rising = capture.crossings(time, clock, vdd / 2, +1)
    at = rising - before
    out = np.interp(at, time, column(table, "residue"))
    held = np.interp(at - 100e-9, time, column(table, "vind"))
    decision = (np.interp(at, time, column(table, "v(dp)")) > vdd / 2).astype(int) \
        - (np.interp(at, time, column(table, "v(dn)")) > vdd / 2).astype(int)
    return rising, out, held, decision


def residue_bench(folder):
    scalars = read_scalars(folder / "residue.txt")
    vdd, count = scalars["vdd"], int(scalars["inputs"])
    table = read_table(folder / "sweep.txt")
    _, settled, inputs, decisions = sample_residues(table, vdd, SAMPLE_BEFORE)
    _, early, _, _ = sample_residues(table, vdd, SAMPLE_BEFORE + SETTLE_BEFORE)
    first = int(scalars["first"])
    chosen = slice(first, first + count)
    if len(settled[chosen]) != count:
        raise MeasurementError(f"the sweep holds {len(settled[chosen])} conversions, not {count}")
    error = residue.worst_segment_error(inputs[chosen], settled[chosen], decisions[chosen])
    settling = np.max(np.abs(early[chosen] - settled[chosen]))

    # each calibration run converts Vref/4 with the decision forced to 0, +1, 0, +1, then
    # forced to 0 with the dither word at 0 and at 7; the second pair is read,
    # each residue at the rising edge after its period
    steps = {}
    for code in (0, 64, 127):
        cal = table if code == 64 else read_table(folder / f"cal{code}.txt")
        start = int(scalars["cal_sweep"] if code == 64 else scalars["cal_short"])
        _, out, _, _ = sample_residues(cal, vdd, SAMPLE_BEFORE)
        steps[code] = residue.dac_step(out[start + 3], out[start + 4])
        if code == 64:
            dither = abs(out[start + 6] - out[start + 5]) / 2 / RESIDUE_LSB
    reference = scalars["vref_be"]
    return {
        "error_mv": error * 1e3,
        "settle_error_pct": 100 * settling / reference,
        "dac_step0_lsb": steps[0] / reference * 256,
        "dac_step64_lsb": steps[64] / reference * 256,
        "dac_step127_lsb": steps[127] / reference * 256,
        "trim_span_pct": residue.trim_span_percent(steps[0], steps[64], steps[127]),
        "dither_lsb": dither,
    }


def powerdown(folder):
    scalars = read_scalars(folder / "supply.txt")
    return {
        "current_ua": power.powerdown_current_ua(scalars["ivdda"], scalars["isource"]),
        "pin_excursion_mv": power.rail_excursion(scalars["pinmin"], scalars["pinmax"], scalars["vdd"]) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a converter testbench")
    parser.add_argument("bench", choices=["adc", "wake", "residue", "powerdown"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--levels", type=int, default=16)
    options = parser.parse_args(argv)
    if not options.dir:
        parser.error("give --dir or set SIGNOFF_DIR")
    folder = Path(options.dir)
    try:
        if options.bench == "adc":
            figures = adc(folder, options.levels)
        elif options.bench == "wake":
            figures = wake_bench(folder)
        elif options.bench == "residue":
            figures = residue_bench(folder)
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
