import subprocess
import sys
from pathlib import Path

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
