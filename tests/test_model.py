import numpy as np
import pytest

import funcal
import linearity as linearity_bench
import record

CODES = funcal.CODES


def staircase(levels, per_code=64):
    """A uniform ramp through a quantiser with the given transition levels (in LSB), and its codes."""
    ramp = np.linspace(-4, CODES + 4, (CODES + 8) * per_code)
    return ramp, np.searchsorted(levels, ramp, side="right")


def ideal_levels():
    return np.arange(1, CODES, dtype=float)


def test_ideal_quantiser_has_no_inl_or_dnl():
    inl, dnl = funcal.linearity(*staircase(ideal_levels()))
    assert np.abs(inl).max() < 0.02
    assert np.abs(dnl).max() < 0.03


def test_one_wide_code_gives_its_dnl_and_a_step_in_inl():
    levels = ideal_levels()
    levels[511:] += 0.5            # code 511 is 1.5 LSB wide
    inl, dnl = funcal.linearity(*staircase(levels))
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    assert dnl[510] == pytest.approx(1.5 / lsb - 1, abs=0.03)
    assert dnl[509] == pytest.approx(1 / lsb - 1, abs=0.03)
    # the end-point line shares the half LSB out, so the transition after the wide code sits 0.25 LSB high
    assert inl[511] == pytest.approx(0.25, abs=0.03)
    assert inl[0] == pytest.approx(0, abs=1e-9)


def test_a_bow_is_read_with_its_sign():
    levels = ideal_levels()
    bow = 0.8 * np.sin(np.pi * (levels - 1) / (CODES - 2))
    inl, _ = funcal.linearity(*staircase(levels + bow))
    assert inl[511] == pytest.approx(0.8, abs=0.03)
    assert inl.min() > -0.03


def test_a_ramp_that_misses_an_end_code_fails():
    ramp, codes = staircase(ideal_levels())
    with pytest.raises(funcal.ModelError):
        funcal.linearity(ramp, np.minimum(codes, CODES - 2))


def test_a_ramp_of_other_length_or_uneven_spacing_fails():
    ramp, codes = staircase(ideal_levels())
    with pytest.raises(funcal.ModelError):
        funcal.linearity(ramp[:-1], codes)
    uneven = ramp.copy()
    uneven[100] += 0.3 * (ramp[1] - ramp[0])
    with pytest.raises(funcal.ModelError):
        funcal.linearity(uneven, codes)


def quantised_sine(bits, cycles=127, count=4096, noise=0.0, seed=1):
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * cycles * np.arange(count) / count
    full = 2 ** bits
    return np.round(full / 2 - 0.5 + (full / 2 - 1) * np.sin(phase) + rng.normal(0, noise, count)), cycles


def test_sine_fit_of_ideal_quantisation_gives_6_02_n_plus_1_76():
    for bits in (8, 10):
        samples, cycles = quantised_sine(bits)
        amplitude, sndr = funcal.sine_fit(samples, cycles)
        assert amplitude == pytest.approx(2 ** (bits - 1) - 1, rel=1e-3)
        assert sndr == pytest.approx(6.02 * bits + 1.76, abs=0.3)


def test_sine_fit_with_one_lsb_of_noise_loses_what_it_should():
    samples, cycles = quantised_sine(10, noise=1.0)
    # noise power 1 + 1/12 LSB^2 against 1/12 alone costs 10 log10(13) dB
    _, sndr = funcal.sine_fit(samples, cycles)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 10 * np.log10(13), abs=0.4)


def test_sine_fit_refuses_a_record_that_is_not_coherent_or_too_short():
    samples, _ = quantised_sine(10)
    with pytest.raises(funcal.ModelError):
        funcal.sine_fit(samples, samples.size / 2)
    with pytest.raises(funcal.ModelError):
        funcal.sine_fit(samples[:8], 3)


def test_largest_difference_takes_the_worst_pair_in_either_order():
    assert funcal.largest_difference([10, 20, 30], [10, 22, 29]) == 2
    assert funcal.largest_difference([10, 22, 29], [10, 20, 30]) == 2
    assert funcal.largest_difference([5, 1], [4, 4]) == 3


def test_largest_difference_refuses_lists_of_other_lengths_or_none():
    with pytest.raises(funcal.ModelError):
        funcal.largest_difference([1, 2, 3], [1, 2])
    with pytest.raises(funcal.ModelError):
        funcal.largest_difference([], [])


def test_code_error_is_a_distance_in_steps():
    assert linearity_bench.code_error(8, 8.55) == pytest.approx(0.55)
    assert linearity_bench.code_error(9, 8.55) == pytest.approx(0.45)
    with pytest.raises(funcal.ModelError):
        linearity_bench.code_error(8, float("nan"))


def test_ideal_dac_follows_the_trim_equation():
    unit = 20e-15
    dac = funcal.Dac.ideal(unit, cp1_units=1.0)
    assert funcal.cc_for_ideal(dac.bridge, unit, dac.cp1) / unit == pytest.approx(31 * 9 / 8 - 32 - 1)
    # 1.875 C in steps of C/4
    assert dac.predicted_code(1.2) == pytest.approx(7.5, abs=1e-6)
    heavier = funcal.Dac.ideal(unit, cp1_units=0.5)
    assert heavier.predicted_code(1.2) == pytest.approx(9.5, abs=1e-6)


def test_noiseless_calibration_cancels_offset_and_finds_both_edges():
    dac = funcal.Dac.ideal(20e-15, cp1_units=1.2)
    for offset in (-3e-3, 0.0, 4e-3):
        converter = funcal.Converter(dac, funcal.Comparator(offset, 0.5e-3, 0.0), 1.2)
        code, trim, found = converter.calibrate(1)
        assert found
        assert abs(code - dac.predicted_code(1.2)) < 1
        # the trim search keeps the highest code whose threshold is still below zero
        assert -0.5e-3 - 1e-12 <= converter.comparator.threshold(trim) <= 0


def test_conversion_of_mid_code_inputs_is_exact_when_trimmed():
    dac = funcal.Dac.ideal(20e-15, cp1_units=1.0)
    converter = funcal.Converter(dac, funcal.Comparator(0.0, 0.5e-3, 0.0), 1.2)
    levels = np.array([0, 37, 512, 987, 1023])
    assert list(converter.convert((levels + 0.5) * 1.2 / 1024, 7, 32)) == list(levels)


def test_inl_sigma_of_a_known_spread():
    units = 1 + 0.001 * np.tile([-1.0, 1.0], 32)
    spread = np.std(units, ddof=1)
    assert funcal.inl_sigma(units) == pytest.approx(32 * spread * np.sqrt(8))
    with pytest.raises(funcal.ModelError):
        funcal.inl_sigma([1.0, 1.0])


def test_record_reads_figures_and_takes_an_error_line_as_a_failure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("unit_ff = 20.9\nsndr_db = 60.7\n")
    assert record.figures(log) == ({"unit_ff": 20.9, "sndr_db": 60.7}, None)
    log.write_text("unit_ff = 20.9\nerror: ngspice failed\n")
    assert record.figures(log)[1] == "ngspice failed"
    assert record.figures(tmp_path / "missing.log")[1] == "the run left no figures"


def test_code_spread_floors_without_noise_and_rounds_with_it():
    import sndr
    dac = funcal.Dac.ideal(20e-15, cp1_units=1.0, step_units=0.21)
    quiet = funcal.Converter(dac, funcal.Comparator(0.0, 0.5e-3, 1e-6), 1.2, ktc_p=1e-6)
    rms, far = sndr.code_spread(quiet, 3, np.random.default_rng(1), runs=16)
    # without noise the rounding sets tie, and the code is the two searches' mean rounded up, within a step
    assert far == 0
    assert rms < 1 / np.sqrt(3) + 0.05
    noisy = funcal.Converter(dac, funcal.Comparator(0.0, 0.5e-3, 150e-6), 1.2, ktc_p=200e-6)
    rms, far = sndr.code_spread(noisy, 15, np.random.default_rng(1), runs=64)
    assert rms < 0.45
    assert far <= 0.05


def test_controller_repeats_is_read_from_the_rtl(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("module m #(\n    parameter int REPEATS = 11\n) ();\nendmodule\n")
    assert funcal.controller_repeats(source) == 11
    source.write_text("module m ();\nendmodule\n")
    with pytest.raises(funcal.ModelError):
        funcal.controller_repeats(source)


def power_runs(folder, split, whole, frame=604):
    """Run folders of the power bench (its command log) and of the whole gate-level macro (its deck and post logs)."""
    shares = dict(zip(["idd_analog_ua", "iref_ua", "idd_ctrl_ua", "idd_aon_ua"], split))
    shares["idd_ua"] = sum(split)
    run = folder / "spec/power/tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"frame_code = {frame}\n" + "".join(f"{name} = {value}\n" for name, value in shares.items()))
    run = folder / "spec/power_gates/tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"idd_ua = {whole}\n")
    (run / "post.log").write_text(f"frame_code = {frame}\n")


@pytest.fixture
def record_root(tmp_path, monkeypatch):
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(record, "ROOT", tmp_path)
    return tmp_path


def test_power_record_sums_the_split_and_compares(record_root):
    power_runs(record_root / "runs", [13.58, 0.24, 6.10, 0.30], 20.24)
    record.power(record_root / "runs", "make power-gates")
    text = (record_root / "doc/power.md").read_text()
    assert "| total | 20.220 | 20.240 |" in text
    assert "| always-on logic and isolation | 0.300 | |" in text
    assert "-0.10 percent" in text and "within the 5 percent" in text


@pytest.mark.parametrize("split", [[13.58, 0.24, 2 * 6.10, 0.30], [13.58 / 2, 0.24, 6.10, 0.30]])
def test_power_record_refuses_a_split_far_from_the_whole(record_root, split):
    power_runs(record_root / "runs", split, 20.24)
    with pytest.raises(record.RecordError):
        record.power(record_root / "runs", "make power-gates")
    assert "outside the 5 percent" in (record_root / "doc/power.md").read_text()


def test_power_record_without_the_whole_run_fails(record_root):
    power_runs(record_root / "runs", [13.58, 0.24, 6.10, 0.30], 20.24)
    (record_root / "runs/spec/power_gates/tt/run.log").write_text("error: ngspice failed\n")
    with pytest.raises(record.RecordError):
        record.power(record_root / "runs", "make power-gates")
