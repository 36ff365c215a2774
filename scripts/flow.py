#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
STAGE = Path("ihp-sg13g2") / "sequencer" / "base"


def fail(message):
    sys.exit(f"flow: {message}")


def make(work, log, *targets):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", *targets]
    # drop an outer make's variables, because they would pass on to the flow's own make
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        fail(f"make {' '.join(targets) or 'all'} exited with {result.returncode} ({log})\n{tail}")


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text(errors="replace")


def route_violations(reports, logs):
    text = read(reports / "5_route_drc.rpt")
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        fail("unread route DRC report")
    recorded = json.loads(read(logs / "5_2_route.json")).get("detailedroute__route__drc_errors")
    if recorded != count:
        fail(f"route DRC report lists {count} violations, the router's metrics {recorded}")
    return count


def timing(reports, logs):
    log = read(logs / "7_flow_sta.log")
    for driver in ("unannotated", "partially unannotated"):
        if not re.search(rf"^Found 0 {driver} drivers\.$", log, re.MULTILINE):
            fail(f"routed parasitics incomplete ({driver} drivers)")

    slack = {"setup": {}, "hold": {}}
    derate = {}
    period = None
    for line in read(reports / "7_flow_sta.rpt").splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] in slack and len(fields) == 3:
            slack[fields[0]][fields[1]] = float(fields[2])
        elif fields[0] == "period" and len(fields) == 2:
            period = float(fields[1])
        elif fields[0] in ("late", "early") and len(fields) == 6:
            derate[fields[0]] = (float(fields[2]), float(fields[3]))
        else:
            fail(f"unread STA line: {line}")

    for check, values in slack.items():
        if sorted(values) != ["fast", "slow"]:
            fail(f"{check} slack for {sorted(values)}, expected fast and slow")
    if period is None or sorted(derate) != ["early", "late"]:
        fail("period or derate missing from the STA report")
    if min(delay for pair in derate.values() for delay in pair) <= 0:
        fail(f"derate path without delay: {derate}")

    # late and early derate, in percent of the delay without it
    late = (derate["late"][0] / derate["late"][1] - 1) * 100
    early = (1 - derate["early"][0] / derate["early"][1]) * 100
    return {
        "setup_slack_ns": min(slack["setup"].values()),
        "hold_slack_ns": min(slack["hold"].values()),
        "derate_pct": min(late, early),
        "period_ns": period,
    }


def main():
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "flow").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    make(work, work / "make.log")
    make(work, work / "sta.log", "run", f"RUN_SCRIPT={STA_SCRIPT}", "RUN_LOG_NAME_STEM=7_flow_sta")

    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    violations = route_violations(reports, logs)
    figures = timing(reports, logs)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    # the timer keeps arrivals in single precision, about 1e-4 % of a 5 ns arrival, so the derate is printed to 0.01 %
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    print(f"period_ns = {figures['period_ns']:.4f}")


if __name__ == "__main__":
    main()
