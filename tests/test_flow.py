import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.py"
CASES = ROOT / "tests" / "cases"
SDC = ROOT / "flow" / "constraint.sdc"
REGISTER = ROOT / "build" / "dac8_ctrl.json"
CHECK = CASES / "flow_check_netlist.tcl"
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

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


def test_error_of_a_failed_step_is_quoted(tmp_path):
    log = CASES / "flow_timing_untimed.log"
    assert flow.first_error(log) == "Error: timing.tcl, 17 no timed max or min path from input load"
    with pytest.raises(flow.FlowError, match="no timed max or min path from input load"):
        flow.run(["sh", "-c", f"cat {log}; exit 1"], tmp_path / "step.log", tmp_path, dict(os.environ), 1)


# the timing check of the flow on the synthesised register, with Yosys' netlist in place of the
# routed layout. The SDC is read as after the clock tree, so at_mean_arrival hands back a register's
# clock pin as the reference of the port delays, as in the flow. Without a tree that pin's latency
# is only the clock port's driver

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    for tool in ("yosys", "sta"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on the PATH")
    if not REGISTER.is_file():
        pytest.fail(f"no {REGISTER}, which make all writes")
    path = tmp_path_factory.mktemp("flow") / "dac8_ctrl.v"
    done = subprocess.run(["yosys", "-q", "-p", f"read_json {REGISTER}; write_verilog -noattr {path}"],
                          env=dict(os.environ, TMPDIR="/tmp"), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


def edited_sdc(tmp_path, pattern, replacement, count):
    text, found = re.subn(pattern, replacement, SDC.read_text(), flags=re.MULTILINE)
    assert found == count, f"{SDC} holds {found} lines of {pattern!r}, not {count}"
    path = tmp_path / "constraint.sdc"
    path.write_text(text)
    return path


def check(netlist, sdc, corner):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY[corner]
    if not liberty.is_file():
        pytest.fail(f"no {liberty}")
    env = dict(os.environ, DAC8_CTRL_LIB=str(liberty), DAC8_CTRL_NETLIST=str(netlist), DAC8_CTRL_SDC=str(sdc))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CHECK)], cwd=sdc.parent, env=env,
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    return done.returncode, output, re.findall(r"^Error: \S+, \d+ (.*)$", output, re.MULTILINE)


@pytest.mark.parametrize("corner", LIBERTY)
def test_constraints_time_every_port(netlist, corner, tmp_path):
    sdc = tmp_path / "constraint.sdc"
    shutil.copy(SDC, sdc)
    code, output, errors = check(netlist, sdc, corner)
    assert (code, errors) == (0, []), output
    assert re.fullmatch(r"port delays from \S+/CLK on clk", output.splitlines()[-1]), output


@pytest.mark.parametrize("corner", LIBERTY)
def test_input_without_input_delay_fails(netlist, corner, tmp_path):
    sdc = edited_sdc(tmp_path, r"^set data_inputs \[all_inputs -no_clocks\]$",
                     "set data_inputs [get_ports {rst_n code[*] range pd}]", 1)
    code, output, errors = check(netlist, sdc, corner)
    assert code != 0, output
    assert errors == ["no timed max or min path from input load"], output


@pytest.mark.parametrize("corner", LIBERTY)
def test_output_without_output_delay_fails(netlist, corner, tmp_path):
    sdc = edited_sdc(tmp_path, r"^(set_output_delay .*) \[all_outputs\]$", r"\1 [get_ports {q[*]}]", 2)
    code, output, errors = check(netlist, sdc, corner)
    assert code != 0, output
    assert errors == ["no timed max or min path to output range_q"], output
