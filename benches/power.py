"""Supply current at 200 kS/s from two transistor runs whose shares add up.

The first runs the analog core and the reference with the logic's RTL, isolation included, and measures their
current over one frame period. The second runs the controller's and the always-on logic's gates as kit transistors,
each from its own source, loaded by the gates that they drive in the macro, with the comparator's decisions of the
first run replayed through the macro's own buffer, and measures their current over the same period. A third runs the
power switch alone, carrying the controller's current of the second, for the header's current and VDDC's droop.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import shared_models  # noqa: E402
from deck import (ROOT, TCLK, BenchError, environment, link_controller, macro_lines,  # noqa: E402
                  printed, run_ngspice, subckt_lines)

INPUT_CODE = 603
RESET_RELEASE = 0.2e-6
# one frame period of free-running conversions, from cycle 4 of the first frame
WINDOW = (6 * TCLK, 20 * TCLK)
# the gates between clock edges hold their levels, so the gate run takes up to 10 ns steps there; its current
# agrees with the whole gate-level macro's, which `make power-gates` records
GATE_MAX_STEP = 10e-9
FRAME_PROBES = ["v(vin_s)", "v(valid)", *[f"v(dout{bit})" for bit in range(10)]]


def average_lines(name, current):
    return f"meas tran {name} avg {current} from={WINDOW[0]:.9g} to={WINDOW[1]:.9g}"


def pin_sources():
    return [f"vinput vin_s 0 {{{INPUT_CODE + 0.5}*vref/1024}}",
            f"vrst rst_s 0 pwl(0 0 {RESET_RELEASE:.9g} 0 {RESET_RELEASE + 2e-9:.9g} {{vdd}})",
            *[f"v{pin} {pin}_s 0 0" for pin in ("pd", "cal", "tm0", "tm1", "tc0", "tc1", "tc2", "tc3")]]


def analog_deck(env):
    """The macro with its logic in d_cosim; vcm may sink, so its magnitude counts."""
    probes = ["v(xdut.rstp)", "v(xdut.xanalog.cmp_a)", *FRAME_PROBES]
    lines = ["* funcal analog core and reference at 200 ks/s", *macro_lines(env), *pin_sources(),
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"save i(vsupply) i(vrefsrc) i(vcmsrc) {' '.join(probes)}", f"tran 2n {WINDOW[1] + 5e-9:.9g}",
             average_lines("i_analog", "i(vsupply)"), average_lines("i_ref", "i(vrefsrc)"),
             average_lines("i_cm", "i(vcmsrc)"),
             "let analog = -i_analog * 1e6", "let reference = (-i_ref + abs(i_cm)) * 1e6",
             'echo "idd_analog_ua = $&analog"', 'echo "iref_ua = $&reference"',
             f"wrdata analog.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decisions(time, values, vdd):
    """Each transition of a logic waveform: (its time at vdd / 2, its new level, its 10 to 90 percent time)."""
    if len(time) < 2 or len(time) != len(values):
        raise measure.MeasureError("the decision waveform holds too few samples")
    found = []
    for rising in (True, False):
        middles = measure.edges(time, values, vdd / 2, rising)
        low = measure.edges(time, values, 0.1 * vdd, rising)
        high = measure.edges(time, values, 0.9 * vdd, rising)
        starts, ends = (low, high) if rising else (high, low)
        for middle in middles:
            start = max((edge for edge in starts if edge <= middle), default=None)
            end = min((edge for edge in ends if edge >= middle), default=None)
            if start is None or end is None:
                raise measure.MeasureError(f"the transition at {middle * 1e9:.3f} ns does not swing from rail to rail")
            found.append((middle, int(rising), end - start))
    return sorted(found)


def replay_source(node, initial, found, vdd):
    """A piecewise-linear source that repeats the transitions with their own edges (a 10 to 90 percent time is
    0.8 of a linear ramp)."""
    points = [(0.0, initial * vdd)]
    level = initial
    for middle, new, edge in found:
        if new == level:
            raise measure.MeasureError(f"two transitions to {new} in a row at {middle * 1e9:.3f} ns")
        half = edge / 0.8 / 2
        if middle - half <= points[-1][0]:
            raise measure.MeasureError(f"the transition at {middle * 1e9:.3f} ns overlaps the one before it")
        points += [(middle - half, level * vdd), (middle + half, new * vdd)]
        level = new
    return f"v{node} {node} 0 pwl({' '.join(f'{when:.12g} {value:.6g}' for when, value in points)})"


def controller_loads(analog):
    """The kit gates of the analog core, which the always-on logic drives in the macro, with its vss as node 0."""
    _, lines = subckt_lines(analog, "funcal_analog")
    gates = [line.split() for line in lines if line.split()[-1].lower().startswith("sky130_fd_sc_hd__")]
    if not gates:
        raise BenchError(f"{analog} holds no kit gates")
    return [" ".join("0" if word.lower() == "vss" else word for word in words) for words in gates]


def logic_lines(macro):
    """The macro's controller and always-on logic, the controller on vdd_ctrl and the always-on gates on vdd_aon."""
    _, lines = subckt_lines(macro, "funcal")
    found = {line.split()[0].lower(): line.split() for line in lines}
    if missing := {"xctrl", "xaon"} - set(found):
        raise BenchError(f"{macro} has no {', '.join(sorted(missing))}")
    supplies = {"xaon": {"vdd": "vdd_aon"}, "xctrl": {"vddc": "vdd_ctrl"}}
    return [" ".join(supplies[name].get(word.lower(), "0" if word.lower() == "vss" else word) for word in found[name])
            for name in ("xctrl", "xaon")]


def gate_deck(env, replay):
    probes = ["v(rstp)", "i(vctrlsupply)", *FRAME_PROBES]
    netlists = [ROOT / "build/synth" / name for name in ("funcal_ctrl_gates.spice", "funcal_aon_gates.spice")]
    circuit = [f".param tclk={TCLK}", (ROOT / "benches/pins.inc").read_text(), *pin_sources(),
               *logic_lines(ROOT / "spice/funcal.spice"), f"vctrlsupply vdd_ctrl 0 {env['vdd']}", "vaon vdd vdd_aon 0",
               *controller_loads(ROOT / "spice/funcal_analog.spice"), replay]
    # the kit cells with their transistors' models shared by geometry, which ngspice reads in about 10 s and
    # 155 MB, where the kit's own cell netlist took about 80 s and 5.7 GB
    lines = ["* funcal controller and always-on gates at 200 ks/s with the comparator's decisions replayed",
             f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
             shared_models.include_line(env, "gates", circuit, netlists),
             *(f'.include "{netlist}"' for netlist in netlists), *circuit,
             # trtol=1 keeps the step within its truncation-error estimate across clock edges; at the default of 7
             # a kit flop's output flipped within one 0.4 ns step at its inactive edge, with d equal to q
             ".option klu trtol=1",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"save i(vaon) {' '.join(probes)}",
             f"tran 1n {WINDOW[1] + 5e-9:.9g} 0 {GATE_MAX_STEP:.9g}", average_lines("i_ctrl", "i(vctrlsupply)"),
             average_lines("i_aon", "i(vaon)"),
             "let ctrl = -i_ctrl * 1e6", "let aon = i_aon * 1e6",
             'echo "idd_ctrl_ua = $&ctrl"', 'echo "idd_aon_ua = $&aon"',
             f"wrdata gates.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def droop(columns, vdd, window):
    """VDD less the lowest VDDC over the window, in mV."""
    time = measure.column(columns, "time")
    return (vdd - measure.lowest(time, measure.column(columns, "v(vddc)"), *window)) * 1e3


def load_source(time, current):
    """The controller's supply current as a piecewise-linear sink on VDDC.

    The gate run's trapezoidal steps leave the ideal source's current ringing from step to step with the charge
    of each step unchanged, so each step is replayed as its own mean current, with 1 ps ramps between steps."""
    if len(time) < 2 or len(time) != len(current):
        raise measure.MeasureError("the controller's current holds too few samples")
    points = []
    for start, end, first, last in zip(time, time[1:], current, current[1:]):
        if end <= start:
            raise measure.MeasureError(f"the controller's current goes back in time at {start * 1e9:.3f} ns")
        mean = -(first + last) / 2
        points += [(start + min(1e-12, (end - start) / 4), mean), (end, mean)]
    return f"iload vddc 0 pwl(0 {points[0][1]:.6g} {' '.join(f'{when:.12g} {value:.6g}' for when, value in points)})"


def switch_deck(env, load):
    """The power switch awake, carrying the controller's current of the gate run, for VDDC's droop."""
    lines = ["* funcal vddc behind the header with the controller's current", f'.include "{env["header"]}"',
             f'.include "{env["netlist"]}"', f"vsupply vdd 0 {env['vdd']}", "vheader vdd vdd_header 0",
             "xswitch 0 vddc vdd_header 0 funcal_switch", load,
             ".control", "set wr_singlescale", "set wr_vecnames", "save v(vddc) i(vheader)",
             f"tran 1n {WINDOW[1] + 5e-9:.9g} 0 2n", average_lines("i_header", "i(vheader)"),
             "let header = i_header * 1e6", 'echo "idd_header_ua = $&header"',
             "wrdata switch.txt v(vddc)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frame_code(columns, vdd, vref, sample_name):
    """The code of the last frame, which must lie within 2 LSB of ideal for its current to be a working frame's."""
    found = measure.conversions(columns, vdd, sample_name=sample_name)
    if not found:
        raise measure.MeasureError("no conversion was strobed")
    worst, _ = measure.conversion_error(found[-1:], vref)
    if worst > 2:
        raise measure.MeasureError(f"the frame converted {worst:.1f} LSB from ideal, so its current is not that of a working frame")
    return found[-1]["code"]


def main():
    try:
        env = environment()
        folder = Path(env["dir"])
        vdd, vref = float(env["vdd"]), float(env["vref"])
        link_controller(folder)

        log = run_ngspice(folder, "analog", analog_deck(env))
        analog, reference = printed(log, "idd_analog_ua"), printed(log, "iref_ua")
        columns = measure.read_wrdata(folder / "analog.txt")
        code = frame_code(columns, vdd, vref, "v(xdut.rstp)")
        time, comparator = measure.column(columns, "time"), measure.column(columns, "v(xdut.xanalog.cmp_a)")
        found = decisions(time, comparator, vdd)
        replay = replay_source("cmp_a", int(comparator[0] > vdd / 2), found, vdd)

        log = run_ngspice(folder, "gates", gate_deck(env, replay))
        controller, aon = printed(log, "idd_ctrl_ua"), printed(log, "idd_aon_ua")
        gate_columns = measure.read_wrdata(folder / "gates.txt")
        gate_code = frame_code(gate_columns, vdd, vref, "v(rstp)")
        if gate_code != code:
            raise measure.MeasureError(f"the gates converted {gate_code} from the replayed decisions, the RTL {code}")

        load = load_source(measure.column(gate_columns, "time"), measure.column(gate_columns, "i(vctrlsupply)"))
        log = run_ngspice(folder, "switch", switch_deck(env, load))
        header = printed(log, "idd_header_ua")
        vddc_droop = droop(measure.read_wrdata(folder / "switch.txt"), vdd, WINDOW)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"frame_code = {code}")
    print(f"replayed_edges = {len(found)}")
    print(f"idd_analog_ua = {analog:.4f}")
    print(f"iref_ua = {reference:.4f}")
    print(f"idd_ctrl_ua = {controller:.4f}")
    print(f"idd_aon_ua = {aon:.4f}")
    print(f"idd_header_ua = {header:.4f}")
    print(f"vddc_droop_mv = {vddc_droop:.2f}")
    print(f"idd_ua = {analog + reference + controller + aon:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
