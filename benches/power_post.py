"""Power bench figures"""

import os
import sys

sys.path.insert(0, "model")
import measure  # noqa: E402

# Average over whole clock periods once reset and start-up are over
WINDOW = (100e-9, 300e-9)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"power_post: reading {run}/power.txt", file=sys.stderr)
    time, (current,) = measure.read_wrdata(os.path.join(run, "power.txt"))
    power = measure.average_power(time, current, vdd, *WINDOW)
    print(f"pa_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    main()
