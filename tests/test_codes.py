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
    write_wave(folder / "power.txt", names, rows)


def test_power_frame_that_converts_passes(tmp_path):
    power_wave(tmp_path, 604)
    done = run_codes("power", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "frame_code = 604" in done.stdout


def test_power_frame_with_a_wrong_code_fails(tmp_path):
    power_wave(tmp_path, 1023)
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
