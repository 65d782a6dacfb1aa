# ----------------------------------------------------------------------------
# flowreport.py  slack, violations and area from the ORFS reports
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

CORNERS = ("slow", "fast")

# report_checks -format end, one row an endpoint
ENDPOINT = re.compile(r"^(\S+)\s+\((\S+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+\((MET|VIOLATED)\)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
CORNER = re.compile(r"^Corner: (\S+)$")
FURNITURE = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")

# a slack that disagrees with its own columns by more than this is garbled
ROUNDING_NS = 2e-4


class FlowReportError(Exception):
    pass


# ============================================================================
# Slack at each corner
# ============================================================================

def corner_slacks(text):
    """{corner: {"setup": ns, "hold": ns}}, the worst endpoint of every group."""
    slacks, corner, check = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FURNITURE.match(line):
            continue

        if match := CORNER.match(line):
            corner, check = match.group(1), None
            if corner in slacks:
                raise FlowReportError(f"corner {corner} is reported twice (line {number})")
            slacks[corner] = {}
            continue

        if match := GROUP.match(line):
            if corner is None:
                raise FlowReportError(f"a path group comes before any corner (line {number})")
            check = "setup" if match.group(1).startswith("max") else "hold"
            continue

        match = ENDPOINT.match(line)
        if not match or check is None:
            raise FlowReportError(f"cannot read line {number}: {line!r}")
        required, actual, slack = (float(match.group(index)) for index in (3, 4, 5))
        expected = required - actual if check == "setup" else actual - required
        if abs(expected - slack) > ROUNDING_NS:
            raise FlowReportError(f"slack {slack} does not follow from {required} and {actual} (line {number})")
        if (match.group(6) == "MET") != (slack >= 0):
            raise FlowReportError(f"slack {slack} is marked {match.group(6)} (line {number})")
        kept = slacks[corner].get(check)
        slacks[corner][check] = slack if kept is None else min(kept, slack)
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Worst setup and hold slack over the corners, each of which must be there."""
    for corner in corners:
        for check in ("setup", "hold"):
            if check not in slacks.get(corner, {}):
                raise FlowReportError(f"no {check} slack at the {corner} corner")
    setup = min(slacks[corner]["setup"] for corner in corners)
    hold = min(slacks[corner]["hold"] for corner in corners)
    return setup, hold


# ============================================================================
# Metrics
# ============================================================================

def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"cannot read {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key, kind=float):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"no number for {key}")
    if kind is int and value != int(value):
        raise FlowReportError(f"{key} = {value} is not a count")
    return kind(value)


def route_violations(metrics):
    count = metric(metrics, "detailedroute__route__drc_errors", int)
    if count < 0:
        raise FlowReportError(f"negative violation count {count}")
    return count


def design_size(metrics):
    return {
        "core_area_um2": metric(metrics, "finish__design__core__area"),
        "cell_area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
        "cell_count":    metric(metrics, "finish__design__instance__count__stdcell", int),
    }


# ============================================================================
# Whole run
# ============================================================================

def figures(reports_dir, logs_dir, corners=CORNERS):
    """Every figure of the flow bench from one finished run."""
    corner_report = Path(reports_dir) / "6_finish_corners.rpt"
    if not corner_report.is_file():
        raise FlowReportError(f"missing {corner_report}")
    slacks = corner_slacks(corner_report.read_text(errors="replace"))
    setup, hold = worst_slacks(slacks, corners)

    # the per-corner worst must be the flow's own merged worst
    finish = read_metrics(Path(logs_dir) / "6_report.json")
    for check, value in (("setup", setup), ("hold", hold)):
        merged = metric(finish, f"finish__timing__{check}__ws")
        if abs(merged - value) > 1e-3:
            raise FlowReportError(f"worst {check} slack {value} ns differs from the metrics' {merged} ns")

    result = {
        "route_violations": route_violations(read_metrics(Path(logs_dir) / "5_2_route.json")),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }
    for corner in corners:
        result[f"setup_slack_{corner}_ns"] = slacks[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner]["hold"]
    result.update(design_size(finish))
    return result
