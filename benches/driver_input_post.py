"""Switch driver inputs from the logic's output latch"""

import os
import sys

import numpy as np

sys.path.insert(0, "model")
import measure  # noqa: E402

# Bit of each period, taken on the edge that ends the period
PATTERN = [0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 0]
FIRST_CHECKED = 2
SETTLED = 2e-9
HELD = 50e-12
DRIVERS = ("t0e", "t0l", "t14e", "t14l")


def last_crossing(time, value, level, start, stop):
    """Last instant in (start, stop) at which value crosses level, or None."""
    inside = np.nonzero((time > start) & (time < stop))[0]
    above = value[inside] > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        return None
    first = inside[changes[-1]]
    share = (level - value[first]) / (value[first + 1] - value[first])
    return time[first] + share * (time[first + 1] - time[first])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "driver_input.txt")
    print(f"driver_input_post: reading {path}", file=sys.stderr)
    time, columns = measure.read_wrdata(path)
    clock, t0_line, t14_line = columns[:3]
    outputs = dict(zip(DRIVERS, zip(columns[3:11:2], columns[4:11:2])))
    masters = {"t0l": columns[11:13], "t14l": columns[14:16]}
    closing = {"t0l": columns[13], "t14l": columns[16]}
    lines = {"t0l": t0_line, "t14l": t14_line}
    supply = clock.max()
    half = 0.5 * supply

    # Find the edges, the first at 5 ns
    edges = measure.rising_edges(time, clock, half)
    if edges.size < len(PATTERN):
        raise SystemExit(f"driver_input_post: only {edges.size} clock edges")

    # Count the bits that the outputs do not hold from their edge to the next
    # A bit that races through the slave before the next edge counts as missed too.
    missed = 0
    for name, (positive, negative) in outputs.items():
        for index in range(FIRST_CHECKED, len(PATTERN) - 1):
            taken = True
            for instant in (edges[index] + SETTLED, edges[index + 1] - HELD):
                level_p = np.interp(instant, time, positive)
                level_n = np.interp(instant, time, negative)
                bit = bool(PATTERN[index])
                taken = taken and (level_n > half) == bit and (level_p > half) != bit
            if not taken:
                missed += 1
                print(f"driver_input_post: {name} missed bit {index} at {edges[index] * 1e9:.2f} ns",
                      file=sys.stderr)

    # Time the late lines and their masters against the fall of the driver's CKB,
    # which closes the master and opens the slave
    line_delay = 0.0
    margins = []
    for name in ("t0l", "t14l"):
        for index in range(FIRST_CHECKED, len(PATTERN)):
            if PATTERN[index] == PATTERN[index - 1]:
                continue
            start = edges[index - 1] + 2.5e-9
            crossing = last_crossing(time, lines[name], half, start, edges[index] + 2.5e-9)
            if crossing is not None:
                line_delay = max(line_delay, crossing - edges[index - 1])
            close = last_crossing(time, closing[name], half, start, edges[index] + 1e-9)
            for node in masters[name]:
                settled = last_crossing(time, node, 0.5 * node.max(), start, close)
                if settled is None:
                    print(f"driver_input_post: {name}'s master had not taken bit {index} when it closed",
                          file=sys.stderr)
                else:
                    margins.append(close - settled)

    # Compare the switching instants of the late lines with the early ones
    shift = 0.0
    for early, late in (("t0e", "t0l"), ("t14e", "t14l")):
        for index in range(FIRST_CHECKED, len(PATTERN)):
            if PATTERN[index] == PATTERN[index - 1]:
                continue
            window = (edges[index], edges[index] + SETTLED)
            instants = [last_crossing(time, outputs[line][0], half, *window) for line in (early, late)]
            if None not in instants:
                shift = max(shift, abs(instants[1] - instants[0]))

    print(f"missed_bits = {missed}")
    print(f"late_line_delay_ns = {line_delay * 1e9:.3f}")
    print(f"master_margin_ns = {min(margins) * 1e9:.3f}")
    print(f"instant_shift_ps = {shift * 1e12:.2f}")

if __name__ == "__main__":
    main()
