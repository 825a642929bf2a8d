#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.ngspice_text import NgspiceTextError, read_figures, read_text  # noqa: E402

SPREAD = ("read_window_log", "write_window_log")
WORST = ("read_slack_ns", "write_slack_ns", "start_slack_ns")
HELD = "write_held"
FIGURES = SPREAD + WORST + (HELD,)

SAMPLE_NAME = re.compile(r"_sample_(\d+)$")
STOP_LINE = re.compile(r"^doAnalyses: (.*)$")


class RecordError(Exception):
    pass


class SampleStopped(Exception):
    """ngspice gave up on the sample, so it printed no figures."""


# SAMPLE LOGS

def read_sample(path):
    """The figures that one column16_timing run printed in its ngspice log."""
    try:
        text = read_text(path)
        printed = read_figures(text, path)
        figures = {name: printed.number(name) for name in FIGURES if name in printed}
    except NgspiceTextError as error:
        raise RecordError(str(error)) from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        stops = [match.group(1).strip() for match in map(STOP_LINE.match, text.splitlines()) if match]
        if stops and not figures:
            raise SampleStopped(stops[0])
        raise RecordError(f"{path}: no {', '.join(missing)}")
    if figures[HELD] not in (0.0, 1.0):
        raise RecordError(f"{path}: {HELD} = {figures[HELD]} is neither 0 nor 1")
    return figures


def sample_number(path):
    match = SAMPLE_NAME.search(Path(path).stem)
    if not match:
        raise RecordError(f"{path}: not named CORNER_sample_N.log")
    return int(match.group(1))


def read_corner(folder, samples):
    """Sample numbers and an array of each figure, in sample order, and the samples that stopped."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such folder")
    logs = sorted(folder.glob("*.log"), key=sample_number)
    if len(logs) != samples:
        raise RecordError(f"{folder}: {len(logs)} sample logs, expected {samples}")
    numbers = [sample_number(log) for log in logs]
    if len(set(numbers)) != len(numbers):
        raise RecordError(f"{folder}: a sample number repeats")
    ran, rows, stopped = [], [], []
    for number, log in zip(numbers, logs):
        try:
            rows.append(read_sample(log))
            ran.append(number)
        except SampleStopped as stop:
            stopped.append((number, str(stop)))
    return ran, {name: np.array([row[name] for row in rows]) for name in FIGURES}, stopped


# STATISTICS

def summarise(numbers, values):
    if len(numbers) < 2:
        raise RecordError("a spread needs at least two samples")
    summary = {}
    for name in SPREAD:
        summary[name] = (float(np.mean(values[name])), float(np.std(values[name], ddof=1)))
    for name in WORST:
        index = int(np.argmin(values[name]))
        summary[name] = (float(values[name][index]), numbers[index])
    summary[HELD] = int(np.count_nonzero(values[HELD] == 1.0))
    return summary


# REPORT

def format_corner(corner, count, summary, stopped=()):
    lines = [f"{corner}, {count} samples"]
    for name in SPREAD:
        mean, sigma = summary[name]
        lines.append(f"  {name:<18} mean {mean:.5g}  sigma {sigma:.5g}")
    for name in WORST:
        value, number = summary[name]
        lines.append(f"  {name:<18} worst {value:.5g}  (sample {number})")
    lines.append(f"  {HELD:<18} {summary[HELD]} of {count} samples")
    lines.append(f"  {'stopped':<18} {len(stopped)} of {count} samples")
    for number, message in stopped:
        lines.append(f"    sample {number}: {message}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch records of column16_timing from its sample logs.")
    parser.add_argument("folders", nargs="+", help="one folder of CORNER_sample_N.log files for each corner")
    parser.add_argument("--samples", type=int, required=True, help="sample count expected at each corner")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        blocks = []
        stops = 0
        for folder in args.folders:
            numbers, values, stopped = read_corner(folder, args.samples)
            summary = summarise(numbers, values)
            blocks.append(format_corner(Path(folder).name, args.samples, summary, stopped))
            stops += len(stopped)
    except RecordError as error:
        print(f"timing_records: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text("\n\n".join(blocks) + "\n")
    print(f"timing_records: wrote {args.output}")

    # The records keep a stopped sample, and the run still fails on it.
    if stops:
        print(f"timing_records: {stops} samples stopped in ngspice, listed in {args.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
