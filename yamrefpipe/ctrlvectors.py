# ============================================================================
# ctrlvectors.py   controller bench vectors from the cycle reference
# ============================================================================
"""Usage: python3 -m yamrefpipe.ctrlvectors FOLDER

Writes FOLDER/ctrl_vectors.txt for benches/ctrl_tb.sv. The model's ideal
converter, with the DAC-step errors each sequence sets, makes the raw words. Exits non-zero when a sequence does
not do what it is meant to show.
"""

import functools
import math
import random
import sys
from pathlib import Path

from . import model
from .capture import STAGES
from .controller import (CAL_CLOCKS, FORCE_ENABLE, RELEASE_WAIT, TRIM_MAX, TRIM_RESET, WINDOW_CLOCKS,
                         Controller, stage_mask)

VECTOR_FILE = "ctrl_vectors.txt"

NOISE_LSB  = 0.2

OUTPUTS = ("code", "valid", "cal_busy", "trim_limit", "cal1", "cal2", "force1", "dither",
           "trim1", "trim2", "trim1_code", "trim2_code")


class SequenceError(RuntimeError):
    """The reference did not do what a sequence is meant to show."""


def expect(condition, message):
    if not condition:
        raise SequenceError(message)


# ----------------------------------------------------------------------------
# Stand-in converter
# ----------------------------------------------------------------------------

def raw_bits_of_sample(level, cal1=0, cal2=0, force1=0, force2=0, dither=0, trim1=TRIM_RESET,
                       trim2=TRIM_RESET, step_error1=0.0, step_error2=0.0, offset_lsb=0.0):
    """Raw word of one conversion of the model's ideal converter.

    level is the input in units of Vref (full scale -1 to 1). The references
    of stages 1 and 2 are scaled by 1 + step_error, so their DAC steps are
    the weights times that. offset_lsb, in code LSBs, adds to the input and,
    scaled to its own input, to a calibrated stage's cal input.
    """
    converter = ideal_converter(step_error1, step_error2)
    decisions, flash = converter.raw_sample(
        level * model.FULL_SCALE, trim1, trim2, cal=(cal1, cal2),
        force=((force1 >> 1, force1 & 1), (force2 >> 1, force2 & 1)), dither=dither,
        offset=offset_lsb * model.LSB)
    return model.raw_word(decisions, flash)


@functools.lru_cache(maxsize=16)
def ideal_converter(step_error1, step_error2):
    blocks = model.ideal_blocks(**model.ideal_references(1, 1 + step_error1),
                                **model.ideal_references(2, 1 + step_error2))
    return model.build(blocks, noise=False)


# Bits of each stage, and the sample they belong to at capture edge k
ODD_TAPS = [(stage_mask([1]), 1), (stage_mask([3]), 2), (stage_mask([5]), 3), (stage_mask([7]), 4),
            (stage_mask([], flash=True), 5)]
EVEN_TAPS = [(stage_mask([2]), 1), (stage_mask([4]), 2), (stage_mask([6]), 3), (stage_mask([8]), 4)]


# ----------------------------------------------------------------------------
# Clock-by-clock run
# ----------------------------------------------------------------------------

class Run:
    """The reference controller and the stand-in converter, one clock a call."""

    def __init__(self, seed=1):
        self.control = Controller()
        self.rng = random.Random(seed)
        self.samples = []
        self.rows = []
        self.held = 0
        self.step_errors = (0.0, 0.0)
        self.noise_lsb = 0.0
        self.offset_lsb = 0.0
        self.level = 0.0
        self.votes = []

    def bits(self, k, taps):
        word = 0
        for mask, back in taps:
            if k - back >= 0:
                word |= self.samples[k - back] & mask
        return word

    def clock(self, rst_n=1, pd=0, cal_start=0, trim_load=0, trim1_in=0, trim2_in=0, level=None, word=None):
        """One clock period. Returns the outputs after its rising edge.

        word, a raw word or a function of the controller giving one, replaces
        the stand-in converter for the sample launched in this period.
        """
        k = len(self.samples)
        control = self.control
        if level is not None:
            self.level = level

        # Each bit changes shortly before the edge that does not capture it,
        # as the strobes make it, so a bit taken on the wrong edge is caught.
        # In pd no strobe fires and the word holds.
        even = self.bits(k, EVEN_TAPS)
        raw_rise = self.held if pd else self.bits(k, ODD_TAPS) | even

        control.last_vote = None
        if rst_n:
            control.rising(raw_rise, pd, cal_start, trim_load, trim1_in, trim2_in)
        else:
            control.reset()
        if control.last_vote is not None:
            self.votes.append(control.last_vote)
        after_rise = {name: getattr(control, name) for name in OUTPUTS}

        if rst_n:
            control.falling(self.held if pd else even)
        else:
            control.reset()

        # The sample launched at this edge. Stages hold stale charge from a
        # sample launched in pd, so it gives a random word.
        if pd:
            sample = self.rng.getrandbits(2 * STAGES + 3)
        elif callable(word):
            sample = word(control)
        elif word is not None:
            sample = word
        else:
            offset = self.offset_lsb + (self.rng.gauss(0.0, self.noise_lsb) if self.noise_lsb else 0.0)
            sample = raw_bits_of_sample(
                self.level, control.cal1, control.cal2, control.force1, control.force2, control.dither,
                control.trim1_code, control.trim2_code, *self.step_errors, offset)
        self.samples.append(sample)
        raw_fall = self.held if pd else even | self.bits(k + 1, ODD_TAPS)
        self.held = raw_fall

        inputs = (k, rst_n, pd, cal_start, trim_load, trim1_in, trim2_in, raw_rise, raw_fall)
        self.rows.append(inputs + tuple(after_rise[name] for name in OUTPUTS) + (control.force2,))
        return after_rise

    def clocks(self, count, **inputs):
        return [self.clock(**inputs) for _ in range(count)]

    # One line a clock, every field in hex.
    #
    # | Field                                               | Meaning                                                |
    # |-----------------------------------------------------|--------------------------------------------------------|
    # | clock                                               | line number, from 0                                    |
    # | rst_n, pd, cal_start, trim_load, trim1_in, trim2_in | inputs for the rising edge                             |
    # | raw_rise, raw_fall                                  | raw word before the rising and before the falling edge |
    # | code ... trim2_code                                 | outputs after the rising edge, in the order of OUTPUTS |
    # | force2                                              | force2 after the falling edge                          |
    def write(self, path):
        with open(path, "w") as handle:
            for row in self.rows:
                handle.write(" ".join(f"{value:x}" for value in row) + "\n")


def sine(k, period=97.0, amplitude=0.8):
    return amplitude * math.sin(2 * math.pi * k / period)


def calibrate(run, errors, trims=(TRIM_RESET, TRIM_RESET), noise_lsb=NOISE_LSB):
    """Load the trims, convert a while, then calibrate to the end. Returns the busy clocks."""
    run.step_errors, run.noise_lsb = errors, noise_lsb
    run.clock(trim_load=1, trim1_in=trims[0], trim2_in=trims[1], level=0.1)
    for _ in range(20):
        run.clock(level=sine(len(run.samples)))
    run.votes = []
    busy = 0
    expect(run.clock(cal_start=1)["cal_busy"], "cal_start while converting was not accepted")
    while run.control.cal_busy:
        run.clock(level=sine(len(run.samples)))
        busy += 1
        expect(busy <= CAL_CLOCKS, "the calibration does not end")
    run.clocks(10, level=0.3)
    expect(run.control.valid, "codes are not valid after the calibration")
    return busy


def cal2_rise(run, start):
    """Clocks after row start at which cal2 first launches."""
    for index, row in enumerate(run.rows[start:]):
        if row[9 + OUTPUTS.index("cal2")]:
            return index
    return None


# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------

def alignment(run):
    """A ramp of levels, then random raw words."""
    run.clocks(3, rst_n=0)
    first = len(run.samples)
    levels = [-0.98 + 1.96 * index / 159 for index in range(160)]
    for level in levels:
        run.clock(level=level)
    run.clocks(8)
    for index, level in enumerate(levels):
        code, valid = run.rows[first + index + 6][9], run.rows[first + index + 6][10]
        expect(valid, f"ramp code {index} is not valid")
        expect(abs(code - 512 * (1 + level)) <= 1.5, f"ramp code {code} is far from level {level:.4f}")
    for _ in range(400):
        run.clock(word=run.rng.getrandbits(2 * STAGES + 3))


def trim_lines(run):
    """Every code through both thermometers while converting."""
    for code in range(TRIM_MAX + 1):
        run.clock(trim_load=1, trim1_in=code, trim2_in=TRIM_MAX - code)
    run.clock(trim_load=1, trim1_in=TRIM_RESET, trim2_in=TRIM_RESET)
    expect(run.control.trim1 == (1 << TRIM_RESET) - 1, "trim1 lines are not the thermometer of 64")


def calibration_both_ways(run):
    """Stage 2 must lower its code and stage 1 raise it, then the reverse."""
    busy = calibrate(run, (-0.006, 0.005))
    expect(busy == CAL_CLOCKS, f"the calibration took {busy} clocks, not {CAL_CLOCKS}")
    control = run.control
    expect(control.trim1_code > TRIM_RESET + 5 and control.trim2_code < TRIM_RESET - 5,
           f"codes {control.trim1_code}, {control.trim2_code} did not move up and down")

    run.step_errors = (0.007, -0.004)
    run.clock(trim_load=1, trim1_in=TRIM_RESET, trim2_in=TRIM_RESET)
    run.clock(cal_start=1)
    run.clocks(1000, level=0.2)
    before = (control.trim1_code, control.trim2_code)
    run.clock(cal_start=1, trim_load=1, trim1_in=3, trim2_in=120)
    expect(control.cal_busy and (control.trim1_code, control.trim2_code) == before,
           "cal_start or trim_load while calibrating was not ignored")
    while control.cal_busy:
        run.clock(level=sine(len(run.samples)))
    run.clocks(10)
    expect(control.trim1_code < TRIM_RESET - 5 and control.trim2_code > TRIM_RESET + 5,
           f"codes {control.trim1_code}, {control.trim2_code} did not move down and up")


def saturation(run):
    """A step 3% short drives both codes into 127, steps 4% and 3% long from code 8 into 0.

    Stage 1 is measured through stage 2, which ends 0.25% long at code 0, so
    stage 1 needs the larger error to reach its rail.
    """
    control = run.control
    calibrate(run, (-0.03, -0.03))
    expect((control.trim1_code, control.trim2_code, control.trim_limit) == (TRIM_MAX, TRIM_MAX, 1),
           "demanding +3% did not saturate both codes at 127 with trim_limit")
    lowest = TRIM_MAX
    run.step_errors = (0.04, 0.03)
    run.clock(trim_load=1, trim1_in=8, trim2_in=8)
    expect(run.clock(cal_start=1)["trim_limit"] == 0, "an accepted cal_start did not clear trim_limit")
    while control.cal_busy:
        run.clock(level=0.5)
        expect(control.trim1_code <= 8 and control.trim2_code <= 8, "a code wrapped past 0")
        lowest = min(lowest, control.trim1_code, control.trim2_code)
    expect((control.trim1_code, control.trim2_code, control.trim_limit) == (0, 0, 1),
           "steps 4% and 3% long from code 8 did not saturate both codes at 0 with trim_limit")
    run.clocks(10)


def exact_weight(run):
    """Pair differences equal to the weights vote 0 and leave the codes alone."""
    control = run.control
    # A quarter LSB off the decision levels, which a noiseless cal input hits exactly
    run.offset_lsb = 0.25
    calibrate(run, (0.0, 0.0), noise_lsb=0.0)
    run.offset_lsb = 0.0
    expect(len(run.votes) == 2 * 64 * 16, f"{len(run.votes)} votes counted")
    expect(set(run.votes) == {0}, "a pair equal to its weight did not vote 0")
    expect((control.trim1_code, control.trim2_code, control.trim_limit) == (TRIM_RESET, TRIM_RESET, 0),
           "votes of 0 moved a code or left trim_limit set")


def power_down_in_calibration(run):
    """pd for 5 clocks and for 10000 clocks, each in the middle of a window."""
    control = run.control
    run.step_errors, run.noise_lsb = (0.005, 0.005), NOISE_LSB
    run.clock(trim_load=1, trim1_in=TRIM_RESET, trim2_in=TRIM_RESET)
    run.clock(cal_start=1)
    run.clocks(3 * WINDOW_CLOCKS + 16, level=-0.2)
    kept = (control.trim1_code, control.trim2_code)
    expect(kept[1] < TRIM_RESET, "stage 2 had not moved before pd")
    outputs = run.clocks(5, pd=1)
    expect(all(not row["cal_busy"] and not row["cal2"] and not row["valid"] for row in outputs),
           "pd did not end the calibration")
    expect((control.trim1_code, control.trim2_code) == kept, "pd changed a code")

    # cal_start on the release edge waits for the wake-up and the latency
    release = len(run.rows)
    outputs = run.clocks(1, cal_start=1)
    expect(outputs[0]["cal_busy"], "cal_start on the release edge was not accepted")
    run.clocks(RELEASE_WAIT + 5)
    expect(cal2_rise(run, release) == RELEASE_WAIT, "the first pair after release is not 20 + LATENCY clocks on")

    # Into stage 1, then the long power-down with a cal_start inside it
    run.clocks(70 * WINDOW_CLOCKS, level=0.4)
    expect(control.cal1, "stage 1 is not being calibrated")
    kept = (control.trim1_code, control.trim2_code)
    run.clocks(4000, pd=1)
    run.clock(pd=1, cal_start=1)
    run.clocks(5999, pd=1)
    expect((control.trim1_code, control.trim2_code) == kept, "the long pd changed a code")
    release = len(run.rows)
    outputs = run.clocks(40, level=0.1)
    expect(not any(row["cal_busy"] for row in outputs), "cal_start during pd was not ignored")
    expect([row["valid"] for row in outputs[:8]] == [0] * 6 + [1, 1],
           "valid after release is not low for exactly LATENCY clocks")
    expect(cal2_rise(run, release) is None, "a calibration launched after release without cal_start")


def trim_load_in_power_down(run):
    """Codes loaded in pd are read back and kept after release."""
    control = run.control
    run.clocks(3, pd=1)
    run.clock(pd=1, trim_load=1, trim1_in=37, trim2_in=101)
    run.clocks(6, pd=1)
    expect((control.trim1_code, control.trim2_code) == (37, 101), "trim_load in pd did not load")
    run.clocks(30, level=-0.5)
    expect((control.trim1_code, control.trim2_code) == (37, 101), "release changed a loaded code")


def reset_in_calibration(run):
    """rst_n low in the middle of a window."""
    control = run.control
    run.step_errors = (0.004, -0.004)
    run.clock(cal_start=1)
    run.clocks(5 * WINDOW_CLOCKS + 23, level=0.6)
    run.clocks(3, rst_n=0)
    expect((control.cal_busy, control.trim1_code, control.trim2_code) == (0, TRIM_RESET, TRIM_RESET),
           "rst_n did not reset the calibration and the codes")
    run.clocks(20, level=0.6)


def cal_start_after_release(run):
    """cal_start during the wait after release, then a full calibration."""
    control = run.control
    run.step_errors = (-0.002, 0.003)
    run.clocks(30, pd=1)
    release = len(run.rows)
    run.clocks(3)
    run.clock(cal_start=1)
    while control.cal_busy:
        run.clock(level=sine(len(run.samples)))
    expect(cal2_rise(run, release) == RELEASE_WAIT, "the first pair is not 20 + LATENCY clocks after release")
    run.clocks(10)
    run.clocks(60, pd=1)
    release = len(run.rows)
    run.clocks(RELEASE_WAIT + 14)
    run.clock(cal_start=1)
    run.clocks(50)
    expect(cal2_rise(run, release) == RELEASE_WAIT + 14, "a late cal_start did not launch at once")
    while control.cal_busy:
        run.clock(level=sine(len(run.samples)))
    run.clocks(10)


SEQUENCES = (alignment, trim_lines, calibration_both_ways, saturation, exact_weight,
             power_down_in_calibration, trim_load_in_power_down, reset_in_calibration,
             cal_start_after_release)


def generate(folder):
    """Run every sequence and write the vector file. Returns its path and line count."""
    run = Run()
    for sequence in SEQUENCES:
        sequence(run)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / VECTOR_FILE
    run.write(path)
    return path, len(run.rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        path, count = generate(argv[0])
    except SequenceError as error:
        print(f"ctrlvectors: {error}", file=sys.stderr)
        return 1
    print(f"ctrlvectors: {count} clocks in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
