import pytest

import vref_charge
from deck import TCLK, BenchError


def test_each_trial_starts_as_smp_falls_and_its_window_spans_the_cycle():
    steps, windows = vref_charge.trial_steps(3)
    trials = [when for when, changes in steps if changes.get("dm4") == 1]
    falls = [when for when, changes in steps if changes.get("smp") == 0]
    assert trials == falls == pytest.approx([2 * TCLK + k * 3 * TCLK for k in range(3)])
    assert [high - low for low, high in windows] == pytest.approx([TCLK] * 3)
    assert all(low < trial < high for (low, high), trial in zip(windows, trials))


def test_the_input_steps_at_each_segment():
    wave = vref_charge.input_wave([0.0, 0.6, 1.2])
    assert wave.startswith("pwl(0 0 ")
    assert f"{3 * TCLK:.9g} 0 " in wave and wave.endswith(f"{6 * TCLK + 2e-9:.9g} 1.2)")


def test_charges_read_with_the_sign_of_current_out_of_vref():
    log = "q0                  =  -3.97e-13 from=  7.09e-07 to=  1.07e-06\nq1 = -1.667e-13\n"
    assert vref_charge.charges(log, 2) == pytest.approx([3.97e-13, 1.667e-13])


def test_a_missing_or_garbled_integral_fails():
    with pytest.raises(BenchError):
        vref_charge.charges("q0 = -3.97e-13\n", 2)
    with pytest.raises(BenchError):
        vref_charge.charges("q0 = failed\nq1 = -1e-13\n", 2)
