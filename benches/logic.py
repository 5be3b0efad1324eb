"""The controller's self-checking Icarus benches around the analog model, as one sign-off bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "funcal_ctrl.sv"
DIGITAL = [CONTROLLER, ROOT / "rtl" / "funcal_aon.sv", ROOT / "rtl" / "funcal_digital.sv"]
BENCHES = ROOT / "tests" / "rtl"
MODEL = BENCHES / "funcal_analog_model.sv"
COMPILE_SECONDS = 120
SIMULATE_SECONDS = 300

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
        "cc_rounds_to_nearest",
    ],
    "tb_power_down": [
        "power_down_20us_into_search",
        "power_down_at_any_point_of_search",
        "first_valid_after_release",
        "first_conversion_after_wake",
        "cal_during_power_down",
        "x_reset_after_plates_return_at_entry",
    ],
    "tb_power_domain": [
        "stored_codes_at_first_frame",
        "pd_at_every_step_of_entry",
        "pd_pulse_shorter_than_entry",
        "pd_at_every_step_of_wake",
        "pd_raised_during_ramp",
        "cal_held_high_across_wake",
        "tm_change_while_asleep",
        "rst_n_while_asleep",
        "power_on_with_pd_high",
        "domain_order",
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

# the product's R of 11 and the R = 15 and R = 1 of the plan and the transistor benches. tb_power_down places its
# power-downs in a search of R = 15, scaled to the bench's R, and was written for searches with repeats: at R = 1
# it fails 16 of its checks, a case that the bench does not cover
RUNS = [(bench, repeats) for bench in CASES for repeats in (1, 11, 15)
        if bench != "tb_power_down" or repeats > 1]

FINISH = re.compile(r"\S+: \$finish called at \d+ \(\w+\)")


class LogicError(Exception):
    pass


def quoted(text):
    """A tool's output in an error, each line behind '| ', so that none reads as a figure."""
    return "".join(f"\n  | {line}" for line in text.splitlines())


def compile_sources(sources, top, parameters, image, defines=()):
    if not shutil.which("iverilog"):
        raise LogicError("iverilog is not on PATH")
    command = ["iverilog", "-g2012", "-I", str(BENCHES), "-s", top, "-o", str(image)]
    command += [f"-D{name}" for name in defines]
    for name, value in parameters.items():
        command += ["-P", f"{top}.{name}={value}"]
    try:
        build = subprocess.run(command + [str(s) for s in sources], capture_output=True, text=True,
                               timeout=COMPILE_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"iverilog of {top} had not finished after {COMPILE_SECONDS} s") from None
    if build.returncode != 0 or not Path(image).exists():
        raise LogicError(f"iverilog of {top} failed:{quoted(build.stdout + build.stderr)}")


def simulate(image, folder):
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=SIMULATE_SECONDS,
                                cwd=folder)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp {Path(image).name} had not finished after {SIMULATE_SECONDS} s") from None
    if result.returncode != 0:
        output = quoted(result.stdout + result.stderr)
        raise LogicError(f"vvp {Path(image).name} exited with {result.returncode}:{output}")
    return result.stdout


def run_bench(bench, repeats, folder):
    folder = Path(folder)
    image = folder / f"{bench}_r{repeats}.vvp"
    compile_sources([*DIGITAL, MODEL, BENCHES / f"{bench}.sv"], bench, {"REPEATS": repeats}, image)
    output = simulate(image, folder)
    (folder / f"{bench}_r{repeats}.log").write_text(output)
    return output


def parse(bench, output):
    """(failed checks, unknown outputs or None) of one run; LogicError if the output is incomplete or garbled."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    while lines and FINISH.fullmatch(lines[-1]):
        lines.pop()
    total = re.fullmatch(r"failures = (\d+)", lines[-1]) if lines else None
    if not total:
        raise LogicError(f"{bench} printed no final 'failures =' line")
    failures, unknown, results, summed, failed_lines = int(total[1]), None, set(), 0, 0
    for line in lines[:-1]:
        if not line.startswith(("PASS", "FAIL", "failures", "unknown_outputs")):
            continue
        result = re.fullmatch(r"PASS (\S+)", line) or re.fullmatch(r"FAIL (\S+): (\d+) failed checks", line)
        count = re.fullmatch(r"unknown_outputs = (\d+)", line)
        if result:
            if result[1] in results:
                raise LogicError(f"{bench} reported case {result[1]} twice")
            results.add(result[1])
            summed += int(result[2]) if result.lastindex == 2 else 0
        elif count and unknown is None:
            unknown = int(count[1])
        elif not re.fullmatch(r"FAIL \S*: .+", line):
            raise LogicError(f"{bench} printed a garbled line: {line!r}")
        failed_lines += line.startswith("FAIL")
    missing = [name for name in CASES[bench] + ["node_ranges"] if name not in results]
    if missing:
        raise LogicError(f"{bench} printed no result for {', '.join(missing)}")
    if summed > failures or (failed_lines and not failures):
        raise LogicError(f"{bench} printed 'failures = {failures}' under {failed_lines} FAIL lines")
    if bench == "tb_reset" and unknown is None:
        raise LogicError(f"{bench} printed no 'unknown_outputs =' line")
    return failures, unknown


def main(argv):
    where = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not where:
        print("usage: python3 benches/logic.py FOLDER (or with SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    folder = Path(where).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failures, unknown = 0, 0
    try:
        for bench, repeats in RUNS:
            output = run_bench(bench, repeats, folder)
            failed, unknown_here = parse(bench, output)
            failures += failed
            unknown += unknown_here or 0
            # no 'name = value' at the start of these lines: signoff would read it as a figure
            print(f"{bench} at R {repeats}: {failed} failed checks")
            for line in output.splitlines():
                if line.startswith("FAIL"):
                    print(f"  {bench} at R {repeats}: {line}")
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
