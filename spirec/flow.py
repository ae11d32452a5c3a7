"""Flow bench: spirec_ctrl through the stock OpenROAD flow on sky130hd, slack and route violations."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
NETLIST = ROOT / "build" / "ctrl" / "spirec_ctrl_flow.v"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
THREADS = 2
TIMEOUT = 1800

# A slack this large means that no path was timed
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def parse_slack(text):
    """Worst slack in ns by (corner, check) from the report that flow/slack.tcl writes."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"unparsed slack line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise FlowError(f"unparsed slack: {line!r}") from error
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise FlowError(f"no timed path for {fields[0]} {fields[1]}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"{fields[0]} {fields[1]} reported twice")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError("slack report lacks " + ", ".join(missing))
    return slacks


def route_violations(log, drc_report):
    """Detailed route's DRC count and antenna net count after its last pass.

    The route log's last count must agree with the entries in the DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the route log holds no violation count")
    drc = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != drc:
        raise FlowError(f"the route log counts {drc} violations and the DRC report lists {listed}")
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not antennas:
        raise FlowError("the route log holds no antenna check")
    return drc, int(antennas[-1])


def run_flow(work):
    # The flow is incremental, so an old run folder would hand back an old netlist's results
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(os.environ, SPIREC_ROOT=str(ROOT),
                       SPIREC_SLACK_REPORT=str(work / "slack.rpt"))
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    with open(work / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"the flow ran over {TIMEOUT} s") from error
    if result.returncode != 0:
        lines = (work / "flow.log").read_text().splitlines()
        print("\n".join(lines[-40:]))
        raise FlowError(f"the flow stopped with status {result.returncode}")


def read(path):
    if not path.exists():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = folder / "orfs"
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not installed")
        if not NETLIST.exists():
            raise FlowError(f"{NETLIST} is missing: run make ctrl first")
        run_flow(work)
        slacks = parse_slack(read(work / "slack.rpt"))
        design = "sky130hd/spirec_ctrl/base"
        drc, antennas = route_violations(read(work / "logs" / design / "5_2_route.log"),
                                         read(work / "reports" / design / "5_route_drc.rpt"))
    except FlowError as error:
        print(f"flow: {error}")
        return 1

    print(f"detailed route: {drc} DRC violations, {antennas} nets with antenna violations")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{corner}_{check}_slack_ns = {slacks[(corner, check)]:.4f}")
    print(f"route_violations = {drc + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
