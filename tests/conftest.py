# ============================================================================
# conftest.py   shared helpers of the measurement tests
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

PERIOD = 200e-9
VDD = 1.8
VREF = 0.6
STROBE_DELAY = 2e-9
CODE_DELAY = 2.5e-9


def ideal_conversion(vin):
    """Raw decisions of an ideal 1.5-bit pipeline: eight stages and a 2-bit flash."""
    bits, residue = {}, vin
    for stage in range(1, 9):
        upper, lower = 20 - 2 * stage, 19 - 2 * stage
        bits[upper] = int(residue > VREF / 4)
        bits[lower] = int(residue > -VREF / 4)
        decision = bits[upper] + bits[lower] - 1
        residue = 2 * residue - decision * VREF
    bits[2] = int(residue > VREF / 2)
    bits[1] = int(residue > 0)
    bits[0] = int(residue > -VREF / 2)
    return bits


def ideal_code(vin):
    bits = ideal_conversion(vin)
    code = 510 + bits[2] + bits[1] + bits[0]
    for stage in range(1, 9):
        code += (bits[20 - 2 * stage] + bits[19 - 2 * stage] - 1) * 2 ** (9 - stage)
    return code


def pipeline_waves(inputs, start=10e-9, step=0.25e-9, late=None):
    """Clock and raw-bit waves of a pipeline converting one input a period.

    Stage s of the sample taken in period n resolves at its strobe: odd
    stages and the flash just after a falling edge, even stages just after a
    rising edge, m = ceil(s/2) periods on. late moves every transition of one
    bit by the given delay, as (bit, seconds).
    """
    periods = len(inputs) + 8
    time = np.arange(0, start + periods * PERIOD, step)
    phase = np.mod(time - start, PERIOD)
    clock = np.where((time >= start) & (phase < PERIOD / 2), VDD, 0.0)
    raw = {bit: np.zeros_like(time) for bit in range(19)}
    conversions = [ideal_conversion(v) for v in inputs]
    for n, bits in enumerate(conversions):
        for bit, value in bits.items():
            if bit < 3:
                when = start + (n + 4) * PERIOD + PERIOD / 2
            else:
                stage = (20 - bit) // 2
                m = (stage + 1) // 2
                when = start + (n + m - 1) * PERIOD + PERIOD / 2 if stage % 2 else start + (n + m) * PERIOD
            when += STROBE_DELAY
            if late and late[0] == bit:
                when += late[1]
            raw[bit][time >= when] = VDD * value
    return time, clock, raw


def controller_waves(time, inputs, start=10e-9, shift=0, first_valid=0, wrong=None):
    """Code and valid waves of the controller converting the inputs of pipeline_waves.

    The code of sample n appears CODE_DELAY after rising edge n + 6, or
    n + 6 + shift for a stream off by shift clocks. valid rises with the code
    of sample first_valid. wrong = (sample, lsb) adds lsb to one code.
    """
    code = {bit: np.zeros_like(time) for bit in range(10)}
    valid = np.zeros_like(time)
    for n, vin in enumerate(inputs):
        when = start + (n + 6 + shift) * PERIOD + CODE_DELAY
        value = ideal_code(vin) + (wrong[1] if wrong and wrong[0] == n else 0)
        for bit in range(10):
            code[bit][time >= when] = VDD * ((value >> bit) & 1)
        if n == first_valid:
            valid[time >= when] = VDD
    return code, valid
