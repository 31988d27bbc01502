#!/usr/bin/env python3
"""Flow bench: the test logic through the kit's stock OpenROAD flow, routed and timed at the slow and fast corners."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CORES = 2

# violation counts of the finished design, from the flow's metrics
FINISH_COUNTS = [
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
]
ROUTE_COUNTS = [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
]
SLACKS = ["finish__timing__setup__ws", "finish__timing__hold__ws"]


def fail(message):
    sys.exit(f"flow: {message}")


def metrics(path, keys):
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    missing = [key for key in keys if key not in data]
    if missing:
        fail(f"{path.name} has no {', '.join(missing)}")
    return {key: float(data[key]) for key in keys}


def checked_violators(report):
    """VIOLATED lines in the final report's slew, capacitance and fanout section."""
    try:
        text = report.read_text()
    except OSError as error:
        fail(f"cannot read {report}: {error}")
    match = re.search(r"report_check_types -max_slew -max_cap -max_fanout -violators\n-+\n(.*?)\n={10,}", text, re.S)
    if match is None:
        fail(f"{report.name} has no slew, capacitance and fanout section")
    return match.group(1).count("VIOLATED")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # Yosys's abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"WORK_HOME={WORK}", f"SEIRO_ROOT={ROOT}", f"NUM_CORES={CORES}", "finish"]
    started = time.monotonic()
    with open(WORK / "make.log", "w") as log:
        status = subprocess.run(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flow: {usage.ru_utime + usage.ru_stime:.0f} s of CPU, {wall:.0f} s wall, log in {WORK / 'make.log'}")
    if status != 0:
        fail(f"make stopped with status {status}; see {WORK / 'make.log'}")

    logs = WORK / "logs" / "ihp-sg13g2" / "bist" / "base"
    reports = WORK / "reports" / "ihp-sg13g2" / "bist" / "base"
    finish = metrics(logs / "6_report.json", FINISH_COUNTS + SLACKS)
    route = metrics(logs / "5_2_route.json", ROUTE_COUNTS)

    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        fail(f"{drc_report} is missing")
    listed_drc = drc_report.read_text().count("violation type")
    violators = checked_violators(reports / "6_finish.rpt")

    # the route's DRC count is taken from its metric or its report, whichever is larger
    route["detailedroute__route__drc_errors"] = max(route["detailedroute__route__drc_errors"], listed_drc)
    counts = {**{key: finish[key] for key in FINISH_COUNTS}, **route, "6_finish.rpt VIOLATED": violators}
    for key, value in counts.items():
        print(f"# {key}: {value:g}")
    print(f"# 5_route_drc.rpt: {listed_drc} violations listed")
    for key in SLACKS:
        print(f"# {key}: {finish[key]:.4f} ns")

    print(f"violations = {sum(int(value) for value in counts.values())}")
    print(f"worst_slack_ns = {min(finish[key] for key in SLACKS):.4f}")


if __name__ == "__main__":
    main()
