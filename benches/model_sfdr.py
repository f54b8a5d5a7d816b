"""Calibrated SFDR with the lines' switching charges"""

import json
import os
import resource
import sys

import numpy as np

sys.path.insert(0, "model")
import bench_steps  # noqa: E402
import dac  # noqa: E402
import figures  # noqa: E402

# Figures that the charge deck measures on the array's own mismatch draws
SAME_DRAWS = ("msb_current_a", "fine_bit_current_a", "load_p_ohm", "load_n_ohm", "rise_charge_c", "fall_charge_c")
# Figures that scale with the full-scale current
SCALED = ("msb_current_a", "fine_bit_current_a", "rise_charge_c", "fall_charge_c")
# Plausible ratio of the two decks' full-scale currents
FULL_SCALE_RATIO_RANGE = (0.97, 1.03)
PARAMETER_FILE = "model_parameters.json"
COEFFICIENT_FILE = "coefficients.json"


def log(message):
    print(f"model_sfdr: {message}", file=sys.stderr, flush=True)


def run(script):
    return bench_steps.run_script("model_sfdr", script)


def figure(text, name):
    return bench_steps.printed_figure("model_sfdr", text, name)


def read_json(folder, name):
    try:
        with open(os.path.join(folder, name)) as handle:
            return json.load(handle)
    except (OSError, ValueError) as failure:
        raise SystemExit(f"model_sfdr: {failure}")


def check_draws(draws, seeded):
    """Refuse a seeded run whose charge deck drew no mismatch."""
    if not isinstance(draws, dict) or not draws:
        raise ValueError("the charge deck printed no threshold offsets")
    offsets = np.array(list(draws.values()), dtype=float)
    if not np.all(np.isfinite(offsets)):
        raise ValueError("a threshold offset of the charge deck is not finite")
    if seeded and not np.any(offsets):
        raise ValueError(f"the charge deck drew no mismatch at a seeded run ({', '.join(sorted(draws))})")


def scale_to_blocks(blocks, charges):
    """The charge deck's figures scaled to the full-scale current of the block deck, and the ratio.

    The charge deck feeds IREF through 1 Mohm and the block deck through
    10 Mohm, which leaves the charge deck's cells about 1.2% weaker than the
    reference that the block deck measured beside them. Left alone, that
    reads as a gain error that the loop calibrates into every coefficient,
    while in the chip the cells and the replica share one bias. Each line
    keeps its share of the current from the charge deck's draws.
    """
    full_scale = [sum(deck["msb_current_a"]) + sum(deck["fine_bit_current_a"]) for deck in (blocks, charges)]
    ratio = full_scale[0] / full_scale[1]
    if not FULL_SCALE_RATIO_RANGE[0] <= ratio <= FULL_SCALE_RATIO_RANGE[1]:
        raise ValueError(f"the block deck's full scale is {ratio:.4f} times the charge deck's, outside "
                         f"{FULL_SCALE_RATIO_RANGE[0]} .. {FULL_SCALE_RATIO_RANGE[1]}")
    scaled = {name: charges[name] for name in SAME_DRAWS}
    for name in SCALED:
        scaled[name] = [ratio * value for value in charges[name]]
    return scaled, ratio


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    seed = int(seed_text or 1)

    # Take the blocks, then the array's own currents, loads and charges
    blocks_output = run("benches/model_blocks.py")
    blocks = read_json(folder, "blocks.json")
    charges_output = run("benches/agreement_charges.py")
    charges = read_json(folder, "charges.json")
    try:
        check_draws(charges.get("draws"), bool(seed_text))
        same_draws, ratio = scale_to_blocks(blocks, charges)
        blocks.update(same_draws)
        static = dac.Parameters.from_blocks({name: value for name, value in blocks.items()
                                             if name not in ("rise_charge_c", "fall_charge_c")})
        parameters = dac.Parameters.from_blocks(blocks)
    except (KeyError, ValueError) as failure:
        raise SystemExit(f"model_sfdr: {failure}")
    with open(os.path.join(folder, PARAMETER_FILE), "w") as handle:
        json.dump(blocks, handle, indent=1)
    log(f"charge deck's currents and charges scaled by {ratio:.5f} to the block deck's full scale")

    # Calibrate from reset
    log(f"calibrating, seed {seed}")
    _, history = figures.run(parameters, seed)
    final = figures.final_coefficients(history)
    with open(os.path.join(folder, COEFFICIENT_FILE), "w") as handle:
        json.dump({"final_lsb": final.tolist()}, handle)

    # Take the calibrated spectra with and without the charges
    results = {}
    for tone in figures.SFDR_TONES:
        try:
            _, results[f"sfdr_cal_{tone}_db"] = figures.calibrated_sfdr(parameters, final, tone)
            _, results[f"sfdr_static_{tone}_db"] = figures.calibrated_sfdr(static, final, tone)
        except ValueError as failure:
            raise SystemExit(f"model_sfdr: {tone}/128 fs record: {failure}")
        log(f"{tone}/128 fs: {results[f'sfdr_cal_{tone}_db']:.2f} dB with the charges, "
            f"{results[f'sfdr_static_{tone}_db']:.2f} dB without")
    for name, value in results.items():
        print(f"{name} = {value:.2f}")

    # Reduce the lines' switching instants
    try:
        rise, fall = figures.switching_instants(charges)
    except ValueError as failure:
        raise SystemExit(f"model_sfdr: {failure}")
    timing = figures.timing_figures(rise, fall)
    for line, (up, down) in enumerate(zip(rise, fall)):
        name = f"T{line}" if line < dac.MSB_CELLS else f"F{line - dac.MSB_CELLS}"
        log(f"{name:>3} rise {up * 1e12:8.2f} ps, fall {down * 1e12:8.2f} ps")
    for name, value in timing.items():
        print(f"{name} = {value:.3f}")

    print(f"full_scale_ratio = {ratio:.5f}")
    print(f"blocks_cpu_s = {figure(blocks_output, 'blocks_cpu_s'):.1f}")
    print(f"charges_cpu_s = {figure(charges_output, 'charges_cpu_s'):.1f}")
    print(f"model_sfdr_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
