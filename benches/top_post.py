"""Top bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, "model")
import measure  # noqa: E402

# Clock periods from the edge that registers D to the edge at which the
# drivers retime its T and F (the logic's three pipeline stages)
LATENCY = 3
LOOP_DECISIONS = 64
LOOP_WINDOW = 16
LSB_DIFF = 0.4 / 1024
RAMP_POINTS = 128
RAMP_STEP = 8
# Average each ramp level over the end of its period, ahead of the next edge
LEVEL_WINDOW = 1.5e-9


def level_at(time, value, instants, threshold):
    return np.interp(instants, time, value) > threshold


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    print(f"top_post: reading {run}/top.txt", file=sys.stderr)
    time, columns = measure.read_wrdata(os.path.join(run, "top.txt"))
    if len(columns) != 17:
        raise SystemExit(f"top.txt holds {len(columns)} vectors, 17 expected")
    clk, rst_n, cal_en = columns[0:3]
    data = columns[3:13]
    comp_clk, dec, outp, outn = columns[13:17]
    out = outp - outn

    # Decode the applied inputs at each clock edge
    edges = measure.rising_edges(time, clk, vddd / 2)
    period = float(np.median(np.diff(edges)))
    sample = edges - period / 4
    codes = sum(level_at(time, bit, sample, vddd / 2).astype(int) << n for n, bit in enumerate(data))
    in_reset = ~level_at(time, rst_n, sample, vddd / 2)
    releases = np.nonzero(in_reset[:-1] & ~in_reset[1:])[0] + 1
    if releases.size < 2:
        raise SystemExit("expected two reset releases in the stimulus")

    # Check the loop sign: DEC takes both values late in the idle phase
    loop_end = edges[np.nonzero(in_reset[releases[0]:])[0][0] + releases[0]]
    strobes = measure.rising_edges(time, comp_clk, vddd / 2)
    strobes = strobes[(strobes > edges[releases[0]]) & (strobes + period / 2 < loop_end)]
    decisions = level_at(time, dec, strobes + period / 2, vdd / 2)
    print(f"loop_decisions = {decisions.size}")
    if decisions.size < LOOP_DECISIONS:
        raise SystemExit(f"only {decisions.size} decisions in the loop phase")
    late = decisions[LOOP_DECISIONS - LOOP_WINDOW:LOOP_DECISIONS]
    print(f"loop_dec_ones = {int(late.sum())}")
    if late.all() or not late.any():
        raise SystemExit("DEC held one value over the last decisions: the loop runs away")

    # Find the ramp and sample each level at the end of its output period
    ramp = np.arange(RAMP_POINTS) * RAMP_STEP
    starts = [k for k in range(releases[1], codes.size - RAMP_POINTS - LATENCY - 1)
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


if __name__ == "__main__":
    main()
