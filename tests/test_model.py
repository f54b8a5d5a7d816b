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
    print("checking the ideal DAC's SFDR against the codes' own")
    codes = spectrum.tone_codes(17 * 32, figures.RECORD)
    record = figures.calibrated_record(ideal(), np.zeros(16), codes)
    assert spectrum.sfdr_db(record, 17 * 32) == pytest.approx(spectrum.sfdr_db(codes.astype(float), 17 * 32),
                                                               abs=0.01)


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
