#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
RESULTS = os.path.join(WORK, "results", "sky130hd", "vco_ctrl", "base")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "vco_ctrl", "base")
LOGS = os.path.join(WORK, "logs", "sky130hd", "vco_ctrl", "base")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
SLACK_TCL = os.path.join(ROOT, "flow", "slack.tcl")


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def route_log_violations(text):
    """The count after the last iteration of detailed routing."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("no DRT-0199 line in the routing log")
    return int(counts[-1])


def drc_report_violations(text):
    """Markers in the router's DRC report; an empty report is a clean route."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if re.match(r"\s*violation type:", line):
            count += 1
        elif not re.match(r"\s*(srcs:|bbox\s*=|comment:)", line):
            raise FlowError(f"line not understood in the DRC report: {line.strip()[:80]}")
    return count


def worst_slack(text, check):
    """The slack that report_worst_slack -max or -min printed, in ns."""
    lines = re.findall(rf"^worst slack {check} (\S+)\s*$", text, flags=re.M)
    if len(lines) != 1:
        raise FlowError(f"expected one 'worst slack {check}' line, found {len(lines)}")
    try:
        value = float(lines[0])
    except ValueError:
        raise FlowError(f"worst slack {check} is not a number: {lines[0]}")
    if value != value or abs(value) > 1e6:
        raise FlowError(f"worst slack {check} is not a finite figure: {lines[0]}")
    return value


def corner_liberty(config_text, corner):
    """The one Liberty file that config.mk gives a corner, under the kit's folder."""
    match = re.search(rf"^export {corner.upper()}_LIB_FILES\s*=\s*(.+)$", config_text, flags=re.M)
    if match is None:
        raise FlowError(f"config.mk names no {corner.upper()}_LIB_FILES")
    files = match.group(1).split()
    if len(files) != 1:
        raise FlowError(f"{corner.upper()}_LIB_FILES holds {len(files)} files, not one")
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    path = files[0].replace("$(LIBERTY)", folder)
    if not os.path.isfile(path):
        raise FlowError(f"no Liberty file {path}")
    return path


def run(command, log_path, **kwargs):
    try:
        with open(log_path, "w") as log:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT, **kwargs).returncode
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error.strerror}")
    if status != 0:
        raise FlowError(f"{' '.join(command[:3])} failed with status {status}, see {log_path}")


def slack(liberty, check, log_path):
    environment = dict(os.environ, LIBERTY=liberty, CHECK=check, SDC=SDC,
                       NETLIST=os.path.join(RESULTS, "6_final.v"), SPEF=os.path.join(RESULTS, "6_final.spef"))
    for path in (environment["NETLIST"], environment["SPEF"]):
        if not os.path.isfile(path):
            raise FlowError(f"the flow left no {path}")
    run(["sta", "-no_init", "-no_splash", "-exit", SLACK_TCL], log_path, env=environment)
    return worst_slack(read(log_path), check)


def main():
    parser = argparse.ArgumentParser(description="routes vco_ctrl with the stock flow and times it at one corner each")
    parser.add_argument("--reuse", action="store_true", help="read the last flow run's results instead of running it")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or WORK
    os.makedirs(folder, exist_ok=True)

    try:
        config = read(CONFIG)
        slow = corner_liberty(config, "slow")
        fast = corner_liberty(config, "fast")

        if not arguments.reuse:
            started = time.monotonic()
            run(["make", "-C", "flow", "all"], os.path.join(folder, "flow.log"))
            used = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"flow run took {time.monotonic() - started:.0f} s of wall time "
                  f"and {used.ru_utime + used.ru_stime:.0f} s of cpu time")

        from_log = route_log_violations(read(os.path.join(LOGS, "5_2_route.log")))
        from_report = drc_report_violations(read(os.path.join(REPORTS, "5_route_drc.rpt")))
        if from_log != from_report:
            raise FlowError(f"routing log counts {from_log} violations, its DRC report {from_report}")

        setup = slack(slow, "max", os.path.join(folder, "sta_slow.log"))
        hold = slack(fast, "min", os.path.join(folder, "sta_fast.log"))
    except FlowError as error:
        sys.exit(f"flow: {error}")

    print(f"route_violations = {from_log}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
