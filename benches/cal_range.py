"""The trim code that the DAC core alone predicts with its drivers, from the model's block simulation of the core."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import trim  # noqa: E402
from deck import BenchError, environment  # noqa: E402


def range_of(dac, vref):
    """The printed figures of a Dac: the trim equation's code and its margin, Cp1 and the Cc step in units."""
    if not dac.unit > 0:
        raise BenchError(f"the unit of bit 5 is {dac.unit} F")
    code = dac.predicted_code(vref)
    figures = {"unit_ff": dac.unit * 1e15, "bridge_ff": dac.bridge * 1e15, "range_margin_steps": trim.margin(code),
               "cp1_units": dac.cp1 / dac.unit, "cc_step_units": dac.step / dac.unit, "cal_pred": code}
    if not all(math.isfinite(value) for value in figures.values()):
        raise BenchError(f"a figure is not a number: {figures}")
    return figures


def main():
    try:
        env = environment()
        _, dac = blocks.dac_block(env, Path(env["dir"]), load=[])
        figures = range_of(dac, float(env["vref"]))
    except blocks.ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name.endswith("_ff") else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
