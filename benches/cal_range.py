"""Cp1 at node x, the Cc step and the trim code that they predict, on the DAC core alone with its drivers."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ANALOG = Path("spice/funcal_analog.spice")
CONTROL = re.compile(r"smpb?|rst[px]|m[pn]\d|l[pn]\d|cc\d", re.I)
CODES = 16
WINDOWS = ((1.45e-6, 2.5e-6), (4.45e-6, 5.5e-6))
PINS = ["smp", "rstp", "rstx", *(f"dm{bit}" for bit in range(5)), *(f"dl{bit}" for bit in range(6)),
        *(f"cc{bit}" for bit in range(4))]
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class BenchError(Exception):
    pass


def environment():
    names = ("DIR", "HEADER", "NETLIST", "VDD", "VREF", "VCM")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def run_ngspice(folder, name, body):
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|could not find", line)]
    if done.returncode != 0 or trouble:
        raise BenchError(f"ngspice failed on {deck}: {trouble[0] if trouble else f'exit code {done.returncode}'}")
    return text


def number(text):
    """A SPICE number, with or without its scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", text.strip().lower())
    if not found:
        raise BenchError(f"not a number: {text}")
    return float(found[1]) * SI.get(found[2], 1)


def subckt_lines(path, name):
    """The element lines of one .subckt, continuations joined, and its ports."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{path} has no .subckt {name}")
    ports = [word for word in body[1].split() if "=" not in word]
    lines = [line.strip() for line in body[2].splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return ports, lines


def capacitor_sizes(netlist):
    """(W, L) in um of the unit and of the bridge, from the MIMs of funcal_dac by the nets on their plates.

    Every unit of both arrays (p to bm*, bg; x to bl*) must have one size; the bridge is the one MIM from p to x."""
    units, bridges = set(), []
    for line in subckt_lines(netlist, "funcal_dac")[1]:
        words = line.split()
        if len(words) < 4 or not any(word.lower().endswith("cap_mim_m3_1") for word in words):
            continue
        top, bottom = words[1].lower(), words[2].lower()
        sizes = {key.lower(): number(value) for key, value in re.findall(r"(?i)\b([wl])\s*=\s*(\S+)", line)}
        if set(sizes) != {"w", "l"}:
            raise BenchError(f"a MIM without W and L: {line}")
        # the kit's models take um, and an extraction may write metres
        size = tuple(round(value * 1e6 if value < 1e-3 else value, 4) for value in (sizes["w"], sizes["l"]))
        if (top, bottom) == ("p", "x"):
            bridges.append(size)
        elif top == "p" and re.fullmatch(r"bm\d|bg", bottom) or top == "x" and re.fullmatch(r"bl\d", bottom):
            units.add(tuple(sorted(size)))
    if len(units) != 1:
        raise BenchError(f"the array units are not of one size: {sorted(units) or 'none found'}")
    if len(bridges) != 1:
        raise BenchError(f"{len(bridges)} MIMs from p to x, where the bridge is one")
    return units.pop(), bridges[0]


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


def step_deck(env, netlist):
    """Both Cc codes in one transient: x released with p held, then the lsb bottoms from VSS to VREF."""
    steps = [(0.2e-6, code_pins(0)), (1.0e-6, {"rstx": 0}), (1.5e-6, lsb_all(1)),
             (3.0e-6, {"rstx": 1, **lsb_all(0)}), (3.2e-6, code_pins(CODES - 1)), (4.0e-6, {"rstx": 0}),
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
              "wrdata steps.txt v(x) v(bl4) v(p)", ".endc", ".end"]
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


def mim_values(env, folder, unit, bridge):
    """The kit's capacitance of the unit and of the bridge at this corner, from a small-signal run."""
    lines = ["* funcal_dac mim values", f'.include "{env["header"]}"',
             "vunit u 0 dc 0 ac 1", f"xunit u 0 sky130_fd_pr__cap_mim_m3_1 W={unit[0]} L={unit[1]}",
             "vbridge b 0 dc 0 ac 1", f"xbridge b 0 sky130_fd_pr__cap_mim_m3_1 W={bridge[0]} L={bridge[1]}",
             ".control", "ac lin 1 1meg 1meg", "let cu = mag(i(vunit))/(2*pi*1meg)", "let cb = mag(i(vbridge))/(2*pi*1meg)",
             "print cu cb", ".endc", ".end"]
    text = run_ngspice(folder, "mim", "\n".join(lines) + "\n")
    found = dict(re.findall(r"(?m)^\s*(cu|cb)\s*=\s*([\d.eE+-]+)", text))
    if set(found) != {"cu", "cb"}:
        raise BenchError("the mim run printed no values")
    return float(found["cu"]), float(found["cb"])


def predicted_code(ratio_zero, ratio_full, unit, bridge):
    """(code, Cp1, step): the code at which 32 C + Cp1 + Cc = 31 Cb, with Cp1 and the Cc step in units.

    Each ratio is the total capacitance at x, the bridge included, over the lsb array's 32 units."""
    total_zero, total_full = 32 * unit * ratio_zero, 32 * unit * ratio_full
    step = (total_full - total_zero) / (CODES - 1)
    if not step > 0:
        raise BenchError(f"the full Cc code did not add capacitance at x ({step * 1e15:.4g} fF a step)")
    cp1 = total_zero - 32 * unit - bridge
    return (31 * bridge - 32 * unit - cp1) / step, cp1 / unit, step / unit


def margin(code):
    """Distance of a predicted code from the nearer end of the Cc range; negative outside it."""
    if not math.isfinite(code):
        raise BenchError(f"the predicted code is {code}")
    return min(code, CODES - 1 - code)


def range_figures(ratios, unit, bridge):
    """Cp1 and the Cc step in units, the predicted code and its margin, from the two ratios and the kit's C and Cb."""
    code, cp1, step = predicted_code(*ratios, unit, bridge)
    figures = {"range_margin_steps": margin(code), "cp1_units": cp1, "cc_step_units": step, "cal_pred": code,
               "x_total_ff": 32 * unit * ratios[0] * 1e15}
    if not all(math.isfinite(value) for value in figures.values()):
        raise BenchError(f"a figure is not a number: {figures}")
    return figures


def main():
    try:
        env = environment()
        folder = Path(env["dir"])
        unit_size, bridge_size = capacitor_sizes(env["netlist"])
        run_ngspice(folder, "steps", step_deck(env, env["netlist"]))
        ratios = step_ratios(measure.read_wrdata(folder / "steps.txt"))
        unit, bridge = mim_values(env, folder, unit_size, bridge_size)
        figures = range_figures(ratios, unit, bridge)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"unit_ff = {unit * 1e15:.3f}")
    print(f"bridge_ff = {bridge * 1e15:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
