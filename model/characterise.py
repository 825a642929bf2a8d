#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.ngspice_text import NgspiceTextError, read_figures, read_table  # noqa: E402

REFERENCE_BENCH = ROOT / "benches" / "column64_access.sp"
OTHER_COLUMNS = ROOT / "benches" / "other_columns.spice"
CLOCK = ROOT / "benches" / "clock.spice"
MODEL_SOURCES = [ROOT / "model" / "column.sv", ROOT / "model" / "access_tb.sv"]

ROWS = 16
ACCESSED_ROW = 1
TABLE_STEPS = 40
TRIP_STEP_V = 0.25e-3

VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
NGSPICE_FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|doAnalyses:|[Tt]imestep too small|"
                             r"simulation\(s\) aborted|interrupted due to error|no such (vector|command)|"
                             r"^Undefined parameter|Unable to (open|find)|cannot open|^Too (few|many) parameters",
                             re.MULTILINE)
LEAK_LIMIT_A = 10e-9

CPU_SECONDS = {}


class CharacterisationError(Exception):
    pass


# WAVEFORMS

def crossing(time, value, level, edge, after=None):
    """Time at which value first passes level on a rising or falling edge, after a given time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise CharacterisationError("a crossing needs two equal vectors of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise CharacterisationError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise CharacterisationError("the time axis goes backwards")
    if edge not in ("rise", "fall"):
        raise CharacterisationError(f"edge must be rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        candidates = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        candidates = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in candidates:
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or moment > after:
            return float(moment)
    where = "" if after is None else f" after {after:.6g}"
    raise CharacterisationError(f"no {edge} through {level:.6g}{where}")


# CURRENT TABLE

def current_table(voltage, idle_zero, idle_one, read_zero, read_one, port_one, rows=ROWS):
    """Per-cell currents from whole-column sweeps, every cell storing the same value.

    Column currents are those a source at RBL delivers. The precharge's off current is taken as what
    a column storing 1 draws less than its rows of schematic read ports storing 1.
    """
    arrays = [np.asarray(a, dtype=float) for a in (voltage, idle_zero, idle_one, read_zero, read_one, port_one)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise CharacterisationError("the current sweeps differ in length")
    voltage, idle_zero, idle_one, read_zero, read_one, port_one = arrays
    if np.any(np.diff(voltage) <= 0):
        raise CharacterisationError("the sweep voltages do not rise")
    precharge = rows * port_one - idle_one
    leak_one = port_one
    leak_zero = (idle_zero + precharge) / rows
    cell_read_zero = read_zero - idle_zero + leak_zero
    cell_read_one = read_one - idle_one + leak_one
    return np.column_stack([voltage, cell_read_zero, cell_read_one, leak_zero, leak_one, precharge])


def check_table(table, vdd):
    """Signs and sizes that any working column has, so a swapped sign or a lost state is caught."""
    voltage, read_zero, read_one, leak_zero, leak_one, precharge = table.T
    top = voltage >= 0.5 * vdd
    if abs(voltage[0]) > 1e-6 or abs(voltage[-1] - vdd) > 0.01 * vdd:
        raise CharacterisationError(f"the table runs from {voltage[0]:.4g} to {voltage[-1]:.4g} V, not 0 to {vdd}")
    if np.max(read_zero) < 1e-7:
        raise CharacterisationError(f"read current of a stored 0 peaks at {np.max(read_zero):.3g} A")
    if np.any(read_zero[top] <= 0):
        raise CharacterisationError("read current of a stored 0 is not positive in the upper half")
    if np.max(np.abs(read_one[top])) > 0.01 * np.min(read_zero[top]):
        raise CharacterisationError("a stored 1 draws more than 1% of the read current")
    if np.max(np.abs(leak_zero[top])) > 0.01 * np.min(read_zero[top]):
        raise CharacterisationError("an unaccessed stored 0 leaks more than 1% of the read current")
    if np.max(np.abs(leak_one[top])) > 0.01 * np.min(read_zero[top]):
        raise CharacterisationError("an unaccessed stored 1 leaks more than 1% of the read current")
    if max(np.max(np.abs(leak_zero)), np.max(np.abs(leak_one)), np.max(np.abs(precharge))) > LEAK_LIMIT_A:
        raise CharacterisationError(f"a leakage current exceeds {LEAK_LIMIT_A:.0e} A")
    if np.max(np.abs(precharge)) > 0.01 * np.min(read_zero[top]):
        raise CharacterisationError("the off precharge passes more than 1% of the read current")
    if precharge[0] < 0:
        raise CharacterisationError("the off precharge draws current from a discharged RBL")
    if leak_zero[-1] < 0:
        raise CharacterisationError("an unaccessed stored 0 feeds a precharged RBL")


def interpolate(table, voltage, index):
    return float(np.interp(voltage, table[:, 0], table[:, index]))


# AGREEMENT

def worst(first, second):
    return max(first, second)


def error_pct(model, reference):
    if not (math.isfinite(model) and math.isfinite(reference)) or reference <= 0 or model <= 0:
        raise CharacterisationError(f"cannot compare a model time of {model} with a reference of {reference}")
    return abs(model - reference) / reference * 100.0


# NGSPICE

def run_ngspice(deck, name, folder):
    path = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = log.read_text(errors="replace")
    failure = NGSPICE_FAILURE.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise CharacterisationError(f"{name}: ngspice failed ({reason}), see {log}")
    return text


def control(analysis, output):
    """The control block of a characterisation deck: one analysis, its table, then quit."""
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{analysis}
wrdata {output}
quit
.endc
.end
"""


def deck_start(title, setup):
    return f"* {title}\n.include {setup.header}\n.include {setup.netlist}\n"


def column_line(name, wbl, wblb, wwl, rwl, pch_b, sae, rbl, so):
    """A column instance; wwl and rwl give each row's node, row 0 first."""
    rows = " ".join(wwl[row] for row in reversed(range(ROWS)))
    reads = " ".join(rwl[row] for row in reversed(range(ROWS)))
    return f"{name} {wbl} {wblb} {rows}\n+ {reads} {pch_b} {sae} {rbl} {so} vdd 0 column\n"


def extra_rows():
    """The 64-row bench's schematic read ports and their wire, as column64_access draws them."""
    text = REFERENCE_BENCH.read_text()
    ports = re.findall(r"^XROW\d+\s", text, re.MULTILINE)
    wire = re.search(r"^XWIRE_ROWS\s+rbl\s+0\s+cparasitic\s+c=(\S+)", text, re.MULTILINE)
    if not ports or not wire:
        raise CharacterisationError(f"{REFERENCE_BENCH}: no schematic rows or row wire found")
    return len(ports), wire.group(1)


# CURRENTS AND TRIP POINT

def measure_currents(setup):
    vdd = setup.vdd
    deck = deck_start("read-bitline currents and trip point of the extracted column", setup)
    deck += "VDD vdd 0 {vdd}\nVBL bl 0 0\n"
    on = ["vdd"] * ROWS
    off = ["0"] * ROWS
    read = ["vdd" if row == ACCESSED_ROW else "0" for row in range(ROWS)]

    # Each column stores one value in every cell, held by its open write port.
    for name, stored, rwl in (("idle_zero", 0, off), ("idle_one", 1, off), ("read_zero", 0, read),
                              ("read_one", 1, read)):
        wbl, wblb = ("vdd", "0") if stored else ("0", "vdd")
        deck += f"VAM_{name} bl rbl_{name} 0\n"
        deck += column_line(f"XCOL_{name}", wbl, wblb, on, rwl, "vdd", "vdd", f"rbl_{name}", f"so_{name}")
    deck += "VAM_port_one bl rbl_port_one 0\nXPORT_ONE 0 rbl_port_one 0 0 read_port\n"
    deck += "VAM_port_zero bl rbl_port_zero 0\nXPORT_ZERO 0 rbl_port_zero vdd 0 read_port\n"
    deck += control(f"dc VBL 0 {vdd} {vdd / TABLE_STEPS}",
                    "currents.txt i(vam_idle_zero) i(vam_idle_one) i(vam_read_zero) i(vam_read_one) "
                    "i(vam_port_one) i(vam_port_zero) v(so_idle_one)")
    run_ngspice(deck, "currents", setup.folder)

    sweep = read_table(setup.folder / "currents.txt")
    names = ["i(vam_idle_zero)", "i(vam_idle_one)", "i(vam_read_zero)", "i(vam_read_one)", "i(vam_port_one)"]
    voltage = sweep.column("v-sweep")
    table = current_table(voltage, *(sweep.column(name) for name in names))
    check_table(table, vdd)

    port_zero = sweep.column("i(vam_port_zero)")
    rough = crossing(voltage, sweep.column("v(so_idle_one)"), vdd / 2, "rise")
    return table, measure_trip(setup, rough - vdd / TABLE_STEPS, rough + vdd / TABLE_STEPS), port_zero


def measure_trip(setup, low, high):
    """RBL at which SO crosses VDD/2 with SAE high, swept finely around a rough value."""
    deck = deck_start("sense buffer trip point of the extracted column", setup)
    deck += "VDD vdd 0 {vdd}\nVBL rbl 0 0\n"
    deck += column_line("XCOL", "vdd", "0", ["vdd"] * ROWS, ["0"] * ROWS, "vdd", "vdd", "rbl", "so")
    deck += control(f"dc VBL {low} {high} {TRIP_STEP_V}", "trip.txt v(so)")
    run_ngspice(deck, "trip", setup.folder)
    trip = read_table(setup.folder / "trip.txt")
    return crossing(trip.column("v-sweep"), trip.column("v(so)"), setup.vdd / 2, "rise")


# CAPACITANCE

def measure_capacitance(setup, v_trip):
    """RBL charge from 0.95 VDD down to the trip point, drawn by a known current, at 16 and 64 rows."""
    vdd = setup.vdd
    current = 20e-6 if vdd < 1.08 else 60e-6
    ports, wire = extra_rows()
    on = ["vdd"] * ROWS
    off = ["0"] * ROWS
    deck = deck_start("read-bitline capacitance of the extracted column, 16 and 64 rows", setup)
    deck += "VDD vdd 0 {vdd}\n"
    deck += column_line("XCOL16", "vdd", "0", on, off, "vdd", "vdd", "rbl16", "so16")
    deck += column_line("XCOL64", "vdd", "0", on, off, "vdd", "vdd", "rbl64", "so64")
    for row in range(ports):
        deck += f"XROW{ROWS + row} 0 rbl64 0 0 read_port\n"
    deck += f"XWIRE_ROWS rbl64 0 cparasitic c={wire}\n"
    start = 0.1e-9
    stop = start + 120e-15 * (vdd - v_trip) / current
    deck += f"ISINK16 rbl16 0 pwl(0 0 {start} 0 {start + 20e-12} {current})\n"
    deck += f"ISINK64 rbl64 0 pwl(0 0 {start} 0 {start + 20e-12} {current})\n"
    deck += ".ic v(rbl16)={vdd} v(rbl64)={vdd}\n"
    deck += control(f"tran 1p {stop} 0 10p", "capacitance.txt v(rbl16) v(rbl64)")
    run_ngspice(deck, "capacitance", setup.folder)
    wave = read_table(setup.folder / "capacitance.txt")
    time = wave.column("time")
    high = 0.95 * vdd
    capacitance = {}
    for rows, node in ((ROWS, "v(rbl16)"), (ROWS + ports, "v(rbl64)")):
        values = wave.column(node)
        interval = crossing(time, values, v_trip, "fall") - crossing(time, values, high, "fall")
        capacitance[rows] = current * interval / (high - v_trip)
    return capacitance, ports


def split_capacitance(capacitance):
    """Fixed and per-row parts from the capacitance at two row counts."""
    if len(capacitance) != 2:
        raise CharacterisationError("the capacitance needs two row counts")
    (rows_low, low), (rows_high, high) = sorted(capacitance.items())
    c_row = (high - low) / (rows_high - rows_low)
    c_fixed = low - rows_low * c_row
    if c_row <= 0 or c_fixed <= 0:
        raise CharacterisationError(f"capacitance split gives c_fixed {c_fixed:.3g} F and c_row {c_row:.3g} F")
    return c_fixed, c_row


# SENSE BUFFER

def measure_buffer(setup, v_trip, slope):
    """Buffer delays: RBL ramped through the trip point at a read's slope, then SAE opened on a high RBL."""
    vdd = setup.vdd
    ramp = vdd / slope
    settle = max(1e-9, ramp)
    t_fall = 1e-9
    t_close = t_fall + ramp + settle
    t_restore = t_close + settle
    t_open = t_restore + settle
    stop = t_open + 2 * settle
    edge = 20e-12
    on = ["vdd"] * ROWS
    off = ["0"] * ROWS
    deck = deck_start("sense buffer delays of the extracted column", setup)
    deck += "VDD vdd 0 {vdd}\n"
    deck += (f"VRBL rbl 0 pwl(0 {{vdd}} {t_fall} {{vdd}} {t_fall + ramp} 0 {t_restore} 0 "
             f"{t_restore + edge} {{vdd}})\n")
    deck += f"VSAE sae_source 0 pwl(0 {{vdd}} {t_close} {{vdd}} {t_close + edge} 0 {t_open} 0 {t_open + edge} {{vdd}})\n"
    deck += "XSAE sae sae_source vdd 0 sg13g2_buf_1\n"
    deck += column_line("XCOL", "vdd", "0", on, off, "vdd", "sae", "rbl", "so")
    deck += control(f"tran 1p {stop} 0 {ramp / 100}", "buffer.txt v(rbl) v(sae) v(so)")
    run_ngspice(deck, "buffer", setup.folder)
    wave = read_table(setup.folder / "buffer.txt")
    return buffer_delays({name: wave.column(name) for name in ("time", "v(rbl)", "v(sae)", "v(so)")},
                         vdd, v_trip, t_fall, t_restore)


def buffer_delays(wave, vdd, v_trip, t_fall, t_restore):
    """SO falling after RBL crosses the trip point, and SO rising after SAE opens on a high RBL."""
    time, rbl, sae, so = wave["time"], wave["v(rbl)"], wave["v(sae)"], wave["v(so)"]
    through = crossing(time, rbl, v_trip, "fall")
    fallen = crossing(time, so, vdd / 2, "fall", after=t_fall)
    opened = crossing(time, sae, vdd / 2, "rise", after=t_restore)
    risen = crossing(time, so, vdd / 2, "rise", after=fallen)
    if fallen < through or risen < opened:
        raise CharacterisationError("SO switched before RBL crossed the trip point or before SAE opened")
    return fallen - through, risen - opened


# START, XOR AND WINDOW

def measure_path(setup):
    """One read of a stored 0 and one of a stored 1 from CLK through the timer and the read XOR."""
    ports, wire = extra_rows()
    rows = "".join(f"XROW{ROWS + row} 0 rbl qb_other 0 read_port\n" for row in range(ports))
    stored = "".join(f".ic v(xcol.xb{row}_q)={{vdd*{0 if row == ACCESSED_ROW else 1}}} "
                     f"v(xcol.xb{row}_qb)={{vdd*{1 if row == ACCESSED_ROW else 0}}}\n" for row in range(ROWS))
    deck = deck_start("start delay, read XOR and read window of the 64-row path", setup)
    deck += f""".include {OTHER_COLUMNS}
.include {CLOCK}
VDD vdd 0 {{vdd}}
VBENCH vbench 0 {{vdd}}

* row 1 (stored 0) read at per/4, row 0 (stored 1) at 5 per/4
VCLK clk_src 0 pulse(0 {{vdd}} {{per/4}} {{tr}} {{tr}} {{per/2-tr}} {{per}})
VRST rst_src 0 pwl(0 0 {{per/8}} 0 {{per/8+tr}} {{vdd}})
XIN_CLK clk clk_src vbench 0 sg13g2_buf_1
XIN_RST rst_n rst_src vbench 0 sg13g2_buf_1
XFF_RD rd clk vbench rst_n vbench 0 sg13g2_dfrbpq_1
VA0 a0_src 0 pwl(0 {{vdd}} {{3*per/4}} {{vdd}} {{3*per/4+tr}} 0)
XFF_A0 a0 clk a0_src rst_n vbench 0 sg13g2_dfrbpq_1
XFF_FLIP flip_rd clk 0 rst_n vbench 0 sg13g2_dfrbpq_1
XIN_WD wd 0 vbench 0 sg13g2_buf_1

XDECODER 0 0 0 a0 wen_w wen_r
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd 0 row_decoder
XTIMER clk rst_n rd 0 rbl_rep wen_r wen_w pch_b sae vdd 0 timer
XREPLICA_LOAD1 rbl_rep 0 replica_load
XREPLICA_LOAD2 rbl_rep 0 replica_load
XREPLICA_LOAD3 rbl_rep 0 replica_load
XREPLICA_LOAD4 rbl_rep 0 replica_load
XWRITE wd wbl wblb vdd 0 write_driver
XCOL wbl wblb wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 pch_b sae rbl so vdd 0 column
XXOR q so flip_rd vbench 0 sg13g2_xor2_1
XOUT q_load q vbench 0 sg13g2_buf_1

XOTHER_ROW0 wwl0 rwl0 vdd 0 other_columns_row
XOTHER_ROW1 wwl1 rwl1 vdd 0 other_columns_row
XOTHER_CONTROL sae pch_b vdd 0 other_columns_control
XWIRE_SAE sae 0 cparasitic c=11.6f
XWIRE_PCH_B pch_b 0 cparasitic c=11.6f

VQB_OTHER qb_other 0 0
{rows}XWIRE_ROWS rbl 0 cparasitic c={wire}
{stored}
.save v(clk) v(rwl0) v(rwl1) v(sae) v(so) v(q)
.tran {{tr}} {{7*per/4}} 0 {{per/200}}
"""
    deck += control("run", "path.txt v(clk) v(rwl0) v(rwl1) v(sae) v(so) v(q)")
    run_ngspice(deck, "path", setup.folder)
    wave = read_table(setup.folder / "path.txt")
    return path_delays({name: wave.column(name) for name in
                        ("time", "v(clk)", "v(rwl0)", "v(rwl1)", "v(sae)", "v(so)", "v(q)")}, setup.vdd)


def path_delays(wave, vdd):
    """Start, XOR and window delays of a stored-0 read followed by a stored-1 read."""
    time = wave["time"]
    half = vdd / 2
    clock_zero = crossing(time, wave["v(clk)"], half, "rise")
    rwl_zero = crossing(time, wave["v(rwl1)"], half, "rise", after=clock_zero)
    so_zero = crossing(time, wave["v(so)"], half, "fall", after=rwl_zero)
    q_zero = crossing(time, wave["v(q)"], half, "fall", after=so_zero)
    sae_close = crossing(time, wave["v(sae)"], half, "fall", after=rwl_zero)
    clock_one = crossing(time, wave["v(clk)"], half, "rise", after=sae_close)
    rwl_one = crossing(time, wave["v(rwl0)"], half, "rise", after=clock_one)
    so_one = crossing(time, wave["v(so)"], half, "rise", after=rwl_one)
    q_one = crossing(time, wave["v(q)"], half, "rise", after=so_one)
    if so_zero > sae_close:
        raise CharacterisationError("SO of the stored 0 fell after SAE closed the latch")
    return {
        "start_zero_ns": 1e9 * (rwl_zero - clock_zero),
        "start_one_ns": 1e9 * (rwl_one - clock_one),
        "xor_zero_ns": 1e9 * (q_zero - so_zero),
        "xor_one_ns": 1e9 * (q_one - so_one),
        "window_ns": 1e9 * (sae_close - rwl_zero),
    }


# PARAMETER FILE

def write_parameters(path, setup, table, c_fixed, c_row, v_trip, t_buf_fall, t_buf_rise, window_ns):
    lines = [
        "# Generated by model/characterise.py from ngspice runs on the extracted column,",
        f"# corner {setup.corner} ({setup.process}, {setup.vdd:g} V, {setup.temp:g} C). Do not edit.",
        f"# 64-row read window, RWL 50% rising to SAE 50% falling: window_ns {window_ns:.6g}",
        f"vdd {setup.vdd:.6g}",
        f"c_fixed {c_fixed:.6e}",
        f"c_row {c_row:.6e}",
        f"v_trip {v_trip:.6g}",
        f"t_buf_fall {t_buf_fall:.6g}",
        f"t_buf_rise {t_buf_rise:.6g}",
        f"points {len(table)}",
        "# V  read_zero_A  read_one_A  leak_zero_A  leak_one_A  precharge_off_A",
    ]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


# REFERENCE

def reference_deck(setup):
    """column64_access with the run's header and netlist, and .ic names as the extracted column has them."""
    text = REFERENCE_BENCH.read_text()
    title, _, body = text.partition("\n")
    body = body.replace("benches/other_columns.spice", str(OTHER_COLUMNS))
    body, count = re.subn(r"v\(xcol\.xb(\d+)\.(q|qb)\)", r"v(xcol.xb\1_\2)", body)
    if count != 2 * ROWS:
        raise CharacterisationError(f"{REFERENCE_BENCH}: {count} stored-node names rewritten, {2 * ROWS} expected")
    return f"{title}\n.include {setup.header}\n.include {setup.netlist}\n{body}"


def measure_reference(setup):
    text = run_ngspice(reference_deck(setup), "reference", setup.folder)
    figures = read_figures(text, setup.folder / "reference.log")
    names = ["t_access_ns", "t_access_zero_ns", "t_access_one_ns", "t_rwl_so_ns", "t_rwl_so_zero_ns",
             "t_rwl_so_one_ns", "rbl_cap_ff"]
    return {name: figures.number(name) for name in names}


# MODEL IN ICARUS

def run_model(setup):
    binary = setup.folder / "access_tb.vvp"
    compile_log = setup.folder / "iverilog.log"
    with open(compile_log, "w") as output:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in MODEL_SOURCES],
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise CharacterisationError(f"iverilog failed, see {compile_log}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=setup.folder, capture_output=True, text=True)
    log = setup.folder / "access_tb.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharacterisationError(f"the model bench failed, see {log}")
    figures = read_figures(result.stdout, log)
    return {name: figures.number(name) for name in ("rwl_so_zero_ns", "rwl_so_one_ns")}


# SETUP

class Setup:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            supply = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise CharacterisationError(f"{error.args[0]} is not set; run this as a signoff command bench") from None
        except ValueError:
            raise CharacterisationError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise CharacterisationError(f"{path}: no such file")
        match = VDD_LINE.search(self.header.read_text())
        if not match or not math.isclose(float(match.group(1)), supply, rel_tol=1e-9):
            raise CharacterisationError(f"{self.header}: its .param vdd does not match SIGNOFF_VDD {supply}")
        self.vdd = supply


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the column model on the extracted column.")
    parser.add_argument("--reference", choices=["run", "skip"], default="run",
                        help="skip leaves out the transistor reference and the model comparison")
    args = parser.parse_args(argv)

    try:
        setup = Setup()
        table, v_trip, port_zero = measure_currents(setup)
        capacitance, ports = measure_capacitance(setup, v_trip)
        rows_64 = ROWS + ports
        c_fixed, c_row = split_capacitance(capacitance)
        slope = interpolate(table, v_trip, 1) / capacitance[rows_64]
        t_buf_fall, t_buf_rise = measure_buffer(setup, v_trip, slope)
        path = measure_path(setup)
        write_parameters(setup.folder / "column_parameters.txt", setup, table, c_fixed, c_row, v_trip,
                         1e9 * t_buf_fall, 1e9 * t_buf_rise, path["window_ns"])
        (setup.folder / "window.txt").write_text(f"window_ns = {path['window_ns']:.6g}\n")

        figures = {
            "c_bl_16_ff": 1e15 * capacitance[ROWS],
            "c_bl_ff": 1e15 * capacitance[rows_64],
            "c_fixed_ff": 1e15 * c_fixed,
            "c_row_ff": 1e15 * c_row,
            "v_trip_v": v_trip,
            "t_buf_fall_ns": 1e9 * t_buf_fall,
            "t_buf_rise_ns": 1e9 * t_buf_rise,
            "i_read_ua": 1e6 * table[-1, 1],
            "i_read_trip_ua": 1e6 * interpolate(table, v_trip, 1),
            "i_read_one_pa": 1e12 * table[-1, 2],
            "i_leak_zero_pa": 1e12 * table[-1, 3],
            "i_leak_zero_port_pa": 1e12 * port_zero[-1],
            "i_leak_one_pa": 1e12 * table[-1, 4],
            "i_precharge_off_pa": 1e12 * table[0, 5],
        }
        figures.update(path)

        if args.reference == "run":
            reference = measure_reference(setup)
            model = run_model(setup)
            start = {"zero": path["start_zero_ns"], "one": path["start_one_ns"]}
            xor = {"zero": path["xor_zero_ns"], "one": path["xor_one_ns"]}
            access = {value: start[value] + model[f"rwl_so_{value}_ns"] + xor[value] for value in start}
            model_access = worst(access["zero"], access["one"])
            model_rwl_so = worst(model["rwl_so_zero_ns"], model["rwl_so_one_ns"])
            figures.update({
                "reference_t_access_ns": reference["t_access_ns"],
                "reference_t_rwl_so_ns": reference["t_rwl_so_ns"],
                "reference_t_rwl_so_zero_ns": reference["t_rwl_so_zero_ns"],
                "reference_t_rwl_so_one_ns": reference["t_rwl_so_one_ns"],
                "reference_rbl_cap_ff": reference["rbl_cap_ff"],
                "model_t_access_ns": model_access,
                "model_t_rwl_so_ns": model_rwl_so,
                "model_t_rwl_so_zero_ns": model["rwl_so_zero_ns"],
                "model_t_rwl_so_one_ns": model["rwl_so_one_ns"],
                "access_error_pct": error_pct(model_access, reference["t_access_ns"]),
                "rwl_so_error_pct": error_pct(model_rwl_so, reference["t_rwl_so_ns"]),
            })
    except (CharacterisationError, NgspiceTextError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    if "reference" in CPU_SECONDS:
        figures["cpu_reference_s"] = CPU_SECONDS["reference"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
