import pytest

import deck
import trim


def test_printed_capacitance_reads_its_own_device():
    text = ("@c.xdut.xanalog.xdac.xcm0.c1[capacitance] = 1.984500e-14\n"
            "@c.xdut.xanalog.xdac.xcb.c1[capacitance] = 2.234500e-14\n")
    core = "xdut.xanalog.xdac"
    assert deck.printed(text, trim.device_capacitance(core, "xcb")) == pytest.approx(22.345e-15)
    assert deck.printed(text, trim.device_capacitance(core, "xcm0")) == pytest.approx(19.845e-15)
    with pytest.raises(trim.BenchError):
        deck.printed(text, trim.device_capacitance(core, "xcg"))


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
