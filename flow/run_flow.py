#!/usr/bin/env python3
# ============================================================================
# run_flow.py  Gadroop logic through the stock OpenROAD flow
# ============================================================================

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import flow_report

FLOW    = Path(__file__).resolve().parent
ROOT    = FLOW.parent
THREADS = 2

# Setup is judged at the slow Liberty alone, hold at the fast one alone
CHECKS = {"max": ("SLOW_LIB_FILES", "setup_slow.rpt"), "min": ("FAST_LIB_FILES", "hold_fast.rpt")}


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-40:]))
    sys.exit(f"flow: {message}")


def flow_variables(make, names):
    """Values that the flow itself derives from the design's configuration."""
    done = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if done.returncode or missing:
        fail(f"the flow does not give {', '.join(missing) or 'its variables'}")
    return values


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    for tool in ("openroad", "yosys", "make"):
        if not shutil.which(tool):
            fail(f"{tool} is not on the path")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # Fresh work folder
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    make = ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"FLOW_HOME={flow_home}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    paths = flow_variables(make, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results, reports, logs = (Path(paths[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # Flow to the final stage
    flow_log = work / "flow.log"
    start = time.monotonic()
    with flow_log.open("w") as log:
        done = subprocess.run(make + ["finish"], stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if done.returncode:
        fail(f"the flow stopped (make exit {done.returncode}), see {flow_log}", flow_log)

    # Slack, one Liberty corner at a time
    figures = {}
    for check, (liberty, name) in CHECKS.items():
        report = work / name
        environment = dict(os.environ, FLOW_LIB=paths[liberty], FLOW_ODB=str(results / "6_final.odb"),
                           FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(FLOW / "constraint.sdc"),
                           FLOW_CHECK=check)
        with report.open("w") as out:
            done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "slack.tcl")],
                                  stdout=out, stderr=subprocess.STDOUT, env=environment)
        text = report.read_text()
        if done.returncode or "[ERROR" in text:
            fail(f"timing at {liberty} failed, see {report}", report)
        figures[check] = flow_report.worst_slack(text, check)

    # Routing and size
    try:
        violations = flow_report.route_violations((logs / "5_2_route.log").read_text(),
                                                  (reports / "5_route_drc.rpt").read_text())
        cells, area = flow_report.cell_usage((logs / "6_report.log").read_text())
    except OSError as error:
        fail(f"missing report: {error}")

    print(f"flow: {cells} cells, {area:.0f} um2 of cells, {seconds:.0f} s wall on {THREADS} threads")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {figures['max']:.4f}")
    print(f"hold_slack_ns = {figures['min']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except flow_report.ReportError as error:
        sys.exit(f"flow: unread report: {error}")
