"""Array tone transient"""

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
# the latching CLK edge at the tree input. The output starts to move 0.44 ns
# after the edge at ff_hot, 0.64 ns at tt and 1.0 ns at ss_cold, so each
# transition falls wholly into its own sample. The windows tile the record, so
# the choice moves only the share of a glitch that lands in the sample before.
WINDOW_DELAY = 0.4e-9
SAMPLE_FILE = "array_samples.txt"
# Least tone amplitude that shows the array followed the codes, half of the
# nominal 0.2 V, since the on-chip loads move with the corner
LEAST_AMPLITUDE = 0.1

# Blocks of the array, included from circuits/ unless the bench's netlist holds them
BLOCKS = ["fine_unit", "fine_dac", "switch_driver", "clock_tree", "bias", "loads"]

DECK = """Sylca array, {cycles}/{samples} fs tone
.include {header}
.include {netlist}
{includes}
.include {root}/circuits/array.spice

Xbias iref vbn vcasn pd vdda 0 bias
Xarray {thermometer} {fine} clk pd outp outn vbn vcasn vdda 0 array
Xloads outp outn vdda loads

* supply
VDDA vdda 0 {{vdd}}

* reference current, 1 Mohm and 0.5 pF at the source
IIREF 0 iref 62.5u
RIREF iref 0 1meg
CIREF iref 0 0.5p

* external load, 1 pF a side
COUTP outp 0 1p
COUTN outn 0 1p

* clock through 50 ohm with 50 ps edges, rising at 5 ns and every 5 ns after
VCLK clk_source 0 pulse(0 {{vddd}} 4.975n 50p 50p 2.45n 5n)
RCLK clk_source clk 50

* power-down held low
VPD pd_source 0 0
RPD pd_source pd 200

* T and F from the vector file through 50 ohm with 100 ps edges, changing at the falling
* clock edges so the drivers latch each code on the next rising edge
Avectors [{drive}] vectors
.model vectors d_source input_file="{vectors}"
Abridge [{drive}] [{source}] bridge
.model bridge dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} t_rise=100p t_fall=100p
{resistors}

* Start every slave latch in the state of the first code, so the operating point
* leaves no latch balanced with both switches off.
{initial}

* KLU gives the same samples as Sparse here in 17% less time
.options klu

* Cap the step at 25 ps, because the output transition needs it. Without a cap the
* figure fell by 1.4 dB at ss_cold. A 10 ps cap, or reltol = 1e-4, reads about 0.5 dB
* lower at tt and ss_cold for 1.8 times the iterations. Keep the trtol of 1 that
* ngspice sets for the XSPICE sources, because trtol = 2 moved the figure by 1.8 dB.
.control
set num_threads=1
save v(clk) v(outp) v(outn)
tran 10p {stop} 0 25p
wrdata {waveform} v(clk) v(outp,outn)
rusage all
.endc
.end
"""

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


def write_vectors(path, codes):
    # Code j is latched on the (j + 1)-th rising edge and sent half a period ahead
    with open(path, "w") as out:
        out.write("* " + " ".join(LINES) + "\n")
        for index, code in enumerate(codes):
            start = 0.0 if index == 0 else (index + 0.5) * PERIOD
            bits = " ".join(f"{bit}s" for bit in line_bits(code))
            out.write(f"{start * 1e9:.3f}n {bits}\n")


def defined_subcircuits(path):
    """Lower-case names of the subcircuits that a netlist defines."""
    names = set()
    with open(path) as netlist:
        for line in netlist:
            match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if match:
                names.add(match.group(1).lower())
    return names


def write_deck(path, run_folder, vdd):
    # Take msb_core from the bench's netlist and the other blocks from circuits/
    netlist = os.environ["SIGNOFF_NETLIST"]
    present = defined_subcircuits(netlist)
    if "msb_core" not in present:
        raise SystemExit(f"agreement_array: {netlist} holds no msb_core")
    includes = "\n".join(
        f".include {ROOT}/circuits/{block}.spice" for block in BLOCKS if block not in present
    )

    # Write the codes
    codes = sequence()
    vectors = os.path.join(run_folder, "array_vectors.txt")
    write_vectors(vectors, codes)

    # Hold each slave latch at the first code's level
    initial = []
    for name, bit in zip(LINES, line_bits(codes[0])):
        driver = "xarray.xd" + name
        high, low = (vdd, 0) if bit else (0, vdd)
        initial.append(f".ic v({driver}.sp)={high:g} v({driver}.sn)={low:g}")

    # Fill in the deck, ending just after the last sample's window
    stop = (len(codes) + 1) * PERIOD + WINDOW_DELAY + 0.1e-9
    text = DECK.format(
        cycles=CYCLES,
        samples=SAMPLES,
        header=os.environ["SIGNOFF_HEADER"],
        netlist=netlist,
        includes=includes,
        root=ROOT,
        thermometer=" ".join(LINES[:spectrum.LEVELS]),
        fine=" ".join(LINES[spectrum.LEVELS:]),
        drive=" ".join(f"{name}_drive" for name in LINES),
        source=" ".join(f"{name}_source" for name in LINES),
        vectors=vectors,
        resistors="\n".join(f"R{name.upper()} {name}_source {name} 50" for name in LINES),
        initial="\n".join(initial),
        stop=f"{stop * 1e9:.3f}n",
        waveform="array_tone.txt",
    )
    with open(path, "w") as deck:
        deck.write(text)


def run_ngspice(deck, run_folder):
    """Run the deck in batch and return the CPU seconds it took."""
    log = os.path.join(run_folder, "agreement_array.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    console = os.path.join(run_folder, "agreement_array.console")
    with open(console, "w") as output:
        result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=run_folder,
                                stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"agreement_array: ngspice took {seconds:.1f} CPU seconds")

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
        raise SystemExit(f"agreement_array: ngspice failed ({shown}), see {log}")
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
    write_deck(deck, run_folder, vdd)
    run_ngspice(deck, run_folder)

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


if __name__ == "__main__":
    main()
