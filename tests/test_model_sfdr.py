"""Calibrated records with switching charges, and the lines' timing"""

import sys
from pathlib import Path

import numpy as np
import pytest

import dac
import figures
import spectrum

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_sfdr  # noqa: E402

LSB_A = 4e-3 / 1024
LOAD_OHM = 50.0
PS = 1e-12


def ideal(**changes):
    """Ideal DAC with 1.3 pF a side and no switched capacitance."""
    values = dict(
        msb_current_a=np.full(15, 64 * LSB_A),
        fine_bit_current_a=LSB_A * (1 << np.arange(7)),
        load_p_ohm=LOAD_OHM, load_n_ohm=LOAD_OHM,
        delta_g_s=0.0, delta_c_f=0.0, c_load_f=1.3e-12,
        tap_v=1.8 - LOAD_OHM * 16 * LSB_A * np.arange(65),
        sh_gain=0.55, comp_offset_v=0.0, comp_noise_v=0.2e-3)
    values.update(changes)
    return dac.Parameters(**values)


def mismatched(**changes):
    """The ideal DAC with fixed cell errors of about 0.5% sigma."""
    rng = np.random.default_rng(5)
    return ideal(msb_current_a=64 * LSB_A * (1 + 0.005 * rng.standard_normal(15)),
                 fine_bit_current_a=LSB_A * (1 << np.arange(7)) * (1 + 0.005 * rng.standard_normal(7)), **changes)


def fall_charge(line, charge):
    rise, fall = np.zeros(dac.LINES), np.zeros(dac.LINES)
    fall[line] = charge
    return dict(rise_charge_c=rise, fall_charge_c=fall)


def bins(record, cycles, orders):
    spectrum_ = np.fft.rfft(record)
    return np.array([spectrum_[order * cycles] for order in orders])


def test_fall_charge_gives_the_second_harmonic_of_eq_3_6():
    print("checking H2 of a 100 fC fall charge on T7 against the impulse train of eq. 3.6")
    tone = 17
    cycles = tone * figures.RECORD // 128
    coefficients = np.linspace(-3.3, 4.1, 16)
    codes = spectrum.tone_codes(cycles, figures.RECORD)
    charge = 100e-15
    clean = figures.calibrated_record(ideal(), coefficients, codes)
    record, sfdr = figures.calibrated_sfdr(ideal(**fall_charge(7, charge)), coefficients, tone)

    # Put the line's charge into every period in which T7 turns off
    # Eq. 3.6 gives the charge of a transition as an impulse, and the loads turn
    # it into q R_L / T_S of that period's mean, because the pole settles well
    # within a period.
    on = (codes >> 6) > 7
    falls = on[np.arange(codes.size) - 1] & ~on
    assert np.count_nonzero(falls) == cycles
    predicted = clean + falls * charge * LOAD_OHM / dac.PERIOD_S

    orders = (1, 2, 3)
    measured_bins, predicted_bins = bins(record, cycles, orders), bins(predicted, cycles, orders)
    level = 20 * np.log10(np.abs(measured_bins[1] / measured_bins[0]))
    expected = 20 * np.log10(np.abs(predicted_bins[1] / predicted_bins[0]))
    print(f"H2 {level:.2f} dBc, eq. 3.6 {expected:.2f} dBc, SFDR {sfdr:.2f} dB")
    assert level == pytest.approx(expected, abs=0.5)
    assert expected > -65

    # Catch a charge put on the rise, or of the wrong sign, by the phases
    difference = bins(record - clean, cycles, orders)
    impulses = bins(predicted - clean, cycles, orders)
    assert np.allclose(difference, impulses, rtol=0.05, atol=0)


def test_grid_and_exact_means_agree_without_charges():
    print("checking the end-of-step grid against the exact period means on a charge-free record")
    parameters = mismatched(delta_g_s=3e-8)
    codes = spectrum.tone_codes(17, 128)
    codes = np.concatenate([codes[-3:], codes])
    levels, fine_codes = dac.split_code(codes, np.zeros(codes.size, dtype=int))
    grid = dac.period_means(dac.output_waveform(parameters, levels, fine_codes))[3:]
    exact = dac.period_mean_output(parameters, levels, fine_codes)[3:]
    grid_sfdr, exact_sfdr = spectrum.sfdr_db(grid, 17), spectrum.sfdr_db(exact, 17)
    print(f"SFDR {grid_sfdr:.3f} dB on the grid, {exact_sfdr:.3f} dB exact")
    # The grid misses part of each step's settling, a linear filter of the
    # steps that moves the tone and a spur by 1 to 3% at these frequencies
    assert grid_sfdr == pytest.approx(exact_sfdr, abs=0.2)
    assert np.max(np.abs(grid - exact)) < 0.02 * np.max(np.abs(exact))

    # A charge that settles within one step shows in the exact means alone
    charged = mismatched(delta_g_s=3e-8, **fall_charge(7, 100e-15))
    grid = dac.period_means(dac.output_waveform(charged, levels, fine_codes))[3:]
    exact = dac.period_mean_output(charged, levels, fine_codes)[3:]
    print(f"with 100 fC on T7: SFDR {spectrum.sfdr_db(grid, 17):.3f} dB on the grid, "
          f"{spectrum.sfdr_db(exact, 17):.3f} dB exact")
    assert spectrum.sfdr_db(exact, 17) < spectrum.sfdr_db(grid, 17) - 6


def test_calibrated_record_runs_in_from_its_end():
    print("checking that the first period of a record switches from the record's last code")
    codes = spectrum.tone_codes(17, 128)
    line = 7
    charged = ideal(**fall_charge(line, 100e-15))
    record = figures.calibrated_record(charged, np.zeros(16), codes)
    clean = figures.calibrated_record(ideal(), np.zeros(16), codes)
    # Roll by whole frames of the sample-and-hold, so the same codes are sampled
    rolled = figures.calibrated_record(charged, np.zeros(16), np.roll(codes, 8))
    assert np.allclose(np.roll(record - clean, 8), rolled - np.roll(clean, 8), atol=1e-12)


def instants(rise_ps, fall_ps):
    return {"rise_instant_s": list(np.asarray(rise_ps) * PS), "fall_instant_s": list(np.asarray(fall_ps) * PS)}


def test_timing_figures_known_answer():
    print("checking spread, direction and mean of made-up instants")
    rise = np.full(dac.LINES, 1000.0)
    fall = np.full(dac.LINES, 992.0)
    timed = figures.TIMED_LINES
    rise[timed] += np.tile([-5.0, 5.0], 9)
    # F0..F3 carry less than 16 LSB and must not count
    rise[15:19] = 3000.0
    fall[15:19] = 10.0
    result = figures.timing_figures(*figures.switching_instants(instants(rise, fall)))
    assert len(timed) == 18 and 15 not in timed and 18 not in timed and 19 in timed
    assert result["instant_spread_ps"] == pytest.approx(5.0)
    assert result["instant_direction_ps"] == pytest.approx(8.0)
    assert result["instant_mean_ps"] == pytest.approx(996.0)


def test_timing_figures_take_the_worse_direction_and_either_sign():
    print("checking that the spread takes the larger sigma and the direction either sign, in both orders")
    spread_3 = 1000 + np.tile([-3.0, 3.0], 11)
    spread_5 = 1010 + np.tile([-5.0, 5.0], 11)
    forward = figures.timing_figures(spread_3 * PS, spread_5 * PS)
    backward = figures.timing_figures(spread_5 * PS, spread_3 * PS)
    for result in (forward, backward):
        assert result["instant_spread_ps"] == pytest.approx(5.0)
        assert result["instant_direction_ps"] == pytest.approx(10.0)


def test_switching_instants_refuse_missing_or_garbled_input():
    print("checking that missing, short, non-finite or out-of-period instants are refused")
    good = instants(np.full(dac.LINES, 1000.0), np.full(dac.LINES, 1000.0))
    for name in ("rise_instant_s", "fall_instant_s"):
        with pytest.raises(ValueError, match=name):
            figures.switching_instants({key: value for key, value in good.items() if key != name})
        for garbled in (good[name][:18], good[name][:21] + [float("nan")], good[name][:21] + [-1e-12],
                        good[name][:21] + [6e-9]):
            with pytest.raises(ValueError):
                figures.switching_instants({**good, name: garbled})


def test_bench_refuses_a_seeded_run_without_mismatch():
    print("checking the bench's check of the charge deck's threshold offsets")
    drawn = {"xbias.xd0.xs": 0.0166, "xarray.xcore.x0": -0.0254}
    flat = {name: 0.0 for name in drawn}
    model_sfdr.check_draws(drawn, seeded=True)
    model_sfdr.check_draws(flat, seeded=False)
    with pytest.raises(ValueError):
        model_sfdr.check_draws(flat, seeded=True)
    for garbled in (None, {}, {"xbias.xd0.xs": float("nan")}):
        with pytest.raises(ValueError):
            model_sfdr.check_draws(garbled, seeded=True)


def test_bench_scales_the_charge_deck_to_the_block_deck():
    print("checking that the charge deck's currents and charges take the block deck's full scale")
    blocks = {"msb_current_a": [2.0] * 15, "fine_bit_current_a": [0.5] * 7}
    charges = {"msb_current_a": [1.97] * 14 + [1.96], "fine_bit_current_a": [0.5] * 7, "load_p_ohm": 50.1,
               "load_n_ohm": 49.9, "rise_charge_c": [1.0] * 22, "fall_charge_c": [-2.0] * 22}
    scaled, ratio = model_sfdr.scale_to_blocks(blocks, charges)
    assert ratio == pytest.approx(33.5 / 33.04)
    assert scaled["msb_current_a"][-1] == pytest.approx(1.96 * ratio)
    assert sum(scaled["msb_current_a"]) + sum(scaled["fine_bit_current_a"]) == pytest.approx(33.5)
    assert scaled["fall_charge_c"][0] == pytest.approx(-2.0 * ratio)
    assert scaled["load_p_ohm"] == 50.1 and scaled["load_n_ohm"] == 49.9

    # A deck that lost a cell, or a missing figure, is refused
    with pytest.raises(ValueError):
        model_sfdr.scale_to_blocks(blocks, {**charges, "msb_current_a": [1.97] * 14 + [0.0]})
    with pytest.raises(KeyError):
        model_sfdr.scale_to_blocks(blocks, {name: value for name, value in charges.items() if name != "rise_charge_c"})
