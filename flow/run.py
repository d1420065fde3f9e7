"""Test logic flow and timing."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
WORK = ROOT / "build" / "flow"

# Corners and their clk_div8 periods in ns
CORNERS = {"slow": 4.0, "fast": 3.0}

SLACK = re.compile(r"^(setup|hold)_slack_ns = (\S+)$")
DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"


class FlowError(RuntimeError):
    pass


def read_slacks(text):
    """(setup, hold) worst slacks in ns from the log of timing.tcl."""
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"{kind} slack is printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable {kind} slack: {value}") from None

        # An unconstrained design reports a slack of about 1e30
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise FlowError(f"{kind} slack {value} is not a timed path")
        found[kind] = slack
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no {kind} slack in the timing log")
    return found["setup"], found["hold"]


def worst_slack(text):
    """The worse of the setup and hold slacks in ns.

    Any warning fails the corner, because a pattern in the SDC that matches
    nothing only warns and leaves its path timed without the exception.
    """
    for line in text.splitlines():
        if line.startswith(("[WARNING", "[ERROR")):
            raise FlowError(f"the timing run reported: {line}")
    return min(read_slacks(text))


def read_violations(metrics):
    """Routing DRC violations plus nets that break the antenna rule."""
    total = 0
    for key in (DRC_KEY, ANTENNA_KEY):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics have no count {key} (read {value!r})")
        total += value
    return total


def run(command, log, environment=None):
    """Run a command in the work folder with its output in log."""
    with open(log, "w") as file:
        result = subprocess.run(command, cwd=WORK, stdout=file, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def flow_home():
    setting = os.environ.get("FLOW_HOME", "")
    folder = Path(setting)
    if not folder.is_absolute() or not (folder / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under FLOW_HOME '{setting}'")
    return folder


def make(*targets, log):
    makefile = flow_home() / "Makefile"
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *targets]
    run(command, log)
    return log.read_text()


def flow_variable(text, name):
    match = re.search(rf"^{name}: (\S+)$", text, re.MULTILINE)
    if not match:
        raise FlowError(f"ORFS did not print {name}")
    return Path(match.group(1))


def changed_files(folder, stamp):
    return [path for path in folder.rglob("*") if path.lstat().st_mtime > stamp.stat().st_mtime]


def main():
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set")
    flow_home()

    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    stamp = WORK / "started"
    stamp.touch()

    # Run the stock flow to the final report
    print(f"running the flow, log in {WORK / 'flow.log'}", flush=True)
    make("finish", log=WORK / "flow.log")

    # Check that the flow wrote nothing into the kit's own tree
    written = changed_files(flow_home(), stamp)
    if written:
        raise FlowError(f"the flow wrote into {flow_home()}: {written[0]}")

    # Find the results and the corner libraries
    names = ["RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = make(*(f"print-{name}" for name in names), log=WORK / "variables.log")
    results = flow_variable(printed, "RESULTS_DIR")
    logs = flow_variable(printed, "LOG_DIR")

    # Count what the detailed router left
    metrics = json.loads((logs / "5_2_route.json").read_text())
    violations = read_violations(metrics)
    print(f"routing DRC {metrics[DRC_KEY]}, antenna nets {metrics[ANTENNA_KEY]}", flush=True)

    # Time the routed design one corner at a time
    slacks = {}
    for corner, period in CORNERS.items():
        log = WORK / f"timing_{corner}.log"
        print(f"timing the {corner} corner at {period} ns, log in {log}", flush=True)
        environment = dict(
            os.environ,
            FLOW_LIB=str(flow_variable(printed, f"{corner.upper()}_LIB_FILES")),
            FLOW_ODB=str(results / "6_final.odb"),
            FLOW_SPEF=str(results / "6_final.spef"),
            FLOW_SDC=str(SDC),
            FLOW_PERIOD=str(period),
        )
        run(["openroad", "-exit", "-no_init", "-no_splash", str(TIMING)], log, environment)
        slacks[corner] = worst_slack(log.read_text())

    # Violations are the router's DRC count plus the nets that break the antenna rule
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
