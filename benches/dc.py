"""Calibration and six DC levels on transistors, with the trim equation's prediction at the same corner.

Run by the sign-off tool as a command bench: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its own decks
and works in $SIGNOFF_DIR.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402
from deck import KIT_CELLS, BenchError, environment, run_ngspice  # noqa: E402

ROOT = Path.cwd()
LEVELS = [37, 219, 401, 603, 805, 987]
TCLK = 1 / 2.8e6
LEVEL_START = 25e-6
LEVEL_SPAN = 6e-6
CORE = "xdut.xanalog.xdac"


def common_lines(env):
    return [f'.include "{env["header"]}"', f'.include "{env["netlist"]}"', f'.include "{KIT_CELLS}"',
            f'.include "{ROOT / "spice/funcal_analog.spice"}"']


def binary_source(name, node, value, vdd, bits):
    return [f"v{name}{bit} {node}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in range(bits)]


# calibration and conversions, with the controller in d_cosim

def calibration_deck(env, with_levels, bridge, unit):
    vref = float(env["vref"])
    end = LEVEL_START + len(LEVELS) * LEVEL_SPAN + 4e-6 if with_levels else LEVEL_START
    rtl = (ROOT / "benches/funcal_rtl.inc").read_text().replace('"$ROOT/build/cosim/funcal_ctrl"', '"funcal_ctrl"')
    if '"funcal_ctrl"' not in rtl:
        raise BenchError("benches/funcal_rtl.inc no longer names the cosim build as expected")
    points = [f"0 {(LEVELS[0] + 0.5) * vref / 1024}"]
    for index, level in enumerate(LEVELS):
        start = LEVEL_START + index * LEVEL_SPAN
        points.append(f"{start + 100e-9} {(level + 0.5) * vref / 1024}")
        if index + 1 < len(LEVELS):
            points.append(f"{start + LEVEL_SPAN} {(level + 0.5) * vref / 1024}")
    lines = ["* funcal calibration and dc levels", *common_lines(env), rtl,
             f".param tclk={TCLK}", (ROOT / "benches/pins.inc").read_text(), (ROOT / "benches/fine_steps.inc").read_text(),
             "xdut vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3",
             "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd 0 funcal_rtl",
             f"vinput vin_s 0 pwl({' '.join(points)})",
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
             f"print {trim.device_capacitance(CORE, bridge)} {trim.device_capacitance(CORE, unit)}",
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


def level_codes(columns, vdd):
    windows = [(LEVEL_START + index * LEVEL_SPAN, LEVEL_START + (index + 1) * LEVEL_SPAN) for index in range(len(LEVELS))]
    return measure.codes_in_windows(measure.conversions(columns, vdd), windows)


# capacitances at node x, with the analog core's pins held by sources

def forced_deck(env, steps, probes, name):
    """A transient of funcal_analog with its control pins driven by piecewise-linear sources through its own buffers."""
    vdd = float(env["vdd"])
    pins = ["smp", "rstp", "rstx", *(f"dm{bit}" for bit in range(5)), *(f"dl{bit}" for bit in range(6)),
            *(f"cc{bit}" for bit in range(4)), *(f"trim{bit}" for bit in range(6)), "clk_cmp", "pda"]
    start = {"rstp": 1, "rstx": 1, "trim5": 1}
    lines = [f"* funcal {name}", *common_lines(env),
             "vsupply vdd 0 {}".format(vdd), f"vrefsrc vref_s 0 {env['vref']}", "rref vref_s vref 50",
             f"vcmsrc vcm_s 0 {env['vcm']}", "rcm vcm_s vcm 50", "rsource vin 0 1k",
             f"xanalog vin vref vcm cmp {' '.join(pins)} vdd 0 funcal_analog"]
    for pin in pins:
        level, points = start.get(pin, 0), [f"0 {start.get(pin, 0) * vdd}"]
        for when, changes in steps:
            if pin in changes and changes[pin] != level:
                points += [f"{when:.9g} {level * vdd}", f"{when + 2e-9:.9g} {changes[pin] * vdd}"]
                level = changes[pin]
        lines.append(f"v{pin} {pin} 0 pwl({' '.join(points)})")
    end = steps[-1][0] + 1e-6
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1n {end:.9g}",
              f"wrdata {name}.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lsb_all(level):
    return {f"dl{bit}": level for bit in range(6)}


def code_pins(code):
    return {f"cc{bit}": code >> bit & 1 for bit in range(4)}


def residual_at_p(env, folder, code):
    """The step at p when the whole lsb array goes up and the msb unit of bit 5 goes down, at one cc code."""
    steps = [(0.2e-6, {**code_pins(code), "dm0": 1}), (1.0e-6, {"rstx": 0}), (1.5e-6, {"rstp": 0}),
             (2.0e-6, {**lsb_all(1), "dm0": 0}), (3.0e-6, {"rstp": 1, "rstx": 1})]
    run_ngspice(folder, "residual", forced_deck(env, steps, ["v(xanalog.p)"], "residual"))
    columns = measure.read_wrdata(folder / "residual.txt")
    time, p = measure.column(columns, "time"), measure.column(columns, "v(xanalog.p)")
    return measure.value_at(time, p, 2.9e-6) - measure.value_at(time, p, 1.95e-6)


def x_ratios(columns, vdd):
    """Each rise of the whole lsb array in calibration, with x released: the cc code and the bottoms' step over x's step.

    That ratio is the total capacitance at x over the lsb array's, so it needs no unit value."""
    time = measure.column(columns, "time")
    x, bottom, termination = (measure.column(columns, name) for name in
                              ("v(xdut.xanalog.x)", "v(xdut.xanalog.bl4)", "v(xdut.xanalog.bl5)"))
    busy, reset = measure.column(columns, "v(busy)"), measure.column(columns, "v(xdut.rstx)")
    vref = max(bottom)
    points = []
    for rise in measure.edges(time, termination, vref / 2, rising=True):
        held = measure.value_at(time, reset, rise - 20e-9) > vdd / 2
        if held or measure.value_at(time, busy, rise) < vdd / 2 or rise + 200e-9 > time[-1]:
            continue
        before, after = rise - 20e-9, rise + 150e-9
        step_x = measure.value_at(time, x, after) - measure.value_at(time, x, before)
        step_bottom = measure.value_at(time, bottom, after) - measure.value_at(time, bottom, before)
        if step_x <= 0 or step_bottom < vref / 2:
            raise BenchError(f"the lsb array rose at {rise * 1e6:.3f} us but x moved {step_x:.4g} V and its bottoms {step_bottom:.4g} V")
        code = measure.code_at(columns, rise, vdd / 2, width=4, prefix="v(xdut.cc")
        points.append((code, step_bottom / step_x))
    return points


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

        bridge, unit, bridge_wiring, unit_wiring = trim.weight_devices(env["netlist"])
        log = run_ngspice(folder, "dc", calibration_deck(env, not args.calibrate_only, bridge, unit))
        columns = measure.read_wrdata(folder / "dc.txt")
        result = calibration_result(columns, vdd)
        print(f"cal_done = {int(result['calok'])}")
        print(f"cal_code = {result['cc']}")
        print(f"trim_code = {result['trim']}")
        print(f"cal_end_us = {result['end'] * 1e6:.3f}")

        # the prediction takes this run's own capacitances, since another deck would draw other mismatch
        cap_bridge = trim.printed_capacitance(log, trim.device_capacitance(CORE, bridge)) + bridge_wiring
        cap_unit = trim.printed_capacitance(log, trim.device_capacitance(CORE, unit)) + unit_wiring
        prediction, cp1, step = trim.predicted_code(x_ratios(columns, vdd), cap_bridge, cap_unit)
        print(f"cap_bridge_ff = {cap_bridge * 1e15:.4f}")
        print(f"cap_unit_ff = {cap_unit * 1e15:.4f}")
        print(f"cp1_units = {cp1:.3f}")
        print(f"cc_step_units = {step:.4f}")
        print(f"cal_pred = {prediction:.3f}")
        print(f"cal_step_err = {abs(result['cc'] - prediction):.3f}")

        if args.calibrate_only:
            print(f"residual_p_mv = {residual_at_p(env, folder, result['cc']) * 1e3:.4f}")
            # the neighbours show where the residual changes sign
            for code in range(max(0, result["cc"] - 2), min(trim.CODES, result["cc"] + 3)):
                if code != result["cc"]:
                    print(f"residual_{code}_mv = {residual_at_p(env, folder, code) * 1e3:.4f}")
            return 0

        codes = level_codes(columns, vdd)
        for level, code in zip(LEVELS, codes):
            print(f"code_{level} = {code}")
        figures = measure.dc_figures(LEVELS, codes)
        for name, value in figures.items():
            print(f"{name} = {value:.3f}")
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
