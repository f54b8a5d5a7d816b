"""Array step settling"""

import os
import sys

sys.path.insert(0, "model")
import measure  # noqa: E402

LSB_DIFF = 0.4 / 1024
LATCH_EDGE = 5
# Lowest level on either side that counts as a full-scale step, 60% of the
# nominal 0.2 V, since the loads are on-chip poly and move with the corner
STEP_LEVEL = 0.12


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "array_step.txt")
    print(f"array_step_post: reading {path}", file=sys.stderr)
    time, (clock, output) = measure.read_wrdata(path)

    # Find the latching clock edge at the tree input
    edges = measure.rising_edges(time, clock, 0.5 * clock.max())
    if edges.size < LATCH_EDGE:
        raise SystemExit(f"array_step_post: only {edges.size} clock edges")
    edge = edges[LATCH_EDGE - 1]
    print(f"array_step_post: latching edge at {edge * 1e9:.3f} ns", file=sys.stderr)

    # Check that the step spans full scale
    before = output[time < edge]
    if before.size == 0 or before[-1] > -STEP_LEVEL or output[-1] < STEP_LEVEL:
        raise SystemExit("array_step_post: the output did not step from code 0 to 1023")

    # Settle to half an LSB
    settle = measure.settling_time(time, output, edge, 0.5 * LSB_DIFF)
    print(f"settle_ns = {settle * 1e9:.3f}")


if __name__ == "__main__":
    main()
