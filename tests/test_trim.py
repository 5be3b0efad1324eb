from pathlib import Path

import pytest

import deck
import trim

CASES = Path(__file__).parent / "cases"


def ratio_points(cp1_units, codes=(8, 12, 4, 10, 6, 11, 7), bridge_units=1.125, step_units=0.25):
    """The capacitance at x over the lsb array's, for an array of 32 units."""
    return [(code, (32 + cp1_units + bridge_units + step_units * code) / 32) for code in codes]


def test_prediction_lands_on_seven_and_a_half_at_one_unit_of_cp1():
    prediction, cp1, step = trim.predicted_code(ratio_points(1.0), 22.5e-15, 20e-15)
    assert prediction == pytest.approx(7.5)
    assert cp1 == pytest.approx(1.0)
    assert step == pytest.approx(0.25)


def test_prediction_moves_down_as_cp1_grows():
    low = trim.predicted_code(ratio_points(1.0), 22.5e-15, 20e-15)[0]
    high = trim.predicted_code(ratio_points(2.0), 22.5e-15, 20e-15)[0]
    assert low - high == pytest.approx(4)


def test_prediction_follows_the_bridge_over_the_unit():
    # a bridge 1 percent heavier than planned asks for more capacitance at x, not less
    planned = trim.predicted_code(ratio_points(1.0), 22.5e-15, 20e-15)[0]
    heavier = trim.predicted_code(ratio_points(1.0), 22.725e-15, 20e-15)[0]
    assert heavier - planned == pytest.approx(0.01 * 36 / 0.25)


def test_prediction_refuses_one_code_or_a_falling_line():
    with pytest.raises(trim.BenchError):
        trim.predicted_code(ratio_points(1.0, codes=(8, 8)), 22.5e-15, 20e-15)
    with pytest.raises(trim.BenchError):
        trim.predicted_code(ratio_points(1.0, step_units=-0.25), 22.5e-15, 20e-15)


def test_weight_devices_finds_unit_and_bridge():
    assert trim.weight_devices(CASES / "dac_sizes.spice") == ("xcb", "xcu[0]", 0.0, 0.0)


def test_weight_devices_without_bridge_fails(tmp_path):
    text = (CASES / "dac_sizes.spice").read_text().replace("XCB P X", "XCB P Y")
    path = tmp_path / "n.spice"
    path.write_text(text)
    with pytest.raises(trim.BenchError):
        trim.weight_devices(path)


def test_printed_capacitance_reads_its_own_device():
    text = ("@c.xdut.xanalog.xdac.xcm0.c1[capacitance] = 1.984500e-14\n"
            "@c.xdut.xanalog.xdac.xcb.c1[capacitance] = 2.234500e-14\n")
    core = "xdut.xanalog.xdac"
    assert trim.printed_capacitance(text, trim.device_capacitance(core, "xcb")) == pytest.approx(22.345e-15)
    assert trim.printed_capacitance(text, trim.device_capacitance(core, "xcm0")) == pytest.approx(19.845e-15)
    with pytest.raises(trim.BenchError):
        trim.printed_capacitance(text, trim.device_capacitance(core, "xcg"))


def test_weight_devices_adds_the_wiring_between_the_same_nets():
    bridge, unit, bridge_wiring, unit_wiring = trim.weight_devices(CASES / "dac_extracted.spice")
    assert (bridge, unit) == ("x2", "x4")
    assert bridge_wiring == pytest.approx(1.28e-15)
    assert unit_wiring == pytest.approx(1.09e-15)


def test_weight_devices_from_a_missing_netlist_fails(tmp_path):
    with pytest.raises(trim.BenchError):
        trim.weight_devices(tmp_path / "absent.spice")


@pytest.mark.parametrize("code, expected", [(4.0, 4.0), (11.0, 4.0), (2.5, 2.5), (13.5, 1.5), (-0.5, -0.5), (15.5, -0.5)])
def test_margin_is_to_the_nearer_end(code, expected):
    assert trim.margin(code) == pytest.approx(expected)


def test_margin_of_nan_fails():
    with pytest.raises(trim.BenchError):
        trim.margin(float("nan"))


def test_spice_numbers():
    assert deck.number("3u") == pytest.approx(3e-6)
    assert deck.number("1.415") == pytest.approx(1.415)
    assert deck.number("2meg") == pytest.approx(2e6)
    assert deck.number("1.28e-15") == pytest.approx(1.28e-15)
    with pytest.raises(deck.BenchError):
        deck.number("w3")
