#!/usr/bin/env python3
import argparse
import re
import sys
import textwrap
from pathlib import Path

from cdl_spice import ConvertError, statements, subcircuits

SUPPLIES = ("VDD", "VSS")
LOAD_UNITS = {"ff": 1e-15, "pf": 1e-12}


class PathError(Exception):
    pass


# LIBERTY

def group_end(text, start):
    """Index just past the brace that closes the group opened at text[start]."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise PathError("a Liberty group is not closed")


def top_level(body):
    """Simple attributes of a group, with its nested groups left out."""
    flat, depth = [], 0
    for char in body:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif depth == 0:
            flat.append(char)
    return dict(re.findall(r'(\w+)\s*:\s*"?([^";]*?)"?\s*;', "".join(flat)))


def groups(body, kind):
    """(name, inner text) of each group of one kind directly inside a body."""
    found = []
    for match in re.finditer(rf'\b{kind}\s*\(\s*"?([^")]*?)"?\s*\)\s*\{{', body):
        start = match.end() - 1
        if body[:match.start()].count("{") - body[:match.start()].count("}") == 0:
            found.append((match.group(1), body[start + 1:group_end(body, start) - 1]))
    return found


def liberty_cells(path, names):
    """{cell: {"pins": {pin: attributes}, "ff": attributes or None}} for the cells asked for."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PathError(f"{path}: {error.strerror}") from None
    unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*(\w+)\s*\)", text)
    if not unit or unit.group(2).lower() not in LOAD_UNITS:
        raise PathError(f"{path}: no capacitive_load_unit in ff or pf")
    scale = float(unit.group(1)) * LOAD_UNITS[unit.group(2).lower()]
    cells = {}
    for name in names:
        match = re.search(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
        if not match:
            raise PathError(f"{path}: no cell {name}")
        start = match.end() - 1
        body = text[start + 1:group_end(text, start) - 1]
        pins = {pin: top_level(inner) for pin, inner in groups(body, "pin")}
        for pin, attributes in pins.items():
            if "capacitance" in attributes:
                attributes["farads"] = float(attributes["capacitance"]) * scale
        flops = groups(body, "ff")
        cells[name] = {"pins": pins, "ff": top_level(flops[0][1]) if flops else None}
    return cells


# NETLIST

def instances(path, top):
    """Ports of the top subcircuit, its cell instances as (name, nodes, cell) and its wire capacitors."""
    ports, cells, wires, current = None, [], {}, None
    for words in statements(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1] if len(words) > 1 else None
            if current == top:
                ports = words[2:]
        elif keyword == ".ends":
            current = None
        elif current == top and not keyword.startswith("."):
            positional = [word for word in words if "=" not in word]
            if len(positional) < 3:
                raise PathError(f"{path}: not an instance: {' '.join(words)}")
            if positional[-1] == "cparasitic":
                wires[positional[1]] = " ".join(words)
            else:
                cells.append((positional[0], positional[1:-1], positional[-1]))
    if ports is None:
        raise PathError(f"{path}: no subcircuit {top}")
    return ports, cells, wires


class Netlist:
    def __init__(self, path, top, kit, liberty):
        self.ports, self.cells, self.wires = instances(path, top)
        names = sorted({cell for _, _, cell in self.cells})
        kit_pins = subcircuits(kit)
        missing = [name for name in names if name not in kit_pins]
        if missing:
            raise PathError(f"{kit}: no subcircuit {missing[0]}")
        self.library = liberty_cells(liberty, names)
        self.pins, self.loads = {}, {}
        for name, nodes, cell in self.cells:
            order = kit_pins[cell][0]
            if len(nodes) != len(order):
                raise PathError(f"{path}: {name} does not match the pins of {cell}")
            self.pins[name] = dict(zip(order, nodes))
            for pin, net in self.pins[name].items():
                self.loads.setdefault(net, []).append((name, pin))
        self.cell_of = {name: cell for name, _, cell in self.cells}

    def attributes(self, name, pin):
        return self.library[self.cell_of[name]]["pins"].get(pin, {})

    def direction(self, name, pin):
        return self.attributes(name, pin).get("direction")

    def buffer_pins(self, name):
        """(input, output) of a one-input cell whose output follows its input, else None."""
        pins = self.library[self.cell_of[name]]["pins"]
        inputs = [pin for pin, value in pins.items() if value.get("direction") == "input"]
        outputs = [pin for pin, value in pins.items() if value.get("direction") == "output"]
        if len(inputs) == 1 and len(outputs) == 1 and pins[outputs[0]].get("function", "").strip() == inputs[0]:
            return inputs[0], outputs[0]
        return None

    def driver(self, net):
        drivers = [(name, pin) for name, pin in self.loads.get(net, []) if self.direction(name, pin) == "output"]
        if len(drivers) > 1:
            raise PathError(f"net {net} has {len(drivers)} drivers")
        return drivers[0] if drivers else None


# TRACE

def clock_tree(netlist, clock):
    """Tree buffers in order from the root and every net that the tree reaches."""
    if clock not in netlist.ports:
        raise PathError(f"no port {clock}")
    buffers, nets, queue = [], [clock], [clock]
    while queue:
        net = queue.pop(0)
        for name, pin in netlist.loads.get(net, []):
            stage = netlist.buffer_pins(name)
            if stage and stage[0] == pin:
                output = netlist.pins[name][stage[1]]
                if output in nets:
                    raise PathError(f"the clock tree loops at {output}")
                buffers.append(name)
                nets.append(output)
                queue.append(output)
    if not buffers:
        raise PathError(f"{clock} drives no buffer, so the netlist has no clock tree (it may be from before "
                        "clock tree synthesis)")
    return buffers, nets


def register_of(netlist, output, tree_nets):
    """The register behind an output port, through at most one buffer, and that buffer."""
    if output not in netlist.ports:
        raise PathError(f"no port {output}")
    driver = netlist.driver(output)
    buffer = None
    if driver and netlist.buffer_pins(driver[0]):
        buffer = driver[0]
        driver = netlist.driver(netlist.pins[buffer][netlist.buffer_pins(buffer)[0]])
    if not driver or netlist.library[netlist.cell_of[driver[0]]]["ff"] is None:
        raise PathError(f"{output} is not driven by a register, directly or through one buffer")
    register = driver[0]
    clocks = [pin for pin, net in netlist.pins[register].items() if netlist.attributes(register, pin).get("clock") == "true"]
    if len(clocks) != 1:
        raise PathError(f"{register} has {len(clocks)} clock pins")
    if netlist.pins[register][clocks[0]] not in tree_nets:
        raise PathError(f"{register} behind {output} is not clocked from the clock tree")
    return register, buffer


def register_inputs(netlist, register):
    """Data and asynchronous reset pins of a register, from its Liberty ff group."""
    flop = netlist.library[netlist.cell_of[register]]["ff"]
    data = flop.get("next_state", "").strip()
    reset = re.fullmatch(r"!?\s*(\w+)", flop.get("clear", "").strip())
    pins = netlist.pins[register]
    if data not in pins or not reset or reset.group(1) not in pins:
        raise PathError(f"{register}: only registers with one data pin and a clear pin are supported")
    return data, reset.group(1)


# WRITE

def clock_path(path, kit, liberty, top, clock, outputs, name):
    netlist = Netlist(path, top, kit, liberty)
    buffers, tree_nets = clock_tree(netlist, clock)
    taken = {net.upper() for net in netlist.loads} | {port.upper() for port in netlist.ports}
    data_ports = [f"{output}_d" for output in outputs]
    clashes = [port for port in data_ports if port.upper() in taken]
    if clashes:
        raise PathError(f"port {clashes[0]} would join a net of the same name")

    # cells kept, with the nets that they drive
    kept, renamed, driven = list(buffers), {}, list(tree_nets)
    for output, data_port in zip(outputs, data_ports):
        register, buffer = register_of(netlist, output, tree_nets)
        data, reset = register_inputs(netlist, register)
        renamed[register] = {data: data_port, reset: "RST_N"}
        q_net = [net for pin, net in netlist.pins[register].items() if netlist.direction(register, pin) == "output"]
        kept.append(register)
        driven += q_net
        if buffer:
            kept.append(buffer)
            driven.append(output)

    lines = [f".subckt {name} {clock} RST_N {' '.join(data_ports)} {' '.join(outputs)} {' '.join(SUPPLIES)}"]
    lines.append("* CLOCK TREE")
    for cell in buffers:
        lines.append(" ".join([cell, *netlist.pins[cell].values(), netlist.cell_of[cell]]))
    lines.append("* REGISTERS AND OUTPUT BUFFERS")
    for cell in kept[len(buffers):]:
        nodes = [renamed.get(cell, {}).get(pin, net) for pin, net in netlist.pins[cell].items()]
        lines.append(" ".join([cell, *nodes, netlist.cell_of[cell]]))

    # every other pin on these nets is a capacitor of its Liberty capacitance
    lines.append("* OTHER LOADS")
    sinks = 0
    for net in driven:
        for cell, pin in netlist.loads[net]:
            if cell in kept:
                continue
            attributes = netlist.attributes(cell, pin)
            if attributes.get("direction") != "input" or "farads" not in attributes:
                raise PathError(f"{cell} pin {pin} on {net} is not an input with a capacitance")
            lines.append(f"CLOAD_{cell[1:]}_{pin} {net} VSS {attributes['farads'] * 1e15:.4g}f")
            sinks += 1

    lines.append("* WIRES")
    missing = [net for net in driven if net not in netlist.wires]
    if missing:
        raise PathError(f"net {missing[0]} has no wire capacitor, so the netlist is not the routed one")
    lines += [netlist.wires[net] for net in driven]
    lines.append(f".ends {name}")
    note = (f"Clock tree of {top} from {clock} to the registers of {' '.join(outputs)}, with their output "
            f"buffers, written by flow/clock_path.py from {path}. The pins of other cells on these nets are "
            f"capacitors of their pin capacitance in {Path(liberty).name}, so the other registers are not simulated.")
    head = ["* " + line for line in textwrap.wrap(note, 98)]
    summary = f"{len(buffers)} tree buffers, {len(outputs)} registers, {sinks} other loads"
    return "\n".join(head + lines) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description="Cut the clock path to some registers out of a routed netlist.")
    parser.add_argument("netlist", help="routed subcircuit with wire capacitors, from cdl_spice.py")
    parser.add_argument("kit", help="SPICE of the cells, for their pin order")
    parser.add_argument("liberty", help="Liberty of the cells, for pin directions, functions and capacitance")
    parser.add_argument("--top", required=True)
    parser.add_argument("--clock", default="CLK")
    parser.add_argument("--outputs", required=True, help="output ports whose registers are kept")
    parser.add_argument("--name", default="clock_path", help="name of the subcircuit written")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    try:
        text, summary = clock_path(args.netlist, args.kit, args.liberty, args.top, args.clock,
                                   args.outputs.split(), args.name)
    except (PathError, ConvertError) as error:
        print(f"clock_path: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"clock_path: wrote {args.output}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
