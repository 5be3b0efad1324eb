"""The trim equation of the split DAC, in the form that a simulation can feed.

With r(code) the capacitance at x over the lsb array's, the lsb array weighs bridge / r at p, so the code at which
it weighs exactly the unit of bit 5 is where r equals bridge / unit. For equal units this is Cc = 31 Cb - 32 C - Cp1.
"""

import math

from deck import BenchError, number, printed, subckt_lines

CODES = 16


def weight_devices(netlist):
    """The bridge (p to x) and the unit of bit 5 (p to bm0) of funcal_dac: their instances and the wiring beside each.

    An extraction adds wiring capacitance between the same nets, which weighs exactly like the device."""
    found = {"bridge": [], "unit": []}
    extra = {"bridge": 0.0, "unit": 0.0}
    for line in subckt_lines(netlist, "funcal_dac")[1]:
        words = line.split()
        if len(words) < 4:
            continue
        nodes = {words[1].lower(), words[2].lower()}
        role = "bridge" if nodes == {"p", "x"} else "unit" if nodes == {"p", "bm0"} else None
        if role is None:
            continue
        if any(word.lower().endswith("cap_mim_m3_1") for word in words):
            found[role].append(words[0].lower())
        elif words[0][0].lower() == "c":
            extra[role] += number(words[3])
    if len(found["bridge"]) != 1 or len(found["unit"]) != 1:
        raise BenchError(f"funcal_dac needs one mim from p to x and one from p to bm0, not {found}")
    return found["bridge"][0], found["unit"][0], extra["bridge"], extra["unit"]


def device_capacitance(path, instance):
    """The probe of one kit mim's capacitance, with this run's mismatch in it."""
    return f"@c.{path}.{instance}.c1[capacitance]"


def printed_capacitance(text, probe):
    return printed(text, probe)


def predicted_code(points, bridge, unit):
    """(code, Cp1, step) from the (code, ratio) points, with Cp1 and the step in units of an array of 32 units."""
    codes = sorted({code for code, _ in points})
    if len(codes) < 2:
        raise BenchError(f"{len(codes)} cc code measured, two are needed for a line")
    count = len(points)
    mean_code = sum(code for code, _ in points) / count
    mean_ratio = sum(ratio for _, ratio in points) / count
    slope = (sum((code - mean_code) * (ratio - mean_ratio) for code, ratio in points)
             / sum((code - mean_code) ** 2 for code, _ in points))
    if not slope > 0:
        raise BenchError("a higher cc code did not add capacitance at x")
    ratio_zero = mean_ratio - slope * mean_code
    return (bridge / unit - ratio_zero) / slope, 32 * ratio_zero - 32 - bridge / unit, 32 * slope


def margin(code):
    """Distance of a predicted code from the nearer end of the Cc range; negative outside it."""
    if not math.isfinite(code):
        raise BenchError(f"the predicted code is {code}")
    return min(code, CODES - 1 - code)
