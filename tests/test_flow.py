import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# known answers

def test_slack_of_one_corner():
    assert flow.read_slack(CASES / "flow_slack_slow.rpt") == (12.9435, 0.6462)


def test_slack_lines_in_either_order_and_negative():
    assert flow.read_slack(CASES / "flow_slack_min_first.rpt") == (3.5, -0.031)


def test_clean_drc_report_is_empty():
    assert flow.count_drc(CASES / "flow_drc_clean.rpt") == 0


def test_drc_violations_are_counted():
    assert flow.count_drc(CASES / "flow_drc_three.rpt") == 3


def test_antenna_nets():
    assert flow.count_antenna(CASES / "flow_antenna_clean.log") == 0
    assert flow.count_antenna(CASES / "flow_antenna_two.log") == 2


def test_settings():
    text = (CASES / "flow_settings.txt").read_text()
    found = flow.read_settings(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert found["RESULTS_DIR"] == "/tmp/flow/results/sky130hd/dac8_ctrl/base"
    assert found["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib")


# worst of unequal values, in both orders

@pytest.mark.parametrize("corners", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_over_corners(corners):
    slack = {corner: flow.read_slack(CASES / f"flow_slack_{corner}.rpt") for corner in corners}
    assert flow.worst_slack(slack) == (12.9435, 0.2417)


# missing or garbled reports

@pytest.mark.parametrize("name", ["unconstrained", "no_min", "twice", "garbled", "extra_line"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / f"flow_slack_{name}.rpt")


@pytest.mark.parametrize("name", ["garbled", "no_box"])
def test_bad_drc_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.count_drc(CASES / f"flow_drc_{name}.rpt")


@pytest.mark.parametrize("name", ["missing", "twice"])
def test_bad_antenna_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.count_antenna(CASES / f"flow_antenna_{name}.log")


@pytest.mark.parametrize("reader", [flow.read_slack, flow.count_drc, flow.count_antenna])
def test_missing_report_fails(reader, tmp_path):
    with pytest.raises(flow.FlowError):
        reader(tmp_path / "absent.rpt")


def test_empty_or_missing_setting_fails():
    text = (CASES / "flow_settings.txt").read_text()
    for name in ("FAST_LIB_FILES", "SDC_FILE"):
        with pytest.raises(flow.FlowError):
            flow.read_settings(text, ["RESULTS_DIR", name])


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})
