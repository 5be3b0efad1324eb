from pathlib import Path

import pytest

import cal_range
import measure

CASES = Path(__file__).parent / "cases"
UNIT, BRIDGE = 20e-15, 22.5e-15


def ratios_for(cp1_units, step_units):
    total = 32 * UNIT + cp1_units * UNIT + BRIDGE
    return total / (32 * UNIT), (total + 15 * step_units * UNIT) / (32 * UNIT)


def test_code_from_cp1_and_step():
    code, cp1, step = cal_range.predicted_code(*ratios_for(0.5, 0.25), UNIT, BRIDGE)
    assert code == pytest.approx(9.5)
    assert cp1 == pytest.approx(0.5)
    assert step == pytest.approx(0.25)


def test_figures_take_the_nearer_end():
    figures = cal_range.range_figures(ratios_for(0.5, 0.25), UNIT, BRIDGE)
    assert figures["cal_pred"] == pytest.approx(9.5)
    assert figures["range_margin_steps"] == pytest.approx(5.5)
    assert figures["x_total_ff"] == pytest.approx(672.5)


def test_more_cp1_lowers_the_code():
    low = cal_range.predicted_code(*ratios_for(0.5, 0.25), UNIT, BRIDGE)[0]
    high = cal_range.predicted_code(*ratios_for(1.5, 0.25), UNIT, BRIDGE)[0]
    assert low - high == pytest.approx(4)


def test_cc_that_adds_nothing_fails():
    with pytest.raises(cal_range.BenchError):
        cal_range.predicted_code(1.1, 1.1, UNIT, BRIDGE)
    with pytest.raises(cal_range.BenchError):
        cal_range.predicted_code(1.2, 1.1, UNIT, BRIDGE)


@pytest.mark.parametrize("code, expected", [(4.0, 4.0), (11.0, 4.0), (2.5, 2.5), (13.5, 1.5), (-0.5, -0.5), (15.5, -0.5)])
def test_margin_is_to_the_nearer_end(code, expected):
    assert cal_range.margin(code) == pytest.approx(expected)


def test_margin_of_nan_fails():
    with pytest.raises(cal_range.BenchError):
        cal_range.margin(float("nan"))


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


def test_sizes_by_the_nets_on_the_plates():
    unit, bridge = cal_range.capacitor_sizes(CASES / "dac_extracted.spice")
    assert unit == (3.0, 3.0)
    assert bridge == (3.195, 3.19)


def test_units_of_two_sizes_fail(tmp_path):
    text = (CASES / "dac_extracted.spice").read_text().replace("X BL4 sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
                                                               "X BL4 sky130_fd_pr__cap_mim_m3_1 l=3 w=3.2")
    path = tmp_path / "two_sizes.spice"
    path.write_text(text)
    with pytest.raises(cal_range.BenchError):
        cal_range.capacitor_sizes(path)


def test_missing_bridge_fails(tmp_path):
    text = (CASES / "dac_extracted.spice").read_text().replace("X2 P X ", "X2 P BM4 ")
    path = tmp_path / "no_bridge.spice"
    path.write_text(text)
    with pytest.raises(cal_range.BenchError):
        cal_range.capacitor_sizes(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cal_range.BenchError):
        cal_range.capacitor_sizes(tmp_path / "absent.spice")


def test_spice_numbers():
    assert cal_range.number("3u") == pytest.approx(3e-6)
    assert cal_range.number("1.415") == pytest.approx(1.415)
    assert cal_range.number("2meg") == pytest.approx(2e6)
    with pytest.raises(cal_range.BenchError):
        cal_range.number("w3")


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
