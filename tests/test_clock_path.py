import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "clock_path"


def run(tmp_path, netlist=CASES / "routed.spice", outputs="a_q1 a_q0 wr"):
    out = tmp_path / "clock_path.spice"
    command = [sys.executable, str(ROOT / "flow" / "clock_path.py"), str(netlist), str(CASES / "kit.spice"),
               str(CASES / "cells.lib"), "--top", "top", "--outputs", outputs, "-o", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    return result, out


def statements(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("*")]


def fails(tmp_path, message, **options):
    result, out = run(tmp_path, **options)
    assert result.returncode != 0
    assert result.stderr.startswith("clock_path: error:") and message in result.stderr, result.stderr
    assert not out.exists()


def edited(tmp_path, old, new):
    netlist = tmp_path / "edited.spice"
    text = (CASES / "routed.spice").read_text()
    assert old in text
    netlist.write_text(text.replace(old, new))
    return netlist


# EXTRACTION

def test_tree_registers_and_loads(tmp_path):
    """Tree buffers from the root, the registers with their output buffers, other pins as capacitors."""
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert statements(out) == [
        ".subckt clock_path CLK RST_N a_q1_d a_q0_d wr_d a_q1 a_q0 wr VDD VSS",
        "Xclkbuf_0_CLK clknet_0_CLK CLK VDD VSS sg13g2_buf_4",
        "Xclkbuf_1_0__f_CLK clknet_1_0__leaf_CLK clknet_0_CLK VDD VSS sg13g2_buf_4",
        "Xclkbuf_1_1__f_CLK clknet_1_1__leaf_CLK clknet_0_CLK VDD VSS sg13g2_buf_4",
        "Xa_q_1__DFF_PN0 net2 clknet_1_1__leaf_CLK a_q1_d RST_N VDD VSS sg13g2_dfrbpq_1",
        "Xoutput2 a_q1 net2 VDD VSS sg13g2_buf_1",
        "Xa_q_0__DFF_PN0 net1 clknet_1_0__leaf_CLK a_q0_d RST_N VDD VSS sg13g2_dfrbpq_1",
        "Xoutput1 a_q0 net1 VDD VSS sg13g2_buf_1",
        "Xwr__DFF_PN0 wr clknet_1_1__leaf_CLK wr_d RST_N VDD VSS sg13g2_dfrbpq_1",   # no output buffer
        "CLOAD_flip__DFF_PN0_CLK clknet_1_0__leaf_CLK VSS 2.77f",
        "CLOAD_clkload0_A clknet_1_1__leaf_CLK VSS 3f",
        "CLOAD_flip__DFF_PN0_D net2 VSS 1.8f",
        "CLOAD_n001_A net1 VSS 2.5f",
        "XWIRE_CLK CLK VSS cparasitic c=2f",
        "XWIRE_clknet_0_CLK clknet_0_CLK VSS cparasitic c=10.5f",
        "XWIRE_clknet_1_0__leaf_CLK clknet_1_0__leaf_CLK VSS cparasitic c=4f",
        "XWIRE_clknet_1_1__leaf_CLK clknet_1_1__leaf_CLK VSS cparasitic c=5f",
        "XWIRE_net2 net2 VSS cparasitic c=0.6f",
        "XWIRE_a_q1 a_q1 VSS cparasitic c=1.7f",
        "XWIRE_net1 net1 VSS cparasitic c=0.5f",
        "XWIRE_a_q0 a_q0 VSS cparasitic c=1.5f",
        "XWIRE_wr wr VSS cparasitic c=2.5f",
        ".ends clock_path",
    ]
    assert "3 tree buffers, 3 registers, 4 other loads" in result.stdout


# FAILURES

def test_netlist_without_clock_tree(tmp_path):
    """Registers straight on CLK, as before clock tree synthesis."""
    netlist = tmp_path / "unrouted.spice"
    lines = [line for line in (CASES / "routed.spice").read_text().splitlines() if "clkbuf" not in line]
    netlist.write_text("\n".join(lines).replace("clknet_1_0__leaf_CLK", "CLK").replace("clknet_1_1__leaf_CLK", "CLK"))
    fails(tmp_path, "CLK drives no buffer, so the netlist has no clock tree", netlist=netlist)


def test_net_without_wire_capacitor(tmp_path):
    netlist = edited(tmp_path, "XWIRE_clknet_1_1__leaf_CLK clknet_1_1__leaf_CLK VSS cparasitic c=5f\n", "")
    fails(tmp_path, "net clknet_1_1__leaf_CLK has no wire capacitor", netlist=netlist)


def test_register_off_the_tree(tmp_path):
    netlist = edited(tmp_path, "Xa_q_0__DFF_PN0 net1 clknet_1_0__leaf_CLK", "Xa_q_0__DFF_PN0 net1 A1")
    fails(tmp_path, "Xa_q_0__DFF_PN0 behind a_q0 is not clocked from the clock tree", netlist=netlist)


def test_output_without_register(tmp_path):
    fails(tmp_path, "RST_N is not driven by a register", outputs="a_q0 RST_N")


def test_unknown_output(tmp_path):
    fails(tmp_path, "no port wd0", outputs="a_q0 wd0")
