import os

import pytest

import flow

REPORT = """violation type: Short
\tsrcs: net:_0303_ net:cc_code\\[2\\]
\tbbox = (33.2800, 90.8800) - (33.4200, 91.0300) on Layer met1
violation type: Metal Spacing
\tsrcs: net:cycle\\[3\\] net:net108
\tbbox = (111.4050, 83.7400) - (111.6950, 83.8800) on Layer met1
violation type: Short
\tsrcs: net:_0299_
\tbbox = (92.6200, 83.7400) - (92.7600, 83.8800) on Layer met2
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 209.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

SLOW = """[INFO RCX-0443] 811 nets finished
hold_slack_ns = 0.5874
recovery_slack_ns = 175.9510
removal_slack_ns = 178.3589
setup_slack_ns = 72.6790
"""


# router's drc
def test_violations_counted_from_report_and_log():
    assert flow.drc_violations(REPORT, ROUTE_LOG.format(last=3)) == 3


def test_empty_report_with_log_at_zero_is_clean():
    assert flow.drc_violations("", ROUTE_LOG.format(last=0)) == 0


def test_report_that_disagrees_with_log_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("", ROUTE_LOG.format(last=3))


def test_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("Short at met1\n", ROUTE_LOG.format(last=1))


# one corner
def test_corner_slack_takes_setup_and_hold():
    assert flow.corner_slack(SLOW) == (72.679, 0.5874)


@pytest.mark.parametrize("first, second", [(5.0, 3.0), (3.0, 5.0)])
def test_corner_slack_takes_worst_of_each_kind(first, second):
    text = f"setup_slack_ns = {first}\nrecovery_slack_ns = {second}\nhold_slack_ns = -0.2\nremoval_slack_ns = 0.1\n"
    assert flow.corner_slack(text) == (3.0, -0.2)


@pytest.mark.parametrize(
    "text",
    [
        "setup_slack_ns = 72.679\n",
        "hold_slack_ns = 0.5874\n",
        "setup_slack_ns = 72.679\nhold_slack_ns = abc\n",
        "setup_slack_ns = 72.679\nhold_slack_ns = nan\n",
        "setup_slack_ns = 72.679\nhold_slack_ns = 0.5\nwidth_slack_ns = 1.0\n",
        "setup_slack_ns = 72.679\nhold_slack_ns 0.5\n",
        "",
    ],
)
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text)


# over the corners
@pytest.mark.parametrize(
    "slow, fast",
    [((72.679, 0.5874), (76.82, -0.178)), ((76.82, -0.178), (72.679, 0.5874))],
)
def test_worst_over_corners_in_either_order(slow, fast):
    assert flow.worst({"slow": slow, "fast": fast}) == (72.679, -0.178)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({"slow": (72.679, 0.5874)})


# paths between the designs
CROSSING = """path aon hold 0.2958 aon/_093_/Q aon/_112_/D
path crossing hold {hold_first} ctrl/_1328_/Q aon/_118_/D
path crossing removal {hold_second} aon/_100_/Q ctrl/_1262_/RESET_B
path crossing setup 176.1109 aon/_101_/Q ctrl/_1302_/D
path crossing recovery 177.9351 aon/_100_/Q ctrl/_1262_/RESET_B
path ctrl setup 76.2156 cmp ctrl/_1331_/D
"""


def test_crossing_slack_takes_paths_between_designs():
    setup, hold = flow.crossing_slack(CROSSING.format(hold_first=0.4628, hold_second=178.6))
    assert setup == (176.1109, "aon/_101_/Q", "ctrl/_1302_/D")
    assert hold == (0.4628, "ctrl/_1328_/Q", "aon/_118_/D")


@pytest.mark.parametrize("first, second", [(0.4628, -1.5), (-1.5, 0.4628)])
def test_crossing_slack_takes_worst_in_either_order(first, second):
    _, hold = flow.crossing_slack(CROSSING.format(hold_first=first, hold_second=second))
    assert hold[0] == -1.5


@pytest.mark.parametrize(
    "text",
    [
        "path aon hold 0.2958 aon/_093_/Q aon/_112_/D\npath crossing setup 176.1 a/Q b/D\n",
        "path crossing setup 176.1 a/Q b/D\npath crossing hold abc a/Q b/D\n",
        "path crossing setup 176.1 a/Q b/D\npath crossing hold nan a/Q b/D\n",
        "path crossing setup 176.1 a/Q b/D\npath crossing hold 0.4 a/Q\n",
        "path crossing setup 176.1 a/Q b/D\npath crossing width 0.4 a/Q b/D\n",
        "",
    ],
)
def test_missing_or_garbled_crossing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.crossing_slack(text)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_crossing_over_corners_in_either_order(swap):
    slow = ((176.1, "a/Q", "b/D"), (0.9, "c/Q", "d/D"))
    fast = ((177.0, "e/Q", "f/D"), (0.3, "g/Q", "h/D"))
    per_corner = {"slow": fast, "fast": slow} if swap else {"slow": slow, "fast": fast}
    assert flow.worst_crossing(per_corner) == ((176.1, "a/Q", "b/D"), (0.3, "g/Q", "h/D"))


def test_missing_corner_of_crossings_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_crossing({"fast": ((177.0, "e/Q", "f/D"), (0.3, "g/Q", "h/D"))})


# the bench itself
def runs_in(folder):
    runs = []
    for instance, design in (("ctrl", "funcal_ctrl"), ("aon", "funcal_aon")):
        run = flow.Run(instance, design, folder / design, [])
        run.drc_report = folder / f"{design}_drc.rpt"
        run.route_log = folder / f"{design}_route.log"
        run.final_odb = folder / f"{design}.odb"
        runs.append(run)
    return runs


def test_bench_without_reports_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "RUNS", runs_in(tmp_path))
    assert flow.main() != 0
    assert "drc_violations" not in capsys.readouterr().out


def test_bench_without_second_report_fails(tmp_path, monkeypatch, capsys):
    runs = runs_in(tmp_path)
    runs[0].drc_report.write_text("")
    runs[0].route_log.write_text(ROUTE_LOG.format(last=0))
    runs[0].final_odb.write_text("")
    monkeypatch.setattr(flow, "RUNS", runs)
    assert flow.main() != 0
    assert "drc_violations" not in capsys.readouterr().out


def test_bench_without_routed_design_fails(tmp_path, monkeypatch, capsys):
    runs = runs_in(tmp_path)
    for run in runs:
        run.drc_report.write_text("")
        run.route_log.write_text(ROUTE_LOG.format(last=0))
    monkeypatch.setattr(flow, "RUNS", runs)
    assert flow.main() != 0
    assert "_slack_ns" not in capsys.readouterr().out


def test_bench_with_stale_design_fails(tmp_path, monkeypatch):
    source = tmp_path / "config.mk"
    run = runs_in(tmp_path)[1]
    run.final_odb.write_text("")
    source.write_text("")
    os.utime(run.final_odb, (1000, 1000))
    run.sources = [source]
    with pytest.raises(flow.FlowError):
        flow.check_fresh(run)


def test_sources_hold_every_setting_of_both_runs():
    names = {source.relative_to(flow.ROOT).as_posix() for source in flow.SOURCES}
    assert {"rtl/funcal_ctrl.sv", "rtl/funcal_aon.sv", "flow/config.mk", "flow/config_aon.mk",
            "flow/constraint.sdc", "flow/constraint_aon.sdc"} <= names
    assert all(source.is_file() for source in flow.SOURCES)
