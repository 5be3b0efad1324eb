"""VDDC behind the supply switch with the controller's gates as its load, ramping out of power-down."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import shared_models  # noqa: E402
from deck import ROOT, TCLK, BenchError, environment, run_ngspice  # noqa: E402

GATES_SPICE = ROOT / "build/synth/funcal_ctrl_gates.spice"
GATES_VERILOG = ROOT / "build/synth/funcal_ctrl_gates.v"
RELEASE = 20e-9
# half as long again as the ramp row allows, so a slow ramp still gives its figure
RAMP_END = RELEASE + 0.45e-6
BENCH_NETS = {"vdd", "vdd_switch", "vddc", "sleep", "sleep_s", "clk_s", "0"}


def spice_name(name):
    """A Verilog port name as the gate netlist spells it: \\tm[0] becomes tm0."""
    found = re.fullmatch(r"\\?([A-Za-z_]\w*)(?:\[(\d+)\])?", name.strip())
    if not found:
        raise BenchError(f"not a port name: {name}")
    return found[1] + (found[2] or "")


def port_directions(verilog):
    """Each port of module funcal_ctrl with its direction, by its SPICE name."""
    module = re.search(r"(?s)\bmodule\s+funcal_ctrl\s*\((.*?)\bendmodule\b", verilog)
    if not module:
        raise BenchError("the gate netlist has no module funcal_ctrl")
    directions = {}
    for kind, width, names in re.findall(r"(?m)^\s*(input|output|inout)\s+(?:wire\s+)?(\[\s*\d+\s*:\s*\d+\s*\])?([^;]*);",
                                         module[1]):
        for name in names.replace(",", " ").split():
            if width:
                high, low = (int(bound) for bound in re.findall(r"\d+", width))
                for bit in range(min(high, low), max(high, low) + 1):
                    directions[f"{spice_name(name)}{bit}"] = kind
            else:
                directions[spice_name(name)] = kind
    if not directions:
        raise BenchError("module funcal_ctrl declares no ports")
    return directions


def controller_ports(spice, verilog):
    """The gate subcircuit's signal ports in its own order, each with its direction; its last two are VDD and VSS."""
    found = re.search(r"(?im)^\.subckt\s+funcal_ctrl_gates\s+(.*(?:\n\+.*)*)", spice)
    if not found:
        raise BenchError("the gate netlist has no .subckt funcal_ctrl_gates")
    ports = found[1].replace("\n+", " ").split()
    if [port.lower() for port in ports[-2:]] != ["vdd", "vss"]:
        raise BenchError(f"the gate subcircuit ends in {' '.join(ports[-2:])}, not VDD VSS")
    directions = {name.lower(): kind for name, kind in port_directions(verilog).items()}
    signals = ports[:-2]
    missing = [port for port in signals if port.lower() not in directions]
    extra = sorted(set(directions) - {port.lower() for port in signals})
    if missing or extra:
        raise BenchError(f"the gate netlist's .v and .spice disagree on ports: {' '.join(missing + extra)}")
    if directions.get("clk") != "input":
        raise BenchError("the controller has no clock input clk")
    clash = [port for port in signals if port.lower() in BENCH_NETS]
    if clash:
        raise BenchError(f"controller ports clash with the bench's nets: {' '.join(clash)}")
    return [(port, directions[port.lower()]) for port in signals]


def clock_lines():
    return ["vclock clk_s 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})",
            "xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2"]


def ramp_deck(env, ports):
    """From power-down with vddc at its bleeder's level, sleep falls through a kit buffer at RELEASE; the switch
    has its own supply source, the controller's gates sit on vddc, and every input but the clock is low."""
    circuit = [f".param tclk={TCLK}", "vsupply vdd 0 {vdd}", "vswitch vdd_switch 0 {vdd}", *clock_lines(),
               f"vsleep sleep_s 0 pwl(0 {{vdd}} {RELEASE:.9g} {{vdd}} {RELEASE + 1e-9:.9g} 0)",
               "xbsleep sleep_s 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2",
               "xswitch sleep vddc vdd_switch 0 funcal_switch"]
    # the kit cells with their transistors' models shared by geometry (benches/shared_models.py)
    lines = ["* funcal supply switch ramp from power-down, controller as gates", f'.include "{env["header"]}"',
             f'.include "{env["netlist"]}"', shared_models.include_line(env, "ramp", circuit, [GATES_SPICE]),
             f'.include "{GATES_SPICE}"', *circuit]
    names = [port for port, _ in ports]
    for start in range(0, len(names), 12):
        lines.append(("xctrl " if start == 0 else "+ ") + " ".join(names[start:start + 12]))
    lines.append("+ vddc 0 funcal_ctrl_gates")
    lines += [f"v{port} {port} 0 0" for port, kind in ports if kind == "input" and port.lower() != "clk"]
    lines += [".option klu", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(sleep) v(vddc) i(vswitch)", f"tran 1n {RAMP_END:.9g} 0 10n",
              "wrdata ramp.txt v(sleep) v(vddc) i(vswitch)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def integral(time, values, start, end):
    """Trapezoidal integral of values between start and end."""
    total = 0.0
    for index in range(1, len(time)):
        low, high = max(time[index - 1], start), min(time[index], end)
        if high > low:
            left = measure.value_at(time, values, low)
            right = measure.value_at(time, values, high)
            total += (left + right) / 2 * (high - low)
    return total


def ramp_figures(columns, vdd):
    """The ramp from sleep's fall to vddc at 90 percent of vdd, and the header's current over it."""
    time = measure.column(columns, "time")
    sleep, vddc = measure.column(columns, "v(sleep)"), measure.column(columns, "v(vddc)")
    # the supply source's branch current is negative while it delivers
    drawn = [-value for value in measure.column(columns, "i(vswitch)")]
    falls = measure.edges(time, sleep, vdd / 2, rising=False)
    if len(falls) != 1:
        raise measure.MeasureError(f"sleep falls {len(falls)} times, not once")
    release = falls[0]
    # the rail is read at the last time point before sleep starts to fall, because the points are a few
    # tenths of a ns apart across its edge and interpolating there takes in the header's first current
    starts = [when for when in measure.edges(time, sleep, 0.9 * vdd, rising=False) if when <= release]
    settled = [value for when, value in zip(time, vddc) if starts and when <= starts[-1]]
    if not settled:
        raise measure.MeasureError("sleep does not start its fall from vdd")
    reached = [when for when in measure.edges(time, vddc, 0.9 * vdd) if when >= release]
    if not reached:
        raise measure.MeasureError(f"vddc never reaches 90 percent of {vdd} V after sleep falls "
                                   f"(highest {max(vddc):.3f} V)")
    end = reached[0]
    during = [value for when, value in zip(time, drawn) if release <= when <= end]
    return {"ramp_us": (end - release) * 1e6,
            "inrush_peak_ma": max(during, default=0.0) * 1e3,
            "inrush_charge_pc": integral(time, drawn, release, end) * 1e12,
            "vddc_start_mv": settled[-1] * 1e3}


def main():
    try:
        env = environment()
        folder, vdd = Path(env["dir"]), float(env["vdd"])
        for path in (GATES_SPICE, GATES_VERILOG):
            if not path.is_file():
                raise BenchError(f"no {path}; run make build")
        ports = controller_ports(GATES_SPICE.read_text(), GATES_VERILOG.read_text())
        run_ngspice(folder, "ramp", ramp_deck(env, ports))
        found = ramp_figures(measure.read_wrdata(folder / "ramp.txt"), vdd)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
