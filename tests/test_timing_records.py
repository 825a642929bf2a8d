import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "timing_records.py"

spec = importlib.util.spec_from_file_location("timing_records", SCRIPT)
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)

# Three samples whose statistics are known exactly.
READ_WINDOW = [0.6, 0.7, 0.8]      # mean 0.7, sigma 0.1
WRITE_WINDOW = [2.0, 3.0, 4.0]     # mean 3, sigma 1
READ_SLACK = [4.0, -1.5, 2.0]
WRITE_SLACK = [9.0, 8.5, 7.25]
START_SLACK = [1.75, 2.0, 2.5]
HELD = [1, 0, 1]


# SYNTHETIC LOGS

def log_text(read_window, write_window, read_slack, write_slack, start_slack, held):
    return f"""Circuit: * run at ss, 0.75 V, 0 C
so_low              =  4.145500e-07
sae_close           =  4.190700e-07
read_slack_ns = {read_slack:.10e}
read_window_log = {read_window:.10e}
write_slack_ns = {write_slack:.10e}
write_window_log = {write_window:.10e}
write_held = {held:.10e}
start_slack_ns = {start_slack:.10e}
replica_idle_droop_mv = 1.0000000000e-03
ngspice-45 done
"""


def write_corner(folder, columns=None, corner="slow_cold"):
    columns = columns or [READ_WINDOW, WRITE_WINDOW, READ_SLACK, WRITE_SLACK, START_SLACK, HELD]
    folder.mkdir(parents=True, exist_ok=True)
    for number, values in enumerate(zip(*columns), 1):
        (folder / f"{corner}_sample_{number}.log").write_text(log_text(*values))
    return folder


def run_script(folders, samples, output):
    command = [sys.executable, str(SCRIPT), "--samples", str(samples), "-o", str(output)]
    return subprocess.run(command + [str(folder) for folder in folders], capture_output=True, text=True, cwd=ROOT)


# STATISTICS

def test_known_corner(tmp_path):
    numbers, values, stopped = records.read_corner(write_corner(tmp_path / "slow_cold"), 3)
    summary = records.summarise(numbers, values)
    assert numbers == [1, 2, 3]
    assert stopped == []
    assert summary["read_window_log"] == pytest.approx((0.7, 0.1), abs=1e-9)
    assert summary["write_window_log"] == pytest.approx((3.0, 1.0), abs=1e-9)
    assert summary["read_slack_ns"] == (pytest.approx(-1.5, abs=1e-9), 2)
    assert summary["write_slack_ns"] == (pytest.approx(7.25, abs=1e-9), 3)
    assert summary["start_slack_ns"] == (pytest.approx(1.75, abs=1e-9), 1)
    assert summary["write_held"] == 2


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0], [1.0, 2.0, 3.0], [3.0, 2.0, 1.0]])
def test_worst_is_the_least_in_any_order(values):
    numbers = [1, 2, 3]
    arrays = {name: np.array(values) for name in records.FIGURES}
    arrays["write_held"] = np.array([1.0, 1.0, 1.0])
    summary = records.summarise(numbers, arrays)
    for name in records.WORST:
        assert summary[name] == (1.0, numbers[values.index(1.0)])


def test_negative_slack_stays_negative(tmp_path):
    columns = [READ_WINDOW, WRITE_WINDOW, [-0.25, -2.0, -1.0], WRITE_SLACK, START_SLACK, HELD]
    numbers, values, _ = records.read_corner(write_corner(tmp_path / "sf_cold", columns, "sf_cold"), 3)
    assert records.summarise(numbers, values)["read_slack_ns"] == (pytest.approx(-2.0, abs=1e-9), 2)


def test_samples_sort_by_number(tmp_path):
    folder = tmp_path / "slow_cold"
    folder.mkdir()
    for number, slack in [(10, -3.0), (2, 5.0), (1, 6.0)]:
        (folder / f"slow_cold_sample_{number}.log").write_text(log_text(0.7, 3.0, slack, 9.0, 2.0, 1))
    numbers, values, _ = records.read_corner(folder, 3)
    assert numbers == [1, 2, 10]
    assert records.summarise(numbers, values)["read_slack_ns"] == (pytest.approx(-3.0), 10)


# REPORT

def test_report_of_two_corners(tmp_path):
    slow = write_corner(tmp_path / "slow_cold")
    sf = write_corner(tmp_path / "sf_cold", corner="sf_cold")
    output = tmp_path / "timing_records.txt"
    done = run_script([slow, sf], 3, output)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert text.index("slow_cold, 3 samples") < text.index("sf_cold, 3 samples")
    assert "read_window_log    mean 0.7  sigma 0.1" in text
    assert "write_window_log   mean 3  sigma 1" in text
    assert "read_slack_ns      worst -1.5  (sample 2)" in text
    assert "write_held         2 of 3 samples" in text
    assert "stopped            0 of 3 samples" in text


# STOPPED SAMPLES

STOPPED_LOG = """Circuit: * run at ss, 0.75 V, 0 C
doAnalyses: TRAN:  Timestep too small; time = 5.16713e-07, timestep = 1.25e-21: trouble with node "xin_rst.net1"
Warning from checkvalid: vector read_slack_ns is not available or has zero length.
ngspice-45 done
"""


def test_stopped_sample_is_listed_and_fails(tmp_path):
    folder = write_corner(tmp_path / "slow_cold", [values + [0.7] for values in
                                                   (READ_WINDOW, WRITE_WINDOW, READ_SLACK, WRITE_SLACK, START_SLACK, HELD)])
    (folder / "slow_cold_sample_4.log").write_text(STOPPED_LOG)
    output = tmp_path / "out.txt"
    done = run_script([folder], 4, output)
    assert done.returncode != 0
    assert "1 samples stopped" in done.stderr
    text = output.read_text()
    assert "slow_cold, 4 samples" in text
    assert "read_window_log    mean 0.7  sigma 0.1" in text
    assert "write_held         2 of 4 samples" in text
    assert "stopped            1 of 4 samples" in text
    assert 'sample 4: TRAN:  Timestep too small; time = 5.16713e-07' in text


def test_stopped_sample_with_figures_is_an_error(tmp_path):
    folder = write_corner(tmp_path / "slow_cold")
    log = folder / "slow_cold_sample_2.log"
    log.write_text(log.read_text().replace("write_held", "write_hold") + STOPPED_LOG)
    output = tmp_path / "out.txt"
    assert_fails(run_script([folder], 3, output), output, "no write_held")


# BAD INPUT

def assert_fails(done, output, words):
    assert done.returncode != 0
    assert words in done.stderr
    assert not output.exists()


def test_missing_folder(tmp_path):
    output = tmp_path / "out.txt"
    assert_fails(run_script([tmp_path / "slow_cold"], 3, output), output, "no such folder")


def test_wrong_sample_count(tmp_path):
    output = tmp_path / "out.txt"
    assert_fails(run_script([write_corner(tmp_path / "slow_cold")], 300, output), output, "3 sample logs, expected 300")


def test_missing_figure(tmp_path):
    folder = write_corner(tmp_path / "slow_cold")
    log = folder / "slow_cold_sample_2.log"
    log.write_text(log_text(0.7, 3.0, 1.0, 9.0, 2.0, 1).replace("write_held", "write_hold"))
    output = tmp_path / "out.txt"
    assert_fails(run_script([folder], 3, output), output, "no write_held")


@pytest.mark.parametrize("word", ["4.47.3", "nan", "inf", "******"])
def test_garbled_value(tmp_path, word):
    folder = write_corner(tmp_path / "slow_cold")
    log = folder / "slow_cold_sample_1.log"
    log.write_text(log.read_text().replace("read_slack_ns = 4.0000000000e+00", f"read_slack_ns = {word}"))
    output = tmp_path / "out.txt"
    assert_fails(run_script([folder], 3, output), output, "read_slack_ns")


def test_held_neither_zero_nor_one(tmp_path):
    columns = [READ_WINDOW, WRITE_WINDOW, READ_SLACK, WRITE_SLACK, START_SLACK, [1, 0.5, 1]]
    output = tmp_path / "out.txt"
    assert_fails(run_script([write_corner(tmp_path / "slow_cold", columns)], 3, output), output, "neither 0 nor 1")


def test_figure_printed_twice(tmp_path):
    folder = write_corner(tmp_path / "slow_cold")
    log = folder / "slow_cold_sample_3.log"
    log.write_text(log.read_text() + "start_slack_ns = 9.0\n")
    output = tmp_path / "out.txt"
    assert_fails(run_script([folder], 3, output), output, "printed twice")


def test_one_sample_has_no_spread(tmp_path):
    columns = [[value] for value in (0.7, 3.0, 1.0, 9.0, 2.0, 1)]
    output = tmp_path / "out.txt"
    assert_fails(run_script([write_corner(tmp_path / "slow_cold", columns)], 1, output), output, "at least two samples")
