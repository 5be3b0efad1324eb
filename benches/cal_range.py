"""The trim code that the DAC core alone predicts with its drivers, from the model's block simulation of the core."""

import math
import re
import sys
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import trim  # noqa: E402
from deck import KIT_CELLS, BenchError, environment, subckt_lines  # noqa: E402

ANALOG = Path("spice/funcal_analog.spice")
CONTROL = re.compile(r"smpb?|rst[px]|m[pn]\d|l[pn]\d|cc\d", re.I)
PINS = ["smp", "rstp", "rstx", *(f"dm{bit}" for bit in range(5)), *(f"dl{bit}" for bit in range(6)),
        *(f"cc{bit}" for bit in range(4))]
START = {"rstp": 1, "rstx": 1}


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


def core_deck(env, circuit, steps, analysis):
    """The core and its drivers (circuit) with the level's pins driven by piecewise-linear sources.

    steps are (time, {pin: level}), as blocks.dac_steps gives them."""
    if unknown := {pin for _, changes in steps for pin in changes} - set(PINS):
        raise BenchError(f"the steps drive pins that the core's drivers do not take: {', '.join(sorted(unknown))}")
    vdd = float(env["vdd"])
    lines = ["* funcal_dac alone with its drivers", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
             f'.include "{KIT_CELLS}"', f"vsupply vdd 0 {vdd}",
             f"vrefsrc vref_s 0 {env['vref']}", "rref vref_s vref 50",
             f"vcmsrc vcm_s 0 {env['vcm']}", "rcm vcm_s vcm 50", "rsource vs 0 1k", *circuit]
    for pin in PINS:
        level = START.get(pin, 0)
        points = [f"0 {level * vdd}"]
        for when, changes in steps:
            if pin in changes and changes[pin] != level:
                points += [f"{when:.9g} {level * vdd}", f"{when + 2e-9:.9g} {changes[pin] * vdd}"]
                level = changes[pin]
        lines.append(f"v{pin} {pin} 0 pwl({' '.join(points)})")
    lines += [".control", *analysis, ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
        circuit = drivers(ANALOG, subckt_lines(env["netlist"], "funcal_dac")[0])
        core = circuit[-1].split()[0].lower()
        _, dac = blocks.dac_block(env, Path(env["dir"]), partial(core_deck, env, circuit), prefix="", core=core)
        figures = range_of(dac, float(env["vref"]))
    except blocks.ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name.endswith("_ff") else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
