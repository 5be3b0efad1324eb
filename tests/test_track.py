import numpy as np
import pytest

import blocks
import funcal
import measure
import sndr
from deck import TCLK

FRAMES = blocks.TRACK_FRAMES
PHASES = 2 * np.pi * np.arange(FRAMES) / FRAMES
AMPLITUDE = 0.5862


def record_converter(sampler=None):
    dac = funcal.Dac.ideal(20e-15, cp1_units=1.0)
    comparator = funcal.Comparator(0.0, 0.5e-3, 0.0)
    return funcal.Converter(dac, comparator, 1.2, sampler=sampler or funcal.Sampler())


def record_codes(sampler=None):
    return sndr.sine_record(record_converter(sampler), 7, 32, np.random.default_rng(1))


def second_harmonic(level):
    frequency, amplitude = sndr.record_sine(1.2)
    errors = level * amplitude * np.cos(2 * PHASES + 0.3)
    return funcal.Sampler.from_errors(frequency, amplitude, PHASES, errors)


# figures of the sampling path alone

@pytest.mark.parametrize("level", [1e-3, 2e-3])
def test_a_second_harmonic_gives_its_level_and_the_sndr(level):
    samples = 0.6 + AMPLITUDE * np.sin(PHASES + 0.7) + level * AMPLITUDE * np.sin(2 * PHASES)
    found = funcal.phase_figures(PHASES, samples)
    assert found["amplitude_v"] == pytest.approx(AMPLITUDE, rel=1e-9)
    assert found["hd2_dbc"] == pytest.approx(20 * np.log10(level), abs=0.01)
    assert found["sndr_db"] == pytest.approx(-20 * np.log10(level), abs=0.01)
    assert found["hd3_dbc"] < -200


def test_harmonics_are_told_apart():
    samples = AMPLITUDE * np.sin(PHASES) + 1e-3 * np.cos(3 * PHASES) + 3e-4 * np.sin(5 * PHASES)
    found = funcal.phase_figures(PHASES, samples)
    assert found["hd3_dbc"] == pytest.approx(20 * np.log10(1e-3 / AMPLITUDE), abs=0.01)
    assert found["hd5_dbc"] == pytest.approx(20 * np.log10(3e-4 / AMPLITUDE), abs=0.01)
    assert found["hd2_dbc"] < -200


def test_an_exact_sine_or_a_garbled_sample_fails():
    with pytest.raises(funcal.ModelError):
        funcal.phase_figures(PHASES, AMPLITUDE * np.sin(PHASES))
    samples = AMPLITUDE * np.sin(PHASES) + 1e-4 * np.sin(2 * PHASES)
    samples[3] = np.nan
    with pytest.raises(funcal.ModelError):
        funcal.phase_figures(PHASES, samples)
    with pytest.raises(funcal.ModelError):
        funcal.phase_figures(PHASES[:-1], samples)


# the bench's frames

@pytest.mark.parametrize("frequency", [96.875e3, sndr.record_sine(1.2)[0]])
def test_frames_fall_on_equally_spaced_phases(frequency):
    period = blocks.track_period(frequency)
    assert period >= blocks.TRACK_CYCLES * TCLK
    strides = period * FRAMES * frequency
    assert strides == pytest.approx(round(strides)) and round(strides) % 2 == 1
    phases = np.sort(2 * np.pi * frequency * (1.5 * TCLK + period * np.arange(FRAMES)) % (2 * np.pi))
    assert np.diff(phases) == pytest.approx(2 * np.pi / FRAMES)


def test_each_frame_samples_after_two_cycles_of_tracking_and_before_bit_9():
    period = blocks.track_period(1e5)
    steps = blocks.track_steps(period)
    assert [when for when, _ in steps] == sorted(when for when, _ in steps)
    starts = [when for when, changes in steps if changes.get("smp") == 1]
    opens = [when for when, changes in steps if changes.get("rstp") == 0]
    trials = [when for when, changes in steps if changes.get("dm4") == 1]
    assert len(starts) == len(opens) == len(trials) == FRAMES
    assert np.array(opens) - np.array(starts) == pytest.approx(1.5 * TCLK)
    assert np.array(trials) - np.array(opens) == pytest.approx(0.5 * TCLK)


def waveform(frames=FRAMES, level=0.5):
    time = np.linspace(0, frames * 1e-6 + 0.2e-6, 20 * frames + 5)
    reset = np.where((time % 1e-6) < 0.5e-6, 1.8, 0.0)
    columns = {"time": list(time), "v(rstp_a)": list(reset), "v(vin_s)": list(0.6 + 0 * time)}
    for name in blocks.MSB_WEIGHTS:
        columns[f"v({name})"] = list(level + 0 * time)
    columns["v(bm4)"] = list(level + 0.032 + 0 * time)
    return columns


def test_the_plates_are_weighted_by_their_units():
    phases, inputs, samples = blocks.sampled_charge(waveform(), 1.8, 1e3)
    assert samples == pytest.approx(0.5 + 0.032 * 16 / 32)
    assert inputs == pytest.approx(0.6)
    assert phases[1] - phases[0] == pytest.approx(2 * np.pi * 1e3 * 1e-6, rel=1e-3)


def test_a_missing_sampling_instant_or_plate_fails():
    with pytest.raises(measure.MeasureError):
        blocks.sampled_charge(waveform(frames=FRAMES - 1), 1.8, 1e3)
    columns = waveform()
    del columns["v(bg)"]
    with pytest.raises(measure.MeasureError):
        blocks.sampled_charge(columns, 1.8, 1e3)


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "track.txt"
    path.write_text("time v(rstp_a)\n0 1.8\n1e-9 garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


# the sampler's error in the model

def test_the_sampler_returns_its_error_at_any_phase():
    errors = 1e-4 + 2e-4 * np.sin(PHASES) + 5e-5 * np.cos(3 * PHASES)
    sampler = funcal.Sampler.from_errors(1e5, AMPLITUDE, PHASES, errors)
    between = np.linspace(0, 2 * np.pi, 97)
    assert sampler.error(between) == pytest.approx(1e-4 + 2e-4 * np.sin(between) + 5e-5 * np.cos(3 * between))
    assert sampler.rms() == pytest.approx(5e-5 / np.sqrt(2))


def test_a_known_second_harmonic_shows_in_the_models_spectrum():
    _, amplitude = sndr.record_sine(1.2)
    for level in (3e-3, 1e-3):
        hd2 = funcal.harmonic_dbc(record_codes(second_harmonic(level)), sndr.CYCLES, 2)
        assert hd2 == pytest.approx(20 * np.log10(level), abs=0.5)


def test_a_zero_error_leaves_the_record_as_it_was():
    frequency, amplitude = sndr.record_sine(1.2)
    still = funcal.Sampler.from_errors(frequency, amplitude, PHASES, np.zeros(FRAMES))
    assert np.array_equal(record_codes(still), record_codes())
    assert funcal.sine_fit(record_codes(still), sndr.CYCLES) == funcal.sine_fit(record_codes(), sndr.CYCLES)


def test_a_sampler_run_at_another_sine_fails():
    _, amplitude = sndr.record_sine(1.2)
    other = funcal.Sampler.from_errors(96.875e3, amplitude, PHASES, 1e-4 * np.cos(2 * PHASES))
    with pytest.raises(funcal.ModelError):
        record_codes(other)


def test_harmonic_levels_of_a_record():
    phase = 2 * np.pi * sndr.CYCLES * np.arange(sndr.RECORD) / sndr.RECORD
    samples = 500 * np.sin(phase) + 0.5 * np.sin(2 * phase) + 0.25 * np.cos(3 * phase)
    assert funcal.harmonic_dbc(samples, sndr.CYCLES, 2) == pytest.approx(-60.0, abs=0.01)
    assert funcal.harmonic_dbc(samples, sndr.CYCLES, 3) == pytest.approx(-66.02, abs=0.01)
    with pytest.raises(funcal.ModelError):
        funcal.harmonic_dbc(samples[:8], sndr.CYCLES, 2)
