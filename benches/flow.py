"""Routing DRC and slow and fast corner slack of the controller as `make flow` left it."""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "flow"
PART = Path("sky130hd") / "funcal_ctrl" / "base"
FINAL_ODB = RUN / "results" / PART / "6_final.odb"
DRC_REPORT = RUN / "reports" / PART / "5_route_drc.rpt"
ROUTE_LOG = RUN / "logs" / PART / "5_2_route.log"
TIMING_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
SOURCES = [ROOT / "rtl" / "funcal_ctrl.sv"] + [
    ROOT / "flow" / name for name in ("config.mk", "constraint.sdc", "post_cts.tcl", "padding.tcl")
]
TIMING_SECONDS = 300

# the flow's own repair corners, slow with maximum and fast with minimum wire rc
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}

SLACK = re.compile(r"^(\w+)_slack_ns = (\S+)$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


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
        try:
            slack = float(value)
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise FlowError(f"unreadable slack in {line!r}")
        if role in ("setup", "recovery") or role.endswith("_setup"):
            setup.append(slack)
        elif role in ("hold", "removal") or role.endswith("_hold"):
            hold.append(slack)
        else:
            raise FlowError(f"unknown kind of check in {line!r}")
    if not setup or not hold:
        raise FlowError("the timing run gave no setup or no hold slack")
    return min(setup), min(hold)


def worst(per_corner):
    if set(per_corner) != set(CORNERS):
        raise FlowError(f"corners {sorted(per_corner)} timed, {sorted(CORNERS)} expected")
    setup = min(slack[0] for slack in per_corner.values())
    hold = min(slack[1] for slack in per_corner.values())
    return setup, hold


def time_corner(corner, folder):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
    liberty, rc = CORNERS[corner]
    env = dict(
        os.environ,
        FLOW_ODB=str(FINAL_ODB),
        FLOW_LIBERTY=str(kit / "libs.ref" / "sky130_fd_sc_hd" / "lib" / liberty),
        FLOW_RC_RULES=str(kit / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{rc}.calibre"),
        FLOW_SPEF=str(folder / f"funcal_ctrl_{corner}.spef"),
    )
    for name in ("FLOW_LIBERTY", "FLOW_RC_RULES"):
        if not Path(env[name]).is_file():
            raise FlowError(f"{env[name]} is missing")
    command = ["openroad", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)]
    try:
        done = subprocess.run(command, env=env, cwd=folder, capture_output=True, text=True, timeout=TIMING_SECONDS)
    except FileNotFoundError:
        raise FlowError("openroad is not on the path") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at {corner} ran over {TIMING_SECONDS} s") from None
    (folder / f"timing_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "[ERROR" in done.stdout:
        raise FlowError(f"timing at {corner} failed:{quoted(done.stdout + done.stderr)}")
    return corner_slack(done.stdout)


def check_fresh():
    built = FINAL_ODB.stat().st_mtime
    for source in SOURCES:
        if source.stat().st_mtime > built:
            raise FlowError(f"{source.relative_to(ROOT)} is newer than the routed design; run make flow")


def main():
    try:
        drc = drc_violations(read(DRC_REPORT), read(ROUTE_LOG))
        if not FINAL_ODB.is_file():
            raise FlowError(f"{FINAL_ODB} is missing; run make flow")
        check_fresh()
        where = os.environ.get("SIGNOFF_DIR")
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(where) if where else Path(scratch)
            per_corner = {corner: time_corner(corner, folder) for corner in CORNERS}
        setup, hold = worst(per_corner)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"drc_violations = {drc}")
    for corner, (corner_setup, corner_hold) in per_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
