import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_measure import TCLK, VDD, strobe_wave, write_wave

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
    names = ["v(rstp)" if name == "v(xdut.rstp)" else name for name in names]
    write_wave(tmp_path / "power.txt", names, rows)
    assert run_codes("power", tmp_path).returncode != 0


FRAME_LEVELS = [-0.05, 603.5 * 1.2 / 1024, 1.25, 219.5 * 1.2 / 1024, 341.5 * 1.2 / 1024, 682.5 * 1.2 / 1024]
SWITCHES = [12, 26, 40, 54, 68]
SLEEPS = [(87, 94.05), (139, 146.05)]


def conv_wave(folder, codes, readbacks, x_dips=(), sleeps=SLEEPS, frames=range(6)):
    """The conv deck's pins: six frames sampled at 5 + 14 n cycles, each 3.75 us before its strobe, power-downs in
    cycles, and a readback frame sampled five cycles after each wake-up; x dips at the given times, p stays at vcm."""
    strobes = [((5 + 14 * index) * TCLK + 3.75e-6, codes[index]) for index in frames]
    strobes += [((wake + 5) * TCLK + 3.75e-6, code) for (_, wake), code in zip(sleeps, readbacks)]
    strobes += [((wake + 19) * TCLK + 3.75e-6, 683) for _, wake in sleeps[:1]]
    levels = [(0, FRAME_LEVELS[0])] + [(when * TCLK, level) for when, level in zip(SWITCHES, FRAME_LEVELS[1:])]
    names, rows = strobe_wave(sorted(strobes), levels, step=20e-9, end=(sleeps[-1][1] + 24) * TCLK)
    names = names + ["v(xdut.xanalog.x)", "v(xdut.xanalog.p)"]
    for row in rows:
        row[-1] = VDD * any(sleep * TCLK <= row[0] < wake * TCLK for sleep, wake in sleeps)
        dip = next((depth for when, depth in x_dips if abs(row[0] - when) < 15e-9), 0.0)
        row += [dip, 0.6]
    write_wave(folder / "conv.txt", names, rows)


def figure(text, name):
    found = re.search(rf"(?m)^{name} = (\S+)$", text)
    assert found, f"no {name} in {text}"
    return float(found[1])


GOOD = [0, 604, 1023, 218, 341, 683]
READBACKS = [32 * 16 + 13, 30 * 16 + 2]


def test_conv_prints_every_row(tmp_path):
    conv_wave(tmp_path, GOOD, READBACKS)
    done = run_codes("conv", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "outside_err_codes") == 0
    assert figure(done.stdout, "inside_err_lsb") == 1
    assert figure(done.stdout, "code_0") == 341
    assert figure(done.stdout, "err_lsb") == pytest.approx(1.0)
    assert "cc_read_13 = 13" in done.stdout
    assert "trim_read_2 = 30" in done.stdout
    assert figure(done.stdout, "misread_codes") == 0


def test_conv_reads_the_lowest_x_after_sampling(tmp_path):
    # the dip at 0.5 us comes before the first sampling instant (1.79 us) and is not a frame's
    conv_wave(tmp_path, GOOD, READBACKS, x_dips=[(0.5e-6, -0.9), (3e-6, -0.25), (40e-6, -0.1)])
    done = run_codes("conv", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "x_min_v") == pytest.approx(-0.25)
    assert figure(done.stdout, "p_min_v") == pytest.approx(0.6)


@pytest.mark.parametrize("codes, outside, inside", [([2, 603, 1023, 219], 2, 0), ([0, 603, 1020, 219], 3, 0),
                                                    ([0, 600, 1023, 219], 0, 3), ([0, 603, 1023, 223], 0, 4)])
def test_range_reports_the_worst_of_either_end(tmp_path, codes, outside, inside):
    conv_wave(tmp_path, codes + GOOD[4:], READBACKS)
    done = run_codes("conv", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "outside_err_codes") == outside
    assert figure(done.stdout, "inside_err_lsb") == inside


@pytest.mark.parametrize("codes, error", [([339, 682], 2.0), ([341, 685], 3.0)])
def test_forced_levels_report_the_worse_of_the_two(tmp_path, codes, error):
    conv_wave(tmp_path, GOOD[:4] + codes, READBACKS)
    done = run_codes("conv", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "err_lsb") == pytest.approx(error)


@pytest.mark.parametrize("readbacks", [[32 * 16 + 8, 32 * 16 + 2], [32 * 16 + 13, 32 * 16 + 8], [32 * 16 + 2, 32 * 16 + 13]])
def test_memory_counts_each_lost_or_swapped_code(tmp_path, readbacks):
    conv_wave(tmp_path, GOOD, readbacks)
    done = run_codes("conv", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "misread_codes") == sum(read & 15 != written for read, written in zip(readbacks, [13, 2]))


def test_conv_with_a_missing_frame_fails(tmp_path):
    conv_wave(tmp_path, GOOD, READBACKS, frames=[0, 1, 3, 4, 5])
    done = run_codes("conv", tmp_path)
    assert done.returncode != 0
    assert "no conversion sampled between" in done.stderr


def test_conv_without_a_readback_strobe_fails(tmp_path):
    conv_wave(tmp_path, GOOD, READBACKS[:1])
    assert run_codes("conv", tmp_path).returncode != 0


def test_conv_with_one_wake_up_fails(tmp_path):
    conv_wave(tmp_path, GOOD, READBACKS[:1], sleeps=SLEEPS[:1])
    assert run_codes("conv", tmp_path).returncode != 0


def test_conv_without_the_x_column_fails(tmp_path):
    conv_wave(tmp_path, GOOD, READBACKS)
    path = tmp_path / "conv.txt"
    lines = [" ".join(line.split()[:-2]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    assert run_codes("conv", tmp_path).returncode != 0


def level_strobes(start, codes):
    """One strobe a 6 us level, 5.5 us after its start, so its sampling instant lies inside the level."""
    return [(start + index * 6e-6 + 5.5e-6, code) for index, code in enumerate(codes)]


def test_test_mode_prints_levels_and_readback(tmp_path):
    strobes = level_strobes(20e-6, [37, 220, 402, 604, 806, 988]) + [(65e-6, 30 * 16 + 13)]
    names, rows = strobe_wave(strobes, [(0, 0.5)], step=20e-9)
    write_wave(tmp_path / "tm.txt", names, rows)
    done = run_codes("tm", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "code_805 = 806" in done.stdout
    assert "cc_read = 13" in done.stdout
    assert "trim_read = 30" in done.stdout


