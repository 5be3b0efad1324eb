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
