"""Turn ngspice waveforms of the macro's pins into codes, errors and times."""

from pathlib import Path


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no samples")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(columns, name):
    for key in columns:
        if key.lower() == name.lower():
            return columns[key]
    raise MeasureError(f"the waveform has no column {name}")


def edges(time, values, threshold, rising=True):
    """Times at which values cross threshold in one direction, interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - threshold, values[index] - threshold
        crossed = before < 0 <= after if rising else before >= 0 > after
        if crossed:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    if not time or when < time[0] or when > time[-1]:
        raise MeasureError(f"no sample at {when:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def lowest(time, values, start, end=None):
    """The least value between start and end, inclusive."""
    if not time:
        raise MeasureError("the waveform holds no samples")
    end = time[-1] if end is None else end
    inside = [value for when, value in zip(time, values) if start <= when <= end]
    if not inside:
        raise MeasureError(f"no sample between {start:.4g} s and {end:.4g} s")
    return min(inside)


def code_at(columns, when, threshold, width=10, prefix="v(dout"):
    """The binary code on the pins dout0 (LSB) to dout<width-1> at one time."""
    time = column(columns, "time")
    code = 0
    for bit in range(width):
        level = value_at(time, column(columns, f"{prefix}{bit})"), when)
        code |= (level > threshold) << bit
    return code


def conversions(columns, vdd, input_name="v(vin_s)", sample_name="v(xdut.rstp)"):
    """Each VALID strobe: its time, its code, and the input at the sampling instant that made it."""
    time = column(columns, "time")
    threshold = vdd / 2
    rises = edges(time, column(columns, "v(valid)"), threshold, rising=True)
    falls = edges(time, column(columns, "v(valid)"), threshold, rising=False)
    samples = edges(time, column(columns, sample_name), threshold, rising=False)
    found = []
    for rise in rises:
        fall = next((edge for edge in falls if edge > rise), None)
        if fall is None:
            continue
        taken = [edge for edge in samples if edge < rise]
        if not taken:
            raise MeasureError(f"no sampling instant before the strobe at {rise:.4g} s")
        instant = taken[-1]
        middle = (rise + fall) / 2
        found.append({"time": rise, "code": code_at(columns, middle, threshold),
                      "sampled_at": instant, "vin": value_at(time, column(columns, input_name), instant)})
    return found


def conversions_in_windows(found, windows, settle=0.5e-6):
    """The last conversion sampled within each (start, end) window, at least settle after its start."""
    chosen = []
    for start, end in windows:
        inside = [one for one in found if start + settle <= one["sampled_at"] < end]
        if not inside:
            raise MeasureError(f"no conversion sampled between {start * 1e6:.3g} us and {end * 1e6:.3g} us")
        chosen.append(inside[-1])
    return chosen


def codes_in_windows(found, windows, settle=0.5e-6):
    """The last code sampled within each (start, end) window, at least settle after its start."""
    return [one["code"] for one in conversions_in_windows(found, windows, settle)]


def ideal_code(vin, vref, bits=10):
    """The input in LSB less half an LSB, so that a mid-code input reads its own code."""
    return vin / vref * 2 ** bits - 0.5


def conversion_error(found, vref):
    """Worst distance from ideal over the last conversion at each distinct input level."""
    if not found:
        raise MeasureError("no conversion was strobed")
    last = {}
    for one in found:
        last[round(one["vin"], 4)] = one
    errors = [abs(one["code"] - ideal_code(one["vin"], vref)) for one in last.values()]
    return max(errors), list(last.values())


def first_valid_after(found, release, reference_code, tolerance=2):
    """Time from release to the first strobe whose code lies within tolerance of reference_code."""
    for one in found:
        if one["time"] > release and abs(one["code"] - reference_code) <= tolerance:
            return one["time"] - release
    return None


def line_fit(ideal, codes):
    """Least-squares line codes = offset + slope * ideal."""
    count = len(ideal)
    if count < 2 or count != len(codes):
        raise MeasureError(f"a line needs two or more pairs, not {count} and {len(codes)}")
    mean_x, mean_y = sum(ideal) / count, sum(codes) / count
    spread = sum((x - mean_x) ** 2 for x in ideal)
    if spread == 0:
        raise MeasureError("every input is the same")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(ideal, codes)) / spread
    return mean_y - slope * mean_x, slope


def dc_figures(ideal, codes, full_scale=1024):
    """Worst distance from the least-squares line, offset at zero input and gain error at full scale, in LSB."""
    offset, slope = line_fit(ideal, codes)
    worst = max(abs(y - (offset + slope * x)) for x, y in zip(ideal, codes))
    return {"err_lsb": worst, "offset_lsb": offset, "gain_err_lsb": (slope - 1) * full_scale}
