"""Records of the model's runs (linearity, sndr, model against transistors) in doc/, from signoff sim run folders.

Every run is listed, failed ones with their error, and each record names the command and the commit that made it."""

import argparse
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]
LEVELS = [37, 219, 401, 603, 805, 987]


class RecordError(Exception):
    pass


def figures(log):
    """name = number lines of a run's command log; an error line stands for a failed run."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+\d.eE]+|nan)\s*$", text)}
    error = re.search(r"(?m)^error: (.*)$", text)
    return values, (error[1] if error else None if values else "the run left no figures")


def runs(folder, bench):
    """(corner, sample or None, folder) of every run of a bench, corners in their usual order."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise RecordError(f"no runs of {bench} in {folder}")
    found = []
    for run in base.iterdir():
        match = re.fullmatch(r"(\w+?)(?:_sample_(\d+))?", run.name)
        if run.is_dir() and match and match[1] in CORNERS:
            found.append((match[1], int(match[2]) if match[2] else None, run))
    if not found:
        raise RecordError(f"{base} holds no corner runs")
    return sorted(found, key=lambda one: (CORNERS.index(one[0]), one[1] or 0))


def provenance(command):
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    commit = described.stdout.strip() or "an unknown commit"
    return f"Made by `{command}` on {date.today().isoformat()}, from commit {commit}."


def repeats(rows):
    """The R of the runs, which each model bench prints."""
    found = sorted({int(values["repeats"]) for *_, values, _ in rows})
    if not found:
        raise RecordError("the runs printed no repeats")
    return ", ".join(str(value) for value in found)


def number(value, digits=3):
    return "" if value is None or not np.isfinite(value) else f"{value:.{digits}f}"


# linearity over the mismatch run

def linearity(folder, command):
    rows, failures, summary = [], [], {}
    for corner, sample, run in runs(folder, "linearity"):
        values, error = figures(run / "command.log")
        if error:
            failures.append(f"| {corner} | {sample} | {error} |")
            continue
        rows.append((corner, sample, values, run))
    if not rows:
        raise RecordError("no linearity run gave figures")
    lines = ["# Linearity over the mismatch run", "", provenance(command), "",
             "Each run simulates its sample's blocks (every MIM of the extracted DAC as the kit's combined models draw it, "
             "the comparator's threshold, trim step and noise, the sampling network's noise), then calibrates the model "
             f"with the controller's R ({repeats(rows)}) and seeded noise and takes a code-density INL and DNL from a "
             "noiseless ramp of 16 points a code. INL is end-point, in LSB. Without Cc means Cc code 0 with the "
             "calibrated trim, which is what the array gives with no calibration capacitor. Before calibration means the "
             "reset codes (Cc 8, trim 32). The drawn Cp1 is close to the design case of 1 C, so the trim equation's code "
             "lies within a step of the reset code 8 and INL before calibration is already near INL after it.", "",
             "| Corner | Sample | Predicted code | Code | Error (steps) | Edges | INL without Cc | INL before | INL after | DNL after | INL sigma from units |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, sample, values, _ in rows:
        lines.append(f"| {corner} | {sample} | {number(values.get('cal_pred'))} | {int(values.get('cal_code', -1))} | "
                     f"{number(values.get('code_err_steps'))} | {int(values.get('edges_found', 0))} | "
                     f"{number(values.get('inl_cc0_lsb'))} | "
                     f"{number(values.get('inl_before_lsb'))} | {number(values.get('inl_after_lsb'))} | "
                     f"{number(values.get('dnl_after_lsb'))} | {number(values.get('inl_sigma_lsb'))} |")
    lines += ["", "| Corner | Runs | Worst INL after (LSB) | Worst INL before (LSB) | Worst INL without Cc (LSB) | Code error sigma (steps) | Share over one step |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        chosen = [values for name, _, values, _ in rows if name == corner]
        if not chosen:
            continue
        errors = [values["code_err_steps"] for values in chosen]
        summary[corner] = max(values["inl_after_lsb"] for values in chosen)
        lines.append(f"| {corner} | {len(chosen)} | {summary[corner]:.3f} | "
                     f"{max(values['inl_before_lsb'] for values in chosen):.3f} | "
                     f"{max(values['inl_cc0_lsb'] for values in chosen):.3f} | "
                     f"{np.std(errors, ddof=1) if len(errors) > 1 else float('nan'):.3f} | "
                     f"{np.mean([error > 1 for error in errors]):.2f} |")
    lines += ["", "## Failed runs", ""]
    lines += ["| Corner | Sample | Error |", "|---|---|---|", *failures] if failures else ["None."]

    worst = max(rows, key=lambda one: one[2]["inl_after_lsb"])
    plot_linearity(worst, ROOT / "doc/plots/linearity.png")
    lines += ["", f"The plot shows the sample with the largest INL after calibration ({worst[0]}, sample {worst[1]}).", "",
              "![INL and DNL before and after calibration](plots/linearity.png)", ""]
    (ROOT / "doc/linearity.md").write_text("\n".join(lines))
    print("\n".join(lines))


def plot_linearity(run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner, sample, _, folder = run
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.5), sharex=True)
    for column, name in enumerate(("before", "after")):
        data = np.loadtxt(folder / f"linearity_{name}.txt")
        axes[0][column].plot(data[:, 0], data[:, 1], linewidth=0.6)
        axes[1][column].plot(data[:, 0], data[:, 2], linewidth=0.6)
        axes[0][column].set_title(f"{name} calibration")
        axes[1][column].set_xlabel("code")
    axes[0][0].set_ylabel("INL (LSB)")
    axes[1][0].set_ylabel("DNL (LSB)")
    figure.suptitle(f"model, {corner}, mismatch sample {sample}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# sndr near nyquist

def sndr(folder, command):
    found, failures = [], []
    for corner, _, run in runs(folder, "sndr"):
        values, error = figures(run / "command.log")
        if error:
            failures.append(f"| {corner} | {error} |")
        else:
            found.append((corner, values, run))
    if not found:
        raise RecordError("no sndr run gave figures")
    repeats = sorted({int(name[len("code_rms_r"):]) for _, values, _ in found for name in values
                      if name.startswith("code_rms_r")})
    lines = ["# SNDR near Nyquist", "", provenance(command), "",
             "A sine of 2039 cycles in 4096 samples (99.56 kHz at 200 kS/s), 0.2 dB below full scale, is converted by the "
             "model after a calibration with the controller's R (" + ", ".join(sorted({str(int(values["repeats"])) for _, values, _ in found}))
             + "). Each conversion adds the sampling network's noise and each "
             "decision the comparator's, both estimated from .noise, since the transient has no noise. Each sample "
             "also carries the sampling path's tracking error at its phase, from a transistor run of the sampling gate "
             "and the DAC core tracking the same sine at the same corner. "
             "SNDR comes from a sine fit at the known frequency.", "",
             "| Corner | SNDR (dB) | ENOB | Without noise (dB) | Without the sampler (dB) | Sampler alone (dB) | "
             "Sampler error (uV) | Comparator noise (uV) | Sampled noise (uV) | Reset noise at p (uV) | Cc code |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, values, _ in found:
        lines.append(f"| {corner} | {values['sndr_db']:.2f} | {values['enob_bits']:.2f} | {values['sndr_noiseless_db']:.2f} | "
                     f"{values['sndr_without_sampler_db']:.2f} | {values['sampler_sndr_db']:.2f} | "
                     f"{values['sampler_error_uv']:.0f} | "
                     f"{values['comparator_noise_uv']:.0f} | {values['ktc_input_uv']:.0f} | {values['ktc_p_uv']:.0f} | "
                     f"{int(values['cal_code'])} |")
    lines += ["", "The calibration code against the repeat count R, over 200 noisy calibrations with Cp1 moved through one "
              "step so that the edge takes every place between two codes: the RMS distance from the trim equation's "
              "real-valued code, in steps, and the share more than one step from it. The controller's R is the "
              "smallest odd value whose share stays at 1 percent or less.", "",
              "| Corner | Figure | " + " | ".join(f"R = {r}" for r in repeats) + " | R needed |",
              "|---|---|" + "---|" * len(repeats) + "---|"]
    for corner, values, _ in found:
        for label, prefix in (("RMS distance", "code_rms_r"), ("share over a step", "code_far_r")):
            lines.append(f"| {corner} | {label} | " + " | ".join(number(values.get(f"{prefix}{r}"), 3) for r in repeats)
                         + f" | {int(values['repeats_needed'])} |")
    lines += ["", "## Failed runs", ""]
    lines += ["| Corner | Error |", "|---|---|", *failures] if failures else ["None."]
    worst = min(found, key=lambda one: one[1]["sndr_db"])
    plot_spectrum(worst, ROOT / "doc/plots/spectrum.png")
    lines += ["", f"The spectrum is that of the worst corner ({worst[0]}).", "", "![Spectrum near Nyquist](plots/spectrum.png)", ""]
    (ROOT / "doc/sndr.md").write_text("\n".join(lines))
    print("\n".join(lines))


def plot_spectrum(run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner, values, folder = run
    codes = np.loadtxt(folder / "sndr_codes.txt")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum = 10 * np.log10(np.maximum(spectrum / spectrum.max(), 1e-16))
    frequency = np.arange(spectrum.size) * 200 / codes.size
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(frequency, spectrum, linewidth=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-130, 5)
    axis.set_title(f"model, {corner}, SNDR {values['sndr_db']:.1f} dB, 4096 points", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# supply current: the two runs of the power bench against the whole gate-level macro

AGREEMENT = 0.05
SHARES = [("analog core and drivers", "idd_analog_ua"), ("reference", "iref_ua"),
          ("controller gates through the header", "idd_ctrl_ua"), ("always-on logic and isolation", "idd_aon_ua"),
          ("total", "idd_ua")]
# the whole macro runs from one supply, so it gives the total alone
WHOLE = ["idd_ua", "frame_code"]


def power(folder, command):
    found = {}
    for bench, logs in (("power", ["command.log"]), ("power_gates", ["run.log", "post.log"])):
        for corner, _, run in runs(folder, bench):
            values = {}
            for log in logs:
                more, error = figures(run / log)
                if error:
                    raise RecordError(f"the {bench} run at {corner} failed: {error}")
                values.update(more)
            wanted = [name for _, name in SHARES] if bench == "power" else WHOLE
            missing = [name for name in wanted if name not in values]
            if missing:
                raise RecordError(f"the {bench} run at {corner} printed no {', '.join(missing)}")
            found[bench] = values
    if set(found) != {"power", "power_gates"}:
        raise RecordError(f"both runs are needed, found {', '.join(found) or 'none'}")
    split, whole = found["power"], found["power_gates"]
    difference = split["idd_ua"] / whole["idd_ua"] - 1
    agrees = abs(difference) <= AGREEMENT
    lines = ["# Supply current: the power bench against the whole gate-level macro", "", provenance(command), "",
             "The power bench measures the supply current at 200 kS/s and tt in two transistor runs over the same frame "
             "period (cycles 6 to 20 after a reset released at 0.2 us, an input at code 603). The first runs the analog "
             "core and the reference with the logic's RTL through d_cosim. The second runs the controller's and the "
             "always-on logic's synthesised gates as kit transistors, the controller behind the power switch, loaded "
             "by the gates that they drive in the macro, with the "
             "comparator's transitions of the first run replayed through the macro's own buffer, no fine time steps "
             "around the comparator and steps of up to 10 ns between clock edges. The whole macro with the gates, as the "
             "power bench ran it before it was split, is the reference: every block as transistors in one run, with "
             "fine time steps after every falling clock edge and a 1 ns maximum step.", "",
             "| Share (uA) | Power bench (two runs) | Whole macro (one run) |", "|---|---|---|"]
    for label, name in SHARES:
        lines.append(f"| {label} | {split[name]:.3f} | {whole[name]:.3f} |" if name in whole else
                     f"| {label} | {split[name]:.3f} | |")
    verdict = "within" if agrees else "outside"
    lines += ["", f"The two runs' sum is {100 * difference:+.2f} percent from the whole macro, {verdict} the "
              f"{100 * AGREEMENT:.0f} percent that the split must hold. Both frames converted "
              f"{int(split['frame_code'])} and {int(whole['frame_code'])}.", ""]
    (ROOT / "doc/power.md").write_text("\n".join(lines))
    print("\n".join(lines))
    if not agrees:
        raise RecordError(f"the split is {100 * difference:+.2f} percent from the whole macro")


# model against transistors

def model(folder, command):
    lines = ["# Model against transistors", "", provenance(command), "",
             "The dc bench converts six levels on transistors (extracted DAC) after their calibration, and at Cc codes "
             "0 and 15 forced through the test pins with the trim at reset; the model, refitted from its block "
             "simulations at the same corner, converts the same levels after its own noiseless calibration and at the "
             "same forced codes.", ""]
    failures = []
    for corner, _, run in runs(folder, "dc"):
        values, error = figures(run / "command.log")
        if error:
            failures.append(f"| {corner} | {error} |")
            continue
        lines += [f"## {corner}", "", f"Calibration code {int(values['cal_code'])} on transistors, "
                  f"{int(values['model_cal_code'])} in the model, {values['cal_pred']:.2f} from the trim equation; "
                  f"largest difference {values['model_diff_lsb']:.0f} LSB.", "",
                  "| Level | After calibration | Model | Cc 0 | Model | Cc 15 | Model |", "|---|---|---|---|---|---|---|"]
        for level in LEVELS:
            cells = [values[f"code_{level}"], values[f"model_{level}"]]
            for code in (0, 15):
                cells += [values[f"code_{level}_cc{code}"], values[f"model_{level}_cc{code}"]]
            lines.append(f"| {level} | " + " | ".join(f"{int(cell)}" for cell in cells) + " |")
        lines.append("")
    lines += ["## Failed runs", ""]
    lines += ["| Corner | Error |", "|---|---|", *failures] if failures else ["None."]
    (ROOT / "doc/model.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["linearity", "sndr", "model", "power"])
    parser.add_argument("folder")
    parser.add_argument("--command", required=True)
    args = parser.parse_args()
    try:
        {"linearity": linearity, "sndr": sndr, "model": model, "power": power}[args.record](args.folder, args.command)
    except (RecordError, KeyError, OSError, ValueError) as error:
        print(f"error: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
