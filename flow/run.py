#!/usr/bin/env python3
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 15
CHECK_MINUTES = 5
OUTPUT_FOLDERS = ("logs", "objects", "reports", "results", "check")


class FlowError(Exception):
    pass


# report readers

def read_settings(text, names):
    """Values of the flow variables that `make print-NAME` wrote, as strings."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if not colon or name not in names:
            continue
        if name in found:
            raise FlowError(f"flow variable {name} printed twice")
        found[name] = value.strip()
    for name in names:
        if not found.get(name):
            raise FlowError(f"flow variable {name} is not set")
    return found


def read_slack(path):
    """Worst setup and hold slack (ns) from a report of report_worst_slack -max and -min."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no timing report {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unread line {line!r}")
        side, text = match.groups()
        if side in found:
            raise FlowError(f"{path}:{number}: second {side} slack")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}:{number}: slack {text!r} is no number") from None
        # INF is what OpenSTA prints where no path is constrained
        if not math.isfinite(value):
            raise FlowError(f"{path}:{number}: slack {text} has no timed path")
        found[side] = value
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"{path}: no {side} slack")
    return found["max"], found["min"]


def count_drc(path):
    """Violations in a report of the detailed router's checker; the router leaves it empty when clean."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no DRC report {path}")
    violations = 0
    boxes = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            violations += 1
        elif line[0].isspace() and violations:
            if line.strip().startswith("bbox = "):
                boxes += 1
        else:
            raise FlowError(f"{path}:{number}: unread line {line!r}")
    if boxes != violations:
        raise FlowError(f"{path}: {violations} violations with {boxes} boxes")
    return violations


def count_antenna(path):
    """Nets that break the antenna rule, from the log of check_antennas."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no antenna log {path}")
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", path.read_text(), re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"{path}: {len(counts)} antenna summaries, expected one")
    return int(counts[0])


def first_error(path):
    """The first line that OpenROAD, OpenSTA or the flow's make marked as an error in a log, or None."""
    path = Path(path)
    if not path.is_file():
        return None
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("Error:") or line.startswith("[ERROR "):
            return line.strip()
    return None


def worst_slack(slack):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    if not slack:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slack.values()), min(hold for _, hold in slack.values())


# steps

def run(command, log, cwd, env, minutes):
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from None
        try:
            code = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            # the flow's make leaves its tools running unless the whole group goes
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran out of its {minutes} minutes, see {log}") from None
    if code != 0:
        error = first_error(log)
        cause = f" ({error})" if error else ""
        raise FlowError(f"{command[0]} exited with {code}{cause}, see {log}")


def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    env = dict(os.environ)
    # an enclosing make passes its jobs and variables on to the flow's own make
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    # yosys-abc can hang under a long TMPDIR
    env["TMPDIR"] = "/tmp"
    env["NUM_CORES"] = os.environ.get("NUM_CORES") or "2"
    return env


def main():
    start = time.monotonic()
    env = environment()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in OUTPUT_FOLDERS:
        shutil.rmtree(run_dir / name, ignore_errors=True)
    check_dir = run_dir / "check"
    check_dir.mkdir()

    make = ["make", "--no-print-directory", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run_dir}", f"NUM_CORES={env['NUM_CORES']}"]
    run(make, run_dir / "flow.log", run_dir, env, FLOW_MINUTES)

    names = ["RESULTS_DIR", "SDC_FILE"] + [f"{corner.upper()}_{kind}" for corner in CORNERS
                                           for kind in ("LIB_FILES", "RCX_RULES")]
    run(make + [f"print-{name}" for name in names], check_dir / "settings.txt", run_dir, env, CHECK_MINUTES)
    settings = read_settings((check_dir / "settings.txt").read_text(), names)
    final = Path(settings["RESULTS_DIR"]) / "6_final.odb"
    if not final.is_file():
        raise FlowError(f"the flow wrote no {final}")

    openroad = ["openroad", "-no_init", "-no_splash", "-threads", env["NUM_CORES"], "-exit"]
    slack = {}
    failed = []
    for corner in CORNERS:
        report = check_dir / f"timing_{corner}.rpt"
        step = dict(env, DAC8_CTRL_ODB=str(final), DAC8_CTRL_SDC=settings["SDC_FILE"],
                    DAC8_CTRL_LIB=settings[f"{corner.upper()}_LIB_FILES"],
                    DAC8_CTRL_RCX=settings[f"{corner.upper()}_RCX_RULES"],
                    DAC8_CTRL_SPEF=str(check_dir / f"6_final_{corner}.spef"), DAC8_CTRL_REPORT=str(report))
        # a failed corner does not stop the other, to name the untimed ports of both in one run
        try:
            run(openroad + [str(FLOW / "timing.tcl")], check_dir / f"timing_{corner}.log", check_dir, step,
                CHECK_MINUTES)
        except FlowError as error:
            failed.append(f"{corner} corner: {error}")
            continue
        slack[corner] = read_slack(report)
    if failed:
        raise FlowError("; ".join(failed))

    drc_report = check_dir / "drc.rpt"
    layout_log = check_dir / "layout.log"
    step = dict(env, DAC8_CTRL_ODB=str(final), DAC8_CTRL_DRC_REPORT=str(drc_report),
                DAC8_CTRL_ANTENNA_REPORT=str(check_dir / "antenna.rpt"))
    run(openroad + [str(FLOW / "layout.tcl")], layout_log, check_dir, step, CHECK_MINUTES)
    drc = count_drc(drc_report)
    antenna = count_antenna(layout_log)

    for corner, (setup, hold) in slack.items():
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", file=sys.stderr)
    print(f"routed design: {drc} DRC violations, {antenna} antenna nets; "
          f"{time.monotonic() - start:.0f} s in {run_dir}", file=sys.stderr)
    setup, hold = worst_slack(slack)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
