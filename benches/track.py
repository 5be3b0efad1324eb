"""The sampling path alone, tracking the sndr record's sine near Nyquist, with its SNDR and harmonics."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import funcal  # noqa: E402
from deck import environment  # noqa: E402
from sndr import record_sine  # noqa: E402

HARMONICS = range(2, 6)


def figures(phases, samples, orders=8):
    """Amplitude, SNDR against a sine fit and the second to fifth harmonics in dBc, of samples taken at known
    phases of one sine."""
    mean, cosines, sines = funcal.phase_fit(phases, samples, 1)
    fitted = mean + cosines[0] * np.cos(phases) + sines[0] * np.sin(phases)
    amplitude = float(np.hypot(cosines[0], sines[0]))
    residual = float(np.mean((samples - fitted) ** 2))
    # no sampled circuit gives 180 dB, so such samples were not simulated
    if not residual > (1e-9 * amplitude) ** 2:
        raise funcal.ModelError("the samples are an exact sine")
    found = {"amplitude_v": amplitude, "sndr_db": 10 * np.log10(amplitude ** 2 / 2 / residual)}
    _, cosines, sines = funcal.phase_fit(phases, samples, orders)
    for order in HARMONICS:
        found[f"hd{order}_dbc"] = 20 * np.log10(np.hypot(cosines[order - 1], sines[order - 1]) / amplitude)
    return found


def main():
    try:
        env = environment()
        frequency, amplitude = record_sine(float(env["vref"]))
        phases, inputs, samples = blocks.tracking(env, Path(env["dir"]), frequency, amplitude)
        found = figures(phases, samples)
        sampler = funcal.Sampler.from_errors(frequency, amplitude, phases, samples - inputs)
    except blocks.ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"frequency_khz = {frequency / 1e3:.3f}")
    print(f"input_amplitude_v = {amplitude:.4f}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name.endswith("_v") else f"{name} = {value:.2f}")
    print(f"error_rms_uv = {sampler.rms() * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
