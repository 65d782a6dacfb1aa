# ----------------------------------------------------------------------------
# test_flow_report.py  parsing of the ORFS reports of the flow bench
# ----------------------------------------------------------------------------

import json

import pytest

from gotrim.flowreport import FlowReportError, corner_slacks, figures, route_violations, worst_slacks

HEADER = """
                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
"""


def group(check, name, slack, required=50.0):
    actual = required - slack if check == "setup" else required + slack
    title = "max_delay/setup" if check == "setup" else "min_delay/hold"
    verdict = "MET" if slack >= 0 else "VIOLATED"
    row = f"decision$_DFFE_NN0P_/D (sky130_fd_sc_hd__dfrtn_1)   {required:.4f}   {actual:.4f}   {slack:.4f} ({verdict})"
    return f"{title} group {name}\n{HEADER}{row}\n\n"


def corner(name, setup, hold):
    """One corner as corner_slack.tcl writes it, with a worse clk group than asynchronous."""
    return (f"\nCorner: {name}\n"
            + group("setup", "asynchronous", setup + 5) + group("setup", "clk", setup)
            + group("hold", "asynchronous", hold + 1) + group("hold", "clk", hold))


def write_run(folder, report, setup_ws, hold_ws, violations=0):
    reports, logs = folder / "reports", folder / "logs"
    reports.mkdir()
    logs.mkdir()
    if report is not None:
        (reports / "6_finish_corners.rpt").write_text(report)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws,
        "finish__design__core__area": 3415.78, "finish__design__instance__area__stdcell": 1038.5,
        "finish__design__instance__count__stdcell": 123}))
    return reports, logs


# ============================================================================
# Worst corner
# ============================================================================

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_each_check_in_either_order(order):
    values = {"slow": (27.9236, 0.8985), "fast": (39.6467, 0.0919)}
    text = "".join(corner(name, *values[name]) for name in order)
    slacks = corner_slacks(text)
    assert slacks["slow"] == {"setup": 27.9236, "hold": 0.8985}
    assert slacks["fast"] == {"setup": 39.6467, "hold": 0.0919}
    assert worst_slacks(slacks) == (27.9236, 0.0919)


def test_negative_slack_is_kept():
    slacks = corner_slacks(corner("slow", -1.25, 0.3) + corner("fast", 2.0, -0.04))
    assert worst_slacks(slacks) == (-1.25, -0.04)


def test_missing_corner_fails():
    with pytest.raises(FlowReportError, match="fast"):
        worst_slacks(corner_slacks(corner("slow", 27.9, 0.9)))


def test_corner_without_hold_fails():
    text = "\nCorner: slow\n" + group("setup", "clk", 27.9) + corner("fast", 39.6, 0.09)
    with pytest.raises(FlowReportError, match="hold slack at the slow"):
        worst_slacks(corner_slacks(text))


# ============================================================================
# Garbled reports
# ============================================================================

def test_unknown_line_fails():
    text = corner("slow", 27.9, 0.9) + "No paths found.\n" + corner("fast", 39.6, 0.09)
    with pytest.raises(FlowReportError, match="cannot read"):
        corner_slacks(text)


def test_cut_row_fails():
    text = corner("slow", 27.9, 0.9).replace("   0.9000 (MET)", "")
    with pytest.raises(FlowReportError, match="cannot read"):
        corner_slacks(text)


def test_slack_against_its_columns_fails():
    text = corner("slow", 27.9, 0.9).replace("27.9000 (MET)", "72.9000 (MET)")
    with pytest.raises(FlowReportError, match="does not follow"):
        corner_slacks(text)


def test_group_before_corner_fails():
    with pytest.raises(FlowReportError, match="before any corner"):
        corner_slacks(group("setup", "clk", 1.0))


# ============================================================================
# Violations and whole run
# ============================================================================

def test_violation_count():
    assert route_violations({"detailedroute__route__drc_errors": 3}) == 3
    assert route_violations({"detailedroute__route__drc_errors": 0}) == 0


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": None},
                                     {"detailedroute__route__drc_errors": "0"},
                                     {"detailedroute__route__drc_errors": 1.5}])
def test_unread_violation_count_fails(metrics):
    with pytest.raises(FlowReportError):
        route_violations(metrics)


def test_whole_run(tmp_path):
    report = corner("slow", 27.9236, 0.8985) + corner("fast", 39.6467, 0.0919)
    found = figures(*write_run(tmp_path, report, 27.9236, 0.0919, violations=2))
    assert found["route_violations"] == 2
    assert found["setup_slack_ns"] == 27.9236
    assert found["hold_slack_ns"] == 0.0919
    assert found["hold_slack_slow_ns"] == 0.8985
    assert found["cell_count"] == 123


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        figures(*write_run(tmp_path, None, 27.9236, 0.0919))


def test_missing_metrics_fails(tmp_path):
    reports, logs = write_run(tmp_path, corner("slow", 27.9, 0.9) + corner("fast", 39.6, 0.09), 27.9, 0.09)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(FlowReportError, match="missing"):
        figures(reports, logs)


def test_disagreeing_metrics_fail(tmp_path):
    report = corner("slow", 27.9236, 0.8985) + corner("fast", 39.6467, 0.0919)
    with pytest.raises(FlowReportError, match="differs"):
        figures(*write_run(tmp_path, report, 27.9236, 0.5))
