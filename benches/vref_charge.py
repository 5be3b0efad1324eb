"""Charge that bit 9's trial draws from VREF, at inputs across the range, on the analog core with its pins forced."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck import TCLK, BenchError, environment, forced_deck, run_ngspice  # noqa: E402

LEVELS = 9
SEGMENT = 3 * TCLK


def trial_steps(count):
    """Per input: two cycles of tracking with p and x released half a cycle before smp falls, then bit 9 tried as
    in cycle 2 of a frame; and the window of each trial in which vref's current is integrated."""
    steps, windows = [], []
    for index in range(count):
        start = index * SEGMENT
        if index:
            steps.append((start, {"smp": 1, "rstp": 1, "rstx": 1, "dm4": 0}))
        steps += [(start + 1.5 * TCLK, {"rstp": 0, "rstx": 0}), (start + 2 * TCLK, {"smp": 0, "dm4": 1})]
        windows.append((start + 2 * TCLK - 5e-9, start + 3 * TCLK - 5e-9))
    return steps, windows


def input_wave(levels):
    """Each level from the start of its segment, through a 2 ns ramp."""
    points = [f"0 {levels[0]:.6g}"]
    for index in range(1, len(levels)):
        when = index * SEGMENT
        points += [f"{when:.9g} {levels[index - 1]:.6g}", f"{when + 2e-9:.9g} {levels[index]:.6g}"]
    return f"pwl({' '.join(points)})"


def charges(log, count):
    """The charge drawn from vref in each window, from the run's integrals of the source's current."""
    found = []
    for index in range(count):
        value = re.search(rf"(?m)^q{index}\s*=\s*([-+\d.eE]+)(?:\s|$)", log)
        if not value:
            raise BenchError(f"the run printed no charge for trial {index}")
        found.append(-float(value[1]))
    return found


def main():
    try:
        env = environment()
        vref = float(env["vref"])
        levels = [vref * index / (LEVELS - 1) for index in range(LEVELS)]
        steps, windows = trial_steps(LEVELS)
        measures = [f"meas tran q{index} integ i(vrefsrc) from={low:.9g} to={high:.9g}"
                    for index, (low, high) in enumerate(windows)]
        analysis = ["option klu", f"tran 1n {LEVELS * SEGMENT:.9g}", *measures]
        deck = forced_deck(env, steps, [], "vref_charge", start={"smp": 1, "rstp": 1, "rstx": 1, "trim5": 1},
                           analysis=analysis)
        deck, count = re.subn(r"(?m)^vinsrc vin_s 0 .*$", f"vinsrc vin_s 0 {input_wave(levels)}", deck)
        if count != 1:
            raise BenchError("the forced deck no longer names its input source vinsrc")
        drawn = charges(run_ngspice(Path(env["dir"]), "vref_charge", deck), LEVELS)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for level, charge in zip(levels, drawn):
        print(f"charge_{round(level * 1000)}mv_fc = {charge * 1e15:.1f}")
    print(f"charge_max_fc = {max(drawn) * 1e15:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
