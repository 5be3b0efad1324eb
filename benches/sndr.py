"""SNDR near Nyquist on the model, with the noise of .noise and the code of a noisy calibration."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import funcal  # noqa: E402
from deck import TCLK, environment  # noqa: E402

RECORD = 4096
# a prime number of cycles, so every sample falls on its own phase; 99.56 kHz at 200 kS/s
CYCLES = 2039
# 0.2 dB below full scale keeps the peaks clear of the offset
AMPLITUDE = 0.977
SPREAD_REPEATS = [1, 3, 5, 7, 9, 11, 13, 15, 21, 31]
SPREAD_RUNS = 200
FAR_SHARE = 0.01
STREAM = 104729


def code_spread(converter, repeats, rng, runs=SPREAD_RUNS, shifts=8):
    """RMS distance of noisy calibration codes from the trim equation's real-valued code, and the share more than
    one step from it. Cp1 is moved through one cc step in equal parts, so that the edge takes every place between
    two codes."""
    dac = converter.dac
    distances = []
    for shift in np.arange(shifts) / shifts:
        moved = replace(converter, dac=replace(dac, cp1=dac.cp1 + shift * dac.step))
        prediction = moved.dac.predicted_code(moved.vref)
        distances += [moved.calibrate(repeats, rng, noisy=True)[0] - prediction for _ in range(runs // shifts)]
    distances = np.abs(distances)
    return float(np.sqrt(np.mean(distances ** 2))), float(np.mean(distances > 1))


def record_sine(vref):
    """Frequency at 200 kS/s and amplitude of the record's input."""
    return CYCLES / RECORD / (14 * TCLK), AMPLITUDE * vref / 2


def sine_record(converter, cc, trim, rng):
    """The record's codes, each sample moved by the sampling path's error at its phase."""
    frequency, amplitude = record_sine(converter.vref)
    sampler = converter.sampler
    if sampler.cosines and not (np.isclose(sampler.frequency, frequency) and np.isclose(sampler.amplitude, amplitude)):
        raise funcal.ModelError(f"the sampler was run at {sampler.frequency:.6g} Hz and {sampler.amplitude:.4g} V, "
                                f"the record is at {frequency:.6g} Hz and {amplitude:.4g} V")
    phase = 2 * np.pi * CYCLES * np.arange(RECORD) / RECORD
    vin = converter.vref / 2 + amplitude * np.sin(phase) + sampler.error(phase)
    return converter.convert(vin, cc, trim, rng, noisy=True)


def main():
    try:
        folder, converter, rng, repeats = blocks.sample_model(STREAM)
        frequency, amplitude = record_sine(converter.vref)
        phases, inputs, samples = blocks.tracking(environment(), folder, frequency, amplitude)
        converter = replace(converter, sampler=funcal.Sampler.from_errors(frequency, amplitude, phases, samples - inputs))
        sampler_sndr = funcal.phase_figures(phases, samples)["sndr_db"]

        cc, trim, found = converter.calibrate(repeats, rng, noisy=True)
        codes = sine_record(converter, cc, trim, rng)
        np.savetxt(folder / "sndr_codes.txt", codes, fmt="%d", header=f"cycles {CYCLES} record {RECORD}")
        amplitude, sndr = funcal.sine_fit(codes, CYCLES)
        quiet = replace(converter, comparator=replace(converter.comparator, noise=0.0), ktc_p=0.0, ktc_input=0.0)
        _, quiet_sndr = funcal.sine_fit(sine_record(quiet, cc, trim, rng), CYCLES)
        _, unsampled_sndr = funcal.sine_fit(sine_record(replace(converter, sampler=funcal.Sampler()), cc, trim, rng),
                                            CYCLES)

        print(f"comparator_noise_uv = {converter.comparator.noise * 1e6:.2f}")
        print(f"ktc_input_uv = {converter.ktc_input * 1e6:.2f}")
        print(f"ktc_p_uv = {converter.ktc_p * 1e6:.2f}")
        print(f"sampler_error_uv = {converter.sampler.rms() * 1e6:.2f}")
        print(f"sampler_sndr_db = {sampler_sndr:.2f}")
        print(f"cal_code = {cc}")
        print(f"edges_found = {int(found)}")
        print(f"amplitude_lsb = {amplitude:.2f}")
        print(f"sndr_db = {sndr:.3f}")
        print(f"enob_bits = {(sndr - 1.76) / 6.02:.3f}")
        print(f"sndr_noiseless_db = {quiet_sndr:.3f}")
        print(f"sndr_without_sampler_db = {unsampled_sndr:.3f}")
        for order in (2, 3):
            print(f"hd{order}_dbc = {funcal.harmonic_dbc(codes, CYCLES, order):.2f}")

        # the controller's default repeat count is the smallest odd one whose calibrations stay within a step
        spreads = {repeats: code_spread(converter, repeats, rng) for repeats in SPREAD_REPEATS}
        for repeats, (rms, far) in spreads.items():
            print(f"code_rms_r{repeats} = {rms:.3f}")
            print(f"code_far_r{repeats} = {far:.3f}")
        # a share from 200 calibrations is coarse, so R must hold it together with every larger R tried
        enough = [repeats for repeats in SPREAD_REPEATS
                  if all(far <= FAR_SHARE for more, (_, far) in spreads.items() if more >= repeats)]
        print(f"repeats_needed = {enough[0] if enough else SPREAD_REPEATS[-1] + 2}")
    except blocks.ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
