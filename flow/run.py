import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
STAGE = "sky130hd/sar_logic/base"

# no timed path leaves the timer's infinite slack, which must not pass
MAX_SLACK_NS = 1e6

SECTION = re.compile(r"^finish worst slack of corner (\S+)\s*$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FlowError(Exception):
    pass


def corner_slacks(text):
    slacks = {}
    corner = None
    for line in text.splitlines():
        section = SECTION.match(line)
        if section:
            corner = section.group(1)
            if corner in slacks:
                raise FlowError(f"corner {corner} is reported twice")
            slacks[corner] = {}
            continue
        if line.startswith("finish "):
            corner = None
        slack = SLACK.match(line)
        if not slack or corner is None:
            continue
        try:
            value = float(slack.group(2))
        except ValueError:
            raise FlowError(f"unreadable slack: {line.strip()}") from None
        if not math.isfinite(value) or abs(value) >= MAX_SLACK_NS:
            raise FlowError(f"no timed path at corner {corner}: {line.strip()}")
        slacks[corner][slack.group(1)] = value

    for corner, found in slacks.items():
        if set(found) != {"max", "min"}:
            raise FlowError(f"corner {corner} lacks a setup or hold slack")
    return slacks


def worst_slacks(text, corners=CORNERS):
    slacks = corner_slacks(text)
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    setup = min(slacks[corner]["max"] for corner in corners)
    hold = min(slacks[corner]["min"] for corner in corners)
    return setup, hold


def route_violations(text):
    try:
        metrics = json.loads(text)
    except ValueError:
        raise FlowError("route metrics are not JSON") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")

    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metric {key} is missing or not a count: {value!r}")
        total += value
    return total


def die_area(text):
    try:
        metrics = json.loads(text)
    except ValueError:
        raise FlowError("report metrics are not JSON") from None
    value = metrics.get("finish__design__die__area") if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise FlowError(f"die area missing or not an area: {value!r}")
    return float(value)


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")

    # a fresh run every time, so that no stale report is read
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    target = work / "logs" / STAGE / "6_report.log"
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        # one core, since the flow holds one of the sign-off's jobs
        "NUM_CORES=1",
        str(target),
    ]
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"flow failed with exit code {result.returncode}, log in {log}")


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def cpu_seconds():
    """User and system time of this process and of the children that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    work = work_folder()
    try:
        try:
            run_flow(work)
            setup, hold = worst_slacks(read_report(work / "reports" / STAGE / "6_finish.rpt"))
            violations = route_violations(read_report(work / "logs" / STAGE / "5_2_route.json"))
            area = die_area(read_report(work / "logs" / STAGE / "6_report.json"))
        except FlowError as error:
            sys.stderr.write(f"flow: {error}\n")
            return 1

        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
        print(f"route_violations = {violations}")
        print(f"die_area_um2 = {area:.1f}")
        return 0
    finally:
        # on stderr after the figures, as lepdithersar.runlog does
        sys.stdout.flush()
        print(f"command cpu time {cpu_seconds():.2f} s", file=sys.stderr, flush=True)


if __name__ == "__main__":
    sys.exit(main())
