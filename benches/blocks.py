"""Block simulations that give the model its parameters, at the corner and mismatch sample of the run."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import core  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from deck import (ROOT, TCLK, BenchError, code_pins, common_lines, environment, forced_deck, lsb_all,  # noqa: E402
                  number, printed, run_ngspice, subckt_lines)
import funcal  # noqa: E402
from funcal import Comparator, Converter, Dac  # noqa: E402

BOTTOMS = [f"bm{bit}" for bit in range(5)] + ["bg"] + [f"bl{bit}" for bit in range(6)]
CC_BOTTOMS = [f"bc{bit}" for bit in range(4)]
BOOST = {"dm4": 1}


# dac: every mim as this sample draws it, the extraction's wiring, and what a transient adds at p and x

def dac_devices(netlist):
    """The mims of funcal_dac by their two nets, and the wiring capacitance between each pair of nets."""
    mims, wiring = [], {}
    for line in subckt_lines(netlist, "funcal_dac")[1]:
        words = line.split()
        if len(words) < 4:
            continue
        if words[3].lower().endswith("cap_mim_m3_1"):
            nets = (words[1].lower(), words[2].lower())
            if nets != ("vss", "vss"):
                mims.append((words[0].lower(), nets))
        elif words[0][0].lower() == "c":
            pair = frozenset((words[1].lower(), words[2].lower()))
            wiring[pair] = wiring.get(pair, 0.0) + number(words[3])
    if not mims:
        raise BenchError("funcal_dac holds no cap_mim_m3_1 between signal nets")
    return mims, wiring


RISE_SPAN = 1.0e-6
HELD_SPAN = 1.0e-6


def dac_steps():
    """A rise of the whole lsb array with p and x floating at every cc code.

    Every code is measured, because the floating bottoms of the cc bits that are off couple to each other, so the
    bits do not add."""
    steps = []
    for code in range(funcal.CC_CODES):
        start = code * RISE_SPAN
        steps += [(start + 0.05e-6, {"rstp": 1, "rstx": 1, **lsb_all(0), **code_pins(code)}),
                  (start + 0.3e-6, {"rstx": 0}), (start + 0.45e-6, {"rstp": 0}), (start + 0.6e-6, lsb_all(1))]
    return steps


def held_steps():
    """P's reset opening and then bit 9 rising, with x held at vss from the start."""
    return [(0.3e-6, {"rstp": 0}), (0.6e-6, BOOST)]


def step_of(time, wave, when, settle=0.3e-6):
    return measure.value_at(time, wave, when + settle) - measure.value_at(time, wave, when - 50e-9)


# the comparator and its bias load p as in the converter, powered at trim 32 with the clock low by their own drivers
LOAD = ["funcal_comp", "funcal_bias"]
START = {"rstp": 1, "rstx": 1, "trim5": 1}


def dac_circuits(analog, netlist, load):
    """The dac core with its drivers, and the same with the cells of load and the wire loads on its nets.

    A mismatch sample draws its devices in the order of the deck, so the dac and its drivers lead both circuits to
    get the same mims in each."""
    alone = core.circuit(analog, netlist, ["funcal_dac"])
    loaded = core.circuit(analog, netlist, ["funcal_dac", *load], wires=True)
    return alone, alone + [line for line in loaded if line not in alone]


def dac_instance(circuit):
    found = [line.split()[0].lower() for line in circuit if line.split()[-1].lower() == "funcal_dac"]
    if len(found) != 1:
        raise BenchError(f"the circuit holds {len(found)} funcal_dac instances")
    return found[0]


def drawn_mims(logs, instance, mims):
    """Every mim's capacitance as the runs printed it, which must be the same in each run."""
    values = [{name: printed(log, trim.device_capacitance(instance, name)) for name, _ in mims} for log in logs]
    if any(other != values[0] for other in values[1:]):
        raise BenchError("the runs drew different mims, so the dac no longer leads every circuit")
    return values[0]


def dac_block(env, folder, load=LOAD):
    """The dac's capacitances and p's reset injection, from two transients of the dac core with its drivers.

    The cc codes run on the core alone, because p's load drops out of x's charge. P's reset and bit 9 run with the
    cells of load at p, as in the analog core."""
    alone, loaded = dac_circuits(core.ANALOG, env["netlist"], load)
    instance = dac_instance(alone)
    mims, wiring = dac_devices(env["netlist"])
    prints = [f"print {trim.device_capacitance(instance, name)}" for name, _ in mims]
    logs = []
    for name, circuit, steps, nodes, end in (
            ("dac", alone, dac_steps(), ("p", "x", "bl4"), funcal.CC_CODES * RISE_SPAN),
            ("dac_held", loaded, held_steps(), ("p", "bm4"), HELD_SPAN)):
        probes = " ".join(f"v({node})" for node in nodes)
        analysis = ["set wr_singlescale", "set wr_vecnames", "option klu", f"save {probes}", f"tran 2n {end:.9g}",
                    f"wrdata {name}.txt {probes}", *prints]
        logs.append(run_ngspice(folder, name, core.deck(env, circuit, steps, analysis, start=START)))
    values = drawn_mims(logs, instance, mims)

    to_p = {name: 0.0 for name in BOTTOMS + CC_BOTTOMS}
    to_x = {name: 0.0 for name in BOTTOMS + CC_BOTTOMS}
    bridge = 0.0
    units = []
    for name, nets in mims:
        value = values[name]
        top, bottom = nets
        if bottom in BOTTOMS:
            units.append(value)
        if {top, bottom} == {"p", "x"}:
            bridge += value
        elif top == "p" and bottom in to_p:
            to_p[bottom] += value
        elif top == "x" and bottom in to_x:
            to_x[bottom] += value
        else:
            raise BenchError(f"mim {name} sits between {top} and {bottom}, which the model does not know")
    for pair, value in wiring.items():
        if pair == frozenset(("p", "x")):
            bridge += value
        for node, table in (("p", to_p), ("x", to_x)):
            other = set(pair) - {node}
            if node in pair and len(other) == 1 and other <= set(table):
                table[other.pop()] += value

    columns = measure.read_wrdata(folder / "dac.txt")
    time = measure.column(columns, "time")
    p, x, lsb = (measure.column(columns, f"v({node})") for node in ("p", "x", "bl4"))
    lsb_array = sum(to_x[f"bl{bit}"] for bit in range(6))
    lsb_to_p = sum(to_p[f"bl{bit}"] for bit in range(6))

    # x's total at every cc code
    totals_x = []
    for code in range(funcal.CC_CODES):
        rise = code * RISE_SPAN + 0.6e-6
        step_x, step_p, step_bottom = (step_of(time, wave, rise) for wave in (x, p, lsb))
        if step_x <= 0 or step_bottom <= 0:
            raise BenchError(f"the lsb array rose at {rise * 1e6:.1f} us but x moved {step_x:.4g} V")
        # x's charge: lsb_array * dv = cxx * dx - bridge * dp
        totals_x.append((lsb_array * step_bottom + bridge * step_p) / step_x)

    # p's total with x held at vss
    columns = measure.read_wrdata(folder / "dac_held.txt")
    time = measure.column(columns, "time")
    p, msb = (measure.column(columns, f"v({node})") for node in ("p", "bm4"))
    # p's own step as its reset opens, with x held as in a conversion, acts as an offset ahead of the comparator
    injection = measure.value_at(time, p, 0.55e-6) - measure.value_at(time, p, 0.25e-6)
    step_p, step_bottom = step_of(time, p, 0.6e-6), step_of(time, msb, 0.6e-6)
    if step_p <= 0:
        raise BenchError("p did not rise with bit 9")
    total_p = to_p["bm4"] * step_bottom / step_p

    msb_side = sum(to_p[name] for name in BOTTOMS[:6])
    return injection, Dac(
        msb=[to_p[f"bm{bit}"] for bit in range(5)], gain_unit=to_p["bg"],
        lsb=[to_x[f"bl{bit}"] for bit in range(5)], termination=to_x["bl5"], bridge=bridge,
        cc=[total - totals_x[0] for total in totals_x],
        cp1=totals_x[0] - bridge - lsb_array - sum(to_x[name] for name in BOTTOMS[:6]),
        cp2=total_p - msb_side - bridge - lsb_to_p,
        cross_p={name: to_p[name] for name in BOTTOMS[6:]},
        cross_x={name: to_x[name] for name in BOTTOMS[:6]},
        units=units)


# comparator: threshold and trim step from the trim bench's bisection, noise from .noise of the preamplifier

def comparator_thresholds(env, folder):
    deck = (ROOT / "benches/comp_trim.sp").read_text()
    codes = "foreach c 32 33 31 63 0"
    if codes not in deck:
        raise BenchError("benches/comp_trim.sp no longer lists its trim codes as expected")
    title, body = deck.split("\n", 1)
    body = body.replace(codes, "foreach c 32 63 0")
    # a mismatch sample's offset can reach the trim's range, so the windows are widened to it
    windows = [("set half = 4e-3\nset rounds = 10", "set half = 20e-3\nset rounds = 12"),
               ("    set half = 32e-3\n    set rounds = 13", "    set half = 40e-3\n    set rounds = 13")]
    for narrow, wide in windows:
        if narrow not in body:
            raise BenchError("benches/comp_trim.sp no longer sets its search windows as expected")
        body = body.replace(narrow, wide)
    # the steps beside code 32 need codes 31 and 33, which this bench leaves out
    body, count = re.subn(r"(?m)^let figure = 1e3 \* \(\$th3[23] - \$th3[123]\)\necho \"step_3[12]_mv = \$&figure\"\n", "", body)
    if count != 2:
        raise BenchError("benches/comp_trim.sp no longer prints the steps beside code 32 as expected")
    body = re.sub(r"(?m)^\.param vdd=1\.8 vcm=0\.6$", f".param vdd={env['vdd']} vcm={env['vcm']}", body)
    text = "\n".join([title, *common_lines(env), body])
    log = run_ngspice(folder, "comp_trim", text)
    offset = printed(log, "threshold_32_mv") * 1e-3
    step = printed(log, "trim_step_mv") * 1e-3
    if not step > 0:
        raise BenchError(f"the trim step is {step * 1e3:.4g} mV")
    return offset, step


def comparator_noise(env, folder):
    """Preamplifier output noise over all frequencies, referred to p by its low-frequency gain."""
    vdd = float(env["vdd"])
    lines = ["* funcal comparator noise", *common_lines(env),
             f"vsupply vdd 0 {vdd}", f"vcmsrc vcm_s 0 {env['vcm']}", "rcm vcm_s inn 50",
             f"vp inp 0 dc {env['vcm']} ac 1",
             "vclk clk 0 0", "vpd pd 0 0",
             *[f"vt{bit} t{bit} 0 {vdd if bit == 5 else 0}" for bit in range(6)],
             "xbias pd vbp vbn vdd 0 funcal_bias",
             "xcomp inp inn clk pd t0 t1 t2 t3 t4 t5 vbp vbn out vdd 0 funcal_comp",
             ".control", "noise v(xcomp.xp, xcomp.xn) vp dec 20 1 1e11",
             "setplot noise1", "print onoise_spectrum[0] inoise_spectrum[0]",
             "setplot noise2", "print onoise_total", ".endc", ".end"]
    log = run_ngspice(folder, "comp_noise", "\n".join(lines) + "\n")
    gain = printed(log, "onoise_spectrum[0]") / printed(log, "inoise_spectrum[0]")
    return printed(log, "onoise_total") / gain


# sampling network: the noise that the conversion keeps, from .noise of the sampling and reset switches and the source

def sampling_noise(env, folder, dac):
    """Input-referred noise of p's charge at the instant that its reset opens, while the bottoms track the input.

    A noiseless behavioural source forms that charge from the node voltages, as the dac's weights combine them."""
    held = dac.cp2 + dac.bridge + sum(dac.msb) + dac.gain_unit + sum(dac.cross_p.values())
    sampled = sum(dac.msb) + dac.gain_unit
    terms = [f"{held / sampled:.6g}*v(xanalog.p)", f"-{dac.bridge / sampled:.6g}*v(xanalog.x)"]
    terms += [f"-{value / sampled:.6g}*v(xanalog.{name})"
              for name, value in zip(funcal.MSB_BOTTOMS, dac.msb + [dac.gain_unit])]
    start = {"smp": 1, "rstp": 1, "rstx": 1, "trim5": 1}
    analysis = ["noise v(charge) vinsrc dec 20 1 1e12", "setplot noise2", "print onoise_total"]
    deck = forced_deck(env, [], [], "sample_noise", start=start, analysis=analysis)
    deck = deck.replace(".control", f"bcharge charge 0 v = {' '.join(terms)}\n.control", 1)
    sampled_noise = printed(run_ngspice(folder, "sample_noise", deck), "onoise_total")
    return sampled_noise, reset_noise(env, folder, dac)


# a one-pole keeps 99.7 percent of its rms up to 100 corners, where its density is down to 1/100
CORNER_SPAN = 100
FALLEN = 50


def reset_noise(env, folder, dac):
    """Noise of P's charge as its reset opens in a calibration comparison, with the bottoms driven, referred to P.

    The voltage at P alone keeps a floor above 1 GHz from the bottoms' drivers, which P follows through its
    capacitors, and the charge cancels it. The comparator's input pair still couples a floor of its body network,
    so the spectrum is integrated only to where the reset network's response has fallen (bounded_noise)."""
    held = dac.cp2 + dac.bridge + sum(dac.msb) + dac.gain_unit + sum(dac.cross_p.values())
    coupled = [("x", dac.bridge), *zip(funcal.MSB_BOTTOMS, dac.msb + [dac.gain_unit]), *dac.cross_p.items()]
    terms = ["v(xanalog.p)", *(f"-{value / held:.6g}*v(xanalog.{name})" for name, value in coupled)]
    start = {"rstp": 1, "rstx": 1, "trim5": 1}
    analysis = ["set wr_singlescale", "set wr_vecnames", "noise v(charge) vinsrc dec 20 1 1e11", "setplot noise1",
                "wrdata reset_noise.txt onoise_spectrum"]
    deck = forced_deck(env, [], [], "reset_noise", start=start, analysis=analysis)
    deck = deck.replace(".control", f"bcharge charge 0 v = {' '.join(terms)}\n.control", 1)
    run_ngspice(folder, "reset_noise", deck)
    columns = measure.read_wrdata(folder / "reset_noise.txt")
    return bounded_noise(measure.column(columns, "frequency"), measure.column(columns, "onoise_spectrum"))


def bounded_noise(frequency, density):
    """RMS of a noise density (per root hertz) from its lowest frequency to CORNER_SPAN times its corner.

    The corner is where the density first falls to 1/sqrt(2) of its value at the lowest frequency, and the density
    must have fallen to 1/FALLEN of that value at the bound, or the spectrum is not a sampling network's."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 3:
        raise BenchError("a noise spectrum needs a frequency and a density for each of three points at least")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise BenchError("the noise spectrum holds a value that is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise BenchError("the noise spectrum needs rising positive frequencies and positive densities")

    log_frequency, log_density = np.log(frequency), np.log(density)
    plateau = density[0]
    below = np.nonzero(density < plateau / np.sqrt(2))[0]
    if below.size == 0:
        raise BenchError(f"the noise density never falls below {plateau / np.sqrt(2):.3g} up to {frequency[-1]:.3g} Hz")
    index = below[0]
    # the corner, interpolated in log-log
    share = (np.log(plateau / np.sqrt(2)) - log_density[index - 1]) / (log_density[index] - log_density[index - 1])
    corner = np.exp(log_frequency[index - 1] + share * (log_frequency[index] - log_frequency[index - 1]))
    bound = CORNER_SPAN * corner
    if bound > frequency[-1]:
        raise BenchError(f"the spectrum ends at {frequency[-1]:.3g} Hz, short of {bound:.3g} Hz")
    at_bound = np.exp(np.interp(np.log(bound), log_frequency, log_density))
    if at_bound > plateau / FALLEN:
        raise BenchError(f"the noise density is still {at_bound / plateau:.3g} of its plateau at {bound:.3g} Hz")

    inside = frequency < bound
    points = np.append(log_frequency[inside], np.log(bound))
    power = np.append(density[inside] ** 2 * frequency[inside], at_bound ** 2 * bound)
    # the density squared over frequency, integrated over log frequency, where a pole is smooth
    return float(np.sqrt(np.sum(np.diff(points) * (power[1:] + power[:-1]) / 2)))


def converter(env, folder):
    """The model of this corner and sample, from its block simulations."""
    injection, dac = dac_block(env, folder)
    threshold, step = comparator_thresholds(env, folder)
    offset = threshold - injection
    noise = comparator_noise(env, folder)
    sampled, reset = sampling_noise(env, folder, dac)
    return Converter(dac, Comparator(offset, step, noise), float(env["vref"]), ktc_p=reset, ktc_input=sampled)


CONTROLLER = ROOT / "rtl/funcal_ctrl.sv"
ERRORS = (BenchError, funcal.ModelError, measure.MeasureError)


def sample_model(stream):
    """The run's folder, its model, a noise generator fixed by the sample's seed and the stream, and the controller's R."""
    env = environment()
    folder = Path(env["dir"])
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    model = converter(env, folder)
    repeats = funcal.controller_repeats(CONTROLLER)
    print(f"repeats = {repeats}")
    return folder, model, np.random.default_rng([seed, stream]), repeats


# sampling path: the charge that the msb bottoms hold as p's reset opens, while they track a sine

TRACK_FRAMES = 32
TRACK_CYCLES = 4
MSB_WEIGHTS = {"bm4": 16, "bm3": 8, "bm2": 4, "bm1": 2, "bm0": 1, "bg": 1}


def track_period(frequency, frames=TRACK_FRAMES):
    """A frame period that puts the frames' sampling instants on equally spaced phases of the sine: an odd number
    of sine periods over the frames, and at least TRACK_CYCLES clock cycles a frame."""
    stride = int(np.ceil(frames * frequency * TRACK_CYCLES * TCLK))
    stride += 1 - stride % 2
    return stride / (frames * frequency)


def track_steps(period, frames=TRACK_FRAMES):
    """The first cycles of a conversion, frame after frame: two cycles of tracking with p and x released at the
    falling edge of cycle 1, then bit 9 tried with the other plates at vss, and p and x reset before the plates
    return to vss for the next frame. The rest of the conversion is left out, since the path forgets it in tracking."""
    steps = []
    for frame in range(frames):
        start = TCLK + frame * period
        steps += [(start, {"smp": 1}), (start + 1.5 * TCLK, {"rstp": 0, "rstx": 0}),
                  (start + 2 * TCLK, {"smp": 0, "dm4": 1}), (start + period - 1.5 * TCLK, {"rstp": 1, "rstx": 1}),
                  (start + period - TCLK, {"dm4": 0})]
    return steps


def sampled_charge(columns, vdd, frequency, frames=TRACK_FRAMES):
    """At each falling edge of p's reset: the sine's phase, the source's voltage and the msb bottoms' voltage
    weighted by their units, which is the charge that p keeps."""
    time = measure.column(columns, "time")
    instants = measure.edges(time, measure.column(columns, "v(rstp_a)"), float(vdd) / 2, rising=False)
    if len(instants) != frames:
        raise measure.MeasureError(f"p's reset opened {len(instants)} times, {frames} expected")
    plates = {name: measure.column(columns, f"v({name})") for name in MSB_WEIGHTS}
    source = measure.column(columns, "v(vin_s)")
    total = sum(MSB_WEIGHTS.values())
    phases, inputs, samples = [], [], []
    for instant in instants:
        phases.append(2 * np.pi * frequency * instant % (2 * np.pi))
        inputs.append(measure.value_at(time, source, instant))
        samples.append(sum(weight * measure.value_at(time, plates[name], instant)
                           for name, weight in MSB_WEIGHTS.items()) / total)
    return np.array(phases), np.array(inputs), np.array(samples)


def tracking(env, folder, frequency, amplitude):
    """The sampling gate and the dac core with their drivers, tracking vcm + amplitude sin(2 pi frequency t) through
    1 kohm: the sine's phase, the source and the sampled input at each frame's sampling instant."""
    period = track_period(frequency)
    steps = track_steps(period)
    probes = ["v(vin_s)", "v(rstp_a)", *(f"v({name})" for name in MSB_WEIGHTS)]
    analysis = ["set wr_singlescale", "set wr_vecnames", "option klu", "option reltol=1e-5", f"save {' '.join(probes)}",
                f"tran 2n {steps[-1][0] + 2 * TCLK:.9g} 0 20n", f"wrdata track.txt {' '.join(probes)}"]
    source = [f"vinput vin_s 0 sin({env['vcm']} {amplitude} {frequency})", "rsource vin_s vin 1k"]
    lines = core.circuit(core.ANALOG, env["netlist"], ["funcal_sample", "funcal_dac"])
    run_ngspice(folder, "track", core.deck(env, lines, steps, analysis, source=source))
    return sampled_charge(measure.read_wrdata(Path(folder) / "track.txt"), env["vdd"], frequency)
