import os
import pathlib
import re

import pytest
from funcal import controller_repeats
from logic import BENCHES, CONTROLLER, MODEL, RUNS, compile_sources, parse, run_bench, simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
COSIM = ROOT / "rtl" / "funcal_digital_cosim.sv"
SPLIT = ROOT / "rtl" / "funcal_split_cosim.sv"
AON = ROOT / "rtl" / "funcal_aon.sv"
DIGITAL = ROOT / "rtl" / "funcal_digital.sv"
SYNTH = ROOT / "build" / "synth"
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
PORT = re.compile(r"^\s*(input|output)\s+\\?(\w+)(?:\[(\d+)\])?\s*;", re.M)

# tb_reset stays at rtl, because the clock gates' latches hold no known value before the first phase of clk;
# the benches reach the gated clocks and the isolation enable through the nets that synthesis keeps
GATE_RUNS = ["tb_convert", "tb_calibrate", "tb_power_down", "tb_power_domain"]
# the nets of the gate netlists that the benches reach by their rtl names
PROBES = {"funcal_ctrl": {"": ["gclk"]},
          "funcal_aon": {"": ["isolate"], "logic_part": ["logic_part.gclk", "logic_part.gclk_fall"]}}


def shell(module, text):
    """The gate netlist, renamed, under its rtl module's name and ports."""
    widths = {}
    for direction, name, index in PORT.findall(text):
        width = int(index) + 1 if index else 0
        widths[name] = (direction, max(width, widths.get(name, (direction, 0))[1]))
    ports = ",\n".join(f"  {direction} logic {f'[{width - 1}:0] ' if width else ''}{name}"
                       for name, (direction, width) in widths.items())
    connections = ", ".join(f".\\{name}[{bit}] ({name}[{bit}])" if width else f".{name}({name})"
                            for name, (_, width) in widths.items() for bit in (range(width) if width else [0]))
    lines = [f"module {module} #(parameter int REPEATS = 11) (\n{ports}\n);",
             f"  {module}_gates gates ({connections});"]
    for scope, nets in PROBES[module].items():
        if scope:
            lines.append(f"  {module}_{scope} {scope} ();")
        else:
            lines += [f"  wire {net} = gates.{net};" for net in nets]
    lines.append("endmodule")
    for scope, nets in PROBES[module].items():
        if scope:
            # an upward reference from the probe finds the netlist instance beside it
            lines += [f"module {module}_{scope};",
                      *[f"  wire {net.split('.')[-1]} = gates.\\{net} ;" for net in nets], "endmodule"]
    return "\n".join(lines) + "\n"


def run_gate_bench(bench, folder):
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    for module in ("funcal_ctrl", "funcal_aon"):
        gates = SYNTH / f"{module}_gates.v"
        assert gates.exists(), f"{gates} is missing: run make build first"
        text, count = re.subn(rf"^module {module}\(", f"module {module}_gates(", gates.read_text(), count=1, flags=re.M)
        assert count == 1, f"the netlist has no module {module}"
        (folder / f"{module}_gates.v").write_text(text)
        (folder / f"{module}_shell.sv").write_text(shell(module, text))
        sources += [folder / f"{module}_gates.v", folder / f"{module}_shell.sv"]
    image = folder / f"{bench}_gates.vvp"
    sources += [DIGITAL, MODEL, BENCHES / f"{bench}.sv"]
    # the netlist is synthesised at the controller's default R, so the bench must expect that R
    compile_sources(sources, bench, {"REPEATS": controller_repeats(CONTROLLER)}, image, defines=["FUNCTIONAL"])
    return simulate(image, folder)


def check_output(bench, output):
    failures, _ = parse(bench, output)
    assert failures == 0, output


@pytest.mark.parametrize("bench,repeats", RUNS, ids=[f"{b}_r{r}" for b, r in RUNS])
def test_bench(bench, repeats, tmp_path):
    check_output(bench, run_bench(bench, repeats, tmp_path))


# the synthesised netlist with the kit's functional models, in place of the rtl
@pytest.mark.parametrize("bench", GATE_RUNS)
def test_gate_level_bench(bench, tmp_path):
    check_output(bench, run_gate_bench(bench, tmp_path))


def test_reset_leaves_no_unknown_output(tmp_path):
    output = run_bench("tb_reset", 15, tmp_path)
    assert parse("tb_reset", output)[1] == 0, output


@pytest.mark.parametrize("wrapper,top", [(COSIM, "funcal_digital_cosim"), (SPLIT, "funcal_split_cosim")])
def test_cosim_wrappers_build_with_one_repeat(wrapper, top, tmp_path):
    compile_sources([wrapper, CONTROLLER, AON, DIGITAL], top, {"REPEATS": 1}, tmp_path / top)
