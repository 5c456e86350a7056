"""Gate netlist converter: Yosys Verilog of sky130_fd_sc_hd cells to one SPICE subcircuit."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELL_PREFIX = "sky130_fd_sc_hd__"
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_DIR = Path("sky130A/libs.ref/sky130_fd_sc_hd")


class GatenetError(Exception):
    """The netlist or the kit files cannot be converted."""


# Kit cells

def read_kit_pins(path):
    """Return {cell: [pins in .subckt order]} from the kit SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GatenetError(f"cannot read kit SPICE file {path}: {error.strerror}") from None

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise GatenetError(f"{path}: .subckt line without a name")
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise GatenetError(f"{path}: no .subckt found")
    return pins


def read_kit_outputs(path):
    """Return {cell: set of output pins} from the kit's blackbox Verilog."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GatenetError(f"cannot read kit Verilog file {path}: {error.strerror}") from None

    outputs = {}
    for match in re.finditer(r"^\s*module\s+(\w+)(.*?)^\s*endmodule", text, re.M | re.S):
        names = re.findall(r"^\s*output\s+(?:\[[^\]]*\]\s*)?(\w+)\s*;", match.group(2), re.M)
        outputs[match.group(1)] = set(names)
    if not outputs:
        raise GatenetError(f"{path}: no module found")
    return outputs


# Verilog tokens

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<sized>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<mark>[()\[\]{}:;,.=#])
""", re.X | re.S)


@dataclass
class Token:
    kind: str
    text: str
    line: int


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:].split("\n", 1)[0].strip()
            raise GatenetError(f"{source}:{line}: cannot parse '{rest}'")
        kind = match.lastgroup
        if kind == "escaped":
            tokens.append(Token("name", match.group()[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


# Verilog structure

@dataclass
class Net:
    name: str
    msb: int | None = None
    lsb: int | None = None
    direction: str | None = None

    def indices(self):
        if self.msb is None:
            return [None]
        step = -1 if self.msb >= self.lsb else 1
        return list(range(self.msb, self.lsb + step, step))


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    name: str
    ports: list
    nets: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


class Parser:
    """Recursive descent over the structural subset of Verilog that Yosys writes."""

    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def peek(self, offset=0):
        index = self.index + offset
        return self.tokens[index] if index < len(self.tokens) else None

    def fail(self, message, token=None):
        token = token or self.peek() or (self.tokens[-1] if self.tokens else None)
        line = token.line if token else 1
        raise GatenetError(f"{self.source}:{line}: {message}")

    def take(self, kind=None, text=None):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        if (kind and token.kind != kind) or (text and token.text != text):
            wanted = text or kind
            self.fail(f"expected '{wanted}', found '{token.text}'", token)
        self.index += 1
        return token

    def accept(self, text):
        token = self.peek()
        if token is not None and token.kind == "mark" and token.text == text:
            self.index += 1
            return True
        return False

    def modules(self):
        found = []
        while self.peek() is not None:
            token = self.take("name")
            if token.text != "module":
                self.fail(f"unparsed statement starting with '{token.text}'", token)
            found.append(self.module())
        return found

    def module(self):
        name = self.take("name").text
        ports = []
        self.take("mark", "(")
        if not self.accept(")"):
            while True:
                token = self.peek()
                if token is not None and token.kind == "name" and token.text in ("input", "output", "inout"):
                    self.fail("ANSI port declarations are not supported", token)
                ports.append(self.take("name").text)
                if self.accept(")"):
                    break
                self.take("mark", ",")
        self.take("mark", ";")
        module = Module(name, ports)

        while True:
            token = self.take("name")
            if token.text == "endmodule":
                break
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module, token)
            elif token.text == "assign":
                self.assign(module)
            elif token.text in KEYWORDS:
                self.fail(f"unparsed statement '{token.text}'; only a structural netlist is handled", token)
            else:
                self.instance(module, token)

        for port in ports:
            net = module.nets.get(port)
            if net is None or net.direction is None:
                self.fail(f"port '{port}' of module '{name}' has no direction")
        return module

    def range(self):
        if not self.accept("["):
            return None, None
        msb = int(self.take("number").text)
        self.take("mark", ":")
        lsb = int(self.take("number").text)
        self.take("mark", "]")
        return msb, lsb

    def declaration(self, module, keyword):
        token = self.peek()
        if token is not None and token.kind == "name" and token.text in ("wire", "reg", "signed"):
            if token.text != "wire":
                self.fail(f"'{token.text}' declarations are not supported", token)
            self.index += 1
        msb, lsb = self.range()
        while True:
            name_token = self.take("name")
            name = name_token.text
            net = module.nets.get(name)
            if net is None:
                net = module.nets[name] = Net(name, msb, lsb)
            elif (net.msb, net.lsb) != (msb, lsb):
                self.fail(f"net '{name}' is declared with two different ranges", name_token)
            if keyword.text != "wire":
                if name not in module.ports:
                    self.fail(f"'{name}' is declared {keyword.text} but is not a port", name_token)
                net.direction = keyword.text
            if self.accept(";"):
                break
            self.take("mark", ",")

    def assign(self, module):
        while True:
            target = self.expression(module)
            self.take("mark", "=")
            source_token = self.peek()
            source = self.expression(module)
            target_bits = fit(target, None, self, source_token)
            source_bits = fit(source, len(target_bits), self, source_token)
            if any(not isinstance(bit, tuple) for bit in target_bits):
                self.fail("an assign target must be a net", source_token)
            if len(source_bits) != len(target_bits):
                self.fail(f"assign of {len(source_bits)} bits to {len(target_bits)} bits", source_token)
            module.assigns.extend(zip(target_bits, source_bits, strict=True))
            if self.accept(";"):
                break
            self.take("mark", ",")

    def instance(self, module, cell_token):
        if self.accept("#"):
            self.fail(f"parameters on instance of '{cell_token.text}' are not supported", cell_token)
        name = self.take("name").text
        self.take("mark", "(")
        pins = {}
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    self.fail(f"instance '{name}' must connect its pins by name")
                pin_token = self.take("name")
                self.take("mark", "(")
                if self.accept(")"):
                    bits = []
                else:
                    value_token = self.peek()
                    bits = fit(self.expression(module), 1, self, value_token)
                    if len(bits) != 1:
                        self.fail(f"pin {pin_token.text} of '{name}' takes one bit, not {len(bits)}", value_token)
                    self.take("mark", ")")
                if pin_token.text in pins:
                    self.fail(f"pin {pin_token.text} of '{name}' is connected twice", pin_token)
                pins[pin_token.text] = bits[0] if bits else None
                if self.accept(")"):
                    break
                self.take("mark", ",")
        self.take("mark", ";")
        module.instances.append(Instance(cell_token.text, name, pins, cell_token.line))

    def expression(self, module):
        """Return a list of bits, highest first, or ('unsized', value) for a plain number."""
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        if self.accept("{"):
            bits = []
            while True:
                part_token = self.peek()
                part = self.expression(module)
                if not isinstance(part, list):
                    self.fail("unsized number inside a concatenation", part_token)
                bits.extend(part)
                if self.accept("}"):
                    return bits
                self.take("mark", ",")
        if token.kind == "sized":
            self.index += 1
            return constant_bits(token, self)
        if token.kind == "number":
            self.index += 1
            return ("unsized", int(token.text))
        if token.kind == "name" and token.text not in KEYWORDS:
            self.index += 1
            net = module.nets.get(token.text)
            if net is None:
                self.fail(f"net '{token.text}' is used before it is declared", token)
            indices = net.indices()
            if self.accept("["):
                high = int(self.take("number").text)
                low = int(self.take("number").text) if self.accept(":") else high
                self.take("mark", "]")
                if net.msb is None:
                    self.fail(f"net '{net.name}' is not a bus", token)
                if high not in indices or low not in indices:
                    self.fail(f"index out of range on '{net.name}'", token)
                start, end = indices.index(high), indices.index(low)
                if end < start:
                    self.fail(f"part select on '{net.name}' runs against its range", token)
                indices = indices[start:end + 1]
            return [(net.name, index) for index in indices]
        self.fail(f"unparsed expression at '{token.text}'", token)


KEYWORDS = {
    "module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "always",
    "initial", "parameter", "localparam", "supply0", "supply1", "tri", "generate", "function",
    "task", "integer", "begin", "end", "specify", "primitive",
}


def constant_bits(token, parser):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", token.text)
    width_text, base, digits = match.groups()
    digits = digits.replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        parser.fail(f"constant {token.text} has undefined bits", token)
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base.lower()])
    width = int(width_text) if width_text else max(value.bit_length(), 1)
    if width < 1 or value >= 1 << width:
        parser.fail(f"constant {token.text} does not fit its width", token)
    return [str((value >> shift) & 1) for shift in range(width - 1, -1, -1)]


def fit(value, width, parser, token):
    """Resolve an unsized number to width bits; lists pass unchanged."""
    if isinstance(value, list):
        return value
    if width is None:
        parser.fail("a number cannot be an assign target", token)
    return [str((value[1] >> shift) & 1) for shift in range(width - 1, -1, -1)]


def parse_verilog(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GatenetError(f"cannot read netlist {path}: {error.strerror}") from None
    tokens = tokenize(text, path)
    modules = Parser(tokens, path).modules()
    if not modules:
        raise GatenetError(f"{path}: no module found")
    return modules


# Node names

def spice_name(text):
    """A SPICE-safe spelling of a Verilog name."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    if not name or name[0].isdigit():
        name = "n" + name
    return name


def bit_name(bit):
    name, index = bit
    return spice_name(name if index is None else f"{name}_{index}")


class Nodes:
    """Union of nets joined by assigns, with one SPICE node for each group."""

    def __init__(self, module):
        self.module = module
        self.parent = {}
        self.bits = [(net.name, index) for net in module.nets.values() for index in net.indices()]
        self.ports = [(port, index) for port in module.ports for index in module.nets[port].indices()]
        self.check_names()

    def check_names(self):
        """SPICE folds case, so two nets must differ in more than case or punctuation."""
        seen = {name: name for name in ("vdd", "vss", "0")}
        for bit in self.bits:
            origin = bit[0] if bit[1] is None else f"{bit[0]}[{bit[1]}]"
            key = bit_name(bit).lower()
            if key in seen:
                raise GatenetError(f"net {origin} maps to node '{bit_name(bit)}', which {seen[key]} already takes")
            seen[key] = origin

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def resolve(self):
        """Merge assigned nets, and return the (port, node) pairs that need a 0 V source.

        A subcircuit port cannot be merged with another port or with a supply, so such an
        assign becomes a 0 V source between the two nodes. Any other group takes one name.
        """
        for target, source in self.module.assigns:
            self.parent[self.find(target)] = self.find(source)

        groups = {}
        for bit in self.bits + ["0", "1"]:
            groups.setdefault(self.find(bit), []).append(bit)

        self.node = {"0": "vss", "1": "vdd"}
        links = []
        port_set = set(self.ports)
        for members in groups.values():
            if "0" in members and "1" in members:
                raise GatenetError(f"an assign joins 1'b0 and 1'b1 through net {bit_name(members[0])}")
            nets = [bit for bit in members if bit not in ("0", "1")]
            ports = [bit for bit in self.ports if bit in members]
            if "0" in members or "1" in members:
                node = "vss" if "0" in members else "vdd"
                links.extend((bit_name(port), node) for port in ports)
            elif ports:
                node = bit_name(ports[0])
                links.extend((bit_name(port), node) for port in ports[1:])
            else:
                node = bit_name(nets[0])
            for bit in nets:
                self.node[bit] = bit_name(bit) if bit in port_set else node
        return links

    def of(self, bit):
        return self.node[bit]


# Conversion

def convert(module, kit_pins, kit_outputs, source):
    nodes = Nodes(module)
    links = nodes.resolve()

    port_nodes = [bit_name(bit) for bit in nodes.ports]
    lines = [f".subckt {module.name} vdd vss {' '.join(port_nodes)}"]

    instance_names = {}
    open_nodes = set()
    for instance in module.instances:
        where = f"{source}:{instance.line}: instance '{instance.name}'"
        if not instance.cell.startswith(CELL_PREFIX):
            raise GatenetError(f"{where}: unknown cell '{instance.cell}', not a {CELL_PREFIX[:-2]} cell")
        if instance.cell not in kit_pins:
            raise GatenetError(f"{where}: cell '{instance.cell}' is not defined in the kit SPICE file")
        pins = kit_pins[instance.cell]

        for pin in instance.pins:
            if pin not in pins:
                raise GatenetError(f"{where}: cell '{instance.cell}' has no pin {pin}")
            if pin in POWER_PINS:
                raise GatenetError(f"{where}: supply pin {pin} is connected in the netlist; "
                                   "only netlists without power pins are handled")

        instance_name = "X" + spice_name(instance.name)
        key = instance_name.lower()
        if key in instance_names:
            raise GatenetError(f"{where}: name '{instance_name}' is already taken by "
                               f"instance '{instance_names[key]}'")
        instance_names[key] = instance.name

        connected = []
        for pin in pins:
            if pin in POWER_PINS:
                connected.append(POWER_PINS[pin])
            elif instance.pins.get(pin) is not None:
                connected.append(nodes.of(instance.pins[pin]))
            elif pin in kit_outputs.get(instance.cell, ()):
                # Yosys leaves out unused outputs, such as the HI pin of a conb_1 tie cell
                node = f"open_{spice_name(instance.name)}_{pin}"
                open_nodes.add(node)
                connected.append(node)
            else:
                raise GatenetError(f"{where}: pin {pin} of '{instance.cell}' is not connected, "
                                   "and the kit does not list it as an output")
        lines.append(f"{instance_name} {' '.join(connected)} {instance.cell}")

    taken = {bit_name(bit).lower() for bit in nodes.bits}
    clashes = sorted(node for node in open_nodes if node.lower() in taken)
    if clashes:
        raise GatenetError(f"node '{clashes[0]}' for an open output clashes with a net of that name")

    for number, (port, other) in enumerate(links):
        lines.append(f"Vlink{number} {port} {other} 0")
    lines.append(f".ends {module.name}")
    return lines


def kit_file(explicit, relative):
    if explicit:
        return Path(explicit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GatenetError("PDK_ROOT is not set; give the kit files with --kit-spice and --kit-verilog")
    return Path(root) / KIT_DIR / relative


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rakmono.gatenet",
                                     description="Convert a sky130_fd_sc_hd gate netlist to a SPICE subcircuit.")
    parser.add_argument("netlist", help="structural Verilog written by Yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to convert, if the file holds several")
    parser.add_argument("--kit-spice", help="kit cell SPICE file (default from PDK_ROOT)")
    parser.add_argument("--kit-verilog", help="kit blackbox Verilog file (default from PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        modules = parse_verilog(arguments.netlist)
        if arguments.top:
            chosen = [module for module in modules if module.name == arguments.top]
            if not chosen:
                raise GatenetError(f"{arguments.netlist}: no module '{arguments.top}'")
        elif len(modules) > 1:
            raise GatenetError(f"{arguments.netlist}: {len(modules)} modules; choose one with --top")
        else:
            chosen = modules
        module = chosen[0]

        kit_pins = read_kit_pins(kit_file(arguments.kit_spice, "spice/sky130_fd_sc_hd.spice"))
        kit_outputs = read_kit_outputs(kit_file(arguments.kit_verilog, "verilog/sky130_fd_sc_hd__blackbox.v"))
        lines = convert(module, kit_pins, kit_outputs, arguments.netlist)
    except GatenetError as error:
        print(f"gatenet: error: {error}", file=sys.stderr)
        return 1

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {module.name}: sky130_fd_sc_hd gate netlist from {arguments.netlist}"
    partial = output.with_name(output.name + ".partial")
    partial.write_text("\n".join([header, *lines]) + "\n")
    partial.replace(output)
    print(f"gatenet: {len(module.instances)} cells written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
