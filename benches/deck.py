"""Running ngspice from a command bench, and reading the netlists that the sign-off tool hands it."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path.cwd()
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ANALOG_PINS = ["smp", "rstp", "rstx", *(f"dm{bit}" for bit in range(5)), *(f"dl{bit}" for bit in range(6)),
               *(f"cc{bit}" for bit in range(4)), *(f"trim{bit}" for bit in range(6)), "clk_cmp", "pda"]
TCLK = 1 / 2.8e6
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


def number_parts(text):
    """A SPICE number's mantissa as written and its scale suffix (None without one)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", text.strip().lower())
    if not found:
        raise BenchError(f"not a number: {text}")
    return found[1], found[2]


def number(text):
    """A SPICE number, with or without its scale suffix."""
    mantissa, suffix = number_parts(text)
    return float(mantissa) * SI.get(suffix, 1)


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


def common_lines(env):
    return [f'.include "{env["header"]}"', f'.include "{env["netlist"]}"', f'.include "{KIT_CELLS}"',
            f'.include "{ROOT / "spice/funcal_analog.spice"}"']


def controller():
    rtl = (ROOT / "benches/funcal_rtl.inc").read_text().replace('"$ROOT/build/cosim/funcal_digital"', '"funcal_digital"')
    if '"funcal_digital"' not in rtl:
        raise BenchError("benches/funcal_rtl.inc no longer names the cosim build as expected")
    return rtl


def macro_lines(env):
    """The macro with the controller in d_cosim, its pins driven as the other benches drive them.

    The deck's folder needs a link funcal_digital to the cosim build (link_controller)."""
    return [*common_lines(env), controller(), f".param tclk={TCLK}", (ROOT / "benches/pins.inc").read_text(),
            "xdut vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3",
            "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd 0 funcal_rtl"]


def link_controller(folder):
    link = Path(folder) / "funcal_digital"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / "build/cosim/funcal_digital")


def lsb_all(level):
    return {f"dl{bit}": level for bit in range(6)}


def code_pins(code):
    return {f"cc{bit}": code >> bit & 1 for bit in range(4)}


def forced_deck(env, steps, probes, name, start=None, analysis=None):
    """funcal_analog with its control pins driven by piecewise-linear sources through its own buffers.

    steps are (time, {pin: level}); by default a transient that writes the probes to NAME.txt."""
    vdd = float(env["vdd"])
    start = start or {"rstp": 1, "rstx": 1, "trim5": 1}
    lines = [f"* funcal {name}", *common_lines(env),
             f"vsupply vdd 0 {vdd}", f"vrefsrc vref_s 0 {env['vref']}", "rref vref_s vref 50",
             f"vcmsrc vcm_s 0 {env['vcm']}", "rcm vcm_s vcm 50", f"vinsrc vin_s 0 dc {env['vcm']} ac 1",
             "rsource vin_s vin 1k", f"xanalog vin vref vcm cmp {' '.join(ANALOG_PINS)} vdd 0 funcal_analog"]
    for pin in ANALOG_PINS:
        level, points = start.get(pin, 0), [f"0 {start.get(pin, 0) * vdd}"]
        for when, changes in steps:
            if pin in changes and changes[pin] != level:
                points += [f"{when:.9g} {level * vdd}", f"{when + 2e-9:.9g} {changes[pin] * vdd}"]
                level = changes[pin]
        lines.append(f"v{pin} {pin} 0 pwl({' '.join(points)})")
    if analysis is None:
        end = steps[-1][0] + 1e-6
        analysis = ["set wr_singlescale", "set wr_vecnames", f"tran 1n {end:.9g}", f"wrdata {name}.txt {' '.join(probes)}"]
    lines += [".control", *analysis, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(text, name):
    """A value that a run printed as 'name = number'."""
    found = re.search(r"(?m)^\s*" + re.escape(name) + r"\s*=\s*([-+\d.eE]+)", text)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[1])
