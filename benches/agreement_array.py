"""Array tone transient"""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import spectrum  # noqa: E402

CYCLES = 17
SAMPLES = 128
PERIOD = 5e-9
RUN_IN_PERIODS = 3
# Each sample is the mean over one whole period that starts this long after
# the latching CLK edge at the tree input. The output starts to move 0.35 ns
# after the edge at ff_hot, and the lines switch 0.41 ns (ff_hot), 0.48 ns (tt)
# and 0.74 ns (ss_cold) after it on average, so each transition falls wholly
# into its own sample. The windows tile the record, so the choice moves only
# the share of a glitch that lands in the sample before.
WINDOW_DELAY = 0.2e-9
EDGE = 100e-12
SAMPLE_FILE = "array_samples.txt"
# Least tone amplitude that shows the array followed the codes, half of the
# nominal 0.2 V, since the on-chip loads move with the corner
LEAST_AMPLITUDE = 0.1

# Blocks of the array, included from circuits/ unless the bench's netlist holds them
BLOCKS = ["fine_unit", "fine_dac", "switch_driver", "clock_tree", "bias", "loads"]

DECK = """Sylca array, {cycles}/{samples} fs tone
{includes}

Xbias iref vbn vcasn pd vdda 0 bias
Xarray {thermometer} {fine} clk pd outp outn vbn vcasn vdda 0 array
Xloads outp outn vdda loads

* external load, 1 pF a side
COUTP outp 0 1p
COUTN outn 0 1p
{stimulus}
{options}
.control
set num_threads=1
save v(clk) v(outp) v(outn)
tran 10p {stop} 0 {step_cap}
wrdata {waveform} v(clk) v(outp,outn)
{draw_check}
rusage all
.endc
.end
"""

# Array inputs, bias current, clock and power-down, shared with the charge deck
STIMULUS = """
* supply
VDDA vdda 0 {{vdd}}

* reference current, 1 Mohm and 0.5 pF at the source
IIREF 0 iref 62.5u
RIREF iref 0 1meg
CIREF iref 0 0.5p

* clock through 50 ohm with 50 ps edges, rising at 5 ns and every 5 ns after
VCLK clk_source 0 pulse(0 {{vddd}} 4.975n 50p 50p 2.45n 5n)
RCLK clk_source clk 50

* power-down held low
VPD pd_source 0 0
RPD pd_source pd 200

* T and F through 50 ohm with 100 ps edges, crossing mid-supply at the routed
* logic's output delay after each CLK edge, as the whole-circuit benches take
* it, so the drivers latch each state on the next edge. Plain PWL sources
* drive them, so the transient tolerances are the deck's own, because an
* XSPICE source makes ngspice force trtol to 1.
.include {root}/benches/logic_delays.spice
{drive}

* Start every slave latch in the state of the first code, so the operating point
* leaves no latch balanced with both switches off.
{initial}
"""

# Both decks print these devices' threshold offsets, which must agree, because
# mismatch is drawn in instantiation order and the model takes its charges from
# the other deck.
DRAW_CHECK_DEVICES = [
    "xbias.xd0.xs",
    "xarray.xclock.xgna",
    "xarray.xdt0.xmtn",
    "xarray.xdf6.xodn",
    "xarray.xfine.xu6_63.xs",
]
KIT_NFET = "sky130_fd_pr__nfet_01v8"
DRAW_LINE = re.compile(rf"^@m\.(\S+)\.m{KIT_NFET}\[delvto\]\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)

# Keep trtol at 1 and cap the step at 100 ps. Against a run at reltol = 1e-4
# and a 5 ps cap, this stays within 0.05 dB at tt and ss_cold, while the
# default trtol of 7 moved the ss_cold figure by 0.6 dB and trtol = 2 by 0.4 dB.
# Leave device bypass off, because it let the bias and cell devices lag the
# slowly moving bias nodes and put spurs beside the tone at -52 dBc. KLU gives
# the same samples as Sparse in 17% less time.
OPTIONS = ".options klu trtol=1"
STEP_CAP = "100p"

LINES = [f"t{level}" for level in range(spectrum.LEVELS)] + [f"f{bit}" for bit in range(7)]


def line_bits(code):
    """Logic level of every driver input, T0..T14 then F0..F6, for one code."""
    thermometer, fine = spectrum.thermometer_and_fine([code])
    word = int(thermometer[0]) | (int(fine[0]) << spectrum.LEVELS)
    return [(word >> bit) & 1 for bit in range(len(LINES))]


def sequence():
    """Codes in the order they are latched: the run-in, then the record."""
    codes = spectrum.tone_codes(CYCLES, SAMPLES)
    return np.concatenate((codes[-RUN_IN_PERIODS:], codes))


def line_source(line, levels, vddd):
    """PWL source of one driver input for its level in every state, one state a period."""
    # State j is latched on the (j + 1)-th rising edge and sent after the j-th,
    # the whole waveform delayed by the logic's output delay
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * PERIOD - 0.5 * EDGE
            points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
    cards = [f"{time * 1e9:.3f}n {level * vddd:g}" for time, level in points]
    rows = [" ".join(cards[k:k + 8]) for k in range(0, len(cards), 8)]
    return (f"V{line.upper()} {line}_source 0 pwl(" + "\n+ ".join(rows) + ") td={logic_output_delay}"
            f"\nR{line.upper()} {line}_source {line} 50")


def defined_subcircuits(path):
    """Lower-case names of the subcircuits that a netlist defines."""
    names = set()
    with open(path) as netlist:
        for line in netlist:
            match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if match:
                names.add(match.group(1).lower())
    return names


def includes():
    """Header, the bench's netlist, the blocks it lacks, and the array."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    present = defined_subcircuits(netlist)
    if "msb_core" not in present:
        raise SystemExit(f"agreement_array: {netlist} holds no msb_core")
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
    lines += [f".include {ROOT}/circuits/{block}.spice" for block in BLOCKS if block not in present]
    lines.append(f".include {ROOT}/circuits/array.spice")
    return "\n".join(lines)


def stimulus(states, vdd, vddd):
    """Stimulus cards for the line states, one state a period."""
    # Hold each slave latch at the first state's level
    initial = []
    for line, bit in zip(LINES, states[0]):
        driver = "xarray.xd" + line
        high, low = (vdd, 0) if bit else (0, vdd)
        initial.append(f".ic v({driver}.sp)={high:g} v({driver}.sn)={low:g}")

    columns = list(zip(*states))
    return STIMULUS.format(
        root=ROOT,
        drive="\n".join(line_source(line, column, vddd) for line, column in zip(LINES, columns)),
        initial="\n".join(initial),
    )


def stop_time(states):
    """End of the run, just after the last state's window."""
    return (len(states) + 1) * PERIOD + WINDOW_DELAY + 0.1e-9


def core_device(netlist):
    """Path of the first kit NFET in the netlist's msb_core."""
    inside = False
    with open(netlist) as handle:
        for line in handle:
            fields = line.lower().split()
            if fields[:2] == [".subckt", "msb_core"]:
                inside = True
            elif inside and fields and fields[0] == ".ends":
                break
            elif inside and fields and fields[0].startswith("x") and KIT_NFET in fields:
                return f"xarray.xcore.{fields[0]}"
    raise SystemExit(f"agreement_array: no {KIT_NFET} in msb_core of {netlist}")


def draw_devices():
    return DRAW_CHECK_DEVICES + [core_device(os.environ["SIGNOFF_NETLIST"])]


def draw_check():
    """Control lines that print the checked devices' threshold offsets."""
    return "\n".join(f"print @m.{device}.m{KIT_NFET}[delvto]" for device in draw_devices())


def read_draws(log):
    """Threshold offsets of the checked devices from a log, device to volts."""
    with open(log, errors="replace") as handle:
        found = {device.lower(): float(value) for device, value in DRAW_LINE.findall(handle.read())}
    missing = [device for device in draw_devices() if device not in found]
    if missing:
        raise SystemExit(f"agreement_array: {log} lacks the threshold offset of {', '.join(missing)}")
    return found


def write_deck(path, vdd, vddd):
    states = [line_bits(code) for code in sequence()]
    text = DECK.format(
        cycles=CYCLES,
        samples=SAMPLES,
        includes=includes(),
        thermometer=" ".join(LINES[:spectrum.LEVELS]),
        fine=" ".join(LINES[spectrum.LEVELS:]),
        stimulus=stimulus(states, vdd, vddd),
        options=OPTIONS,
        stop=f"{stop_time(states) * 1e9:.3f}n",
        step_cap=STEP_CAP,
        waveform="array_tone.txt",
        draw_check=draw_check(),
    )
    with open(path, "w") as deck:
        deck.write(text)


def run_ngspice(deck, run_folder):
    """Run the deck in batch and return the CPU seconds it took."""
    name = Path(deck).stem
    log = os.path.join(run_folder, f"{name}.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    console = os.path.join(run_folder, f"{name}.console")
    with open(console, "w") as output:
        result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=run_folder,
                                stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{name}: ngspice took {seconds:.1f} CPU seconds", file=sys.stderr)

    # Reject a run that failed, even where ngspice exits 0
    problems = []
    for path in (log, console):
        with open(path, errors="replace") as handle:
            for line in handle:
                lowered = line.lower()
                if "error" in lowered or "too small" in lowered or "aborted" in lowered:
                    problems.append(line.strip())
    if result.returncode != 0 or problems:
        shown = " / ".join(problems[:5]) or f"exit status {result.returncode}"
        raise SystemExit(f"{name}: ngspice failed ({shown}), see {log}")
    return seconds


def period_means(time, clock, output, periods, vddd):
    """Mean output over each period of the record, from its latching edge plus the window delay."""
    # Find the latching edges of the record, after the run-in
    edges = measure.rising_edges(time, clock, 0.5 * vddd)
    first = RUN_IN_PERIODS
    if edges.size < periods + first + 1:
        raise SystemExit(f"agreement_array: {edges.size} clock edges, the record needs {periods + first + 1}")
    starts = edges[first:first + periods] + WINDOW_DELAY
    stops = edges[first + 1:first + periods + 1] + WINDOW_DELAY
    if stops[-1] > time[-1]:
        raise SystemExit("agreement_array: the waveform ends inside the last sample")

    # Average each window
    return np.array([
        measure.average(time, output, start, stop) for start, stop in zip(starts, stops)
    ])


def main():
    run_folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"agreement_array: {CYCLES}/{SAMPLES} fs tone on the array at {corner}, seed {seed}")

    # Write the vectors and the deck, then simulate
    deck = os.path.join(run_folder, "agreement_array.sp")
    write_deck(deck, vdd, vddd)
    seconds = run_ngspice(deck, run_folder)
    with open(os.path.join(run_folder, "array_draws.json"), "w") as handle:
        json.dump(read_draws(os.path.join(run_folder, "agreement_array.log")), handle, indent=1)

    # Average each period and take the spectrum
    waveform = os.path.join(run_folder, "array_tone.txt")
    try:
        time, (clock, output) = measure.read_wrdata(waveform)
        samples = period_means(time, clock, output, SAMPLES, vddd)
        sfdr = spectrum.sfdr_db(samples, CYCLES)
    except (OSError, ValueError) as failure:
        raise SystemExit(f"agreement_array: {failure}")
    amplitude = 2 * abs(np.fft.rfft(samples)[CYCLES]) / SAMPLES
    if amplitude < LEAST_AMPLITUDE:
        raise SystemExit(f"agreement_array: the tone is {amplitude:.4f} V, the array did not follow the codes")

    # Hand the samples on and print the figure
    np.savetxt(os.path.join(run_folder, SAMPLE_FILE), samples, fmt="%.9e")
    print(f"agreement_array: {samples.size} samples, tone {amplitude:.4f} V, {time.size} time points")
    print(f"sfdr_array_db = {sfdr:.3f}")
    print(f"array_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
