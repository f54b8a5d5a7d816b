"""Calibration loop of cal_logic, bit for bit"""

import numpy as np

FRACTION_BITS = 9
ONE = 1 << FRACTION_BITS
HIGHEST = (1 << 14) - 1
LOWEST = -(1 << 14)
COARSE_STEP = 8
FINE_STEP = 1
GEAR_UPDATES = 128
LEVELS = 16
SEED = 0x0001
MARK = 510
LFSR_PERIOD = 21845
RESET_PHASE = 3


def lfsr_step(state):
    """Advance x^16 + x^14 + x^13 + x^11 + 1 by one bit."""
    feedback = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
    return ((state << 1) & 0xFFFF) | feedback


def lfsr_leap(state):
    """Advance nine bits, the LFSR's move on every clock."""
    for _ in range(9):
        state = lfsr_step(state)
    return state


def lfsr_states():
    """One period of LFSR states from the seed, state k after k clocks."""
    states = np.empty(LFSR_PERIOD, dtype=np.int64)
    state = SEED
    for k in range(LFSR_PERIOD):
        states[k] = state
        state = lfsr_leap(state)
    if state != SEED:
        raise RuntimeError("the LFSR did not return to its seed after one period")
    return states


LFSR_STATES = lfsr_states()
MARK_STATE = int(LFSR_STATES[MARK])


def dither(clocks):
    """9-bit dither fraction after each number of clocks since the seed."""
    return LFSR_STATES[np.asarray(clocks) % LFSR_PERIOD] & (ONE - 1)


def correction(coefficient, fraction):
    """Correction c = floor(h + u), h and u in 2^-9 LSB."""
    return (np.asarray(coefficient) + np.asarray(fraction)) >> FRACTION_BITS


def saturate(value):
    return min(max(value, LOWEST), HIGHEST)


def fine_code(code, correction_lsb):
    """Fine code F = r + 32 - c, 7 bits."""
    return ((np.asarray(code) & 63) + 32 - np.asarray(correction_lsb)) & 127


class CalibrationLogic:
    """Cycle model of cal_logic, one CLK period a call.

    The inputs of a call are those applied after a falling CLK edge and held
    through the rising edge that follows; the outputs are read before the
    next falling edge. Latches, clock gates and the asynchronous flags of
    power-down follow the RTL.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.pd_sync = [0, 0]
        self.core_enable = 1
        self.code = 0
        self.words = [0] * LEVELS
        self.stage_integer = 0
        self.stage_carry = 0
        self.stage_fine = 0
        self.stage_level = 0
        self.fine = 0
        self.out_level = 0
        self.state = SEED
        self.phase = RESET_PHASE
        self.hold_enable = 0
        self.held_sample = (0, 0, 0)
        self.reference_enable = 0
        self.reference = 0
        self.sample_grid = 0
        self.sample = 0
        self.comp_clock = 0
        self.capture_enable = 0
        self.write_data = 0
        self.word_enable = [0] * LEVELS
        self.awake = 1
        self.blocking = 0
        self.gear_enable = 0
        self.fine_gear = 0
        self.gear_level = 0
        self.gear_count = 0

    def outputs(self):
        thermometer = (1 << self.out_level) - 1
        return {
            "T": thermometer,
            "F": self.fine,
            "SAMPLE": self.sample,
            "COMP_CLK": self.comp_clock,
            "REF_A": self.reference,
        }

    def _update_value(self, dec):
        level = self.reference >> 2
        step = FINE_STEP if self.fine_gear else COARSE_STEP
        return saturate(self.words[level] + (step if dec else -step))

    def period(self, code, dec, cal_en, pd, rst_n=1):
        """Run one CLK period and return the outputs after its rising edge."""
        if not rst_n:
            self.reset()
            return self.outputs()

        # Apply power-down's asynchronous set and reset
        if pd:
            self.awake = 0
            self.blocking = 1

        # Low phase: latches behind CLK-low gates, clock gate enables
        if self.capture_enable:
            self.write_data = self._update_value(dec)
        if self.hold_enable:
            grid = int(self.stage_fine & 15 == 0)
            self.held_sample = (self.stage_level, self.stage_fine >> 4, grid)
        self.core_enable = int(not self.pd_sync[1])
        update = self.sample_grid and self.phase == 2 and cal_en and not pd and not self.blocking
        update_level = self.reference >> 2
        self.reference_enable = int(self.phase == 2)
        self.gear_enable = int(bool(update) and not self.fine_gear and update_level == self.gear_level)
        self.word_enable = [int(bool(update) and update_level == w) for w in range(LEVELS)]

        # Rising edge of CLK
        self.pd_sync = [pd, self.pd_sync[0]]
        if not self.core_enable:
            return self.outputs()
        level_value = self.words[self.code >> 6]
        carry = ((level_value & (ONE - 1)) + (self.state & (ONE - 1))) >= ONE
        stage = (level_value >> FRACTION_BITS, int(carry), self.code & 63, self.code >> 6)
        self.fine = (self.stage_fine + 32 - (self.stage_integer + self.stage_carry)) & 127
        self.out_level = self.stage_level
        self.stage_integer, self.stage_carry, self.stage_fine, self.stage_level = stage
        self.code = code
        self.sample, self.comp_clock = int(self.phase == 2), int(bool(self.sample_grid) and self.phase == 0)
        if not pd:
            at_mark = self.state == MARK_STATE
            self.blocking = int(bool(self.blocking) and not (self.awake and at_mark))
        self.state = lfsr_leap(self.state) if self.awake else SEED
        if not pd:
            self.awake = 1
        self.phase = (self.phase + 1) & 3
        if self.gear_enable:
            count = (self.fine_gear << 11 | self.gear_level << 7 | self.gear_count) + 1
            self.fine_gear, self.gear_level, self.gear_count = (count >> 11) & 1, (count >> 7) & 15, count & 127

        # High phase: latches behind CLK-high gates
        if self.reference_enable:
            level, top, grid = self.held_sample
            self.reference = level << 2 | top
            self.sample_grid = grid
        for w in range(LEVELS):
            if self.word_enable[w]:
                self.words[w] = self.write_data
        self.hold_enable = int(self.phase == 1)
        self.capture_enable = int(self.phase == 2)
        return self.outputs()


def converge(codes, comparator, decisions, cal_en=True):
    """Run the loop on a stream of sampled codes, one per fourth CLK period.

    codes holds the code of every sampled period from the first edge after
    reset (sampled period s is registered on edge 4 s + 1, and its dither is
    the LFSR state after 4 s + 1 clocks). comparator(code, c, previous, n)
    returns DEC for decision n of a grid code with correction c, while the
    reference was on address previous in the sampled period before. The update of a sampled
    period is written after the coefficient read of the next sampled period,
    so that read sees the value before it. Returns the levels and
    coefficients after each decision and the sampled period of each.
    """
    codes = np.asarray(codes, dtype=np.int64)
    grid = np.nonzero((codes & 15) == 0)[0]
    if grid.size < decisions:
        raise ValueError(f"only {grid.size} grid codes among {codes.size} sampled periods, "
                         f"{decisions} decisions asked for")
    grid = grid[:decisions]
    fractions = dither(4 * grid + 1)
    levels = (codes[grid] >> 6).astype(np.int64)

    # Step through plain lists, because numpy scalars are slow one at a time
    code_list = codes.tolist()
    grid_list = grid.tolist()
    fraction_list = fractions.tolist()
    level_list = levels.tolist()
    words = [0] * LEVELS
    after = np.empty(decisions, dtype=np.int64)
    fine_gear = False
    gear_level = 0
    gear_count = 0
    pending = None
    for n in range(decisions):
        sample = grid_list[n]
        level = level_list[n]

        # Land an older update, read the level, then land the one before it
        if pending is not None and pending[2] < sample - 1:
            words[pending[0]] = pending[1]
            pending = None
        value = words[level]
        if pending is not None:
            words[pending[0]] = pending[1]
            pending = None
        c = (value + fraction_list[n]) >> FRACTION_BITS
        previous = code_list[sample - 1] >> 4 if sample else 0
        dec = comparator(code_list[sample], c, previous, n)
        if not cal_en:
            after[n] = words[level]
            continue

        # Step the coefficient and the gear
        current = words[level]
        step = FINE_STEP if fine_gear else COARSE_STEP
        new = min(max(current + (step if dec else -step), LOWEST), HIGHEST)
        pending = (level, new, sample)
        after[n] = new
        if not fine_gear and level == gear_level:
            gear_count += 1
            if gear_count == GEAR_UPDATES:
                gear_count = 0
                gear_level += 1
                if gear_level == LEVELS:
                    gear_level = 0
                    fine_gear = True
    return levels, after, grid
