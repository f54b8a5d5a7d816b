#!/usr/bin/env python3
"""Calibration logic reset test"""

import os
import re
import subprocess
import sys
from pathlib import Path

LOGIC = Path(__file__).resolve().parent
ROOT = LOGIC.parent
BUILD = ROOT / "build" / "logic" / "reset"
NETLIST = ROOT / "build" / "logic" / "cal_logic.synth.v"
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"
SOURCES = ["clock_gate.sv", "reset_latch.sv", "set_reset_flop.sv", "lfsr.sv",
           "coefficient_file.sv", "cal_logic.sv"]
SEED = 7
CLOCKS = 64
PD_CLOCKS = 16


def fail(message):
    print(f"reset_test: {message}", flush=True)
    sys.exit(1)


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout + result.stderr, flush=True)
        fail(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(name, defines, files):
    print(f"reset_test: compiling the {name}", flush=True)
    image = BUILD / f"{name}.vvp"
    run([IVERILOG, "-g2012", *defines, "-s", "reset_tb", "-o", str(image), *files,
         str(LOGIC / "tb" / "reset_tb.sv")], BUILD / f"{name}_compile.log")

    print(f"reset_test: simulating the {name}", flush=True)
    output = run([VVP, "-n", str(image), f"+seed={SEED}", f"+clocks={CLOCKS}",
                  f"+pd_clocks={PD_CLOCKS}"], BUILD / f"{name}.log")
    for line in output.splitlines():
        if line.startswith("reset_tb:"):
            print(f"  {line}", flush=True)

    found = re.findall(r"^reset_tb: unknown_outputs = (\d+) in (\d+) periods$", output, re.M)
    if len(found) != 1:
        fail(f"no count of unknown outputs in the {name} simulation")
    count, periods = map(int, found[0])
    if periods != 2 * CLOCKS + PD_CLOCKS + 2:
        fail(f"the {name} simulation counted {periods} periods")
    return count


def main():
    for tool in (IVERILOG, VVP):
        if not os.access(tool, os.X_OK):
            fail(f"{tool} is missing")
    BUILD.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

    # Bring the synthesised netlist up to date
    print("reset_test: synthesising with make -C logic synth", flush=True)
    result = subprocess.run(["make", "-C", str(LOGIC), "synth"], capture_output=True, text=True)
    if result.returncode != 0 or not NETLIST.is_file():
        print(result.stdout + result.stderr, flush=True)
        fail("synthesis failed")

    # Simulate the RTL and the netlist with the kit's functional cell models
    rtl = simulate("rtl", [], [str(LOGIC / name) for name in SOURCES])
    netlist = simulate("netlist", ["-DNETLIST", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"],
                       [str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v"), str(NETLIST)])

    print(f"rtl_unknown_outputs = {rtl}")
    print(f"netlist_unknown_outputs = {netlist}")
    print(f"unknown_outputs = {rtl + netlist}")


if __name__ == "__main__":
    main()
