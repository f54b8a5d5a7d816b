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
# Clock periods from the edge that registers a sampled code to the edge
# ahead of its comparator clock
STROBE_DELAY = 5
CHECK_CODES = (64, 960)
CHECK_LATE = 2
CHECK_FRAMES = 4


def level_at(time, value, instants, threshold):
    return np.interp(instants, time, value) > threshold


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    print(f"top_post: reading {run}/top.txt", file=sys.stderr)
    time, columns = measure.read_wrdata(os.path.join(run, "top.txt"))
    if len(columns) != 19:
        raise SystemExit(f"top.txt holds {len(columns)} vectors, 19 expected")
    clk, rst_n, cal_en, preset, preset_sign = columns[0:5]
    data = columns[5:15]
    comp_clk, dec, outp, outn = columns[15:19]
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
    presets = measure.rising_edges(time, preset, vddd / 2)
    if presets.size != 2 * len(CHECK_CODES):
        raise SystemExit(f"{presets.size} coefficient presets in the stimulus, 4 expected")
    all_strobes = measure.rising_edges(time, comp_clk, vddd / 2)
    strobes = all_strobes[(all_strobes > edges[releases[0]]) & (all_strobes < presets[0])]
    decisions = level_at(time, dec, strobes + period / 2, vdd / 2)
    print(f"loop_decisions = {decisions.size}")
    if decisions.size < LOOP_DECISIONS:
        raise SystemExit(f"only {decisions.size} decisions in the loop phase")
    late = decisions[LOOP_DECISIONS - LOOP_WINDOW:LOOP_DECISIONS]
    print(f"loop_dec_ones = {int(late.sum())}")
    if late.all() or not late.any():
        raise SystemExit("DEC held one value over the last decisions: the loop runs away")

    # Check DEC at codes off the reference's midpoint, with every coefficient
    # preset to -8 LSB (DAC above the reference) and then +8 LSB (below).
    # Judge the last decisions of each block, once the reference has long
    # settled on the new tap.
    preset_high = level_at(time, preset, sample, vddd / 2)
    blocks = np.nonzero(~preset_high[:-1] & preset_high[1:])[0]
    strobe_codes = np.searchsorted(edges, all_strobes) - 1 - STROBE_DELAY
    for start in blocks:
        negative = not level_at(time, preset_sign, [edges[start + 1]], vddd / 2)[0]
        inside = (strobe_codes >= start) & (strobe_codes < start + 4 * CHECK_FRAMES)
        block = all_strobes[inside][-CHECK_LATE:]
        sampled = codes[strobe_codes[inside][-CHECK_LATE:]]
        if block.size < CHECK_LATE or sampled[0] not in CHECK_CODES or np.any(sampled != sampled[0]):
            raise SystemExit(f"the preset check sampled codes {sampled.tolist()}, not one of {CHECK_CODES}")
        seen = level_at(time, dec, block + period / 2, vdd / 2).astype(int)
        sign = "minus" if negative else "plus"
        print(f"preset_{sign}_{sampled[0]}_dec = {seen[-1]}")
        if np.any(seen != int(negative)):
            raise SystemExit(f"DEC {seen.tolist()} at code {sampled[0]} with h preset to "
                             f"{'-' if negative else '+'}8 LSB; the loop's sign is wrong there")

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
