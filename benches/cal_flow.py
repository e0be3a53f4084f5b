import json
import os
import re
import subprocess
import sys
from pathlib import Path

PERIOD_NS = 390.625


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def read_figure(log, name):
    matches = re.findall(rf"^{name} = (-?[0-9.]+)\s*$", log.read_text(), re.MULTILINE)
    if len(matches) != 1:
        fail(f"{name} is missing or repeated in {log}")
    return float(matches[0])


# FLOW
work = Path(os.environ.get("SIGNOFF_DIR", "build")).resolve() / "flow"
flow_log = work.parent / "cal_flow.log"
with open(flow_log, "w") as log:
    status = subprocess.run(["flow/run.sh", str(work)], stdout=log, stderr=subprocess.STDOUT).returncode
if status != 0:
    sys.stderr.write("".join(flow_log.read_text().splitlines(keepends=True)[-30:]))
    fail(f"the flow stopped with status {status}" + (" (time-out)" if status == 124 else ""))

# ROUTING AND ANTENNA VIOLATIONS
logs = work / "logs/sky130hd/cal/base"
reports = work / "reports/sky130hd/cal/base"
try:
    metrics = json.loads((logs / "5_2_route.json").read_text())
    drc = int(metrics["detailedroute__route__drc_errors"])
    antenna = int(metrics["detailedroute__antenna__violating__nets"])
except (OSError, ValueError, KeyError) as error:
    fail(f"routing metrics unreadable: {error!r}")

# The report lists each violation under its own "violation type" line.
drc_report = reports / "5_route_drc.rpt"
if not drc_report.is_file():
    fail(f"{drc_report} is missing")
drc = max(drc, drc_report.read_text().count("violation type"))

# The last antenna check of the routing step closes its log.
route_log = logs / "5_2_route.log"
found = re.findall(r"ANT-0002\] Found (\d+) net violations", route_log.read_text()) if route_log.is_file() else []
if not found:
    fail(f"no antenna check in {route_log}")
antenna = max(antenna, int(found[-1]))

# SLACK
slack = {}
for corner in ("slow", "fast"):
    timing_log = work / f"timing_{corner}.log"
    if not timing_log.is_file():
        fail(f"{timing_log} is missing")
    if read_figure(timing_log, "unannotated") != 0:
        fail(f"loaded nets without parasitics at the {corner} corner")
    slack[corner] = (read_figure(timing_log, "setup_ns"), read_figure(timing_log, "hold_ns"))

    # OpenSTA reports an unconstrained design as a huge slack.
    if max(slack[corner]) > PERIOD_NS:
        fail(f"slack beyond the clock period at the {corner} corner: no path was timed")

print(f"violations = {drc + antenna}")
for corner in ("slow", "fast"):
    setup, hold = slack[corner]
    print(f"setup_{corner}_ns = {setup:.3f}")
    print(f"hold_{corner}_ns = {hold:.3f}")
