from pathlib import Path

import pytest

import dc
import measure

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def test_prediction_lands_on_seven_and_a_half_at_one_unit_of_cp1():
    unit, bridge = 20e-15, 22.5e-15
    total = 32 * unit + unit + bridge
    prediction, cp1, step = dc.predicted_code(total / (32 * unit), (total + 15 * 5e-15) / (32 * unit), unit, bridge)
    assert prediction == pytest.approx(7.5)
    assert cp1 == pytest.approx(1.0)
    assert step == pytest.approx(0.25)


def test_prediction_moves_down_as_cp1_grows():
    unit, bridge = 20e-15, 22.5e-15
    low = dc.predicted_code((33 * unit + bridge) / (32 * unit), (33 * unit + bridge + 75e-15) / (32 * unit), unit, bridge)[0]
    high = dc.predicted_code((34 * unit + bridge) / (32 * unit), (34 * unit + bridge + 75e-15) / (32 * unit), unit, bridge)[0]
    assert low - high == pytest.approx(4)


def test_prediction_refuses_swapped_steps():
    with pytest.raises(dc.BenchError):
        dc.predicted_code(1.2, 1.1, 20e-15, 22.5e-15)


def test_mim_sizes_reads_unit_and_bridge():
    unit, bridge = dc.mim_sizes(CASES / "dac_sizes.spice")
    assert unit == (3.0, 3.0)
    assert bridge == (3.2, 3.25)


def test_mim_sizes_without_bridge_fails(tmp_path):
    text = (CASES / "dac_sizes.spice").read_text().replace("XCB P X", "XCB P Y")
    path = tmp_path / "n.spice"
    path.write_text(text)
    with pytest.raises(dc.BenchError):
        dc.mim_sizes(path)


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
