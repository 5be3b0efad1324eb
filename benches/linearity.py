"""Linearity of one corner and mismatch sample on the model, from that sample's block simulations."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import funcal  # noqa: E402

RESET_CODE = 8
RESET_TRIM = 32
# the calibration's noise gets a stream of its own, fixed by the sample's seed
STREAM = 7919


def code_error(code, prediction):
    """Distance of a calibration code from the trim equation's real-valued code, in steps."""
    if not np.isfinite(prediction):
        raise funcal.ModelError(f"the predicted code is {prediction}")
    return abs(code - prediction)


def main():
    try:
        folder, converter, rng, repeats = blocks.sample_model(STREAM)
        dac, vref = converter.dac, converter.vref

        prediction = dac.predicted_code(vref)
        code, trim, found = converter.calibrate(repeats, rng, noisy=True)
        figures = {}
        for name, cc, trim_code in (("before", RESET_CODE, RESET_TRIM), ("after", code, trim), ("cc0", 0, trim)):
            ramp, codes = funcal.ramp_codes(converter, cc, trim_code)
            inl, dnl = funcal.linearity(ramp, codes)
            figures[f"inl_{name}_lsb"] = np.abs(inl).max()
            figures[f"dnl_{name}_lsb"] = np.abs(dnl).max()
            np.savetxt(folder / f"linearity_{name}.txt", np.column_stack([np.arange(1, funcal.CODES), inl,
                       np.append(dnl, np.nan)]), header="code inl_lsb dnl_lsb", fmt="%.6g")

        error = code_error(code, prediction)
        print(f"unit_ff = {dac.unit * 1e15:.4f}")
        print(f"bridge_units = {dac.bridge / dac.unit:.4f}")
        print(f"cp1_units = {dac.cp1 / dac.unit:.4f}")
        print(f"cp2_units = {dac.cp2 / dac.unit:.4f}")
        print(f"cc_step_units = {dac.step / dac.unit:.4f}")
        print(f"offset_mv = {converter.comparator.offset * 1e3:.4f}")
        print(f"trim_step_mv = {converter.comparator.trim_step * 1e3:.4f}")
        print(f"comparator_noise_uv = {converter.comparator.noise * 1e6:.2f}")
        print(f"ktc_p_uv = {converter.ktc_p * 1e6:.2f}")
        print(f"ktc_input_uv = {converter.ktc_input * 1e6:.2f}")
        print(f"unit_sigma_pct = {100 * np.std(dac.units, ddof=1) / np.mean(dac.units):.4f}")
        print(f"inl_sigma_lsb = {funcal.inl_sigma(dac.units):.4f}")
        print(f"cal_pred = {prediction:.3f}")
        print(f"cal_code = {code}")
        print(f"trim_code = {trim}")
        print(f"edges_found = {int(found)}")
        print(f"code_err_steps = {error:.3f}")
        print(f"code_far = {int(error > 1)}")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    except blocks.ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
