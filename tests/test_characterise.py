import importlib.util
import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "characterise.py"

spec = importlib.util.spec_from_file_location("characterise", SCRIPT)
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)

Error = characterise.CharacterisationError
VDD = 1.2


# CROSSINGS

def test_rising_and_falling_ramps():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert characterise.crossing(time, [0.0, 0.0, 1.2, 1.2], 0.6, "rise") == pytest.approx(2.0)
    assert characterise.crossing(time, [1.2, 1.2, 0.0, 0.0], 0.3, "fall") == pytest.approx(2.5)


def test_slope_sets_the_crossing():
    time = np.linspace(0.0, 1.0, 11)
    assert characterise.crossing(time, 2.0 * time, 0.5, "rise") == pytest.approx(0.25)
    assert characterise.crossing(time, 1.0 * time, 0.5, "rise") == pytest.approx(0.5)


def test_swapped_edge_is_not_found():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(Error, match="no fall"):
        characterise.crossing(time, time, 0.5, "fall")
    with pytest.raises(Error, match="edge must be"):
        characterise.crossing(time, time, 0.5, "up")


def test_later_edge_after_a_time():
    time = np.arange(9.0)
    pulse = [0, 1, 0, 0, 1, 1, 0, 0, 0]
    assert characterise.crossing(time, pulse, 0.5, "rise") == pytest.approx(0.5)
    assert characterise.crossing(time, pulse, 0.5, "rise", after=1.0) == pytest.approx(3.5)
    assert characterise.crossing(time, pulse, 0.5, "fall", after=3.5) == pytest.approx(5.5)
    with pytest.raises(Error, match="after"):
        characterise.crossing(time, pulse, 0.5, "rise", after=4.0)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0], [0.0]),
    ([0.0], [0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0]),
])
def test_bad_waveforms_fail(time, value):
    with pytest.raises(Error):
        characterise.crossing(time, value, 0.5, "rise")


# CURRENT TABLE

def cell_currents(voltage):
    read_zero = 50e-6 * np.minimum(voltage / 0.2, 1.0)
    read_one = 2e-12 * voltage
    leak_zero = 1e-11 * (0.5 + voltage)
    leak_one = 2e-12 * (0.5 + voltage)
    precharge = 4e-11 * (1.0 - voltage / VDD)
    return read_zero, read_one, leak_zero, leak_one, precharge


def column_sweeps(voltage):
    """What a source at RBL delivers to 16 rows of cells storing one value, and to one read port."""
    read_zero, read_one, leak_zero, leak_one, precharge = cell_currents(voltage)
    idle_zero = 16 * leak_zero - precharge
    idle_one = 16 * leak_one - precharge
    return (idle_zero, idle_one, read_zero + 15 * leak_zero - precharge, read_one + 15 * leak_one - precharge,
            leak_one)


def test_table_recovers_each_cell():
    voltage = np.linspace(0.0, VDD, 41)
    table = characterise.current_table(voltage, *column_sweeps(voltage))
    for index, expected in enumerate(cell_currents(voltage), 1):
        assert np.allclose(table[:, index], expected, rtol=1e-9, atol=1e-20)
    characterise.check_table(table, VDD)
    assert characterise.interpolate(table, 0.1, 1) == pytest.approx(25e-6)


def test_table_catches_a_sign_or_a_lost_state():
    voltage = np.linspace(0.0, VDD, 41)
    idle_zero, idle_one, read_zero, read_one, port_one = column_sweeps(voltage)
    with pytest.raises(Error, match="stored 0"):
        characterise.check_table(characterise.current_table(voltage, -idle_zero, -idle_one, -read_zero,
                                                            -read_one, -port_one), VDD)
    with pytest.raises(Error, match="stored 1 draws"):
        characterise.check_table(characterise.current_table(voltage, idle_zero, idle_one, read_zero,
                                                            read_zero, port_one), VDD)
    with pytest.raises(Error, match="leakage"):
        characterise.check_table(characterise.current_table(voltage, idle_zero + 16e-8, idle_one, read_zero,
                                                            read_one, port_one), VDD)
    with pytest.raises(Error, match="leakage"):
        characterise.check_table(characterise.current_table(voltage, idle_zero, idle_one, read_zero, read_one,
                                                            port_one + 1e-6 / 16), VDD)


def test_table_needs_a_whole_rising_sweep():
    voltage = np.linspace(0.0, VDD, 41)
    sweeps = column_sweeps(voltage)
    with pytest.raises(Error, match="differ in length"):
        characterise.current_table(voltage[:-1], *sweeps)
    with pytest.raises(Error, match="do not rise"):
        characterise.current_table(voltage[::-1], *sweeps)
    with pytest.raises(Error, match="runs from"):
        characterise.check_table(characterise.current_table(voltage / 2, *sweeps), VDD)


# CAPACITANCE

def test_capacitance_split_in_either_order():
    expected = (3e-15, 0.8e-15)
    for capacitance in ({16: 15.8e-15, 64: 54.2e-15}, {64: 54.2e-15, 16: 15.8e-15}):
        c_fixed, c_row = characterise.split_capacitance(capacitance)
        assert (c_fixed, c_row) == pytest.approx(expected)


def test_capacitance_split_fails_on_nonsense():
    with pytest.raises(Error):
        characterise.split_capacitance({16: 54.2e-15, 64: 15.8e-15})
    with pytest.raises(Error):
        characterise.split_capacitance({16: 15.8e-15})


# AGREEMENT

def test_error_is_a_magnitude_against_the_reference():
    assert characterise.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert characterise.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert characterise.error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert characterise.error_pct(1.0, 2.0) == pytest.approx(50.0)


@pytest.mark.parametrize("model, reference", [(1.0, 0.0), (1.0, -1.0), (0.0, 1.0), (math.nan, 1.0),
                                              (1.0, math.inf)])
def test_error_needs_two_times(model, reference):
    with pytest.raises(Error):
        characterise.error_pct(model, reference)


def test_worst_in_both_orders():
    assert characterise.worst(1.2, 0.1) == 1.2
    assert characterise.worst(0.1, 1.2) == 1.2


# PATH DELAYS

def edge(time, at, rising, width=0.1e-9):
    """A full-swing edge whose 50% point is at the given time."""
    share = np.clip((time - at) / width + 0.5, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def path_wave(so_zero_rises=False):
    time = np.linspace(0.0, 40.0, 4001) * 1e-9
    ns = 1e-9
    clock = edge(time, 5 * ns, True) - edge(time, 15 * ns, True) + edge(time, 25 * ns, True)
    rwl1 = edge(time, 7.5 * ns, True) - edge(time, 11 * ns, True)
    rwl0 = edge(time, 27.6 * ns, True) - edge(time, 31 * ns, True)
    sae = VDD - edge(time, 1 * ns, True) + edge(time, 7.6 * ns, True) - edge(time, 11 * ns, True) \
        + edge(time, 27.7 * ns, True) - edge(time, 31 * ns, True)
    so = edge(time, 8.7 * ns, True) if so_zero_rises else edge(time, 8.7 * ns, False)
    so = so + edge(time, 27.8 * ns, True)
    q = edge(time, 8.85 * ns, False) + edge(time, 27.9 * ns, True)
    return {"time": time, "v(clk)": clock, "v(rwl0)": rwl0, "v(rwl1)": rwl1, "v(sae)": sae,
            "v(so)": np.clip(so, 0, VDD), "v(q)": q}


def test_path_delays_of_known_edges():
    delays = characterise.path_delays(path_wave(), VDD)
    assert delays["start_zero_ns"] == pytest.approx(2.5)
    assert delays["start_one_ns"] == pytest.approx(2.6)
    assert delays["xor_zero_ns"] == pytest.approx(0.15)
    assert delays["xor_one_ns"] == pytest.approx(0.1)
    assert delays["window_ns"] == pytest.approx(3.5)


def test_path_delays_reject_a_wrong_read():
    with pytest.raises(Error):
        characterise.path_delays(path_wave(so_zero_rises=True), VDD)


# BUFFER DELAYS

def buffer_wave(so_rises_early=False):
    ns = 1e-9
    time = np.linspace(0.0, 20.0, 2001) * ns
    rbl = np.interp(time, [0, 1 * ns, 3 * ns, 8 * ns, 8.02 * ns], [VDD, VDD, 0, 0, VDD])
    sae = VDD - edge(time, 6 * ns, True) + edge(time, 10 * ns, True)
    rise = 9 * ns if so_rises_early else 10.08 * ns
    so = VDD - edge(time, 2.6 * ns, True) + edge(time, rise, True)
    return {"time": time, "v(rbl)": rbl, "v(sae)": sae, "v(so)": so}


def test_buffer_delays_of_known_edges():
    fall, rise = characterise.buffer_delays(buffer_wave(), VDD, 0.6, 1e-9, 8e-9)
    assert fall == pytest.approx(0.6e-9)
    assert rise == pytest.approx(0.08e-9)


def test_buffer_delays_reject_a_rise_before_sae():
    with pytest.raises(Error, match="before SAE opened"):
        characterise.buffer_delays(buffer_wave(so_rises_early=True), VDD, 0.6, 1e-9, 8e-9)


# PARAMETER FILE

def test_parameter_file_order(tmp_path):
    voltage = np.linspace(0.0, VDD, 5)
    table = characterise.current_table(voltage, *column_sweeps(voltage))
    setup = SimpleNamespace(corner="typical", process="tt", vdd=VDD, temp=27.0)
    path = tmp_path / "column_parameters.txt"
    characterise.write_parameters(path, setup, table, 3e-15, 0.8e-15, 0.48, 0.42, 0.08, 3.4)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    keys = [line.split()[0] for line in lines[:7]]
    assert keys == ["vdd", "c_fixed", "c_row", "v_trip", "t_buf_fall", "t_buf_rise", "points"]
    assert float(lines[1].split()[1]) == pytest.approx(3e-15)
    assert int(lines[6].split()[1]) == 5
    rows = np.array([[float(word) for word in line.split()] for line in lines[7:]])
    assert rows.shape == (5, 6)
    assert np.allclose(rows, table, rtol=1e-6, atol=1e-25)
    assert "generated" in path.read_text().lower()


# REFERENCE DECK AND START-UP

def test_reference_deck_names_extracted_nodes(tmp_path):
    setup = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    deck = characterise.reference_deck(setup)
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == f".include {setup.header}"
    assert "v(xcol.xb1_q)" in deck and "v(xcol.xb15_qb)" in deck
    assert "xcol.xb1.q" not in deck


def test_reference_deck_fails_without_its_stored_nodes(tmp_path, monkeypatch):
    bench = tmp_path / "column64_access.sp"
    bench.write_text("* title\n.ic v(xcol.xb0.q)=0\n")
    monkeypatch.setattr(characterise, "REFERENCE_BENCH", bench)
    with pytest.raises(Error, match="rewritten"):
        characterise.reference_deck(SimpleNamespace(header="h", netlist="n"))


def test_command_fails_outside_signoff(tmp_path):
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_command_fails_on_a_wrong_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib nokit.lib tt\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "typical", "SIGNOFF_PROCESS": "tt",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "0.75"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert "does not match" in result.stderr
