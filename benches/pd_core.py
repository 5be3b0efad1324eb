"""Power-down current of the analog core alone, share by share, with its pins held at the isolation clamps."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
from deck import ROOT, BenchError, environment, run_ngspice, subckt_lines  # noqa: E402
from shares import split_supply  # noqa: E402

STATES = {"high": 1, "low": 0}
RELEASE, TRIAL, CLOCK, CLAMP = 1.0e-6, 1.2e-6, 1.4e-6, 1.8e-6
WINDOW = (4e-6, 12e-6)
# the halves of the window may differ by this share of the total, or by 1 na, before the run counts as unsettled
SETTLE_SHARE = 0.02


def code_levels(prefix, bits, code):
    return {f"{prefix}{bit}": code >> bit & 1 for bit in range(bits)}


def steps(state, trim, cc):
    """Track VCM with the bias on, then one comparison with every MSB bottom to VSS (P falls, the latch ends low)
    or to VREF (P rises, the latch ends high), then the clamps."""
    codes = {**code_levels("trim", 6, trim), **code_levels("cc", 4, cc)}
    start = {"smp": 1, "rstp": 1, "rstx": 1, "pda": 0, **codes}
    bottoms = {f"dm{bit}": STATES[state] for bit in range(5)}
    clamps = {"smp": 0, "rstp": 1, "rstx": 1, "clk_cmp": 0, "pda": 1,
              **{f"dm{bit}": 0 for bit in range(5)}, **{f"dl{bit}": 0 for bit in range(6)}}
    return start, [(RELEASE, {"rstp": 0, "rstx": 0}), (TRIAL, {"smp": 0, **bottoms}),
                   (CLOCK, {"clk_cmp": 1}), (CLOCK + 0.2e-6, {"clk_cmp": 0}), (CLAMP, clamps)]


def split_core():
    _, lines = subckt_lines(ROOT / "spice/funcal_analog.spice", "funcal_analog")
    lines, names = split_supply(lines)
    lines = [" ".join("0" if word.lower() == "vss" else word for word in line.split()) for line in lines]
    return lines, names


def core_deck(env, state, trim, cc):
    lines, names = split_core()
    start, changes = steps(state, trim, cc)
    middle = sum(WINDOW) / 2
    sources = [f"vinsrc vin_s 0 {env['vcm']}", "rsource vin_s vin 1k",
               *(f"v{name} vdd vdd_{name} 0" for name in names)]
    currents = {**{name: f"i(v{name})" for name in names}, "vref": "i(vrefsrc)", "vcm": "i(vcmsrc)"}
    measures = []
    for name, probe in currents.items():
        measures += [f"meas tran {name}_first avg {probe} from={WINDOW[0]:.9g} to={middle:.9g}",
                     f"meas tran {name}_second avg {probe} from={middle:.9g} to={WINDOW[1]:.9g}"]
    # trtol=1 keeps the step within its error estimate at the comparison; at the default the 10 ns step let the
    # low run's latch end high
    analysis = ["option trtol=1", f"tran 1n {WINDOW[1]:.9g} 0 10n", *measures,
                f"meas tran cmp_v find v(cmp) at={WINDOW[1]:.9g}"]
    return core.deck(env, lines, changes, analysis, source=sources, start=start), names


def halves(log, names):
    """Each share's current in na in the two halves of the window, from the run's averages.

    The supply shares are the currents out of vdd, and the reference is the current out of VREF plus the
    magnitude of VCM's current."""
    found = {}
    for name in [*names, "vref", "vcm"]:
        pair = []
        for half in ("first", "second"):
            value = re.search(rf"(?m)^{name}_{half}\s*=\s*([-+\d.eE]+)(?:\s|$)", log)
            if not value:
                raise BenchError(f"the run printed no {name}_{half}")
            pair.append(float(value[1]))
        found[name] = pair
    shares = {name: [value * 1e9 for value in found[name]] for name in names}
    shares["reference"] = [(-vref + abs(vcm)) * 1e9 for vref, vcm in zip(found["vref"], found["vcm"])]
    return shares


def settled(shares):
    first, second = (sum(pair[index] for pair in shares.values()) for index in (0, 1))
    return abs(first - second) <= max(1.0, SETTLE_SHARE * abs(second))


def worst(totals):
    """The state with the larger total, and that total."""
    if not totals:
        raise BenchError("no state was run")
    state = max(totals, key=lambda name: totals[name])
    return state, totals[state]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trim", type=int, default=32, choices=range(64), metavar="0..63")
    parser.add_argument("--cc", type=int, default=8, choices=range(16), metavar="0..15")
    arguments = parser.parse_args()
    totals, printed = {}, []
    try:
        env = environment()
        folder = Path(env["dir"])
        vdd = float(env["vdd"])
        for state, level in STATES.items():
            deck, names = core_deck(env, state, arguments.trim, arguments.cc)
            log = run_ngspice(folder, f"pd_core_{state}", deck)
            output = re.search(r"(?m)^cmp_v\s*=\s*([-+\d.eE]+)", log)
            if not output:
                raise BenchError("the run printed no cmp_v")
            if (float(output[1]) > vdd / 2) != bool(level):
                raise BenchError(f"the comparator's output ended at {float(output[1]):.3f} V in the {state} run")
            shares = halves(log, names)
            if not settled(shares):
                raise BenchError(f"the {state} run did not settle: "
                                 f"{sum(pair[0] for pair in shares.values()):.2f} against "
                                 f"{sum(pair[1] for pair in shares.values()):.2f} nA in the two halves")
            for name, pair in shares.items():
                printed.append(f"{state}_{name}_na = {pair[1]:.2f}")
            printed.append(f"{state}_first_half_na = {sum(pair[0] for pair in shares.values()):.2f}")
            totals[state] = sum(pair[1] for pair in shares.values())
            printed.append(f"{state}_total_na = {totals[state]:.2f}")
        state, total = worst(totals)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    print(f"worst_state_high = {int(state == 'high')}")
    print(f"worst_total_ua = {total / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
