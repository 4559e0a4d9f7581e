import argparse
import os
import re
import sys
from pathlib import Path

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
DEVICE_PREFIXES = ("X", "M", "R", "C", "D", "Q")
TIE_CELL = "sky130_fd_sc_hd__conb_1"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"


class NetlistError(Exception):
    pass


# KIT CELLS
def read_cells(paths):
    """Map each subcircuit to its pins, in .subckt order, and its device count."""
    cells = {}
    for path in paths:
        name = None
        for line in joined_lines(Path(path)):
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                name = fields[1]
                pins = [field for field in fields[2:] if "=" not in field]
                cells[name] = {"pins": pins, "devices": 0}
            elif keyword == ".ends":
                name = None
            elif name and fields[0][0].upper() in DEVICE_PREFIXES:
                cells[name]["devices"] += 1
    if not cells:
        raise NetlistError("no subcircuits in the cell files")
    return cells


def joined_lines(path):
    if not path.is_file():
        raise NetlistError(f"{path}: missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    return lines


def read_outputs(path):
    """Output pins of each Liberty cell, the only pins that may be left open."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: missing")
    outputs = {}
    cell = pin = None
    for line in path.read_text().splitlines():
        line = line.strip()
        found = re.match(r'cell\s*\(\s*"?([^")\s]+)"?\s*\)', line)
        if found:
            cell, pin = found.group(1), None
            outputs[cell] = set()
            continue
        found = re.match(r'pin\s*\(\s*"?([^")\s]+)"?\s*\)', line)
        if found:
            pin = found.group(1)
            continue
        found = re.match(r'direction\s*:\s*"?(\w+)"?\s*;', line)
        if found and cell and pin and found.group(1) == "output":
            outputs[cell].add(pin)
    if not outputs:
        raise NetlistError(f"{path}: no cells")
    return outputs


# VERILOG TOKENS
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBhHdDoO]\s*[0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE)


def tokens(text, source):
    def blank(match):
        return "\n" * match.group(0).count("\n") + " "

    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", blank, text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{source}:{line}: cannot parse {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group(0)
        if kind != "space":
            if kind == "escaped":
                value = value[1:]
            found.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return found


class Parser:
    def __init__(self, text, source):
        self.items = tokens(text, source)
        self.source = source
        self.index = 0

    def peek(self):
        if self.index >= len(self.items):
            return ("end", "", self.items[-1][2] if self.items else 0)
        return self.items[self.index]

    def take(self, expected=None):
        kind, value, line = self.peek()
        if kind == "end":
            raise NetlistError(f"{self.source}: ends early")
        if expected is not None and value != expected:
            self.fail(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def take_name(self):
        kind, value, _ = self.peek()
        if kind not in ("name", "escaped"):
            self.fail(f"expected a name, found {value!r}")
        self.index += 1
        return value

    def take_number(self):
        kind, value, _ = self.peek()
        if kind != "number":
            self.fail(f"expected a number, found {value!r}")
        self.index += 1
        return int(value)

    def fail(self, message):
        raise NetlistError(f"{self.source}:{self.peek()[2]}: {message}")


# VERILOG MODULE
class Module:
    def __init__(self):
        self.name = None
        self.header = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        """The bits of a declared net, left index first, or None for a scalar."""
        if name not in self.ranges:
            return None
        left, right = self.ranges[name]
        step = 1 if right >= left else -1
        return list(range(left, right + step, step))


def parse(text, source="netlist"):
    parser = Parser(text, source)
    module = Module()
    parser.take("module")
    module.name = parser.take_name()
    if parser.peek()[1] == "(":
        parser.take("(")
        while parser.peek()[1] != ")":
            module.header.append(parser.take_name())
            if parser.peek()[1] != ")":
                parser.take(",")
        parser.take(")")
    parser.take(";")
    while True:
        kind, word, _ = parser.peek()
        if word == "endmodule" and kind == "name":
            parser.take()
            break
        if kind == "name" and word in ("input", "output", "inout", "wire"):
            declaration(parser, module)
        elif kind == "name" and word == "assign":
            parser.take()
            left = expression(parser)
            parser.take("=")
            right = expression(parser)
            parser.take(";")
            module.assigns.append((left, right, parser.peek()[2]))
        elif kind in ("name", "escaped"):
            module.instances.append(instance(parser))
        else:
            parser.fail(f"unexpected {word!r}")
    if parser.peek()[0] != "end":
        parser.fail("text after endmodule")
    for port in module.header:
        if port not in module.directions:
            raise NetlistError(f"{source}: port {port} has no direction")
    return module


def declaration(parser, module):
    word = parser.take()
    span = None
    if parser.peek()[1] == "[":
        parser.take("[")
        left = parser.take_number()
        parser.take(":")
        right = parser.take_number()
        parser.take("]")
        span = (left, right)
    while True:
        name = parser.take_name()
        if span:
            if name in module.ranges and module.ranges[name] != span:
                parser.fail(f"{name} declared with two ranges")
            module.ranges[name] = span
        if word != "wire":
            module.directions[name] = word
        if parser.peek()[1] != ",":
            break
        parser.take(",")
    parser.take(";")


def expression(parser):
    """An expression as a list of items, left first: ('net', name, index or None,
    None or (left, right)) or ('const', bit)."""
    kind, value, _ = parser.peek()
    if value == "{":
        parser.take("{")
        items = []
        while True:
            items.extend(expression(parser))
            if parser.peek()[1] != ",":
                break
            parser.take(",")
        parser.take("}")
        return items
    if kind == "constant":
        parser.take()
        return constant_bits(value, parser)
    name = parser.take_name()
    if parser.peek()[1] == "[":
        parser.take("[")
        left = parser.take_number()
        if parser.peek()[1] == ":":
            parser.take(":")
            right = parser.take_number()
            parser.take("]")
            return [("net", name, None, (left, right))]
        parser.take("]")
        return [("net", name, left, None)]
    return [("net", name, None, None)]


def constant_bits(text, parser):
    size, _, rest = text.replace(" ", "").partition("'")
    base = rest.lstrip("sS")[0].lower()
    digits = rest.lstrip("sS")[1:].replace("_", "")
    if re.search(r"[xXzZ]", digits):
        parser.fail(f"constant {text} holds an unknown bit")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = int(size) if size else max(1, value.bit_length())
    if value >> width:
        parser.fail(f"constant {text} does not fit its width")
    return [("const", (value >> bit) & 1) for bit in reversed(range(width))]


def instance(parser):
    cell = parser.take_name()
    name = parser.take_name()
    line = parser.peek()[2]
    parser.take("(")
    pins = {}
    while parser.peek()[1] != ")":
        parser.take(".")
        pin = parser.take_name()
        parser.take("(")
        connection = [] if parser.peek()[1] == ")" else expression(parser)
        parser.take(")")
        if pin in pins:
            parser.fail(f"instance {name}: pin {pin} connected twice")
        pins[pin] = connection
        if parser.peek()[1] != ")":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    return {"cell": cell, "name": name, "pins": pins, "line": line}


# NETS
class Nets:
    """Joins the bits that assigns make one net."""

    def __init__(self, module, source):
        self.module = module
        self.source = source
        self.parent = {}

    def expand(self, items, line):
        bits = []
        for item in items:
            if item[0] == "const":
                bits.append(("const", item[1]))
                continue
            _, name, index, span = item
            declared = self.module.bits(name)
            if index is not None or span is not None:
                if declared is None:
                    raise NetlistError(f"{self.source}:{line}: {name} is not a bus")
                left, right = span if span else (index, index)
                step = 1 if right >= left else -1
                chosen = list(range(left, right + step, step))
                if any(bit not in declared for bit in chosen):
                    raise NetlistError(f"{self.source}:{line}: {name}[{left}:{right}] out of range")
                bits.extend(("bit", name, bit) for bit in chosen)
            elif declared is None:
                bits.append(("bit", name, None))
            else:
                bits.extend(("bit", name, bit) for bit in declared)
        return bits

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def bit_text(key):
    if key[0] == "const":
        return f"1'b{key[1]}"
    return key[1] if key[2] is None else f"{key[1]}[{key[2]}]"


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_\[\]]", "_", text)


def port_bits(module, order):
    """Port bits in the given order of port names; a bus goes from its index 0 up."""
    ports = [name for name in module.header]
    if sorted(order) != sorted(ports):
        raise NetlistError(f"ports {' '.join(ports)} do not match {' '.join(order)}")
    bits = []
    for name in order:
        declared = module.bits(name)
        if declared is None:
            bits.append(("bit", name, None))
        else:
            bits.extend(("bit", name, bit) for bit in sorted(declared))
    return bits


# CONVERSION
def convert(module, cells, outputs, order, source="netlist"):
    """Return the subcircuit's lines and counts of the kept and dropped instances."""
    nets = Nets(module, source)
    for left, right, line in module.assigns:
        left_bits, right_bits = nets.expand(left, line), nets.expand(right, line)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"{source}:{line}: assign of {len(right_bits)} bits to {len(left_bits)}")
        for a, b in zip(left_bits, right_bits):
            nets.join(a, b)

    ports = port_bits(module, order)
    classes = {}
    for port in ports:
        classes.setdefault(nets.find(port), []).append(port)
    for key in list(nets.parent):
        nets.find(key)

    names, used = {}, {"vdd", "vss"}

    def unique(text):
        name, count = spice_name(text), 1
        while name.lower() in used:
            name, count = f"{spice_name(text)}_{count}", count + 1
        used.add(name.lower())
        return name

    port_names = []
    for port in ports:
        name = spice_name(bit_text(port))
        if name.lower() in used:
            raise NetlistError(f"port {bit_text(port)} clashes with another port or a supply")
        used.add(name.lower())
        port_names.append(name)

    ties = []
    for port, name in zip(ports, port_names):
        root = nets.find(port)
        joined = [other for other in classes.get(root, []) if other != port]
        if joined:
            raise NetlistError(f"ports {bit_text(port)} and {bit_text(joined[0])} are one net")
        constant = [key for key in nets.parent if key[0] == "const" and nets.find(key) == root]
        if constant:
            ties.append((name, constant[0][1]))
        else:
            names[root] = name
    zero, one = nets.find(("const", 0)), nets.find(("const", 1))
    if zero == one:
        raise NetlistError(f"{source}: 1'b0 and 1'b1 are joined")
    names[zero], names[one] = "VSS", "VDD"

    def node(key):
        root = nets.find(key)
        if root not in names:
            names[root] = unique(bit_text(root))
        return names[root]

    lines, kept, dropped, instance_names = [], 0, 0, set()
    for item in module.instances:
        cell, where = item["cell"], f"{source}:{item['line']}"
        if cell not in cells:
            raise NetlistError(f"{where}: unknown cell {cell}")
        pins = cells[cell]["pins"]
        for pin in item["pins"]:
            if pin not in pins:
                raise NetlistError(f"{where}: {cell} has no pin {pin}")
        if cells[cell]["devices"] == 0:
            dropped += 1
            continue
        label = unique_instance(item["name"], instance_names)
        connections = []
        for pin in pins:
            if pin in POWER:
                connections.append(POWER[pin])
                continue
            bits = nets.expand(item["pins"].get(pin, []), item["line"])
            if not bits:
                if pin not in outputs.get(cell, set()):
                    raise NetlistError(f"{where}: input {pin} of {item['name']} is open")
                connections.append(unique(f"{label}_{pin}_open"))
            elif len(bits) != 1:
                raise NetlistError(f"{where}: {len(bits)} bits on pin {pin} of {item['name']}")
            else:
                connections.append(node(bits[0]))
        lines.append(f"X{label} {' '.join(connections)} {cell}")
        kept += 1

    for name, bit in ties:
        if TIE_CELL not in cells:
            raise NetlistError(f"port {name} is a constant and there is no {TIE_CELL}")
        label = unique_instance(f"tie_{name}", instance_names)
        tie = {"HI": name if bit else unique(f"{label}_HI_open"),
               "LO": unique(f"{label}_LO_open") if bit else name}
        connections = [POWER.get(pin) or tie[pin] for pin in cells[TIE_CELL]["pins"]]
        lines.append(f"X{label} {' '.join(connections)} {TIE_CELL}")
        kept += 1

    header = [f".subckt {module.name} {' '.join(port_names)} VDD VSS"]
    return header + lines + [f".ends {module.name}"], kept, dropped


def unique_instance(text, used):
    base = re.sub(r"[^A-Za-z0-9_]", "_", text)
    name, count = base, 1
    while name.lower() in used:
        name, count = f"{base}_{count}", count + 1
    used.add(name.lower())
    return name


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    base = Path(root) / KIT_CELLS
    spice = sorted((base / "spice").glob("*.spice"))
    if not spice:
        raise NetlistError(f"{base / 'spice'}: no cell files")
    return spice, base / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def main(argv=None):
    arguments = argparse.ArgumentParser(description="Gate-level Verilog to a SPICE subcircuit of kit cells")
    arguments.add_argument("netlist")
    arguments.add_argument("output")
    arguments.add_argument("--ports", required=True,
                           help="port names in subcircuit order, comma separated; buses go from bit 0 up")
    arguments.add_argument("--cells", action="append", help="SPICE cell files (default: the kit's)")
    arguments.add_argument("--liberty", help="Liberty file for the output pins (default: the kit's tt)")
    options = arguments.parse_args(argv)
    try:
        spice, liberty = kit_files() if not (options.cells and options.liberty) else (None, None)
        cells = read_cells(options.cells or spice)
        outputs = read_outputs(options.liberty or liberty)
        source = Path(options.netlist)
        if not source.is_file():
            raise NetlistError(f"{source}: missing")
        module = parse(source.read_text(), str(source))
        order = [name for name in options.ports.split(",") if name]
        lines, kept, dropped = convert(module, cells, outputs, order, str(source))
    except NetlistError as error:
        print(f"verilog_spice: {error}", file=sys.stderr)
        return 1
    title = f"* {module.name}, {kept} kit cells from {source.name}"
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    Path(options.output).write_text("\n".join([title, *lines]) + "\n")
    print(f"{module.name}: {kept} cells kept, {dropped} fill and tap cells dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
