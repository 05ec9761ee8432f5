# ============================================================================
# test_flow_report.py  Slack and violation counts from flow reports
# ============================================================================
import pytest

from meas.flow_report import (antenna_count, corner_slack, electrical_count, figures,
                              klayout_drc_count, route_drc_count, worst_slack)
from meas.waveform import MeasurementError

SLACK = """# corner check slack_ns
slow   setup {slow_setup}
slow   hold  {slow_hold}
fast   setup {fast_setup}
fast   hold  {fast_hold}
"""

FINISH = """max slew violation count {slew}

max fanout violation count {fanout}

max cap violation count {cap}
setup violation count 7
"""

ROUTE_LOG = """[INFO ANT-0002] Found {first_nets} net violations.
[INFO ANT-0001] Found {first_pins} pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

DRC = """  violation type: Short
    srcs: net1 net2
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def slack_file(tmp_path, **values):
    return write(tmp_path, "6_corner_slack.rpt", SLACK.format(**values))


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def test_worst_slack_in_both_orders(tmp_path):
    slack = corner_slack(slack_file(tmp_path, slow_setup=8.5, slow_hold=0.6, fast_setup=17.0, fast_hold=0.09))
    assert worst_slack(slack, "setup") == (8.5, "slow")
    assert worst_slack(slack, "hold") == (0.09, "fast")

    slack = corner_slack(slack_file(tmp_path, slow_setup=17.0, slow_hold=0.09, fast_setup=8.5, fast_hold=0.6))
    assert worst_slack(slack, "setup") == (8.5, "fast")
    assert worst_slack(slack, "hold") == (0.09, "slow")


def test_negative_slack_is_the_worst(tmp_path):
    slack = corner_slack(slack_file(tmp_path, slow_setup=-0.2, slow_hold=0.3, fast_setup=0.2, fast_hold=-0.3))
    assert worst_slack(slack, "setup") == (-0.2, "slow")
    assert worst_slack(slack, "hold") == (-0.3, "fast")


@pytest.mark.parametrize("text", [
    "",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold abc\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold nan\n",
    "slow setup 1.0\nslow setup 2.0\nslow hold 1.0\nfast setup 1.0\nfast hold 1.0\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast recovery 1.0\n",
    "worst slack max 8.57\n",
])
def test_garbled_slack_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        corner_slack(write(tmp_path, "6_corner_slack.rpt", text))


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------
def test_route_drc_counts_entries(tmp_path):
    assert route_drc_count(write(tmp_path, "drc.rpt", "")) == 0
    assert route_drc_count(write(tmp_path, "drc.rpt", DRC * 3)) == 3
    with pytest.raises(MeasurementError):
        route_drc_count(write(tmp_path, "drc.rpt", "something else\n"))


def test_antenna_takes_the_last_check(tmp_path):
    log = ROUTE_LOG.format(first_nets=4, first_pins=5, nets=0, pins=0)
    assert antenna_count(write(tmp_path, "route.log", log)) == 0
    log = ROUTE_LOG.format(first_nets=0, first_pins=0, nets=2, pins=3)
    assert antenna_count(write(tmp_path, "route.log", log)) == 5
    with pytest.raises(MeasurementError):
        antenna_count(write(tmp_path, "route.log", "[INFO GRT-0012] Found 0 antenna violations.\n"))


def test_klayout_count(tmp_path):
    assert klayout_drc_count(write(tmp_path, "count.rpt", "0\n")) == 0
    assert klayout_drc_count(write(tmp_path, "count.rpt", "12\n")) == 12
    for text in ("", "DRC not supported on this platform\n", "-1\n"):
        with pytest.raises(MeasurementError):
            klayout_drc_count(write(tmp_path, "count.rpt", text))


def test_electrical_sums_three_counts(tmp_path):
    assert electrical_count(write(tmp_path, "6_finish.rpt", FINISH.format(slew=1, fanout=2, cap=4))) == 7
    with pytest.raises(MeasurementError):
        electrical_count(write(tmp_path, "6_finish.rpt", "max slew violation count 0\n"))
    with pytest.raises(MeasurementError):
        electrical_count(write(tmp_path, "6_finish.rpt", FINISH.format(slew=0, fanout=0, cap=0) * 2))


# ----------------------------------------------------------------------------
# Whole set
# ----------------------------------------------------------------------------
def flow_tree(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    slack_file(reports, slow_setup=8.5721, slow_hold=0.6363, fast_setup=9.5312, fast_hold=0.0934)
    write(reports, "5_route_drc.rpt", DRC * 2)
    write(logs, "5_2_route.log", ROUTE_LOG.format(first_nets=1, first_pins=1, nets=1, pins=0))
    write(reports, "6_drc_count.rpt", "3\n")
    write(reports, "6_finish.rpt", FINISH.format(slew=0, fanout=0, cap=1))
    return reports, logs


def test_figures(tmp_path):
    lines = figures(*flow_tree(tmp_path))
    assert "setup_slack_ns = 8.5721" in lines
    assert "hold_slack_ns = 0.0934" in lines
    assert "violations = 7" in lines
    assert "route_drc = 2" in lines


@pytest.mark.parametrize("missing", ["6_corner_slack.rpt", "5_route_drc.rpt", "6_drc_count.rpt",
                                     "6_finish.rpt"])
def test_missing_report_fails(tmp_path, missing):
    reports, logs = flow_tree(tmp_path)
    (reports / missing).unlink()
    with pytest.raises(MeasurementError):
        figures(reports, logs)


def test_missing_log_fails(tmp_path):
    reports, logs = flow_tree(tmp_path)
    (logs / "5_2_route.log").unlink()
    with pytest.raises(MeasurementError):
        figures(reports, logs)
