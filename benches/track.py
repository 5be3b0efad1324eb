"""The sampling path alone, tracking the sndr record's sine near Nyquist, with its SNDR and harmonics."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import funcal  # noqa: E402
from deck import environment  # noqa: E402
from sndr import record_sine  # noqa: E402


def main():
    try:
        env = environment()
        frequency, amplitude = record_sine(float(env["vref"]))
        phases, inputs, samples = blocks.tracking(env, Path(env["dir"]), frequency, amplitude)
        found = funcal.phase_figures(phases, samples)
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
