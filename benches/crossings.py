"""Block benches at the crossings"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

CORNER_FILE = "benches/crossing_corners.toml"
CORNERS = ["ss_hot", "ff_hot_low", "ff_cold", "ss_cold_high", "ss_cold_rlow", "ff_hot_rhigh"]
# Each block's shortest bench, by configuration
BENCHES = [
    ("signoff/sylca.toml", "array_step", "bias, fine_dac, msb_core, switch_driver, clock_tree, loads"),
    ("signoff/sylca.toml", "sense", "ref_dac, sample_hold, comparator"),
    ("signoff/sylca.toml", "comp_offset", "comparator, nominal sample"),
    ("signoff/sylca.toml", "wake", "bias at wake-up"),
    ("signoff/sylca.toml", "pd", "every block in power-down"),
    ("signoff/msb_core.toml", "core_step", "msb_core, extracted"),
]
WORKERS = int(os.environ.get("CROSSING_WORKERS", "4"))
OUT = Path("build/crossings")


def configuration(config):
    """A configuration that adds the crossing corners to a project one."""
    path = OUT / f"{Path(config).stem}_crossings.toml"
    path.write_text(f'include = ["{config}", "{CORNER_FILE}"]\n')
    return path


def run(config, bench, corner):
    out = OUT / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out)]
    if bench == "comp_offset":
        command += ["--samples", "0"]
    print(f"crossings: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (OUT / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    figures = re.search(rf"^{bench} {corner}[^:]*: (.*)$", result.stdout, re.MULTILINE)
    rows = re.findall(r"^row (\w+), ([^:]+): (.*)$", result.stdout, re.MULTILINE)
    if result.returncode or not figures:
        return bench, corner, "run failed", "fail"
    if not rows:
        return bench, corner, figures.group(1), "fail: no row was judged"
    verdicts = [f"{name} {status}" for name, status, _ in rows]
    failed = any(not status.startswith("met") for _, status, _ in rows)
    return bench, corner, figures.group(1), ("fail: " if failed else "pass: ") + "; ".join(verdicts)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    configs = {config: configuration(config) for config, _, _ in BENCHES}
    jobs = [(configs[config], bench, corner) for config, bench, _ in BENCHES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    table = ["| Bench | Crossing | Figures | Verdict |", "|---|---|---|---|"]
    table += [f"| {bench} | {corner} | {figures} | {verdict} |" for bench, corner, figures, verdict in results]
    (OUT / "table.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    if any(verdict.startswith("fail") for *_, verdict in results):
        print("crossings: some benches failed or missed a row; see build/crossings/*.log")
        sys.exit(1)


if __name__ == "__main__":
    main()
