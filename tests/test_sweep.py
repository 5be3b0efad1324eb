import math
from pathlib import Path

import pytest

import sweep

CASES = Path(__file__).parent / "cases" / "sweep"
RELATIVE = CASES.relative_to(sweep.ROOT)
ROWS = sweep.spec_rows()


def steps():
    output = (CASES / "comp_trim.log").read_text()
    return sweep.trim_steps(str(RELATIVE / "comp_trim"), output)


def sample(name, corner):
    return sweep.sample_result(CASES / "dc" / "spec" / "dc" / name, corner, steps(), ROWS)


# figures printed as name = number

def test_read_figures_keeps_names_and_marks_a_garbled_number():
    figures = sweep.read_figures("err_lsb = 0.500\nfinal = 7.7e-06 from= 3.6e-05\nnote: done\ncal_code = 8.0.1\n")
    assert figures["err_lsb"] == [0.5]
    assert figures["final"] == [7.7e-06]
    assert math.isnan(figures["cal_code"][0])
    with pytest.raises(sweep.SweepError, match="no number"):
        sweep.figure(figures, "cal_code", "run")
    with pytest.raises(sweep.SweepError, match="printed no trim_code"):
        sweep.figure(figures, "trim_code", "run")


def test_a_figure_printed_twice_with_different_values_is_refused():
    with pytest.raises(sweep.SweepError, match="2 times"):
        sweep.figure(sweep.read_figures("err_lsb = 0.5\nerr_lsb = 1.5\n"), "err_lsb", "run")


# trim step and the offset it implies

def test_trim_steps_read_each_corner_from_its_own_run():
    found = steps()
    assert found["tt"]["trim_step_mv"] == pytest.approx(0.481149, abs=1e-6)
    assert found["ss_cold"]["trim_step_mv"] == pytest.approx(0.393848, abs=1e-6)
    assert found["ss_cold"]["trim_range_mv"] == pytest.approx(12.4062, abs=1e-4)
    assert found["ss_cold"]["offset_mv"] == pytest.approx(-0.0507813, abs=1e-7)


def test_trim_steps_fail_where_signoff_voided_the_run():
    output = (CASES / "comp_trim.log").read_text()
    output = output.replace("comp_trim ss_cold: threshold_32_mv", "comp_trim ss_cold: ngspice: Timestep too small; threshold_32_mv")
    output = output.replace("trim_step_mv=0.39385", "trim_step_mv=none")
    found = sweep.trim_steps(str(RELATIVE / "comp_trim"), output)
    assert found["ss_cold"] == {"cause": "comp_trim at ss_cold: signoff: ngspice: Timestep too small; "
                                         + output.split("Timestep too small; ")[1].split("\n")[0]}
    assert found["tt"]["trim_step_mv"] == pytest.approx(0.481149, abs=1e-6)
    result = sweep.sample_result(CASES / "dc" / "spec" / "dc" / "ss_cold_sample_3", "ss_cold", found, ROWS)
    assert result["trim_code"] == 27 and result["offset_mv"] is None


def test_implied_offset_has_the_sign_of_the_threshold_at_code_32():
    assert sweep.implied_offset(27, 0.4) == pytest.approx(2.0)
    assert sweep.implied_offset(36, 0.5) == pytest.approx(-2.0)
    assert sweep.implied_offset(32, 0.5) == 0


# mismatch samples

def test_a_complete_sample_gives_its_codes_errors_and_offset():
    result = sample("ss_cold_sample_3", "ss_cold")
    assert result["cause"] == ""
    assert (result["label"], result["seed"], result["mismatch"]) == ("ss_cold sample 3", 3, True)
    assert (result["cal_done"], result["trim_code"], result["cal_code"]) == (1, 27, 8)
    assert result["cal_pred"] == pytest.approx(8.214)
    assert result["cal_step_err"] == pytest.approx(0.214)
    assert result["err_lsb"] == pytest.approx(0.5)
    assert result["offset_mv"] == pytest.approx(5 * 0.393848, abs=1e-6)
    assert result["same_run"] and result["missed"] == []


def test_a_nominal_run_is_told_from_a_sample():
    result = sample("tt", "tt")
    assert (result["seed"], result["mismatch"]) == (1, False)
    assert result["offset_mv"] == pytest.approx(2 * 0.481149, abs=1e-6)


def test_a_calibration_without_calok_implies_no_offset_and_misses_its_rows():
    result = sample("ss_cold_sample_1", "ss_cold")
    assert (result["cal_done"], result["trim_code"], result["cal_code"]) == (0, 32, 8)
    assert result["offset_mv"] is None
    assert result["err_lsb"] == pytest.approx(41.985)
    assert [entry.split(" ")[0] for entry in result["missed"]] == ["cal_complete", "cal_code", "dc_error"]


@pytest.mark.parametrize("name, cause", [
    ("tt_sample_2", "printed no err_lsb"),
    ("tt_sample_4", "printed cal_code as no number"),
    ("tt_sample_5", "error: busy never fell"),
])
def test_a_short_or_garbled_sample_fails_with_its_cause(name, cause):
    result = sample(name, "tt")
    assert cause in result["cause"]
    assert "trim_code" not in result


def test_a_run_without_a_header_cannot_be_named():
    with pytest.raises(sweep.SweepError, match="no header.spice"):
        sweep.run_identity(sweep.ROOT / RELATIVE / "dc")


def test_record_rows_carry_each_figure_in_its_column():
    results = [sample("tt", "tt"), sample("ss_cold_sample_3", "ss_cold"), sample("tt_sample_5", "tt")]
    record = sweep.cal_record("signoff sim trim", steps(), "signoff sim dc", results, 10)
    assert "| ss_cold | mismatch | 3 | 1 | 27 | +1.97 | 8 | 8.21 | 0.21 | 0.50 | none |" in record
    assert "| tt | nominal | none | 1 | 30 | +0.96 | 9 | 8.55 | 0.45 | 0.75 | none |" in record
    assert "The tt sample 5 run (seed 5) gave no figures: error: busy never fell" in record
    assert "8 of the 10 mismatch runs left no folder." in record


# crossings

def crossing(bench, corner, code=0):
    out = str(RELATIVE / "crossings" / f"{bench}.{corner}")
    output = (sweep.ROOT / f"{out}.log").read_text()
    case = {"bench": bench, "corner": corner, "command": f"signoff sim {bench}", "out": out, "code": code, "output": output}
    return sweep.judge_crossing(case, ROWS)


def test_a_crossing_is_judged_against_its_row_in_the_locked_limits():
    result = crossing("bias", "ss_hot")
    assert (result["row"], result["figure"], result["cause"]) == ("bias_startup", "start_us", "")
    assert result["value"] == pytest.approx(0.254454)
    assert result["met"] and result["limit"] == "at most 1.5 us"
    assert result["netlist"] == "none"


def test_a_crossing_over_its_limit_is_missed_and_said_so():
    result = crossing("conv", "ff_hot_lv")
    assert result["value"] == pytest.approx(3.0) and not result["met"]
    assert result["netlist"] == "extracted DAC"
    record = sweep.crossings_record([result], sweep.crossing_corners())
    assert "At ff_hot_lv, conv missed convert with err_lsb = 3 LSB against at most 2 LSB." in record
    assert "0 of 1 cases met their row." in record


def test_a_crossing_whose_run_failed_keeps_what_signoff_saw():
    result = crossing("conv", "ss_hot")
    assert result["value"] is None
    assert "Timestep too small" in result["cause"]


def test_a_crossing_that_timed_out_fails():
    result = crossing("bias", "ss_hot", code=None)
    assert "timed out" in result["cause"]
