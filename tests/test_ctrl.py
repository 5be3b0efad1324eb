import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "funcal_ctrl.sv"
COSIM = ROOT / "rtl" / "funcal_ctrl_cosim.sv"
BENCHES = ROOT / "tests" / "rtl"
MODEL = BENCHES / "funcal_analog_model.sv"
GATES = ROOT / "build" / "synth" / "funcal_ctrl_gates.v"
GATES_SHELL = BENCHES / "funcal_ctrl_gates_shell.sv"
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

CASES = {
    "tb_convert": ["ideal_codes", "frame_timing", "x_reset_after_plates_return"],
    "tb_calibrate": [
        "calibration_cp1_1.0_offset_0.0mV",
        "calibration_cp1_1.0_offset_-6.2mV",
        "calibration_cp1_1.0_offset_3.3mV",
        "calibration_cp1_1.0_offset_11.7mV",
        "calibration_cp1_0.3_offset_-2.0mV",
        "calibration_cp1_2.2_offset_7.4mV",
        "x_reset_after_plates_return",
        "conversion_after_calibration",
    ],
    "tb_power_down": [
        "power_down_20us_into_search",
        "power_down_at_any_point_of_search",
        "first_valid_after_release",
        "first_conversion_after_wake",
        "cal_during_power_down",
        "x_reset_after_plates_return_at_entry",
    ],
    "tb_search_faults": [
        "reset_during_search",
        "comparator_stuck_low",
        "comparator_stuck_high",
        "cc_search_without_edge",
    ],
    "tb_test_modes": [
        "skewed_change_00_to_11",
        "comparator_only",
        "readback",
        "forced_code",
        "cc_changes_only_in_guard",
        "test_mode_change_aborts_search",
        "cal_ignored_outside_normal_mode",
    ],
    "tb_reset": ["no_unknown_output_after_reset"],
}

RUNS = [
    ("tb_convert", 15),
    ("tb_calibrate", 1),
    ("tb_calibrate", 15),
    ("tb_power_down", 15),
    ("tb_search_faults", 1),
    ("tb_search_faults", 15),
    ("tb_test_modes", 1),
    ("tb_test_modes", 15),
    ("tb_reset", 15),
]

# benches that reach no register by name; tb_reset stays at rtl, because the comparator clock
# gate's latch holds no known value before the first high phase of clk
GATE_RUNS = ["tb_convert", "tb_calibrate", "tb_power_down"]


def compile_sources(sources, top, parameters, image, defines=()):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    command = ["iverilog", "-g2012", "-I", str(BENCHES), "-s", top, "-o", str(image)]
    command += [f"-D{name}" for name in defines]
    for name, value in parameters.items():
        command += ["-P", f"{top}.{name}={value}"]
    build = subprocess.run(command + [str(s) for s in sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert image.exists()


def simulate(image, folder):
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def run_bench(bench, repeats, folder):
    image = folder / f"{bench}_{repeats}.vvp"
    compile_sources([CONTROLLER, MODEL, BENCHES / f"{bench}.sv"], bench, {"REPEATS": repeats}, image)
    return simulate(image, folder)


def run_gate_bench(bench, folder):
    assert GATES.exists(), f"{GATES} is missing: run make build first"
    netlist = folder / "funcal_ctrl_gates.v"
    text, count = re.subn(r"^module funcal_ctrl\(", "module funcal_ctrl_gates(", GATES.read_text(), count=1, flags=re.M)
    assert count == 1, "the netlist has no module funcal_ctrl"
    netlist.write_text(text)
    image = folder / f"{bench}_gates.vvp"
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", netlist, GATES_SHELL, MODEL,
               BENCHES / f"{bench}.sv"]
    compile_sources(sources, bench, {"REPEATS": 15}, image, defines=["FUNCTIONAL"])
    return simulate(image, folder)


def check_output(bench, output):
    failed = re.findall(r"^FAIL .*$", output, re.M)
    passed = set(re.findall(r"^PASS (\S+)$", output, re.M))
    total = re.search(r"^failures = (\d+)$", output, re.M)

    assert total is not None, "bench printed no result:\n" + output
    assert not failed, "\n".join(failed)
    assert int(total.group(1)) == 0, output
    missing = [name for name in CASES[bench] + ["node_ranges"] if name not in passed]
    assert not missing, f"cases without a result: {missing}\n{output}"


@pytest.mark.parametrize("bench,repeats", RUNS, ids=[f"{b}_r{r}" for b, r in RUNS])
def test_bench(bench, repeats, tmp_path):
    check_output(bench, run_bench(bench, repeats, tmp_path))


# the synthesised netlist with the kit's functional models, in place of the rtl
@pytest.mark.parametrize("bench", GATE_RUNS)
def test_gate_level_bench(bench, tmp_path):
    check_output(bench, run_gate_bench(bench, tmp_path))


def test_reset_leaves_no_unknown_output(tmp_path):
    output = run_bench("tb_reset", 15, tmp_path)
    unknown = re.search(r"^unknown_outputs = (\d+)$", output, re.M)
    assert unknown is not None, output
    assert int(unknown.group(1)) == 0


def test_cosim_wrapper_builds_with_one_repeat(tmp_path):
    compile_sources([COSIM, CONTROLLER], "funcal_ctrl_cosim", {"REPEATS": 1}, tmp_path / "funcal_ctrl_cosim")
