#!/usr/bin/env python3
"""Calibration logic stock flow"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

LOGIC = Path(__file__).resolve().parent
ROOT = LOGIC.parent
BUILD = ROOT / "build" / "logic"
RUN = BUILD / "flow"
EXPORT = RUN / "export"
CONFIG = LOGIC / "flow" / "config.mk"
SDC = LOGIC / "flow" / "cal_logic.sdc"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RESULTS = RUN / "results/sky130hd/cal_logic/base"
LOGS = RUN / "logs/sky130hd/cal_logic/base"

# Liberty corners of the sign-off timing, and the supply of each
SLOW = {"ss_n40C_1v60": 1.60, "ss_100C_1v60": 1.60}
FAST = {"ff_n40C_1v95": 1.95, "ff_100C_1v95": 1.95}
TYPICAL = {"tt_025C_1v80": 1.80}
LEAKAGE_CORNER = "ff_100C_1v95"

# Liberty corner nearest in temperature to each analog corner of the
# whole-circuit benches, which take the routed output delays from it, and the
# figure printed for each group of outputs
BENCH_CORNERS = {"slow": "ss_n40C_1v60", "typical": "tt_025C_1v80", "fast": "ff_100C_1v95"}
OUTPUT_GROUPS = {"drivers": "output", "address": "address", "strobe": "strobe", "sample": "sample"}
OUTPUT_HOLD_NS = 1.5


def fail(message):
    print(f"flow: {message}", flush=True)
    sys.exit(1)


def run(command, log, env=None, echo=None):
    """Run a tool into a log, echoing the lines that mark progress."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=RUN, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            if echo and re.search(echo, line):
                print(f"  {line.rstrip()}", flush=True)
        process.wait()
    if process.returncode != 0:
        fail(f"{Path(command[0]).name} exited with {process.returncode}, see {log}")
    return Path(log).read_text()


def figure(text, name, source):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if len(found) != 1:
        fail(f"no single {name} in {source}")
    try:
        return float(found[0])
    except ValueError:
        fail(f"{name} = {found[0]} in {source} is not a number")


def route_violations():
    """Read the detailed router's last count of DRC and antenna violations."""
    metrics = json.loads((LOGS / "5_2_route.json").read_text())
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            fail(f"no {key} in 5_2_route.json")
        counts.append(int(metrics[key]))
    print(f"flow: detailed route left {counts[0]} DRC and {counts[1]} antenna violations", flush=True)
    return sum(counts)


def corner_timing(corner, supply):
    env = dict(os.environ, LIBERTY=str(LIBRARY / f"sky130_fd_sc_hd__{corner}.lib"),
               NETLIST=str(EXPORT / "cal_logic.v"), SPEF=str(EXPORT / "cal_logic.spef"),
               SDC=str(SDC), SUPPLY=str(supply))
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(LOGIC / "flow" / "timing.tcl")],
               RUN / f"timing_{corner}.log", env=env)
    names = ["setup_slack_ns", "hold_slack_ns", "earliest_output_ns", "leakage_ua"]
    names += [f"{group}_{end}_ns" for group in OUTPUT_GROUPS for end in ("earliest", "latest")]
    result = {name: figure(text, f"timing: {name}", f"timing_{corner}.log") for name in names}
    print(f"flow: {corner} setup {result['setup_slack_ns']:.3f} ns, "
          f"hold {result['hold_slack_ns']:.3f} ns, "
          f"T and F {result['drivers_earliest_ns']:.3f} to {result['drivers_latest_ns']:.3f} ns, "
          f"REF_A {result['address_earliest_ns']:.3f} to {result['address_latest_ns']:.3f} ns, "
          f"COMP_CLK {result['strobe_earliest_ns']:.3f} to {result['strobe_latest_ns']:.3f} ns, "
          f"SAMPLE {result['sample_earliest_ns']:.3f} to {result['sample_latest_ns']:.3f} ns", flush=True)
    return result


def main():
    for tool in ("make", "openroad", "sta", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the path")
    if not (FLOW_HOME / "Makefile").is_file():
        fail(f"no stock flow at {FLOW_HOME}")

    # Start from an empty run folder
    shutil.rmtree(RUN, ignore_errors=True)
    EXPORT.mkdir(parents=True)

    # Synthesise the netlist that the flow starts from
    print("flow: synthesising with make -C logic synth leakage", flush=True)
    text = run(["make", "-C", str(LOGIC), "synth", "leakage"], RUN / "synth.log")
    synthesised_leakage = figure(text, "logic_leakage_ua", "synth.log")
    netlist, split = BUILD / "cal_logic.flow.v", BUILD / "cal_logic.synth.v"
    if not netlist.is_file() or netlist.stat().st_mtime < split.stat().st_mtime:
        fail(f"{netlist.relative_to(ROOT)} is missing or older than {split.name}")
    print(f"flow: the synthesised netlist leaks {synthesised_leakage:.3f} uA", flush=True)

    # Run the stock flow from the netlist through detailed route
    print(f"flow: running the stock flow in {RUN.relative_to(ROOT)}", flush=True)
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={RUN}", f"FLOW_HOME={FLOW_HOME}", "route"],
        RUN / "flow.log", echo=r"^Running |Number of violations|\[ERROR|Error")
    violations = route_violations()

    # Extract the routed design
    env = dict(os.environ, ROUTED_ODB=str(RESULTS / "5_route.odb"), EXPORT_DIR=str(EXPORT),
               LIBERTY=str(LIBRARY / f"sky130_fd_sc_hd__{LEAKAGE_CORNER}.lib"),
               RCX_RULES=str(FLOW_HOME / "platforms/sky130hd/rcx_patterns.rules"))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                str(LOGIC / "flow" / "export.tcl")], RUN / "export.log", env=env, echo=r"^export:")
    core_area = figure(text, "export: core_area_um2", "export.log")

    # Time the routed netlist one Liberty corner at a time
    slow = [corner_timing(corner, supply) for corner, supply in SLOW.items()]
    fast = [corner_timing(corner, supply) for corner, supply in FAST.items()]
    leakage = fast[list(FAST).index(LEAKAGE_CORNER)]["leakage_ua"]

    # Time the typical Liberty for the benches' tt corner only
    timings = dict(zip([*SLOW, *FAST], [*slow, *fast]))
    timings.update((corner, corner_timing(corner, supply)) for corner, supply in TYPICAL.items())

    # Take the latest outputs at the slow and typical corners, the earliest at the fast one
    bench_delays = {}
    for name, corner in BENCH_CORNERS.items():
        end = "earliest" if name == "fast" else "latest"
        for group, figure_name in OUTPUT_GROUPS.items():
            bench_delays[f"{figure_name}_delay_{name}_ns"] = timings[corner][f"{group}_{end}_ns"]

    slack_slow = min(min(c["setup_slack_ns"], c["hold_slack_ns"]) for c in slow)
    slack_fast = min(min(c["setup_slack_ns"], c["hold_slack_ns"]) for c in fast)
    output_hold = min(c["earliest_output_ns"] for c in fast)
    if output_hold < OUTPUT_HOLD_NS:
        print(f"flow: an output changes {output_hold:.3f} ns after the CLK edge, "
              f"under {OUTPUT_HOLD_NS} ns", flush=True)

    print(f"flow: routed leakage is {leakage / synthesised_leakage:.3f} times the synthesised netlist's",
          flush=True)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} CPU seconds", flush=True)

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack_slow:.3f}")
    print(f"slack_fast_ns = {slack_fast:.3f}")
    print(f"output_hold_ns = {output_hold:.3f}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"routed_leakage_ua = {leakage:.3f}")
    for name, delay in bench_delays.items():
        print(f"{name} = {delay:.3f}")


if __name__ == "__main__":
    main()
