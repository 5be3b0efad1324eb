"""Calibration and six DC levels on transistors, with the trim equation's prediction at the same corner.

Run by the sign-off tool as a command bench: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its own decks
and works in $SIGNOFF_DIR.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import funcal  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from deck import (TCLK, BenchError, code_pins, environment, forced_deck, link_controller, lsb_all,  # noqa: E402
                  macro_lines, run_ngspice)

LEVELS = [37, 219, 401, 603, 805, 987]
FRAME = 14 * TCLK
# sampling instants with the controller at R = 1, from the rtl's sequence: the first frame after a calibration
# that starts at the first frame boundary, and the first frame after a code forced from reset
AFTER_CALIBRATION = 70 * TCLK
FORCED_FIRST = 48 * TCLK
FORCED_CODES = [0, 15]
CALIBRATION_REPEATS = 1
RESET_TRIM = 32


# calibration and conversions, with the controller in d_cosim

def level_switches(first_sample, count):
    """Times at which the input moves to each frame's level, in the middle of the frame before it."""
    return [first_sample + (index - 0.5) * FRAME for index in range(count)]


def level_source(vref, levels, switches):
    points = [f"0 {(levels[0] + 0.5) * vref / 1024}"]
    for before, level, when in zip(levels, levels[1:], switches[1:]):
        points += [f"{when:.9g} {(before + 0.5) * vref / 1024}", f"{when + 100e-9:.9g} {(level + 0.5) * vref / 1024}"]
    return f"vinput vin_s 0 pwl({' '.join(points)})"


def forced_code_deck(env):
    """Six levels at each forced cc code in turn, with the trim at its reset value.

    The first code is forced from reset; the second is set after the sixth level's sampling instant and taken in
    that frame's guard cycle, so the next frame converts with it."""
    levels = LEVELS * len(FORCED_CODES)
    switches = level_switches(FORCED_FIRST, len(levels))
    change = FORCED_FIRST + (len(LEVELS) - 1) * FRAME + 2 * TCLK
    end = FORCED_FIRST + (len(levels) - 1) * FRAME + 12 * TCLK
    probes = "v(vin_s) v(xdut.rstp) v(valid) " + " ".join(f"v(dout{bit})" for bit in range(10))
    first, second = FORCED_CODES
    tcode = [f"vtc{bit} tc{bit}_s 0 pwl(0 {{vdd*{first >> bit & 1}}} {change:.9g} {{vdd*{first >> bit & 1}}} "
             f"{change + 2e-9:.9g} {{vdd*{second >> bit & 1}}})" for bit in range(4)]
    lines = [f"* funcal six levels at forced codes {first} and {second}", *macro_lines(env),
             level_source(float(env["vref"]), levels, switches),
             "vrst rst_s 0 pwl(0 0 1u 0 1.002u {vdd})", "vpd pd_s 0 0", "vcal cal_s 0 0",
             "vtm0 tm0_s 0 {vdd}", "vtm1 tm1_s 0 0", *tcode,
             ".control", "set wr_singlescale", "set wr_vecnames", f"save {probes}", f"tran 2n {end:.9g}",
             f"wrdata forced.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibration_deck(env, with_levels):
    switches = level_switches(AFTER_CALIBRATION, len(LEVELS))
    end = AFTER_CALIBRATION + (len(LEVELS) - 1) * FRAME + 12 * TCLK if with_levels else AFTER_CALIBRATION
    probes = ("v(vin_s) v(xdut.rstp) v(valid) v(busy) v(calok) "
              + " ".join(f"v(dout{bit})" for bit in range(10)) + " "
              + " ".join(f"v(xdut.cc{bit})" for bit in range(4)) + " "
              + " ".join(f"v(xdut.trim{bit})" for bit in range(6)))
    lines = ["* funcal calibration and dc levels", *macro_lines(env),
             level_source(float(env["vref"]), LEVELS, switches),
             "vrst rst_s 0 pwl(0 0 1u 0 1.002u {vdd})",
             "vpd pd_s 0 0",
             "vcal cal_s 0 pwl(0 0 3u 0 3.002u {vdd})",
             *[f"v{pin} {pin}_s 0 0" for pin in ("tm0", "tm1", "tc0", "tc1", "tc2", "tc3")],
             ".control", "set wr_singlescale", "set wr_vecnames", f"save {probes}", f"tran 2n {end:.9g}",
             f"wrdata dc.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibration_result(columns, vdd):
    time = measure.column(columns, "time")
    falls = measure.edges(time, measure.column(columns, "v(busy)"), vdd / 2, rising=False)
    rises = measure.edges(time, measure.column(columns, "v(busy)"), vdd / 2, rising=True)
    if not rises:
        raise BenchError("busy never rose after cal")
    ends = [fall for fall in falls if fall > rises[0]]
    if not ends:
        raise BenchError("busy never fell: the calibration did not end within the run")
    settled = ends[0] + TCLK
    calok = measure.value_at(time, measure.column(columns, "v(calok)"), settled) > vdd / 2
    cc = measure.code_at(columns, settled, vdd / 2, width=4, prefix="v(xdut.cc")
    trim_code = measure.code_at(columns, settled, vdd / 2, width=6, prefix="v(xdut.trim")
    return {"end": ends[0], "calok": calok, "cc": cc, "trim": trim_code}


def nearest_code(residuals):
    """The code whose residual at p lies nearest zero, from {code: residual}; the lower code on a tie."""
    if not residuals or not all(math.isfinite(value) for value in residuals.values()):
        raise BenchError(f"no residuals to choose from: {residuals}")
    return min(sorted(residuals), key=lambda code: abs(residuals[code]))


def level_codes(columns, vdd, switches, after=0.0):
    """The code of each level's frame, sampled between the input's move to it and its next move."""
    edges = [max(switches[0], after), *switches[1:], float("inf")]
    return measure.codes_in_windows(measure.conversions(columns, vdd), list(zip(edges, edges[1:])))


def model_codes(converter, cc, trim_code):
    vin = [(level + 0.5) * converter.vref / 1024 for level in LEVELS]
    return [int(code) for code in converter.convert(vin, cc, trim_code)]


# capacitances at node x, with the analog core's pins held by sources

def residual_at_p(env, folder, code):
    """The step at p when the whole lsb array goes up and the msb unit of bit 5 goes down, at one cc code."""
    steps = [(0.2e-6, {**code_pins(code), "dm0": 1}), (1.0e-6, {"rstx": 0}), (1.5e-6, {"rstp": 0}),
             (2.0e-6, {**lsb_all(1), "dm0": 0}), (3.0e-6, {"rstp": 1, "rstx": 1})]
    run_ngspice(folder, "residual", forced_deck(env, steps, ["v(xanalog.p)"], "residual"))
    columns = measure.read_wrdata(folder / "residual.txt")
    time, p = measure.column(columns, "time"), measure.column(columns, "v(xanalog.p)")
    return measure.value_at(time, p, 2.9e-6) - measure.value_at(time, p, 1.95e-6)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--calibrate-only", action="store_true")
    args = parser.parse_args()
    try:
        env = environment()
        folder = Path(env["dir"])
        vdd = float(env["vdd"])
        link_controller(folder)

        # the transistor runs and the model's block simulations go side by side, one ngspice thread each
        with ThreadPoolExecutor(max_workers=4) as pool:
            transistors = pool.submit(run_ngspice, folder, "dc", calibration_deck(env, not args.calibrate_only))
            forced = None if args.calibrate_only else pool.submit(run_ngspice, folder, "forced", forced_code_deck(env))
            model = pool.submit(blocks.dac_block, env, folder) if args.calibrate_only else pool.submit(blocks.converter, env, folder)
            transistors.result()
            if forced:
                forced.result()
            model = model.result()

        columns = measure.read_wrdata(folder / "dc.txt")
        result = calibration_result(columns, vdd)
        print(f"cal_done = {int(result['calok'])}")
        print(f"cal_code = {result['cc']}")
        print(f"trim_code = {result['trim']}")
        print(f"cal_end_us = {result['end'] * 1e6:.3f}")

        dac = model[1] if args.calibrate_only else model.dac
        prediction = dac.predicted_code(float(env["vref"]))
        print(f"cp1_units = {dac.cp1 / dac.unit:.3f}")
        print(f"bridge_units = {dac.bridge / dac.unit:.4f}")
        print(f"cc_step_units = {dac.step / dac.unit:.4f}")
        print(f"cal_pred = {prediction:.3f}")
        print(f"cal_step_err = {abs(result['cc'] - prediction):.3f}")

        # a transient has no noise, so the rounding step keeps the lower code when the residual is small;
        # the block simulation's residual at p tells which neighbour is nearer
        vref = float(env["vref"])
        around = {code: dac.calibration_step(code, vref)
                  for code in range(max(0, result["cc"] - 1), min(trim.CODES, result["cc"] + 2))}
        print(f"cal_code_nearest = {nearest_code(around)}")
        for code, residual in around.items():
            print(f"block_residual_{code}_mv = {residual * 1e3:.4f}")

        if args.calibrate_only:
            print(f"residual_p_mv = {residual_at_p(env, folder, result['cc']) * 1e3:.4f}")
            # the neighbours show where the residual changes sign
            for code in range(max(0, result["cc"] - 2), min(trim.CODES, result["cc"] + 3)):
                if code != result["cc"]:
                    print(f"residual_{code}_mv = {residual_at_p(env, folder, code) * 1e3:.4f}")
            return 0

        codes = level_codes(columns, vdd, level_switches(AFTER_CALIBRATION, len(LEVELS)), result["end"])
        for level, code in zip(LEVELS, codes):
            print(f"code_{level} = {code}")
        figures = measure.dc_figures(LEVELS, codes)
        for name, value in figures.items():
            print(f"{name} = {value:.3f}")

        # the model against the transistors, after its own calibration and at the forced codes
        model_cc, model_trim, _ = model.calibrate(CALIBRATION_REPEATS)
        print(f"model_cal_code = {model_cc}")
        print(f"model_trim_code = {model_trim}")
        transistor_codes, predicted_codes = list(codes), model_codes(model, model_cc, model_trim)
        levels = LEVELS * len(FORCED_CODES)
        forced_codes = level_codes(measure.read_wrdata(folder / "forced.txt"), vdd, level_switches(FORCED_FIRST, len(levels)))
        for index, code in enumerate(FORCED_CODES):
            transistor = forced_codes[index * len(LEVELS):(index + 1) * len(LEVELS)]
            model_forced = model_codes(model, code, RESET_TRIM)
            for level, one, predicted in zip(LEVELS, transistor, model_forced):
                print(f"code_{level}_cc{code} = {one}")
                print(f"model_{level}_cc{code} = {predicted}")
            transistor_codes += transistor
            predicted_codes += model_forced
        for level, predicted in zip(LEVELS, predicted_codes):
            print(f"model_{level} = {predicted}")
        print(f"model_diff_lsb = {funcal.largest_difference(predicted_codes, transistor_codes)}")
    except (BenchError, measure.MeasureError, funcal.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
