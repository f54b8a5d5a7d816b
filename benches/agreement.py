"""Agreement bench: uncalibrated SFDR of the model against the extracted array"""

import json
import os
import resource
import sys

import numpy as np

sys.path.insert(0, "model")
import bench_steps  # noqa: E402
import dac  # noqa: E402
import spectrum  # noqa: E402

CYCLES = 17
SAMPLES = 128
RUN_IN_PERIODS = 3
HARMONICS = range(2, 8)
# Figures that the charge deck measures on the array's own mismatch draws
SAME_DRAWS = ("msb_current_a", "fine_bit_current_a", "load_p_ohm", "load_n_ohm", "rise_charge_c", "fall_charge_c")


def run(script):
    return bench_steps.run_script("agreement", script)


def figure(text, name):
    return bench_steps.printed_figure("agreement", text, name)


def harmonic_levels(record):
    """Level of each harmonic against the tone in dBc, folded into the first Nyquist zone."""
    magnitude = np.abs(np.fft.rfft(record))
    levels = {}
    for order in HARMONICS:
        folded = order * CYCLES % SAMPLES
        levels[order] = 20 * np.log10(magnitude[min(folded, SAMPLES - folded)] / magnitude[CYCLES])
    return levels


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # Take the model's parameters at this corner and seed
    blocks_output = run("benches/model_blocks.py")
    with open(os.path.join(folder, "blocks.json")) as handle:
        blocks = json.load(handle)
    charges_output = run("benches/agreement_charges.py")
    with open(os.path.join(folder, "charges.json")) as handle:
        charges = json.load(handle)
    blocks.update({name: charges[name] for name in SAME_DRAWS})
    parameters = dac.Parameters.from_blocks(blocks)

    # Run the tone on the extracted array
    array_output = run("benches/agreement_array.py")
    array_sfdr = figure(array_output, "sfdr_array_db")
    array_record = np.loadtxt(os.path.join(folder, "array_samples.txt"))

    # Refuse charges that came from other mismatch draws than the tone's
    with open(os.path.join(folder, "array_draws.json")) as handle:
        array_draws = json.load(handle)
    if array_draws != charges["draws"]:
        raise SystemExit(f"agreement: the two decks drew other mismatch ({array_draws} against {charges['draws']})")
    print(f"agreement: both decks drew the same threshold offsets for {', '.join(sorted(array_draws))}",
          file=sys.stderr)

    # Run the same codes through the model, uncalibrated, after the same run-in
    codes = spectrum.tone_codes(CYCLES, SAMPLES)
    codes = np.concatenate([codes[-RUN_IN_PERIODS:], codes])
    levels, fine_codes = dac.split_code(codes, np.zeros(codes.size, dtype=int))
    record = dac.period_mean_output(parameters, levels, fine_codes)[RUN_IN_PERIODS:]
    model_sfdr = spectrum.sfdr_db(record, CYCLES)
    np.savetxt(os.path.join(folder, "model_samples.txt"), record)

    # Compare the spectra harmonic by harmonic
    array_levels = harmonic_levels(array_record)
    model_levels = harmonic_levels(record)
    for order in HARMONICS:
        print(f"agreement: H{order} array {array_levels[order]:7.2f} dBc, model {model_levels[order]:7.2f} dBc",
              file=sys.stderr)

    print(f"sfdr_array_db = {array_sfdr:.3f}")
    print(f"sfdr_model_db = {model_sfdr:.3f}")
    print(f"sfdr_diff_db = {abs(array_sfdr - model_sfdr):.3f}")
    for order in (2, 3, 4):
        print(f"h{order}_array_dbc = {array_levels[order]:.2f}")
        print(f"h{order}_model_dbc = {model_levels[order]:.2f}")
    for name in ("charge_even_mean_fc", "charge_even_sigma_fc", "charge_odd_sigma_fc"):
        print(f"{name} = {figure(charges_output, name):.3f}")
    print(f"blocks_cpu_s = {figure(blocks_output, 'blocks_cpu_s'):.1f}")
    print(f"charges_cpu_s = {figure(charges_output, 'charges_cpu_s'):.1f}")
    print(f"array_cpu_s = {figure(array_output, 'array_cpu_s'):.1f}")
    print(f"agreement_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
