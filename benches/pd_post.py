"""Power-down bench figures"""

import os
import subprocess
import sys

sys.path.insert(0, "model")
import measure  # noqa: E402

# Average once the nodes have discharged into their power-down state
WINDOW = (1.5e-6, 2e-6)
# Margin for the flow's buffers and clock tree on top of the synthesised logic
FLOW_MARGIN = 1.15


def logic_leakage_ua():
    result = subprocess.run(["make", "-s", "-C", "logic", "leakage"],
                            capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode:
        raise SystemExit("the logic's leakage run failed")
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "logic_leakage_ua":
            return float(value)
    raise SystemExit("the logic's leakage run printed no logic_leakage_ua")


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"pd_post: reading {run}/pd.txt", file=sys.stderr)
    time, (current, iref) = measure.read_wrdata(os.path.join(run, "pd.txt"))

    # Count the current drawn from VDDA only; IREF comes from its own supply
    analog = measure.average_power(time, current, vdd, *WINDOW) / vdd
    logic = logic_leakage_ua()
    print(f"ipd_analog_ua = {analog * 1e6:.3f}")
    print(f"logic_leakage_ua = {logic:.3f}")
    print(f"ipd_ua = {analog * 1e6 + FLOW_MARGIN * logic:.3f}")
    print(f"iref_pd_v = {iref[time > WINDOW[0]].mean():.4f}")


if __name__ == "__main__":
    main()
