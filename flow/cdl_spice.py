#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class ConvertError(Exception):
    pass


def statements(path):
    """Words of each statement, with '+' continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConvertError(f"{path}: {error.strerror}") from None
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ConvertError(f"{path}: continuation before any statement")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def subcircuits(path):
    """{name: (pins, device count)} of every subcircuit in a SPICE or CDL file."""
    found, current = {}, None
    for words in statements(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ConvertError(f"{path}: .subckt without a name")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(words)
    if not found:
        raise ConvertError(f"{path}: no subcircuit")
    return found


def transistors(cell, kit, seen=()):
    """MOS devices in a kit cell, through nested subcircuit calls."""
    if cell in seen:
        raise ConvertError(f"{cell} calls itself")
    count = 0
    for words in kit[cell][1]:
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in kit:
            count += transistors(model, kit, (*seen, cell))
        elif "mos" in model.lower() or model.lower() in ("nfet", "pfet"):
            count += 1
    return count


def wire_capacitance(path):
    """{net: farads} from the *D_NET totals of a SPEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConvertError(f"{path}: {error.strerror}") from None
    unit = re.search(r"(?m)^\*C_UNIT\s+(\S+)\s+(FF|PF)\s*$", text)
    if not unit:
        raise ConvertError(f"{path}: no *C_UNIT in fF or pF")
    scale = float(unit.group(1)) * (1e-15 if unit.group(2) == "FF" else 1e-12)
    names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*D_NET")[0]))
    found = {}
    for net, total in re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)\s*$", text):
        name = names.get(net, net).replace("\\", "")
        try:
            found[name] = float(total) * scale
        except ValueError:
            raise ConvertError(f"{path}: capacitance of {name} is not a number: {total}") from None
    if not found:
        raise ConvertError(f"{path}: no *D_NET")
    return found


def safe(name):
    """Letters, digits and underscores, never starting with a digit (a net "000" would be ground)."""
    name = re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")
    return name if name and not name[0].isdigit() else f"n{name}"


def port_order(names, ports):
    """Subcircuit ports in the order asked for, buses MSB first, then the supplies."""
    bits = {}
    for port in ports:
        match = re.fullmatch(r"(.+)\[(\d+)\]", port)
        if match:
            bits.setdefault(match.group(1), []).append(int(match.group(2)))
        elif port not in SUPPLIES:
            bits[port] = None
    ordered = []
    for name in names:
        if name not in bits:
            raise ConvertError(f"port {name} is not in the netlist")
        indices = bits.pop(name)
        if indices is None:
            ordered.append((name, name))
        else:
            ordered += [(f"{name}[{i}]", f"{name}{i}") for i in sorted(indices, reverse=True)]
    if bits:
        raise ConvertError(f"netlist ports left out of the order: {' '.join(sorted(bits))}")
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise ConvertError(f"netlist has no supply port {' '.join(missing)}")
    return ordered + [(supply, supply) for supply in SUPPLIES]


def convert(cdl, masters, kit, top, names, spef=None):
    netlist = subcircuits(cdl)
    if top not in netlist:
        raise ConvertError(f"{cdl}: no subcircuit {top}")
    ports, instances = netlist[top]
    if len(set(ports)) != len(ports):
        raise ConvertError(f"{cdl}: a port of {top} is listed twice")
    master_pins = subcircuits(masters)
    kit_cells = subcircuits(kit)

    # NET AND INSTANCE NAMES
    taken = {"0", "GND"}
    nets = {}

    def claim(base):
        name, k = base, 1
        while name.upper() in taken:
            k += 1
            name = f"{base}_{k}"
        taken.add(name.upper())
        return name

    ordered = port_order(names, ports)
    for original, name in ordered:
        nets[original] = claim(name)

    def net(name):
        if name not in nets:
            nets[name] = claim(safe(name))
        return nets[name]

    # INSTANCES IN THE KIT'S PIN ORDER
    lines, used, devices = [], {}, 0
    for words in instances:
        if not words[0].upper().startswith("X") or len(words) < 3:
            raise ConvertError(f"{cdl}: not a cell instance: {' '.join(words)}")
        cell, nodes = words[-1], words[1:-1]
        if cell not in kit_cells:
            raise ConvertError(f"{cdl}: {cell} is not in the kit SPICE")
        if cell not in master_pins:
            raise ConvertError(f"{cdl}: {cell} is not in the CDL masters")
        order, spice_order = master_pins[cell][0], kit_cells[cell][0]
        if len(nodes) != len(order) or sorted(order) != sorted(spice_order):
            raise ConvertError(f"{cdl}: {words[0]} does not match the pins of {cell}")
        by_pin = dict(zip(order, nodes))
        lines.append(" ".join([claim("X" + safe(words[0][1:])), *(net(by_pin[pin]) for pin in spice_order), cell]))
        used[cell] = used.get(cell, 0) + 1
        devices += transistors(cell, kit_cells)
    if not lines:
        raise ConvertError(f"{cdl}: {top} has no instances")

    # WIRE CAPACITANCE
    # Each routed net's total, couplings included, lumped to VSS.
    wires = 0.0
    if spef is not None:
        for name, farads in sorted(wire_capacitance(spef).items()):
            if name not in nets:
                raise ConvertError(f"{spef}: net {name} is not in {cdl}")
            if farads > 0:
                lines.append(f"{claim('XWIRE_' + nets[name])} {nets[name]} VSS cparasitic c={farads * 1e15:.4g}f")
                wires += farads

    head = [f".subckt {top}"]
    for original, _ in ordered:
        if len(head[-1]) > 90:
            head.append("+")
        head[-1] += " " + nets[original]
    text = "\n".join([f"* {top}, routed, from {Path(cdl).name}, with pins in the kit SPICE's order",
                      *head, *lines, f".ends {top}", ""])
    return text, used, devices, wires


def main():
    parser = argparse.ArgumentParser(description="Turn a routed CDL netlist into a subcircuit of kit cells.")
    parser.add_argument("cdl")
    parser.add_argument("masters", help="CDL of the cells, whose pin order write_cdl used")
    parser.add_argument("kit", help="SPICE of the cells, whose pin order the subcircuit takes")
    parser.add_argument("--spef", help="routed parasitics, whose net totals go in as capacitors")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="port names in order; a bus goes MSB first")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    try:
        text, used, devices, wires = convert(args.cdl, args.masters, args.kit, args.top, args.ports.split(), args.spef)
    except ConvertError as error:
        print(f"cdl_spice: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    cells = ", ".join(f"{count} {cell}" for cell, count in sorted(used.items()))
    print(f"cdl_spice: wrote {args.output}: {sum(used.values())} cells, {devices} transistors, "
          f"{wires * 1e15:.0f} fF of wire ({cells})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
