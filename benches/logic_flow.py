#!/usr/bin/env python3
"""logic_flow: the control through the kit's OpenROAD flow; prints violations, setup and hold slack, and power."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORTS = "logs/ihp-sg13g2/mocza_ctrl/base"
CORNERS = ("slow", "fast")
# Routing faults from the router, antenna faults, and design-rule limits of the Liberty at the flow's corners.
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
              "detailedroute__antenna__violating__pins")
FINISH_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")


def count_violations(route, finish):
    """Sum of the routing, antenna and design-rule counts; a missing or non-integer count is an error."""
    total = 0
    for metrics, keys in ((route, ROUTE_KEYS), (finish, FINISH_KEYS)):
        for key in keys:
            value = metrics.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
                raise ValueError(f"the flow's metrics hold no count {key} (found {value!r})")
            total += int(value)
    return total


def read_slack(text):
    """Worst setup and hold slack in ns of one corner's timing log."""
    found = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise ValueError(f"expected one 'worst slack {kind}' line, found {len(values)}")
        try:
            found[kind] = float(values[0])
        except ValueError:
            raise ValueError(f"worst slack {kind} is not a number: {values[0]}") from None
        # An infinite slack means that no path was timed.
        if not math.isfinite(found[kind]):
            raise ValueError(f"worst slack {kind} is {values[0]}: no path was timed")
    return found["max"], found["min"]


def worst_slack(texts):
    """Worst setup and hold slack over the corners' timing logs, given as {corner: text}."""
    if set(texts) != set(CORNERS):
        raise ValueError(f"timing logs of {sorted(texts)}, expected {sorted(CORNERS)}")
    slacks = [read_slack(text) for text in texts.values()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def read_power(text):
    """Total power in W under each activity that power.tcl reports, as {activity: watts}."""
    power = {}
    for name, body in re.findall(r"^activity (\w+)\s*$(.*?)(?=^activity |\Z)", text, re.M | re.S):
        totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", body, re.M)
        if len(totals) != 1:
            raise ValueError(f"expected one power total under activity {name}, found {len(totals)}")
        power[name] = float(totals[0][3])
    if set(power) != {"vectorless", "every_net"}:
        raise ValueError(f"power reported under {sorted(power)}, expected every_net and vectorless")
    return power


def judge(run):
    """Figures of one finished run folder."""
    reports = run / REPORTS
    route = json.loads((reports / "5_2_route.json").read_text())
    finish = json.loads((reports / "6_report.json").read_text())
    setup, hold = worst_slack({corner: (run / f"sta_{corner}.log").read_text() for corner in CORNERS})
    power = read_power((run / "power.log").read_text())
    return {
        "violations": count_violations(route, finish),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "routed_power_uw": power["vectorless"] * 1e6,
        "routed_power_every_net_uw": power["every_net"] * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--reuse", action="store_true", help="read the run folder without running the flow again")
    args = parser.parse_args()
    run = Path(os.environ["SIGNOFF_DIR"], "flow") if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"

    if not args.reuse:
        done = subprocess.run([str(ROOT / "flow/run.sh"), str(run)], env=os.environ | {"NUM_CORES": "2"})
        if done.returncode:
            sys.exit(f"logic_flow: flow/run.sh failed with exit code {done.returncode}")
    try:
        figures = judge(run)
    except (OSError, ValueError) as error:
        sys.exit(f"logic_flow: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
