"""Gate-level netlist of the logic, as Yosys writes it."""

import re
from dataclasses import dataclass, field

TOKEN = re.compile(
    r"\s*(?:(/\*.*?\*/)|(//[^\n]*)|(\\\S+)|(\d+'[bhdo][0-9a-fA-FxXzZ_]+)|(\d+)|([A-Za-z_][A-Za-z0-9_$]*)|(.))",
    re.S,
)


@dataclass
class Cell:
    kind: str
    name: str
    pins: dict


@dataclass
class Netlist:
    module: str
    ports: list
    directions: dict
    ranges: dict
    cells: list = field(default_factory=list)
    aliases: dict = field(default_factory=dict)

    def net(self, bit):
        """Return the net that a bit belongs to, after every assign."""
        while bit in self.aliases:
            bit = self.aliases[bit]
        return bit

    def port_bits(self):
        """List the port bits in port order, each with its direction."""
        bits = []
        for port in self.ports:
            for bit in self.expand(port):
                bits.append((bit, self.directions[port]))
        return bits

    def expand(self, name):
        """Give the bits of a whole wire, in the order of its declaration."""
        if name not in self.ranges:
            return [name]
        first, last = self.ranges[name]
        step = 1 if last >= first else -1
        return [f"{name}[{index}]" for index in range(first, last + step, step)]


def tokens(text):
    for match in TOKEN.finditer(text):
        comment, line_comment, escaped, sized, number, word, other = match.groups()
        if comment or line_comment:
            continue
        if escaped:
            yield escaped[1:]
        elif sized:
            yield ("const", sized)
        elif number:
            yield ("number", number)
        elif word:
            yield word
        elif other and not other.isspace():
            yield ("punct", other)


def constant_bits(text):
    width, value = text.split("'")
    base, digits = value[0], value[1:].replace("_", "")
    number = int(digits, {"b": 2, "h": 16, "d": 10, "o": 8}[base])
    return [f"1'b{(number >> shift) & 1}" for shift in range(int(width) - 1, -1, -1)]


class Reader:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self, expected=None):
        item = self.peek()
        if item is None:
            raise ValueError("netlist ends early")
        if expected is not None and item != expected and item != ("punct", expected):
            raise ValueError(f"expected {expected!r}, found {item!r}")
        self.position += 1
        return item

    def is_punct(self, symbol):
        return self.peek() == ("punct", symbol)

    def number(self):
        sign = 1
        if self.is_punct("-"):
            self.take()
            sign = -1
        kind, value = self.take()
        return sign * int(value)

    def expression(self, netlist):
        """Read a wire, a bit, a constant or a concatenation, as a list of bits."""
        if self.is_punct("{"):
            self.take()
            bits = []
            while True:
                bits.extend(self.expression(netlist))
                if self.is_punct(","):
                    self.take()
                    continue
                self.take("}")
                return bits
        item = self.take()
        if isinstance(item, tuple) and item[0] == "const":
            return constant_bits(item[1])
        name = item
        if self.is_punct("["):
            self.take()
            first = self.number()
            if self.is_punct(":"):
                self.take()
                last = self.number()
                self.take("]")
                step = 1 if last >= first else -1
                return [f"{name}[{index}]" for index in range(first, last + step, step)]
            self.take("]")
            return [f"{name}[{first}]"]
        return netlist.expand(name)


def read(path):
    """Read a flat Yosys netlist of one module."""
    reader = Reader(open(path).read())
    reader.take("module")
    module = reader.take()
    reader.take("(")
    ports = []
    while not reader.is_punct(")"):
        item = reader.take()
        if item != ("punct", ","):
            ports.append(item)
    reader.take(")")
    reader.take(";")
    netlist = Netlist(module, ports, {}, {})

    # Read declarations, cells and assigns up to endmodule
    while True:
        item = reader.take()
        if item == "endmodule":
            break
        if item in ("input", "output", "inout", "wire"):
            declared = None
            if reader.is_punct("["):
                reader.take()
                first = reader.number()
                reader.take(":")
                last = reader.number()
                reader.take("]")
                declared = (first, last)
            names = [reader.take()]
            while reader.is_punct(","):
                reader.take()
                names.append(reader.take())
            reader.take(";")
            for name in names:
                if declared:
                    netlist.ranges[name] = declared
                if item != "wire":
                    netlist.directions[name] = item
        elif item == "assign":
            left = reader.expression(netlist)
            reader.take("=")
            right = reader.expression(netlist)
            reader.take(";")
            if len(left) != len(right):
                raise ValueError(f"assign of {len(right)} bits to {len(left)}")
            for target, source in zip(left, right):
                netlist.aliases[target] = source
        elif isinstance(item, str):
            name = reader.take()
            reader.take("(")
            pins = {}
            while not reader.is_punct(")"):
                reader.take(".")
                pin = reader.take()
                reader.take("(")
                bits = reader.expression(netlist)
                reader.take(")")
                if len(bits) != 1:
                    raise ValueError(f"pin {pin} of {name} has {len(bits)} bits")
                pins[pin] = bits[0]
                if reader.is_punct(","):
                    reader.take()
            reader.take(")")
            reader.take(";")
            netlist.cells.append(Cell(item, name, pins))
        else:
            raise ValueError(f"unexpected {item!r} in the netlist")

    # Resolve every pin to its net
    for cell in netlist.cells:
        cell.pins = {pin: netlist.net(bit) for pin, bit in cell.pins.items()}
    return netlist


def kit_ports(path):
    """Read each cell's port order from the kit's SPICE netlist."""
    ports = {}
    for line in open(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def kit_definitions(path, names):
    """Copy the named cells' subcircuits out of the kit's SPICE netlist."""
    lines, keep = [], False
    for line in open(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1] in names
        if keep:
            lines.append(line.rstrip("\n"))
        if words and words[0].lower() == ".ends":
            keep = False
    return lines


def output_drivers(netlist, liberty_outputs):
    """Map each net to the cell and pin that drive it."""
    drivers = {}
    for cell in netlist.cells:
        for pin, net in cell.pins.items():
            if pin in liberty_outputs.get(cell.kind, ()):
                if net in drivers:
                    raise ValueError(f"net {net} has two drivers")
                drivers[net] = (cell, pin)
    return drivers


def liberty_outputs(path):
    """Read the output pins of each cell in a Liberty file."""
    outputs, cell, pin = {}, None, None
    for line in open(path):
        cell_match = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if cell_match:
            cell = cell_match.group(1)
            outputs.setdefault(cell, set())
            continue
        pin_match = re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if pin_match:
            pin = pin_match.group(1)
            continue
        if cell and pin and re.match(r"\s*direction\s*:\s*\"?output", line):
            outputs[cell].add(pin)
    return outputs
