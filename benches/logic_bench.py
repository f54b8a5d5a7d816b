"""Logic bench: cal_logic in Icarus against the model, every period"""

import json
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, "model")
import calibration  # noqa: E402
import dac  # noqa: E402
import figures  # noqa: E402

BLOCKS = os.environ.get("LOGIC_BENCH_BLOCKS", "tests/cases/model_blocks_ss_cold_sample_1.json")
SOURCES = ["clock_gate.sv", "reset_latch.sv", "set_reset_flop.sv", "lfsr.sv", "coefficient_file.sv",
           "cal_logic.sv", "tb/logic_bench_tb.sv"]
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"
LOGIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "logic")
SEED = 2024
RANDOM_PERIODS = 30000
POWER_DOWN_PERIODS = 40
WAKE_PERIODS = 700
BLOCKED_CLOCKS = 512
DECISION_LIMIT = 200000


class Stimulus:
    """The model's logic, its comparator and the vectors they make."""

    def __init__(self, parameters):
        self.logic = calibration.CalibrationLogic()
        self.comparator = figures.Comparator(parameters, SEED + 1, DECISION_LIMIT)
        self.rng = np.random.default_rng(SEED)
        self.lines = []
        self.dec = 0
        self.stuck = None
        self.decisions = 0
        self.shown = None
        self.sampled = None
        self.address = 0
        self.last = self.logic.outputs()

    def period(self, code, cal_en=1, pd=0, rst_n=1):
        dec = self.dec if self.stuck is None else self.stuck
        outputs = self.logic.period(code, dec, cal_en, pd, rst_n)
        inputs = rst_n << 3 | pd << 2 | cal_en << 1 | dec
        words = " ".join(f"{word & 0x7FFF:04x}" for word in self.logic.words)
        self.lines.append(f"{inputs:x} {code:03x} {outputs['T']:04x} {outputs['F']:02x} {outputs['SAMPLE']:x} "
                          f"{outputs['COMP_CLK']:x} {outputs['REF_A']:02x} {words}")

        # Follow the sense path: the output shown while SAMPLE is high
        if outputs["SAMPLE"] and not self.last["SAMPLE"]:
            self.sampled = (self.shown, outputs["REF_A"], self.address)
            self.address = outputs["REF_A"]
        if outputs["COMP_CLK"] and not self.last["COMP_CLK"]:
            self.dec = self.decide()
        self.shown = (bin(outputs["T"]).count("1"), outputs["F"])
        self.last = outputs
        return outputs

    def decide(self):
        (level, fine_code), address, previous = self.sampled
        if level != address >> 2:
            raise SystemExit("logic_bench: the sampled level is not the reference's level")
        c = 16 * (address & 3) + dac.FINE_IDLE - fine_code
        dec = self.comparator(16 * address, c, previous, self.decisions)
        self.decisions += 1
        return dec

    def random_codes(self, periods):
        for code in self.rng.integers(0, 1024, size=periods):
            self.period(int(code))


def build(stimulus, random_periods=RANDOM_PERIODS):
    """Write the periods: reset, random codes, the gear's levels, power-down."""
    logic = stimulus.logic
    for _ in range(4):
        stimulus.period(0, rst_n=0)

    print("logic_bench: random codes from reset", file=sys.stderr)
    stimulus.random_codes(random_periods)

    # Walk the gear through its levels with grid codes of the level it counts
    print("logic_bench: gear level by level", file=sys.stderr)
    visited = []
    while not logic.fine_gear:
        level = logic.gear_level
        if not visited or visited[-1] != level:
            visited.append(level)
        tap = 4 * level + int(stimulus.rng.integers(0, 4))
        stimulus.period(16 * tap)
        if len(stimulus.lines) > 400000:
            raise SystemExit("logic_bench: the gear did not reach its fine step")
    if visited != list(range(16)):
        raise SystemExit(f"logic_bench: the gear visited levels {visited}")
    stimulus.random_codes(random_periods)

    # Power down in calibration, wake at D = 512 with DEC stuck
    print("logic_bench: power-down and wake-up with DEC stuck", file=sys.stderr)
    for _ in range(POWER_DOWN_PERIODS):
        stimulus.period(512, pd=1)
    stimulus.stuck = 1
    held = list(logic.words)
    for clock in range(WAKE_PERIODS):
        stimulus.period(512)
        if clock < BLOCKED_CLOCKS and logic.words != held:
            raise SystemExit(f"logic_bench: the model updated {clock} clocks after wake-up")
    if logic.words == held:
        raise SystemExit("logic_bench: the model never updated after the blocked clocks")
    stimulus.stuck = None
    stimulus.random_codes(random_periods)
    return visited


def run_rtl(lines, folder):
    """Run the RTL against the vectors and return its summary figures."""
    vectors = os.path.join(folder, "logic_vectors.txt")
    with open(vectors, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    program = os.path.abspath(os.path.join(folder, "logic_bench.vvp"))
    compiled = subprocess.run([IVERILOG, "-g2012", "-s", "logic_bench_tb", "-o", program] + SOURCES,
                              cwd=LOGIC, capture_output=True, text=True)
    if compiled.returncode:
        sys.stderr.write(compiled.stderr)
        raise SystemExit("logic_bench: the RTL did not compile")
    result = subprocess.run([VVP, "-n", program, f"+vectors={os.path.abspath(vectors)}"],
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    summary = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in ("periods", "failures"):
            summary[name] = int(value)
        else:
            print(line, file=sys.stderr)
    if result.returncode or set(summary) != {"periods", "failures"}:
        raise SystemExit("logic_bench: the simulation ended without its summary")
    if summary["periods"] != len(lines):
        raise SystemExit(f"logic_bench: {summary['periods']} periods run of {len(lines)}")
    return summary


def main():
    run = os.environ.get("SIGNOFF_DIR", "build/logic")
    os.makedirs(run, exist_ok=True)
    with open(BLOCKS) as handle:
        parameters = dac.Parameters.from_blocks(json.load(handle))
    stimulus = Stimulus(parameters)
    build(stimulus)
    print(f"logic_bench: {len(stimulus.lines)} periods, {stimulus.decisions} decisions", file=sys.stderr)
    summary = run_rtl(stimulus.lines, run)
    print(f"decisions = {stimulus.decisions}")
    print(f"periods = {summary['periods']}")
    print(f"failures = {summary['failures']}")


if __name__ == "__main__":
    main()
