"""MSB core step settling"""

import os
import sys

import numpy as np

sys.path.insert(0, "model")
import measure  # noqa: E402

CELLS = 15
UNITS = 64
# Lowest level on either side that counts as a full-scale step, 60% of the
# nominal 0.2 V, since the loads are on-chip poly and move with the corner
STEP_LEVEL = 0.12


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "core_step.txt")
    print(f"core_step_post: reading {path}", file=sys.stderr)
    time, (positive, negative, output) = measure.read_wrdata(path)

    # Find the gate edge at its 50% point
    supply = positive.max()
    edges = measure.rising_edges(time, positive, 0.5 * supply)
    if edges.size != 1:
        raise SystemExit(f"core_step_post: {edges.size} rising gate edges, expected one")
    edge = edges[0]
    print(f"core_step_post: gate edge at {edge * 1e9:.3f} ns", file=sys.stderr)

    # Check that the gates cross high
    after = time >= edge
    crossing = np.nonzero(after & (negative <= positive))[0]
    if crossing.size == 0:
        raise SystemExit("core_step_post: the switch gates never cross")
    level = positive[crossing[0]]
    print(f"gate_cross_v = {level:.3f}")

    # Check that the step spans full scale
    before = output[time < edge]
    if before.size == 0 or before[-1] < STEP_LEVEL or output[-1] > -STEP_LEVEL:
        raise SystemExit("core_step_post: the output did not step from all cells on OUTN to all on OUTP")
    start = float(np.mean(before[-20:]))
    tail = time >= time[-1] - 0.1 * (time[-1] - edge)
    final = float(np.mean(output[tail]))
    swing = start - final
    lsb = swing / (CELLS * UNITS)
    print(f"swing_mv = {swing * 1e3:.3f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")

    # Settle to half an LSB
    settle = measure.settling_time(time, output, edge, 0.5 * lsb)
    print(f"settle_ns = {settle * 1e9:.3f}")


if __name__ == "__main__":
    main()
