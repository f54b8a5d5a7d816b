"""Bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

import measure

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import agreement_charges  # noqa: E402


# Settling of a known exponential

def test_settling_time_of_exponential():
    time = np.linspace(0, 40e-9, 40001)
    start = 5e-9
    tau = 100e-12
    value = np.where(time < start, 0.0, 0.4 * (1 - np.exp(-(time - start) / tau)))
    tolerance = 0.4 * 1e-3
    expected = tau * np.log(1 / 1e-3)
    assert measure.settling_time(time, value, start, tolerance) == pytest.approx(expected, rel=0.01)


def test_settling_counts_from_the_given_edge():
    time = np.linspace(0, 40e-9, 40001)
    value = np.where(time < 10e-9, 0.0, 1 - np.exp(-(time - 10e-9) / 200e-12))
    early = measure.settling_time(time, value, 9e-9, 1e-3)
    late = measure.settling_time(time, value, 10e-9, 1e-3)
    assert early - late == pytest.approx(1e-9, rel=1e-3)


def test_settling_sees_a_late_glitch():
    time = np.linspace(0, 40e-9, 40001)
    value = np.ones_like(time)
    value[time < 2e-9] = 0
    value[(time > 20e-9) & (time < 20.5e-9)] += 0.01
    assert measure.settling_time(time, value, 0, 1e-3) == pytest.approx(20.5e-9, abs=2e-12)


def test_settling_of_falling_step_matches_rising():
    time = np.linspace(0, 20e-9, 20001)
    rise = 1 - np.exp(-time / 150e-12)
    assert measure.settling_time(time, -rise, 0, 1e-4) == pytest.approx(
        measure.settling_time(time, rise, 0, 1e-4))


def test_settling_refuses_an_unsettled_record():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        measure.settling_time(time, time * 1e8, 0, 1e-3)


def test_settling_refuses_garbled_records():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.settling_time(time, np.ones(50), 0, 1e-3)
    with pytest.raises(ValueError):
        measure.settling_time(time, np.full(101, np.nan), 0, 1e-3)
    with pytest.raises(ValueError):
        measure.settling_time(time[::-1], np.ones(101), 0, 1e-3)


# Ramp linearity

def test_ramp_of_a_perfect_dac_has_no_error():
    levels = 0.391e-3 * 8 * np.arange(128) - 0.2
    inl, dnl = measure.ramp_linearity(levels, 8)
    assert measure.worst(inl) < 1e-9
    assert measure.worst(dnl) < 1e-9


def test_ramp_finds_a_known_bow():
    codes = 8 * np.arange(128)
    lsb = 0.391e-3
    bow = 0.8 * np.sin(np.pi * codes / codes[-1])
    inl, dnl = measure.ramp_linearity(lsb * (codes + bow), 8)
    assert measure.worst(inl) == pytest.approx(0.8, rel=0.01)
    assert inl[64] > 0


def test_ramp_finds_a_known_step_error():
    codes = 8 * np.arange(128).astype(float)
    codes[64:] += 0.6
    inl, dnl = measure.ramp_linearity(codes, 8)
    step = 8 + 0.6 / 127
    expected = (8.6 - step) / (step / 8)
    assert dnl[63] == pytest.approx(expected, rel=1e-9)
    assert measure.worst(dnl) == pytest.approx(expected, rel=1e-9)
    assert dnl[62] < 0


def test_falling_ramp_reads_like_rising():
    codes = 8 * np.arange(128).astype(float)
    codes[40] += 0.3
    inl_up, dnl_up = measure.ramp_linearity(codes, 8)
    inl_down, dnl_down = measure.ramp_linearity(-codes, 8)
    assert np.allclose(inl_up, inl_down)
    assert np.allclose(dnl_up, dnl_down)


def test_ramp_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.ramp_linearity([1.0, 1.0, 1.0], 8)
    with pytest.raises(ValueError):
        measure.ramp_linearity([0.0, np.nan, 2.0], 8)
    with pytest.raises(ValueError):
        measure.ramp_linearity([0.0, 1.0], 8)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert measure.worst([0.2, -0.7, 0.5]) == 0.7
    assert measure.worst([0.5, -0.7, 0.2][::-1]) == 0.7
    assert measure.worst([-0.1, 0.9]) == 0.9
    assert measure.worst([0.9, -0.1]) == 0.9
    with pytest.raises(ValueError):
        measure.worst([])


# Sampled levels and power

def test_sample_levels_average_the_window_before_each_instant():
    time = np.linspace(0, 10e-9, 10001)
    value = np.floor(time / 1e-9)
    levels = measure.sample_levels(time, value, [0.9e-9, 4.9e-9, 8.9e-9], 0.5e-9)
    assert np.allclose(levels, [0, 4, 8], atol=1e-3)


def test_average_power_of_a_known_load():
    time = np.linspace(0, 100e-9, 1001)
    # A 1.8 V supply delivering 2 mA, then 4 mA
    current = np.where(time < 50e-9, -2e-3, -4e-3)
    power = measure.average_power(time, current, 1.8, 0, 100e-9)
    assert power == pytest.approx(1.8 * 3e-3, rel=1e-3)
    assert measure.average_power(time, current, 1.8, 60e-9, 100e-9) == pytest.approx(7.2e-3)


def test_average_refuses_a_window_outside_the_record():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.average(time, np.ones(11), 0, 2e-9)


# Trim search


# Waveform files

def test_read_wrdata_pairs_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n2e-9 5 2e-9 6\n")
    time, (first, second) = measure.read_wrdata(path)
    assert np.allclose(time, [0, 1e-9, 2e-9])
    assert np.allclose(first, [1, 3, 5])
    assert np.allclose(second, [2, 4, 6])


@pytest.mark.parametrize("text", [
    "",
    "0 1\n",
    "0 1 0 2\n1e-9 x 1e-9 4\n",
    "0 1 0 2\n1e-9 3\n",
    "0 1 0 2\n1e-9 3 2e-9 4\n",
    "0 1\n0 2\n",
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.txt")


# Clock edges

def test_rising_edges_of_a_known_clock():
    time = np.linspace(0, 20e-9, 20001)
    clock = 1.8 * (np.sin(2 * np.pi * time / 5e-9) > 0)
    clock = np.convolve(clock, np.ones(21) / 21, mode="same")
    edges = measure.rising_edges(time, clock, 0.9)
    assert np.allclose(edges[1:], [5e-9, 10e-9, 15e-9], atol=2e-12)


def test_rising_edges_ignore_falling_edges():
    time = np.linspace(0, 4, 401)
    falling = np.where(time < 2, 1.0, 0.0)
    assert measure.rising_edges(time, falling, 0.5).size == 0
    assert measure.rising_edges(time, 1 - falling, 0.5) == pytest.approx([1.995])


# Sampled settling

def test_sampled_settling_finds_the_first_sample_of_the_final_run():
    instants = np.arange(100) * 5e-9
    levels = 1 - np.exp(-instants / 40e-9)
    levels[60] += 0.01
    found = measure.sampled_settling(instants, levels, 0, 1e-3)
    assert found == pytest.approx(instants[61])


def test_sampled_settling_counts_from_start():
    instants = np.arange(200) * 5e-9
    levels = np.where(instants < 300e-9, 0.0, 1.0)
    assert measure.sampled_settling(instants, levels, 100e-9, 1e-3) == pytest.approx(200e-9)
    assert measure.sampled_settling(instants, -levels, 100e-9, 1e-3) == pytest.approx(200e-9)


def test_sampled_settling_refuses_unsettled_or_short_records():
    instants = np.arange(100) * 5e-9
    with pytest.raises(ValueError):
        measure.sampled_settling(instants, instants * 1e6, 0, 1e-3)
    with pytest.raises(ValueError):
        measure.sampled_settling(instants[:5], np.ones(5), 0, 1e-3)


# Switching instants

def test_crossing_instant_of_a_known_ramp():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    value = np.array([0.0, 0.0, 1.0, 3.0, 3.0])
    # Half way from 0 to 3 is 1.5, a quarter of the way from 2 ns to 3 ns
    assert measure.crossing_instant(time, value, 0, 4e-9, 0.0, 3.0) == pytest.approx(2.25e-9, abs=1e-18)


def test_crossing_instant_reads_both_directions():
    time = np.linspace(0, 10e-9, 10001)
    rise = 100e-6 * np.clip((time - 2e-9) / 0.4e-9, 0, 1)
    fall = -rise
    assert measure.crossing_instant(time, rise, 0, 10e-9, 0, 100e-6) == pytest.approx(2.2e-9, abs=1e-14)
    assert measure.crossing_instant(time, fall, 0, 10e-9, 0, -100e-6) == pytest.approx(2.2e-9, abs=1e-14)
    late = 100e-6 - 200e-6 * np.clip((time - 3e-9) / 0.4e-9, 0, 1)
    assert measure.crossing_instant(time, late, 0, 10e-9, 100e-6, -100e-6) == pytest.approx(3.2e-9, abs=1e-14)


def test_crossing_instant_counts_from_the_window_start():
    time = np.linspace(0, 10e-9, 10001)
    pulse = np.where((time > 2e-9) & (time < 6e-9), 1.0, 0.0)
    assert measure.crossing_instant(time, pulse, 0, 10e-9, 0, 1) == pytest.approx(2e-9, abs=2e-12)
    assert measure.crossing_instant(time, pulse, 4e-9, 10e-9, 1, 0) == pytest.approx(6e-9, abs=2e-12)


def test_crossing_instant_refuses_a_waveform_that_never_crosses():
    time = np.linspace(0, 10e-9, 101)
    stuck = np.full(101, 0.4)
    with pytest.raises(ValueError):
        measure.crossing_instant(time, stuck, 0, 10e-9, 0, 1)
    # A move the wrong way is no crossing
    with pytest.raises(ValueError):
        measure.crossing_instant(time, 1 - time / 10e-9, 0, 10e-9, 0, 1)


def test_crossing_instant_refuses_garbled_input():
    time = np.linspace(0, 10e-9, 101)
    ramp = time / 10e-9
    with pytest.raises(ValueError):
        measure.crossing_instant(time, ramp, 0, 10e-9, 0.5, 0.5)
    with pytest.raises(ValueError):
        measure.crossing_instant(time, ramp, 0, 20e-9, 0, 1)
    with pytest.raises(ValueError):
        measure.crossing_instant(time, np.full(101, np.nan), 0, 10e-9, 0, 1)
    with pytest.raises(ValueError):
        measure.crossing_instant(time, ramp[:50], 0, 10e-9, 0, 1)


# Switching instants of the charge deck's lines

EDGES = np.array([5e-9, 10e-9, 15e-9])
LINE_LEVEL = 200e-6


def line_current(rise_delay, fall_delay, states):
    """A line's differential current for its states, each edge moving it after its own delay."""
    time = np.arange(0, 30e-9, 1e-12)
    current = np.full(time.size, LINE_LEVEL if states[0] else -LINE_LEVEL)
    for state, edge in zip(states[1:], EDGES[1:]):
        delay = rise_delay if state else fall_delay
        current[time >= edge + delay] = LINE_LEVEL if state else -LINE_LEVEL
    levels = np.array([LINE_LEVEL if state else -LINE_LEVEL for state in states])
    return time, current, levels


def test_line_instants_tell_rise_from_fall_in_either_order():
    print("checking rise 1.10 ns, fall 1.25 ns and then rise 1.30 ns, fall 1.05 ns")
    for states, rise_delay, fall_delay in (([0, 1, 0], 1.10e-9, 1.25e-9), ([1, 0, 1], 1.30e-9, 1.05e-9)):
        time, current, levels = line_current(rise_delay, fall_delay, states)
        rise, fall = agreement_charges.line_instants(time, current, states, EDGES, levels)
        assert rise == pytest.approx(rise_delay, abs=1.5e-12)
        assert fall == pytest.approx(fall_delay, abs=1.5e-12)


def test_line_instants_refuse_a_line_that_never_switches():
    states = [0, 1, 0]
    time, _, levels = line_current(1e-9, 1e-9, states)
    with pytest.raises(ValueError):
        agreement_charges.line_instants(time, np.full(time.size, -LINE_LEVEL), states, EDGES, levels)

