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
DRIVERS = ("t0e", "t0l", "t14e", "t14l")


def last_crossing(time, value, level, start, stop):
    """Last instant in (start, stop) at which value crosses level, or None."""
    inside = (time > start) & (time < stop)
    above = value[inside] > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        return None
    return time[inside][changes[-1] + 1]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "driver_input.txt")
    print(f"driver_input_post: reading {path}", file=sys.stderr)
    time, columns = measure.read_wrdata(path)
    clock, t0_line, t14_line = columns[:3]
    outputs = dict(zip(DRIVERS, zip(columns[3:11:2], columns[4:11:2])))
    masters = {"t0l": columns[11:13], "t14l": columns[13:15]}
    lines = {"t0l": t0_line, "t14l": t14_line}
    supply = clock.max()
    half = 0.5 * supply

    # Find the edges, the first at 5 ns
    edges = measure.rising_edges(time, clock, half)
    if edges.size < len(PATTERN):
        raise SystemExit(f"driver_input_post: only {edges.size} clock edges")

    # Count the bits that the outputs do not show after their edge
    missed = 0
    for name, (positive, negative) in outputs.items():
        for index in range(FIRST_CHECKED, len(PATTERN)):
            instant = edges[index] + SETTLED
            level_p = np.interp(instant, time, positive)
            level_n = np.interp(instant, time, negative)
            taken = (level_n > half) == bool(PATTERN[index]) and (level_p > half) != bool(PATTERN[index])
            if not taken:
                missed += 1
                print(f"driver_input_post: {name} missed bit {index} at {edges[index] * 1e9:.2f} ns",
                      file=sys.stderr)

    # Time the late lines and their masters against the edge that takes them
    # A master that holds the old bit past the edge takes the new one half a period
    # later, so its margin comes out negative.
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
            for node in masters[name]:
                settled = last_crossing(time, node, 0.5 * node.max(), start, edges[index] + 5e-9)
                if settled is None:
                    print(f"driver_input_post: {name}'s master never took bit {index}", file=sys.stderr)
                else:
                    margins.append(edges[index] - settled)

    print(f"missed_bits = {missed}")
    print(f"late_line_delay_ns = {line_delay * 1e9:.3f}")
    print(f"master_margin_ns = {min(margins) * 1e9:.3f}")


if __name__ == "__main__":
    main()
