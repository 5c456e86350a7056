"""Gate netlist converter: Yosys JSON of sky130_fd_sc_hd cells to one SPICE subcircuit."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

CELL_PREFIX = "sky130_fd_sc_hd__"
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
KIT_SPICE = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KINDS = {dict: "an object", list: "a list", str: "a string"}


class GatenetError(Exception):
    """The netlist or the kit file cannot be converted."""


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


def field(mapping, key, kind, where):
    value = mapping.get(key) if isinstance(mapping, dict) else None
    if not isinstance(value, kind):
        raise GatenetError(f"{where}: '{key}' is missing or not {KINDS[kind]}")
    return value


def read_netlist(path):
    """Return the design's one module, and the cell modules that Yosys read from the Liberty file."""
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise GatenetError(f"cannot read netlist {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise GatenetError(f"{path}:{error.lineno}:{error.colno}: not valid JSON: {error.msg}") from None

    modules = field(design, "modules", dict, path)
    cells = {name: module for name, module in modules.items()
             if "blackbox" in field(module, "attributes", dict, f"{path}: module '{name}'")}
    tops = [name for name in modules if name not in cells]
    if len(tops) != 1:
        raise GatenetError(f"{path}: {len(tops)} modules besides the cells; one flattened module is expected")
    return tops[0], modules[tops[0]], cells


def spice_name(text):
    """A SPICE-safe spelling of a Verilog name."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    if not name or name[0].isdigit():
        name = "n" + name
    return name


def bit_nodes(name, net, where):
    """(bit, node) pairs of a port or net, in declaration order: code_9 ... code_0 for code[9:0]."""
    bits = field(net, "bits", list, f"{where} '{name}'")
    offset = net.get("offset", 0)
    if not isinstance(offset, int) or not all(isinstance(bit, (int, str)) for bit in bits):
        raise GatenetError(f"{where} '{name}' has bits or an offset of a form that Yosys does not write")
    if len(bits) == 1 and offset == 0:
        return [(bits[0], spice_name(name))]
    indices = [offset + (len(bits) - 1 - place if net.get("upto") else place) for place in range(len(bits))]
    return [(bit, spice_name(f"{name}_{index}")) for bit, index in reversed(list(zip(bits, indices)))]


class Names:
    """SPICE folds case, so two names must differ in more than case or punctuation."""

    def __init__(self, *reserved):
        self.taken = {name.lower(): name for name in reserved}

    def claim(self, name, origin):
        if name.lower() in self.taken:
            raise GatenetError(f"{origin} maps to '{name}', which {self.taken[name.lower()]} already takes")
        self.taken[name.lower()] = origin


def convert(path, kit_pins):
    top, module, cell_modules = read_netlist(path)
    where = f"{path}: module '{top}'"
    nodes = Names("vdd", "vss", "0")

    # Port bits, each its own node
    ports = []
    for name, port in field(module, "ports", dict, where).items():
        ports.extend(bit_nodes(name, port, f"{where}: port"))
    node = dict(CONSTANTS)
    links = []
    for bit, port_node in ports:
        nodes.claim(port_node, f"port bit {port_node}")
        if bit in node:
            # A port cannot be merged with a supply or another port, so a 0 V source joins them
            links.append((port_node, node[bit]))
        elif isinstance(bit, int):
            node[bit] = port_node
        else:
            raise GatenetError(f"{where}: port bit {port_node} is '{bit}'")

    # Internal nets
    for name, net in field(module, "netnames", dict, where).items():
        for bit, net_node in bit_nodes(name, net, f"{where}: net"):
            if isinstance(bit, int) and bit not in node:
                nodes.claim(net_node, f"net {name}")
                node[bit] = net_node

    lines = [f".subckt {top} vdd vss {' '.join(port_node for _, port_node in ports)}"]
    instances = Names()
    cells = field(module, "cells", dict, where)
    for name, cell in cells.items():
        place = f"{path}: instance '{name}'"
        kind = field(cell, "type", str, place)
        if not kind.startswith(CELL_PREFIX):
            raise GatenetError(f"{place}: unknown cell '{kind}', not a {CELL_PREFIX[:-2]} cell")
        if kind not in kit_pins:
            raise GatenetError(f"{place}: cell '{kind}' is not defined in the kit SPICE file")
        if cell.get("parameters"):
            raise GatenetError(f"{place}: parameters on a kit cell are not supported")
        instance = "X" + spice_name(name)
        instances.claim(instance, f"instance '{name}'")

        connections = field(cell, "connections", dict, place)
        for pin in connections:
            if pin not in kit_pins[kind]:
                raise GatenetError(f"{place}: cell '{kind}' has no pin {pin}")

        # A pin written empty, as in .Q(), is read back with no bits and counts as unconnected
        connections = {pin: bits for pin, bits in connections.items() if bits != []}
        for pin, bits in connections.items():
            if pin in POWER_PINS:
                raise GatenetError(f"{place}: supply pin {pin} is connected in the netlist; "
                                   "only netlists without power pins are handled")
            if not isinstance(bits, list) or len(bits) != 1 or not isinstance(bits[0], (int, str)):
                raise GatenetError(f"{place}: pin {pin} takes one bit, not {bits}")
            if bits[0] not in node:
                raise GatenetError(f"{place}: pin {pin} is on bit '{bits[0]}', which is no net or constant")

        # Yosys leaves out unused outputs, such as the HI pin of a conb_1 tie cell
        outputs = {pin for pin, port in cell_modules.get(kind, {}).get("ports", {}).items()
                   if port.get("direction") == "output"}
        pins = []
        for pin in kit_pins[kind]:
            if pin in POWER_PINS:
                pins.append(POWER_PINS[pin])
            elif pin in connections:
                pins.append(node[connections[pin][0]])
            elif pin in outputs:
                pins.append(f"open_{spice_name(name)}_{pin}")
                nodes.claim(pins[-1], f"open output {pin} of '{name}'")
            else:
                raise GatenetError(f"{place}: pin {pin} of '{kind}' is not connected, "
                                   "and the netlist's model of the cell does not make it an output")
        lines.append(f"{instance} {' '.join(pins)} {kind}")

    for number, (port_node, other) in enumerate(links):
        lines.append(f"Vlink{number} {port_node} {other} 0")
    lines.append(f".ends {top}")
    return top, len(cells), lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rakmono.gatenet",
                                     description="Convert a sky130_fd_sc_hd gate netlist to a SPICE subcircuit.")
    parser.add_argument("netlist", help="JSON netlist written by Yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit-spice", help="kit cell SPICE file (default from PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        kit_spice = arguments.kit_spice
        if not kit_spice:
            if not os.environ.get("PDK_ROOT"):
                raise GatenetError("PDK_ROOT is not set; give the kit cell SPICE file with --kit-spice")
            kit_spice = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
        top, count, lines = convert(arguments.netlist, read_kit_pins(kit_spice))
    except GatenetError as error:
        print(f"gatenet: error: {error}", file=sys.stderr)
        return 1

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {top}: sky130_fd_sc_hd gate netlist from {arguments.netlist}"
    partial = output.with_name(output.name + ".partial")
    partial.write_text("\n".join([header, *lines]) + "\n")
    partial.replace(output)
    print(f"gatenet: {count} cells written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
