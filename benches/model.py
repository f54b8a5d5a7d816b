"""Model bench: block simulations, then the calibrated model"""

import json
import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, "model")
import dac  # noqa: E402
import figures  # noqa: E402

IDLE_DECISIONS = 16384
HISTORY_STEP = 64


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def block_parameters(run):
    """Run the block simulations at this corner and seed."""
    print("model: block simulations", file=sys.stderr)
    result = subprocess.run([sys.executable, "benches/model_blocks.py"], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode:
        raise SystemExit("model: the block simulations failed")
    for line in result.stdout.splitlines():
        print(line)
    with open(os.path.join(run, "blocks.json")) as handle:
        return json.load(handle)


def calibrate(parameters, seed, idle=0):
    """Run the loop and reduce its record to final coefficients and settling."""
    comparator, history = figures.run(parameters, seed, idle=idle)
    record = history[idle:]
    final = figures.final_coefficients(record)
    return comparator, final, figures.settle_decisions(record, final), record


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))
    parameters = dac.Parameters.from_blocks(block_parameters(run))

    # Calibrate from reset
    print(f"model: calibrating, seed {seed}", file=sys.stderr)
    comparator, final, settle, record = calibrate(parameters, seed)
    np.save(os.path.join(run, "coefficient_history.npy"), record[::HISTORY_STEP])
    print(f"referred_offset_lsb = {comparator.referred_offset_lsb():.3f}")
    print(f"referred_noise_lsb = {comparator.referred_noise_lsb():.3f}")
    print(f"settle_decisions = {settle}")

    # Calibrate after idling at D = 512
    print("model: calibrating after an idle phase at D = 512", file=sys.stderr)
    _, _, idle_settle, _ = calibrate(parameters, seed, idle=IDLE_DECISIONS)
    print(f"idle_settle_decisions = {idle_settle}")

    # Static linearity before and after
    inl_uncal = figures.inl_lsb(figures.mean_outputs(parameters, np.zeros(16)))
    inl_cal = figures.inl_lsb(figures.mean_outputs(parameters, final))
    print(f"inl_uncal_lsb = {inl_uncal:.4f}")
    print(f"inl_cal_lsb = {inl_cal:.4f}")
    print(f"inl_cal_pass = {int(inl_cal <= 1.0)}")
    print(f"inl_half_pass = {int(inl_cal <= 0.5)}")

    with open(os.path.join(run, "coefficients.json"), "w") as handle:
        json.dump({"final_lsb": final.tolist(), "settle_decisions": settle, "history_step": HISTORY_STEP}, handle)
    print(f"model_cpu_s = {cpu_seconds():.2f}")


if __name__ == "__main__":
    main()
