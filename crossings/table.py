#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

FIGURES = {
    "column_read": ("read_errors", "t_read0_ns", "rbl_one_v", "rbl_cap_ff"),
    "column16_timing": ("read_slack_ns", "read_window_log", "write_slack_ns", "write_window_log",
                        "write_held", "start_slack_ns", "replica_idle_droop_mv"),
    "column64_access": ("t_access_ns", "t_access_zero_ns", "t_access_one_ns", "t_rwl_so_ns", "rbl_cap_ff"),
    "column64_margin": ("margin_one_mv", "margin_zero_mv", "trip_mv", "droop_mv", "window_ns",
                        "margin_one_60ns_mv"),
    "column64_unscrambled": ("margin_one_plain_mv", "margin_zero_plain_mv", "trip_mv"),
    "replica_capacitance": ("c_unit_ff", "c_half_ff", "c_full_ff"),
}

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def read_log(path, names):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Tabulate the crossing runs.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("runs", nargs="+", help="BENCH.POINT, as under build/crossings")
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args()

    lines = []
    missing = []
    for run in arguments.runs:
        bench = re.sub(r"_(mim|mos)$", "", run.split(".")[0])
        logs = sorted((arguments.folder / run / "spec").glob(f"{bench}/*/run.log"))
        if not logs:
            missing.append(f"{run}: no run log")
            continue

        # one run folder for each point that signoff ran
        for log in logs:
            figures = read_log(log, FIGURES[bench])
            words = [f"{name} = {figures[name]:.4g}" for name in FIGURES[bench] if name in figures]
            lines.append(f"{run} {log.parent.name}: " + ", ".join(words))
            absent = [name for name in FIGURES[bench] if name not in figures]
            if absent:
                missing.append(f"{run} {log.parent.name}: no {', '.join(absent)}")

        # rows that signoff judged at this point
        summary = arguments.folder / f"{run}.txt"
        if summary.exists():
            lines += ["  " + line for line in summary.read_text().splitlines() if line.startswith("row ")]

    lines += [f"missing: {item}" for item in missing]
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
