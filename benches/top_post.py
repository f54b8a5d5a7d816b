"""Top bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, "model")
import logic_pins  # noqa: E402
import measure  # noqa: E402

# Clock periods from the edge that registers D to the edge at which the
# drivers retime its T and F (the logic's three pipeline stages)
LATENCY = 3
LSB_DIFF = 0.4 / 1024
RAMP_POINTS = 128
RAMP_STEP = 8
# Average each level over the end of its period, ahead of the next edge
LEVEL_WINDOW = 1.5e-9
VECTORS = 19


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vddd = float(os.environ["SIGNOFF_VDDD"])
    print(f"top_post: reading {run}/top.txt", file=sys.stderr)
    time, columns = measure.read_wrdata(os.path.join(run, "top.txt"))
    if len(columns) != VECTORS:
        raise SystemExit(f"top.txt holds {len(columns)} vectors, {VECTORS} expected")
    clock, rst_n = columns[0:2]
    data = columns[5:15]
    out = columns[17] - columns[18]

    # Decode the applied inputs a quarter period ahead of each edge
    edges, _, codes, running = logic_pins.applied_inputs(time, clock, data, rst_n, vddd / 2)
    in_reset = ~running
    if not in_reset.any() or in_reset[-1]:
        raise SystemExit("expected a reset that releases in the stimulus")
    release = np.nonzero(in_reset)[0][-1] + 1

    # Find the ramp and sample each level at the end of its output period
    ramp = np.arange(RAMP_POINTS) * RAMP_STEP
    starts = [k for k in range(release, codes.size - RAMP_POINTS - LATENCY - 1)
              if np.array_equal(codes[k:k + RAMP_POINTS], ramp)]
    if not starts:
        raise SystemExit("no ramp of 128 points in steps of 8 codes in the stimulus")
    first = starts[-1]
    ends = edges[first + LATENCY + 1:first + LATENCY + 1 + RAMP_POINTS]
    levels = measure.sample_levels(time, out, ends, LEVEL_WINDOW)
    inl, dnl = measure.ramp_linearity(levels, RAMP_STEP)
    gain = (levels[-1] - levels[0]) / ((RAMP_POINTS - 1) * RAMP_STEP) / LSB_DIFF
    print(f"ramp_gain = {gain:.5f}")
    print(f"ramp_inl_lsb = {measure.worst(inl):.4f}")
    print(f"ramp_dnl_lsb = {measure.worst(dnl):.4f}")

    # Measure the full-scale step between the ends of the periods around it
    steps = np.nonzero((codes[:-1] == 0) & (codes[1:] == 1023))[0] + 1
    if steps.size == 0 or steps[-1] + LATENCY + 4 > edges.size:
        raise SystemExit("no full-scale step in the stimulus")
    launch = steps[-1] + LATENCY
    low, high = measure.sample_levels(time, out, edges[[launch, launch + 3]], LEVEL_WINDOW)
    print(f"top_step_mv = {(high - low) * 1e3:.3f}")

    # Settle to half an LSB within the step's own period, which holds a track
    # of the sample-and-hold or of its dummies like every period
    first = np.searchsorted(time, edges[launch]) - 1
    inside = (np.arange(time.size) >= first) & (time <= edges[launch + 1])
    settle = measure.settling_time(time[inside], out[inside], edges[launch], 0.5 * LSB_DIFF)
    print(f"top_step_settle_ns = {settle * 1e9:.3f}")


if __name__ == "__main__":
    main()
