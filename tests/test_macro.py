import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "macro.py"

spec = importlib.util.spec_from_file_location("macro", SCRIPT)
macro = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro)

VDD = 1.2
PER = 20e-9
EDGE_RAMP = 0.2e-9
Q_RAMP = 0.3e-9
ACCESS = 2.5e-9
WORDS = [0xAAAA if i % 2 == 0 else 0x5555 for i in range(16)]
FIRST_READ = 17
LOG = """Total iterations = 31304
Transient iterations = 31294
Circuit Equations = 40
Total analysis time (seconds) = 211.113
Transient analysis time = 210.659
Transient iterations for the last time point = 0
"""


# SYNTHETIC RUN

def make_cycles(words=WORDS):
    cycles = [{"operation": "idle", "address": None, "data": None}]
    cycles += [{"operation": "write", "address": i, "data": word} for i, word in enumerate(words)]
    cycles += [{"operation": "read", "address": i, "data": word} for i, word in enumerate(words)]
    return cycles + [{"operation": "idle", "address": None, "data": None}]


def edge_time(k):
    return (k + 2) * PER


def pwl(time, points):
    t, v = zip(*points)
    return np.interp(time, t, v)


def waveforms(cycles, delays=None, start=0xFFFF, late=0):
    """Time, clock and Q of an ideal macro. delays gives each read's access time, late shifts every read by cycles."""
    edges = [edge_time(k) for k in range(len(cycles))]
    end = edge_time(len(cycles))
    reads = [(k, cycle["data"]) for k, cycle in enumerate(cycles) if cycle["operation"] == "read"]
    delays = delays or [ACCESS] * len(reads)

    clock = [(0, 0)]
    for t in edges:
        clock += [(t - EDGE_RAMP / 2, 0), (t + EDGE_RAMP / 2, VDD), (t + PER / 2 - EDGE_RAMP / 2, VDD), (t + PER / 2 + EDGE_RAMP / 2, 0)]
    clock.append((end, 0))

    changes = [(edges[k + late] + delay, word) for (k, word), delay in zip(reads, delays) if k + late < len(edges)]
    q_points = [[(0, (start >> bit & 1) * VDD)] for bit in range(16)]
    for t, word in changes:
        for bit in range(16):
            old = q_points[bit][-1][1]
            q_points[bit] += [(t - Q_RAMP / 2, old), (t + Q_RAMP / 2, (word >> bit & 1) * VDD)]
    for bit in range(16):
        q_points[bit].append((end, q_points[bit][-1][1]))

    breaks = [t for t, _ in clock] + [t for points in q_points for t, _ in points]
    time = np.unique(np.concatenate([np.linspace(0, end, 7201), breaks]))
    q = np.column_stack([pwl(time, points) for points in q_points])
    return time, pwl(time, clock), q


def write_run(folder, time, clock, q, cycles, log=LOG):
    names = ["time", "v(clk)"] + [f"v(q{bit})" for bit in range(16)]
    rows = np.column_stack([time, clock, q])
    text = " " + " ".join(f"{name:<17}" for name in names) + "\n"
    text += "".join(" " + " ".join(f"{value:.10e} " for value in row) + "\n" for row in rows)
    (folder / "q.txt").write_text(text)
    (folder / "run.log").write_text(log)
    (folder / "case.json").write_text(json.dumps({"pattern": "checkerboard", "initial_conditions": True, "cycles": cycles}))
    return folder / "case.json", folder / "q.txt", folder / "run.log"


def run_script(case, q_file, log, vdd=VDD):
    return subprocess.run([sys.executable, str(SCRIPT), "--case", str(case), "--vdd", str(vdd), "--log", str(log), str(q_file)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(output):
    pairs = [line.split(" = ") for line in output.splitlines()]
    return {name: float(value) for name, value in pairs}


def assert_fails(done, words):
    assert done.returncode != 0
    assert words in done.stderr
    assert "=" not in done.stdout


def measured(time, clock, q, cycles):
    edges = macro.rising_edges(time, clock, VDD)
    samples = macro.sample_times(edges)
    errors = macro.count_errors(macro.sample(time, q, samples), macro.expected_words(cycles), VDD)
    access = macro.worst_access(macro.access_times(time, q, edges, samples, cycles, VDD))
    return errors, access


# CLEAN RUN

def test_edges_are_the_rising_crossings():
    cycles = make_cycles()
    time, clock, _ = waveforms(cycles)
    edges = macro.rising_edges(time, clock, VDD)
    assert np.allclose(edges, [edge_time(k) for k in range(len(cycles))], rtol=0, atol=1e-15)


def test_samples_lead_each_edge_and_the_end():
    edges = np.array([edge_time(k) for k in range(34)])
    samples = macro.sample_times(edges)
    assert len(samples) == 35
    assert samples[0] == pytest.approx(2 * PER - 0.02 * PER, abs=1e-15)
    assert samples[-1] == pytest.approx(36 * PER - 0.02 * PER, abs=1e-15)


def test_clean_run(tmp_path):
    cycles = make_cycles()
    done = run_script(*write_run(tmp_path, *waveforms(cycles), cycles))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert list(values) == ["errors", "t_acc_ns", "t_qh_ns", "iterations", "cpu_s"]
    assert values["errors"] == 0
    assert values["t_acc_ns"] == pytest.approx(ACCESS * 1e9, abs=1e-3)
    assert values["t_qh_ns"] == pytest.approx((ACCESS - 0.3 * Q_RAMP) * 1e9, abs=1e-3)
    assert values["iterations"] == 31294
    assert values["cpu_s"] == pytest.approx(211.113)


# ERRORS

def test_one_flipped_bit_at_one_sample():
    cycles = make_cycles()
    time, clock, q = waveforms(cycles)
    sample = macro.sample_times(macro.rising_edges(time, clock, VDD))[25]
    near = np.abs(time - sample) < 0.1e-9
    q[near, 5] = VDD - q[near, 5]
    assert measured(time, clock, q, cycles)[0] == 1


def test_read_one_cycle_late():
    cycles = make_cycles()
    errors, _ = measured(*waveforms(cycles, late=1), cycles)
    # The first read shows FFFF where AAAA is due, and every later one still shows its predecessor's word.
    assert errors == 8 + 15 * 16


def test_q_not_at_reset_word():
    cycles = make_cycles()
    errors, _ = measured(*waveforms(cycles, start=0xFFFE), cycles)
    assert errors == FIRST_READ + 1


def test_mid_rail_is_wrong_for_either_rail():
    words = [0x0001, 0x0001, 0x0001, 0x0001]
    values = np.where(macro.expected_bits(words), 0.95 * VDD, 0.05 * VDD)
    assert macro.count_errors(values, words, VDD) == 0
    values[1, 0] = 0.5 * VDD
    values[2, 0] = 0.75 * VDD
    values[3, 1] = 0.25 * VDD
    assert macro.count_errors(values, words, VDD) == 3


# ACCESS TIME

@pytest.mark.parametrize("order", [1, -1])
def test_worst_access_in_either_order(order):
    cycles = make_cycles()
    delays = list(np.linspace(1.0e-9, 4.0e-9, 16)[::order])
    _, access = measured(*waveforms(cycles, delays=delays), cycles)
    assert access == pytest.approx(4.0e-9, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_hold_in_either_order(order):
    cycles = make_cycles()
    delays = list(np.linspace(1.0e-9, 4.0e-9, 16)[::order])
    time, clock, q = waveforms(cycles, delays=delays)
    edges = macro.rising_edges(time, clock, VDD)
    holds = macro.hold_times(time, q, edges, macro.sample_times(edges), cycles, VDD)
    # Q leaves its old rail by 0.2 VDD a fifth of the way up its ramp
    assert macro.shortest_hold(holds) == pytest.approx(1.0e-9 - 0.3 * Q_RAMP, abs=2e-12)


def test_hold_is_the_first_bit_to_move():
    cycles = make_cycles()
    time, clock, q = waveforms(cycles)
    q[:, 3] = np.interp(time, time - 0.5e-9, q[:, 3])    # bit 3 moves 0.5 ns early
    edges = macro.rising_edges(time, clock, VDD)
    holds = macro.hold_times(time, q, edges, macro.sample_times(edges), cycles, VDD)
    assert min(holds) == pytest.approx(ACCESS - 0.5e-9 - 0.3 * Q_RAMP, abs=2e-12)


def test_crossing_after_the_sample_is_not_an_access():
    cycles = make_cycles()
    delays = [ACCESS] * 16
    delays[6] = PER - 0.01 * PER
    errors, access = measured(*waveforms(cycles, delays=delays), cycles)
    assert errors == 16
    assert access == pytest.approx(ACCESS, abs=1e-12)


def test_read_without_change_gives_no_time():
    cycles = make_cycles()
    time, clock, q = waveforms(cycles)
    edges = macro.rising_edges(time, clock, VDD)
    times = macro.access_times(time, q, edges, macro.sample_times(edges), cycles, VDD)
    assert len(times) == 16 and None not in times
    repeated = make_cycles([0x1234] * 16)
    time, clock, q = waveforms(repeated)
    times = macro.access_times(time, q, edges, macro.sample_times(edges), repeated, VDD)
    assert times[0] == pytest.approx(ACCESS, abs=1e-12)
    assert times[1:] == [None] * 15


def test_no_read_changes_q(tmp_path):
    cycles = make_cycles([0xFFFF] * 16)
    assert_fails(run_script(*write_run(tmp_path, *waveforms(cycles), cycles)), "no access time")


# BAD INPUT

def test_wrong_edge_count(tmp_path):
    cycles = make_cycles()
    time, clock, q = waveforms(cycles)
    assert_fails(run_script(*write_run(tmp_path, time, clock, q, cycles[:-1])), "34 rising clock edges")


def test_missing_column(tmp_path):
    cycles = make_cycles()
    case, q_file, log = write_run(tmp_path, *waveforms(cycles), cycles)
    lines = [line.split() for line in q_file.read_text().splitlines()]
    q_file.write_text("\n".join(" ".join(words[:9] + words[10:]) for words in lines) + "\n")
    assert_fails(run_script(case, q_file, log), "no column v(q7)")


def test_garbled_row(tmp_path):
    cycles = make_cycles()
    case, q_file, log = write_run(tmp_path, *waveforms(cycles), cycles)
    lines = q_file.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    q_file.write_text("\n".join(lines) + "\n")
    assert_fails(run_script(case, q_file, log), "line 101 is not all numbers")


def test_short_row(tmp_path):
    cycles = make_cycles()
    case, q_file, log = write_run(tmp_path, *waveforms(cycles), cycles)
    lines = q_file.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-1])
    q_file.write_text("\n".join(lines) + "\n")
    assert_fails(run_script(case, q_file, log), "line 101 has 17 values")


@pytest.mark.parametrize("which", ["case", "q", "log"])
def test_missing_file(tmp_path, which):
    cycles = make_cycles()
    paths = dict(zip(["case", "q", "log"], write_run(tmp_path, *waveforms(cycles), cycles)))
    paths[which].unlink()
    assert_fails(run_script(paths["case"], paths["q"], paths["log"]), "No such file")


def test_case_that_does_not_parse(tmp_path):
    cycles = make_cycles()
    case, q_file, log = write_run(tmp_path, *waveforms(cycles), cycles)
    case.write_text(case.read_text()[:-10])
    assert_fails(run_script(case, q_file, log), "not JSON")
    case.write_text(json.dumps({"cycles": [{"operation": "read", "address": 3}]}))
    assert_fails(run_script(case, q_file, log), "data None")


def test_log_without_rusage(tmp_path):
    cycles = make_cycles()
    case, q_file, log = write_run(tmp_path, *waveforms(cycles), cycles, log="No. of Data Rows : 8020\n")
    assert_fails(run_script(case, q_file, log), "Transient iterations")
    log.write_text("Transient iterations = 12\n")
    assert_fails(run_script(case, q_file, log), "Total analysis time")


def test_initial_condition_on_missing_node(tmp_path):
    cycles = make_cycles()
    warning = "Warning : IC on non-existent node - xdut.xcol3.xb7.q, ignored\n"
    case, q_file, log = write_run(tmp_path, *waveforms(cycles), cycles, log=warning + LOG)
    assert_fails(run_script(case, q_file, log), "1 initial conditions on missing nodes, the first xdut.xcol3.xb7.q")


def test_wrong_supply(tmp_path):
    cycles = make_cycles()
    assert_fails(run_script(*write_run(tmp_path, *waveforms(cycles), cycles), vdd=0.75), "clock reaches 1.200 V")
