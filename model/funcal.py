"""Behavioural model of the Funcal converter: the split DAC as a two-node capacitor network, the comparator
with its offset, trim and noise, the conversion and the calibration as the controller runs it."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BITS = 10
CODES = 1 << BITS
CC_CODES = 16
TRIM_CODES = 64
MSB_BOTTOMS = ["bm0", "bm1", "bm2", "bm3", "bm4", "bg"]
LSB_BOTTOMS = ["bl0", "bl1", "bl2", "bl3", "bl4", "bl5"]
BOTTOMS = MSB_BOTTOMS + LSB_BOTTOMS


class ModelError(Exception):
    pass


@dataclass
class Dac:
    """Capacitances in farads. msb and lsb are bits 0 to 4 of each array (1, 2, 4, 8, 16 units), and cc is what
    each cc code adds at x over code 0.

    cross_p holds the wiring from lsb bottoms to p, cross_x that from msb bottoms to x, and units every equal unit of
    both arrays as drawn, for their spread."""
    msb: list
    gain_unit: float
    lsb: list
    termination: float
    bridge: float
    cc: list
    cp1: float
    cp2: float
    cross_p: dict = field(default_factory=dict)
    cross_x: dict = field(default_factory=dict)
    units: list = field(default_factory=list)

    @property
    def unit(self):
        return self.msb[0]

    def cc_value(self, code):
        """Capacitance that a cc code adds at x over code 0; a real code interpolates, and one outside the range
        follows the mean step."""
        if 0 <= code <= CC_CODES - 1:
            return float(np.interp(code, np.arange(CC_CODES), self.cc))
        return code * self.step

    @property
    def step(self):
        return self.cc[-1] / (CC_CODES - 1)

    def to_p(self, code):
        """Step at p for 1 V on each bottom, with p and x floating, in the order of BOTTOMS."""
        to_p = dict(zip(MSB_BOTTOMS, self.msb + [self.gain_unit]))
        to_x = dict(zip(LSB_BOTTOMS, self.lsb + [self.termination]))
        to_p.update({name: self.cross_p.get(name, 0.0) for name in LSB_BOTTOMS})
        to_x.update({name: self.cross_x.get(name, 0.0) for name in MSB_BOTTOMS})
        cpp = sum(to_p.values()) + self.bridge + self.cp2
        cxx = sum(to_x.values()) + self.bridge + self.cp1 + self.cc_value(code)
        det = cpp * cxx - self.bridge ** 2
        return np.array([(cxx * to_p[name] + self.bridge * to_x[name]) / det for name in BOTTOMS])

    def calibration_step(self, code, vref):
        """Step at p in the first polarity of the cc search: the whole lsb array up, bit 5 down."""
        weights = self.to_p(code)
        return vref * (weights[6:].sum() - weights[0])

    def predicted_code(self, vref):
        """The trim equation Cc = 31 Cb - 32 C - Cp1 in the network's terms: the code, as a real number, at which
        the lsb array weighs exactly the unit of bit 5."""
        low, high = -CC_CODES, 2 * CC_CODES
        if self.calibration_step(low, vref) <= 0 or self.calibration_step(high, vref) >= 0:
            raise ModelError("the lsb array's weight does not cross the unit's over the cc range")
        for _ in range(60):
            middle = (low + high) / 2
            if self.calibration_step(middle, vref) > 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    @classmethod
    def ideal(cls, unit, cp1_units, cp2_units=2.0, bridge_units=9 / 8, step_units=0.25):
        """Equal units, the bridge and the cc step in units, no wiring between arrays."""
        return cls(msb=[unit * (1 << bit) for bit in range(5)], gain_unit=unit,
                   lsb=[unit * (1 << bit) for bit in range(5)], termination=unit, bridge=bridge_units * unit,
                   cc=[step_units * unit * code for code in range(CC_CODES)], cp1=cp1_units * unit, cp2=cp2_units * unit)


def cc_for_ideal(bridge, unit, cp1):
    """Cc = 31 Cb - 32 C - Cp1, for equal units and no wiring between arrays."""
    return 31 * bridge - 32 * unit - cp1


@dataclass
class Comparator:
    """Threshold of p - vcm at trim code 32, its step per trim code, and the input-referred noise (rms)."""
    offset: float
    trim_step: float
    noise: float

    def threshold(self, trim):
        return self.offset + (np.asarray(trim) - TRIM_CODES // 2) * self.trim_step


def phase_fit(phases, samples, orders):
    """Least-squares Fourier series of samples against phase: the mean, then a cosine and a sine term per order."""
    phases, samples = np.asarray(phases, dtype=float), np.asarray(samples, dtype=float)
    if phases.shape != samples.shape or phases.ndim != 1:
        raise ModelError("phases and samples must be two lists of one length")
    if not np.all(np.isfinite(phases)) or not np.all(np.isfinite(samples)):
        raise ModelError("a phase or a sample is not a number")
    if samples.size < 2 * orders + 2:
        raise ModelError(f"{samples.size} samples cannot fit {orders} orders")
    columns = [np.ones_like(phases)]
    for order in range(1, orders + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ModelError("the phases do not spread over the period")
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return solution[0], solution[1::2], solution[2::2]


def phase_figures(phases, samples, orders=8):
    """Amplitude, SNDR against a sine fit and the second to fifth harmonics in dBc, of samples taken at known
    phases of one sine."""
    mean, cosines, sines = phase_fit(phases, samples, 1)
    fitted = mean + cosines[0] * np.cos(phases) + sines[0] * np.sin(phases)
    amplitude = float(np.hypot(cosines[0], sines[0]))
    residual = float(np.mean((samples - fitted) ** 2))
    # no sampled circuit gives 180 dB, so such samples were not simulated
    if not residual > (1e-9 * amplitude) ** 2:
        raise ModelError("the samples are an exact sine")
    found = {"amplitude_v": amplitude, "sndr_db": 10 * np.log10(amplitude ** 2 / 2 / residual)}
    _, cosines, sines = phase_fit(phases, samples, orders)
    for order in range(2, 6):
        found[f"hd{order}_dbc"] = 20 * np.log10(np.hypot(cosines[order - 1], sines[order - 1]) / amplitude)
    return found


@dataclass
class Sampler:
    """The sampling path's error against the phase of one input sine (frequency in Hz, amplitude in V), as the mean
    and the cosine and sine terms of each order; no sampler when empty."""
    frequency: float = 0.0
    amplitude: float = 0.0
    mean: float = 0.0
    cosines: list = field(default_factory=list)
    sines: list = field(default_factory=list)

    @classmethod
    def from_errors(cls, frequency, amplitude, phases, errors, orders=10):
        mean, cosines, sines = phase_fit(phases, errors, orders)
        return cls(frequency, amplitude, float(mean), list(cosines), list(sines))

    def error(self, phases):
        phases = np.asarray(phases, dtype=float)
        total = np.full(phases.shape, self.mean)
        for order, (cosine, sine) in enumerate(zip(self.cosines, self.sines), start=1):
            total += cosine * np.cos(order * phases) + sine * np.sin(order * phases)
        return total

    def rms(self):
        """The error's rms less its mean and its first order, which a sine fit takes as gain and phase."""
        return float(np.sqrt(sum(c ** 2 + s ** 2 for c, s in zip(self.cosines[1:], self.sines[1:])) / 2))


@dataclass
class Converter:
    dac: Dac
    comparator: Comparator
    vref: float
    ktc_p: float = 0.0
    ktc_input: float = 0.0
    sampler: Sampler = field(default_factory=Sampler)

    # ktc_p is p's reset noise in a calibration comparison; ktc_input is all that the sampling network leaves in a
    # conversion (p's reset, the bottoms, the source), referred to the input

    def decide(self, step, trim, rng, noisy):
        """Comparator decisions (1 when p is above its threshold) for steps of p from vcm."""
        step = np.asarray(step, dtype=float)
        if noisy:
            step = step + rng.normal(0.0, self.comparator.noise, step.shape)
        return (step > self.comparator.threshold(trim)).astype(int)

    def convert(self, vin, cc, trim, rng=None, noisy=False):
        """Codes of a set of inputs, bit 9 first, each decision with its own comparator noise."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        weights = self.dac.to_p(cc)
        sampled = vin.copy()
        if noisy:
            sampled = sampled + rng.normal(0.0, self.ktc_input, vin.shape)
        # p's step from vcm with every bottom at vss is the sampled input through the msb side and the gain unit
        base = -sampled * weights[:6].sum()
        bottoms = [4, 3, 2, 1, 0, 10, 9, 8, 7, 6]
        code = np.zeros(vin.shape, dtype=int)
        level = base.copy()
        for position, bottom in enumerate(bottoms):
            bit = BITS - 1 - position
            trial = level + self.vref * weights[bottom]
            above = self.decide(trial, trim, rng, noisy)
            keep = above == 0
            code |= keep.astype(int) << bit
            level = np.where(keep, trial, level)
        return code

    def calibrate(self, repeats, rng=None, noisy=False):
        """The trim search, then the interleaved A and B searches over cc, each decision the majority of repeats.

        Returns (cc code, trim code, every search saw both outcomes)."""
        def majority(steps, trim):
            return int(2 * self.decide(steps, trim, rng, noisy).sum() > repeats)

        trim, seen = 0b100000, set()
        for bit in range(5, -1, -1):
            mask = 1 << bit
            decided = majority(self._reset_noise(repeats, rng, noisy), trim)
            seen.add(("trim", decided))
            trim = (trim if decided else trim & ~mask) | (mask >> 1)

        codes = {"a": 0b1000, "b": 0b1000}
        for bit in range(3, -1, -1):
            mask = 1 << bit
            for polarity, sign in (("a", 1.0), ("b", -1.0)):
                step = sign * self.dac.calibration_step(codes[polarity], self.vref)
                decided = majority(step + self._reset_noise(repeats, rng, noisy), trim)
                keep = decided if polarity == "a" else 1 - decided
                seen.add((polarity, keep))
                codes[polarity] = (codes[polarity] if keep else codes[polarity] & ~mask) | (mask >> 1)
        found = len(seen) == 6

        # the edge lies within a step above the two codes' mean, so the mean rounded up is the nearest code or one
        # below it; one up where the heavy outcomes at it and the next code, in both polarities, outnumber the light
        # ones, which is where the edge lies past the half step
        code = (codes["a"] + codes["b"] + 1) >> 1
        if code < CC_CODES - 1:
            heavy = 0
            for tried in (code, code + 1):
                for sign in (1.0, -1.0):
                    step = sign * self.dac.calibration_step(tried, self.vref)
                    votes = self.decide(step + self._reset_noise(repeats, rng, noisy), trim, rng, noisy)
                    heavy += int(votes.sum()) if sign > 0 else repeats - int(votes.sum())
            code += int(heavy > 2 * repeats)
        return code, trim, found

    def _reset_noise(self, repeats, rng, noisy):
        """p's reset noise, frozen anew at every comparison."""
        if not noisy:
            return np.zeros(repeats)
        return rng.normal(0.0, self.ktc_p, repeats)


def ramp_codes(converter, cc, trim, per_code=16, rng=None, noisy=False):
    """A slow ramp over the full range and 32 LSB past each end, beyond any untrimmed offset, and its codes."""
    lsb = converter.vref / CODES
    ramp = np.linspace(-32 * lsb, converter.vref + 32 * lsb, (CODES + 64) * per_code)
    return ramp, converter.convert(ramp, cc, trim, rng, noisy)


def transition_levels(ramp, codes):
    """Input at each code transition k (1 to 1023) from a uniform ramp's code density."""
    ramp, codes = np.asarray(ramp, dtype=float), np.asarray(codes)
    if ramp.shape != codes.shape or ramp.size < 2:
        raise ModelError("a ramp and its codes must be of one length, two at least")
    spacing = np.diff(ramp)
    if not np.allclose(spacing, spacing[0], rtol=1e-6, atol=0):
        raise ModelError("the ramp is not uniform")
    if codes.min() > 0 or codes.max() < CODES - 1:
        raise ModelError("the ramp does not reach both end codes")
    counts = np.bincount(codes, minlength=CODES)
    below = np.cumsum(counts)[:-1]
    return ramp[0] - spacing[0] / 2 + below * spacing[0]


def linearity(ramp, codes):
    """End-point INL at each transition and DNL of each inner code, in LSB of the end-point line."""
    levels = transition_levels(ramp, codes)
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    line = levels[0] + lsb * np.arange(CODES - 1)
    inl = (levels - line) / lsb
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def sine_fit(samples, cycles):
    """Amplitude, and SNDR in dB, of a coherently sampled sine with a known number of cycles."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16 or not 0 < cycles < count / 2:
        raise ModelError(f"{count} samples and {cycles} cycles make no coherent record")
    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ solution
    amplitude = float(np.hypot(solution[0], solution[1]))
    noise = float(np.mean(residual ** 2))
    if noise <= 0:
        raise ModelError("the fit left no residual, so the record holds no quantisation")
    return amplitude, 10 * np.log10(amplitude ** 2 / 2 / noise)


def harmonic_dbc(samples, cycles, order):
    """Level of one harmonic of a coherently sampled sine against the fundamental, folded into the first Nyquist
    zone, in dBc."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16 or not 0 < cycles < count / 2 or order < 2:
        raise ModelError(f"{count} samples, {cycles} cycles and order {order} make no harmonic")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    folded = order * cycles % count
    folded = min(folded, count - folded)
    return 20 * np.log10(spectrum[folded] / spectrum[cycles])


def largest_difference(first, second):
    """Largest absolute difference between two lists of codes, pair by pair."""
    if len(first) != len(second) or not first:
        raise ModelError(f"{len(first)} codes against {len(second)}")
    return max(abs(a - b) for a, b in zip(first, second))


def controller_repeats(path):
    """The controller's default R, as its RTL declares it."""
    found = re.search(r"parameter\s+int\s+REPEATS\s*=\s*(\d+)", Path(path).read_text())
    if not found:
        raise ModelError(f"{path} declares no REPEATS")
    return int(found[1])


def inl_sigma(units, msb_units=32):
    """Mismatch-limited INL sigma at mid-scale, in LSB, from the relative spread of equal units.

    At mid-scale half of the msb side's units are switched, so its error has the variance n (M - n) / M of
    M units each weighing M LSB; the lsb side, seen through the bridge, adds under 1 percent of it."""
    units = np.asarray(units, dtype=float)
    if units.size < 8:
        raise ModelError(f"{units.size} units are too few for a spread")
    spread = units.std(ddof=1) / units.mean()
    half = msb_units / 2
    return msb_units * spread * np.sqrt(half * (msb_units - half) / msb_units)


def main():
    """The design case: equal units, the bridge of 9/8 C, a step of C/4 and Cp1 = 1 C, with Cp2 at two values."""
    vref, unit = 1.2, 1.0
    for cp2_units in (0.0, 4.0):
        dac = Dac.ideal(unit, cp1_units=1.0, cp2_units=cp2_units)
        converter = Converter(dac, Comparator(0.0, 0.5e-3, 0.0), vref)
        code, trim, _ = converter.calibrate(1)
        print(f"cp2 = {cp2_units:g} C: cc = 31 cb - 32 c - cp1 = {cc_for_ideal(dac.bridge, unit, dac.cp1):.3f} C, "
              f"code {dac.predicted_code(vref):.3f}, calibrated to {code}")
        for name, cc in (("without cc", 0), ("before calibration", 8), ("after calibration", code)):
            ramp, codes = ramp_codes(converter, cc, trim)
            inl, dnl = linearity(ramp, codes)
            print(f"  {name:19s} (cc {cc:2d}): INL {np.abs(inl).max():.3f} LSB, DNL {np.abs(dnl).max():.3f} LSB")


if __name__ == "__main__":
    main()
