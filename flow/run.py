#!/usr/bin/env python3
"""Self-test logic through the stock flow"""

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

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "selftest.sdc"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "selftest"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTE_KEY = "detailedroute__route__drc_errors"

TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
read_spef {spef}
set sta_recovery_removal_checks_enabled 1
set_cmd_units -time ns
check_setup -verbose > {check_setup}
report_checks -path_delay max -fields {{slew cap}} -digits 4
report_checks -path_delay min -fields {{slew cap}} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def parse_worst_slack(text, side):
    """Worst slack in ns of one side (max for setup, min for hold) from report_worst_slack."""
    values = [value for found, value in SLACK_LINE.findall(text) if found == side]
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise FlowError(f"unreadable worst slack {side}: {values[0]!r}") from None
    # An unconstrained design reports a huge or infinite slack
    if not math.isfinite(slack) or abs(slack) > 1e3:
        raise FlowError(f"worst slack {side} is {values[0]}, no path was timed")
    return slack


def read_check_setup(path):
    """Lines of check_setup, empty when every path is constrained."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing check_setup report {path}")
    return [line for line in path.read_text().splitlines() if line.strip()]


def worst_slack(setup, hold):
    return min(setup, hold)


def read_route_violations(path):
    """Violations left after detailed routing, from the route step's metrics."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing route metrics {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics {path}: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"no {ROUTE_KEY} in {path}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_KEY} is {count!r} in {path}")
    return count


def run(command, log, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_flow(flow_home):
    # Start from a clean run, because the flow does not track its configuration
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / kind / PLATFORM / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    start = time.monotonic()
    run(command, WORK / "flow.log", WORK)
    return time.monotonic() - start


def time_corner(corner, flow_home):
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    liberty = flow_home / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    for path in (odb, spef, liberty, SDC):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    script = WORK / f"timing_{corner}.tcl"
    log = WORK / f"timing_{corner}.log"
    check_setup = WORK / f"check_setup_{corner}.rpt"
    check_setup.unlink(missing_ok=True)
    script.write_text(TIMING_TCL.format(liberty=liberty, odb=odb, sdc=SDC, spef=spef,
                                        early=DERATE_EARLY, late=DERATE_LATE,
                                        check_setup=check_setup))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log, WORK)

    # Fail on any warning, because a net that read_spef skips is timed without its wires
    text = log.read_text()
    messages = re.findall(r"^(?:\[(?:WARNING|ERROR)|Warning:|Error:).*$", text, re.MULTILINE)
    if messages:
        print("\n".join(messages), file=sys.stderr)
        raise FlowError(f"openroad warned at the {corner} corner, see {log}")
    problems = read_check_setup(check_setup)
    if problems:
        print("\n".join(problems), file=sys.stderr)
        raise FlowError(f"check_setup is not clean at the {corner} corner, see {check_setup}")
    return parse_worst_slack(text, "max"), parse_worst_slack(text, "min")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-flow", action="store_true", help="time the last routed design again")
    args = parser.parse_args()

    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        flow_home = Path(os.environ["FLOW_HOME"])
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no Makefile in FLOW_HOME ({flow_home})")
        for tool in ("make", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")

        # Run the flow
        if not args.no_flow:
            print(f"running the flow in {WORK.relative_to(ROOT)}", flush=True)
            seconds = run_flow(flow_home)
            print(f"flow finished in {seconds / 60:.1f} min", flush=True)

        # Read routing violations
        logs = WORK / "logs" / PLATFORM / DESIGN / "base"
        violations = read_route_violations(logs / "5_2_route.json")
        print(f"route_violations = {violations}", flush=True)

        # Time each corner alone
        for corner in CORNERS:
            print(f"timing the {corner} corner", flush=True)
            setup, hold = time_corner(corner, flow_home)
            print(f"setup_{corner}_ns = {setup:.4f}")
            print(f"hold_{corner}_ns = {hold:.4f}")
            print(f"slack_{corner}_ns = {worst_slack(setup, hold):.4f}", flush=True)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
