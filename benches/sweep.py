"""Runs kept outside CI as records in doc/: the crossings between corners, and the calibration over mismatch."""

import argparse
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/funcal.toml"
LIMITS = "signoff/funcal.limits.toml"
CROSSINGS = "benches/crossings.toml"
PARALLEL = 3
CASE_MINUTES = 45
MISMATCH_MINUTES = 150

# the shortest bench of each block and the row that holds it
BLOCK_BENCHES = [("sample", "sampling_settle"), ("bias", "bias_startup"), ("conv", "convert")]
DAC_BENCHES = {"sample", "conv", "dc"}
MISMATCH_CORNERS = ["tt", "ss_cold"]
SAMPLES = 5
TRIM_MID = 32


class SweepError(Exception):
    pass


# printed figures

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def read_figures(text):
    """{name in lower case: [values]} of the lines 'name = number'; a value that is no number reads as nan."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            word = match[2]
            found.setdefault(match[1].lower(), []).append(float(word) if NUMBER.fullmatch(word) else math.nan)
    return found


def figure(figures, name, source):
    values = figures.get(name.lower())
    if not values:
        raise SweepError(f"{source} printed no {name}")
    if not all(math.isfinite(value) for value in values):
        raise SweepError(f"{source} printed {name} as no number")
    if len(set(values)) > 1:
        raise SweepError(f"{source} printed {name} {len(values)} times with different values")
    return values[0]


def error_lines(text):
    return [line.strip() for line in text.splitlines()
            if re.match(r"\s*(error:|Error\b|ERROR\b|Fatal\b)", line) or "Timestep too small" in line]


# rows of the specification

def spec_rows(root=ROOT):
    rows = {}
    for name in (LIMITS, CONFIG):
        for row in tomllib.loads((root / name).read_text()).get("spec", []):
            rows.setdefault(row["name"], row)
    return rows


def row_limit(rows, name):
    """(bench, figure, min, max, unit) of a row; a row with neither bound is no limit."""
    if name not in rows:
        raise SweepError(f"the specification has no row {name}")
    row = rows[name]
    if "min" not in row and "max" not in row:
        raise SweepError(f"the row {name} has no limit")
    bench, figure_name = row["figure"].split(".", 1)
    return bench, figure_name, row.get("min"), row.get("max"), row.get("unit", "")


def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return f"at most {high:g}{unit}" if high is not None else f"at least {low:g}{unit}"


def number(value, digits=4):
    if value == 0:
        return "0"
    return f"{value:.{digits}g}" if abs(value) >= 1e-3 else f"{value:.2e}"


# signoff runs

def signoff_command(config, benches, corners, out, cores=1, samples=None):
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", str(cores), "--out", out]
    return command + ["--samples", str(samples)] * bool(samples)


def run_signoff(command, log, minutes):
    """Exit code of one signoff command, its output kept in log; a time-out is code None."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            return process.wait(minutes * 60)
        except subprocess.TimeoutExpired:
            # signoff ends its own ngspice runs on SIGTERM
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            return None


def netlist_kind(folder):
    """The DAC that a run simulated, from the cells that signoff gave it: extracted DAC, schematic or none."""
    cells = folder / "cells.spice"
    if not cells.exists():
        raise SweepError(f"no cells.spice in {folder.relative_to(ROOT)}, so the netlist simulated is unknown")
    text = cells.read_text(errors="replace")
    if re.search(r"(?m)^\* funcal_dac, extracted", text):
        return "extracted DAC"
    return "schematic" if re.search(r"(?im)^\.subckt funcal_dac\s", text) else "none"


def point_folder(out, bench, point):
    return ROOT / out / "spec" / bench / re.sub(r"[^\w.+-]", "_", point)


def summary_line(output, bench, point):
    match = re.search(rf"(?m)^{re.escape(bench)} {re.escape(point)}: (.*)$", output)
    trouble = re.search(r"(?m)^SIGNOFF ERROR: (.*)$", output)
    return match[1] if match else trouble[0] if trouble else ""


def run_outcome(folder, logs, names, summary=None):
    """(figures, cause) of one run: the named figures read from the run's own logs, or why there are none.

    Where signoff printed a line for the run alone, its verdict on errors stands; otherwise the logs are searched."""
    texts = [(folder / log).read_text(errors="replace") for log in logs if (folder / log).exists()]
    if summary is not None:
        if not all(re.search(rf"(?:^|, ){re.escape(name)}=[-+.\d]", summary) for name in names):
            return {}, f"signoff: {summary or 'no line for this run'}"
    elif errors := error_lines("\n".join(texts)):
        return {}, errors[0]
    if not texts:
        return {}, f"no log in {folder.relative_to(ROOT)}"
    text = "\n".join(texts)
    try:
        return {name: figure(read_figures(text), name, f"the run in {folder.relative_to(ROOT)}") for name in names}, ""
    except SweepError as error:
        return {}, str(error)


# crossings

def crossing_corners(root=ROOT):
    own = tomllib.loads((root / CROSSINGS).read_text()).get("corner", [])
    if not own:
        raise SweepError(f"{CROSSINGS} defines no corner")
    return own


def crossing_case(bench, corner, reuse):
    out = f"build/crossings/{bench}.{corner}"
    command = signoff_command(CROSSINGS, [bench], [corner], out)
    # signoff refuses an output folder that holds files of others, so the log sits beside it
    log = ROOT / f"{out}.log"
    code = 0 if reuse else run_signoff(command, log, CASE_MINUTES)
    output = log.read_text(errors="replace") if log.exists() else ""
    return {"bench": bench, "corner": corner, "command": shlex.join(command), "out": out,
            "code": code, "output": output}


def judge_crossing(case, rows):
    """The case with its figure, limit and result; a run that failed or timed out keeps what was seen."""
    row = dict(BLOCK_BENCHES)[case["bench"]]
    bench, name, low, high, unit = row_limit(rows, row)
    if bench != case["bench"]:
        raise SweepError(f"the row {row} is measured by bench {bench}, not {case['bench']}")
    folder = point_folder(case["out"], bench, case["corner"])
    summary = summary_line(case["output"], bench, case["corner"])
    figures, cause = run_outcome(folder, ["run.log", "post.log"], [name], summary)
    if case["code"] is None:
        cause = f"timed out after {CASE_MINUTES} minutes" + (f"; {cause}" if cause else "")
    result = dict(case, row=row, figure=name, unit=unit, limit=limit_text(low, high, unit), value=None, cause=cause)
    if not cause:
        result["value"] = figures[name]
        result["met"] = within(figures[name], low, high)
    try:
        result["netlist"] = netlist_kind(folder)
    except SweepError as error:
        result["netlist"] = None
        result["cause"] = result["cause"] or str(error)
    return result


def netlist_sentence(results):
    kinds = {result["netlist"] for result in results}
    benches = " and ".join(dict.fromkeys(result["bench"] for result in results))
    if kinds == {"schematic"}:
        return (f"The {benches} runs simulated the schematic: the leaf cells as transistors and the DAC with the "
                "estimated wire loads of the level above. Once the DAC's layout replaces it, this record is regenerated.")
    if kinds == {"extracted DAC"}:
        return (f"The {benches} runs simulated the DAC extracted from its layout, with the other cells as schematics "
                "and the wire loads outside the DAC estimated.")
    return f"The {benches} runs did not all report the same netlist; the results name the runs."


def crossings_record(results, corners):
    lines = ["# Crossings between the corners", "",
             "Generated by `make crossings` (`python3 benches/sweep.py crossings`); rerun it rather than editing this file.", "",
             "The specification's corners are tt, ss_cold and ff_hot. The ranges of supply (1.62 to 1.98 V) and temperature "
             "(-40 to 125 C) also allow the crossings below, at which the shortest bench of each block runs once, outside CI, "
             "before the corners count as closed. The benches are sample (the sampling switch into the DAC, worst of four "
             "steps), bias (start-up after power-down release) and conv (the whole circuit converting near codes 341 and "
             "682 with the Cc code forced to 8). Each crossing is a corner of the crossings configuration, "
             f"`{CROSSINGS}`, which includes the sign-off configuration.", "",
             "| Crossing | Process | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'typical')} |")
    lines += ["", "## Netlist", "", netlist_sentence([result for result in results if result["bench"] in DAC_BENCHES])]
    lines += ["", "## Results", "",
              "Each figure is read from its run's own log and judged against the specification's limit for its row.", "",
              "| Crossing | Bench | Row | Figure | Limit | Result | Run |", "|---|---|---|---|---|---|---|"]
    for result in results:
        if result["cause"]:
            shown, verdict = "none", "failed: " + result["cause"].replace("|", "/")
        else:
            shown, verdict = f"{number(result['value'])} {result['unit']}", "met" if result["met"] else "missed"
        lines.append(f"| {result['corner']} | {result['bench']} | {result['row']} | {shown} | {result['limit']} | "
                     f"{verdict} | `{result['command']}` |")
    missed = [result for result in results if not result["cause"] and not result["met"]]
    failed = [result for result in results if result["cause"]]
    met = len(results) - len(missed) - len(failed)
    lines += ["", f"{met} of {len(results)} cases met their row."]
    for result in missed:
        lines.append(f"At {result['corner']}, {result['bench']} missed {result['row']} with {result['figure']} = "
                     f"{number(result['value'])} {result['unit']} against {result['limit']}.")
    for result in failed:
        lines.append(f"At {result['corner']}, {result['bench']} gave no figure ({result['cause']}).")
    return "\n".join(lines) + "\n"


def crossings(reuse):
    rows = spec_rows()
    corners = crossing_corners()
    cases = [(bench, corner["name"]) for corner in corners for bench, _ in BLOCK_BENCHES]
    # the long conversions first, so that the short benches fill in beside them
    cases.sort(key=lambda case: case[0] != "conv")
    with ThreadPoolExecutor(PARALLEL) as pool:
        done = list(pool.map(lambda case: crossing_case(*case, reuse), cases))
    order = {name: index for index, name in enumerate(corner["name"] for corner in corners)}
    done.sort(key=lambda case: (order[case["corner"]], [bench for bench, _ in BLOCK_BENCHES].index(case["bench"])))
    results = [judge_crossing(case, rows) for case in done]
    (ROOT / "doc/crossings.md").write_text(crossings_record(results, corners))
    for result in results:
        shown = result["cause"] or f"{result['figure']} = {number(result['value'])} {result['unit']}, " + (
            "met" if result["met"] else "missed")
        print(f"{result['corner']} {result['bench']}: {shown}")
    return int(any(result["cause"] or not result["met"] for result in results))


# calibration over mismatch

DC_FIGURES = ["cal_done", "trim_code", "cal_code", "cal_pred", "cal_step_err", "err_lsb"]
TRIM_FIGURES = ["trim_step_mv", "trim_range_mv", "offset_mv"]


def run_identity(folder):
    """(label, seed, mismatch) of a command bench's run, from the header that signoff wrote for it."""
    header = folder / "header.spice"
    if not header.exists():
        raise SweepError(f"no header.spice in {folder.relative_to(ROOT)}")
    text = header.read_text(errors="replace")
    label = text.splitlines()[0].lstrip("* ").strip()
    seed = re.search(r"(?m)^\.option seed=(\d+)", text)
    mismatch = re.search(r"(?im)^\.param mc_mm_switch\s*=\s*(\d)", text)
    if not seed or not mismatch:
        raise SweepError(f"{header.relative_to(ROOT)} names no seed or no mismatch switch")
    return label, int(seed[1]), mismatch[1] == "1"


def implied_offset(trim_code, step_mv):
    """Threshold at code 32 less VCM, in mV: the trim moves the threshold up by one step a code, and it settles
    where the threshold meets VCM."""
    return -(trim_code - TRIM_MID) * step_mv


def sample_result(folder, corner, steps, rows):
    try:
        label, seed, mismatch = run_identity(folder)
        figures, cause = run_outcome(folder, ["command.log"], DC_FIGURES)
    except SweepError as error:
        label, seed, mismatch, figures, cause = folder.name, "unknown", "sample" in folder.name, {}, str(error)
    result = {"bench": "dc", "corner": corner, "label": label, "seed": seed, "mismatch": mismatch, "cause": cause,
              "missed": []}
    try:
        result["netlist"] = netlist_kind(folder)
    except SweepError:
        result["netlist"] = None
    if cause:
        return result
    result |= figures
    result["same_run"] = "cap_bridge_ff" in read_figures((folder / "command.log").read_text(errors="replace"))
    # a calibration that ends with CALOK low keeps the codes from reset, which imply nothing
    step = steps[corner].get("trim_step_mv")
    found = figures["cal_done"] >= 1
    result["offset_mv"] = implied_offset(figures["trim_code"], step) if step is not None and found else None
    for row in ("cal_complete", "cal_code", "dc_error"):
        _, name, low, high, unit = row_limit(rows, row)
        if not within(figures[name], low, high):
            result["missed"].append(f"{row} ({name} = {number(figures[name])}, {limit_text(low, high, unit)})")
    return result


def trim_steps(out, output):
    """{corner: the comp_trim figures, or only the cause where the run gave none}."""
    steps = {}
    for corner in MISMATCH_CORNERS:
        folder = point_folder(out, "comp_trim", corner)
        figures, cause = run_outcome(folder, ["run.log"], TRIM_FIGURES, summary_line(output, "comp_trim", corner))
        steps[corner] = figures or {"cause": f"comp_trim at {corner}: {cause}"}
    return steps


def mismatch_runs(out):
    folders = sorted((ROOT / out / "spec" / "dc").glob("*")) if (ROOT / out / "spec" / "dc").exists() else []
    return [folder for folder in folders if folder.is_dir()]


def signoff_faults(output, bench):
    """The lines in which signoff reported runs of a bench that failed, or could not start."""
    return [line.strip() for line in output.splitlines()
            if line.startswith("SIGNOFF ERROR") or re.match(rf"{re.escape(bench)} [^:]*: (?![A-Za-z_]\w*=)", line)]


def offset_text(value):
    return "none" if value is None else f"{value + 0.0:+.2f}".replace("-0.00", "0.00").replace("+0.00", "0.00")


def cal_record(trim_command, steps, dc_command, results, expected, faults=()):
    sampled = [result for result in results if result["mismatch"]]
    nominal = [result for result in results if not result["mismatch"]]
    lines = ["# Calibration over mismatch", "",
             "Generated by `make cal-mismatch` (`python3 benches/sweep.py cal-mismatch`); rerun it rather than editing this file.", "",
             f"The transistor calibration of the dc bench ran at {SAMPLES} fixed-seed mismatch samples at each of "
             f"{' and '.join(MISMATCH_CORNERS)}, in one run of `{dc_command}`. The same command also runs each corner once "
             "without mismatch for the bench's own rows, and those runs are listed as nominal. Every figure is read by name "
             "from the output of its own run."]
    same = {result.get("same_run") for result in results if not result["cause"]}
    if same == {True}:
        lines[-1] += (" The prediction of the Cc code takes its capacitances from the same run as the calibration, so it "
                      "sees the same mismatch draw.")
    elif True not in same:
        lines[-1] += (" The bench's prediction of the Cc code did not come from the same run as the calibration (no "
                      "cap_bridge_ff was printed), so its mismatch draw differs and cal_pred is not this sample's.")
    else:
        lines[-1] += " Only some runs printed cap_bridge_ff, so only those took their prediction from the same run."
    lines[-1] += " " + netlist_sentence(results)
    lines += ["", "## Trim step", "",
              f"The trim step at each corner comes from the comp_trim bench, run as `{trim_command}` with no mismatch. "
              "It is the mean step from code 0 to code 63, and the range is half the span of the threshold over the codes.", "",
              "| Corner | Trim step (mV) | Range (mV) | Threshold at code 32, less VCM (mV) |", "|---|---|---|---|"]
    for corner in MISMATCH_CORNERS:
        figures = steps[corner]
        if "cause" in figures:
            lines.append(f"| {corner} | failed: {figures['cause'].replace('|', '/')} | | |")
            continue
        lines.append(f"| {corner} | {figures['trim_step_mv']:.3f} | +/-{figures['trim_range_mv']:.2f} | "
                     f"{figures['offset_mv']:.3f} |")
    lines += ["", "## Samples", "",
              "The offset is the comparator's threshold at trim code 32 less VCM, as the trim code implies it: "
              "(trim code - 32) x trim step, with the sign reversed. A higher code raises the threshold, so a trim code "
              "above 32 means that the threshold at code 32 lies below VCM and the offset is negative. It includes the "
              "injection of P's reset switch, which the trim absorbs as well. A calibration that ends with CALOK low "
              "keeps the codes from reset (trim 32, Cc 8), so its run implies no offset.", "",
              "| Corner | Run | Seed | CALOK | Trim code | Offset (mV) | Cc code | Predicted | Code error (steps) | "
              "Six-level error (LSB) | Rows missed |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in nominal + sampled:
        run, seed = ("mismatch", result["seed"]) if result["mismatch"] else ("nominal", "none")
        if result["cause"]:
            lines.append(f"| {result['corner']} | {run} | {seed} | failed: {result['cause'].replace('|', '/')} "
                         "| | | | | | | |")
            continue
        lines.append(f"| {result['corner']} | {run} | {seed} | {int(result['cal_done'])} | "
                     f"{int(result['trim_code'])} | {offset_text(result['offset_mv'])} | {int(result['cal_code'])} | "
                     f"{result['cal_pred']:.2f} | {result['cal_step_err']:.2f} | {result['err_lsb']:.2f} | "
                     f"{'; '.join(result['missed']) or 'none'} |")
    lines += ["", "## Offsets against the trim range", "",
              "The nominal runs have no mismatch, so their offset is the systematic part that the converter adds around "
              "the comparator (P released from its reset), which the comp_trim bench, with P driven through 1 kohm, does "
              "not include.", ""]
    for corner in MISMATCH_CORNERS:
        good = [result for result in sampled if result["corner"] == corner and result.get("offset_mv") is not None]
        if "cause" in steps[corner]:
            lines.append(f"The trim range at {corner} is unknown, because {steps[corner]['cause']}.")
            continue
        step, span = steps[corner]["trim_step_mv"], steps[corner]["trim_range_mv"]
        if not good:
            lines.append(f"No sample at {corner} gave a trim code.")
            continue
        offsets = [result["offset_mv"] for result in good]
        codes = [int(result["trim_code"]) for result in good]
        margin = min(min(codes), 63 - max(codes))
        lines.append(f"At {corner} the offsets of {len(good)} calibrated samples fall from {min(offsets):+.2f} to {max(offsets):+.2f} mV "
                     f"against a trim range of +/-{span:.2f} mV ({TRIM_MID - 0.5:g} steps of {step:.3f} mV either side), "
                     f"with trim codes from {min(codes)} to {max(codes)}, so at least {margin} codes remain at the nearer end.")
    failed = [result for result in results if result["cause"]]
    missed = [result for result in results if result["missed"]]
    absent = expected - len(sampled)
    lines += ["", "## Failures", ""]
    if not failed and not missed and not absent and not faults:
        lines.append("Every run printed every figure and met the rows of the dc bench.")
    for result in failed:
        seed = f" (seed {result['seed']})" if result["mismatch"] else ""
        lines.append(f"The {result['label']} run{seed} gave no figures: {result['cause']}.")
    for result in missed:
        seed = f" (seed {result['seed']})" if result["mismatch"] else ""
        lines.append(f"The {result['label']} run{seed} missed {'; '.join(result['missed'])}.")
    if missed:
        lines.append("The cause of each miss, read from its run's waveforms, is given in the design notes under "
                     "\"Calibration over mismatch\".")
    if absent > 0:
        lines.append(f"{absent} of the {expected} mismatch runs left no folder.")
    lines += [f"Signoff reported: {fault}" for fault in faults]
    return "\n".join(lines) + "\n"


def cal_mismatch(reuse):
    rows = spec_rows()
    trim_out, dc_out = "build/cal_mismatch/comp_trim", "build/cal_mismatch/dc"
    trim_command = signoff_command(CONFIG, ["comp_trim"], MISMATCH_CORNERS, trim_out, cores=len(MISMATCH_CORNERS))
    dc_command = signoff_command(CONFIG, ["dc"], MISMATCH_CORNERS, dc_out, cores=PARALLEL, samples=SAMPLES)
    for command, out in ((trim_command, trim_out), (dc_command, dc_out)):
        if not reuse:
            code = run_signoff(command, ROOT / f"{out}.log", MISMATCH_MINUTES)
            if code is None:
                print(f"{shlex.join(command)} timed out; the record keeps what its runs left", file=sys.stderr)
    trim_output = (ROOT / f"{trim_out}.log").read_text(errors="replace")
    dc_output = (ROOT / f"{dc_out}.log").read_text(errors="replace")
    steps = trim_steps(trim_out, trim_output)
    results = []
    for folder in mismatch_runs(dc_out):
        corner = next((name for name in MISMATCH_CORNERS if folder.name == name or folder.name.startswith(name + "_")), None)
        if corner:
            results.append(sample_result(folder, corner, steps, rows))
    results.sort(key=lambda result: (MISMATCH_CORNERS.index(result["corner"]), result["mismatch"], result["seed"]))
    record = cal_record(shlex.join(trim_command), steps, shlex.join(dc_command), results, SAMPLES * len(MISMATCH_CORNERS),
                        signoff_faults(dc_output, "dc"))
    (ROOT / "doc/cal_mismatch.md").write_text(record)
    for result in results:
        shown = result["cause"] or (f"cal_done {int(result['cal_done'])}, trim {int(result['trim_code'])}, cc "
                                    f"{int(result['cal_code'])} for {result['cal_pred']:.2f}, err {result['err_lsb']:.2f} LSB")
        print(f"{result['label']}" + (f" (seed {result['seed']})" if result["mismatch"] else ", nominal") + f": {shown}")
    sampled = [result for result in results if result["mismatch"]]
    broken = any("cause" in figures for figures in steps.values())
    return int(broken or len(sampled) != SAMPLES * len(MISMATCH_CORNERS)
               or any(result["cause"] or result["missed"] for result in results))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=["crossings", "cal-mismatch"])
    parser.add_argument("--reuse", action="store_true", help="write the record from the runs already in build/")
    args = parser.parse_args()
    try:
        return crossings(args.reuse) if args.sweep == "crossings" else cal_mismatch(args.reuse)
    except (SweepError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
