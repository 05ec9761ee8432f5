# ============================================================================
# flow_report.py     Slack and violation counts from OpenROAD flow reports
# ============================================================================
import re
import sys
from pathlib import Path

from meas.waveform import MeasurementError

CORNERS = ("slow", "fast")
ELECTRICAL = ("max slew", "max fanout", "max cap")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error


def corner_slack(path):
    """{(corner, check): slack_ns} from the corner_slack.tcl report."""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise MeasurementError(f"{path} line {number}: expected 'corner setup|hold slack'")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: slack '{fields[2]}' is no number") from error
        if value != value or abs(value) == float("inf"):
            raise MeasurementError(f"{path} line {number}: slack is not finite")
        key = (fields[0], fields[1])
        if key in slack:
            raise MeasurementError(f"{path}: {fields[0]} {fields[1]} given twice")
        slack[key] = value
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise MeasurementError(f"{path} has no {check} slack at the {corner} corner")
    return slack


def worst_slack(slack, check):
    """Worst slack of one check over both corners, with the corner that sets it."""
    corner = min(CORNERS, key=lambda name: slack[(name, check)])
    return slack[(corner, check)], corner


def route_drc_count(path):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    text = read_text(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise MeasurementError(f"{path} is not empty but lists no violation type")
    return count


def antenna_count(path):
    """Net and pin violations of the last antenna check in the routing log."""
    text = read_text(path)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", text)
    if not nets or not pins:
        raise MeasurementError(f"{path} holds no antenna check")
    return int(nets[-1]) + int(pins[-1])


def klayout_drc_count(path):
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise MeasurementError(f"{path} holds '{text[:40]}', not a count")
    return int(text)


def electrical_count(path):
    """Slew, fanout and capacitance violations from the flow's final report."""
    text = read_text(path)
    total = 0
    for name in ELECTRICAL:
        found = re.findall(rf"^{name} violation count (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{path} gives {len(found)} '{name} violation count' lines, not one")
        total += int(found[0])
    return total


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    slack = corner_slack(reports / "6_corner_slack.rpt")
    setup, setup_corner = worst_slack(slack, "setup")
    hold, hold_corner = worst_slack(slack, "hold")
    parts = {
        "route_drc": route_drc_count(reports / "5_route_drc.rpt"),
        "antenna": antenna_count(logs / "5_2_route.log"),
        "klayout_drc": klayout_drc_count(reports / "6_drc_count.rpt"),
        "electrical": electrical_count(reports / "6_finish.rpt"),
    }
    lines = [f"setup_slack_{corner}_ns = {slack[(corner, 'setup')]:.4f}" for corner in CORNERS]
    lines += [f"hold_slack_{corner}_ns = {slack[(corner, 'hold')]:.4f}" for corner in CORNERS]
    lines += [f"setup_slack_ns = {setup:.4f}", f"hold_slack_ns = {hold:.4f}"]
    lines += [f"{name} = {count}" for name, count in parts.items()]
    lines += [f"violations = {sum(parts.values())}",
              f"worst setup slack at the {setup_corner} corner, worst hold slack at the {hold_corner} corner"]
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: flow_report.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        lines = figures(argv[1], argv[2])
    except MeasurementError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
