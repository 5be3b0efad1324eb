from dataclasses import replace
from pathlib import Path

import pytest

import blocks
import cal_range
import funcal

CASES = Path(__file__).parent / "cases"
UNIT = 20e-15
ENV = {"vdd": "1.8", "vref": "1.2", "vcm": "0.6", "header": "header.spice", "netlist": "cells.spice"}


def test_figures_of_one_unit_of_cp1():
    figures = cal_range.range_of(funcal.Dac.ideal(UNIT, cp1_units=1.0), 1.2)
    assert figures["cal_pred"] == pytest.approx(7.5, abs=1e-6)
    assert figures["range_margin_steps"] == pytest.approx(7.5, abs=1e-6)
    assert figures["cp1_units"] == pytest.approx(1.0)
    assert figures["cc_step_units"] == pytest.approx(0.25)
    assert figures["unit_ff"] == pytest.approx(20.0)
    assert figures["bridge_ff"] == pytest.approx(22.5)


@pytest.mark.parametrize("cp1_units, code, margin", [(2.0, 3.5, 3.5), (0.5, 9.5, 5.5)])
def test_more_cp1_asks_for_less_cc(cp1_units, code, margin):
    figures = cal_range.range_of(funcal.Dac.ideal(UNIT, cp1_units=cp1_units), 1.2)
    assert figures["cal_pred"] == pytest.approx(code, abs=1e-6)
    assert figures["range_margin_steps"] == pytest.approx(margin, abs=1e-6)


def test_cp2_does_not_move_the_code():
    # the core alone lacks the comparator at p, so its cp2 differs from the macro's
    codes = [cal_range.range_of(funcal.Dac.ideal(UNIT, 1.0, cp2_units=cp2), 1.2)["cal_pred"] for cp2 in (0.0, 6.0)]
    assert codes == pytest.approx([7.5, 7.5], abs=1e-6)


def test_a_cc_that_adds_nothing_fails():
    dac = replace(funcal.Dac.ideal(UNIT, 1.0), cc=[0.0] * funcal.CC_CODES)
    with pytest.raises(blocks.ERRORS):
        cal_range.range_of(dac, 1.2)


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(cal_range.BenchError):
        cal_range.range_of(funcal.Dac.ideal(UNIT, float("nan")), 1.2)
    with pytest.raises(cal_range.BenchError):
        cal_range.range_of(funcal.Dac.ideal(0.0, 1.0), 1.2)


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


def circuit():
    return cal_range.drivers(CASES / "analog_drivers.spice", CORE_PORTS)


def test_deck_drives_the_pins_through_the_steps():
    steps = [(1e-6, {"rstx": 0}), (2e-6, {"dl0": 1, "rstx": 0})]
    lines = cal_range.core_deck(ENV, circuit(), steps, ["tran 1n 3u"]).splitlines()
    assert "vrstx rstx 0 pwl(0 1.8 1e-06 1.8 1.002e-06 0.0)" in lines
    assert "vdl0 dl0 0 pwl(0 0.0 2e-06 0.0 2.002e-06 1.8)" in lines
    assert "vsmp smp 0 pwl(0 0.0)" in lines
    assert {"rref vref_s vref 50", "rcm vcm_s vcm 50", "rsource vs 0 1k"} <= set(lines)
    assert lines[-4:] == [".control", "tran 1n 3u", ".endc", ".end"]
    assert [line for line in lines if line.startswith("x")] == circuit()


def test_deck_takes_every_pin_of_the_dac_steps():
    text = cal_range.core_deck(ENV, circuit(), blocks.dac_steps(), [])
    assert text.count(" pwl(") == len(cal_range.PINS)


def test_steps_on_a_pin_that_the_deck_does_not_drive_fail():
    with pytest.raises(cal_range.BenchError):
        cal_range.core_deck(ENV, circuit(), [(1e-6, {"trim5": 1})], [])
