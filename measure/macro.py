#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.ngspice_text import NgspiceTextError, read_rusage, read_table, read_text  # noqa: E402

BITS = 16
RESET_WORD = 0xFFFF
SAMPLE_LEAD = 0.02     # share of the period before each rising edge
HIGH = 0.8             # share of vdd that a 1 must exceed
LOW = 0.2              # share of vdd that a 0 must stay under
CLOCK_LEVEL_SLACK = 0.1
OPERATIONS = ("idle", "write", "read")

IGNORED_IC = re.compile(r"(?m)^Warning : IC on non-existent node - (\S+), ignored")


class MeasureError(Exception):
    pass


# CASE FILE

def load_case(path):
    try:
        with open(path) as stream:
            case = json.load(stream)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON: {error}") from None
    cycles = case.get("cycles") if isinstance(case, dict) else None
    if not isinstance(cycles, list) or not cycles:
        raise MeasureError(f"{path}: no list of cycles")
    for number, cycle in enumerate(cycles):
        check_cycle(path, number, cycle)
    return case


def check_cycle(path, number, cycle):
    where = f"{path}: cycle {number}"
    if not isinstance(cycle, dict) or cycle.get("operation") not in OPERATIONS:
        raise MeasureError(f"{where}: operation is not one of {', '.join(OPERATIONS)}")
    if cycle["operation"] == "idle":
        return
    address, data = cycle.get("address"), cycle.get("data")
    if not isinstance(address, int) or isinstance(address, bool) or not 0 <= address < 16:
        raise MeasureError(f"{where}: address {address!r} is not 0 to 15")
    if not isinstance(data, int) or isinstance(data, bool) or not 0 <= data <= 0xFFFF:
        raise MeasureError(f"{where}: data {data!r} is not a 16-bit word")


# WAVEFORMS

def signals(path):
    """Time, clock and Q (q0 first) of a wrdata file written with wr_singlescale and wr_vecnames."""
    table = read_table(path)
    scale = next(iter(table))
    if scale != "time":
        raise MeasureError(f"{path}: the first column is {scale!r}, not time")
    time = table["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    q = np.column_stack([table.column(f"v(q{bit})") for bit in range(BITS)])
    return time, table.column("v(clk)"), q


# EDGES AND SAMPLES

def crossings(time, signal, threshold, rising=None):
    above = signal > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, clock, vdd):
    return crossings(time, clock, vdd / 2, rising=True)


def period(edges):
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising clock edge, too few to find the period")
    return float(np.median(np.diff(edges)))


def sample_times(edges):
    step = period(edges)
    return np.append(edges, edges[-1] + step) - SAMPLE_LEAD * step


def sample(time, q, times):
    outside = times[(times < time[0]) | (times > time[-1])]
    if len(outside):
        raise MeasureError(f"the sample at {outside[0] * 1e9:.3f} ns lies outside the waveforms, "
                           f"which run from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    return np.column_stack([np.interp(times, time, q[:, bit]) for bit in range(q.shape[1])])


# EXPECTED DATA AND ERRORS

def expected_words(cycles):
    """The word that Q must hold at each sample: the reset word until a read completes, then the last read's data."""
    words, held = [], RESET_WORD
    for cycle in cycles:
        words.append(held)
        if cycle["operation"] == "read":
            held = cycle["data"]
    words.append(held)
    return words


def expected_bits(words):
    return np.array([[word >> bit & 1 for bit in range(BITS)] for word in words], dtype=bool)


def count_errors(values, words, vdd):
    """Bits away from their expected rail. A level between the two limits is wrong whichever rail is expected."""
    expected = expected_bits(words)
    right = np.where(expected, values > HIGH * vdd, values < LOW * vdd)
    return int(np.count_nonzero(~right))


# ACCESS TIME

def access_times(time, q, edges, samples, cycles, vdd):
    """For each read, the time from its clock edge to the last Q crossing before the next sample, or None."""
    last = np.full(len(edges), -np.inf)
    for bit in range(q.shape[1]):
        for moment in crossings(time, q[:, bit], vdd / 2):
            k = np.searchsorted(edges, moment, side="left") - 1
            if k >= 0 and moment <= samples[k + 1]:
                last[k] = max(last[k], moment)
    times = []
    for k, cycle in enumerate(cycles):
        if cycle["operation"] == "read":
            times.append(float(last[k] - edges[k]) if np.isfinite(last[k]) else None)
    return times


def hold_times(time, q, edges, samples, cycles, vdd):
    """For each read, the time from its clock edge until a Q bit first leaves the level it held at the edge
    by more than the rail limit allows, or None where Q stays."""
    departure = (1 - HIGH) * vdd
    times = []
    for k, cycle in enumerate(cycles):
        if cycle["operation"] != "read":
            continue
        window = (time >= edges[k]) & (time <= samples[k + 1])
        held = np.array([np.interp(edges[k], time, q[:, bit]) for bit in range(q.shape[1])])
        first = np.inf
        for bit in range(q.shape[1]):
            for moment in crossings(time[window], q[window, bit], held[bit] - departure) if held[bit] > vdd / 2 \
                    else crossings(time[window], q[window, bit], held[bit] + departure):
                first = min(first, moment)
                break
        times.append(float(first - edges[k]) if np.isfinite(first) else None)
    return times


def shortest_hold(times):
    found = [value for value in times if value is not None]
    if not found:
        raise MeasureError("no read changed Q, which leaves no hold time")
    return min(found)


def worst_access(times):
    found = [value for value in times if value is not None]
    if not found:
        raise MeasureError("no read changed Q, which leaves no access time")
    return max(found)


# SOLVER FIGURES

def solver_figures(path):
    text = read_text(path)
    # ngspice only warns when an .ic names a node that the netlist lacks, and the cell then starts
    # wherever the operating point leaves it, so the bench would no longer write over the opposite value.
    ignored = IGNORED_IC.findall(text)
    if ignored:
        raise MeasureError(f"{path}: {len(ignored)} initial conditions on missing nodes, the first {ignored[0]}")
    return read_rusage(text, path)


# MEASURE

def measure(case_path, q_path, log_path, vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"vdd {vdd} is not a positive voltage")
    cycles = load_case(case_path)["cycles"]
    time, clock, q = signals(q_path)

    # Stop on a clock that swings to another supply than --vdd, because every rail limit is taken from --vdd.
    if abs(clock.max() - vdd) > CLOCK_LEVEL_SLACK * vdd:
        raise MeasureError(f"{q_path}: the clock reaches {clock.max():.3f} V, not the {vdd:g} V given")

    edges = rising_edges(time, clock, vdd)
    if len(edges) != len(cycles):
        raise MeasureError(f"{q_path}: {len(edges)} rising clock edges, but {case_path} has {len(cycles)} cycles")
    samples = sample_times(edges)
    values = sample(time, q, samples)
    iterations, seconds = solver_figures(log_path)
    return {
        "errors": count_errors(values, expected_words(cycles), vdd),
        "t_acc_ns": worst_access(access_times(time, q, edges, samples, cycles, vdd)) * 1e9,
        "t_qh_ns": shortest_hold(hold_times(time, q, edges, samples, cycles, vdd)) * 1e9,
        "iterations": iterations,
        "cpu_s": seconds,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure errors and read access time of a macro bench from its Q waveforms.")
    parser.add_argument("--case", required=True, help="case file written by tests/cases/make_stimulus.py")
    parser.add_argument("--vdd", required=True, type=float, help="supply in volts")
    parser.add_argument("--log", required=True, help="ngspice log with the rusage lines")
    parser.add_argument("waveforms", help="wrdata file with v(clk) and v(q0) to v(q15)")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.case, arguments.waveforms, arguments.log, arguments.vdd)
    except (MeasureError, NgspiceTextError) as error:
        print(f"macro.py: {error}", file=sys.stderr)
        return 1
    print(f"errors = {figures['errors']}")
    print(f"t_acc_ns = {figures['t_acc_ns']:.4f}")
    print(f"t_qh_ns = {figures['t_qh_ns']:.4f}")
    print(f"iterations = {figures['iterations']}")
    print(f"cpu_s = {figures['cpu_s']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
