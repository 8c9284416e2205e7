# ============================================================================
# capture.py   raw-bit capture on clock edges and code alignment
# ============================================================================

import numpy as np

from .waves import MeasurementError

STAGES = 8
FLASH_BITS = 3
RAW_BITS = 2 * STAGES + FLASH_BITS
CODE_BITS = 10
MID_CODE = 510
LATENCY = 6


def crossings(time, wave, level, direction):
    """Times at which the wave crosses level, rising (+1) or falling (-1), interpolated."""
    above = wave > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def levels_at(time, wave, instants, threshold):
    """Logic values of a wave at the given instants."""
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasurementError("a capture edge lies outside the simulated time")
    return (np.interp(instants, time, wave) > threshold).astype(int)


def stage_bits(stage):
    """Raw-bit numbers (upper comparator first) of stage 1 to 8."""
    return 20 - 2 * stage, 19 - 2 * stage


def clock_edges(time, clock, threshold):
    """Each rising edge of the clock and the falling edge that follows it."""
    return capture_edges(crossings(time, clock, threshold, +1), crossings(time, clock, threshold, -1))


def capture_edges(rising, falling):
    """Each rising edge paired with the falling edge that follows it."""
    pairs = [(r, falling[falling > r][0]) for r in rising if np.any(falling > r)]
    if not pairs:
        raise MeasurementError("the clock has no full period")
    return np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs])


def stage_edge(stage):
    """Which edge captures a stage's bits: odd stages and the flash rising, even falling."""
    return "falling" if stage % 2 == 0 else "rising"


def align(bits_rising, bits_falling):
    """Codes of every complete sample from bits captured at each rising and falling edge.

    bits_rising[b][k] is raw bit b at rising edge k, bits_falling[b][k] at the
    falling edge after rising edge k. The sample taken in period n has stage
    2m-1 at rising edge n+m, stage 2m at the falling edge after n+m and the
    flash at rising edge n+5.
    """
    periods = len(bits_rising[0])
    count = periods - 5
    if count < 1:
        raise MeasurementError("too few clock periods for one code")
    codes = np.zeros(count, dtype=int)
    for n in range(count):
        code = MID_CODE + sum(bits_rising[bit][n + 5] for bit in range(FLASH_BITS))
        for stage in range(1, STAGES + 1):
            m = (stage + 1) // 2
            source = bits_rising if stage_edge(stage) == "rising" else bits_falling
            upper, lower = stage_bits(stage)
            decision = source[upper][n + m] + source[lower][n + m] - 1
            code += decision * 2 ** (9 - stage)
        codes[n] = code
    return codes


def capture(time, clock, raw, vdd):
    """Codes, and the sample instants they belong to, from a clock and the raw-bit waves.

    raw maps each bit number 0 to 18 to its wave. Returns (codes, sample
    instants, ready instants), the sample instant being the falling edge of
    its period and the ready instant the rising edge LATENCY clocks after the
    period began.
    """
    missing = [bit for bit in range(RAW_BITS) if bit not in raw]
    if missing:
        raise MeasurementError(f"raw bits {missing} are missing")
    threshold = vdd / 2
    rising, falling = clock_edges(time, clock, threshold)
    bits_rising = [levels_at(time, raw[bit], rising, threshold) for bit in range(RAW_BITS)]
    bits_falling = [levels_at(time, raw[bit], falling, threshold) for bit in range(RAW_BITS)]
    codes = align(bits_rising, bits_falling)
    ready = np.array([rising[n + LATENCY] if n + LATENCY < len(rising) else np.nan for n in range(len(codes))])
    return codes, falling[: len(codes)], ready


def controller_codes(time, clock, code, valid, vdd):
    """Codes the controller put out, read at the falling edge after each rising edge.

    code maps each bit number 0 to 9 to its wave and valid is the valid wave.
    The code register loads at rising edges, so the code read after rising
    edge k belongs to the sample taken in period k - LATENCY and is ready at
    edge k, the edges being numbered as in capture. Returns (codes, valid
    flags, sample numbers, ready instants) for every edge from k = LATENCY.
    """
    missing = [bit for bit in range(CODE_BITS) if bit not in code]
    if missing:
        raise MeasurementError(f"code bits {missing} are missing")
    threshold = vdd / 2
    rising, falling = clock_edges(time, clock, threshold)
    if len(rising) <= LATENCY:
        raise MeasurementError("too few clock periods for one controller code")
    read = falling[LATENCY:]
    codes = sum(levels_at(time, code[bit], read, threshold) << bit for bit in range(CODE_BITS))
    flags = levels_at(time, valid, read, threshold).astype(bool)
    samples = np.arange(len(read))
    return codes, flags, samples, rising[LATENCY:]


def mismatches(codes, valid, samples, reference):
    """Number of valid controller codes that differ from the reference code of the same sample.

    reference holds the codes of samples 0, 1, 2 and on, as capture aligns
    them. Codes of samples the reference does not reach are left out.
    """
    codes, samples = np.asarray(codes), np.asarray(samples)
    compared = np.asarray(valid, dtype=bool) & (samples >= 0) & (samples < len(reference))
    if not np.any(compared):
        raise MeasurementError("no valid controller code has a sample to compare with")
    return int(np.count_nonzero(codes[compared] != np.asarray(reference)[samples[compared]]))


def smallest_margin(time, clock, raw, vdd, start=None):
    """Smallest time in seconds between a raw-bit transition and an edge that captures it.

    Transitions before start are left out. By default start is the first
    falling clock edge, before which no strobe has fired and the latches
    only settle from the operating point.
    """
    threshold = vdd / 2
    rising = crossings(time, clock, threshold, +1)
    falling = crossings(time, clock, threshold, -1)
    if len(rising) < 2 or len(falling) < 2:
        raise MeasurementError("the clock has too few edges")
    start = falling[0] if start is None else start
    worst = np.inf
    for bit, wave in raw.items():
        stage = STAGES + 1 if bit < FLASH_BITS else (20 - bit) // 2
        edges = falling if stage <= STAGES and stage_edge(stage) == "falling" else rising
        changes = np.concatenate([crossings(time, wave, threshold, +1), crossings(time, wave, threshold, -1)])
        for change in changes[changes > start]:
            worst = min(worst, np.min(np.abs(edges - change)))
    if not np.isfinite(worst):
        raise MeasurementError("no raw bit changes after the first strobe, so there is no margin to measure")
    return worst
