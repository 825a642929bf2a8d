import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def run(tmp_path, cdl="routed.cdl", masters="masters.cdl", kit="kit.spice", ports="CLK RST_N A Q", spef=None):
    out = tmp_path / "out.spice"
    command = [sys.executable, str(ROOT / "flow" / "cdl_spice.py"), str(CASES / cdl), str(CASES / masters),
               str(CASES / kit), "--top", "top", "--ports", ports, "-o", str(out)]
    if spef:
        command += ["--spef", str(spef)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    return result, out


def statements(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            lines[-1] += line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def fails(tmp_path, message, **options):
    result, out = run(tmp_path, **options)
    assert result.returncode != 0
    assert result.stderr.startswith("cdl_spice: error:") and message in result.stderr, result.stderr
    assert not out.exists()


# CONVERSION

def test_pins_in_kit_order(tmp_path):
    """Ports follow the order asked for, buses MSB first; cell pins follow the kit SPICE."""
    result, out = run(tmp_path, spef=CASES / "routed_spef.txt")
    assert result.returncode == 0, result.stderr
    assert statements(out) == [
        ".subckt top CLK RST_N A1 A0 Q1 Q0 VDD VSS",
        "Xclkbuf_0_CLK clknet_0_CLK CLK VDD VSS sg13g2_buf_4",    # CDL has A before X
        "Xq_0__DFF_PN0 Q0 clknet_0_CLK n016 RST_N VDD VSS sg13g2_dfrbpq_1",
        "Xq_1__DFF_PN0 Q1 clknet_0_CLK A1 RST_N VDD VSS sg13g2_dfrbpq_1",
        "Xn062 n016 A0 A1 VDD VSS sg13g2_xor2_1",
        "XWIRE_CLK CLK VSS cparasitic c=2f",
        "XWIRE_Q0 Q0 VSS cparasitic c=1f",
        "XWIRE_clknet_0_CLK clknet_0_CLK VSS cparasitic c=10.5f",
        ".ends top",
    ]
    assert "4 cells, 10 transistors, 14 fF of wire" in result.stdout


def test_without_parasitics(tmp_path):
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert not [line for line in statements(out) if "cparasitic" in line]


def test_numeric_net_is_not_ground(tmp_path):
    """A net named _000_ must not become node 000, which SPICE reads as ground."""
    cdl = tmp_path / "zero.cdl"
    cdl.write_text((CASES / "routed.cdl").read_text().replace("_016_", "_000_"))
    result, out = run(tmp_path, cdl=cdl)
    assert result.returncode == 0, result.stderr
    nodes = {node for line in statements(out) for node in line.split()[1:-1]}
    assert "n000" in nodes and not any(node.isdigit() for node in nodes)


# FAILURES

def test_missing_cdl(tmp_path):
    fails(tmp_path, "No such file", cdl="absent.cdl")


def test_port_left_out(tmp_path):
    fails(tmp_path, "left out of the order: RST_N", ports="CLK A Q")


def test_unknown_port(tmp_path):
    fails(tmp_path, "port D is not in the netlist", ports="CLK RST_N A D Q")


def test_cell_not_in_kit(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text((CASES / "kit.spice").read_text().replace("sg13g2_xor2_1", "sg13g2_xnor2_1"))
    fails(tmp_path, "sg13g2_xor2_1 is not in the kit SPICE", kit=kit)


def test_pin_count_differs(tmp_path):
    cdl = tmp_path / "short.cdl"
    cdl.write_text((CASES / "routed.cdl").read_text().replace("A[0] A[1] VDD VSS sg13g2_xor2_1", "A[0] VDD VSS sg13g2_xor2_1"))
    fails(tmp_path, "does not match the pins of sg13g2_xor2_1", cdl=cdl)


def test_spef_net_not_in_netlist(tmp_path):
    spef = tmp_path / "other.spef"
    spef.write_text((CASES / "routed_spef.txt").read_text().replace("*2 clknet_0_CLK", "*2 clknet_9_CLK"))
    fails(tmp_path, "net clknet_9_CLK is not in", spef=spef)


def test_spef_without_unit(tmp_path):
    spef = tmp_path / "unitless.spef"
    spef.write_text((CASES / "routed_spef.txt").read_text().replace("*C_UNIT 1 PF\n", ""))
    fails(tmp_path, "no *C_UNIT", spef=spef)
