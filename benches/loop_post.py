"""Loop and preset bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, "model")
import logic_pins  # noqa: E402
import measure  # noqa: E402

LOOP_DECISIONS = 64
LOOP_WINDOW = 16
# Clock periods from the edge that registers a sampled code to the edge
# ahead of its comparator clock
STROBE_DELAY = 5
CHECK_CODES = (64, 960)
CHECK_FRAMES = 4
VECTORS = 19


def idle_errors(decisions):
    """Check the loop sign: DEC takes both values late in the idle phase."""
    print(f"loop_decisions = {decisions.size}")
    if decisions.size < LOOP_DECISIONS:
        raise SystemExit(f"only {decisions.size} decisions in the idle phase")
    late = decisions[LOOP_DECISIONS - LOOP_WINDOW:LOOP_DECISIONS]
    print(f"loop_dec_ones = {int(late.sum())}")
    if late.all() or not late.any():
        print("loop_post: DEC held one value over the last decisions; the loop runs away", file=sys.stderr)
        return 1
    return 0


def preset_errors(time, columns, edges, period, codes, strobes, decisions, vddd):
    """Check every decision at codes off the reference's midpoint.

    Every coefficient is preset to -8 LSB (DAC above the reference, DEC = 1)
    and then +8 LSB (below, DEC = 0). The strobes are grouped by the code
    that they sample, and each block must sample its own first code.
    """
    preset, preset_sign = columns[3:5]
    sample = edges - period / 4
    presets = measure.rising_edges(time, preset, vddd / 2)
    if presets.size != 2 * len(CHECK_CODES):
        raise SystemExit(f"{presets.size} coefficient presets in the stimulus, 4 expected")
    preset_high = logic_pins.levels_at(time, preset, sample, vddd / 2)
    blocks = np.nonzero(~preset_high[:-1] & preset_high[1:])[0]
    sampled_at = np.searchsorted(edges, strobes) - 1 - STROBE_DELAY
    errors = 0
    judged = 0
    for start in blocks:
        negative = not logic_pins.levels_at(time, preset_sign, [edges[start + 1]], vddd / 2)[0]
        inside = (sampled_at >= start) & (sampled_at < start + 4 * CHECK_FRAMES)
        sampled = codes[sampled_at[inside]]
        if codes[start] not in CHECK_CODES or sampled.size != CHECK_FRAMES or np.any(sampled != codes[start]):
            raise SystemExit(f"the preset block from period {start} sampled codes {sampled.tolist()}, "
                             f"{CHECK_FRAMES} of its first code {codes[start]} expected")
        seen = decisions[inside]
        sign = "minus" if negative else "plus"
        print(f"preset_{sign}_{sampled[0]}_ones = {int(seen.sum())}")
        wrong = int(np.count_nonzero(seen != int(negative)))
        if wrong:
            print(f"loop_post: DEC {seen.tolist()} at code {sampled[0]} with h preset to "
                  f"{'-' if negative else '+'}8 LSB", file=sys.stderr)
        errors += wrong
        judged += seen.size
    print(f"preset_decisions = {judged}")
    return errors


def main(bench):
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    path = os.path.join(run, f"{bench}.txt")
    print(f"loop_post: reading {path}", file=sys.stderr)
    time, columns = measure.read_wrdata(path)
    if len(columns) != VECTORS:
        raise SystemExit(f"{path} holds {len(columns)} vectors, {VECTORS} expected")
    clock, rst_n = columns[0:2]
    data = columns[5:15]
    comp_clk, dec = columns[15:17]

    # Decode the applied inputs a quarter period ahead of each edge
    edges, period, codes, running = logic_pins.applied_inputs(time, clock, data, rst_n, vddd / 2)
    in_reset = ~running
    if not in_reset.any() or in_reset[-1]:
        raise SystemExit("expected a reset that releases in the stimulus")
    release = edges[np.nonzero(in_reset)[0][-1] + 1]

    # Read every decision after reset, half a period after its strobe
    strobes = measure.rising_edges(time, comp_clk, vddd / 2)
    strobes = strobes[(strobes > release) & (strobes + period / 2 < time[-1])]
    decisions = logic_pins.levels_at(time, dec, strobes + period / 2, vdd / 2).astype(int)

    if bench == "loop":
        errors = idle_errors(decisions)
    else:
        errors = preset_errors(time, columns, edges, period, codes, strobes, decisions, vddd)
    print(f"sign_errors = {errors}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("loop", "preset"):
        raise SystemExit("usage: loop_post.py {loop,preset}")
    main(sys.argv[1])
