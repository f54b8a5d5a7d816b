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
    (OUT / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr + f"\nexit {result.returncode}\n")


def verdict(bench, corner):
    """Figures and verdict of one run, read from its log."""
    log = OUT / f"{bench}_{corner}.log"
    if not log.exists():
        return "not run", "fail: no log"
    text = log.read_text()
    figures = re.search(rf"^{bench} {corner}[^:]*: (.*)$", text, re.MULTILINE)
    rows = re.findall(r"^row (\w+), ([^:]+): (.*)$", text, re.MULTILINE)
    if not figures:
        return "run failed", "fail: no figures, see " + str(log)
    if not rows and bench == "comp_offset" and "\nexit 0\n" in text:
        return figures.group(1), "ran: nominal sample, the row judges 30 samples"
    if not rows:
        return figures.group(1), "fail: no row was judged"
    verdicts = [f"{name} {status}" for name, status, _ in rows]
    failed = any(not status.startswith("met") for _, status, _ in rows)
    return figures.group(1), ("fail: " if failed else "pass: ") + "; ".join(verdicts)


def main(selected):
    OUT.mkdir(parents=True, exist_ok=True)
    configs = {config: configuration(config) for config, _, _ in BENCHES}
    jobs = [(configs[config], bench, corner) for config, bench, _ in BENCHES
            for corner in CORNERS if not selected or bench in selected]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda job: run(*job), jobs))

    # Tabulate every log present
    table = ["| Bench | Crossing | Figures | Verdict |", "|---|---|---|---|"]
    failed = False
    for _, bench, _ in BENCHES:
        for corner in CORNERS:
            figures, result = verdict(bench, corner)
            failed |= result.startswith("fail")
            table.append(f"| {bench} | {corner} | {figures} | {result} |")
    (OUT / "table.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    if failed:
        print("crossings: some benches failed or missed a row; see build/crossings/*.log")
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
