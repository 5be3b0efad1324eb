"""The Cc range that the trim equation's code must fall in, and the probe of a mim's capacitance."""

import math

from deck import BenchError

CODES = 16


def device_capacitance(path, instance):
    """The probe of one kit mim's capacitance, with this run's mismatch in it."""
    return f"@c.{path}.{instance}.c1[capacitance]"


def margin(code):
    """Distance of a predicted code from the nearer end of the Cc range; negative outside it."""
    if not math.isfinite(code):
        raise BenchError(f"the predicted code is {code}")
    return min(code, CODES - 1 - code)
