from pathlib import Path

import numpy
import pytest

import measure

CASES = Path(__file__).parent / "cases"
VDD = 1.8
TCLK = 1 / 2.8e6


def write_wave(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def strobe_wave(strobes, vin_levels, step=5e-9, end=None):
    """Synthetic pins: rstp falls 3.75 us before each strobe, valid high 357 ns, dout holds each code."""
    end = end or strobes[-1][0] + 1e-6
    names = ["time", "v(vin_s)", "v(xdut.rstp)", "v(valid)", *[f"v(dout{bit})" for bit in range(10)], "v(pd)"]
    rows, time = [], 0.0
    while time <= end:
        code = 0
        for when, value in strobes:
            if when - 1e-6 <= time:
                code = value
        valid = any(when <= time < when + TCLK for when, _ in strobes)
        sampling = any(when - 5e-6 <= time < when - 3.75e-6 for when, _ in strobes)
        vin = next(level for start, level in reversed(vin_levels) if time >= start)
        rows.append([time, vin, VDD * sampling, VDD * valid, *[VDD * (code >> bit & 1) for bit in range(10)], 0.0])
        time += step
    return names, rows


def test_read_wrdata_columns(tmp_path):
    path = write_wave(tmp_path / "w.txt", ["time", "v(a)"], [[0, 1], [1e-9, 2]])
    columns = measure.read_wrdata(path)
    assert columns["time"] == [0, 1e-9]
    assert measure.column(columns, "V(A)") == [1, 2]


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "absent.txt"])
def test_read_wrdata_refuses_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


def test_missing_column_fails(tmp_path):
    columns = measure.read_wrdata(write_wave(tmp_path / "w.txt", ["time", "v(a)"], [[0, 1], [1, 2]]))
    with pytest.raises(measure.MeasureError):
        measure.column(columns, "v(b)")


def test_edges_direction_and_interpolation():
    time = [0, 1, 2, 3, 4]
    values = [0, 2, 2, 0, 0]
    assert measure.edges(time, values, 1, rising=True) == [0.5]
    assert measure.edges(time, values, 1, rising=False) == [2.5]


def test_code_at_bit_order(tmp_path):
    names = ["time", *[f"v(dout{bit})" for bit in range(10)]]
    bits = [VDD * (6 >> bit & 1) for bit in range(10)]
    columns = measure.read_wrdata(write_wave(tmp_path / "w.txt", names, [[0, *bits], [1e-6, *bits]]))
    assert measure.code_at(columns, 0.5e-6, VDD / 2) == 6


def test_value_at_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0, 1], [0, 1], 2)


def test_ideal_code_is_mid_code():
    assert measure.ideal_code(341.5 * 1.2 / 1024, 1.2) == pytest.approx(341)
    assert measure.ideal_code(0.6, 1.2) == pytest.approx(511.5)


def test_conversions_and_error(tmp_path):
    level_a, level_b = 341.5 * 1.2 / 1024, 682.5 * 1.2 / 1024
    names, rows = strobe_wave([(6e-6, 340), (11e-6, 343), (21e-6, 684)], [(0, level_a), (15e-6, level_b)])
    columns = measure.read_wrdata(write_wave(tmp_path / "w.txt", names, rows))
    found = measure.conversions(columns, VDD)
    assert [one["code"] for one in found] == [340, 343, 684]
    assert found[1]["vin"] == pytest.approx(level_a)
    assert found[2]["vin"] == pytest.approx(level_b)
    worst, last = measure.conversion_error(found, 1.2)
    assert worst == pytest.approx(2.0)
    assert len(last) == 2
    # a factor of 2 in the reference moves the ideal code by hundreds
    assert measure.conversion_error(found, 2.4)[0] > 100


def test_conversion_error_without_strobes_fails():
    with pytest.raises(measure.MeasureError):
        measure.conversion_error([], 1.2)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_conversion_error_picks_worst_in_either_order(order):
    found = [{"code": 341 + order[0], "vin": 341.5 * 1.2 / 1024}, {"code": 682 + order[1], "vin": 682.5 * 1.2 / 1024}]
    assert measure.conversion_error(found, 1.2)[0] == pytest.approx(2)


def test_first_valid_after_release():
    found = [{"time": 1e-6, "code": 603}, {"time": 12e-6, "code": 1023}, {"time": 17e-6, "code": 602}]
    assert measure.first_valid_after(found, 10e-6, 603) == pytest.approx(7e-6)
    assert measure.first_valid_after(found, 10e-6, 603, tolerance=0) is None
    assert measure.first_valid_after(found, 20e-6, 603) is None


def test_line_fit_known_line():
    ideal = [37, 219, 401, 603, 805, 987]
    codes = [2 + 1.01 * x for x in ideal]
    figures = measure.dc_figures(ideal, codes)
    assert figures["err_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_lsb"] == pytest.approx(2)
    assert figures["gain_err_lsb"] == pytest.approx(10.24)


def test_line_fit_negative_offset_and_gain():
    ideal = [37, 219, 401, 603, 805, 987]
    figures = measure.dc_figures(ideal, [x * 0.99 - 3 for x in ideal])
    assert figures["offset_lsb"] == pytest.approx(-3)
    assert figures["gain_err_lsb"] == pytest.approx(-10.24)


@pytest.mark.parametrize("bumps", [(1, 1.5, 4, -0.5), (1, -0.5, 4, 1.5)])
def test_dc_error_finds_the_worst_bump(bumps):
    ideal = [37, 219, 401, 603, 805, 987]
    codes = [float(x) for x in ideal]
    codes[bumps[0]] += bumps[1]
    codes[bumps[2]] += bumps[3]
    slope, offset = numpy.polyfit(ideal, codes, 1)
    residuals = numpy.abs(numpy.array(codes) - (offset + slope * numpy.array(ideal)))
    fit = measure.dc_figures(ideal, codes)
    assert fit["err_lsb"] == pytest.approx(residuals.max())
    assert fit["err_lsb"] > 1


@pytest.mark.parametrize("ideal,codes", [([1], [1]), ([1, 1], [2, 3]), ([1, 2], [1])])
def test_line_fit_refuses_bad_input(ideal, codes):
    with pytest.raises(measure.MeasureError):
        measure.line_fit(ideal, codes)


def test_lowest_finds_a_dip_inside_the_window():
    time = [index * 1e-9 for index in range(100)]
    values = [0.0] * 100
    values[40] = -0.5
    values[10] = -0.9
    assert measure.lowest(time, values, 20e-9) == pytest.approx(-0.5)
    assert measure.lowest(time, values, 0, 30e-9) == pytest.approx(-0.9)
    assert measure.lowest([0, 1, 2], [0.2, 0.5, 0.3], 0) == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(-0.3, -0.1), (-0.1, -0.3)])
def test_lowest_picks_the_lower_of_two_dips_in_either_order(first, second):
    time = [0, 1, 2, 3, 4]
    assert measure.lowest(time, [0, first, 0, second, 0], 0) == pytest.approx(-0.3)


def test_lowest_of_an_empty_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.lowest([0, 1, 2], [0, 0, 0], 5)
    with pytest.raises(measure.MeasureError):
        measure.lowest([], [], 0)
