"""Flow bench"""

import json
import os
import re
import subprocess
import sys
import time

from bench_cpu import cpu_seconds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "sieslice_logic"
PLATFORM = "asap7"
# flow/run.sh's exit when the floorplan's slack is too low to route
STOPPED = 3


def say(text):
    print(text, flush=True)


class ReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path} is missing")
    with open(path) as f:
        return f.read()


def corner_slacks(text):
    """Worst setup (max) and hold (min) slack of each corner, in ps."""
    slacks, corner = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("corner "):
            corner = line.split()[1]
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if match:
            if corner is None:
                raise ReportError(f"corners report line {number}: a slack before any corner")
            try:
                slacks[(corner, match.group(1))] = float(match.group(2))
            except ValueError:
                raise ReportError(f"corners report line {number}: unreadable slack '{match.group(2)}'")
            continue
        raise ReportError(f"corners report line {number}: unparsed '{line}'")
    for corner in ("slow", "fast"):
        for kind in ("max", "min"):
            if (corner, kind) not in slacks:
                raise ReportError(f"corners report: no {kind} slack at the {corner} corner")
    return slacks


def drc_count(text):
    """Violations in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t", "  ")) and "violation" not in line:
            raise ReportError(f"route DRC report: unparsed '{line.strip()}'")
    return count


def floorplan_slack(work):
    """The floorplan report's worst setup slack over both corners, in ps."""
    path = os.path.join(work, "reports", PLATFORM, DESIGN, "base", "2_floorplan_final.rpt")
    found = re.findall(r"^worst slack max (\S+)$", read(path), re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"floorplan report: {len(found)} worst setup slacks, not one")
    try:
        return float(found[0])
    except ValueError:
        raise ReportError(f"floorplan report: unreadable slack '{found[0]}'")


def metric(metrics, key, where):
    if key not in metrics:
        raise ReportError(f"{where}: no metric {key}")
    return metrics[key]


def figures(work):
    """The flow bench's figures from the reports under an ORFS work folder."""
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    try:
        slacks = corner_slacks(read(os.path.join(reports, "6_corners.rpt")))
        drc = drc_count(read(os.path.join(reports, "5_route_drc.rpt")))
        route = json.loads(read(os.path.join(logs, "5_2_route.json")))
        finish = json.loads(read(os.path.join(logs, "6_report.json")))
    except json.JSONDecodeError as error:
        raise ReportError(f"a metrics file is not JSON: {error}")
    route_drc = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    antenna = metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
    slew = metric(finish, "finish__timing__drv__max_slew", "6_report.json")
    capacitance = metric(finish, "finish__timing__drv__max_cap", "6_report.json")
    fanout = metric(finish, "finish__timing__drv__max_fanout", "6_report.json")
    if drc != route_drc:
        raise ReportError(f"the route DRC report lists {drc} violations, its metric {route_drc}")

    # the flow's own worst slacks are the worst over both corners
    for kind, key, path in (("setup", "finish__timing__setup__ws", "max"), ("hold", "finish__timing__hold__ws", "min")):
        own = metric(finish, key, "6_report.json")
        worst = min(slacks[("slow", path)], slacks[("fast", path)])
        if abs(worst - own) > 0.5:
            raise ReportError(f"the flow's worst {kind} slack {own:.2f} ps is not the corners' worst {worst:.2f} ps")

    electrical = slew + capacitance + fanout
    return {
        "setup_slack_ns": slacks[("slow", "max")] / 1000,
        "hold_slack_ns": slacks[("fast", "min")] / 1000,
        "setup_slack_fast_ns": slacks[("fast", "max")] / 1000,
        "hold_slack_slow_ns": slacks[("slow", "min")] / 1000,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "slew_violations": slew,
        "capacitance_violations": capacitance,
        "fanout_violations": fanout,
        "electrical_violations": electrical,
        "violations": drc + antenna + electrical,
        "cells": metric(finish, "finish__design__instance__count__stdcell", "6_report.json"),
        "area_um2": metric(finish, "finish__design__instance__area__stdcell", "6_report.json"),
        "utilisation_pct": 100 * metric(finish, "finish__design__instance__utilization", "6_report.json"),
    }


def main():
    started = time.time()
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "bench", "flow"))
    work = os.path.join(out, "orfs")
    os.makedirs(out, exist_ok=True)
    if not os.environ.get("FLOW_HOME"):
        say("# FLOW_HOME is not set: the flow cannot run")
        return 1

    # run the flow
    env = dict(os.environ, SIESLICE_FLOW_WORK=work)
    say(f"# flow: ORFS on {DESIGN}, work in {work}")
    with open(os.path.join(out, "flow.log"), "w") as log:
        run = subprocess.run([os.path.join(ROOT, "flow", "run.sh")], cwd=ROOT, env=env,
                             stdout=log, stderr=subprocess.STDOUT)
    say(f"flow_s = {time.time() - started:.0f}")
    if run.returncode == STOPPED:
        # run.sh stopped after the floorplan: its slack is the only figure
        try:
            slack = floorplan_slack(work)
        except ReportError as error:
            say(f"# the flow stopped after its floorplan, and {error}")
            return 1
        say(f"# the flow stopped after its floorplan: worst setup slack {slack:.2f} ps over both corners "
            "with ideal clocks, too far below zero to route; no hold slack or violations are measured")
        say(f"setup_slack_ns = {slack / 1000:.4f}")
        say(f"cpu_s = {cpu_seconds():.0f}")
        say(f"bench_s = {time.time() - started:.0f}")
        return 0
    if run.returncode:
        say(f"# the flow failed (exit {run.returncode}): see {os.path.join(out, 'flow.log')}")
        return 1

    # read its reports
    try:
        found = figures(work)
    except ReportError as error:
        say(f"# a flow report cannot be read: {error}")
        return 1
    say(f"# slow corner: setup {found['setup_slack_ns'] * 1000:.2f} ps, hold {found['hold_slack_slow_ns'] * 1000:.2f} ps; "
        f"fast corner: setup {found['setup_slack_fast_ns'] * 1000:.2f} ps, hold {found['hold_slack_ns'] * 1000:.2f} ps")
    say(f"# violations: {found['drc_violations']} routing DRC, {found['antenna_violations']} antenna nets, "
        f"{found['slew_violations']} slew, {found['capacitance_violations']} capacitance, "
        f"{found['fanout_violations']} fanout")
    for name in ("setup_slack_ns", "hold_slack_ns", "setup_slack_fast_ns", "hold_slack_slow_ns"):
        say(f"{name} = {found[name]:.4f}")
    for name in ("drc_violations", "antenna_violations", "electrical_violations", "violations", "cells"):
        say(f"{name} = {found[name]}")
    say(f"area_um2 = {found['area_um2']:.1f}")
    say(f"utilisation_pct = {found['utilisation_pct']:.1f}")
    say(f"cpu_s = {cpu_seconds():.0f}")
    say(f"bench_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
