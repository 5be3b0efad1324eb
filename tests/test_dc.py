from pathlib import Path

import pytest

import dc
from test_measure import strobe_wave, write_wave
import measure

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def calibration_columns(busy_fall, calok_high, cc=7, trim=33, end=30e-6):
    columns = {name: [] for name in ["time", "v(busy)", "v(calok)",
                                      *[f"v(xdut.cc{bit})" for bit in range(4)], *[f"v(xdut.trim{bit})" for bit in range(6)]]}
    time = 0.0
    while time <= end:
        done = busy_fall is not None and time >= busy_fall
        columns["time"].append(time)
        columns["v(busy)"].append(VDD * (time >= 3e-6 and not done))
        columns["v(calok)"].append(VDD * (done and calok_high))
        for bit in range(4):
            columns[f"v(xdut.cc{bit})"].append(VDD * (done and cc >> bit & 1))
        for bit in range(6):
            columns[f"v(xdut.trim{bit})"].append(VDD * (done and trim >> bit & 1))
        time += 10e-9
    return columns


def test_calibration_result_reads_codes_and_calok():
    result = dc.calibration_result(calibration_columns(18e-6, True), VDD)
    assert result["calok"] is True
    assert (result["cc"], result["trim"]) == (7, 33)
    assert result["end"] == pytest.approx(18e-6, abs=20e-9)


def test_calibration_without_calok_is_reported():
    assert dc.calibration_result(calibration_columns(18e-6, False), VDD)["calok"] is False


def test_calibration_that_never_ends_fails():
    with pytest.raises(dc.BenchError):
        dc.calibration_result(calibration_columns(None, True), VDD)


def test_environment_must_be_complete(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "VDD", "VREF", "VCM"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(dc.BenchError):
        dc.environment()


def level_frames(samples_tclk, codes, levels):
    """Strobes 3.75 us after each sampling instant, and the input at each level from its switch on."""
    strobes = [(sample * dc.TCLK + 3.75e-6, code) for sample, code in zip(samples_tclk, codes)]
    return strobe_wave(strobes, levels, step=10e-9)


def test_level_switches_fall_in_the_middle_of_the_frame_before():
    switches = dc.level_switches(69 * dc.TCLK, 3)
    assert [round(when / dc.TCLK, 6) for when in switches] == [62, 76, 90]


def test_level_codes_take_each_frame_after_its_switch(tmp_path):
    switches = dc.level_switches(69 * dc.TCLK, 3)
    levels = [(0, 0.1), (switches[1], 0.5), (switches[2], 0.9)]
    names, rows = level_frames([5, 19, 69, 83, 97], [300, 301, 37, 219, 401], levels)
    columns = measure.read_wrdata(write_wave(tmp_path / "w.txt", names, rows))
    assert dc.level_codes(columns, VDD, switches, after=24e-6) == [37, 219, 401]


def test_level_codes_skip_conversions_before_the_calibration_ends(tmp_path):
    switches = dc.level_switches(69 * dc.TCLK, 2)
    levels = [(0, 0.1), (switches[1], 0.5)]
    names, rows = level_frames([5, 19, 83], [300, 301, 219], levels)
    columns = measure.read_wrdata(write_wave(tmp_path / "w.txt", names, rows))
    with pytest.raises(measure.MeasureError):
        dc.level_codes(columns, VDD, switches, after=24e-6)


def test_level_codes_refuse_a_frame_sampled_as_its_level_moves(tmp_path):
    switches = dc.level_switches(69 * dc.TCLK, 2)
    levels = [(0, 0.1), (switches[1], 0.5)]
    names, rows = level_frames([69, 76.5], [37, 219], levels)
    columns = measure.read_wrdata(write_wave(tmp_path / "w.txt", names, rows))
    with pytest.raises(measure.MeasureError):
        dc.level_codes(columns, VDD, switches, after=24e-6)


def test_nearest_code_takes_the_smaller_residual_either_side():
    assert dc.nearest_code({6: 0.40e-3, 7: 0.154e-3, 8: -0.097e-3}) == 8
    assert dc.nearest_code({6: 0.40e-3, 7: 0.097e-3, 8: -0.154e-3}) == 7
    assert dc.nearest_code({7: -0.30e-3, 8: 0.20e-3}) == 8


def test_nearest_code_keeps_the_lower_code_on_a_tie():
    assert dc.nearest_code({8: -0.1e-3, 7: 0.1e-3}) == 7


@pytest.mark.parametrize("residuals", [{}, {7: float("nan"), 8: 0.1e-3}])
def test_nearest_code_without_residuals_fails(residuals):
    with pytest.raises(dc.BenchError):
        dc.nearest_code(residuals)
