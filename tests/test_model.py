"""Behavioural model and calibration loop"""

import sys
from pathlib import Path

import numpy as np
import pytest

import calibration
import dac
import figures
import spectrum

LSB_A = 4e-3 / 1024
LOAD_OHM = 50.0
REPLICA_A = 16 * LSB_A
SHORT = 65536
ROOT = Path(__file__).resolve().parents[1]


def ideal(**changes):
    """Ideal DAC: exact cells, loads and string, no switched capacitance."""
    values = dict(
        msb_current_a=np.full(15, 64 * LSB_A),
        fine_bit_current_a=LSB_A * (1 << np.arange(7)),
        load_p_ohm=LOAD_OHM, load_n_ohm=LOAD_OHM,
        delta_g_s=0.0, delta_c_f=0.0, c_load_f=1e-18,
        tap_v=1.8 - LOAD_OHM * REPLICA_A * np.arange(65),
        sh_gain=0.55, comp_offset_v=0.0, comp_noise_v=0.2e-3)
    values.update(changes)
    return dac.Parameters(**values)


def differential_lsb(parameters):
    return 2 * parameters.load_p_ohm * parameters.lsb_current_a


def test_lfsr_period_and_mark():
    print("checking the LFSR's period and its mark")
    assert calibration.LFSR_STATES[0] == calibration.SEED
    assert len(set(calibration.LFSR_STATES.tolist())) == calibration.LFSR_PERIOD
    state = calibration.SEED
    for _ in range(calibration.MARK):
        state = calibration.lfsr_leap(state)
    assert state == calibration.MARK_STATE


def test_correction_is_floor_of_sum():
    print("checking c = floor(h + u) for signed h")
    h = np.array([0, 511, 512, -1, -512, -513, 3 * 512 + 100])
    u = np.array([0, 1, 0, 0, 511, 0, 411])
    assert calibration.correction(h, u).tolist() == [0, 1, 1, -1, -1, -2, 3]


def test_ideal_output_is_linear():
    print("checking the ideal static output against 0.391 mV x (D - 511.5 - c)")
    parameters = ideal()
    codes = np.arange(1024)
    levels, fine_codes = dac.split_code(codes, np.zeros(1024, dtype=int))
    output = dac.static_output(parameters, levels, fine_codes)
    expected = differential_lsb(parameters) * (codes - 511.5)
    assert np.allclose(output, expected, atol=1e-9)
    levels, fine_codes = dac.split_code(codes[:1], [3])
    assert dac.static_output(parameters, levels, fine_codes)[0] == pytest.approx(
        differential_lsb(parameters) * (0 - 511.5 - 3))


def test_reference_takes_complementary_taps():
    print("checking VREFP - VREFN = 16 LSB x (g - 32)")
    parameters = ideal()
    reference = dac.reference_output(parameters, np.array([0, 32, 63]))
    assert np.allclose(reference, differential_lsb(parameters) * 16 * np.array([-32, 0, 31]))


def test_ideal_dac_has_zero_inl():
    print("checking INL of the ideal DAC")
    assert figures.inl_lsb(figures.mean_outputs(ideal(), np.zeros(16))) < 1e-9


def test_inl_of_a_step_error():
    print("checking INL with one MSB cell 1 LSB high")
    # One unit moved between the sides is one differential LSB
    currents = np.full(15, 64 * LSB_A)
    currents[7] += LSB_A
    parameters = ideal(msb_current_a=currents)
    inl = figures.inl_lsb(figures.mean_outputs(parameters, np.zeros(16)))
    assert inl == pytest.approx(0.5, abs=0.01)


def test_inl_rejects_garbled_transfer():
    print("checking that a short or flat transfer is refused")
    with pytest.raises(ValueError):
        figures.inl_lsb([1.0, 2.0])
    with pytest.raises(ValueError):
        figures.inl_lsb(np.ones(1024))
    with pytest.raises(ValueError):
        figures.inl_lsb([0.0, np.nan, 1.0, 2.0])


def test_ideal_spectrum_is_that_of_the_codes():
    print("checking the ideal DAC's SFDR, sample-and-hold and dummies tracking, against the codes' own")
    codes = spectrum.tone_codes(17 * 32, figures.RECORD)
    record = figures.calibrated_record(ideal(), np.zeros(16), codes)
    assert spectrum.sfdr_db(record, 17 * 32) == pytest.approx(spectrum.sfdr_db(codes.astype(float), 17 * 32),
                                                               abs=0.01)


def test_hold_tracks_are_a_gain():
    print("checking that a track in every period from the common mode scales the output")
    codes = spectrum.tone_codes(17, 128)
    parameters = ideal(c_load_f=1.3e-12)
    levels, fine_codes = dac.split_code(codes, np.zeros(codes.size, dtype=int))
    clean = dac.period_mean_output(parameters, levels, fine_codes)
    held = dac.period_mean_output(parameters, levels, fine_codes, hold=True)
    gain = np.dot(held, clean) / np.dot(clean, clean)
    # Each side gives up 200 fF times its level through 50 ohm in 5 ns
    assert gain == pytest.approx(1 - dac.HOLD_CAPACITANCE_F * LOAD_OHM / dac.PERIOD_S, rel=1e-3)
    # The rest is the kick's share of each transition, a few uV, linear too
    assert np.max(np.abs(held - gain * clean)) < 1e-5
    assert spectrum.sfdr_db(held, 17) == pytest.approx(spectrum.sfdr_db(clean, 17), abs=0.01)


def test_switched_capacitance_gives_third_order():
    print("checking that Delta C lowers the SFDR through its third harmonic")
    codes = spectrum.tone_codes(17, 128)
    clean = figures.calibrated_record(ideal(c_load_f=1.4e-12), np.zeros(16), codes)
    loaded = figures.calibrated_record(ideal(c_load_f=1.4e-12, delta_c_f=2e-15), np.zeros(16), codes)
    assert spectrum.sfdr_db(loaded, 17) < spectrum.sfdr_db(clean, 17) - 3
    error = np.abs(np.fft.rfft(loaded - clean))
    error[[0, 17]] = 0
    assert np.argmax(error) == 3 * 17


def test_output_conductance_compresses():
    print("checking that Delta G lowers the full-scale swing")
    plain = dac.static_output(ideal(), [15], [127])[0]
    leaky = dac.static_output(ideal(delta_g_s=1e-5), [15], [127])[0]
    assert 0 < leaky < plain


def test_one_high_cell_converges_to_one_lsb():
    print("checking convergence with cell 7 one LSB high")
    currents = np.full(15, 64 * LSB_A)
    currents[7] += LSB_A
    parameters = ideal(msb_current_a=currents)
    _, history = figures.run(parameters, seed=3, decisions=2 * SHORT, memory=(0, 0))
    final = figures.final_coefficients(history, start=3 * SHORT // 2)
    relative = final - final[0]
    assert np.allclose(relative[:8], 0, atol=0.1)
    assert np.allclose(relative[8:], 1, atol=0.1)
    assert figures.inl_lsb(figures.mean_outputs(parameters, final)) < 0.2


def test_swapped_sign_diverges():
    print("checking that a loop of the wrong sign runs to its limits")
    _, history = figures.run(ideal(), seed=3, decisions=SHORT, memory=(0, 0), sign=-1)
    final = np.abs(figures.final_coefficients(history, start=SHORT // 2))
    assert np.all(final > 31)


def test_settle_counts_the_last_excursion():
    print("checking settle_decisions on a made-up record")
    history = np.zeros((100, 16), dtype=np.int64)
    history[:40, 3] = 512
    history[60, 5] = -100
    final = np.zeros(16)
    assert figures.settle_decisions(history, final) == 40
    history[60, 5] = -129
    assert figures.settle_decisions(history, final) == 61


def test_fast_loop_matches_cycle_model():
    print("checking the decision loop against the cycle model of the RTL")
    rng = np.random.default_rng(11)
    periods = 40000
    codes = np.where(rng.random(periods) < 0.5, rng.integers(0, 1024, periods), 16 * rng.integers(0, 64, periods))
    decisions_wanted = rng.integers(0, 2, periods)
    seen = []

    def comparator(code, c, previous, n):
        seen.append((code, c, previous))
        return int(decisions_wanted[n])

    sampled = codes[0::4]
    count = int(np.count_nonzero((sampled & 15) == 0)) - 2
    levels, after, _ = calibration.converge(sampled, comparator, count)

    logic = calibration.CalibrationLogic()
    logic.period(0, 0, 0, 0, rst_n=0)
    dec = 0
    n = 0
    checks = []
    shown = None
    sampled_view = None
    address = 0
    for k in range(periods):
        outputs = logic.period(int(codes[k]), dec, 1, 0)
        if outputs["SAMPLE"]:
            sampled_view = (shown, outputs["REF_A"], address)
            address = outputs["REF_A"]
        if outputs["COMP_CLK"]:
            dec = int(decisions_wanted[n])
            checks.append((n, k + 2, sampled_view))
            n += 1
        shown = (bin(outputs["T"]).count("1"), outputs["F"])
        while checks and checks[0][1] == k:
            index, _, view = checks.pop(0)
            if index < count:
                assert logic.words[levels[index]] == after[index]
                (level, fine_code), ref_a, previous = view
                code, c, previous_fast = seen[index]
                assert (level, fine_code, ref_a, previous) == (code >> 6, (code & 63) + 32 - c, code >> 4,
                                                               previous_fast)
    assert n >= count


def test_rtl_matches_the_model_on_a_short_record(tmp_path):
    print("running cal_logic in Icarus against the model's vectors")
    sys.path.insert(0, str(ROOT / "benches"))
    import logic_bench
    stimulus = logic_bench.Stimulus(ideal(comp_offset_v=0.3e-3))
    logic_bench.build(stimulus, random_periods=2000)
    summary = logic_bench.run_rtl(stimulus.lines, str(tmp_path))
    assert summary == {"periods": len(stimulus.lines), "failures": 0}

    # A coefficient word off by one step must be counted
    fields = stimulus.lines[-1].split()
    fields[-1] = f"{(int(fields[-1], 16) + 1) & 0x7FFF:04x}"
    summary = logic_bench.run_rtl(stimulus.lines[:-1] + [" ".join(fields)], str(tmp_path))
    assert summary["failures"] == 1


def tone_record(parameters, codes, run_in=3):
    """Exact period means of a periodic code record, after a run-in taken from its end."""
    codes = np.concatenate([codes[-run_in:], codes])
    levels, fine_codes = dac.split_code(codes, np.zeros(codes.size, dtype=int))
    return dac.period_mean_output(parameters, levels, fine_codes)[run_in:]


def line_charges(line, rise, fall):
    rise_charge, fall_charge = np.zeros(dac.LINES), np.zeros(dac.LINES)
    rise_charge[line], fall_charge[line] = rise, fall
    return dict(rise_charge_c=rise_charge, fall_charge_c=fall_charge)


def test_control_differences_mark_each_transition():
    print("checking Delta d of T0, T1 and F0 over a short code sequence")
    levels, fine_codes = dac.split_code([0, 64, 129, 128, 0], np.zeros(5, dtype=int))
    differences = dac.control_differences(levels, fine_codes)
    assert differences.shape == (5, dac.LINES)
    assert differences[:, 0].tolist() == [0, 2, 0, 0, -2]
    assert differences[:, 1].tolist() == [0, 0, 2, 0, -2]
    assert differences[:, dac.MSB_CELLS].tolist() == [0, 0, 2, -2, 0]
    assert not differences[:, 2:dac.MSB_CELLS].any()


def test_dynamic_gains_divide_by_lsb_charge():
    print("checking G_dyn = Q_dyn / (I T_S), the fall's gain signed as eq. 3.6 applies it")
    lsb_charge = LSB_A * dac.PERIOD_S
    parameters = ideal(**line_charges(3, 0.64 * lsb_charge, -0.25 * lsb_charge))
    rise_gain, fall_gain = dac.dynamic_gains(parameters)
    assert rise_gain[3] == pytest.approx(0.64)
    assert fall_gain[3] == pytest.approx(0.25)
    assert not np.delete(rise_gain, 3).any() and not np.delete(fall_gain, 3).any()


def test_period_mean_counts_a_fast_step_exactly():
    print("checking the closed-form period mean of a full-scale step through 50 ohm and 1 pF")
    parameters = ideal(c_load_f=1e-12)
    levels, fine_codes = dac.split_code([0, 1023], [0, 0])
    means = dac.period_mean_output(parameters, levels, fine_codes)
    step = differential_lsb(parameters) * 1023
    tau = LOAD_OHM * 1e-12
    expected = differential_lsb(parameters) * (1023 - 511.5) - step * tau / dac.PERIOD_S
    assert means[1] == pytest.approx(expected, rel=1e-9)


def test_equal_rise_and_fall_gain_gives_odd_harmonics_only():
    print("checking that T7 with one dynamic gain (eq. 3.6) adds odd harmonics only")
    codes = spectrum.tone_codes(17, 128)
    clean = tone_record(ideal(c_load_f=1e-12), codes)
    charge = 20e-15
    error = tone_record(ideal(c_load_f=1e-12, **line_charges(7, charge, -charge)), codes) - clean
    bins = np.abs(np.fft.rfft(error))
    assert bins[1::2].max() > 1e-4
    assert bins[0::2].max() < 1e-9 * bins[1::2].max()


def test_same_sign_charge_gives_even_harmonics_at_hand_level():
    print("checking 10 fC of the same sign at both edges of T7 against 8 q R / T at bin 8")
    # Codes 480 and 544 alternate every 8 samples, so T7 switches 8 times in 64
    # samples and only the period-4 impulse train of its charge is left.
    codes = np.tile(np.repeat([480, 544], 8), 4)
    parameters = ideal(c_load_f=1e-12)
    charge = 10e-15
    error = tone_record(ideal(c_load_f=1e-12, **line_charges(7, charge, charge)), codes) - tone_record(parameters, codes)
    bins = np.abs(np.fft.rfft(error))
    expected = 8 * charge * LOAD_OHM / dac.PERIOD_S
    assert bins[8] == pytest.approx(expected, rel=1e-6)
    assert bins[4] < 1e-9 * expected and bins[12] < 1e-9 * expected

    # A charge of opposite sign at the two edges moves to the odd harmonics
    error = tone_record(ideal(c_load_f=1e-12, **line_charges(7, charge, -charge)), codes) - tone_record(parameters, codes)
    bins = np.abs(np.fft.rfft(error))
    assert bins[4] == pytest.approx(expected, rel=1e-6)
    assert bins[8] < 1e-9 * expected


def test_mirror_lines_with_unequal_gains_give_even_harmonics():
    print("checking that eq. 3.6 with unequal gains on T6 and its mirror T8 adds even harmonics")
    codes = spectrum.tone_codes(17, 128)
    charge = 20e-15
    clean = tone_record(ideal(c_load_f=1e-12), codes)
    both = line_charges(6, charge, -charge)
    both["rise_charge_c"][8], both["fall_charge_c"][8] = charge, -charge
    error = tone_record(ideal(c_load_f=1e-12, **both), codes) - clean
    bins = np.abs(np.fft.rfft(error))
    assert bins[0::2].max() < 1e-9 * bins[1::2].max()
    both["rise_charge_c"][8], both["fall_charge_c"][8] = 2 * charge, -2 * charge
    error = tone_record(ideal(c_load_f=1e-12, **both), codes) - clean
    bins = np.abs(np.fft.rfft(error))
    assert bins[0::2].max() > 0.05 * bins[1::2].max()


def test_dynamic_charges_refuse_garbled_input():
    print("checking that a short or non-finite charge list is refused")
    with pytest.raises(ValueError):
        ideal(rise_charge_c=np.zeros(15))
    charges = np.zeros(dac.LINES)
    charges[4] = np.nan
    with pytest.raises(ValueError):
        ideal(fall_charge_c=charges)
