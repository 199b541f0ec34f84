#!/usr/bin/env python3
"""Flow bench: rx_logic through the kit's OpenROAD flow, with the worst slacks over the slow and
fast corners and the routing violations read from the flow's own reports."""
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("sky130hd") / "rx_logic" / "base"
ANTENNA = re.compile(r"\[(?:INFO|WARNING) ANT-000[12]\] Found (\d+) (net|pin) violations")


class FlowError(Exception):
    pass


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{name} is not a number: {value!r}")
    return float(value)


def slacks(report):
    """Worst setup and hold slack in ns from the final report's metrics."""
    try:
        metrics = json.loads(report.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{report}: {error}") from error
    found = {}
    for kind in ("setup", "hold"):
        key = f"finish__timing__{kind}__ws"
        if key not in metrics:
            raise FlowError(f"{report.name} has no {key}")
        found[kind] = number(metrics[key], key)
    return found["setup"], found["hold"]


def route_violations(route_json, route_log):
    """Detailed-route violations left at the end of routing, and the antenna violations of nets and
    pins that the last antenna check of the routing step found."""
    try:
        metrics = json.loads(route_json.read_text())
        text = route_log.read_text()
    except (OSError, ValueError) as error:
        raise FlowError(str(error)) from error
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{route_json.name} has no {key}")
    drc = int(number(metrics[key], key))
    antenna = {}
    for count, kind in ANTENNA.findall(text):
        antenna[kind] = int(count)
    if set(antenna) != {"net", "pin"}:
        raise FlowError(f"{route_log.name} has no antenna check of nets and pins")
    return drc + antenna["net"] + antenna["pin"]


def run_flow(work):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.monotonic()
    log = work / "flow.log"
    with log.open("w") as output:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=output, stderr=subprocess.STDOUT)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))
    cpu = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
    return cpu, time.monotonic() - began


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    cpu, wall = run_flow(work)
    logs = work / "logs" / DESIGN
    setup, hold = slacks(logs / "6_report.json")
    violations = route_violations(logs / "5_2_route.json", logs / "5_2_route.log")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
