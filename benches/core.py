"""Blocks of the analog core run on their own, with the kit gates of the level above that drive them."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck import ANALOG_PINS, KIT_CELLS, BenchError, subckt_lines  # noqa: E402

ANALOG = Path("spice/funcal_analog.spice")
# the ports of each block that a gate of the level above must drive
DRIVEN = {"funcal_dac": re.compile(r"smpb?|rst[px]|m[pn]\d|l[pn]\d|cc\d", re.I),
          "funcal_sample": re.compile(r"smp", re.I),
          "funcal_comp": re.compile(r"clk|pd|t\d", re.I),
          "funcal_bias": re.compile(r"pd", re.I)}
START = {"rstp": 1, "rstx": 1}


def circuit(analog, netlist, cells, wires=False):
    """The instances of cells in funcal_analog, and every kit gate whose output reaches one of them.

    The level's vss becomes node 0; the gates' inputs are the level's pins, which a bench drives. With wires, the
    level's wire loads whose nets all lie in the circuit come too."""
    _, lines = subckt_lines(analog, "funcal_analog")
    instances, wanted = [], set()
    for cell in cells:
        found = [line.split() for line in lines if line.split()[-1].lower() == cell]
        ports = subckt_lines(netlist, cell)[0]
        if len(found) != 1 or len(found[0]) != len(ports) + 2:
            raise BenchError(f"{analog} does not hold one {cell} with its {len(ports)} ports")
        instances.append(found[0])
        nets = dict(zip((port.lower() for port in ports), (net.lower() for net in found[0][1:-1])))
        wanted |= {net for port, net in nets.items() if DRIVEN[cell].fullmatch(port)}

    gates = [line.split() for line in lines if line.split()[-1].lower().startswith("sky130_fd_sc_hd__")]
    reached = {net.lower() for words in instances for net in words[1:-1]}
    drivers = [words for words in gates if words[-2].lower() in reached]
    if missing := wanted - {words[-2].lower() for words in drivers}:
        raise BenchError(f"no kit gate in {analog} drives {', '.join(sorted(missing))}")
    inputs = {word.lower() for words in drivers for word in words[1:-2]} - {"vss", "vdd"}
    inputs -= {words[-2].lower() for words in drivers}
    if inputs - set(ANALOG_PINS):
        raise BenchError(f"the gates take inputs that are not the level's pins: {', '.join(sorted(inputs - set(ANALOG_PINS)))}")
    loads = []
    if wires:
        capacitors = [line.split() for line in lines if line[0].lower() == "c"]
        loads = [words for words in capacitors if {net.lower() for net in words[1:3]} <= reached]
    return [" ".join("0" if word.lower() == "vss" else word for word in words) for words in [*drivers, *instances, *loads]]


def pins_of(lines):
    """The level's pins that the circuit's gates take, in the level's order."""
    words = {word.lower() for line in lines if line.split()[-1].lower().startswith("sky130_fd_sc_hd__")
             for word in line.split()[1:-2]}
    return [pin for pin in ANALOG_PINS if pin in words]


def deck(env, lines, steps, analysis, source=("rsource vs 0 1k",), start=None):
    """The circuit with its pins driven by piecewise-linear sources through steps of (time, {pin: level}).

    source holds the lines that feed the input; by default vs sees the 1 kohm source through no switch."""
    pins = pins_of(lines)
    if unknown := {pin for _, changes in steps for pin in changes} - set(pins):
        raise BenchError(f"the steps drive pins that the circuit does not take: {', '.join(sorted(unknown))}")
    start = START if start is None else start
    vdd = float(env["vdd"])
    text = ["* funcal core blocks with their drivers", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
            f'.include "{KIT_CELLS}"', f"vsupply vdd 0 {vdd}",
            f"vrefsrc vref_s 0 {env['vref']}", "rref vref_s vref 50",
            f"vcmsrc vcm_s 0 {env['vcm']}", "rcm vcm_s vcm 50", *source, *lines]
    for pin in pins:
        level = start.get(pin, 0)
        points = [f"0 {level * vdd}"]
        for when, changes in steps:
            if pin in changes and changes[pin] != level:
                points += [f"{when:.9g} {level * vdd}", f"{when + 2e-9:.9g} {changes[pin] * vdd}"]
                level = changes[pin]
        text.append(f"v{pin} {pin} 0 pwl({' '.join(points)})")
    text += [".control", *analysis, ".endc", ".end"]
    return "\n".join(text) + "\n"
