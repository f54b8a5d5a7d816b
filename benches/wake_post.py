"""Wake bench figures"""

import os
import sys

sys.path.insert(0, "model")
import measure  # noqa: E402

WAKE_START = 10e-9
LSB_DIFF = 0.4 / 1024
# Read each period's output over its end, ahead of the next edge, as the
# ramp does; the S/H's track phase disturbs the output in mid-period
LEVEL_WINDOW = 1.5e-9


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vddd = float(os.environ["SIGNOFF_VDDD"])
    print(f"wake_post: reading {run}/wake.txt", file=sys.stderr)
    time, (outp, outn, iref, clock) = measure.read_wrdata(os.path.join(run, "wake.txt"))

    # Sample the output at the end of every clock period after PD's fall
    edges = measure.rising_edges(time, clock, vddd / 2)
    edges = edges[edges > WAKE_START + LEVEL_WINDOW]
    levels = measure.sample_levels(time, outp - outn, edges, LEVEL_WINDOW)

    # Time until every later sample lies within 1 LSB of final
    wake = measure.sampled_settling(edges, levels, WAKE_START, LSB_DIFF)
    print(f"wake_ns = {wake * 1e9:.1f}")

    # Report the IREF pin's highest voltage while asleep
    asleep = time < WAKE_START
    print(f"iref_pd_max_v = {iref[asleep].max():.4f}")


if __name__ == "__main__":
    main()
