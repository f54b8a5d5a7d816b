"""Tone and spectrum tests"""

import numpy as np
import pytest

import spectrum


def coherent(cycles, samples, amplitude=1.0, phase=0.4):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


# SFDR of known records

def test_pure_sine_has_very_high_sfdr():
    assert spectrum.sfdr_db(coherent(17, 128), 17) > 200


def test_third_harmonic_at_minus_50_dbc_reads_50_db():
    record = coherent(17, 128) + 10 ** (-50 / 20) * coherent(51, 128, phase=1.1)
    assert spectrum.sfdr_db(record, 17) == pytest.approx(50, abs=0.1)


def test_harmonic_past_nyquist_folds_into_its_bin():
    # The 5th harmonic of bin 17 lies at 85 and folds to 128 - 85 = 43
    record = coherent(17, 128) + 1e-3 * coherent(85, 128, phase=0.7)
    spectrum_bins = np.abs(np.fft.rfft(record))
    others = [bin for bin in range(1, 65) if bin != 17]
    assert max(others, key=lambda bin: spectrum_bins[bin]) == 43
    assert spectrum.sfdr_db(record, 17) == pytest.approx(60, abs=0.1)


def test_dc_and_nyquist_are_handled():
    record = coherent(17, 128) + 0.5
    assert spectrum.sfdr_db(record, 17) > 200
    # The Nyquist bin is counted as a spur
    nyquist = 1e-2 * (-1.0) ** np.arange(128)
    assert spectrum.sfdr_db(coherent(17, 128) + nyquist, 17) == pytest.approx(
        20 * np.log10(64 / (1e-2 * 128)), abs=0.01)


def test_sfdr_does_not_depend_on_scale_or_offset():
    record = coherent(17, 128) + 3e-3 * coherent(34, 128)
    assert spectrum.sfdr_db(0.2 * record - 1.7, 17) == pytest.approx(spectrum.sfdr_db(record, 17))


@pytest.mark.parametrize("record", [
    [],
    np.zeros(128),
    np.full(128, np.nan),
    np.ones((2, 64)),
    np.ones(127),
    ["a"] * 128,
])
def test_sfdr_refuses_garbled_records(record):
    with pytest.raises(ValueError):
        spectrum.sfdr_db(record, 17)


@pytest.mark.parametrize("cycles", [0, 64, 70, 16.5])
def test_sfdr_refuses_a_tone_off_the_bins(cycles):
    with pytest.raises(ValueError):
        spectrum.sfdr_db(coherent(17, 128), cycles)


# Tone codes

def test_tone_codes_span_full_scale():
    codes = spectrum.tone_codes()
    assert codes.size == 128
    assert codes.min() == 0 and codes.max() == 1023
    assert np.issubdtype(codes.dtype, np.integer)


def test_tone_codes_follow_the_stated_rounding():
    angle = 2 * np.pi * 17 * np.arange(128) / 128 + spectrum.TONE_PHASE
    expected = np.clip(np.rint(511.5 + 511.5 * np.sin(angle)), 0, 1023)
    assert np.array_equal(spectrum.tone_codes(), expected)


def test_tone_codes_hit_no_rounding_tie():
    angle = 2 * np.pi * 17 * np.arange(128) / 128 + spectrum.TONE_PHASE
    fraction = np.abs((511.5 + 511.5 * np.sin(angle)) % 1 - 0.5)
    assert fraction.min() > 1e-6


def test_ideal_tone_quantises_well_above_the_dac():
    assert spectrum.sfdr_db(spectrum.tone_codes() - 511.5, 17) > 70


def test_tone_codes_refuse_a_tone_off_the_bins():
    with pytest.raises(ValueError):
        spectrum.tone_codes(cycles=64)
    with pytest.raises(ValueError):
        spectrum.tone_codes(samples=127)


# Thermometer and fine codes

@pytest.mark.parametrize("correction, fine", [
    (0, [32, 95, 32, 95]),
    (5, [27, 90, 27, 90]),
])
def test_code_mapping_at_the_ends_and_midscale(correction, fine):
    thermometer, found = spectrum.thermometer_and_fine([0, 511, 512, 1023], correction)
    assert list(thermometer) == [0, 0x7F, 0xFF, 0x7FFF]
    assert list(found) == fine


def test_mapping_gives_the_output_current_of_every_code():
    codes = np.arange(1024)
    thermometer, fine = spectrum.thermometer_and_fine(codes)
    levels = np.array([bin(word).count("1") for word in thermometer])
    assert np.array_equal(64 * levels + fine, codes + 32)


def test_mapping_takes_a_correction_per_code():
    thermometer, fine = spectrum.thermometer_and_fine([100, 100], [-3, 4])
    assert list(fine) == [36 + 32 + 3, 36 + 32 - 4]


@pytest.mark.parametrize("codes, correction", [
    ([-1], 0),
    ([1024], 0),
    ([], 0),
    ([1.5], 0),
    ([0], 33),
    ([1023], -33),
    ([100], 0.5),
])
def test_mapping_refuses_bad_codes(codes, correction):
    with pytest.raises(ValueError):
        spectrum.thermometer_and_fine(codes, correction)
