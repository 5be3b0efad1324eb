"""Post-processing of the conversion decks: prints figures as name = number."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def corner_value(name, default=None):
    text = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if text is None:
        raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(text)


def conv(folder, vdd, vref):
    columns = measure.read_wrdata(folder / "conv.txt")
    worst, last = measure.conversion_error(measure.conversions(columns, vdd), vref)
    if len(last) < 2:
        raise measure.MeasureError(f"conversions at {len(last)} input level, two expected")
    for number, one in enumerate(sorted(last, key=lambda one: one["vin"])):
        print(f"code_{number} = {one['code']}")
        print(f"ideal_{number} = {measure.ideal_code(one['vin'], vref):.3f}")
    print(f"err_lsb = {worst:.3f}")

    # dac nodes from the first sampling instant on
    time = measure.column(columns, "time")
    instants = measure.edges(time, measure.column(columns, "v(xdut.rstp)"), vdd / 2, rising=False)
    if not instants:
        raise measure.MeasureError("rstp never fell, so no frame was sampled")
    for node in ("x", "p"):
        floor = measure.lowest(time, measure.column(columns, f"v(xdut.xanalog.{node})"), instants[0])
        print(f"{node}_min_v = {floor:.4f}")


def one(folder, vdd, vref):
    columns = measure.read_wrdata(folder / "conv.txt")
    found = measure.conversions(columns, vdd)
    if not found:
        raise measure.MeasureError("no conversion was strobed")
    last = found[-1]
    print(f"code = {last['code']}")
    print(f"ideal = {measure.ideal_code(last['vin'], vref):.3f}")


def wake(folder, vdd, vref):
    columns = measure.read_wrdata(folder / "wake.txt")
    time = measure.column(columns, "time")
    found = measure.conversions(columns, vdd)
    entries = measure.edges(time, measure.column(columns, "v(pd)"), vdd / 2, rising=True)
    releases = measure.edges(time, measure.column(columns, "v(pd)"), vdd / 2, rising=False)
    if len(entries) != 1 or len(releases) != 1:
        raise measure.MeasureError(f"one power-down expected, saw {len(entries)} entries and {len(releases)} releases")
    before = [one for one in found if one["time"] < entries[0]]
    if not before:
        raise measure.MeasureError("no conversion before power-down")
    reference = before[-1]["code"]
    print(f"code_before_pd = {reference}")
    delay = measure.first_valid_after(found, releases[0], reference)
    if delay is None:
        # no code near the one before power-down: report the whole observed window, which fails the row
        delay = time[-1] - releases[0]
        print(f"no valid code within {delay * 1e6:.2f} us of the release")
    print(f"first_valid_us = {delay * 1e6:.3f}")


LEVELS = [37, 219, 401, 603, 805, 987]


def level_windows(start):
    return [(start + index * 6e-6, start + (index + 1) * 6e-6) for index in range(len(LEVELS))]


def last_strobe(found, start, end):
    inside = [one for one in found if start <= one["time"] < end]
    if not inside:
        raise measure.MeasureError(f"no strobe between {start * 1e6:.3g} us and {end * 1e6:.3g} us")
    return inside[-1]["code"]


def outside(folder, vdd, vref):
    found = measure.conversions(measure.read_wrdata(folder / "range.txt"), vdd)
    low, middle, high, lower = measure.codes_in_windows(found, [(1.5e-6, 8e-6), (8e-6, 14e-6), (14e-6, 20e-6), (20e-6, 26e-6)])
    for name, code in (("below", low), ("after_below", middle), ("above", high), ("after_above", lower)):
        print(f"code_{name} = {code}")
    print(f"outside_err_codes = {max(low, 1023 - high)}")
    print(f"inside_err_lsb = {max(abs(middle - 603), abs(lower - 219))}")


def test_mode(folder, vdd, vref):
    found = measure.conversions(measure.read_wrdata(folder / "tm.txt"), vdd)
    for level, code in zip(LEVELS, measure.codes_in_windows(found, level_windows(20e-6))):
        print(f"code_{level} = {code}")
    readback = last_strobe(found, 60e-6, 68e-6)
    print(f"cc_read = {readback & 15}")
    print(f"trim_read = {readback >> 4}")


def memory(folder, vdd, vref):
    found = measure.conversions(measure.read_wrdata(folder / "memory.txt"), vdd)
    misread = 0
    for written, levels_at, readback_from, readback_to in ((13, 20e-6, 66e-6, 73e-6), (2, 94e-6, 140e-6, 149e-6)):
        for level, code in zip(LEVELS, measure.codes_in_windows(found, level_windows(levels_at))):
            print(f"code_{written}_{level} = {code}")
        readback = last_strobe(found, readback_from, readback_to)
        print(f"cc_read_{written} = {readback & 15}")
        print(f"trim_read_{written} = {readback >> 4}")
        misread += (readback & 15) != written
    print(f"misread_codes = {misread}")


def power(folder, vdd, vref):
    columns = measure.read_wrdata(folder / "power.txt")
    found = measure.conversions(columns, vdd, sample_name="v(rstp)")
    if not found:
        raise measure.MeasureError("the gate-level controller strobed no conversion")
    worst, _ = measure.conversion_error(found, vref)
    print(f"frame_code = {found[-1]['code']}")
    if worst > 2:
        raise measure.MeasureError(f"the gate-level frame converted {worst:.1f} LSB from ideal, so its current is not that of a working frame")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    actions = {"conv": conv, "one": one, "wake": wake, "power": power, "range": outside, "tm": test_mode,
               "memory": memory}
    if mode not in actions:
        print(f"usage: codes.py {'|'.join(actions)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        actions[mode](folder, corner_value("vdd"), corner_value("vref"))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
