"""Behavioural model of the DAC core

Equations from A. Fenaroli, "Techniques for High Speed and Low Power
Digital-to-Analog Converters", doctoral dissertation, Politecnico di Milano,
2014, chapter 3. Currents count the side each cell is steered to; OUTN
carries the thermometer cells and the fine bits that are 1.
"""

from dataclasses import dataclass, field

import numpy as np

MSB_CELLS = 15
FINE_BITS = 7
LINES = MSB_CELLS + FINE_BITS
FINE_IDLE = 32
OVERSAMPLING = 16
PERIOD_S = 5e-9
# Sample-and-hold capacitor a side, cap_mim_m3_1 of 10 x 10 um at 2 fF/um2
HOLD_CAPACITANCE_F = 200e-15


@dataclass
class Parameters:
    msb_current_a: np.ndarray
    fine_bit_current_a: np.ndarray
    load_p_ohm: float
    load_n_ohm: float
    delta_g_s: float
    delta_c_f: float
    c_load_f: float
    tap_v: np.ndarray
    sh_gain: float
    comp_offset_v: float
    comp_noise_v: float
    rise_charge_c: np.ndarray = None
    fall_charge_c: np.ndarray = None
    lsb_current_a: float = field(init=False)

    def __post_init__(self):
        self.msb_current_a = np.asarray(self.msb_current_a, dtype=float)
        self.fine_bit_current_a = np.asarray(self.fine_bit_current_a, dtype=float)
        self.tap_v = np.asarray(self.tap_v, dtype=float)
        if self.msb_current_a.shape != (MSB_CELLS,) or self.fine_bit_current_a.shape != (FINE_BITS,):
            raise ValueError("15 MSB cell currents and 7 fine bit currents expected")
        if self.tap_v.shape != (65,):
            raise ValueError("65 tap voltages expected")
        values = np.concatenate([self.msb_current_a, self.fine_bit_current_a, self.tap_v,
                                 [self.load_p_ohm, self.load_n_ohm, self.c_load_f, self.sh_gain]])
        if not np.all(np.isfinite(values)) or np.any(values[:-4 - 65] <= 0):
            raise ValueError("a cell current is missing, negative or not finite")
        self.lsb_current_a = (self.msb_current_a.sum() + self.fine_bit_current_a.sum()) / (MSB_CELLS * 64 + 127)

        # Take no dynamic mismatch unless the block simulations gave it
        for name in ("rise_charge_c", "fall_charge_c"):
            charge = np.zeros(LINES) if getattr(self, name) is None else np.asarray(getattr(self, name), dtype=float)
            if charge.shape != (LINES,) or not np.all(np.isfinite(charge)):
                raise ValueError(f"{name} needs {LINES} finite charges, T0..T14 then F0..F6")
            setattr(self, name, charge)

    @classmethod
    def from_blocks(cls, blocks):
        names = ["msb_current_a", "fine_bit_current_a", "load_p_ohm", "load_n_ohm", "delta_g_s",
                 "delta_c_f", "c_load_f", "tap_v", "sh_gain", "comp_offset_v", "comp_noise_v"]
        missing = [name for name in names if name not in blocks]
        if missing:
            raise ValueError(f"block parameters missing: {', '.join(missing)}")
        optional = [name for name in ("rise_charge_c", "fall_charge_c") if name in blocks]
        return cls(**{name: blocks[name] for name in names + optional})


def fine_bit_table(fine_bit_current_a):
    """Current of every fine code 0..127, bit b carrying 2^b units."""
    codes = np.arange(128)
    bits = (codes[:, None] >> np.arange(FINE_BITS)) & 1
    return bits @ np.asarray(fine_bit_current_a)


def static_currents(parameters, levels, fine_codes):
    """Static current on each side, eq. 3.2 with measured cell gains (eq. 3.1)."""
    msb_on = np.concatenate([[0.0], np.cumsum(parameters.msb_current_a)])
    fine_on = fine_bit_table(parameters.fine_bit_current_a)
    total = parameters.msb_current_a.sum() + parameters.fine_bit_current_a.sum()
    current_n = msb_on[np.asarray(levels)] + fine_on[np.asarray(fine_codes)]
    return total - current_n, current_n


def output_conductance(parameters, load_ohm, current_a):
    """Side conductance G_L plus Delta G for each LSB steered there, eq. 3.11."""
    return 1.0 / load_ohm + parameters.delta_g_s * np.asarray(current_a) / parameters.lsb_current_a


def output_capacitance(parameters, current_a):
    """Side capacitance C_L plus Delta C for each LSB steered there, eq. 3.12."""
    return parameters.c_load_f + parameters.delta_c_f * np.asarray(current_a) / parameters.lsb_current_a


def static_output(parameters, levels, fine_codes):
    """Settled differential output V(OUTP) - V(OUTN), eq. 3.2 through eq. 3.11."""
    current_p, current_n = static_currents(parameters, levels, fine_codes)
    drop_p = current_p / output_conductance(parameters, parameters.load_p_ohm, current_p)
    drop_n = current_n / output_conductance(parameters, parameters.load_n_ohm, current_n)
    return drop_n - drop_p


def reference_output(parameters, address):
    """Reference VREFP - VREFN, VREFN on tap g and VREFP on tap 64 - g."""
    address = np.asarray(address)
    return parameters.tap_v[64 - address] - parameters.tap_v[address]


def split_code(codes, corrections):
    """Thermometer level and fine code of each code and correction."""
    codes = np.asarray(codes)
    levels = codes >> 6
    fine_codes = (codes & 63) + FINE_IDLE - np.asarray(corrections)
    if np.any(fine_codes < 0) or np.any(fine_codes > 127):
        raise ValueError("a correction drives the fine code out of 0..127")
    return levels, fine_codes


def switched_lsb(levels, fine_codes):
    """LSB units steered to OUTN and to OUTP at each transition, eq. 3.4."""
    levels = np.asarray(levels)
    fine_codes = np.asarray(fine_codes)
    previous_levels = np.concatenate([levels[:1], levels[:-1]])
    previous_fine = np.concatenate([fine_codes[:1], fine_codes[:-1]])
    weights = 1 << np.arange(FINE_BITS)
    fine_now = (fine_codes[:, None] >> np.arange(FINE_BITS)) & 1
    fine_before = (previous_fine[:, None] >> np.arange(FINE_BITS)) & 1
    to_n = 64 * np.maximum(levels - previous_levels, 0) + ((fine_now & ~fine_before & 1) @ weights)
    to_p = 64 * np.maximum(previous_levels - levels, 0) + ((fine_before & ~fine_now & 1) @ weights)
    return to_n, to_p


def line_states(levels, fine_codes):
    """Control signal d_i|diff of every line, +1 when steered to OUTN and -1 to OUTP.

    Columns are T0..T14 then F0..F6, one row per period.
    """
    levels = np.asarray(levels)
    fine_codes = np.asarray(fine_codes)
    thermometer = np.arange(MSB_CELLS) < levels[:, None]
    fine = (fine_codes[:, None] >> np.arange(FINE_BITS)) & 1
    return 2 * np.hstack([thermometer, fine]).astype(int) - 1


def control_differences(levels, fine_codes):
    """Differentiation signal Delta d_i|diff[k] of every line, eq. 3.4.

    The first period has no predecessor and counts as no transition.
    """
    states = line_states(levels, fine_codes)
    return np.diff(states, axis=0, prepend=states[:1])


def dynamic_gains(parameters):
    """Normalised dynamic gains of every line for a rise and a fall, eqs. 3.5 and 3.7.

    G_dyn,i = G_ideal,i eps_dyn,i with eps_dyn,i = Q_dyn,i / Q_ideal,i and
    Q_ideal,i = G_ideal,i I T_S, so G_dyn,i = Q_dyn,i / (I T_S). A fall's gain
    is signed as eq. 3.6 applies it, so that equal gains give eq. 3.6 itself.
    """
    lsb_charge = parameters.lsb_current_a * PERIOD_S
    return parameters.rise_charge_c / lsb_charge, -parameters.fall_charge_c / lsb_charge


def dynamic_charge(parameters, levels, fine_codes):
    """Differential charge error of each period's transitions, eq. 3.6 with a rise and a fall gain per line.

    Eq. 3.6 gives a cell one dynamic gain, so its charge is odd in Delta d.
    Here each line has one gain for a rise (Delta d = +2, steered to OUTN) and
    one for a fall (Delta d = -2). Equal gains give eq. 3.6, which still makes
    even harmonics where lines that switch at mirrored codes have unequal
    gains. Opposite gains give a charge of the same sign both ways, as from a
    switch pair whose crossing point is off the middle. Such a charge follows
    |Delta d|, whose even harmonics add up over the lines even where every
    line has the same gain.

    The charge counts as drawn from OUTN less that drawn from OUTP, the sense
    in which it raises V(OUTP) - V(OUTN), beyond an ideal step at the period start.
    """
    rise_gain, fall_gain = dynamic_gains(parameters)
    differences = control_differences(levels, fine_codes)
    lsb_charge = parameters.lsb_current_a * PERIOD_S
    return 0.5 * lsb_charge * (np.maximum(differences, 0) @ rise_gain + np.minimum(differences, 0) @ fall_gain)


def hold_kicks(settled_p, settled_n):
    """Charge that each side gives up to the track that starts in every period.

    A track connects a bottom plate at V0 to its output while the top plate
    is held at VDDA, so the output gives up C (V - V0). The sample-and-hold's
    capacitors track one period in four and its dummies each of the other
    three, all from bottom plates shorted to their pair's common mode, which
    lies within half an LSB of the output's. Each side therefore gives up
    C (V - V_cm) every period, a share of its own level: a gain.
    """
    common = 0.5 * (settled_p + settled_n)
    return HOLD_CAPACITANCE_F * (common - settled_p), HOLD_CAPACITANCE_F * (common - settled_n)


def side_transients(parameters, levels, fine_codes, hold=False):
    """Settled drop, drop at each period start and settling rate of each side, eqs. 3.8 to 3.12.

    Each side is a first-order network whose conductance and capacitance
    follow the code (eqs. 3.10 to 3.12). A cell that changes side carries
    its switched capacitance Delta C to the new side, which injects the
    charge Delta C times the voltage between the sides (eqs. 3.8 and 3.9).
    The dynamic charge of the transitions (eq. 3.6) goes half to each side.
    With hold, each period's track of the sample-and-hold or its dummy takes
    its charge (hold_kicks) at the start of the period. Drops are taken from
    VDDA.
    """
    current_p, current_n = static_currents(parameters, levels, fine_codes)
    conductance_p = output_conductance(parameters, parameters.load_p_ohm, current_p)
    conductance_n = output_conductance(parameters, parameters.load_n_ohm, current_n)
    capacitance_p = output_capacitance(parameters, current_p)
    capacitance_n = output_capacitance(parameters, current_n)
    to_n, to_p = switched_lsb(levels, fine_codes)
    settled_p = current_p / conductance_p
    settled_n = current_n / conductance_n
    rate_p = conductance_p / capacitance_p
    rate_n = conductance_n / capacitance_n
    decay_p = np.exp(-PERIOD_S * rate_p)
    decay_n = np.exp(-PERIOD_S * rate_n)
    if np.any(parameters.rise_charge_c) or np.any(parameters.fall_charge_c):
        charge = dynamic_charge(parameters, levels, fine_codes)
    else:
        charge = np.zeros(len(current_p))
    kick_p = 0.5 * charge / capacitance_p
    kick_n = 0.5 * charge / capacitance_n
    if hold:
        hold_p, hold_n = hold_kicks(settled_p, settled_n)
        # The loop below lowers drop_p by kick_p and raises drop_n by kick_n
        kick_p = kick_p - hold_p / capacitance_p
        kick_n = kick_n + hold_n / capacitance_n

    # Step each period from the drops at its start
    periods = len(current_p)
    start_p = np.empty(periods)
    start_n = np.empty(periods)
    drop_p = settled_p[0]
    drop_n = settled_n[0]
    charge_per_volt = parameters.delta_c_f
    for k in range(periods):
        between = drop_p - drop_n
        drop_n += charge_per_volt * to_n[k] * between / capacitance_n[k] + kick_n[k]
        drop_p -= charge_per_volt * to_p[k] * between / capacitance_p[k] + kick_p[k]
        start_p[k] = drop_p
        start_n[k] = drop_n
        drop_p = settled_p[k] + (drop_p - settled_p[k]) * decay_p[k]
        drop_n = settled_n[k] + (drop_n - settled_n[k]) * decay_n[k]
    return (settled_p, start_p, rate_p), (settled_n, start_n, rate_n)


def output_waveform(parameters, levels, fine_codes, oversampling=OVERSAMPLING):
    """Differential output on an oversampled grid, eqs. 3.8 to 3.12.

    Within a period the response is the exact exponential of the step.
    Returns an array of periods by oversampled points, each point at the end
    of its step.
    """
    step = PERIOD_S / oversampling
    points = np.arange(1, oversampling + 1)
    waves = []
    for settled, start, rate in side_transients(parameters, levels, fine_codes):
        decay = np.exp(-step * rate)
        waves.append(settled[:, None] + (start - settled)[:, None] * decay[:, None] ** points)
    return waves[1] - waves[0]


def period_mean_output(parameters, levels, fine_codes, hold=False):
    """Differential output averaged over each period in closed form.

    The grid of output_waveform samples each step at its end, so it counts
    little of a charge that settles within one step. Here each side's
    exponential is integrated exactly. With hold, every period carries a
    track of the sample-and-hold or its dummy.
    """
    means = []
    for settled, start, rate in side_transients(parameters, levels, fine_codes, hold):
        share = -np.expm1(-PERIOD_S * rate) / (PERIOD_S * rate)
        means.append(settled + (start - settled) * share)
    return means[1] - means[0]


def period_means(waveform):
    """Mean output over each period."""
    return np.asarray(waveform).mean(axis=1)
