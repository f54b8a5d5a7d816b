"""Dynamic charges of the array's lines"""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import agreement_array as array  # noqa: E402
from figures import timing_figures  # noqa: E402
import measure  # noqa: E402
import model_blocks  # noqa: E402

# One period at the base code gives the quiet window whose charge is taken off
# each line's. Two periods moved the 44 charges by 0.2 fC at most and the
# instants by 5 ps at most, as the time points fell elsewhere, and cost 20% more.
RUN_IN_PERIODS = 1
BASE_CODE = 512
MSB_LINES = 15
LINE_COUNT = len(array.LINES)
CHARGE_FILE = "charges.json"
# The static level of each window is the mean over this stretch after its
# latching edge, once the transition has settled and before the next one. The
# next state reaches the master latches inside it, behind the closed slave.
QUIET = (3.4e-9, 4.9e-9)
# The switches' currents must add up to the array's own within this share
CURRENT_SUM_TOLERANCE = 1e-3
# Plausible ranges, SI units
LINE_CURRENT_RANGE = (1.5e-6, 350e-6)
INSTANT_RANGE = (0.1e-9, 3.4e-9)
CHARGE_RANGE = (-2e-12, 2e-12)
LOAD_RANGE = (35.0, 70.0)

DECK = """Sylca array, charge of each line's transitions
{includes}

Xbias iref vbn vcasn pd vdda 0 bias
Xarray {thermometer} {fine} clk pd array_p array_n vbn vcasn vdda 0 array
Xloads load_p load_n vdda loads

* Outputs held at the mid-scale level, with ammeters to the array and the loads
VSENSEP outp array_p 0
VSENSEN outn array_n 0
VLOADP load_p outp 0
VLOADN load_n outn 0
VHOLDP outp 0 {hold_p}
VHOLDN outn 0 {hold_n}
{stimulus}
{options}
.control
set num_threads=1
save v(clk) i(vsensep) i(vsensen) i(vloadp) i(vloadn)
{saves}
tran 10p {stop} 0 {step_cap}
wrdata {waveform} v(clk) i(vsensep) i(vsensen) i(vloadp) i(vloadn) {switches}
{draw_check}
rusage all
.endc
.end
"""


def sequence():
    """Line states a period each: the run-in at the base code, then every line switched away and back."""
    base = array.line_bits(BASE_CODE)
    return [base] * RUN_IN_PERIODS + [[1 - bit for bit in base], base]


def switch_probes(netlist):
    """Drain-current vectors and signs of each line's OUTP and OUTN switch, T0..T14 then F0..F6."""
    subcircuits = model_blocks.read_subcircuits(netlist)
    for block in ("msb_core", "fine_dac"):
        if block not in subcircuits:
            raise SystemExit(f"agreement_charges: {netlist} lacks {block}")
    blocks = {}
    for block, instance in (("msb_core", "xcore"), ("fine_dac", "xfine")):
        ports = subcircuits[block][0]
        blocks[block] = list(model_blocks.flatten(subcircuits, block, ["xarray", instance], {port: port for port in ports}))
    probes = []
    for line in range(LINE_COUNT):
        block, index = ("msb_core", line) if line < MSB_LINES else ("fine_dac", line - MSB_LINES)
        sides = []
        for gate, output in ((f"dp{index}", "outp"), (f"dn{index}", "outn")):
            found = model_blocks.switches_to(blocks[block], gate, output)
            if not found:
                raise SystemExit(f"agreement_charges: {block} has no switch from {gate.upper()} to {output.upper()}")
            sides.append([(name[2:-1], sign) for name, sign, _ in found])
        probes.append(sides)
    return probes


def write_deck(path, vdd, vddd, hold, probes):
    states = sequence()
    names = [name for sides in probes for side in sides for name, _ in side]
    text = DECK.format(
        includes=array.includes(),
        thermometer=" ".join(array.LINES[:MSB_LINES]),
        fine=" ".join(array.LINES[MSB_LINES:]),
        hold_p=f"{hold[0]:.6f}",
        hold_n=f"{hold[1]:.6f}",
        stimulus=array.stimulus(states, vdd, vddd),
        options=array.OPTIONS,
        saves="\n".join("save " + " ".join(names[k:k + 4]) for k in range(0, len(names), 4)),
        stop=f"{array.stop_time(states) * 1e9:.3f}n",
        step_cap=array.STEP_CAP,
        waveform="charges.txt",
        switches=" ".join(names),
        draw_check=array.draw_check(),
    )
    with open(path, "w") as deck:
        deck.write(text)
    return states, names


def window_charges(time, current, edges):
    """Charge of each window beyond its own static level, and that level.

    A window runs a period from a latching edge plus the sampling delay, as the
    tone's samples do, so each charge is counted against an ideal step at the
    window's start.
    """
    charges, levels = [], []
    for edge in edges:
        start = edge + array.WINDOW_DELAY
        level = measure.average(time, current, edge + QUIET[0], edge + QUIET[1])
        total = measure.average(time, current, start, start + array.PERIOD) * array.PERIOD
        charges.append(total - level * array.PERIOD)
        levels.append(level)
    return np.array(charges), np.array(levels)


def line_figures(states, charges, levels):
    """Current, rise charge and fall charge of one line from its window charges and levels.

    Each charge is taken less the charge of the last run-in window, in which
    no line switches, so the clock's own feedthrough drops out.
    """
    quiet = RUN_IN_PERIODS - 1
    away, back = RUN_IN_PERIODS, RUN_IN_PERIODS + 1
    rise, fall = (away, back) if states[away] else (back, away)
    if np.sign(levels[away]) != (1 if states[away] else -1) or np.sign(levels[back]) != -np.sign(levels[away]):
        raise SystemExit("agreement_charges: a line's current lies on the wrong side")
    current = 0.5 * (abs(levels[away]) + abs(levels[back]))
    return current, charges[rise] - charges[quiet], charges[fall] - charges[quiet]


def line_instants(time, current, states, edges, levels):
    """Rise and fall instants of one line after their latching edges.

    Each instant is where the line's differential current passes half way
    from the level before its latching edge to the level after it.
    """
    away, back = RUN_IN_PERIODS, RUN_IN_PERIODS + 1
    instants = {}
    for window in (away, back):
        edge = edges[window]
        crossing = measure.crossing_instant(time, current, edge, edge + QUIET[0], levels[window - 1], levels[window])
        instants["rise" if states[window] else "fall"] = crossing - edge
    return instants["rise"], instants["fall"]


def check(name, values, limits):
    values = np.atleast_1d(values)
    if not np.all(np.isfinite(values)) or np.any(values < limits[0]) or np.any(values > limits[1]):
        raise SystemExit(f"agreement_charges: {name} {values} lies outside {limits[0]:.3g} .. {limits[1]:.3g}")


def main():
    run_folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    print(f"agreement_charges: line charges at {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}", file=sys.stderr)

    # Hold the outputs where the blocks put mid-scale
    with open(os.path.join(run_folder, "blocks.json")) as handle:
        blocks = json.load(handle)
    total = sum(blocks["msb_current_a"]) + sum(blocks["fine_bit_current_a"])
    hold = [vdd - 0.5 * total * blocks[f"load_{side}_ohm"] for side in ("p", "n")]

    # Switch every line away from the base code and back at once
    # Each line's charge comes from its own two switches' drain currents, so
    # four periods give all 44 charges. The drain currents leave out the charge
    # through the switches' overlap and wiring capacitance, which reverses
    # between a rise and a fall.
    probes = switch_probes(os.environ["SIGNOFF_NETLIST"])
    deck = os.path.join(run_folder, "agreement_charges.sp")
    states, names = write_deck(deck, vdd, vddd, hold, probes)
    seconds = array.run_ngspice(deck, run_folder)
    draws = array.read_draws(os.path.join(run_folder, "agreement_charges.log"))

    # Read the sink currents of the array, its switches and the loads
    try:
        time, columns = measure.read_wrdata(os.path.join(run_folder, "charges.txt"))
        if len(columns) != 5 + len(names):
            raise ValueError(f"{len(columns)} vectors in charges.txt, {5 + len(names)} expected")
        clock, sink_p, sink_n, load_p, load_n = columns[:5]
        drains = dict(zip(names, columns[5:]))
        edges = measure.rising_edges(time, clock, 0.5 * vddd)
        if edges.size < len(states) + 1:
            raise ValueError(f"{edges.size} clock edges, the sequence needs {len(states) + 1}")
        edges = edges[:len(states)]
        quiet = (edges[0] + QUIET[0], edges[RUN_IN_PERIODS - 1] + QUIET[1])
        loads = [(vdd - level) / measure.average(time, current, *quiet)
                 for level, current in zip(hold, (load_p, load_n))]
        lines, instants, switched = [], [], np.zeros_like(time)
        for line, (outp, outn) in enumerate(probes):
            sink = [sum(sign * drains[name] for name, sign in side) for side in (outp, outn)]
            switched += sink[0] + sink[1]
            charges, levels = window_charges(time, sink[1] - sink[0], edges)
            line_states = [state[line] for state in states]
            lines.append(line_figures(line_states, charges, levels))
            instants.append(line_instants(time, sink[1] - sink[0], line_states, edges, levels))
        array_sink = measure.average(time, sink_p + sink_n, *quiet)
        switch_sink = measure.average(time, switched, *quiet)
    except (OSError, ValueError) as failure:
        raise SystemExit(f"agreement_charges: {failure}")
    if abs(switch_sink / array_sink - 1) > CURRENT_SUM_TOLERANCE:
        raise SystemExit(f"agreement_charges: the switches carry {switch_sink:.6g} A, the array sinks {array_sink:.6g} A")
    currents, rises, falls = (np.array(column) for column in zip(*lines))
    check("line currents", currents, LINE_CURRENT_RANGE)
    check("rise charges", rises, CHARGE_RANGE)
    check("fall charges", falls, CHARGE_RANGE)
    check("loads", loads, LOAD_RANGE)
    rise_instants, fall_instants = (np.array(column) for column in zip(*instants))
    check("rise instants", rise_instants, INSTANT_RANGE)
    check("fall instants", fall_instants, INSTANT_RANGE)

    # Hand the figures to the model
    figures = {
        "msb_current_a": currents[:MSB_LINES].tolist(),
        "fine_bit_current_a": currents[MSB_LINES:].tolist(),
        "load_p_ohm": loads[0],
        "load_n_ohm": loads[1],
        "rise_charge_c": rises.tolist(),
        "fall_charge_c": falls.tolist(),
        "rise_instant_s": rise_instants.tolist(),
        "fall_instant_s": fall_instants.tolist(),
        "hold_v": hold,
        "draws": draws,
        "cpu_s": seconds,
    }
    with open(os.path.join(run_folder, CHARGE_FILE), "w") as handle:
        json.dump(figures, handle, indent=1)
    even = 0.5 * (rises + falls)[:MSB_LINES] * 1e15
    odd = 0.5 * (rises - falls)[:MSB_LINES] * 1e15
    print(f"agreement_charges: MSB lines' odd part {odd.mean():.1f} fC mean, {odd.std():.2f} fC sigma; "
          f"even part {even.mean():.2f} fC mean, {even.std():.2f} fC sigma", file=sys.stderr)
    timing = timing_figures(rise_instants, fall_instants)
    print(f"agreement_charges: lines of 16 LSB or more switch {timing['instant_mean_ps']:.1f} ps after the CLK "
          f"edge on average, spread by {timing['instant_spread_ps']:.2f} ps sigma in the worse direction, and "
          f"{timing['instant_direction_ps']:.2f} ps apart between the directions", file=sys.stderr)
    print(f"charge_even_mean_fc = {even.mean():.3f}")
    print(f"charge_even_sigma_fc = {even.std():.3f}")
    print(f"charge_odd_sigma_fc = {odd.std():.3f}")
    print(f"charges_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
