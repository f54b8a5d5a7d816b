"""Logic-side pins of the whole-circuit benches"""

import numpy as np

import measure


def levels_at(time, value, instants, threshold):
    """Logic level of a waveform at each instant, True above threshold."""
    time, value = measure._check_record(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("an instant lies outside the record")
    return np.interp(instants, time, value) > threshold


def clock_edges(time, clock, threshold):
    """Rising clock edges and the period between them."""
    edges = measure.rising_edges(time, clock, threshold)
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising clock edges")
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges) - period) > 0.01 * period):
        raise ValueError("the clock's period is not steady")
    return edges, period


def codes_at(time, bits, instants, threshold):
    """Input code at each instant from its bits, least significant first."""
    codes = np.zeros(np.size(instants), dtype=int)
    for weight, bit in enumerate(bits):
        codes += levels_at(time, bit, instants, threshold).astype(int) << weight
    return codes


def applied_inputs(time, clock, bits, rst_n, threshold):
    """Rising clock edges, the period, and the code and the reset pin's level
    that each edge registers, read a quarter period ahead of it. An edge too
    close to the start of the record to be read that way is left out."""
    edges, period = clock_edges(time, clock, threshold)
    instants = edges - period / 4
    edges, instants = edges[instants > time[0]], instants[instants > time[0]]
    running = levels_at(time, rst_n, instants, threshold)
    return edges, period, codes_at(time, bits, instants, threshold), running
