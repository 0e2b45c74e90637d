"""Figures of the OpenROAD flow of posvid_logic, read from the reports of a routed run.

Run by signoff as a command bench from the project's root, in $SIGNOFF_DIR/flow (else build/flow/run,
or --work). The PD-release sweep is repeated on the routed netlist.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import logic_bench

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("sky130hd") / "posvid_logic" / "base"
CLOCK = "clk"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    """A report of the flow is missing, incomplete or garbled."""


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not finite")
    return value


def parse_period(sdc):
    """Period in ns of the clock on port clk, from an SDC as write_sdc leaves it."""
    periods = []
    for line in sdc.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != "create_clock":
            continue
        if f"{{{CLOCK}}}]" not in tokens and f"{CLOCK}]" not in tokens:
            continue
        if "-period" not in tokens or tokens.index("-period") + 1 >= len(tokens):
            raise ReportError(f"create_clock without a period: {line!r}")
        periods.append(number(tokens[tokens.index("-period") + 1], "clock period"))
    if len(periods) != 1:
        raise ReportError(f"{len(periods)} clocks on port {CLOCK}, expected one")
    if periods[0] <= 0:
        raise ReportError(f"clock period {periods[0]} ns")
    return periods[0]


def parse_derate(sdc):
    """Least on-chip derate in percent over early and late, cell and net delays.

    A set_timing_derate without -cell_delay or -net_delay sets both, and a later line overrides an
    earlier one. Derates on single objects or on checks only are refused, since they are not read."""
    factors = {}
    for line in sdc.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != "set_timing_derate":
            continue
        if any(token.startswith("[") for token in tokens):
            raise ReportError(f"derate on objects is not read: {line!r}")
        options = {token for token in tokens[1:] if token.startswith("-")}
        values = [token for token in tokens[1:] if not token.startswith("-")]
        if len(values) != 1:
            raise ReportError(f"derate line without exactly one factor: {line!r}")
        factor = number(values[0], "derate")
        ends = [end for end in ("early", "late") if f"-{end}" in options]
        if len(ends) != 1:
            raise ReportError(f"derate line without -early or -late: {line!r}")
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options]
        if not kinds:
            if "-cell_check" in options:
                raise ReportError(f"derate of checks alone is not read: {line!r}")
            kinds = ["cell_delay", "net_delay"]
        for kind in kinds:
            factors[(ends[0], kind)] = factor

    margins = []
    for end in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (end, kind) not in factors:
                raise ReportError(f"no {end} derate of {kind.replace('_', ' ')}s")
            factor = factors[(end, kind)]
            margins.append((1 - factor if end == "early" else factor - 1) * 100)
    return round(min(margins), 6)


def parse_corner_slack(text, period):
    """Worst slack in ns for each corner and check, from flow/report.tcl's report.

    A slack beyond one period means that nothing was timed, and is refused."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        tokens = line.split()
        if len(tokens) != 3 or tokens[0] not in CORNERS or tokens[1] not in CHECKS:
            raise ReportError(f"garbled slack line: {line!r}")
        key = (tokens[0], tokens[1])
        if key in slacks:
            raise ReportError(f"{tokens[0]} {tokens[1]} slack given twice")
        slack = number(tokens[2], f"{tokens[0]} {tokens[1]} slack")
        if abs(slack) > period:
            raise ReportError(f"{tokens[0]} {tokens[1]} slack {slack} ns is beyond a period: nothing timed")
        slacks[key] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)}")
    return slacks


def metric(metrics, key, whole=False):
    if key not in metrics:
        raise ReportError(f"metric {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"metric {key} = {value!r} is not a number")
    if whole and value != int(value):
        raise ReportError(f"metric {key} = {value!r} is not a whole number")
    return int(value) if whole else float(value)


def load_metrics(text, what):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{what} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{what} holds no metrics")
    return metrics


def parse_route_violations(metrics_text, drc_text):
    """Detailed-route violations left at the end: the router's metric, which must agree with the
    number of entries in its DRC report (empty when the route is clean)."""
    violations = metric(load_metrics(metrics_text, "route metrics"), "detailedroute__route__drc_errors",
                        whole=True)
    if violations < 0:
        raise ReportError(f"{violations} route violations")
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != violations:
        raise ReportError(f"route metric gives {violations} violations, its DRC report lists {listed}")
    return violations


def parse_finish(metrics_text):
    """Standard cells (taps included, fillers not), their area and the die area, in um2."""
    metrics = load_metrics(metrics_text, "finish metrics")
    return {
        "cells": metric(metrics, "finish__design__instance__count__stdcell", whole=True),
        "cell_area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
        "die_area_um2": metric(metrics, "finish__design__die__area"),
    }


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"report missing: {path}") from error


def figures(work):
    """Every figure of a finished run in work, in print order."""
    work = Path(work)
    results = work / "results" / DESIGN
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    sdc = read(results / "6_final.sdc")
    period = parse_period(sdc)
    slacks = parse_corner_slack(read(reports / "6_corner_slack.rpt"), period)
    found = [("period_ns", period), ("derate_pct", parse_derate(sdc))]
    for corner in CORNERS:
        for check in CHECKS:
            found.append((f"{check}_slack_{corner}_ns", slacks[(corner, check)]))
    found.append(("route_violations",
                  parse_route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))))
    found += parse_finish(read(logs / "6_report.json")).items()
    return found


def run_flow(work):
    """The whole flow into work, logged there; returns its wall time in s. The work folder must be
    new or empty, since ORFS would take results already there as done."""
    if work.exists() and any(work.iterdir()):
        raise ReportError(f"flow work folder {work} is not empty")
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        try:
            result = subprocess.run([str(FLOW_SCRIPT), str(work)], stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ReportError(f"flow/run.sh could not run: {error}") from error
    if result.returncode != 0:
        raise ReportError(f"the flow exited with {result.returncode}, see {work / 'flow.log'}")
    return time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    chosen = parser.add_mutually_exclusive_group()
    chosen.add_argument("--work", type=Path, help="run the flow in this new or empty folder")
    chosen.add_argument("--reports", type=Path, help="read a finished run in this folder, run nothing")
    arguments = parser.parse_args(argv)

    try:
        if arguments.reports:
            work = arguments.reports.resolve()
        else:
            base = os.environ.get("SIGNOFF_DIR")
            work = arguments.work or (Path(base) / "flow" if base else ROOT / "build" / "flow" / "run")
            work = work.resolve()
            seconds = run_flow(work)
            print(f"# flow/run.sh took {seconds:.0f} s in {work}")
        found = figures(work)

        results = work / "results" / DESIGN
        sweep = logic_bench.wake_sweep(work / "sweep", results / "6_final.v",
                                       {corner: results / f"6_final_{corner}.sdf" for corner in CORNERS})
    except (ReportError, logic_bench.BenchError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    logic_bench.describe_sweep(sweep, "routed")
    found.append(("sweep_misses", sum(result["misses"] for result in sweep.values())))
    found += logic_bench.sweep_figures(sweep)
    for name, value in found:
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
