from pathlib import Path

import pytest

import dc

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def lsb_rise_columns(steps, held=()):
    """The lsb array rises at each (time, code, x step); rstx holds x during the listed rises."""
    names = ["time", "v(busy)", "v(xdut.rstx)", "v(xdut.xanalog.x)", "v(xdut.xanalog.bl4)", "v(xdut.xanalog.bl5)",
             *[f"v(xdut.cc{bit})" for bit in range(4)]]
    columns = {name: [] for name in names}
    time = 0.0
    while time <= steps[-1][0] + 1e-6:
        active = [(when, code, rise) for when, code, rise in steps if when - 300e-9 <= time < when + 400e-9]
        bottom = 1.2 if any(time >= when for when, _, _ in active) else 0.0
        x = sum(rise for when, _, rise in active if time >= when)
        code = active[0][1] if active else 0
        values = [time, VDD, VDD * any(when in held for when, _, _ in active), x, bottom, bottom,
                  *[VDD * (code >> bit & 1) for bit in range(4)]]
        for name, value in zip(names, values):
            columns[name].append(value)
        time += 5e-9
    return columns


def test_x_ratios_read_code_and_ratio_of_each_free_rise():
    columns = lsb_rise_columns([(2e-6, 8, 1.0), (4e-6, 12, 0.96), (6e-6, 4, 1.2)], held=(6e-6,))
    points = dc.x_ratios(columns, VDD)
    assert [code for code, _ in points] == [8, 12]
    assert points[0][1] == pytest.approx(1.2)
    assert points[1][1] == pytest.approx(1.25)


def test_x_ratios_refuse_an_x_that_does_not_move():
    with pytest.raises(dc.BenchError):
        dc.x_ratios(lsb_rise_columns([(2e-6, 8, 0.0)]), VDD)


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
