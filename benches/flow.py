"""Routing DRC of the controller and the always-on logic as `make flow` left them, and slow and fast corner
slack of the two joined at the top."""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
TOP = "funcal_digital"
TOP_RTL = ROOT / "rtl" / "funcal_digital.sv"
EXTRACT_SCRIPT = FLOW / "extract.tcl"
TIMING_SCRIPT = FLOW / "corner_timing.tcl"
TIMING_SECONDS = 300


class Run:
    """One design's run of the stock flow, with the settings that its make rule watches."""

    def __init__(self, instance, design, folder, sources):
        self.instance = instance
        self.design = design
        part = folder / "results" / "sky130hd" / design / "base"
        self.final_odb = part / "6_final.odb"
        self.final_netlist = part / "6_final.v"
        self.drc_report = folder / "reports" / "sky130hd" / design / "base" / "5_route_drc.rpt"
        self.route_log = folder / "logs" / "sky130hd" / design / "base" / "5_2_route.log"
        self.sources = [ROOT / name for name in sources]


RUNS = [
    Run("ctrl", "funcal_ctrl", ROOT / "build" / "flow",
        ["rtl/funcal_ctrl.sv", "flow/config.mk", "flow/constraint.sdc", "flow/post_cts.tcl", "flow/padding.tcl"]),
    Run("aon", "funcal_aon", ROOT / "build" / "flow_aon",
        ["rtl/funcal_aon.sv", "flow/config_aon.mk", "flow/constraint_aon.sdc", "flow/post_cts.tcl",
         "flow/padding.tcl", "flow/aon_nets.tcl", "flow/pre_route_aon.tcl"]),
]
SOURCES = sorted({source for run in RUNS for source in run.sources})

# the flow's own repair corners, slow with maximum and fast with minimum wire rc
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}

SLACK = re.compile(r"^(\w+)_slack_ns = (\S+)$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
PATH = re.compile(r"^path (\w+) (\w+) (\S+) (\S+) (\S+)$")


class FlowError(Exception):
    pass


def quoted(text):
    return "".join(f"\n  | {line}" for line in text.splitlines()[-30:])


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing; run make flow")
    return path.read_text(errors="replace")


def report_violations(text):
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise FlowError(f"unreadable line in the router's drc report: {line!r}")
    return count


def router_violations(log):
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("the route log has no violation count")
    return int(counts[-1])


def drc_violations(report, log):
    # an empty report is the router's way of saying zero, so its log must say the same
    found = report_violations(report)
    logged = router_violations(log)
    if found != logged:
        raise FlowError(f"the drc report lists {found} violations and the route log {logged}")
    return found


def finite_slack(value, line):
    try:
        slack = float(value)
    except ValueError:
        slack = math.nan
    if not math.isfinite(slack):
        raise FlowError(f"unreadable slack in {line!r}")
    return slack


def corner_slack(text):
    setup = []
    hold = []
    for line in text.splitlines():
        if "_slack_ns" not in line:
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        role, value = match.groups()
        slack = finite_slack(value, line)
        if role in ("setup", "recovery") or role.endswith("_setup"):
            setup.append(slack)
        elif role in ("hold", "removal") or role.endswith("_hold"):
            hold.append(slack)
        else:
            raise FlowError(f"unknown kind of check in {line!r}")
    if not setup or not hold:
        raise FlowError("the timing run gave no setup or no hold slack")
    return min(setup), min(hold)


def crossing_slack(text):
    """Worst setup and hold slack of the paths between the two designs, each with its start and end."""
    setup = None
    hold = None
    for line in text.splitlines():
        if not line.startswith("path "):
            continue
        match = PATH.match(line.strip())
        if not match:
            raise FlowError(f"unreadable path line: {line!r}")
        part, role, value, start, end = match.groups()
        slack = finite_slack(value, line)
        if part != "crossing":
            continue
        if role in ("setup", "recovery") or role.endswith("_setup"):
            if setup is None or slack < setup[0]:
                setup = (slack, start, end)
        elif role in ("hold", "removal") or role.endswith("_hold"):
            if hold is None or slack < hold[0]:
                hold = (slack, start, end)
        else:
            raise FlowError(f"unknown kind of check in {line!r}")
    if setup is None or hold is None:
        raise FlowError("the timing run gave no setup or no hold path between the designs")
    return setup, hold


def worst(per_corner):
    if set(per_corner) != set(CORNERS):
        raise FlowError(f"corners {sorted(per_corner)} timed, {sorted(CORNERS)} expected")
    setup = min(slack[0] for slack in per_corner.values())
    hold = min(slack[1] for slack in per_corner.values())
    return setup, hold


def worst_crossing(per_corner):
    if set(per_corner) != set(CORNERS):
        raise FlowError(f"corners {sorted(per_corner)} timed, {sorted(CORNERS)} expected")
    setup = min((paths[0] for paths in per_corner.values()), key=lambda path: path[0])
    hold = min((paths[1] for paths in per_corner.values()), key=lambda path: path[0])
    return setup, hold


def run_tool(command, env, folder, log, what):
    try:
        done = subprocess.run(command, env=env, cwd=folder, capture_output=True, text=True, timeout=TIMING_SECONDS)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not on the path") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{what} ran over {TIMING_SECONDS} s") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "[ERROR" in done.stdout or "Error:" in done.stdout + done.stderr:
        raise FlowError(f"{what} failed:{quoted(done.stdout + done.stderr)}")
    return done.stdout


def join_top(folder):
    sys.path.insert(0, str(FLOW))
    import join

    try:
        text = join.join(TOP_RTL.read_text(), TOP, [read(run.final_netlist) for run in RUNS])
    except join.JoinError as error:
        raise FlowError(f"joining the routed netlists: {error}") from None
    top = folder / f"{TOP}_final.v"
    top.write_text(text)
    return top


def time_corner(corner, folder, top):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
    liberty_name, rc = CORNERS[corner]
    liberty = kit / "libs.ref" / "sky130_fd_sc_hd" / "lib" / liberty_name
    rules = kit / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{rc}.calibre"
    for path in (liberty, rules):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    spefs = []
    for run in RUNS:
        spef = folder / f"{run.design}_{corner}.spef"
        env = dict(os.environ, FLOW_ODB=str(run.final_odb), FLOW_RC_RULES=str(rules), FLOW_SPEF=str(spef))
        command = ["openroad", "-no_splash", "-threads", "1", "-exit", str(EXTRACT_SCRIPT)]
        run_tool(command, env, folder, f"extract_{run.design}_{corner}.log", f"extraction of {run.design} at {corner}")
        if not spef.is_file() or spef.stat().st_size == 0:
            raise FlowError(f"extraction of {run.design} at {corner} wrote no spef")
        spefs += [run.instance, str(spef)]

    env = dict(
        os.environ,
        FLOW_LIBERTY=str(liberty),
        FLOW_NETLISTS=" ".join([str(run.final_netlist) for run in RUNS] + [str(top)]),
        FLOW_TOP=TOP,
        FLOW_SPEFS=" ".join(spefs),
    )
    command = ["sta", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)]
    text = run_tool(command, env, folder, f"timing_{corner}.log", f"timing at {corner}")
    return corner_slack(text), crossing_slack(text)


def check_fresh(run):
    built = run.final_odb.stat().st_mtime
    for source in run.sources:
        if source.stat().st_mtime > built:
            raise FlowError(f"{os.path.relpath(source, ROOT)} is newer than the routed {run.design}; run make flow")


def main():
    try:
        drc = {}
        for run in RUNS:
            drc[run.design] = drc_violations(read(run.drc_report), read(run.route_log))
            if not run.final_odb.is_file():
                raise FlowError(f"{run.final_odb} is missing; run make flow")
            check_fresh(run)
        where = os.environ.get("SIGNOFF_DIR")
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(where) if where else Path(scratch)
            top = join_top(folder)
            timed = {corner: time_corner(corner, folder, top) for corner in CORNERS}
        per_corner = {corner: slacks for corner, (slacks, _) in timed.items()}
        setup, hold = worst(per_corner)
        crossing_setup, crossing_hold = worst_crossing({corner: paths for corner, (_, paths) in timed.items()})
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for design, count in drc.items():
        print(f"drc_violations_{design} = {count}")
    print(f"drc_violations = {sum(drc.values())}")
    for corner, (corner_setup, corner_hold) in per_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"crossing_setup_slack_ns = {crossing_setup[0]:.4f}")
    print(f"crossing_hold_slack_ns = {crossing_hold[0]:.4f}")
    print(f"worst crossing setup path: {crossing_setup[1]} to {crossing_setup[2]}", file=sys.stderr)
    print(f"worst crossing hold path: {crossing_hold[1]} to {crossing_hold[2]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
