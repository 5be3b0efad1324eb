"""Power-down current in the settled sleep state, share by share.

The always-on logic runs as kit transistors with its clock, brought to sleep from reset with PD high. The
controller is switched off behind the open header, so its outputs sit at VDDC, which the bleeder holds at VSS, and
it draws nothing; the analog core's supply is split by block."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import shared_models  # noqa: E402
from deck import ROOT, TCLK, BenchError, environment, printed, run_ngspice, subckt_lines  # noqa: E402
from pd_core import halves, settled  # noqa: E402
from shares import split_supply  # noqa: E402

AON = ROOT / "build/synth/funcal_aon_gates.spice"
RESET_RELEASE = 0.2e-6
# fourteen clock cycles at the end of the run, once the bleeder has taken vddc down
WINDOW = (22 * TCLK, 36 * TCLK)
# vddc must be this far down at the window's start for the rail to count as settled
SETTLED_VDDC = 1e-3
OWN_SHARES = ["header", "aon"]


def aon_instance():
    """The always-on netlist's instance, with every controller output on vddc and its supply on vdd_aon."""
    ports, _ = subckt_lines(AON, "funcal_aon_gates")
    nodes = []
    for port in ports:
        name = port.lower()
        if name.startswith("ctrl_") and name not in ("ctrl_reset_n", "ctrl_reset_late_n"):
            nodes.append("vddc")
        elif name == "vdd":
            nodes.append("vdd_aon")
        elif name == "vss":
            nodes.append("0")
        else:
            nodes.append(name)
    return f"xaon {' '.join(nodes)} funcal_aon_gates"


def analog_lines():
    _, lines = subckt_lines(ROOT / "spice/funcal_analog.spice", "funcal_analog")
    lines, names = split_supply(lines)
    return [" ".join("0" if word.lower() == "vss" else word for word in line.split()) for line in lines], names


def pd_deck(env):
    lines, names = analog_lines()
    middle = sum(WINDOW) / 2
    currents = {**{name: f"i(v{name})" for name in [*OWN_SHARES, *names]}, "vref": "i(vrefsrc)", "vcm": "i(vcmsrc)"}
    measures = []
    for name, probe in currents.items():
        measures += [f"meas tran {name}_first avg {probe} from={WINDOW[0]:.9g} to={middle:.9g}",
                     f"meas tran {name}_second avg {probe} from={middle:.9g} to={WINDOW[1]:.9g}"]
    circuit = [f".param tclk={TCLK} vdd={env['vdd']} vref={env['vref']} vcm={env['vcm']}",
               (ROOT / "benches/pins.inc").read_text(),
               f"vinput vin_s 0 {{603.5*vref/1024}}",
               f"vrst rst_s 0 pwl(0 0 {RESET_RELEASE:.9g} 0 {RESET_RELEASE + 2e-9:.9g} {{vdd}})",
               "vpd pd_s 0 {vdd}",
               *(f"v{pin} {pin}_s 0 0" for pin in ("cal", "tm0", "tm1", "tc0", "tc1", "tc2", "tc3")),
               aon_instance(), "xswitch sleep vddc vdd_header 0 funcal_switch",
               *(f"v{name} vdd vdd_{name} 0" for name in [*OWN_SHARES, *names]), *lines]
    # the kit cells with their transistors' models shared by geometry (benches/shared_models.py)
    text = ["* funcal power-down current in the settled sleep state",
            f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
            shared_models.include_line(env, "pd", circuit, [AON]), f'.include "{AON}"', *circuit,
            # trtol=1 keeps the step within its error estimate across the clock edges, and the step may grow to
            # 10 ns between them, where nothing moves
            ".option klu trtol=1",
            ".control", f"tran 1n {WINDOW[1]:.9g} 0 10n", *measures,
            f"meas tran vddc_start find v(vddc) at={WINDOW[0]:.9g}",
            f"meas tran vddc_end find v(vddc) at={WINDOW[1]:.9g}",
            f"meas tran sleep_v find v(sleep) at={WINDOW[0]:.9g}", ".endc", ".end"]
    return "\n".join(text) + "\n", names


def rail(log, vdd):
    """VDDC at the window's two ends, which must show an open header and a settled rail."""
    if printed(log, "sleep_v") < vdd / 2:
        raise BenchError("the header was not open in the window")
    start, end = printed(log, "vddc_start"), printed(log, "vddc_end")
    if abs(start) > SETTLED_VDDC or abs(end) > SETTLED_VDDC:
        raise BenchError(f"vddc was {start * 1e3:.2f} and {end * 1e3:.2f} mV at the window's ends, not settled")
    return start, end


def main():
    try:
        env = environment()
        folder = Path(env["dir"])
        deck, names = pd_deck(env)
        log = run_ngspice(folder, "pd", deck)
        start, end = rail(log, float(env["vdd"]))
        shares = halves(log, [*OWN_SHARES, *names])
        if not settled(shares):
            raise BenchError(f"the two halves of the window differ: {sum(pair[0] for pair in shares.values()):.2f} "
                             f"against {sum(pair[1] for pair in shares.values()):.2f} nA")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, pair in shares.items():
        print(f"ipd_{name}_na = {pair[1]:.2f}")
    analog = sum(shares[name][1] for name in names)
    print(f"ipd_analog_ua = {analog / 1e3:.4f}")
    print(f"vddc_start_mv = {start * 1e3:.3f}")
    print(f"vddc_end_mv = {end * 1e3:.3f}")
    print(f"ipd_first_half_ua = {sum(pair[0] for pair in shares.values()) / 1e3:.4f}")
    print(f"ipd_ua = {sum(pair[1] for pair in shares.values()) / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
