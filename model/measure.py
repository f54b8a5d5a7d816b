"""Bench measurements"""

import numpy as np


def read_wrdata(path):
    """Return (time, [column, ...]) from an ngspice wrdata file.

    wrdata writes a time column before every vector, so the file holds
    pairs of columns. Every time column must be the same.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(row) != width for row in rows):
        raise ValueError(f"{path}: rows must hold equal pairs of columns")
    table = np.array(rows)
    time = table[:, 0]
    for column in range(2, width, 2):
        if not np.allclose(table[:, column], time, rtol=0, atol=1e-15):
            raise ValueError(f"{path}: time columns differ")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, [table[:, column] for column in range(1, width, 2)]


def _check_record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal 1-D records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, value


def average(time, value, start, stop):
    """Time average of a waveform over [start, stop], trapezoidal."""
    time, value = _check_record(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start}..{stop} lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def average_power(time, supply_current, supply_voltage, start, stop):
    """Average power drawn from a supply over [start, stop].

    ngspice gives a voltage source's branch current flowing into its
    positive node, so a supply that delivers power shows a negative
    current; the sign is turned here.
    """
    time, current = _check_record(time, supply_current)
    _, voltage = _check_record(time, np.broadcast_to(supply_voltage, time.shape))
    return -average(time, current * voltage, start, stop)


def settling_time(time, value, start, tolerance, final_share=0.1):
    """Time from start until value stays within tolerance of its final value.

    The final value is the mean of the last final_share of the record,
    which must itself lie within the tolerance band.
    """
    time, value = _check_record(time, value)
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")
    tail = time >= time[-1] - final_share * (time[-1] - start)
    if np.count_nonzero(tail) < 3:
        raise ValueError("too few points in the final part of the record")
    final = float(np.mean(value[tail]))
    if np.max(np.abs(value[tail] - final)) > tolerance:
        raise ValueError("the record has not settled by its end")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # Interpolate the last crossing into the band
    error_out = abs(value[last] - final) - tolerance
    error_in = abs(value[last + 1] - final) - tolerance
    share = error_out / (error_out - error_in) if error_out != error_in else 1.0
    crossing = time[last] + share * (time[last + 1] - time[last])
    return float(crossing - start)


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, interpolated."""
    time, value = _check_record(time, value)
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def sampled_settling(instants, levels, start, tolerance, final_share=0.1):
    """Time from start until sampled levels stay within tolerance of final.

    Returns the first instant of the last run of samples inside the band,
    less start. The final value is the mean of the last final_share of the
    samples after start, which must lie within the band themselves.
    """
    instants, levels = _check_record(instants, levels)
    after = instants >= start
    if np.count_nonzero(after) < 10:
        raise ValueError("too few samples after start")
    instants, levels = instants[after], levels[after]
    tail = max(3, int(round(final_share * levels.size)))
    final = float(np.mean(levels[-tail:]))
    if np.max(np.abs(levels[-tail:] - final)) > tolerance:
        raise ValueError("the samples have not settled by the end")
    outside = np.nonzero(np.abs(levels - final) > tolerance)[0]
    first = outside[-1] + 1 if outside.size else 0
    return float(instants[first] - start)


def sample_levels(time, value, instants, window):
    """Mean of value over [instant - window, instant] for each instant."""
    return np.array([average(time, value, instant - window, instant) for instant in instants])


def ramp_linearity(levels, codes_per_step):
    """INL and DNL in LSB of a ramp against its endpoint line.

    levels are the output voltages at equally spaced codes. The LSB is
    the average step divided by codes_per_step, so a falling ramp reads
    like a rising one. Returns (inl, dnl) arrays in LSB.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("a ramp needs at least three finite levels")
    if codes_per_step <= 0:
        raise ValueError("codes_per_step must be positive")
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if step == 0:
        raise ValueError("the ramp has no gain")
    lsb = step / codes_per_step
    line = levels[0] + step * np.arange(levels.size)
    inl = (levels - line) / lsb
    dnl = (np.diff(levels) - step) / lsb
    return inl, dnl


def worst(values):
    """Largest magnitude of a set of errors."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(np.max(np.abs(values)))


def crossing_instant(time, value, start, stop, before, after):
    """First instant in [start, stop] at which value passes half way from before to after, interpolated.

    The crossing must go from the before side to the after side, so a
    waveform that moves the other way, or never arrives, raises ValueError.
    """
    time, value = _check_record(time, value)
    if before == after or not np.isfinite(before) or not np.isfinite(after):
        raise ValueError("the two levels must be finite and differ")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start}..{stop} lies outside the record")

    # Take the window's samples, its ends interpolated
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)

    # Find the first pass toward the after level
    middle = 0.5 * (before + after)
    reached = (samples - middle) * np.sign(after - before) >= 0
    index = np.nonzero(~reached[:-1] & reached[1:])[0]
    if index.size == 0:
        raise ValueError(f"the waveform does not cross {middle:.6g} toward {after:.6g} in {start}..{stop}")
    first = index[0]
    share = (middle - samples[first]) / (samples[first + 1] - samples[first])
    return float(grid[first] + share * (grid[first + 1] - grid[first]))
