import os
import pathlib
import re

import pytest
from funcal import controller_repeats
from logic import BENCHES, CONTROLLER, MODEL, RUNS, compile_sources, parse, run_bench, simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
COSIM = ROOT / "rtl" / "funcal_ctrl_cosim.sv"
GATES = ROOT / "build" / "synth" / "funcal_ctrl_gates.v"
GATES_SHELL = BENCHES / "funcal_ctrl_gates_shell.sv"
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# benches that reach no register by name; tb_reset stays at rtl, because the comparator clock
# gate's latch holds no known value before the first high phase of clk
GATE_RUNS = ["tb_convert", "tb_calibrate", "tb_power_down"]


def run_gate_bench(bench, folder):
    assert GATES.exists(), f"{GATES} is missing: run make build first"
    netlist = folder / "funcal_ctrl_gates.v"
    text, count = re.subn(r"^module funcal_ctrl\(", "module funcal_ctrl_gates(", GATES.read_text(), count=1, flags=re.M)
    assert count == 1, "the netlist has no module funcal_ctrl"
    netlist.write_text(text)
    image = folder / f"{bench}_gates.vvp"
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", netlist, GATES_SHELL, MODEL,
               BENCHES / f"{bench}.sv"]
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


def test_cosim_wrapper_builds_with_one_repeat(tmp_path):
    compile_sources([COSIM, CONTROLLER], "funcal_ctrl_cosim", {"REPEATS": 1}, tmp_path / "funcal_ctrl_cosim")
