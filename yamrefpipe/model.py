# ============================================================================
# model.py   behavioural model of the converter and its calibration
# ============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import controller
from .capture import stage_bits
from .waves import MeasurementError

BITS = 10
STAGES = 8
MID_CODE = 510
TRIM_CODES = 128
TRIM_MID = 64
FULL_SCALE = 0.6
LSB = 2 * FULL_SCALE / 2 ** BITS
SAMPLE_RATE = 5e6
FFT_POINTS = 4096
FFT_CYCLES = 819
AMPLITUDE_DBFS = -1.0
RAMP_POINTS = 1 << 16
INL_LIMIT = 1.0
IDLE_BUDGET = 16384
MIM_MATCHING = 0.0047
MIM_DENSITY = 2e-15
BOLTZMANN = 1.380649e-23

WEIGHTS = [2 ** (BITS - 1 - stage) for stage in range(1, STAGES + 1)]

SCALARS = ["temp", "vdd", "ref1_0", "ref1_64", "ref1_127", "ref2_0", "ref2_64", "ref2_127", "refbe",
           "noise_sample_v2", "noise_ota1_v2", "noise_ota2_v2", "noise_otabe_v2"]
SCALARS += [f"thr{stage}_{side}" for stage in range(1, STAGES + 1) for side in ("hi", "lo")]
SCALARS += [f"thrf_{index}" for index in range(3)]
for _kind in ("1", "2", "be"):
    SCALARS += [f"c1_{_kind}", f"c2_{_kind}", f"cd_{_kind}", f"cpar_{_kind}", f"cin_{_kind}",
                f"stage{_kind}_settle"]
ARRAYS = ["sine_ideal", "sine_sampled"]
ARRAYS += [f"stage{_kind}_{name}" for _kind in ("1", "2", "be") for name in ("vin", "d", "vout", "vx")]
NOMINAL_ARRAYS = ["res1_vin", "res1_d", "res1_vout"]


# ----------------------------------------------------------------------------
# Block table
# ----------------------------------------------------------------------------

def read_blocks(path):
    """Figures of one block run, as written by blockruns: 'key value [value ...]' a line."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: no such file")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, *words = line.split()
        if not words:
            raise MeasurementError(f"{path}:{number}: '{key}' has no value")
        if key in ("corner", "seed"):
            table[key] = words[0]
            continue
        try:
            values = np.array([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{key}' has a value that is not a number") from None
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: '{key}' has a value that is not finite")
        table[key] = values
    for key in ["corner", "seed"] + SCALARS + ARRAYS:
        if key not in table:
            raise MeasurementError(f"{path}: figure '{key}' is missing")
    for key in SCALARS:
        if len(table[key]) != 1:
            raise MeasurementError(f"{path}: '{key}' must be one number")
        table[key] = float(table[key][0])
    for kind in ("1", "2", "be"):
        lengths = {len(table[f"stage{kind}_{name}"]) for name in ("vin", "d", "vout", "vx")}
        if len(lengths) != 1 or lengths.pop() < 4:
            raise MeasurementError(f"{path}: stage{kind} arrays differ in length or hold under four points")
    if len(table["sine_ideal"]) != len(table["sine_sampled"]) or len(table["sine_ideal"]) < 8:
        raise MeasurementError(f"{path}: the sine arrays differ in length or hold under eight points")
    for kind in ("1", "2", "be"):
        if not 0 < table[f"c2_{kind}"] < 1e-11 or not 0 < table[f"c1_{kind}"] < 1e-11:
            raise MeasurementError(f"{path}: stage {kind} capacitors are not in farads")
    return table


def ideal_blocks(**changes):
    """Block table of an ideal converter, with named figures changed.

    The trimmed references span 2.7% each way about the mid-code value, and
    the OTAs have a gain of ten million. The controller's vectors and the
    model's tests convert through it.
    """
    vref = FULL_SCALE
    blocks = {"corner": "ideal", "seed": "none", "temp": 27.0, "vdd": 1.8, "refbe": vref,
              "noise_sample_v2": 0.0, "noise_ota1_v2": 0.0, "noise_ota2_v2": 0.0, "noise_otabe_v2": 0.0}
    for stage in (1, 2):
        blocks.update(ideal_references(stage, 1.0))
    for stage in range(1, STAGES + 1):
        blocks[f"thr{stage}_hi"], blocks[f"thr{stage}_lo"] = vref / 4, -vref / 4
    blocks["thrf_0"], blocks["thrf_1"], blocks["thrf_2"] = -vref / 2, 0.0, vref / 2
    vout = np.linspace(-0.6, 0.6, 9)
    for kind, unit in (("1", 250e-15), ("2", 125e-15), ("be", 62.5e-15)):
        blocks.update({f"c1_{kind}": 2 * unit, f"c2_{kind}": 2 * unit, f"cd_{kind}": 56e-15,
                       f"cpar_{kind}": 0.0, f"cin_{kind}": 0.0, f"stage{kind}_settle": 0.0,
                       f"stage{kind}_vout": vout, f"stage{kind}_vx": -vout * 1e-7,
                       f"stage{kind}_vin": vout / 2, f"stage{kind}_d": np.zeros_like(vout)})
    phase = 2 * np.pi * 3 / 16 * np.arange(32) + 0.2
    blocks["sine_ideal"] = 0.5348 * np.sin(phase)
    blocks["sine_sampled"] = blocks["sine_ideal"].copy()
    vin = np.linspace(-0.58, 0.58, 15)
    decision = (vin > vref / 4).astype(int) + (vin > -vref / 4).astype(int) - 1
    blocks.update({"res1_vin": vin, "res1_d": decision, "res1_vout": 2 * vin - decision * vref})
    blocks.update(changes)
    return blocks


def ideal_references(stage, scale):
    """References of a calibrated stage at codes 0, 64 and 127, scaled as a whole."""
    return {f"ref{stage}_{code}": FULL_SCALE * scale * (1 + 0.027 * (code - TRIM_MID) / TRIM_MID)
            for code in (0, TRIM_MID, TRIM_CODES - 1)}


# ----------------------------------------------------------------------------
# One stage
# ----------------------------------------------------------------------------

@dataclass
class Stage:
    """A 1.5-bit MDAC, its comparators and its reference domain.

    In amplification the charge balance on the summing node gives

        vout = ((C1 + C2) vin - C1 D Vref - Cd w Vref) / C2 + vx(vout) / beta

    where vx(vout) is the summing-node voltage the OTA needs to hold vout
    (its offset, gain and gain curve) and beta = C2 / (C1 + C2 + Cd + Cpar + Cin).
    Incomplete settling leaves the fraction settle of the output step.
    """

    c1: float
    c2: float
    cd: float
    beta: float
    vx_poly: np.ndarray
    settle: float
    thr_hi: float
    thr_lo: float
    refs: tuple
    cal_unit: float
    noise_rms: float = 0.0

    def reference(self, code):
        codes, values = (0, TRIM_MID, TRIM_CODES - 1), self.refs
        return np.interp(code, codes, values) if len(values) == 3 else values[0]

    def decide(self, vin):
        return (vin > self.thr_hi).astype(int) + (vin > self.thr_lo).astype(int) - 1

    def residue(self, vin, decision, vref, dither=0):
        ideal = ((self.c1 + self.c2) * vin - self.c1 * decision * vref - self.cd * dither / 7 * vref) / self.c2
        vout = ideal
        for _ in range(4):
            vout = ideal + np.polyval(self.vx_poly, vout) / self.beta
        return vout * (1 - self.settle)

    def gain(self, vout):
        """Small-signal input-to-output gain at an output level."""
        slope = np.polyval(np.polyder(self.vx_poly), vout) / self.beta
        return (self.c1 + self.c2) / self.c2 / (1 - slope) * (1 - self.settle)


def fit_vx(vout, vx):
    """Summing-node voltage against output, cubic, signed for negative feedback."""
    poly = np.polyfit(vout, vx, 3)
    if np.polyval(np.polyder(poly), 0.0) > 0:
        poly = -poly
    return poly


# ----------------------------------------------------------------------------
# Converter
# ----------------------------------------------------------------------------

@dataclass
class Converter:
    stages: list
    flash: np.ndarray
    distortion: np.ndarray
    input_noise_rms: float
    rng: np.random.Generator = field(default_factory=lambda: np.random.default_rng(1))
    noise: bool = True

    def sampled(self, vin, quadrature=None):
        """Input as held on the stage-1 capacitors, with the normalized sampling distortion."""
        vin = np.asarray(vin, dtype=float)
        quadrature = np.zeros_like(vin) if quadrature is None else quadrature
        a2, a3, b11 = self.distortion
        return vin + a2 * vin ** 2 + a3 * vin ** 3 + b11 * vin * quadrature

    def convert(self, vin, trim1=TRIM_MID, trim2=TRIM_MID, quadrature=None):
        """Codes of a batch of inputs in conversion mode."""
        value = self.sampled(vin, quadrature)
        if self.noise:
            value = value + self.rng.normal(0.0, self.input_noise_rms, value.shape)
        codes = np.full(value.shape, MID_CODE)
        trims = (trim1, trim2)
        for index, stage in enumerate(self.stages):
            if self.noise and index > 0 and stage.noise_rms > 0:
                value = value + self.rng.normal(0.0, stage.noise_rms, value.shape)
            decision = stage.decide(value)
            codes += decision * WEIGHTS[index]
            vref = stage.reference(trims[index]) if index < 2 else stage.reference(0)
            value = stage.residue(value, decision, vref)
        codes += sum((value > threshold).astype(int) for threshold in self.flash)
        return codes

    def raw_sample(self, vin, trim1, trim2, cal=(0, 0), force=((0, 0), (0, 0)), dither=0, offset=0.0):
        """Raw decisions of one sample: per stage (upper, lower) and the flash count.

        A calibrated stage in cal samples Vref on one unit of C1 and zero on the
        other three, adds the dither word in amplification, and takes its
        forced decision when force enable is set. offset, in volts at the
        converter input, adds to the input and, scaled by the gain ahead,
        to a calibrated stage's cal input.
        """
        value = float(self.sampled(np.array([vin]))[0]) + offset
        if self.noise:
            value += self.rng.normal(0.0, self.input_noise_rms)
        trims = (trim1, trim2)
        decisions = []
        for index, stage in enumerate(self.stages):
            vref = stage.reference(trims[index]) if index < 2 else stage.reference(0)
            calibrating = index < 2 and cal[index]
            if calibrating:
                value = stage.cal_unit * vref + offset * 2 ** index
                if self.noise:
                    value += self.rng.normal(0.0, stage.noise_rms or self.input_noise_rms)
            elif self.noise and index > 0 and stage.noise_rms > 0:
                value += self.rng.normal(0.0, stage.noise_rms)
            upper, lower = int(value > stage.thr_hi), int(value > stage.thr_lo)
            if index < 2 and force[index][0]:
                upper, lower = int(force[index][1]), 1
            decision = upper + lower - 1
            decisions.append((upper, lower))
            word = dither if calibrating else 0
            value = float(stage.residue(np.array([value]), decision, vref, word)[0])
        flash = sum(int(value > threshold) for threshold in self.flash)
        return decisions, flash


def code_of(decisions, flash):
    return MID_CODE + flash + sum((u + l - 1) * w for (u, l), w in zip(decisions, WEIGHTS))


def build(blocks, seed=None, noise=True):
    """Converter of one block run. Seeded runs draw the MIM unit mismatch."""
    draw = np.random.default_rng(None if seed is None else 1000 + seed)
    refs = {1: (blocks["ref1_0"], blocks["ref1_64"], blocks["ref1_127"]),
            2: (blocks["ref2_0"], blocks["ref2_64"], blocks["ref2_127"])}
    stages = []
    for number in range(1, STAGES + 1):
        kind = str(number) if number <= 2 else "be"
        c1, c2 = blocks[f"c1_{kind}"], blocks[f"c2_{kind}"]
        cd, cpar, cin = blocks[f"cd_{kind}"], blocks[f"cpar_{kind}"], blocks[f"cin_{kind}"]
        units = np.array([c1 / 2, c1 / 2, c2 / 2, c2 / 2])
        if seed is not None:
            sigma = MIM_MATCHING / np.sqrt(units / MIM_DENSITY) / np.sqrt(2)
            units = units * (1 + draw.normal(0.0, 1.0, 4) * sigma)
        c1_drawn, c2_drawn = units[0] + units[1], units[2] + units[3]
        beta = c2_drawn / (c1_drawn + c2_drawn + cd + cpar + cin)
        poly = fit_vx(blocks[f"stage{kind}_vout"], blocks[f"stage{kind}_vx"])
        stages.append(Stage(
            c1=c1_drawn, c2=c2_drawn, cd=cd, beta=beta, vx_poly=poly,
            settle=abs(blocks[f"stage{kind}_settle"]),
            thr_hi=blocks[f"thr{number}_hi"], thr_lo=blocks[f"thr{number}_lo"],
            refs=refs.get(number, (blocks["refbe"],)),
            cal_unit=units[0] / (c1_drawn + c2_drawn)))
    budget = noise_budget(blocks)
    stages[1].noise_rms = budget["stage2"]
    for stage in stages[2:]:
        stage.noise_rms = budget["backend"]
    flash = np.sort([blocks[f"thrf_{index}"] for index in range(3)])
    return Converter(stages=stages, flash=flash, distortion=fit_distortion(blocks),
                     input_noise_rms=budget["stage1"], rng=np.random.default_rng(seed or 0), noise=noise)


def noise_budget(blocks):
    """Noise of each stage referred to its own input, an estimate from .noise.

    The stage-1 sampling network and each OTA come from their .noise runs.
    The later stages' sampling kT/C follows from stage 1's by their
    capacitance, because only stage 1's network is simulated.
    """
    scale2 = (blocks["c1_1"] + blocks["c2_1"]) / (blocks["c1_2"] + blocks["c2_2"])
    scalebe = (blocks["c1_1"] + blocks["c2_1"]) / (blocks["c1_be"] + blocks["c2_be"])
    stage1 = blocks["noise_sample_v2"] + blocks["noise_ota1_v2"]
    stage2 = blocks["noise_sample_v2"] * scale2 + blocks["noise_ota2_v2"]
    backend = blocks["noise_sample_v2"] * scalebe + blocks["noise_otabe_v2"]
    return {"stage1": np.sqrt(stage1), "stage2": np.sqrt(stage2), "backend": np.sqrt(backend),
            "input_total": np.sqrt(stage1 + stage2 / 4 + backend / 16)}


def fit_distortion(blocks):
    """Sampling nonlinearity, normalized to the fitted linear gain.

    The held input is fitted as a0 + a1 x + b1 q + a2 x^2 + a3 x^3 + b11 x q,
    where q = A cos(phase) is the sine's quadrature. The linear and
    quadrature terms are a gain and a sampling delay, which leave linearity
    alone, so only the normalized nonlinear terms are kept. The x q term
    comes from the slope and is scaled to the model's input frequency.
    """
    x = np.asarray(blocks["sine_ideal"], dtype=float)
    held = np.asarray(blocks["sine_sampled"], dtype=float)
    if np.ptp(x) <= 0:
        raise MeasurementError("the sampled sine has no amplitude")
    inner = x[1:-1]
    cos_theta = np.dot(x[2:] + x[:-2], inner) / (2 * np.dot(inner, inner))
    if not -1 < cos_theta < 1:
        raise MeasurementError("the ideal samples are not a sampled sine")
    theta = np.arccos(cos_theta)
    quadrature = (x[2:] - x[:-2]) / (2 * np.sin(theta))
    basis = np.column_stack([np.ones_like(inner), inner, quadrature, inner ** 2, inner ** 3, inner * quadrature])
    coeffs, *_ = np.linalg.lstsq(basis, held[1:-1], rcond=None)
    a1 = coeffs[1]
    if not 0.5 < a1 < 1.5:
        raise MeasurementError(f"the sampled sine's gain {a1:.3g} is not near one")
    frequency_ratio = (2 * np.pi * FFT_CYCLES / FFT_POINTS) / theta
    return np.array([coeffs[3] / a1, coeffs[4] / a1, coeffs[5] / a1 * frequency_ratio])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def transitions(converter, trim1, trim2):
    """Code transition levels inside the full-scale input, from a dense noiseless ramp."""
    saved, converter.noise = converter.noise, False
    try:
        ramp = np.linspace(-FULL_SCALE * 1.01, FULL_SCALE * 1.01, RAMP_POINTS)
        codes = converter.convert(ramp, trim1, trim2)
    finally:
        converter.noise = saved
    reached = np.maximum.accumulate(codes)
    first = np.searchsorted(reached, np.arange(2 ** BITS), side="left")
    levels = np.where(first < len(ramp), ramp[np.minimum(first, len(ramp) - 1)], np.nan)

    # codes already passed at the ramp's start have no transition on it, and
    # transitions beyond the full-scale input are over-range
    levels[first == 0] = np.nan
    levels[np.abs(levels) > FULL_SCALE] = np.nan
    return levels


def inl_dnl(levels):
    """Largest INL and DNL in LSB against the least-squares line of the transitions."""
    codes = np.arange(len(levels))
    known = np.isfinite(levels)
    known[0] = False
    if known.sum() < len(levels) // 2:
        raise MeasurementError("fewer than half the codes have a transition")
    gain, offset = np.polyfit(codes[known], levels[known], 1)
    inl = (levels[known] - (gain * codes[known] + offset)) / gain
    widths = np.diff(levels[1:]) / gain
    widths = widths[np.isfinite(widths)]
    return float(np.max(np.abs(inl))), float(np.max(np.abs(widths - 1))), inl


def sndr(converter, trim1, trim2, points=FFT_POINTS, cycles=FFT_CYCLES):
    """SNDR in dB of a coherent -1 dBFS sine, rectangular window."""
    amplitude = FULL_SCALE * 10 ** (AMPLITUDE_DBFS / 20)
    phase = 2 * np.pi * cycles * np.arange(points) / points + 0.3
    codes = converter.convert(amplitude * np.sin(phase), trim1, trim2, amplitude * np.cos(phase))
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = spectrum[cycles]
    rest = np.sum(spectrum[1:]) - signal
    return float(10 * np.log10(signal / rest)), spectrum


def gain_error_pct(converter, blocks):
    """Stage-1 gain of the equation against the extracted residue transient, in percent.

    Both are best-fit slopes with one offset a decision, over the inputs of
    the nominal run's residue transient.
    """
    for key in NOMINAL_ARRAYS:
        if key not in blocks:
            raise MeasurementError(f"the nominal run has no '{key}'")
    vin = np.asarray(blocks["res1_vin"], dtype=float)
    decision = np.asarray(blocks["res1_d"], dtype=float).round().astype(int)
    measured = np.asarray(blocks["res1_vout"], dtype=float)
    if not (len(vin) == len(decision) == len(measured)) or len(vin) < 6:
        raise MeasurementError("the residue transient's arrays differ in length or hold under six points")
    stage = converter.stages[0]
    vref = stage.reference(TRIM_MID)
    modelled = stage.residue(vin, decision, vref)
    return 100 * (segment_slope(vin, decision, modelled) / segment_slope(vin, decision, measured) - 1)


def segment_slope(vin, decision, vout):
    """Common slope of residue points with one offset a comparator segment."""
    segments = sorted(set(decision.tolist()))
    basis = np.column_stack([vin] + [(decision == d).astype(float) for d in segments])
    coeffs, *_ = np.linalg.lstsq(basis, vout, rcond=None)
    return float(coeffs[0])


def partial_codes(converter, number, vin, decision, trim1, trim2):
    """Code of stage number onward, noiseless, with that stage's decision forced."""
    stages = converter.stages
    trims = (trim1, trim2)
    vref = stages[number - 1].reference(trims[number - 1]) if number <= 2 else stages[number - 1].reference(0)
    value = stages[number - 1].residue(vin, decision, vref)
    codes = decision * WEIGHTS[number - 1] + np.zeros(np.shape(vin), dtype=int)
    for index in range(number, STAGES):
        stage = stages[index]
        d = stage.decide(value)
        codes = codes + d * WEIGHTS[index]
        value = stage.residue(value, d, stage.reference(trims[index]) if index < 2 else stage.reference(0))
    return codes + sum((value > threshold).astype(int) for threshold in converter.flash)


def step_error_lsb(converter, number, trim1, trim2, positions=512):
    """DAC step of a calibrated stage against its weight, in LSB.

    The forced pair is converted at cal inputs spread over eight LSB, so the
    mean of the integer pair differences follows the analog step.
    """
    stage = converter.stages[number - 1]
    vref = stage.reference((trim1, trim2)[number - 1])
    lsb_here = LSB / 2 ** (number - 1)
    vin = stage.cal_unit * vref + (np.arange(positions) / positions - 0.5) * 8 * lsb_here
    difference = (partial_codes(converter, number, vin, 0, trim1, trim2)
                  - partial_codes(converter, number, vin, 1, trim1, trim2))
    return float(np.mean(difference))


def trim_step_pct(converter, number):
    """Mean reference change per trim code, signed, in percent of the mid-code reference."""
    stage = converter.stages[number - 1]
    return 100 * (stage.reference(TRIM_CODES - 1) - stage.reference(0)) / (TRIM_CODES - 1) / stage.reference(TRIM_MID)


def hd3_db(a3, amplitude=FULL_SCALE * 10 ** (AMPLITUDE_DBFS / 20)):
    """Third harmonic of the sampling network at -1 dBFS, in dBc."""
    return float(20 * np.log10(max(abs(a3) * amplitude ** 2 / 4, 1e-12)))


# ----------------------------------------------------------------------------
# Calibration through the controller
# ----------------------------------------------------------------------------

@dataclass
class Calibration:
    trim1: int
    trim2: int
    trim_limit: int
    conversions: int
    clocks: int
    history: list


NOT_REACHED = 2 * IDLE_BUDGET


def raw_word(decisions, flash_count):
    word = (1 << flash_count) - 1
    for stage, (upper, lower) in enumerate(decisions, 1):
        high, low = stage_bits(stage)
        word |= upper << high | lower << low
    return word


def calibrate(converter, idle_input=0.0):
    """Runs the controller's calibration on the model, clock by clock.

    The controller is the cycle-level reference of the RTL. Each sample is
    converted with the controls launched for it, and its raw bits reach the
    controller on the edges that capture them in the circuit. INL is
    evaluated noiselessly after every trim step; conversions counts the
    idle clocks from cal_start until INL stays within the limit, or is
    NOT_REACHED.
    """
    control = controller.Controller()
    rising_masks = [controller.stage_mask([2 * m - 1]) for m in range(1, 5)]
    falling_masks = [controller.stage_mask([2 * m]) for m in range(1, 5)]
    flash_mask = (1 << 3) - 1
    words = []
    inl = inl_dnl(transitions(converter, control.trim1_code, control.trim2_code))[0]
    history = [(0, control.trim1_code, control.trim2_code, inl)]
    clock = 0
    while clock < IDLE_BUDGET:
        raw = words[clock - 5] & flash_mask if clock >= 5 else 0
        for m in range(1, 5):
            if clock >= m:
                raw |= words[clock - m] & rising_masks[m - 1]
        before = (control.trim1_code, control.trim2_code)
        control.rising(raw, 0, int(clock == 0))
        even = 0
        for m in range(1, 5):
            if clock >= m:
                even |= words[clock - m] & falling_masks[m - 1]
        control.falling(even)
        force1 = (control.force1 >> 1, control.force1 & 1)
        force2 = (control.force2 >> 1, control.force2 & 1)
        decisions, flash = converter.raw_sample(
            idle_input, control.trim1_code, control.trim2_code,
            cal=(control.cal1, control.cal2), force=(force1, force2), dither=control.dither)
        words.append(raw_word(decisions, flash))
        if (control.trim1_code, control.trim2_code) != before:
            inl = inl_dnl(transitions(converter, control.trim1_code, control.trim2_code))[0]
            history.append((clock, control.trim1_code, control.trim2_code, inl))
        clock += 1
        if clock > 1 and not control.cal_busy:
            break
    if control.cal_busy:
        raise MeasurementError(f"the calibration did not end within {IDLE_BUDGET} conversions")
    conversions = NOT_REACHED
    if history[-1][3] <= INL_LIMIT:
        conversions = 0
        for index in range(len(history) - 1, -1, -1):
            if history[index][3] > INL_LIMIT:
                conversions = history[index + 1][0] + 1
                break
    return Calibration(trim1=control.trim1_code, trim2=control.trim2_code, trim_limit=control.trim_limit,
                       conversions=conversions, clocks=clock, history=history)
