#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = "build/flow/results/ihp-sg13g2/scrambler/base"
REPORTS = "build/flow/reports/ihp-sg13g2/scrambler/base"
LOGS = "build/flow/logs/ihp-sg13g2/scrambler/base"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FIGURES = ("derate_pct", "derate_early_pct", "period_ns", "setup_slack_ns", "hold_slack_ns")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def router_violations(drc_report, route_metrics):
    """Markers in the detailed router's final report, which must agree with its own count."""
    markers = sum(1 for line in read(drc_report).splitlines() if VIOLATION.match(line))
    try:
        metrics = json.loads(read(route_metrics))
        counted = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise ReportError(f"{route_metrics}: no detailed-route violation count") from None
    if not isinstance(counted, int) or counted != markers:
        raise ReportError(f"{drc_report} holds {markers} markers against {counted!r} in {route_metrics}")
    return markers


def figures(text):
    """Each of FIGURES, once, from 'name = number' lines."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{name} is not a number: {match.group(2)}") from None
        if name in found or not math.isfinite(value):
            raise ReportError(f"{name} printed twice or not finite")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ReportError(f"no {', '.join(missing)} in the timing run")
    return found


def corner_timing(results, liberty, log):
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIBERTY=str(liberty))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "slack.tcl")],
                         env=environment, capture_output=True, text=True, timeout=600)
    Path(log).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ReportError(f"openroad stopped at {liberty.name}, see {log}")
    return figures(run.stdout)


def main():
    parser = argparse.ArgumentParser(description="Router violations and slack of the routed scrambler.")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--logs", default=os.environ.get("SIGNOFF_DIR", "build"))
    args = parser.parse_args()
    root = Path(args.root)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    try:
        lines = [f"router_violations = {router_violations(root / REPORTS / '5_route_drc.rpt', root / LOGS / '5_2_route.json')}"]
        timing = {}
        for corner, liberty in CORNERS.items():
            if not (kit / liberty).is_file():
                raise ReportError(f"{kit / liberty} is missing")
            timing[corner] = corner_timing(root / RESULTS, kit / liberty, Path(args.logs) / f"flow_slack_{corner}.log")
        slow, fast = timing["slow"], timing["fast"]
        for name in ("derate_pct", "derate_early_pct", "period_ns"):
            if slow[name] != fast[name]:
                raise ReportError(f"{name} differs between the corners")
        if slow["derate_pct"] != slow["derate_early_pct"]:
            raise ReportError("early and late derates differ")
        lines += [f"derate_pct = {slow['derate_pct']:g}", f"period_ns = {slow['period_ns']:g}"]
        for corner in CORNERS:
            lines += [f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}",
                      f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}"]
    except ReportError as error:
        print(f"report: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
