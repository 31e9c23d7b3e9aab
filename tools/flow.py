import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "elb_controller" / "base"
CORNERS = ("slow", "fast")
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

_SLACK = re.compile(r"^slack (setup|hold) (\w+) = (\S+)$")
_CELLS = re.compile(r"^cells = (\d+)$")


class FlowError(Exception):
    pass


def read_slack(text):
    """Worst setup and hold slack in ns over the corners, and the cell count."""
    found = {}
    cells = None
    for line in text.splitlines():
        line = line.strip()
        match = _SLACK.match(line)
        if match:
            kind, corner, value = match.groups()
            if corner not in CORNERS:
                raise FlowError(f"slack at unknown corner {corner!r}")
            if (kind, corner) in found:
                raise FlowError(f"{kind} slack at {corner} printed twice")
            try:
                slack = float(value)
            except ValueError:
                raise FlowError(f"{kind} slack at {corner} is {value!r}") from None
            # OpenSTA gives about 1e30 where nothing is timed.
            if not math.isfinite(slack) or abs(slack) > 1e6:
                raise FlowError(f"{kind} slack at {corner} is {value}, so no path was timed")
            found[kind, corner] = slack
        elif line.startswith("slack "):
            raise FlowError(f"unreadable line {line!r}")
        elif _CELLS.match(line):
            cells = int(_CELLS.match(line)[1])
    missing = [f"{kind} at {corner}" for kind in ("setup", "hold") for corner in CORNERS if (kind, corner) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    if not cells:
        raise FlowError("no cell count")
    setup = min(found["setup", corner] for corner in CORNERS)
    hold = min(found["hold", corner] for corner in CORNERS)
    return setup, hold, cells


def count_violations(text):
    """DRC markers and antenna violations that the detailed router's metrics record at its end."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as problem:
        raise FlowError(f"the router's metrics are not JSON ({problem})") from None
    total = 0
    for key in ROUTE_COUNTS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"the router's metrics have no count {key}")
        total += value
    return total


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def make(target, log, *settings):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *settings, target]
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    if status:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"make {target} stopped with status {status}, see {log}\n{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow on elb_controller, with its slack and violations.")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--keep", action="store_true", help="time and judge the last run without running the flow again")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if not args.keep:
            for folder in ("logs", "objects", "reports", "results"):
                shutil.rmtree(WORK / folder, ignore_errors=True)
            WORK.mkdir(parents=True, exist_ok=True)
            make("finish", WORK / "make.log", f"NUM_CORES={args.cores}")
        make("run", WORK / "slack.log", f"RUN_SCRIPT={SLACK_SCRIPT}")
        setup, hold, cells = read_slack(read_report(WORK / "slack.log"))
        violations = count_violations(read_report(WORK / "logs" / STAGE / "5_2_route.json"))
    except FlowError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    if not args.keep:
        print(f"elb_controller: {cells} cells, flow took {(time.monotonic() - start) / 60:.1f} min on {args.cores} cores")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
