#!/usr/bin/env python3
import argparse
import re
import sys
import textwrap
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = "scripts/netlist_spice.py"
SUPPLIES = ("VDD", "VSS")
RESERVED = {"VDD", "VSS", "GND", "0"}     # SPICE names compare without case
DIRECTIONS = ("input", "output", "inout")
KEYWORDS = {"module", "endmodule", "assign", "wire", "reg", "signed", *DIRECTIONS}


class ConvertError(Exception):
    def __init__(self, message, path=None, line=None):
        if path is not None:
            message = f"{path}:{line}: {message}" if line else f"{path}: {message}"
        super().__init__(message)


def read_text(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ConvertError(f"cannot read {what}: {error.strerror}", path) from None


def safe(name):
    """Verilog name as a SPICE name of letters, digits and single underscores."""
    return re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_") or "n"


def unique(base, taken):
    name, k = base, 1
    while name.upper() in taken:
        k += 1
        name = f"{base}_{k}"
    taken.add(name.upper())
    return name


# KIT SPICE

def spice_lines(path):
    """(line number, words) of every statement, with '+' continuations joined."""
    lines = []
    for number, line in enumerate(read_text(path, "kit SPICE").splitlines(), 1):
        line = re.sub(r"\s\$.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1][1].extend(line[1:].split())
        else:
            lines.append((number, line.split()))
    return lines


def read_kit(path):
    """{cell: (ports, device count)} of the .subckt blocks in a SPICE file."""
    ports, elements, cell = {}, {}, None
    for number, words in spice_lines(path):
        key = words[0].lower()
        if key == ".subckt":
            if cell is not None:
                raise ConvertError(f".subckt inside .subckt {cell}", path, number)
            if len(words) < 2 or words[1] in ports:
                raise ConvertError(".subckt without a new cell name", path, number)
            cell = words[1]
            ports[cell] = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            elements[cell] = []
        elif key == ".ends":
            if cell is None:
                raise ConvertError(".ends without .subckt", path, number)
            cell = None
        elif cell is not None and key[0] in "mx":
            # An X line that calls another cell of the file counts as that cell's devices.
            model = [word for word in words if "=" not in word][-1]
            elements[cell].append(model if key[0] == "x" else None)
    if cell is not None:
        raise ConvertError(f".subckt {cell} has no .ends", path)
    if not ports:
        raise ConvertError("no .subckt found", path)

    def devices(name, callers=()):
        if name in callers:
            raise ConvertError(f"subcircuit {name} calls itself", path)
        return sum(devices(model, callers + (name,)) if model in ports else 1 for model in elements[name])

    return {name: (ports[name], devices(name)) for name in ports}


# VERILOG

TOKEN = re.compile(r"""
    (?P<space> \s+ | //[^\n]* | /\*.*?\*/ | \(\*.*?\*\) )
  | (?P<number> (?:\d+\s*)?'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+ | \d+ )
  | (?P<name> [A-Za-z_][A-Za-z0-9_$]* | \\\S+ )
  | (?P<punct> [()\[\]{},;:.=\#] )
""", re.VERBOSE | re.DOTALL)


def tokenize(text, path):
    """(kind, text, line) tokens, ending with an 'end' token."""
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            near = text[position:position + 20].split("\n")[0]
            raise ConvertError(f"cannot parse near '{near}'", path, line)
        kind, word = match.lastgroup, match.group()
        if kind == "name" and word.startswith("\\"):
            word = word[1:]
        elif kind == "name" and word in KEYWORDS:
            kind = "keyword"
        if kind != "space":
            tokens.append((kind, word, line))
        line += match.group().count("\n")
        position = match.end()
    tokens.append(("end", "", line))
    return tokens


def constant_bits(text, path, line):
    """Bits of a Verilog constant as '0' and '1', MSB first."""
    match = re.fullmatch(r"(?:(\d+)\s*)?'[sS]?([bBoOdDhH])\s*(\S+)", text)
    width, base, digits = (int(match[1] or 32), match[2].lower(), match[3]) if match else (32, "d", text)
    if re.search(r"[xXzZ?]", digits):
        raise ConvertError(f"constant {text} has x or z bits, which SPICE cannot drive", path, line)
    try:
        value = int(digits.replace("_", ""), {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    except ValueError:
        raise ConvertError(f"cannot read constant {text}", path, line) from None
    return [str(value >> i & 1) for i in reversed(range(width))]


# A net bit is (name, index), with index None for a scalar. A constant bit is '0' or '1'.
@dataclass
class Module:
    name: str
    line: int
    header: list = field(default_factory=list)          # port names in header order
    directions: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)            # name -> indices, left first, [None] if scalar
    cells: list = field(default_factory=list)           # (cell, instance, {pin: bit}, line)
    assigns: list = field(default_factory=list)         # (left bits, right bits, line)


class Parser:
    """Reader of the structural Verilog that Yosys's write_verilog produces."""

    def __init__(self, text, path):
        self.tokens = tokenize(text, path)
        self.path = path
        self.i = 0

    # TOKENS

    def line(self):
        return self.tokens[self.i][2]

    def error(self, message, line=None):
        return ConvertError(message, self.path, line or self.line())

    def at(self, word):
        kind, text, _ = self.tokens[self.i]
        return kind != "name" and text == word

    def accept(self, word):
        if self.at(word):
            self.i += 1
            return True
        return False

    def found(self):
        return self.tokens[self.i][1] or "end of file"

    def expect(self, word):
        if not self.accept(word):
            raise self.error(f"expected '{word}', found '{self.found()}'")

    def name(self, what):
        kind, text, _ = self.tokens[self.i]
        if kind != "name":
            raise self.error(f"expected {what}, found '{self.found()}'")
        self.i += 1
        return text

    def names(self, what):
        names = [self.name(what)]
        while self.accept(","):
            names.append(self.name(what))
        return names

    def integer(self):
        kind, text, _ = self.tokens[self.i]
        if kind != "number" or not text.isdigit():
            raise self.error(f"expected a plain integer, found '{self.found()}'")
        self.i += 1
        return int(text)

    # STATEMENTS

    def modules(self):
        modules = {}
        while self.tokens[self.i][0] != "end":
            line = self.line()
            self.expect("module")
            module = Module(self.name("a module name"), line)
            if module.name in modules:
                raise self.error(f"module {module.name} defined twice", line)
            modules[module.name] = module
            self.module_body(module)
        if not modules:
            raise ConvertError("no module found", self.path)
        return modules

    def module_body(self, module):
        if self.accept("(") and not self.accept(")"):
            module.header = self.names("a port name")
            self.expect(")")
        self.expect(";")
        while not self.accept("endmodule"):
            kind, word, line = self.tokens[self.i]
            if kind == "end":
                raise self.error(f"module {module.name} has no endmodule")
            if kind == "keyword" and word in DIRECTIONS + ("wire", "reg"):
                self.i += 1
                self.declaration(module, word, line)
            elif self.accept("assign"):
                left = self.bits(module)
                self.expect("=")
                module.assigns.append((left, self.bits(module), line))
                self.expect(";")
            else:
                self.instance(module, line)
        for port in module.header:
            if port not in module.directions:
                raise self.error(f"port {port} of module {module.name} has no direction", module.line)

    def declaration(self, module, kind, line):
        while self.accept("wire") or self.accept("reg") or self.accept("signed"):
            pass
        indices = self.indices() or [None]
        for name in self.names("a net name"):
            if module.nets.setdefault(name, indices) != indices:
                raise self.error(f"net {name} declared again with another width", line)
            if kind not in DIRECTIONS:
                continue
            if kind == "inout":
                raise self.error(f"inout port {name} is not supported", line)
            if name not in module.header:
                raise self.error(f"{kind} {name} is not in the port list of {module.name}", line)
            if module.directions.setdefault(name, kind) != kind:
                raise self.error(f"port {name} declared both {module.directions[name]} and {kind}", line)
        self.expect(";")

    def indices(self):
        """Indices of an optional [left:right], left first."""
        if not self.accept("["):
            return None
        left = self.integer()
        self.expect(":")
        right = self.integer()
        self.expect("]")
        step = 1 if right >= left else -1
        return list(range(left, right + step, step))

    def instance(self, module, line):
        cell = self.name("a cell name")
        instance = self.name("an instance name")
        pins = {}
        self.expect("(")
        if not self.at(")"):
            while True:
                self.expect(".")
                pin = self.name("a pin name")
                self.expect("(")
                bits = [] if self.at(")") else self.bits(module)
                self.expect(")")
                if pin in pins:
                    raise self.error(f"instance {instance} connects pin {pin} twice", line)
                if len(bits) > 1:
                    raise self.error(f"instance {instance} connects {len(bits)} bits to pin {pin}", line)
                pins[pin] = bits[0] if bits else None
                if not self.accept(","):
                    break
        self.expect(")")
        self.expect(";")
        module.cells.append((cell, instance, pins, line))

    def bits(self, module):
        """Bits of a net, part select, constant or concatenation, MSB first."""
        kind, text, line = self.tokens[self.i]
        if self.accept("{"):
            bits = self.bits(module)
            while self.accept(","):
                bits += self.bits(module)
            self.expect("}")
            return bits
        if kind == "number":
            self.i += 1
            return constant_bits(text, self.path, line)
        name = self.name("a net, constant or {concatenation}")
        if name not in module.nets:
            raise self.error(f"net {name} is not declared", line)
        indices = module.nets[name]
        if not self.accept("["):
            return [(name, i) for i in indices]
        left = self.integer()
        right = self.integer() if self.accept(":") else left
        self.expect("]")
        for i in (left, right):
            if i not in indices:
                raise self.error(f"index {i} is outside net {name}", line)
        first, last = indices.index(left), indices.index(right)
        if first > last:
            raise self.error(f"part select {name}[{left}:{right}] runs against the declared direction", line)
        return [(name, i) for i in indices[first:last + 1]]


# CONVERSION

def bit_text(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def port_bits(module, port):
    """(bit, SPICE name) of every bit of a port, left index first."""
    indices = module.nets[port]
    if indices == [None]:
        return [((port, None), safe(port).upper())]
    base = re.sub(r"[^A-Za-z0-9]", "", port).upper() or "P"
    return [((port, i), f"{base}{i}") for i in indices]


def convert(netlist, kit_path, top=None, order=None,
            buffer="sg13g2_buf_1:A:X", tie_lo="sg13g2_tielo:L_LO", tie_hi="sg13g2_tiehi:L_HI"):
    """Return the SPICE text and a summary of cells and devices."""
    kit = read_kit(kit_path)
    modules = Parser(read_text(netlist, "netlist"), netlist).modules()
    if top is None and len(modules) > 1:
        raise ConvertError(f"{len(modules)} modules found ({', '.join(modules)}), give --top", netlist)
    if top is not None and top not in modules:
        raise ConvertError(f"module {top} not found", netlist)
    module = modules[top] if top else next(iter(modules.values()))

    # Ports
    order = module.header if order is None else order
    if Counter(order) != Counter(module.header):
        missing = " ".join(Counter(module.header) - Counter(order)) or "none"
        extra = " ".join(Counter(order) - Counter(module.header)) or "none"
        raise ConvertError(f"--ports does not match the ports of {module.name}, missing {missing}, extra {extra}",
                           netlist, module.line)
    ports = {}                      # bit -> (SPICE name, direction)
    taken = set(RESERVED)
    for port in order:
        for bit, name in port_bits(module, port):
            if name.upper() in taken:
                raise ConvertError(f"port name {name} is taken by a supply, the ground or another port",
                                   netlist, module.line)
            taken.add(name.upper())
            ports[bit] = (name, module.directions[port])

    # Cell pins against the kit
    for cell, instance, pins, line in module.cells:
        if cell not in kit:
            raise ConvertError(f"cell {cell} (instance {instance}) is not in the kit SPICE {kit_path}", netlist, line)
        kit_pins = kit[cell][0]
        if not set(SUPPLIES) <= set(kit_pins):
            raise ConvertError(f"kit cell {cell} lacks a VDD or VSS port", kit_path)
        for pin in pins:
            if pin in SUPPLIES or pin not in kit_pins:
                raise ConvertError(f"instance {instance} connects {pin}, which is not a signal pin of {cell} "
                                   f"(kit pins {' '.join(kit_pins)})", netlist, line)
        for pin in kit_pins:
            if pin not in SUPPLIES and pin not in pins:
                raise ConvertError(f"instance {instance} leaves pin {pin} of {cell} unconnected", netlist, line)

    # Nets joined by assigns
    parent = {}

    def find(bit):
        while parent.setdefault(bit, bit) != bit:
            bit = parent[bit]
        return bit

    # Register the ports first. Every group then lists its ports in port order, which sets
    # the net names and the order of the buffers.
    for bit in ports:
        find(bit)
    for left, right, line in module.assigns:
        if len(left) != len(right):
            raise ConvertError(f"assign of {len(right)} bits to {len(left)} bits", netlist, line)
        for a, b in zip(left, right):
            if isinstance(a, str):
                raise ConvertError("assign to a constant", netlist, line)
            parent[find(a)] = find(b)
    for _, _, pins, _ in module.cells:
        for bit in pins.values():
            if bit is not None:
                find(bit)
    groups = {}
    for bit in list(parent):
        groups.setdefault(find(bit), []).append(bit)

    # Net names, tie cells and port buffers
    net_of, ties, buffers = {}, [], []
    for root, group in groups.items():
        constants = sorted({bit for bit in group if isinstance(bit, str)})
        members = [ports[bit] for bit in group if bit in ports]
        inputs = [name for name, direction in members if direction == "input"]
        outputs = [name for name, direction in members if direction == "output"]
        if len(constants) > 1:
            wires = ", ".join(bit_text(bit) for bit in group if not isinstance(bit, str))
            raise ConvertError(f"assigns join constant 0 and constant 1 ({wires})", netlist)
        if len(inputs) > 1:
            raise ConvertError(f"assigns join input ports {', '.join(inputs)}", netlist)
        if inputs and constants:
            raise ConvertError(f"input port {inputs[0]} is tied to constant {constants[0]}", netlist)
        if inputs or outputs:
            # Extra outputs get buffers because a subcircuit cannot short two of its ports.
            net, *others = inputs + outputs
            buffers += [(net, other) for other in others]
        elif constants:
            net = unique(f"tie{constants[0]}", taken)
        else:
            wires = [bit for bit in group if not isinstance(bit, str)]
            first = min(wires, key=lambda bit: (bit[0].startswith("_"), bit_text(bit)))
            net = unique(safe("n_" + bit_text(first)), taken)
        if constants:
            ties.append((constants[0], net))
        net_of[root] = net

    # Cell lines
    lines, counts, instances = [], Counter(), set()

    def place(cell, instance, nets):
        name = unique("X" + safe(instance), instances)
        lines.append(" ".join([name, *(pin if pin in SUPPLIES else nets[pin] for pin in kit[cell][0]), cell]))
        counts[cell] += 1

    def kit_cell(spec, pin_count, what):
        cell, *pins = spec.split(":")
        if len(pins) != pin_count:
            raise ConvertError(f"{what} cell {spec} needs {pin_count} pin names after the cell name")
        if cell not in kit:
            raise ConvertError(f"{what} cell {cell} is not in the kit SPICE", kit_path)
        for pin in pins:
            if pin not in kit[cell][0]:
                raise ConvertError(f"{what} cell {cell} has no pin {pin}", kit_path)
        return cell, pins

    for cell, instance, pins, _ in module.cells:
        nets = {pin: net_of[find(bit)] if bit is not None else unique(safe(f"nc_{instance}_{pin}"), taken)
                for pin, bit in pins.items()}
        place(cell, instance, nets)
    for value, net in ties:
        cell, (pin,) = kit_cell(tie_hi if value == "1" else tie_lo, 1, "tie")
        place(cell, f"tie_{net}", {pin: net})
    for net, port in buffers:
        cell, (source, sink) = kit_cell(buffer, 2, "buffer")
        place(cell, f"buf_{port}", {source: net, sink: port})

    # Text
    devices = sum(kit[cell][1] * count for cell, count in counts.items())
    summary = f"{len(lines)} cells, {devices} devices"
    port_names = [name for name, _ in ports.values()] + list(SUPPLIES)
    subckt = textwrap.wrap(" ".join([".subckt", module.name, *port_names]), width=100, subsequent_indent="+ ",
                           break_long_words=False, break_on_hyphens=False)
    text = "\n".join([
        f"* Generated by {SCRIPT} from {netlist} with cell ports from {Path(kit_path).name}. Do not edit.",
        f"* {summary} (transistors) in the kit cells used.",
        "* The kit cells are not in this file. Include the kit's cell SPICE before it.",
        "",
        *subckt,
        *lines,
        f".ends {module.name}",
        "",
    ])
    by_cell = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
    return text, f"{summary} ({by_cell})"


# COMMAND LINE

def write(path, text):
    """Write through a temporary file, which keeps an old output whole if the write fails."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    try:
        temporary.write_text(text)
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)


def main():
    parser = argparse.ArgumentParser(description="Write a gate-level Verilog netlist as a SPICE subcircuit "
                                                 "of kit cells, pins in the kit's port order.")
    parser.add_argument("netlist", help="flat gate-level Verilog (write_verilog -noattr)")
    parser.add_argument("kit_spice", help="the kit's standard-cell SPICE, for cell port order")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert, by default the only one")
    parser.add_argument("--ports", help="Verilog port names in subcircuit order, space or comma separated")
    parser.add_argument("--buffer", default="sg13g2_buf_1:A:X", help="CELL:IN:OUT for port-to-port nets")
    parser.add_argument("--tie-lo", default="sg13g2_tielo:L_LO", help="CELL:PIN for constant 0")
    parser.add_argument("--tie-hi", default="sg13g2_tiehi:L_HI", help="CELL:PIN for constant 1")
    parser.add_argument("-q", "--quiet", action="store_true", help="print no summary")
    args = parser.parse_args()
    order = re.split(r"[\s,]+", args.ports.strip()) if args.ports else None
    try:
        text, summary = convert(args.netlist, args.kit_spice, args.top, order, args.buffer, args.tie_lo, args.tie_hi)
        write(args.output, text)
    except ConvertError as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"netlist_spice: error: {args.output}: {error.strerror}", file=sys.stderr)
        return 1
    if not args.quiet:
        print(f"netlist_spice: wrote {args.output}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
