import math

import pytest

import measure
import power
import ramp
from deck import BenchError

VDD = 1.62
TAU = 80e-9
LOAD = 20e-12
RELEASE = 20e-9

VERILOG = """module funcal_ctrl(clk, rst_n, \\tm[0] , \\tm[1] , cmp, busy);
  input clk;
  wire clk;
  input rst_n;
  input \\tm[0] ;
  input \\tm[1] ;
  input cmp;
  output busy;
endmodule
"""
SPICE = ".subckt funcal_ctrl_gates clk rst_n tm0 tm1 cmp busy VDD VSS\n.ends\n"


def ramp_columns(final=VDD, step=0.5e-9, end=600e-9, spikes=()):
    """Sleep falling over 1 ns at RELEASE, vddc charging exponentially towards final, and the supply's branch
    current of LOAD charged that way, with extra (time, amperes) spikes drawn."""
    time, sleep, vddc, current = [], [], [], []
    when = 0.0
    while when <= end:
        time.append(when)
        sleep.append(VDD if when < RELEASE else max(0.0, VDD * (1 - (when - RELEASE) / 1e-9)))
        start = RELEASE + 0.5e-9
        rising = when > start
        vddc.append(final * (1 - math.exp(-(when - start) / TAU)) if rising else 0.0)
        drawn = LOAD * final / TAU * math.exp(-(when - start) / TAU) if rising else 0.0
        drawn += sum(size for at, size in spikes if abs(when - at) < step / 2)
        current.append(-drawn)
        when += step
    return {"time": time, "v(sleep)": sleep, "v(vddc)": vddc, "i(vswitch)": current}


def test_known_ramp_gives_its_time_peak_and_charge():
    found = ramp.ramp_figures(ramp_columns(), VDD)
    assert found["ramp_us"] == pytest.approx((0.5e-9 + TAU * math.log(10)) * 1e6, rel=0.005)
    assert found["inrush_peak_ma"] == pytest.approx(LOAD * VDD / TAU * 1e3, rel=0.01)
    assert found["inrush_charge_pc"] == pytest.approx(LOAD * 0.9 * VDD * 1e12, rel=0.01)
    assert found["vddc_start_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_inrush_peak_is_the_larger_spike_in_either_order(first, second):
    found = ramp.ramp_figures(ramp_columns(spikes=[(60e-9, first), (120e-9, second)]), VDD)
    assert found["inrush_peak_ma"] == pytest.approx(2.0 + LOAD * VDD / TAU * 1e3 * math.exp(-39.5 / 80 if first > second else -99.5 / 80), rel=0.02)


def test_a_spike_after_the_ramp_is_not_inrush():
    found = ramp.ramp_figures(ramp_columns(spikes=[(400e-9, 5e-3)]), VDD)
    assert found["inrush_peak_ma"] == pytest.approx(LOAD * VDD / TAU * 1e3, rel=0.01)


def test_ramp_that_stops_short_of_ninety_percent_fails():
    with pytest.raises(measure.MeasureError, match="never reaches 90 percent"):
        ramp.ramp_figures(ramp_columns(final=0.85 * VDD), VDD)


def test_sleep_that_never_falls_fails():
    columns = ramp_columns()
    columns["v(sleep)"] = [VDD] * len(columns["time"])
    with pytest.raises(measure.MeasureError, match="falls 0 times"):
        ramp.ramp_figures(columns, VDD)


def test_missing_current_column_fails():
    columns = ramp_columns()
    del columns["i(vswitch)"]
    with pytest.raises(measure.MeasureError, match="no column"):
        ramp.ramp_figures(columns, VDD)


def test_garbled_or_missing_waveform_fails(tmp_path):
    garbled = tmp_path / "ramp.txt"
    garbled.write_text(" time v(sleep) v(vddc) i(vswitch)\n 0 1.62 0 0\n 1e-9 1.62 nan? 0\n")
    with pytest.raises(measure.MeasureError):
        ramp.ramp_figures(measure.read_wrdata(garbled), VDD)
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.read_wrdata(tmp_path / "absent.txt")


def droop_columns(dips, step=1e-9, end=8e-6):
    time = [index * step for index in range(int(end / step) + 1)]
    vddc = [1.8 - 0.005 - sum(depth for at, depth in dips if abs(when - at) < step / 2) for when in time]
    return {"time": time, "v(vddc)": vddc}


@pytest.mark.parametrize("dips", [[(3e-6, 0.030), (5e-6, 0.012)], [(3e-6, 0.012), (5e-6, 0.030)]])
def test_droop_is_the_deepest_dip_in_either_order(dips):
    assert power.droop(droop_columns(dips), 1.8, (2e-6, 7e-6)) == pytest.approx(35.0, abs=1e-6)


def test_droop_outside_the_window_is_ignored():
    assert power.droop(droop_columns([(1e-6, 0.2), (3e-6, 0.01)]), 1.8, (2e-6, 7e-6)) == pytest.approx(15.0, abs=1e-6)


def test_droop_without_vddc_or_samples_fails():
    columns = droop_columns([(3e-6, 0.01)])
    with pytest.raises(measure.MeasureError):
        power.droop({"time": columns["time"]}, 1.8, (2e-6, 7e-6))
    with pytest.raises(measure.MeasureError):
        power.droop(columns, 1.8, (9e-6, 10e-6))


def load_charge(line):
    words = line[line.index("pwl(") + 4:-1].split()
    points = [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]
    return sum((end - start) * (first + last) / 2 for (start, first), (end, last) in zip(points, points[1:]))


def test_the_load_keeps_each_steps_charge_and_drops_the_ringing():
    time = [index * 10e-9 for index in range(11)]
    ringing = [-2e-6 + (8e-4 if index % 2 else -8e-4) for index in range(11)]
    line = power.load_source(time, ringing)
    assert line.startswith("iload vddc 0 pwl(")
    assert load_charge(line) == pytest.approx(2e-6 * 100e-9, rel=1e-3)
    assert max(float(word) for word in line[line.index("pwl(") + 4:-1].split()[1::2]) == pytest.approx(2e-6)


def test_a_short_or_backward_load_fails():
    with pytest.raises(measure.MeasureError):
        power.load_source([0.0], [-2e-6])
    with pytest.raises(measure.MeasureError):
        power.load_source([0.0, 2e-9, 1e-9], [-2e-6, -2e-6, -2e-6])


def test_ports_follow_the_subcircuit_with_their_verilog_directions():
    assert ramp.controller_ports(SPICE, VERILOG) == [("clk", "input"), ("rst_n", "input"), ("tm0", "input"),
                                                     ("tm1", "input"), ("cmp", "input"), ("busy", "output")]


def test_vector_declarations_expand_to_bits():
    verilog = "module funcal_ctrl(clk, tm, busy);\n  input clk;\n  input [1:0] tm;\n  output busy;\nendmodule\n"
    assert [port for port, _ in ramp.controller_ports(SPICE.replace(" rst_n", "").replace(" cmp", ""), verilog)] == \
        ["clk", "tm0", "tm1", "busy"]


@pytest.mark.parametrize("spice, verilog, message", [
    (SPICE.replace(" busy", " busy done"), VERILOG, "disagree"),
    (SPICE, VERILOG.replace("  input cmp;\n", ""), "disagree"),
    (SPICE.replace(" VDD VSS", ""), VERILOG, "not VDD VSS"),
    (SPICE, VERILOG.replace("module funcal_ctrl", "module other"), "no module"),
    (SPICE.replace("clk", "clock"), VERILOG.replace("clk", "clock"), "no clock"),
])
def test_ports_that_do_not_match_fail(spice, verilog, message):
    with pytest.raises(BenchError, match=message):
        ramp.controller_ports(spice, verilog)
