# ============================================================================
# controller.py   cycle-level reference of the digital controller
# ============================================================================
"""Cycle-level reference of the yamrefpipe_ctrl RTL.

A converter model drives it one clock edge at a time:

    control = Controller()
    control.rising(raw, pd, cal_start, trim_load, trim1_in, trim2_in)
    ... the model reads control.cal1, control.force1, control.dither ...
    control.falling(raw)
    ... the model reads control.force2 ...
    control.reset()          # rst_n low

raw is the 19-bit raw word as an int, bit b being raw[b] of adc_core. The
rising edge reads the odd stages and the flash from it, the falling edge the
even stages. Both methods return the controller, whose attributes are the
outputs of the RTL port of the same name: code, valid, cal_busy,
trim_limit, cal1, cal2, force1, force2, dither, trim1_code, trim2_code, and
trim1, trim2 as 127-bit ints. Every value is a plain int.
"""

from .capture import FLASH_BITS, LATENCY, STAGES, stage_bits

# ----------------------------------------------------------------------------
# Constants shared with the RTL
# ----------------------------------------------------------------------------

WINDOW_PAIRS  = 16
GAP           = 10
WINDOW_CLOCKS = 2 * WINDOW_PAIRS + GAP
STAGE_WINDOWS = 64
LFSR_SEED     = 0x5A
TRIM_MAX      = 127
TRIM_RESET    = 64
RELEASE_WAIT  = 20 + LATENCY
LAST_ARRIVAL  = LATENCY + 2 * WINDOW_PAIRS - 1

# Clocks of a whole calibration when nothing interrupts it
CAL_CLOCKS = 2 * STAGE_WINDOWS * WINDOW_CLOCKS

FORCE_ENABLE = 2


# ----------------------------------------------------------------------------
# Raw-bit tables
# ----------------------------------------------------------------------------

def stage_mask(stages, flash=False):
    mask = (1 << FLASH_BITS) - 1 if flash else 0
    for stage in stages:
        for bit in stage_bits(stage):
            mask |= 1 << bit
    return mask


RISING_MASK = stage_mask(range(1, STAGES + 1, 2), flash=True)
FALLING_MASK = stage_mask(range(2, STAGES + 1, 2))


def stage_sum(word, stage):
    """Upper plus lower bit of a stage, its decision plus one (0 to 2)."""
    upper, lower = stage_bits(stage)
    return (word >> upper & 1) + (word >> lower & 1)


def weight(stage):
    return 1 << (9 - stage)


def subwords(mask):
    """Every word made of the bits of mask."""
    bits = [bit for bit in range(2 * STAGES + FLASH_BITS) if mask >> bit & 1]
    for index in range(1 << len(bits)):
        yield sum(1 << bit for position, bit in enumerate(bits) if index >> position & 1)


# Rising edge: stage 1's sum, then stages 3, 5, 7 and the flash, weighted.
RISING_TABLE = {
    word: (stage_sum(word, 1),
           stage_sum(word, 3) * weight(3),
           stage_sum(word, 5) * weight(5),
           stage_sum(word, 7) * weight(7),
           (word & 1) + (word >> 1 & 1) + (word >> 2 & 1))
    for word in subwords(RISING_MASK)
}

# Falling edge: stages 2, 4, 6 and 8, weighted.
FALLING_TABLE = {
    word: tuple(stage_sum(word, stage) * weight(stage) for stage in (2, 4, 6, 8))
    for word in subwords(FALLING_MASK)
}


def lfsr_next(state):
    """x^7 + x^6 + 1 Fibonacci step."""
    return ((state << 1) & 0x7F) | ((state >> 6 ^ state >> 5) & 1)


def thermometer(code):
    """Thermometer lines as an int: bit k is set when code > k."""
    return (1 << code) - 1


# ----------------------------------------------------------------------------
# Controller
# ----------------------------------------------------------------------------

class Controller:
    """State and outputs of yamrefpipe_ctrl after each clock edge."""

    __slots__ = (
        # alignment
        "stage1_sum", "partial2", "partial3", "partial4", "partial5", "even", "pd_held",
        # calibration
        "running", "stage_one", "window", "position", "pair_a", "votes", "lfsr",
        "holdoff", "fresh",
        # outputs
        "code", "valid", "cal_busy", "trim_limit", "cal1", "cal2", "force1", "force2",
        "dither", "trim1_code", "trim2_code",
        # last vote and window sum, for tests
        "last_vote", "last_total",
    )

    def __init__(self):
        self.reset()

    def reset(self):
        """State while rst_n is low."""
        self.stage1_sum = [0, 0, 0, 0, 0]
        self.partial2 = self.partial3 = self.partial4 = self.partial5 = 0
        self.even = 0
        self.pd_held = 0
        self.running = self.stage_one = self.window = self.position = 0
        self.pair_a = self.votes = 0
        self.lfsr = LFSR_SEED
        self.holdoff = self.fresh = 0
        self.code = self.valid = self.cal_busy = self.trim_limit = 0
        self.cal1 = self.cal2 = self.force1 = self.force2 = self.dither = 0
        self.trim1_code = self.trim2_code = TRIM_RESET
        self.last_vote = self.last_total = None
        return self

    @property
    def trim1(self):
        return thermometer(self.trim1_code)

    @property
    def trim2(self):
        return thermometer(self.trim2_code)

    def rising(self, raw, pd=0, cal_start=0, trim_load=0, trim1_in=0, trim2_in=0):
        """Clock rising edge with the inputs present at it."""
        busy = self.cal_busy
        if trim_load and (pd or not busy):
            self.trim1_code = trim1_in & TRIM_MAX
            self.trim2_code = trim2_in & TRIM_MAX

        # Power-down ends a calibration and freezes the rest
        if pd:
            self.pd_held = 1
            self.cal_busy = self.running = 0
            self.votes = 0
            self.cal1 = self.cal2 = self.force1 = self.dither = 0
            self.valid = self.fresh = 0
            self.holdoff = RELEASE_WAIT
            return self
        self.pd_held = 0

        # Alignment
        stage1 = self.stage1_sum
        partial5 = self.partial5
        full = partial5 + (stage1[4] << 8)
        self.code = full
        s1, c3, c5, c7, flash = RISING_TABLE[raw & RISING_MASK]
        e2, e4, e6, e8 = FALLING_TABLE[self.even]
        self.partial5 = self.partial4 + e8 + flash
        self.partial4 = self.partial3 + e6 + c7
        self.partial3 = self.partial2 + e4 + c5
        self.partial2 = e2 + c3
        stage1.pop()
        stage1.insert(0, s1)

        # Sequence
        holdoff = self.holdoff
        if holdoff:
            self.holdoff = holdoff - 1
        running = self.running
        position = self.position
        if running:
            if position == WINDOW_CLOCKS - 1:
                position = 0
                if self.window == STAGE_WINDOWS - 1:
                    self.window = 0
                    if self.stage_one:
                        running = 0
                        self.cal_busy = 0
                    else:
                        self.stage_one = 1
                else:
                    self.window += 1
            else:
                position += 1
        elif busy:
            if not holdoff:
                running = 1
                position = 0
        elif cal_start:
            self.cal_busy = 1
            self.trim_limit = 0
            self.stage_one = 0
            self.window = 0
            self.votes = 0
            if not holdoff:
                running = 1
                position = 0
        self.running = running
        self.position = position

        # Votes and trim step
        if running and LATENCY <= position <= LAST_ARRIVAL:
            partial = full if self.stage_one else partial5
            if (position - LATENCY) & 1 == 0:
                self.pair_a = partial
            else:
                difference = self.pair_a - partial
                vote = (difference > 0) - (difference < 0)
                self.last_vote = vote
                if position == LAST_ARRIVAL:
                    total = self.votes + vote
                    self.last_total = total
                    self.votes = 0
                    if total:
                        self.step_trim(-1 if total > 0 else 1)
                else:
                    self.votes += vote

        # Launch of the analog controls
        if running:
            force = FORCE_ENABLE | (position & 1)
            if self.stage_one:
                self.cal1, self.cal2, self.force1 = 1, 0, force
            else:
                self.cal1, self.cal2, self.force1 = 0, 1, 0
            if position & 1 == 0 and position < 2 * WINDOW_PAIRS:
                self.lfsr = lfsr_next(self.lfsr)
                self.dither = self.lfsr & 7
        else:
            self.cal1 = self.cal2 = self.force1 = self.dither = 0

        # Valid
        if self.cal_busy:
            self.fresh = 0
            self.valid = 0
        elif self.fresh < LATENCY:
            self.fresh += 1
            self.valid = 0
        else:
            self.valid = 1
        return self

    def step_trim(self, direction):
        """Move the code of the stage under calibration one step, saturating at the rails."""
        code = self.trim1_code if self.stage_one else self.trim2_code
        moved = code + direction
        if moved < 0 or moved > TRIM_MAX:
            self.trim_limit = 1
            return
        if self.stage_one:
            self.trim1_code = moved
        else:
            self.trim2_code = moved

    def falling(self, raw):
        """Clock falling edge with the raw bits present at it."""
        if not self.pd_held:
            self.even = raw & FALLING_MASK
        self.force2 = FORCE_ENABLE | (self.position & 1) if self.cal2 else 0
        return self

    def outputs(self):
        """Every output by port name."""
        return {
            "code": self.code, "valid": self.valid, "cal_busy": self.cal_busy,
            "trim_limit": self.trim_limit, "cal1": self.cal1, "cal2": self.cal2,
            "force1": self.force1, "force2": self.force2, "dither": self.dither,
            "trim1": self.trim1, "trim2": self.trim2,
            "trim1_code": self.trim1_code, "trim2_code": self.trim2_code,
        }
