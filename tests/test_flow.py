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


# the bench itself
def test_bench_without_reports_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "DRC_REPORT", tmp_path / "5_route_drc.rpt")
    monkeypatch.setattr(flow, "ROUTE_LOG", tmp_path / "5_2_route.log")
    assert flow.main() != 0
    assert "drc_violations" not in capsys.readouterr().out


def test_bench_without_routed_design_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "5_route_drc.rpt").write_text("")
    (tmp_path / "5_2_route.log").write_text(ROUTE_LOG.format(last=0))
    monkeypatch.setattr(flow, "DRC_REPORT", tmp_path / "5_route_drc.rpt")
    monkeypatch.setattr(flow, "ROUTE_LOG", tmp_path / "5_2_route.log")
    monkeypatch.setattr(flow, "FINAL_ODB", tmp_path / "6_final.odb")
    assert flow.main() != 0
    assert "_slack_ns" not in capsys.readouterr().out
