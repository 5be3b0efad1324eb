"""Draws the datasheet's plots from the waveforms of sign-off runs; the PNG files in doc/plots are made by it."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dc  # noqa: E402
import measure  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def run_file(runs, part):
    """The first of the run folders that holds this part of a sign-off run."""
    for run in runs:
        if (run / part).is_file():
            return run / part
    raise SystemExit(f"no run folder holds {part}")


def dc_levels(runs, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner, vdd in CORNERS.items():
        columns = measure.read_wrdata(run_file(runs, f"spec/dc/{corner}/dc.txt"))
        end = dc.calibration_result(columns, vdd)["end"]
        codes = dc.level_codes(columns, vdd, dc.level_switches(dc.AFTER_CALIBRATION, len(dc.LEVELS)), end)
        axis.plot(dc.LEVELS, [code - level for code, level in zip(codes, dc.LEVELS)], "o-", label=corner)
    axis.set_xlabel("input (mid-code of)")
    axis.set_ylabel("code - ideal (LSB)")
    axis.set_ylim(-2.5, 2.5)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_title("six DC levels after calibration (extracted DAC)")
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "dc_levels.png")


def wake(runs, out):
    columns = measure.read_wrdata(run_file(runs, "spec/wake/ss_cold/wake.txt"))
    time = measure.column(columns, "time")
    found = measure.conversions(columns, 1.62)
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axis.plot([t * 1e6 for t in time], [v / 1.62 * 1023 for v in measure.column(columns, "v(pd)")], color="grey", label="PD (scaled)")
    axis.plot([one["time"] * 1e6 for one in found], [one["code"] for one in found], "o", label="code at VALID")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("code")
    axis.set_title("wake-up at ss_cold, 1.62 V, -40 C (extracted DAC)")
    axis.legend(loc="lower left", bbox_to_anchor=(0.0, 0.1))
    figure.tight_layout()
    figure.savefig(out / "wake_ss_cold.png")


def supply_split(runs, out):
    text = run_file(runs, "spec/power/tt/command.log").read_text(errors="replace")
    parts = {"analog core": "idd_analog_ua", "reference": "iref_ua", "controller gates": "idd_ctrl_ua",
             "always-on logic": "idd_aon_ua"}
    values = {}
    for label, name in parts.items():
        found = re.search(rf"(?m)^{name}\s*=\s*([-+\d.eE]+)", text)
        if not found:
            raise SystemExit(f"the power run printed no {name}")
        values[label] = float(found[1])
    figure, axis = plt.subplots(figsize=(5.5, 2.4), dpi=100)
    bars = axis.barh(list(values), list(values.values()), color=["tab:blue", "tab:orange", "tab:green"])
    axis.bar_label(bars, fmt="%.2f uA")
    axis.set_xlabel("supply current at 200 kS/s, tt (uA)")
    axis.set_xlim(0, max(values.values()) * 1.3)
    axis.set_title(f"total {sum(values.values()):.2f} uA (extracted DAC, gates in a run of their own)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "supply_split.png")


def main():
    runs = [Path(argument) for argument in sys.argv[1:]] or [ROOT / "build/signoff/funcal"]
    out = ROOT / "doc/plots"
    out.mkdir(exist_ok=True)
    dc_levels(runs, out)
    wake(runs, out)
    supply_split(runs, out)


if __name__ == "__main__":
    main()
