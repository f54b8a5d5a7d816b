"""Calibrated figures of the model"""

import numpy as np

import calibration
import dac
import spectrum

DECISIONS = 262144
FINAL_FROM = 196608
SETTLE_BAND_LSB = 0.25
IDLE_CODE = 512
RECORD = 4096
RUN_IN_PERIODS = 3
SFDR_TONES = (17, 57)
# Lines of 16 LSB or more, T0..T14 and F4..F6
TIMED_LINES = list(range(dac.MSB_CELLS)) + [dac.MSB_CELLS + bit for bit in range(4, dac.FINE_BITS)]

# Decision shift after a reference tap change, in LSB at the DAC output
# The sense bench at ss_cold read +0.78 LSB after a change from tap 60 to 4
# and -0.61 LSB after 4 to 60; it is taken as linear in the change between.
MEMORY_SLOPE_LSB = 0.69 / 56
MEMORY_BOW_LSB = 0.085 / 56


class Comparator:
    """Sign of the sampled DAC output against the reference tap."""

    def __init__(self, parameters, noise_seed, decisions, memory=(MEMORY_SLOPE_LSB, MEMORY_BOW_LSB), sign=1):
        self.parameters = parameters
        self.memory_slope, self.memory_bow = memory
        self.sign = sign
        grid_codes = 16 * np.arange(64)
        corrections = np.arange(-32, 33)
        table = np.empty((64, corrections.size))
        for column, c in enumerate(corrections):
            levels, fine_codes = dac.split_code(grid_codes, np.full(64, c))
            table[:, column] = dac.static_output(parameters, levels, fine_codes)
        self.step_v = (dac.static_output(parameters, [15], [127 - 32])[0]
                       - dac.static_output(parameters, [0], [32])[0]) / 1023
        self.error_v = table - dac.reference_output(parameters, np.arange(64))[:, None]
        rng = np.random.default_rng(noise_seed)
        self.noise_v = rng.standard_normal(decisions) * parameters.comp_noise_v

        # Keep plain floats for the loop, which calls once a decision
        self._error = self.error_v.tolist()
        self._noise = self.noise_v.tolist()
        self._gain = float(parameters.sh_gain)
        self._offset = float(parameters.comp_offset_v)
        self._step = float(self.step_v)

    def referred_offset_lsb(self):
        return self.parameters.comp_offset_v / self.parameters.sh_gain / self.step_v

    def referred_noise_lsb(self):
        return self.parameters.comp_noise_v / self.parameters.sh_gain / self.step_v

    def __call__(self, code, c, previous, n):
        address = code >> 4
        change = address - previous
        memory = (-self.memory_slope * change + self.memory_bow * abs(change)) * self._step
        sensed = self._gain * (self._error[address][c + 32] + memory)
        return int(self.sign * (sensed + self._offset + self._noise[n]) > 0)


def input_codes(seed, decisions, idle=0):
    """Sampled codes: idle periods at D = 512, then uniform codes from a fixed seed."""
    rng = np.random.default_rng(seed)
    periods = 16 * decisions + 4096
    uniform = rng.integers(0, 1024, size=periods)
    while np.count_nonzero((uniform & 15) == 0) < decisions:
        uniform = np.concatenate([uniform, rng.integers(0, 1024, size=periods // 4)])
    return np.concatenate([np.full(idle, IDLE_CODE), uniform])


def coefficient_history(levels, after, length):
    """Every level's coefficient after each decision, in 2^-9 LSB."""
    history = np.zeros((length, calibration.LEVELS), dtype=np.int64)
    for level in range(calibration.LEVELS):
        mine = np.nonzero(levels[:length] == level)[0]
        if mine.size == 0:
            continue
        column = np.zeros(length, dtype=np.int64)
        column[mine] = after[mine] - np.concatenate([[0], after[mine][:-1]])
        history[:, level] = np.cumsum(column)
    return history


def final_coefficients(history, start=FINAL_FROM):
    """Mean coefficient over the decisions from start, in LSB."""
    return history[start:].mean(axis=0) / calibration.ONE


def settle_decisions(history, final, band=SETTLE_BAND_LSB):
    """Decisions after which every coefficient stays within band of final."""
    outside = np.abs(history / calibration.ONE - final[None, :]) > band
    rows = np.nonzero(outside.any(axis=1))[0]
    return int(rows[-1] + 1) if rows.size else 0


def mean_outputs(parameters, coefficients_lsb):
    """Each code's mean output with the dithered correction c = floor(h + u)."""
    codes = np.arange(1024)
    held = np.round(np.asarray(coefficients_lsb) * calibration.ONE) / calibration.ONE
    h = held[codes >> 6]
    low = np.floor(h).astype(int)
    share = h - low
    levels, fine_low = dac.split_code(codes, low)
    _, fine_high = dac.split_code(codes, low + 1 - (share == 0))
    below = dac.static_output(parameters, levels, fine_low)
    above = dac.static_output(parameters, levels, fine_high)
    return (1 - share) * below + share * above


def inl_lsb(outputs):
    """Largest deviation from the endpoint line in LSB of the average step."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size < 3 or not np.all(np.isfinite(outputs)):
        raise ValueError("a transfer of at least three finite codes is needed")
    step = (outputs[-1] - outputs[0]) / (outputs.size - 1)
    if step == 0:
        raise ValueError("the transfer has no gain")
    line = outputs[0] + step * np.arange(outputs.size)
    return float(np.max(np.abs(outputs - line)) / abs(step))


def calibrated_record(parameters, coefficients_lsb, codes, start_clock=1, run_in=RUN_IN_PERIODS):
    """Exact period means of the output with frozen coefficients and the dither running.

    The record is taken as one period of a coherent tone, so its last codes
    run in ahead of it and its first period switches from its true predecessor.
    Every period carries a track of the sample-and-hold or its dummy.
    """
    codes = np.asarray(codes)
    codes = np.concatenate([codes[codes.size - run_in:], codes])
    raw = np.round(np.asarray(coefficients_lsb) * calibration.ONE).astype(np.int64)
    clocks = start_clock + np.arange(codes.size)
    corrections = calibration.correction(raw[codes >> 6], calibration.dither(clocks))
    levels, fine_codes = dac.split_code(codes, corrections)
    return dac.period_mean_output(parameters, levels, fine_codes, hold=True)[run_in:]


def calibrated_sfdr(parameters, coefficients_lsb, tone):
    """Calibrated record and SFDR in dB of a tone of tone/128 fs over RECORD samples."""
    cycles = tone * RECORD // 128
    record = calibrated_record(parameters, coefficients_lsb, spectrum.tone_codes(cycles, RECORD))
    return record, spectrum.sfdr_db(record, cycles)


def switching_instants(charges):
    """Rise and fall instants of every line, T0..T14 then F0..F6, from the charge deck's figures."""
    instants = []
    for name in ("rise_instant_s", "fall_instant_s"):
        if name not in charges:
            raise ValueError(f"the charge deck gave no {name}")
        values = np.asarray(charges[name], dtype=float)
        if values.shape != (dac.LINES,) or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} needs {dac.LINES} finite instants, T0..T14 then F0..F6")
        if np.any(values <= 0) or np.any(values >= dac.PERIOD_S):
            raise ValueError(f"{name} holds an instant outside the clock period")
        instants.append(values)
    return tuple(instants)


def timing_figures(rise_s, fall_s):
    """Spread, direction and mean of the instants of the lines of 16 LSB or more, in ps.

    The spread is the larger of the two directions' standard deviations over
    those lines, and the direction is the absolute mean of rise less fall.
    """
    rise = np.asarray(rise_s, dtype=float)[TIMED_LINES] * 1e12
    fall = np.asarray(fall_s, dtype=float)[TIMED_LINES] * 1e12
    return {
        "instant_spread_ps": float(max(rise.std(), fall.std())),
        "instant_direction_ps": float(abs(np.mean(rise - fall))),
        "instant_mean_ps": float(np.mean([rise, fall])),
    }


def run(parameters, seed, decisions=DECISIONS, idle=0, **comparator_options):
    """Calibrate from reset and return the loop's record."""
    codes = input_codes(seed, decisions, idle)
    comparator = Comparator(parameters, seed + 1, decisions + idle, **comparator_options)
    levels, after, grid = calibration.converge(codes, comparator, decisions + idle)
    history = coefficient_history(levels, after, decisions + idle)
    return comparator, history
