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


TCLK = 1 / 2.8e6
# the conv deck moves its input in the middle of frames 1 to 5
LEVEL_SWITCHES = [12 * TCLK, 26 * TCLK, 40 * TCLK, 54 * TCLK, 68 * TCLK]
MEMORY_CODES = [13, 2]


def frame_conversions(found, sleeps):
    """The six frames' conversions, each sampled between the input's move to its level and the next move."""
    if not sleeps:
        raise measure.MeasureError("the run holds no power-down")
    edges = [0.0, *LEVEL_SWITCHES, sleeps[0]]
    return measure.conversions_in_windows(found, list(zip(edges, edges[1:])))


def outside_range(frames):
    """Frames 1 to 4: -50 mV, code 603, VREF + 50 mV, code 219."""
    low, middle, high, lower = (frame["code"] for frame in frames[:4])
    for name, code in (("below", low), ("after_below", middle), ("above", high), ("after_above", lower)):
        print(f"code_{name} = {code}")
    print(f"outside_err_codes = {max(low, 1023 - high)}")
    print(f"inside_err_lsb = {max(abs(middle - 603), abs(lower - 219))}")


def forced_levels(frames, vref):
    """Frames 5 and 6 at the forced code, against the ideal code of the input at their sampling instants."""
    worst, last = measure.conversion_error(frames[4:], vref)
    if len(last) < 2:
        raise measure.MeasureError(f"conversions at {len(last)} input level, two expected")
    for number, one in enumerate(sorted(last, key=lambda one: one["vin"])):
        print(f"code_{number} = {one['code']}")
        print(f"ideal_{number} = {measure.ideal_code(one['vin'], vref):.3f}")
    print(f"err_lsb = {worst:.3f}")


def readbacks(found, wakes):
    """The first strobe after each wake-up reads back the code forced before its power-down."""
    if len(wakes) != len(MEMORY_CODES):
        raise measure.MeasureError(f"{len(MEMORY_CODES)} wake-ups expected, saw {len(wakes)}")
    misread = 0
    for written, wake_up in zip(MEMORY_CODES, wakes):
        after = [one for one in found if one["time"] > wake_up]
        if not after:
            raise measure.MeasureError(f"no strobe after the wake-up at {wake_up * 1e6:.3g} us")
        readback = after[0]["code"]
        print(f"cc_read_{written} = {readback & 15}")
        print(f"trim_read_{written} = {readback >> 4}")
        misread += (readback & 15) != written
    print(f"misread_codes = {misread}")


def conv(folder, vdd, vref):
    columns = measure.read_wrdata(folder / "conv.txt")
    time = measure.column(columns, "time")
    found = measure.conversions(columns, vdd)
    sleeps = measure.edges(time, measure.column(columns, "v(pd)"), vdd / 2, rising=True)
    wakes = measure.edges(time, measure.column(columns, "v(pd)"), vdd / 2, rising=False)
    frames = frame_conversions(found, sleeps)
    outside_range(frames)
    forced_levels(frames, vref)
    readbacks(found, wakes)

    # dac nodes from the first sampling instant on, through both power-downs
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


def test_mode(folder, vdd, vref):
    found = measure.conversions(measure.read_wrdata(folder / "tm.txt"), vdd)
    for level, code in zip(LEVELS, measure.codes_in_windows(found, level_windows(20e-6))):
        print(f"code_{level} = {code}")
    readback = last_strobe(found, 60e-6, 68e-6)
    print(f"cc_read = {readback & 15}")
    print(f"trim_read = {readback >> 4}")


def power(folder, vdd, vref):
    columns = measure.read_wrdata(folder / "power.txt")
    found = measure.conversions(columns, vdd, sample_name="v(xdut.rstp)")
    if not found:
        raise measure.MeasureError("the gate-level controller strobed no conversion")
    worst, _ = measure.conversion_error(found, vref)
    print(f"frame_code = {found[-1]['code']}")
    if worst > 2:
        raise measure.MeasureError(f"the gate-level frame converted {worst:.1f} LSB from ideal, so its current is not that of a working frame")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    actions = {"conv": conv, "one": one, "wake": wake, "power": power, "tm": test_mode}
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
