"""Tone codes and spectrum"""

import numpy as np

FULL_SCALE = 1023
LEVEL_BITS = 6
LEVELS = 15
FINE_IDLE = 32
FINE_TOP = 127
# Start the tone 0.3 rad off zero, so no sample lands on a rounding tie and
# the two half-waves do not quantise as mirror images of each other. The
# ideal codes of the 17/128 tone then read 73.9 dB of SFDR.
TONE_PHASE = 0.3


def tone_codes(cycles=17, samples=128, phase=TONE_PHASE):
    """Offset-binary codes of a coherent full-scale sine.

    Each code is round(511.5 + 511.5 sin(2 pi cycles k / samples + phase)),
    rounded half to even and clipped to 0..1023.
    """
    if samples < 4 or samples % 2:
        raise ValueError("the record needs an even number of at least 4 samples")
    if not 0 < cycles < samples // 2:
        raise ValueError("the tone must lie between DC and Nyquist")
    middle = FULL_SCALE / 2
    angle = 2 * np.pi * cycles * np.arange(samples) / samples + phase
    codes = np.rint(middle + middle * np.sin(angle))
    return np.clip(codes, 0, FULL_SCALE).astype(int)


def thermometer_and_fine(codes, correction=0):
    """Thermometer words (bit i is T[i]) and fine codes F for each code.

    T[i] is set for every level i below D[9:6], and F = D[5:0] + 32 - c.
    The correction may be one integer or one per code.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty 1-D sequence")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be integers")
    if np.any((codes < 0) | (codes > FULL_SCALE)):
        raise ValueError("a code lies outside 0..1023")
    correction = np.broadcast_to(np.asarray(correction), codes.shape)
    if not np.issubdtype(correction.dtype, np.integer):
        raise ValueError("the correction must be an integer")

    level = codes >> LEVEL_BITS
    thermometer = (1 << level) - 1
    fine = (codes & ((1 << LEVEL_BITS) - 1)) + FINE_IDLE - correction
    if np.any((fine < 0) | (fine > FINE_TOP)):
        raise ValueError("the correction takes F outside 0..127")
    return thermometer.astype(int), fine.astype(int)


def sfdr_db(record, cycles):
    """SFDR in dB of a coherent record holding the given number of cycles.

    The spectrum is taken with a rectangular window over bins 1 to N/2,
    and the signal bin is compared with the largest other bin.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 4 or record.size % 2:
        raise ValueError("the record needs an even number of at least 4 samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not finite")
    if cycles != int(cycles) or not 0 < cycles < record.size // 2:
        raise ValueError("the tone must lie on a bin between DC and Nyquist")

    magnitude = np.abs(np.fft.rfft(record))[1:]
    signal = magnitude[int(cycles) - 1]
    others = np.delete(magnitude, int(cycles) - 1)
    spur = others.max()
    if signal == 0 or spur == 0:
        raise ValueError("the record holds no tone or nothing but the tone")
    return float(20 * np.log10(signal / spur))
