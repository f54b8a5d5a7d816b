"""Matching figure tests"""

import numpy as np
import pytest

import matching

LSB = 4e-3 / 1024
LOAD = 50.0


def ideal_taps(replica=16 * LSB, segment=LOAD, top=1.8):
    return top - replica * segment * np.arange(matching.STRING_SEGMENTS + 1)


# Reading the printed figures

def test_read_figures_of_a_print(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("unit_ua = 3.9060000000e+00\nv(xref.tap1) = 1.7968750000e+00\n\n")
    figures = matching.read_figures(path)
    assert figures == {"unit_ua": pytest.approx(3.906), "v(xref.tap1)": pytest.approx(1.796875)}


@pytest.mark.parametrize("text", [
    "unit_ua = 3.9\ngarbled line\n",
    "unit_ua = three\n",
    "unit_ua = nan\n",
    "unit_ua = 3.9\nunit_ua = 4.0\n",
    "",
])
def test_read_figures_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        matching.read_figures(path)


def test_read_figures_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        matching.read_figures(tmp_path / "absent.txt")


# Spread of equal devices

def test_spread_of_known_values():
    # sample sigma of (0.99, 1.01) is 0.01 * sqrt(2)
    assert matching.spread([0.99, 1.01]) == pytest.approx(0.01 * np.sqrt(2), rel=1e-9)


def test_spread_scales_with_the_deviation_not_the_mean():
    values = np.array([3.8, 3.9, 4.0, 3.9])
    assert matching.spread(values * 7) == pytest.approx(matching.spread(values))
    wider = 3.9 + 2 * (values - 3.9)
    assert matching.spread(wider) == pytest.approx(2 * matching.spread(values))


def test_spread_of_a_large_draw_finds_its_sigma():
    values = np.random.default_rng(5).normal(1.0, 0.0075, 20000)
    assert matching.spread(values) == pytest.approx(0.0075, rel=0.03)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, np.nan], [-1.0, -1.1], [[1.0, 1.1]]])
def test_spread_refuses_bad_input(values):
    with pytest.raises(ValueError):
        matching.spread(values)


# String segments

def test_segment_drops_of_an_ideal_string():
    drops = matching.segment_drops(ideal_taps())
    assert drops.size == 64
    assert np.allclose(drops, 16 * LSB * LOAD)


def test_segment_drops_refuse_a_short_or_upturned_string():
    taps = ideal_taps()
    with pytest.raises(ValueError):
        matching.segment_drops(taps[:-1])
    with pytest.raises(ValueError):
        matching.segment_drops(taps[::-1])


# Static coefficient

def test_ideal_array_needs_half_an_lsb_at_both_ends():
    # V(OUTP) - V(OUTN) is centred on code 511.5 and the string on 512
    for level in (0, 15):
        coefficient = matching.static_coefficient(level, 960 * LSB, LSB, LOAD, LOAD, ideal_taps())
        assert coefficient == pytest.approx(0.5, abs=1e-9)


def test_strong_cells_pull_level_15_up_and_level_0_down():
    # 15 cells at 1% high carry 9.6 units more, which a differential output splits in two
    strong = 960 * LSB * 1.01
    high = matching.static_coefficient(15, strong, LSB, LOAD, LOAD, ideal_taps())
    low = matching.static_coefficient(0, strong, LSB, LOAD, LOAD, ideal_taps())
    assert high == pytest.approx(0.5 + 4.8, abs=1e-6)
    assert low == pytest.approx(0.5 - 4.8, abs=1e-6)


def test_high_outn_load_weighs_the_current_on_outn():
    # OUTN 0.5% high adds 0.005 of its current, 992 units at level 15 and 32 at level 0
    step = 0.005
    load_n = LOAD * (1 + step)
    high = matching.static_coefficient(15, 960 * LSB, LSB, LOAD, load_n, ideal_taps())
    low = matching.static_coefficient(0, 960 * LSB, LSB, LOAD, load_n, ideal_taps())
    assert high == pytest.approx((1 + 992 * step) / (2 + step), abs=1e-9)
    assert low == pytest.approx((1 + 32 * step) / (2 + step), abs=1e-9)
    swapped = matching.static_coefficient(15, 960 * LSB, LSB, load_n, LOAD, ideal_taps())
    assert swapped == pytest.approx((1 - 95 * step) / (2 + step), abs=1e-9)


def test_weak_replica_shifts_both_ends_with_their_reference_sign():
    # A replica 1% low shrinks the reference, 896 units at level 15 and -1024 at level 0
    taps = ideal_taps(replica=16 * LSB * 0.99)
    high = matching.static_coefficient(15, 960 * LSB, LSB, LOAD, LOAD, taps)
    low = matching.static_coefficient(0, 960 * LSB, LSB, LOAD, LOAD, taps)
    assert high == pytest.approx(0.5 + 8.96 / 2, abs=1e-6)
    assert low == pytest.approx(0.5 - 10.24 / 2, abs=1e-6)


def test_static_coefficient_refuses_bad_input():
    with pytest.raises(ValueError):
        matching.static_coefficient(7, 960 * LSB, LSB, LOAD, LOAD, ideal_taps())
    with pytest.raises(ValueError):
        matching.static_coefficient(15, 960 * LSB, 0.0, LOAD, LOAD, ideal_taps())
    with pytest.raises(ValueError):
        matching.static_coefficient(15, 960 * LSB, LSB, LOAD, LOAD, ideal_taps()[:40])
