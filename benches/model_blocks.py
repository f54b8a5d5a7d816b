"""Block figures for the behavioural model"""

import json
import math
import os
import re
import resource
import subprocess
import sys

BLOCKS = ("msb_core", "fine_dac", "loads", "bias", "ref_dac", "sample_hold", "comparator")
KIT_NFET = "sky130_fd_pr__nfet_01v8"
CELLS = 15
FINE_BITS = 7
TAPS = 65
TOTAL_LSB = 1087
OUTSIDE_LOAD_F = 1e-12
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIRE_FILES = ("circuits/array.spice", "circuits/sylca.spice")

# Address 21 (010101) makes VREFN take tap 21 and VREFP tap 43, so the two
# trees between them take both branches at every level
ADDRESS = 21
FREQUENCY_HZ = 100e6
# The flicker noise below 10 kHz adds well under 1% to the total
NOISE_BAND_HZ = (1e4, 1e11)
BOLTZMANN = 1.380649e-23

# The two samples put (V_ref - V_dac) at plus and minus this differential
# level. Their top plates open at 7.5 and 27.5 ns, and each is read 50 ps
# ahead of the strobe two periods after its hold, as the sense bench reads.
SAMPLE_LEVEL_V = 2e-3
READ_TIMES = (13.95e-9, 33.95e-9)

ERROR_LINE = re.compile(
    r"\berror\b|failed|aborted|no such|not available|singular|too small|cannot", re.IGNORECASE
)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Plausible range of every figure, SI units
RANGES = {
    "msb_current_a": (150e-6, 350e-6),
    "fine_unit_current_a": (2.5e-6, 5.5e-6),
    "load_p_ohm": (35.0, 70.0),
    "load_n_ohm": (35.0, 70.0),
    "replica_current_a": (40e-6, 90e-6),
    "delta_g_s": (-1e-6, 1e-6),
    "delta_c_f": (1e-18, 1e-15),
    "c_load_f": (1.0e-12, 2.0e-12),
    "sh_gain": (0.3, 1.0),
    "comp_offset_v": (-15e-3, 15e-3),
    "comp_noise_v": (10e-6, 2e-3),
    "preamp_gain": (5.0, 100.0),
}


class BlockError(Exception):
    pass


def log(message):
    print(f"model_blocks: {message}", file=sys.stderr, flush=True)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BlockError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_lines(path):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def read_subcircuits(path):
    """Subcircuits of a netlist, name to (ports, instances); the first definition wins, as in ngspice."""
    subcircuits = {}
    current = None
    for line in read_lines(path):
        fields = line.split()
        key = fields[0].lower()
        if key == ".subckt":
            name = fields[1].lower()
            current = None if name in subcircuits else name
            if current:
                subcircuits[name] = ([field.lower() for field in fields[2:] if "=" not in field], [])
        elif key == ".ends":
            current = None
        elif current and key.startswith("x"):
            plain = [field.lower() for field in fields if "=" not in field]
            subcircuits[current][1].append((plain[0], plain[1:-1], plain[-1]))
    return subcircuits


def flatten(subcircuits, name, path, nets):
    """Kit devices below a subcircuit as (path, model, terminal nets), in netlist order."""
    ports, instances = subcircuits[name]
    for instance, nodes, model in instances:
        mapped = [nets.get(node, ".".join(path + [node])) for node in nodes]
        if model in subcircuits:
            inner = subcircuits[model][0]
            if len(inner) != len(mapped):
                raise BlockError(f"{'.'.join(path + [instance])} has {len(mapped)} nodes, {model} {len(inner)} ports")
            yield from flatten(subcircuits, model, path + [instance], dict(zip(inner, mapped)))
        else:
            yield path + [instance], model, mapped


def drain_current(path, model):
    return f"i(@m.{'.'.join(path)}.m{model}[id])"


def switches_to(devices, gate, output):
    """Device currents of the NMOS switches from a gate line to an output, signed into the output."""
    found = []
    for path, model, terminals in devices:
        if model != KIT_NFET or terminals[1] != gate:
            continue
        drain, _, source, _ = terminals
        if drain == output:
            found.append((drain_current(path, model), 1.0, source))
        elif source == output:
            found.append((drain_current(path, model), -1.0, drain))
    return found


def array_instances(subcircuits):
    """Instance lines of msb_core and fine_dac, connected by port name."""
    lines = []
    for instance, block in (("XCORE", "msb_core"), ("XFINE", "fine_dac")):
        nodes = []
        for port in subcircuits[block][0]:
            if port in ("outp", "outn"):
                nodes.append(f"array_{port[-1]}")
            elif re.fullmatch(r"dp\d+", port):
                nodes.append("steer_p")
            elif re.fullmatch(r"dn\d+", port):
                nodes.append("steer_n")
            elif port in ("vbn", "vcasn"):
                nodes.append(port)
            elif port == "vssa":
                nodes.append("0")
            else:
                raise BlockError(f"{block} has an unknown port {port}")
        lines.append(f"{instance} {' '.join(nodes)} {block}")
    return "\n".join(lines)


def probe_array(subcircuits):
    """Device currents that give each MSB cell, fine bit and fine unit."""
    core = list(flatten(subcircuits, "msb_core", ["xcore"], {port: port for port in subcircuits["msb_core"][0]}))
    cells = []
    for line in range(CELLS):
        found = switches_to(core, f"dp{line}", "outp")
        if not found:
            raise BlockError(f"msb_core has no switch from DP{line} to OUTP")
        cells.append([(name, sign) for name, sign, _ in found])

    fine_ports = subcircuits["fine_dac"][0]
    fine = list(flatten(subcircuits, "fine_dac", ["xfine"], {port: port for port in fine_ports}))
    bits, tails = [], []
    for bit in range(FINE_BITS):
        found = switches_to(fine, f"dp{bit}", "outp")
        if len(found) != 1:
            raise BlockError(f"fine_dac has {len(found)} switches from DP{bit} to OUTP, 1 expected")
        bits.append([found[0][:2]])
        tails.append(found[0][2])

    # Take each unit's cascode, the device that drives the unit's output
    units, unit_bits = [], []
    for instance, nodes, model in subcircuits["fine_dac"][1]:
        if model != "fine_unit":
            continue
        tail = ".".join(["xfine", nodes[0]]) if nodes[0] not in fine_ports else nodes[0]
        inside = [device for device in fine if device[0][:2] == ["xfine", instance]]
        cascode = [(path, model) for path, model, terminals in inside if model == KIT_NFET and terminals[0] == tail]
        if len(cascode) != 1 or tail not in tails:
            raise BlockError(f"fine unit {instance} has no single cascode on a bit's tail")
        units.append(drain_current(*cascode[0]))
        unit_bits.append(tails.index(tail))
    counts = [unit_bits.count(bit) for bit in range(FINE_BITS)]
    if counts != [2**bit for bit in range(FINE_BITS)]:
        log(f"fine units per bit {counts}, not binary; the model takes each bit as built")
    return cells, bits, units, unit_bits


def wire_load(side):
    """Estimated wire capacitance on an output in the parent netlists."""
    total = 0.0
    for path in WIRE_FILES:
        for line in read_lines(os.path.join(ROOT, path)):
            fields = line.split()
            if fields[0][0].lower() == "c" and len(fields) >= 4:
                if {fields[1].lower(), fields[2].lower()} == {side, "vssa"}:
                    total += spice_number(fields[3])
    if total <= 0:
        raise BlockError(f"no wire load on {side.upper()} in {', '.join(WIRE_FILES)}")
    return total


def fill(template_path, values):
    with open(template_path) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise BlockError(f"{template_path}: no value for {', '.join(sorted(set(left)))}")
    return text


def recovered(lines, index):
    """True where a failed gmin stepping is followed by a stepping that completed.

    ngspice tries dynamic gmin stepping, then true gmin stepping, then source
    stepping for an operating point, and goes on only once one of them
    completes, so a failed step followed by a completed one is a solved point.
    """
    if not re.search(r"gmin stepping failed", lines[index], re.IGNORECASE):
        return False
    for line in lines[index + 1:index + 4]:
        if re.search(r"stepping completed", line, re.IGNORECASE):
            return True
        if ERROR_LINE.search(line) and not re.search(r"stepping failed", line, re.IGNORECASE):
            return False
    return False


def simulate(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    log(f"running {name}.sp")
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        lines = handle.read().splitlines()
    problems = [line.strip() for index, line in enumerate(lines)
                if ERROR_LINE.search(line) and not recovered(lines, index)]
    if result.returncode != 0 or problems:
        raise BlockError(f"{name}.sp failed (exit {result.returncode}): {' / '.join(problems[:5])}")


def read_raw(path):
    """Vectors of an ASCII raw file from ngspice's write, name to list."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as missing:
        raise BlockError(f"no raw file: {missing}")
    names, count, complex_data = [], 0, False
    for index, line in enumerate(lines):
        if line.startswith("Flags:"):
            complex_data = "complex" in line
        elif line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [lines[index + 1 + k].split()[1].lower() for k in range(count)]
        elif line.startswith("Values:"):
            tokens = [row.split()[-1] for row in lines[index + 1:] if row.strip()]
            break
    else:
        raise BlockError(f"{path} holds no values")
    if not names or len(tokens) % len(names):
        raise BlockError(f"{path}: {len(tokens)} values for {len(names)} vectors")
    data = {name: [] for name in names}
    for position, token in enumerate(tokens):
        if complex_data:
            real, imaginary = token.split(",")
            value = complex(float(real), float(imaginary))
        else:
            value = float(token)
        data[names[position % len(names)]].append(value)
    return data


def vector(data, name, path):
    if name not in data:
        raise BlockError(f"{path} lacks {name}")
    return data[name]


def interpolate(times, values, instant):
    for index in range(1, len(times)):
        if times[index] >= instant:
            share = (instant - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BlockError(f"the record ends before {instant * 1e9:.2f} ns")


def mean_and_sigma(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def check(name, values, limits=None):
    low, high = limits or RANGES[name]
    for value in values if isinstance(values, list) else [values]:
        if not math.isfinite(value) or not low <= value <= high:
            raise BlockError(f"{name} = {value:.6g} lies outside {low:.3g} .. {high:.3g}")


def array_figures(folder, subcircuits, vdd):
    cells, bits, units, unit_bits = probe_array(subcircuits)
    saves = sorted({name[2:-1] for group in cells + bits for name, _ in group} | {name[2:-1] for name in units})
    saves += [f"v(xref.tap{tap})" for tap in range(TAPS)]
    address = {f"A{bit}": "{vdd}" if ADDRESS >> bit & 1 else "0" for bit in range(6)}
    text = fill(os.path.join(ROOT, "benches", "model_blocks_array.sp.in"), {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ARRAY": array_instances(subcircuits),
        "C_OUT_P": f"{OUTSIDE_LOAD_F + wire_load('outp'):.6g}",
        "C_OUT_N": f"{OUTSIDE_LOAD_F + wire_load('outn'):.6g}",
        "ADDRESS": ADDRESS,
        "SAVES": "\n".join("save " + " ".join(saves[k:k + 6]) for k in range(0, len(saves), 6)),
        "FREQUENCY": f"{FREQUENCY_HZ:.6g}",
        "VDD": vdd,
        **address,
    })
    simulate(folder, "blocks_array", text)

    # Read the static currents and voltages
    path = os.path.join(folder, "static.raw")
    static = {name: values[0] for name, values in read_raw(path).items()}

    def value(name):
        return vector(static, name, path)

    def sum_of(group):
        return sum(sign * value(name) for name, sign in group)

    figures = {
        "msb_current_a": [sum_of(group) for group in cells],
        "fine_bit_current_a": [sum_of(group) for group in bits],
        "fine_unit_current_a": [value(name) for name in units],
    }
    for bit, current in enumerate(figures["fine_bit_current_a"]):
        own = sum(unit for unit, owner in zip(figures["fine_unit_current_a"], unit_bits) if owner == bit)
        if abs(current - own) > 1e-3 * own:
            raise BlockError(f"fine bit {bit} carries {current:.6g} A, its units {own:.6g} A")
    check("msb_current_a", figures["msb_current_a"])
    check("fine_unit_current_a", figures["fine_unit_current_a"])

    # Take the loads at half the array's current each
    supply = value("v(vdda)")
    for side in ("p", "n"):
        current = value(f"i(vload{side})")
        figures[f"load_{side}_ohm"] = (supply - value(f"v(out{side})")) / current
        check(f"load_{side}_ohm", figures[f"load_{side}_ohm"])

    # Check the taps that the trees select
    taps = [value(f"v(xref.tap{tap})") for tap in range(TAPS)]
    drops = [upper - lower for upper, lower in zip(taps, taps[1:])]
    if min(drops) <= 0 or taps[0] >= supply:
        raise BlockError("the string taps do not fall from VDDA")
    figures["tap_v"] = taps
    figures["replica_current_a"] = value("i(vstring)")
    check("replica_current_a", figures["replica_current_a"])
    selected = {}
    for line, tap in (("vrefn", ADDRESS), ("vrefp", TAPS - 1 - ADDRESS)):
        level = value(f"v({line})")
        if abs(level - taps[tap]) > 0.25 * min(drops):
            nearest = min(range(TAPS), key=lambda k: abs(taps[k] - level))
            raise BlockError(f"{line.upper()} takes tap {nearest} at address {ADDRESS}, tap {tap} expected")
        selected[f"{line}_v"] = level
        selected[f"{line}_tap"] = tap
    figures["reference_check"] = {"address": ADDRESS, **selected}
    log(f"static: IREF {value('v(iref)'):.4f} V, VBN {value('v(vbn)'):.4f} V, VCASN {value('v(vcasn)'):.4f} V, "
        f"MSB cell {sum(figures['msb_current_a']) / CELLS * 1e6:.3f} uA, "
        f"loads {figures['load_p_ohm']:.3f} and {figures['load_n_ohm']:.3f} ohm")

    # Compare each output's admittance with every cell on it and with none
    admittance = {}
    for steered in ("p", "n"):
        for side in ("p", "n"):
            path = os.path.join(folder, f"admittance_on_{steered}_at_{side}.raw")
            admittance[steered, side] = 1 / vector(read_raw(path), f"v(out{side})", path)[0]
    omega = 2 * math.pi * FREQUENCY_HZ
    delta_g, delta_c, c_load = [], [], []
    for side, other in (("p", "n"), ("n", "p")):
        on, off = admittance[side, side], admittance[other, side]
        delta_g.append((on.real - off.real) / TOTAL_LSB)
        delta_c.append((on.imag - off.imag) / omega / TOTAL_LSB)
        c_load.append(off.imag / omega)
    figures["delta_g_s"] = sum(delta_g) / 2
    figures["delta_c_f"] = sum(delta_c) / 2
    figures["c_load_f"] = sum(c_load) / 2
    figures["output_sides"] = {"delta_g_s": delta_g, "delta_c_f": delta_c, "c_load_f": c_load}
    figures["admittance_frequency_hz"] = FREQUENCY_HZ
    for name in ("delta_g_s", "delta_c_f", "c_load_f"):
        check(name, figures["output_sides"][name])
    log(f"admittance: {figures['delta_c_f'] * 1e18:.2f} aF and {figures['delta_g_s'] * 1e9:.3f} nS per LSB, "
        f"{figures['c_load_f'] * 1e12:.4f} pF with no cell on")
    return figures


def sense_figures(folder, array):
    reference_p, reference_n = array["tap_v"][TAPS - 1 - ADDRESS], array["tap_v"][ADDRESS]
    half = SAMPLE_LEVEL_V / 2
    text = fill(os.path.join(ROOT, "benches", "model_blocks_sense.sp.in"), {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "DAC_P1": f"{reference_p - half:.6f}",
        "DAC_N1": f"{reference_n + half:.6f}",
        "DAC_P2": f"{reference_p + half:.6f}",
        "DAC_N2": f"{reference_n - half:.6f}",
        "R_LOAD_P": f"{array['load_p_ohm']:.4f}",
        "R_LOAD_N": f"{array['load_n_ohm']:.4f}",
        "C_LOAD_P": f"{array['output_sides']['c_load_f'][0]:.6g}",
        "C_LOAD_N": f"{array['output_sides']['c_load_f'][1]:.6g}",
        "REF_P": f"{reference_p:.6f}",
        "REF_N": f"{reference_n:.6f}",
        "NOISE_START": f"{NOISE_BAND_HZ[0]:.6g}",
        "NOISE_STOP": f"{NOISE_BAND_HZ[1]:.6g}",
    })
    simulate(folder, "blocks_sense", text)
    figures = {}

    # Find the preamplifier's threshold, CMPN above CMPP
    path = os.path.join(folder, "sweep.raw")
    sweep = read_raw(path)
    inputs = [n - p for p, n in zip(vector(sweep, "v(cmpp)", path), vector(sweep, "v(cmpn)", path))]
    outputs = [p - n for p, n in zip(vector(sweep, "v(xcomp.s2p)", path), vector(sweep, "v(xcomp.s2n)", path))]
    crossings = [k for k in range(1, len(outputs)) if (outputs[k - 1] > 0) != (outputs[k] > 0)]
    if len(crossings) != 1:
        raise BlockError(f"the preamplifier output crosses zero {len(crossings)} times in the sweep")
    k = crossings[0]
    slope = (outputs[k] - outputs[k - 1]) / (inputs[k] - inputs[k - 1])
    figures["comp_offset_v"] = inputs[k - 1] - outputs[k - 1] / slope
    figures["comp_offset_definition"] = "V(CMPN) - V(CMPP) at which the preamplifier output is zero"
    figures["preamp_gain"] = -slope
    check("comp_offset_v", figures["comp_offset_v"])
    check("preamp_gain", figures["preamp_gain"])

    # Refer the preamplifier's noise to its input by the gain at low frequency
    path = os.path.join(folder, "noise_density.raw")
    density = read_raw(path)
    low_gain = abs(vector(density, "onoise_spectrum", path)[0]) / abs(vector(density, "inoise_spectrum", path)[0])
    if abs(low_gain / figures["preamp_gain"] - 1) > 0.1:
        raise BlockError(f"noise gain {low_gain:.3f} differs from the swept gain {figures['preamp_gain']:.3f}")
    path = os.path.join(folder, "noise_total.raw")
    preamp_noise = abs(vector(read_raw(path), "v(onoise_total)", path)[0]) / low_gain

    # Take the gain of the sample-and-hold from the two samples
    path = os.path.join(folder, "hold.raw")
    hold = read_raw(path)
    time = vector(hold, "time", path)
    difference = [p - n for p, n in zip(vector(hold, "v(cmpp)", path), vector(hold, "v(cmpn)", path))]
    first, second = (interpolate(time, difference, instant) for instant in READ_TIMES)
    figures["sh_gain"] = (first - second) / (2 * SAMPLE_LEVEL_V)
    check("sh_gain", figures["sh_gain"])

    # Add the sampled noise of the hold capacitors
    # Each top plate holds kT over its whole capacitance, which is the hold
    # capacitor divided by the gain of the sample-and-hold.
    with open(os.path.join(folder, "hold_caps.txt")) as handle:
        caps = [float(value) for value in re.findall(r"capacitance\]\s*=\s*(\S+)", handle.read())]
    if len(caps) != 2:
        raise BlockError("hold_caps.txt lacks the two hold capacitances")
    hold_cap = sum(caps) / 2
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    sampled_noise = math.sqrt(2 * BOLTZMANN * kelvin * figures["sh_gain"] / hold_cap)
    figures["comp_noise_v"] = math.hypot(preamp_noise, sampled_noise)
    figures["noise_is_estimate"] = True
    figures["comp_noise_parts_v"] = {"preamplifier": preamp_noise, "hold_capacitors": sampled_noise}
    figures["noise_band_hz"] = list(NOISE_BAND_HZ)
    figures["hold_capacitance_f"] = hold_cap
    check("comp_noise_v", figures["comp_noise_v"])
    log(f"sense: S/H gain {figures['sh_gain']:.4f}, offset {figures['comp_offset_v'] * 1e3:.4f} mV, "
        f"noise {figures['comp_noise_v'] * 1e3:.4f} mV")
    return figures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    log(f"corner {corner}, seed {seed or 'none'}")

    # Run ngspice in the mode that signoff gives its own decks
    # Without signoff's .spiceinit ngspice leaves the HSPICE compatibility mode
    # off, which draws other mismatch for the same seed.
    init_folder = os.environ.get("SPICE_USERINIT_DIR", "")
    if not os.path.isfile(os.path.join(init_folder, ".spiceinit")):
        raise BlockError("no .spiceinit in SPICE_USERINIT_DIR; run the bench from signoff")

    # Find every block in the netlist that signoff gives
    subcircuits = read_subcircuits(os.environ["SIGNOFF_NETLIST"])
    missing = [block for block in BLOCKS if block not in subcircuits]
    if missing:
        raise BlockError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}; list them in the bench's cell")

    figures = {"corner": corner, "seed": int(seed) if seed else None,
               "vdd_v": vdd, "temp_c": float(os.environ["SIGNOFF_TEMP"])}
    figures.update(array_figures(folder, subcircuits, vdd))
    figures.update(sense_figures(folder, figures))
    figures["cpu_s"] = cpu_seconds()
    with open(os.path.join(folder, "blocks.json"), "w") as handle:
        json.dump(figures, handle, indent=1)
    log(f"wrote {os.path.join(folder, 'blocks.json')}")

    # Report the figures
    msb_mean, msb_sigma = mean_and_sigma(figures["msb_current_a"])
    unit_mean, unit_sigma = mean_and_sigma(figures["fine_unit_current_a"])
    print(f"msb_current_mean_ua = {msb_mean * 1e6:.4f}")
    print(f"msb_current_sigma_pct = {100 * msb_sigma / msb_mean:.4f}")
    print(f"fine_unit_mean_ua = {unit_mean * 1e6:.5f}")
    print(f"fine_unit_sigma_pct = {100 * unit_sigma / unit_mean:.4f}")
    print(f"load_p_ohm = {figures['load_p_ohm']:.4f}")
    print(f"load_n_ohm = {figures['load_n_ohm']:.4f}")
    print(f"replica_current_ua = {figures['replica_current_a'] * 1e6:.4f}")
    print(f"delta_c_af = {figures['delta_c_f'] * 1e18:.4f}")
    print(f"delta_g_ns = {figures['delta_g_s'] * 1e9:.5f}")
    print(f"c_load_pf = {figures['c_load_f'] * 1e12:.5f}")
    print(f"sh_gain = {figures['sh_gain']:.5f}")
    print(f"comp_offset_mv = {figures['comp_offset_v'] * 1e3:.5f}")
    print(f"comp_noise_mv = {figures['comp_noise_v'] * 1e3:.5f}")
    print(f"blocks_cpu_s = {figures['cpu_s']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BlockError as failure:
        log(f"failed: {failure}")
        sys.exit(1)
