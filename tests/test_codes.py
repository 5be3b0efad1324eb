import subprocess
import sys
from pathlib import Path

import pytest

from test_measure import VDD, strobe_wave, write_wave

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def run_codes(mode, folder):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "SIGNOFF_VREF": "1.2", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(BENCHES / "codes.py"), mode], env=env, capture_output=True, text=True)


def wake_wave(folder, codes_after):
    level = 603.5 * 1.2 / 1024
    strobes = [(6e-6, 603), (11e-6, 604)] + [(20e-6 + 5e-6 * index, code) for index, code in enumerate(codes_after)]
    names, rows = strobe_wave(strobes, [(0, level)])
    for row in rows:
        row[-1] = VDD * (12e-6 <= row[0] < 14.3e-6)
    write_wave(folder / "wake.txt", names, rows)


def test_wake_reads_first_good_code(tmp_path):
    wake_wave(tmp_path, [1023, 605])
    done = run_codes("wake", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "code_before_pd = 604" in done.stdout
    assert "first_valid_us = 10.700" in done.stdout


def test_wake_that_never_wakes_fails_the_row(tmp_path):
    wake_wave(tmp_path, [0, 0])
    done = run_codes("wake", tmp_path)
    assert done.returncode == 0, done.stderr
    figure = float(done.stdout.split("first_valid_us = ")[1].split()[0])
    assert figure > 7


def test_conv_without_waveform_fails(tmp_path):
    assert run_codes("conv", tmp_path).returncode != 0


def test_unknown_mode_fails(tmp_path):
    assert run_codes("bogus", tmp_path).returncode != 0


def power_wave(folder, code):
    names, rows = strobe_wave([(6e-6, code)], [(0, 603.5 * 1.2 / 1024)])
    names = ["v(rstp)" if name == "v(xdut.rstp)" else name for name in names]
    write_wave(folder / "power.txt", names, rows)


def test_power_frame_that_converts_passes(tmp_path):
    power_wave(tmp_path, 604)
    done = run_codes("power", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "frame_code = 604" in done.stdout


def test_power_frame_with_a_wrong_code_fails(tmp_path):
    power_wave(tmp_path, 1023)
    assert run_codes("power", tmp_path).returncode != 0


def test_power_frame_without_the_sampling_pin_fails(tmp_path):
    names, rows = strobe_wave([(6e-6, 604)], [(0, 603.5 * 1.2 / 1024)])
    write_wave(tmp_path / "power.txt", names, rows)
    assert run_codes("power", tmp_path).returncode != 0


def conv_wave(folder, x_dips):
    """Two levels converted exactly, with dips on x at the given times; p stays at vcm."""
    level_a, level_b = 341.5 * 1.2 / 1024, 682.5 * 1.2 / 1024
    names, rows = strobe_wave([(6e-6, 341), (16e-6, 682)], [(0, level_a), (8e-6, level_b)])
    names = names + ["v(xdut.xanalog.x)", "v(xdut.xanalog.p)"]
    for row in rows:
        dip = next((depth for when, depth in x_dips if abs(row[0] - when) < 3e-9), 0.0)
        row += [dip, 0.6]
    write_wave(folder / "conv.txt", names, rows)


def figure(text, name):
    return float(text.split(f"{name} = ")[1].split()[0])


def test_conv_reads_the_lowest_x_after_sampling(tmp_path):
    # the dip at 0.5 us comes before the first sampling instant (2.25 us) and is not a frame's
    conv_wave(tmp_path, [(0.5e-6, -0.9), (3e-6, -0.25), (12e-6, -0.1)])
    done = run_codes("conv", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "x_min_v") == pytest.approx(-0.25)
    assert figure(done.stdout, "p_min_v") == pytest.approx(0.6)
    assert figure(done.stdout, "err_lsb") == pytest.approx(0.0)


def test_conv_without_the_x_column_fails(tmp_path):
    names, rows = strobe_wave([(6e-6, 341), (16e-6, 682)], [(0, 341.5 * 1.2 / 1024), (8e-6, 682.5 * 1.2 / 1024)])
    write_wave(tmp_path / "conv.txt", names, rows)
    assert run_codes("conv", tmp_path).returncode != 0


def level_strobes(start, codes):
    """One strobe a 6 us level, 5.5 us after its start, so its sampling instant lies inside the level."""
    return [(start + index * 6e-6 + 5.5e-6, code) for index, code in enumerate(codes)]


def memory_wave(folder, codes_13, readback_13, codes_2, readback_2):
    strobes = (level_strobes(20e-6, codes_13) + [(70e-6, readback_13)]
               + level_strobes(94e-6, codes_2) + [(144e-6, readback_2)])
    names, rows = strobe_wave(strobes, [(0, 0.5)], step=20e-9)
    write_wave(folder / "memory.txt", names, rows)


def test_memory_reads_back_both_codes(tmp_path):
    memory_wave(tmp_path, [37, 220, 402, 604, 806, 988], 32 * 16 + 13, [37, 218, 400, 602, 805, 986], 32 * 16 + 2)
    done = run_codes("memory", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "code_13_603 = 604" in done.stdout
    assert "code_2_987 = 986" in done.stdout
    assert "cc_read_13 = 13" in done.stdout
    assert "trim_read_2 = 32" in done.stdout
    assert figure(done.stdout, "misread_codes") == 0


@pytest.mark.parametrize("readback_13, readback_2", [(32 * 16 + 8, 32 * 16 + 2), (32 * 16 + 13, 32 * 16 + 8)])
def test_memory_counts_a_lost_code_in_either_phase(tmp_path, readback_13, readback_2):
    codes = [37, 219, 401, 603, 805, 987]
    memory_wave(tmp_path, codes, readback_13, codes, readback_2)
    done = run_codes("memory", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "misread_codes") == 1


def test_memory_without_a_readback_strobe_fails(tmp_path):
    codes = [37, 219, 401, 603, 805, 987]
    strobes = level_strobes(20e-6, codes) + level_strobes(94e-6, codes)
    names, rows = strobe_wave(strobes, [(0, 0.5)], step=20e-9)
    write_wave(tmp_path / "memory.txt", names, rows)
    assert run_codes("memory", tmp_path).returncode != 0


def test_test_mode_prints_levels_and_readback(tmp_path):
    strobes = level_strobes(20e-6, [37, 220, 402, 604, 806, 988]) + [(65e-6, 30 * 16 + 13)]
    names, rows = strobe_wave(strobes, [(0, 0.5)], step=20e-9)
    write_wave(tmp_path / "tm.txt", names, rows)
    done = run_codes("tm", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "code_805 = 806" in done.stdout
    assert "cc_read = 13" in done.stdout
    assert "trim_read = 30" in done.stdout


def range_wave(folder, codes):
    levels = [(0, -0.05), (8e-6, 603.5 * 1.2 / 1024), (14e-6, 1.25), (20e-6, 219.5 * 1.2 / 1024)]
    strobes = [(7.9e-6, codes[0]), (13.9e-6, codes[1]), (19.9e-6, codes[2]), (25.9e-6, codes[3])]
    names, rows = strobe_wave(strobes, levels, step=10e-9)
    write_wave(folder / "range.txt", names, rows)


def test_range_clipped_codes_pass(tmp_path):
    range_wave(tmp_path, [0, 604, 1023, 218])
    done = run_codes("range", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "outside_err_codes") == 0
    assert figure(done.stdout, "inside_err_lsb") == 1


@pytest.mark.parametrize("codes, outside, inside", [([2, 603, 1023, 219], 2, 0), ([0, 603, 1020, 219], 3, 0),
                                                    ([0, 600, 1023, 219], 0, 3), ([0, 603, 1023, 223], 0, 4)])
def test_range_reports_the_worst_of_either_end(tmp_path, codes, outside, inside):
    range_wave(tmp_path, codes)
    done = run_codes("range", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "outside_err_codes") == outside
    assert figure(done.stdout, "inside_err_lsb") == inside


def test_range_with_a_missing_level_fails(tmp_path):
    levels = [(0, -0.05), (8e-6, 603.5 * 1.2 / 1024)]
    names, rows = strobe_wave([(7.9e-6, 0), (13.9e-6, 603)], levels, step=10e-9, end=27e-6)
    write_wave(tmp_path / "range.txt", names, rows)
    assert run_codes("range", tmp_path).returncode != 0
