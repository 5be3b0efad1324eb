"""Calibration and six DC levels on transistors, with the trim equation's prediction at the same corner.

Run by the sign-off tool as a command bench: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its own decks
and works in $SIGNOFF_DIR.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import funcal  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from deck import BenchError, code_pins, common_lines, environment, forced_deck, lsb_all, run_ngspice  # noqa: E402

ROOT = Path.cwd()
LEVELS = [37, 219, 401, 603, 805, 987]
TCLK = 1 / 2.8e6
LEVEL_START = 25e-6
LEVEL_SPAN = 6e-6
# the forced code is loaded in the third frame after reset
FORCED_START = 20e-6
FORCED_CODES = [0, 15]
CALIBRATION_REPEATS = 1
RESET_TRIM = 32


def binary_source(name, node, value, vdd, bits):
    return [f"v{name}{bit} {node}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in range(bits)]


# calibration and conversions, with the controller in d_cosim

def controller():
    rtl = (ROOT / "benches/funcal_rtl.inc").read_text().replace('"$ROOT/build/cosim/funcal_ctrl"', '"funcal_ctrl"')
    if '"funcal_ctrl"' not in rtl:
        raise BenchError("benches/funcal_rtl.inc no longer names the cosim build as expected")
    return rtl


def macro_lines(env):
    """The macro with the controller in d_cosim, its pins driven as the other benches drive them."""
    return [*common_lines(env), controller(), f".param tclk={TCLK}", (ROOT / "benches/pins.inc").read_text(),
            (ROOT / "benches/fine_steps.inc").read_text(),
            "xdut vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3",
            "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd 0 funcal_rtl"]


def level_source(vref, first):
    points = [f"0 {(LEVELS[0] + 0.5) * vref / 1024}"]
    for index, level in enumerate(LEVELS):
        start = first + index * LEVEL_SPAN
        points.append(f"{start + 100e-9:.9g} {(level + 0.5) * vref / 1024}")
        if index + 1 < len(LEVELS):
            points.append(f"{start + LEVEL_SPAN:.9g} {(level + 0.5) * vref / 1024}")
    return f"vinput vin_s 0 pwl({' '.join(points)})"


def forced_code_deck(env, code):
    """The six levels with a cc code forced through the test pins, and the trim at its reset value."""
    end = FORCED_START + len(LEVELS) * LEVEL_SPAN + 1e-6
    probes = "v(vin_s) v(xdut.rstp) v(valid) " + " ".join(f"v(dout{bit})" for bit in range(10))
    lines = [f"* funcal six levels at forced code {code}", *macro_lines(env),
             level_source(float(env["vref"]), FORCED_START),
             "vrst rst_s 0 pwl(0 0 1u 0 1.002u {vdd})", "vpd pd_s 0 0", "vcal cal_s 0 0",
             "vtm0 tm0_s 0 {vdd}", "vtm1 tm1_s 0 0",
             *[f"vtc{bit} tc{bit}_s 0 {{vdd*{code >> bit & 1}}}" for bit in range(4)],
             ".control", "set wr_singlescale", "set wr_vecnames", f"save {probes}", f"tran 1n {end:.9g}",
             f"wrdata forced_{code}.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibration_deck(env, with_levels):
    vref = float(env["vref"])
    end = LEVEL_START + len(LEVELS) * LEVEL_SPAN + 4e-6 if with_levels else LEVEL_START
    lines = ["* funcal calibration and dc levels", *macro_lines(env),
             level_source(vref, LEVEL_START),
             "vrst rst_s 0 pwl(0 0 1u 0 1.002u {vdd})",
             "vpd pd_s 0 0",
             "vcal cal_s 0 pwl(0 0 3u 0 3.002u {vdd})",
             *[f"v{pin} {pin}_s 0 0" for pin in ("tm0", "tm1", "tc0", "tc1", "tc2", "tc3")],
             ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1n {end:.9g}",
             "wrdata dc.txt v(vin_s) v(xdut.rstp) v(xdut.rstx) v(xdut.xanalog.p) v(xdut.xanalog.x) v(xdut.xanalog.bl4) v(xdut.xanalog.bl5) "
             "v(xdut.cmp) v(valid) v(busy) v(calok) "
             + " ".join(f"v(dout{bit})" for bit in range(10)) + " "
             + " ".join(f"v(xdut.cc{bit})" for bit in range(4)) + " "
             + " ".join(f"v(xdut.trim{bit})" for bit in range(6)),
             ".endc", ".end"]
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


def level_codes(columns, vdd, first=LEVEL_START):
    windows = [(first + index * LEVEL_SPAN, first + (index + 1) * LEVEL_SPAN) for index in range(len(LEVELS))]
    return measure.codes_in_windows(measure.conversions(columns, vdd), windows)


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
        link = folder / "funcal_ctrl"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(ROOT / "build/cosim/funcal_ctrl")

        # the transistor runs and the model's block simulations go side by side, one ngspice thread each
        with ThreadPoolExecutor(max_workers=4) as pool:
            transistors = pool.submit(run_ngspice, folder, "dc", calibration_deck(env, not args.calibrate_only))
            forced = {} if args.calibrate_only else {
                code: pool.submit(run_ngspice, folder, f"forced_{code}", forced_code_deck(env, code)) for code in FORCED_CODES}
            model = pool.submit(blocks.dac_block, env, folder) if args.calibrate_only else pool.submit(blocks.converter, env, folder)
            transistors.result()
            for job in forced.values():
                job.result()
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

        if args.calibrate_only:
            print(f"residual_p_mv = {residual_at_p(env, folder, result['cc']) * 1e3:.4f}")
            # the neighbours show where the residual changes sign
            for code in range(max(0, result["cc"] - 2), min(trim.CODES, result["cc"] + 3)):
                if code != result["cc"]:
                    print(f"residual_{code}_mv = {residual_at_p(env, folder, code) * 1e3:.4f}")
                print(f"model_residual_{code}_mv = {dac.calibration_step(code, float(env['vref'])) * 1e3:.4f}")
            return 0

        codes = level_codes(columns, vdd)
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
        for code in FORCED_CODES:
            forced_codes = level_codes(measure.read_wrdata(folder / f"forced_{code}.txt"), vdd, FORCED_START)
            model_forced = model_codes(model, code, RESET_TRIM)
            for level, transistor, predicted in zip(LEVELS, forced_codes, model_forced):
                print(f"code_{level}_cc{code} = {transistor}")
                print(f"model_{level}_cc{code} = {predicted}")
            transistor_codes += forced_codes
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
