"""Logic pin decoding tests"""

import numpy as np
import pytest

import logic_pins

PERIOD = 5e-9


def clock_record(periods=10, rise=2.5e-9):
    time = np.linspace(0, periods * PERIOD, periods * 500 + 1)
    clock = np.where(((time - rise) % PERIOD) < PERIOD / 2, 1.8, 0.0)
    clock[time < rise] = 0.0
    return time, clock


def code_record(time, codes):
    """Bits of a code sequence that changes on multiples of the period."""
    index = np.minimum((time // PERIOD).astype(int), len(codes) - 1)
    values = np.asarray(codes)[index]
    return [1.8 * ((values >> bit) & 1) for bit in range(10)]


# Clock edges

def test_clock_edges_find_period_and_count():
    time, clock = clock_record()
    edges, period = logic_pins.clock_edges(time, clock, 0.9)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert edges.size == 10
    assert edges[0] == pytest.approx(2.5e-9, abs=20e-12)


def test_clock_edges_refuse_an_uneven_clock():
    time, clock = clock_record()
    clock[(time > 20e-9) & (time < 21e-9)] = 1.8
    with pytest.raises(ValueError):
        logic_pins.clock_edges(time, clock, 0.9)


def test_clock_edges_refuse_a_stopped_clock():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(ValueError):
        logic_pins.clock_edges(time, np.zeros_like(time), 0.9)


# Codes

def test_codes_read_a_known_sequence_in_either_order():
    sequence = [0, 1023, 512, 64, 960, 1, 513, 8, 1016, 0]
    time, clock = clock_record()
    edges, period = logic_pins.clock_edges(time, clock, 0.9)
    for codes in (sequence, sequence[::-1]):
        bits = code_record(time, codes)
        read = logic_pins.codes_at(time, bits, edges - period / 4, 0.9)
        assert read.tolist() == codes


def test_codes_weigh_bit_zero_least():
    time, _ = clock_record()
    bits = code_record(time, [1] * 10)
    assert logic_pins.codes_at(time, bits, [10e-9], 0.9).tolist() == [1]
    assert logic_pins.codes_at(time, bits[::-1], [10e-9], 0.9).tolist() == [512]


def test_levels_refuse_instants_outside_the_record():
    time, clock = clock_record()
    with pytest.raises(ValueError):
        logic_pins.levels_at(time, clock, [time[-1] + 1e-9], 0.9)


def test_levels_refuse_a_garbled_record():
    time, clock = clock_record()
    clock[100] = np.nan
    with pytest.raises(ValueError):
        logic_pins.levels_at(time, clock, [10e-9], 0.9)


# Applied inputs

def test_applied_inputs_read_codes_and_reset_at_each_edge():
    sequence = [0, 0, 512, 64, 960, 1, 513, 8, 1016, 0]
    time, clock = clock_record()
    bits = code_record(time, sequence)
    rst_n = np.where(time > 4e-9, 1.8, 0.0)
    edges, period, codes, running = logic_pins.applied_inputs(time, clock, bits, rst_n, 0.9)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert codes.tolist() == sequence
    assert running.tolist() == [False] + [True] * 9


def test_applied_inputs_leave_out_an_edge_too_early_to_read():
    time, clock = clock_record(rise=1e-9)
    bits = code_record(time, list(range(10)))
    edges, _, codes, running = logic_pins.applied_inputs(time, clock, bits, np.full_like(time, 1.8), 0.9)
    assert edges.size == 9
    assert edges[0] == pytest.approx(6e-9, abs=20e-12)
    # The edge at 6 ns reads the code of the first period, a quarter period ahead
    assert codes.tolist() == list(range(9))
    assert running.all()
