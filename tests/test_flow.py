import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# detailed router

def test_drc_count_from_router_report():
    assert flow.route_drc_count(case("flow_route_drc.rpt"), case("flow_route.log")) == 7


def test_clean_route_counts_zero():
    assert flow.route_drc_count(case("flow_route_drc_clean.rpt"), case("flow_route_clean.log")) == 0


def test_report_disagreeing_with_log_fails():
    with pytest.raises(ValueError):
        flow.route_drc_count(case("flow_route_drc.rpt"), case("flow_route_clean.log"))
    with pytest.raises(ValueError):
        flow.route_drc_count(case("flow_route_drc_clean.rpt"), case("flow_route.log"))


def test_router_log_without_total_fails():
    with pytest.raises(ValueError):
        flow.route_drc_count(case("flow_route_drc_clean.rpt"), case("flow_antennas_clean.log"))


# antennas

def test_antenna_counts():
    assert flow.antenna_count(case("flow_antennas_clean.log")) == 0
    assert flow.antenna_count(case("flow_antennas_violating.log")) == 2


def test_antenna_log_without_total_fails():
    with pytest.raises(ValueError):
        flow.antenna_count(case("flow_route.log"))


# slack

def test_fast_corner_slack():
    assert flow.worst_slacks(case("flow_sta_fast.rpt")) == (599.7605, 0.1238)
    assert flow.worst_slack(case("flow_sta_fast.rpt")) == 0.1238


def test_worse_side_is_picked_in_both_orders():
    assert flow.worst_slacks(case("flow_sta_setup_negative.rpt")) == (-1.25, 0.08)
    assert flow.worst_slacks(case("flow_sta_hold_negative.rpt")) == (0.08, -1.25)
    assert flow.worst_slack(case("flow_sta_setup_negative.rpt")) == -1.25
    assert flow.worst_slack(case("flow_sta_hold_negative.rpt")) == -1.25


@pytest.mark.parametrize("name", ["flow_sta_unconstrained.rpt", "flow_sta_truncated.rpt",
                                  "flow_route.log"])
def test_unreadable_slack_fails(name):
    with pytest.raises(ValueError):
        flow.worst_slack(case(name))


def test_repeated_slack_line_fails():
    with pytest.raises(ValueError):
        flow.worst_slack(case("flow_sta_fast.rpt") * 2)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        flow.read(tmp_path / "6_rubec_sta_slow.rpt")
