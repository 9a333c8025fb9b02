"""Search logic through the OpenROAD flow."""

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
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
STAGE_FOLDER = Path("sky130hd") / "zq_search" / "base"
CORNERS = ("slow", "fast")
THREADS = 2
UNTIMED_NS = 1e6


class FlowError(Exception):
    """A flow step that failed or a report that cannot be read."""


def parse_slack(text):
    """Worst setup and hold slack over the library corners, in ns."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(setup|hold)_slack_ns (\S+) (\S+)", line.strip())
        if not match:
            raise FlowError(f"unparsed slack line: {line}")
        kind, corner, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"slack is not a number: {line}") from None
        if number != number or abs(number) >= UNTIMED_NS:
            raise FlowError(f"slack is not finite, so no path was timed: {line}")
        if (kind, corner) in slack:
            raise FlowError(f"{kind} slack at {corner} printed twice")
        slack[kind, corner] = number

    missing = [f"{kind} at {corner}" for kind in ("setup", "hold") for corner in CORNERS
               if (kind, corner) not in slack]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    setup = min(slack["setup", corner] for corner in CORNERS)
    hold = min(slack["hold", corner] for corner in CORNERS)
    return setup, hold


def parse_route_violations(text):
    """Violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError("route metrics hold no violation count")
    return value


def parse_drc_count(text):
    """Violations counted by the KLayout DRC."""
    if not re.fullmatch(r"\d+", text.strip()):
        raise FlowError(f"DRC count is not a number: {text.strip()[:40]!r}")
    return int(text.strip())


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def make(work, log, *arguments):
    """Run one make call of the stock flow, logging to log."""
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *arguments]
    print(f"running make {' '.join(arguments)} (log {log.name})", flush=True)
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(arguments)} failed with exit {result.returncode}, see {log}")


def run(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # Start from an empty folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the flow, its DRC and the slack report
    start = time.monotonic()
    make(work, work / "flow.log", "finish", "drc")
    make(work, work / "slack.log", "run", f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=7_slack")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {wall:.0f} s of wall time and {usage.ru_utime + usage.ru_stime:.0f} s of CPU time")

    # Read the reports
    reports = work / "reports" / STAGE_FOLDER
    logs = work / "logs" / STAGE_FOLDER
    setup, hold = parse_slack(read_report(reports / "7_slack.rpt"))
    routed = parse_route_violations(read_report(logs / "5_2_route.json"))
    drc = parse_drc_count(read_report(reports / "6_drc_count.rpt"))
    print(f"router violations {routed}, KLayout DRC violations {drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {routed + drc}")


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    try:
        run(work)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
