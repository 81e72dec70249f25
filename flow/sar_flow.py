#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sar_flow.py   SAR logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
WORK     = ROOT / "build" / "flow"
CONFIG   = ROOT / "flow" / "config.mk"
STA      = ROOT / "flow" / "sar_sta.tcl"
PLATFORM = "sky130hd"
DESIGN   = "sar_logic"
VARIANT  = "base"
CORNERS  = ("slow", "fast")

# One thread keeps placement and routing repeatable.
CORES    = 1

NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def parse_slack(text):
    """Slack of each corner from the timing session's figure lines, in ns."""
    slack = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        match = re.fullmatch(rf"figure (\w+) ({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"unparsed figure: {line.strip()}")
        slack[match.group(1)] = float(match.group(2))

    names = [f"{check}_slack_{corner}_ns" for check in ("setup", "hold") for corner in CORNERS]
    missing = [name for name in names if name not in slack]
    if missing:
        raise FlowError("missing slack: " + ", ".join(missing))
    return slack


def parse_power_uw(text):
    """Total power of an OpenSTA power report, in uW."""
    for line in text.splitlines():
        if line.startswith("Total"):
            match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%",
                                 line.strip())
            if not match:
                raise FlowError(f"unparsed power: {line.strip()}")
            return float(match.group(4)) * 1e6
    raise FlowError("no total in the power report")


def route_violations(metrics):
    """Routing DRC errors and antenna nets of the detailed-route metrics."""
    total = 0
    for name in ROUTE_METRICS:
        if name not in metrics:
            raise FlowError(f"missing metric {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"unparsed metric {name} = {value!r}")
        total += value
    return total


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(command, log, env):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def required(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def main():
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    flow_home = Path(os.environ["FLOW_HOME"])
    reports = Path(os.environ.get("SIGNOFF_DIR", WORK / "sta"))

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    reports.mkdir(parents=True, exist_ok=True)
    results = WORK / "results" / PLATFORM / DESIGN / VARIANT
    logs = WORK / "logs" / PLATFORM / DESIGN / VARIANT

    env = dict(os.environ, NOOCEL_ROOT=str(ROOT), SAR_FLOW_RESULTS=str(results),
               SAR_FLOW_REPORTS=str(reports))
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         f"NUM_CORES={CORES}"], WORK / "flow.log", env)
    required(results / "6_final.odb")
    required(results / "6_final.spef")
    violations = route_violations(json.loads(required(logs / "5_2_route.json").read_text()))

    for stale in ("check_setup.rpt", "power.rpt"):
        (reports / stale).unlink(missing_ok=True)
    output = run(["openroad", "-no_init", "-exit", str(STA)], reports / "sta.log", env)
    slack = parse_slack(output)
    gaps = required(reports / "check_setup.rpt").read_text().strip()
    if gaps:
        raise FlowError("constraint gaps: " + gaps.splitlines()[0])
    power = parse_power_uw(required(reports / "power.rpt").read_text())

    for name, value in slack.items():
        print(f"{name} = {value:.4f}")
    print(f"setup_slack_ns = {min(slack[f'setup_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[f'hold_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")
    print(f"power_uw = {power:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        sys.exit(1)
