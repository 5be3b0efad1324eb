import pytest

import pd
from deck import BenchError

VDD = 1.98


def log(sleep=VDD, start=5e-6, end=4e-6):
    return f"sleep_v = {sleep}\nvddc_start = {start}\nvddc_end = {end}\n"


def test_a_settled_rail_behind_an_open_header_passes():
    assert pd.rail(log(), VDD) == pytest.approx((5e-6, 4e-6))


@pytest.mark.parametrize("text", [log(start=2e-3), log(end=-2e-3), log(sleep=0.1)])
def test_a_rail_still_moving_or_a_closed_header_fails(text):
    with pytest.raises(BenchError):
        pd.rail(text, VDD)


@pytest.mark.parametrize("text", ["sleep_v = 1.98\nvddc_start = 1e-6\n", "sleep_v = 1.98\nvddc_start = x\nvddc_end = 0\n"])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(BenchError):
        pd.rail(text, VDD)


def test_the_switched_off_controller_sits_on_vddc():
    line = pd.aon_instance()
    words = line.split()
    assert words[0] == "xaon" and words[-1] == "funcal_aon_gates"
    ports = pd.subckt_lines(pd.AON, "funcal_aon_gates")[0]
    nets = dict(zip((port.lower() for port in ports), words[1:-1]))
    assert nets["ctrl_smp"] == "vddc" and nets["ctrl_dout0"] == "vddc" and nets["ctrl_parked"] == "vddc"
    assert nets["ctrl_reset_n"] == "ctrl_reset_n" and nets["vdd"] == "vdd_aon" and nets["vss"] == "0"
