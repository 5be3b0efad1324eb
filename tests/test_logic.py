import subprocess
from pathlib import Path

import logic
import pytest
from logic import LogicError, parse

FAULT_OUTPUT = (Path(__file__).parent / "cases" / "logic_test_modes_fault.txt").read_text()

RESET_OUTPUT = """PASS no_unknown_output_after_reset
unknown_outputs = 2
PASS node_ranges
p range 0.600 to 0.874 V, x range -0.000 to 0.532 V
failures = 0
/project/tests/rtl/harness.svh:173: $finish called at 43573324 (1ps)
"""

# the figure is the harness's own count: a check outside a case, or several in one, prints no line of its own
SEARCH_OUTPUT = """FAIL : busy did not fall (t = 40.100 us)
FAIL reset_during_search: 2 failed checks
PASS comparator_stuck_low
PASS comparator_stuck_high
PASS cc_search_without_edge
PASS node_ranges
failures = 3
"""


def test_failed_checks_are_counted():
    assert parse("tb_test_modes", FAULT_OUTPUT) == (1, None)
    assert parse("tb_search_faults", SEARCH_OUTPUT) == (3, None)


def test_unknown_outputs_are_read():
    assert parse("tb_reset", RESET_OUTPUT) == (0, 2)


def test_missing_failures_line_fails():
    with pytest.raises(LogicError, match="no final 'failures ='"):
        parse("tb_test_modes", FAULT_OUTPUT.replace("failures = 1\n", ""))


def test_output_after_failures_line_fails():
    with pytest.raises(LogicError, match="no final 'failures ='"):
        parse("tb_test_modes", FAULT_OUTPUT + "PASS readback\n")


@pytest.mark.parametrize("garbled", ["failures = 1x", "FAIL cc_changes_only_in_guard 1 failed checks", "PASS",
                                     "PASS forced code"])
def test_garbled_line_fails(garbled):
    text = FAULT_OUTPUT.replace("PASS forced_code\n", "PASS forced_code\n" + garbled + "\n")
    with pytest.raises(LogicError, match="garbled"):
        parse("tb_test_modes", text)


def test_garbled_final_line_fails():
    with pytest.raises(LogicError, match="no final 'failures ='"):
        parse("tb_test_modes", FAULT_OUTPUT.replace("failures = 1", "failures = "))


def test_missing_case_fails():
    with pytest.raises(LogicError, match="no result for readback"):
        parse("tb_test_modes", FAULT_OUTPUT.replace("PASS readback\n", ""))


def test_case_reported_twice_fails():
    with pytest.raises(LogicError, match="twice"):
        parse("tb_test_modes", FAULT_OUTPUT.replace("PASS readback\n", "PASS readback\nPASS readback\n"))


def test_fail_lines_under_zero_failures_fail():
    with pytest.raises(LogicError, match="under"):
        parse("tb_test_modes", FAULT_OUTPUT.replace("failures = 1", "failures = 0"))


def test_reset_without_unknown_outputs_fails():
    with pytest.raises(LogicError, match="unknown_outputs"):
        parse("tb_reset", RESET_OUTPUT.replace("unknown_outputs = 2\n", ""))


def outputs(broken=None):
    """A run_bench that prints a clean output for every run, or the broken one for tb_test_modes."""
    def run(bench, repeats, folder):
        if bench == "tb_test_modes" and broken is not None:
            return broken
        cases = "".join(f"PASS {name}\n" for name in logic.CASES[bench] + ["node_ranges"])
        return cases + ("unknown_outputs = 0\n" if bench == "tb_reset" else "") + "failures = 0\n"
    return run


def test_bench_sums_failed_checks(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "run_bench", outputs(FAULT_OUTPUT))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic.py", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    # one failed check in each run of tb_test_modes
    runs = sum(bench == "tb_test_modes" for bench, _ in logic.RUNS)
    assert printed[-2:] == [f"failures = {runs}", "unknown_outputs = 0"]
    # only the two figures start a line with 'name ='
    assert sum(" = " in line and not line.startswith(" ") for line in printed) == 2


@pytest.mark.parametrize("broken", [FAULT_OUTPUT.replace("failures = 1\n", ""),
                                    FAULT_OUTPUT.replace("PASS readback\n", "")])
def test_bench_prints_no_figure_for_a_broken_run(monkeypatch, tmp_path, capsys, broken):
    monkeypatch.setattr(logic, "run_bench", outputs(broken))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic.py"]) != 0
    captured = capsys.readouterr()
    assert "failures =" not in captured.out and "unknown_outputs =" not in captured.out
    assert captured.err.startswith("error:")


def test_compile_failure_is_an_error(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(LogicError, match="iverilog of broken failed"):
        logic.compile_sources([source], "broken", {}, tmp_path / "broken.vvp")


def test_crash_and_timeout_are_errors(monkeypatch, tmp_path):
    def crashed(*args, **kwargs):
        return subprocess.CompletedProcess(args, -11, "failures = 0\n", "")

    def slow(*args, **kwargs):
        raise subprocess.TimeoutExpired(args, kwargs.get("timeout"))

    monkeypatch.setattr(logic.subprocess, "run", crashed)
    with pytest.raises(LogicError, match="exited with -11:\n  \\| failures = 0"):
        logic.simulate(tmp_path / "x.vvp", tmp_path)
    monkeypatch.setattr(logic.subprocess, "run", slow)
    with pytest.raises(LogicError, match="had not finished"):
        logic.simulate(tmp_path / "x.vvp", tmp_path)
