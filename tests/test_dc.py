from pathlib import Path

import pytest

import dc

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
