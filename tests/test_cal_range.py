from pathlib import Path

import pytest

import cal_range
import measure

CASES = Path(__file__).parent / "cases"
UNIT, BRIDGE = 20e-15, 22.5e-15


def ratios_for(cp1_units, step_units):
    total = 32 * UNIT + cp1_units * UNIT + BRIDGE
    return total / (32 * UNIT), (total + 15 * step_units * UNIT) / (32 * UNIT)


def test_figures_take_the_nearer_end():
    figures = cal_range.range_figures(ratios_for(0.5, 0.25), BRIDGE, UNIT)
    assert figures["cal_pred"] == pytest.approx(9.5)
    assert figures["cp1_units"] == pytest.approx(0.5)
    assert figures["cc_step_units"] == pytest.approx(0.25)
    assert figures["range_margin_steps"] == pytest.approx(5.5)


def test_figures_of_a_cc_that_adds_nothing_fail():
    with pytest.raises(cal_range.BenchError):
        cal_range.range_figures((1.1, 1.1), BRIDGE, UNIT)
    with pytest.raises(cal_range.BenchError):
        cal_range.range_figures((1.2, 1.1), BRIDGE, UNIT)


def test_ratios_from_known_steps():
    ratios = cal_range.step_ratios(measure.read_wrdata(CASES / "cal_range_steps.txt"))
    assert ratios == pytest.approx([1.2 / 1.0, 1.2 / 0.9])


def test_ratios_from_a_garbled_file_fail():
    with pytest.raises(measure.MeasureError):
        cal_range.step_ratios(measure.read_wrdata(CASES / "cal_range_garbled.txt"))


def test_ratios_without_the_bottoms_fail():
    columns = measure.read_wrdata(CASES / "cal_range_steps.txt")
    del columns["v(bl4)"]
    with pytest.raises(measure.MeasureError):
        cal_range.step_ratios(columns)


def test_ratios_when_x_falls_fail():
    columns = measure.read_wrdata(CASES / "cal_range_steps.txt")
    columns["v(x)"] = [-value for value in columns["v(x)"]]
    with pytest.raises(cal_range.BenchError):
        cal_range.step_ratios(columns)


CORE_PORTS = ["P", "X", "VSS", "SMP", "SMPB", "RSTX", "MP0", "MN0", "LP0", "LN0", "CC0", "BM0", "BL0"]


def test_drivers_are_the_gates_on_the_control_pins():
    lines = cal_range.drivers(CASES / "analog_drivers.spice", CORE_PORTS)
    names = [line.split()[0] for line in lines]
    assert names == ["xsmp", "xsmpb", "xrstx", "xmp0", "xmn0", "xl0", "xcc0", "xdac"]
    assert lines[3] == "xmp0 dm0 smpb_a 0 0 vdd vdd mp0 sky130_fd_sc_hd__nand2_1"
    assert lines[-1].split()[1:4] == ["p", "x", "0"]


def test_a_control_pin_without_its_gate_fails(tmp_path):
    text = (CASES / "analog_drivers.spice").read_text().replace("xl0 dl0 vss vss vdd vdd lb0", "xl0 dl0 vss vss vdd vdd lbz")
    path = tmp_path / "analog.spice"
    path.write_text(text)
    with pytest.raises(cal_range.BenchError):
        cal_range.drivers(path, CORE_PORTS)


def test_a_core_with_other_ports_fails():
    with pytest.raises(cal_range.BenchError):
        cal_range.drivers(CASES / "analog_drivers.spice", CORE_PORTS[:-1])
