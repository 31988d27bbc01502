#!/usr/bin/env python3
"""Flow bench: the test logic and the decimator through the kit's stock OpenROAD flow, routed and timed at the slow and fast corners."""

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

# design, its configuration; run one after the other
DESIGNS = [("bist", "flow/config.mk"), ("decimator", "flow/decimator/config.mk")]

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
AREA = "finish__design__instance__area"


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


def run(design, config, flow_home):
    """One design through the flow; its counts by name, its two slacks and its area."""
    work = WORK / design
    work.mkdir(parents=True)
    # Yosys's abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / config}",
               f"WORK_HOME={work}", f"SEIRO_ROOT={ROOT}", f"NUM_CORES={CORES}", "finish"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    with open(work / "make.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"# {design}: {cpu:.0f} s of CPU, {wall:.0f} s wall, log in {work / 'make.log'}")
    if status != 0:
        fail(f"make stopped with status {status} on {design}; see {work / 'make.log'}")

    logs = work / "logs" / "ihp-sg13g2" / design / "base"
    reports = work / "reports" / "ihp-sg13g2" / design / "base"
    finish = metrics(logs / "6_report.json", FINISH_COUNTS + SLACKS + [AREA])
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
        print(f"# {design} {key}: {value:g}")
    print(f"# {design} 5_route_drc.rpt: {listed_drc} violations listed")
    for key in SLACKS:
        print(f"# {design} {key}: {finish[key]:.4f} ns")
    print(f"# {design} {AREA}: {finish[AREA]:.0f} um2")
    return counts, [finish[key] for key in SLACKS]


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

    violations = 0
    slacks = []
    for design, config in DESIGNS:
        counts, design_slacks = run(design, config, flow_home)
        violations += sum(int(value) for value in counts.values())
        slacks += design_slacks

    print(f"violations = {violations}")
    print(f"worst_slack_ns = {min(slacks):.4f}")


if __name__ == "__main__":
    main()
