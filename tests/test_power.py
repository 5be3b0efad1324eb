from pathlib import Path

import pytest

import measure
import power

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def ramps(edges, step=5e-12, end=40e-9):
    """A logic waveform from 0 that ramps linearly between the given (start, stop, new level) pairs."""
    time, values, level, when = [], [], 0.0, 0.0
    while when <= end:
        value = level
        for start, stop, new in edges:
            if when >= stop:
                value = new * VDD
            elif when >= start:
                old = VDD - new * VDD
                value = old + (new * VDD - old) * (when - start) / (stop - start)
                break
        time.append(when)
        values.append(value)
        when += step
    return time, values


def test_decisions_give_each_edge_its_time_level_and_duration():
    time, values = ramps([(10e-9, 10.2e-9, 1), (20e-9, 20.4e-9, 0)])
    found = power.decisions(time, values, VDD)
    assert [new for _, new, _ in found] == [1, 0]
    assert found[0][0] == pytest.approx(10.1e-9, abs=2e-12)
    assert found[1][0] == pytest.approx(20.2e-9, abs=2e-12)
    assert found[0][2] == pytest.approx(0.16e-9, abs=2e-12)
    assert found[1][2] == pytest.approx(0.32e-9, abs=2e-12)


def test_replay_repeats_the_edges_with_their_own_ramps():
    source = power.replay_source("cmp_a", 0, [(10.1e-9, 1, 0.16e-9), (20.2e-9, 0, 0.32e-9)], VDD)
    words = source.split("pwl(")[1].rstrip(")").split()
    points = [(float(when), float(value)) for when, value in zip(words[::2], words[1::2])]
    assert source.startswith("vcmp_a cmp_a 0 pwl(")
    expected = [(0, 0), (10e-9, 0), (10.2e-9, VDD), (20e-9, VDD), (20.4e-9, 0)]
    assert [when for when, _ in points] == pytest.approx([when for when, _ in expected], abs=1e-15)
    assert [value for _, value in points] == pytest.approx([value for _, value in expected])


def test_decisions_round_trip_through_the_replay():
    time, values = ramps([(10e-9, 10.2e-9, 1), (20e-9, 20.4e-9, 0), (30e-9, 30.1e-9, 1)])
    source = power.replay_source("cmp_a", 0, power.decisions(time, values, VDD), VDD)
    words = source.split("pwl(")[1].rstrip(")").split()
    replayed = ramps([(float(words[index]), float(words[index + 2]), round(float(words[index + 3]) / VDD))
                      for index in range(2, len(words) - 2, 4)])
    for again, first in zip(power.decisions(*replayed, VDD), power.decisions(time, values, VDD), strict=True):
        assert again[1] == first[1]
        assert again[0] == pytest.approx(first[0], abs=2e-12)
        assert again[2] == pytest.approx(first[2], abs=2e-12)


def test_a_transition_that_stops_half_way_fails():
    time, values = ramps([(10e-9, 10.2e-9, 1)])
    values = [min(value, 0.6 * VDD) if when > 10e-9 else value for when, value in zip(time, values)]
    values[-1] = 0.6 * VDD
    with pytest.raises(measure.MeasureError):
        power.decisions(time, values, VDD)


def test_a_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        power.decisions([0.0, 1e-9], [0.0], VDD)


def test_replay_refuses_two_edges_to_one_level():
    with pytest.raises(measure.MeasureError):
        power.replay_source("cmp_a", 0, [(10e-9, 1, 0.1e-9), (20e-9, 1, 0.1e-9)], VDD)


def test_replay_refuses_overlapping_edges():
    with pytest.raises(measure.MeasureError):
        power.replay_source("cmp_a", 0, [(10e-9, 1, 0.4e-9), (10.2e-9, 0, 0.4e-9)], VDD)


def test_controller_loads_are_the_kit_gates_of_the_level_above():
    loads = power.controller_loads(ROOT / "spice/funcal_analog.spice")
    names = [line.split()[0] for line in loads]
    assert "xcmp" in names and "xsmp" in names and "xclk" in names
    assert not any(line.split()[-1].startswith("funcal_") for line in loads)
    assert all(" vss " not in f" {line} " for line in loads)


def test_controller_loads_of_a_level_without_gates_fail(tmp_path):
    path = tmp_path / "analog.spice"
    path.write_text(".subckt funcal_analog vin vss\nxdac vin vss funcal_dac\n.ends\n")
    with pytest.raises(power.BenchError):
        power.controller_loads(path)
