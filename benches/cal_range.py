"""Cp1 at node x, the Cc step and the trim code that they predict, on the DAC core alone with its drivers."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402
from deck import KIT_CELLS, BenchError, environment, run_ngspice, subckt_lines  # noqa: E402

ANALOG = Path("spice/funcal_analog.spice")
CONTROL = re.compile(r"smpb?|rst[px]|m[pn]\d|l[pn]\d|cc\d", re.I)
WINDOWS = ((1.45e-6, 2.5e-6), (4.45e-6, 5.5e-6))
PINS = ["smp", "rstp", "rstx", *(f"dm{bit}" for bit in range(5)), *(f"dl{bit}" for bit in range(6)),
        *(f"cc{bit}" for bit in range(4))]
def code_pins(code):
    return {f"cc{bit}": code >> bit & 1 for bit in range(4)}


def lsb_all(level):
    return {f"dl{bit}": level for bit in range(6)}


def drivers(analog, dac_ports):
    """The kit gates of the level above that drive the core's control pins, and its own instance of the core.

    Its vss becomes node 0; the gates' inputs are the level's pins, which the bench drives."""
    _, lines = subckt_lines(analog, "funcal_analog")
    cores = [line.split() for line in lines if line.split()[-1].lower() == "funcal_dac"]
    if len(cores) != 1 or len(cores[0]) != len(dac_ports) + 2:
        raise BenchError(f"{analog} does not hold one funcal_dac with its {len(dac_ports)} ports")
    nets = dict(zip((port.lower() for port in dac_ports), (net.lower() for net in cores[0][1:-1])))
    wanted = {net for port, net in nets.items() if CONTROL.fullmatch(port)}
    gates = [line.split() for line in lines if line.split()[-1].lower().startswith("sky130_fd_sc_hd__")]
    found = [words for words in gates if words[-2].lower() in wanted]
    if missing := wanted - {words[-2].lower() for words in found}:
        raise BenchError(f"no kit gate in {analog} drives {', '.join(sorted(missing))}")
    inputs = {word.lower() for words in found for word in words[1:-2]} - {"vss", "vdd"} - wanted
    if inputs - set(PINS):
        raise BenchError(f"the core's drivers take inputs that the bench does not drive: {', '.join(sorted(inputs - set(PINS)))}")
    return [grounded(words) for words in [*found, cores[0]]]


def grounded(words):
    return " ".join("0" if word.lower() == "vss" else word for word in words)


def step_deck(env, netlist, probes):
    """Both Cc codes in one transient: x released with p held, then the lsb bottoms from VSS to VREF."""
    steps = [(0.2e-6, code_pins(0)), (1.0e-6, {"rstx": 0}), (1.5e-6, lsb_all(1)),
             (3.0e-6, {"rstx": 1, **lsb_all(0)}), (3.2e-6, code_pins(trim.CODES - 1)), (4.0e-6, {"rstx": 0}),
             (4.5e-6, lsb_all(1)), (6.0e-6, {"rstx": 1})]
    vdd = float(env["vdd"])
    lines = ["* funcal_dac capacitance at x", f'.include "{env["header"]}"', f'.include "{netlist}"',
             f'.include "{KIT_CELLS}"', f"vsupply vdd 0 {vdd}",
             f"vrefsrc vref_s 0 {env['vref']}", "rref vref_s vref 50",
             f"vcmsrc vcm_s 0 {env['vcm']}", "rcm vcm_s vcm 50", "rsource vs 0 1k",
             *drivers(ANALOG, subckt_lines(netlist, "funcal_dac")[0])]
    start = {"rstp": 1, "rstx": 1}
    for pin in PINS:
        level = start.get(pin, 0)
        points = [f"0 {level * vdd}"]
        for when, changes in steps:
            if pin in changes and changes[pin] != level:
                points += [f"{when:.9g} {level * vdd}", f"{when + 2e-9:.9g} {changes[pin] * vdd}"]
                level = changes[pin]
        lines.append(f"v{pin} {pin} 0 pwl({' '.join(points)})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1n {steps[-1][0] + 1e-6:.9g}",
              "wrdata steps.txt v(x) v(bl4) v(p)", f"print {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_ratios(columns):
    """The lsb bottoms' step over the step at x, at Cc code 0 and then at the full code."""
    time, x, bottom = (measure.column(columns, name) for name in ("time", "v(x)", "v(bl4)"))
    ratios = []
    for before, after in WINDOWS:
        step_x = measure.value_at(time, x, after) - measure.value_at(time, x, before)
        step_bottom = measure.value_at(time, bottom, after) - measure.value_at(time, bottom, before)
        if not step_x > 0 or not step_bottom > 0:
            raise BenchError(f"x or the lsb bottoms did not rise ({step_x:.4g} V, {step_bottom:.4g} V)")
        ratios.append(step_bottom / step_x)
    return ratios


def range_figures(ratios, bridge, unit):
    """Cp1 and the Cc step in units, the predicted code and its margin, from the ratios at code 0 and the full code."""
    code, cp1, step = trim.predicted_code(list(zip((0, trim.CODES - 1), ratios)), bridge, unit)
    figures = {"range_margin_steps": trim.margin(code), "cp1_units": cp1, "cc_step_units": step, "cal_pred": code}
    if not all(math.isfinite(value) for value in figures.values()):
        raise BenchError(f"a figure is not a number: {figures}")
    return figures


def main():
    try:
        env = environment()
        folder = Path(env["dir"])
        bridge, unit, bridge_wiring, unit_wiring = trim.weight_devices(env["netlist"])
        core = drivers(ANALOG, subckt_lines(env["netlist"], "funcal_dac")[0])[-1].split()[0].lower()
        probes = [trim.device_capacitance(core, bridge), trim.device_capacitance(core, unit)]
        log = run_ngspice(folder, "steps", step_deck(env, env["netlist"], probes))
        ratios = step_ratios(measure.read_wrdata(folder / "steps.txt"))
        cap_bridge = trim.printed_capacitance(log, probes[0]) + bridge_wiring
        cap_unit = trim.printed_capacitance(log, probes[1]) + unit_wiring
        figures = range_figures(ratios, cap_bridge, cap_unit)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"unit_ff = {cap_unit * 1e15:.3f}")
    print(f"bridge_ff = {cap_bridge * 1e15:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
