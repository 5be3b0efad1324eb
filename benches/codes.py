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


def power(folder, vdd, vref):
    columns = measure.read_wrdata(folder / "power.txt")
    found = measure.conversions(columns, vdd)
    if not found:
        raise measure.MeasureError("the gate-level controller strobed no conversion")
    worst, _ = measure.conversion_error(found, vref)
    print(f"frame_code = {found[-1]['code']}")
    if worst > 2:
        raise measure.MeasureError(f"the gate-level frame converted {worst:.1f} LSB from ideal, so its current is not that of a working frame")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    actions = {"conv": conv, "one": one, "wake": wake, "power": power}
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
