import pytest

import pd_core
import shares
from deck import ROOT, BenchError, subckt_lines

ANALOG = ROOT / "spice/funcal_analog.spice"
NAMES = ["drivers", "comparator", "bias", "sample", "dac"]


def core_lines():
    return subckt_lines(ANALOG, "funcal_analog")[1]


def test_each_share_gets_its_own_supply_and_nothing_stays_on_vdd():
    lines, names = shares.split_supply(core_lines())
    assert names == NAMES
    assert not [line for line in lines if "vdd" in [word.lower() for word in line.split()]]
    by_name = {line.split()[0]: line.split() for line in lines}
    assert by_name["xsmp"][4:6] == ["vdd_drivers", "vdd_drivers"]
    assert by_name["xcomp"][-3:-1] == ["vdd_comparator", "vss"]
    assert by_name["xbias"][-3] == "vdd_bias"
    assert by_name["xsample"][-3] == "vdd_sample"
    assert "vdd_dac" in by_name["xdac"]
    assert by_name["cwp"] == ["cwp", "p", "vss", "3f"]
    assert len(lines) == len(core_lines())


def test_an_element_on_the_supply_outside_every_share_fails():
    with pytest.raises(BenchError, match="rleak"):
        shares.split_supply([*core_lines(), "rleak vdd vss 1meg"])


def test_a_share_with_nothing_on_the_supply_fails():
    lines = [line for line in core_lines() if not line.lower().endswith("funcal_bias")]
    with pytest.raises(BenchError, match="bias"):
        shares.split_supply(lines)


def test_the_comparison_sets_the_bottoms_to_the_wanted_side_and_ends_at_the_clamps():
    start, steps = pd_core.steps("high", 45, 9)
    assert start["trim0"] == start["trim2"] == start["trim3"] == start["trim5"] == 1
    assert start["trim1"] == start["trim4"] == 0
    assert [start[f"cc{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert all(steps[1][1][f"dm{bit}"] == 1 for bit in range(5))
    assert all(pd_core.steps("low", 32, 8)[1][1][1][f"dm{bit}"] == 0 for bit in range(5))
    clamps = steps[-1][1]
    assert (clamps["smp"], clamps["rstp"], clamps["rstx"], clamps["clk_cmp"], clamps["pda"]) == (0, 1, 1, 0, 1)
    assert steps[-1][0] < pd_core.WINDOW[0]


LOG = """drivers_first = 2.2465e-08
drivers_second = 2.2460e-08
comparator_first = 3.6058e-07
comparator_second = 3.6034e-07
bias_first = 1.9e-10
bias_second = 1.9e-10
sample_first = 2.5e-10
sample_second = 2.5e-10
dac_first = 2.6e-10
dac_second = 2.6e-10
vref_first = 2.5e-11
vref_second = 2.5e-11
vcm_first = -3.7e-11
vcm_second = -2.1e-11
"""


def test_shares_read_in_na_with_the_reference_from_vref_and_the_size_of_vcm():
    found = pd_core.halves(LOG, NAMES)
    assert found["comparator"] == pytest.approx([360.58, 360.34])
    assert found["drivers"][1] == pytest.approx(22.46)
    assert found["reference"] == pytest.approx([-0.025 + 0.037, -0.025 + 0.021])
    assert pd_core.settled(found)


def test_a_run_whose_halves_differ_has_not_settled():
    found = pd_core.halves(LOG.replace("comparator_first = 3.6058e-07", "comparator_first = 3.9e-07"), NAMES)
    assert not pd_core.settled(found)


def test_a_missing_or_garbled_share_fails():
    with pytest.raises(BenchError, match="dac_second"):
        pd_core.halves(LOG.replace("dac_second = 2.6e-10\n", ""), NAMES)
    with pytest.raises(BenchError, match="bias_first"):
        pd_core.halves(LOG.replace("bias_first = 1.9e-10", "bias_first = failed"), NAMES)


def test_the_worst_state_is_the_larger_total_in_either_order():
    assert pd_core.worst({"high": 383.0, "low": 710.0}) == ("low", 710.0)
    assert pd_core.worst({"low": 300.0, "high": 383.0}) == ("high", 383.0)
    with pytest.raises(BenchError):
        pd_core.worst({})
