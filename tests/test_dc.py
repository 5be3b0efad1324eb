from pathlib import Path

import pytest

import dc
import measure

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def ratio_points(cp1_units, codes=(8, 12, 4, 10, 6, 11, 7), bridge_units=1.125, step_units=0.25):
    """The capacitance at x over the lsb array's, for an array of 32 units."""
    return [(code, (32 + cp1_units + bridge_units + step_units * code) / 32) for code in codes]


def test_prediction_lands_on_seven_and_a_half_at_one_unit_of_cp1():
    prediction, cp1, step = dc.predicted_code(ratio_points(1.0), 22.5e-15, 20e-15)
    assert prediction == pytest.approx(7.5)
    assert cp1 == pytest.approx(1.0)
    assert step == pytest.approx(0.25)


def test_prediction_moves_down_as_cp1_grows():
    low = dc.predicted_code(ratio_points(1.0), 22.5e-15, 20e-15)[0]
    high = dc.predicted_code(ratio_points(2.0), 22.5e-15, 20e-15)[0]
    assert low - high == pytest.approx(4)


def test_prediction_follows_the_bridge_over_the_unit():
    # a bridge 1 percent heavier than planned asks for more capacitance at x, not less
    planned = dc.predicted_code(ratio_points(1.0), 22.5e-15, 20e-15)[0]
    heavier = dc.predicted_code(ratio_points(1.0), 22.725e-15, 20e-15)[0]
    assert heavier - planned == pytest.approx(0.01 * 36 / 0.25)


def test_prediction_refuses_one_code_or_a_falling_line():
    with pytest.raises(dc.BenchError):
        dc.predicted_code(ratio_points(1.0, codes=(8, 8)), 22.5e-15, 20e-15)
    with pytest.raises(dc.BenchError):
        dc.predicted_code(ratio_points(1.0, step_units=-0.25), 22.5e-15, 20e-15)


def test_mim_names_finds_unit_and_bridge():
    assert dc.mim_names(CASES / "dac_sizes.spice") == ("xcb", "xcu[0]")


def test_mim_names_without_bridge_fails(tmp_path):
    text = (CASES / "dac_sizes.spice").read_text().replace("XCB P X", "XCB P Y")
    path = tmp_path / "n.spice"
    path.write_text(text)
    with pytest.raises(dc.BenchError):
        dc.mim_names(path)


def test_printed_capacitance_reads_its_own_device():
    text = ("@c.xdut.xanalog.xdac.xcm0.c1[capacitance] = 1.984500e-14\n"
            "@c.xdut.xanalog.xdac.xcb.c1[capacitance] = 2.234500e-14\n")
    assert dc.printed_capacitance(text, "xcb") == pytest.approx(22.345e-15)
    assert dc.printed_capacitance(text, "xcm0") == pytest.approx(19.845e-15)
    with pytest.raises(dc.BenchError):
        dc.printed_capacitance(text, "xcg")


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
