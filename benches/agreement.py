"""Agreement bench: uncalibrated SFDR of the model against the extracted array"""

import json
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, "model")
import dac  # noqa: E402
import spectrum  # noqa: E402

CYCLES = 17
SAMPLES = 128


def run(script):
    """Run one of the bench's scripts and return what it printed."""
    print(f"agreement: running {script}", file=sys.stderr)
    result = subprocess.run([sys.executable, script], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode:
        sys.stderr.write(result.stdout)
        raise SystemExit(f"agreement: {script} failed")
    return result.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
    if not found:
        raise SystemExit(f"agreement: no {name} printed")
    return float(found[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # Take the model's parameters at this corner and seed
    run("benches/model_blocks.py")
    with open(os.path.join(folder, "blocks.json")) as handle:
        parameters = dac.Parameters.from_blocks(json.load(handle))

    # Run the tone on the extracted array
    array_sfdr = figure(run("benches/agreement_array.py"), "sfdr_array_db")

    # Run the same codes through the model, uncalibrated
    codes = spectrum.tone_codes(CYCLES, SAMPLES)
    levels, fine_codes = dac.split_code(codes, np.zeros(SAMPLES, dtype=int))
    record = dac.period_means(dac.output_waveform(parameters, levels, fine_codes))
    model_sfdr = spectrum.sfdr_db(record, CYCLES)
    np.savetxt(os.path.join(folder, "model_samples.txt"), record)

    print(f"sfdr_array_db = {array_sfdr:.3f}")
    print(f"sfdr_model_db = {model_sfdr:.3f}")
    print(f"sfdr_diff_db = {abs(array_sfdr - model_sfdr):.3f}")


if __name__ == "__main__":
    main()
