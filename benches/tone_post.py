"""Whole-circuit tone figures"""

import os
import sys

import numpy as np

sys.path.insert(0, "model")
import logic_pins  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402

# Clock periods from the edge that registers D to the edge at which the
# drivers retime its T and F (the logic's three pipeline stages)
LATENCY = 3
CYCLES = 17
SAMPLES = 128
# Each sample is the mean over one whole period from this long after the
# latching CLK edge, as in the array's tone, so the windows tile the record
WINDOW_DELAY = 0.2e-9
# Least tone amplitude that shows the circuit followed the codes, half the
# nominal 0.2 V
LEAST_AMPLITUDE = 0.1
VECTORS = 13


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vddd = float(os.environ["SIGNOFF_VDDD"])
    print(f"tone_post: reading {run}/tone.txt", file=sys.stderr)
    time, columns = measure.read_wrdata(os.path.join(run, "tone.txt"))
    if len(columns) != VECTORS:
        raise SystemExit(f"tone.txt holds {len(columns)} vectors, {VECTORS} expected")
    clock, rst_n = columns[0:2]
    data = columns[2:12]
    out = columns[12]

    # Decode the applied inputs a quarter period ahead of each edge
    edges, _, codes, running = logic_pins.applied_inputs(time, clock, data, rst_n, vddd / 2)

    # Find the last whole record of the tone after reset
    tone = spectrum.tone_codes(CYCLES, SAMPLES)
    starts = [k for k in range(codes.size - SAMPLES - LATENCY - 1)
              if running[k] and np.array_equal(codes[k:k + SAMPLES], tone)]
    if not starts:
        raise SystemExit(f"no record of the {CYCLES}/{SAMPLES} fs tone after reset in the stimulus")
    first = starts[-1] + LATENCY
    if first + SAMPLES >= edges.size:
        raise SystemExit("the waveform ends inside the record")
    windows = edges[first:first + SAMPLES + 1] + WINDOW_DELAY
    if windows[-1] > time[-1]:
        raise SystemExit("the waveform ends inside the last sample")
    samples = np.array([measure.average(time, out, start, stop)
                        for start, stop in zip(windows[:-1], windows[1:])])

    spectrum_bins = np.abs(np.fft.rfft(samples))
    amplitude = 2 * spectrum_bins[CYCLES] / SAMPLES
    if amplitude < LEAST_AMPLITUDE:
        raise SystemExit(f"the tone is {amplitude:.4f} V, the circuit did not follow the codes")
    sfdr = spectrum.sfdr_db(samples, CYCLES)
    others = spectrum_bins[1:].copy()
    others[CYCLES - 1] = 0
    np.savetxt(os.path.join(run, "tone_samples.txt"), samples, fmt="%.9e")
    print(f"tone_amplitude_v = {amplitude:.4f}")
    print(f"tone_worst_bin = {int(np.argmax(others)) + 1}")
    print(f"sfdr_db = {sfdr:.3f}")


if __name__ == "__main__":
    main()
