import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.ngspice_text import NgspiceTextError, read_figures, read_rusage, read_table, read_text  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 818
clock_zero          =  6.014600e-08
T_RWL_SO_NS = 1.25
t_access_ns = 3.859400e+00
t_access_ns = 3.8594
Total iterations = 31304
Transient iterations = 31294
Total analysis time (seconds) = 211.113
Transient iterations for the last time point = 0
"""
HEADED = """ time                v(so)               i(vam_rbl)
 0.000000000e+00     1.200000000e+00     -1.000000000e-06
 1.000000000e-09     6.000000000e-01     -2.000000000e-06

 2.000000000e-09     0.000000000e+00     -3.000000000e-06
"""
PAIRED = """ 0.0 0.0 0.0 1.2
 1e-9 0.6 1e-9 0.6
 2e-9 1.2 2e-9 0.0
"""


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# FIGURES

def test_figures_of_a_log():
    figures = read_figures(LOG, "run.log")
    assert figures == {"clock_zero": 6.0146e-8, "t_rwl_so_ns": 1.25, "t_access_ns": 3.8594}
    assert figures.number("t_access_ns") == 3.8594


def test_missing_figure_names_the_log():
    with pytest.raises(NgspiceTextError, match="run.log printed no rbl_cap_ff"):
        read_figures(LOG, "run.log").number("rbl_cap_ff")


@pytest.mark.parametrize("line, message", [
    ("t_access_ns = high", "t_access_ns = high is not a number"),
    ("t_access_ns = 3.8x", "t_access_ns = 3.8x is not a number"),
    ("t_access_ns = nan", "t_access_ns is nan"),
    ("t_access_ns = -inf", "t_access_ns is -inf"),
])
def test_figure_that_is_not_a_finite_number_fails(line, message):
    with pytest.raises(NgspiceTextError, match=f"run.log: {message}"):
        read_figures(line + "\n", "run.log").number("t_access_ns")


def test_figure_printed_with_two_values_fails():
    with pytest.raises(NgspiceTextError, match="run.log: t_access_ns is printed twice, as 3.8594 and as 3.9"):
        read_figures(LOG + "t_access_ns = 3.9\n", "run.log")


def test_solver_effort_comes_from_the_last_rusage():
    assert read_rusage(LOG, "run.log") == (31294, 211.113)
    later = "Transient iterations = 40000\nTotal analysis time (seconds) = 300.5\n"
    assert read_rusage(LOG + later, "run.log") == (40000, 300.5)


@pytest.mark.parametrize("dropped, message", [
    ("Transient iterations = 31294\n", "no 'Transient iterations' line"),
    ("Total analysis time (seconds) = 211.113\n", "no 'Total analysis time' line"),
])
def test_log_without_rusage_fails(dropped, message):
    with pytest.raises(NgspiceTextError, match=f"run.log: {message}"):
        read_rusage(LOG.replace(dropped, ""), "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(NgspiceTextError, match="run.log: No such file"):
        read_text(tmp_path / "run.log")


# TABLES WITH VECTOR NAMES

def test_table_is_read_by_name(tmp_path):
    table = read_table(write(tmp_path, HEADED))
    assert list(table) == ["time", "v(so)", "i(vam_rbl)"]
    assert list(table.column("V(SO)")) == [1.2, 0.6, 0.0]
    assert list(table.column("i(vam_rbl)")) == [-1e-6, -2e-6, -3e-6]


def test_missing_column_names_the_file(tmp_path):
    with pytest.raises(NgspiceTextError, match=r"wave.txt: no column v\(q\)"):
        read_table(write(tmp_path, HEADED)).column("v(q)")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(so)\n", "fewer than two data rows"),
    (" time v(so)\n 0 1.2\n", "fewer than two data rows"),
    (" time v(so)\n 0 1.2\n 1e-9 abc\n", "line 3 is not all numbers"),
    (" time v(so)\n 0 1.2\n 1e-9 0.6.1\n", "line 3 is not all numbers"),
    (" time v(so)\n 0 1.2\n 1e-9\n", "line 3 has 1 values for 2 columns"),
    (" time v(so)\n 0 1.2\n 1e-9 0.6 0.3\n", "line 3 has 3 values for 2 columns"),
    (" time v(so)\n 0 1.2\n 1e-9 nan\n", "line 3 holds a value that is not finite"),
    (" time v(so)\n\n 0 1.2\n 1e-9 inf\n", "line 4 holds a value that is not finite"),
    (" 0 1.2\n 1e-9 0.6\n 2e-9 0.0\n", "line 1 holds a number where the vector names belong"),
    (" time v(so) V(SO)\n 0 1.2 1.2\n 1e-9 0.6 0.6\n", r"two columns are named v\(so\)"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(NgspiceTextError, match=f"wave.txt: {message}"):
        read_table(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(NgspiceTextError, match="wave.txt: No such file"):
        read_table(tmp_path / "wave.txt")


# TABLES WITHOUT VECTOR NAMES

def test_paired_table_takes_the_names_given(tmp_path):
    table = read_table(write(tmp_path, PAIRED), ["time", "v(clk)", "v(q)"])
    assert list(table.column("time")) == [0.0, 1e-9, 2e-9]
    assert list(table.column("v(clk)")) == [0.0, 0.6, 1.2]
    assert list(table.column("v(q)")) == [1.2, 0.6, 0.0]


@pytest.mark.parametrize("text, message", [
    (PAIRED.replace(" 1e-9 0.6 1e-9 0.6", " 1e-9 0.6 1.1e-9 0.6"), "line 2 gives its vectors different scale values"),
    (PAIRED.replace(" 1e-9 0.6 1e-9 0.6", " 1e-9 0.6 1e-9"), "line 2 has 3 values for 4 columns"),
    (PAIRED.replace(" 1e-9 0.6 1e-9 0.6", " 1e-9 0.6 1e-9 x"), "line 2 is not all numbers"),
])
def test_garbled_paired_table_fails(tmp_path, text, message):
    with pytest.raises(NgspiceTextError, match=f"wave.txt: {message}"):
        read_table(write(tmp_path, text), ["time", "v(clk)", "v(q)"])
