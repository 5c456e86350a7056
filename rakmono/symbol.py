"""The DAC's xschem symbol against .subckt rakmono and the datasheet's Ports table."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SUBCKT = "rakmono"
INSTANCE = "x1"
PLACEMENT = "rakmono_place"
# label symbol for each pin direction
LABELS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
# Ports table direction to symbol pin direction
DIRECTIONS = {"supply": "inout", "ground": "inout", "input": "in", "output": "out"}
ATTRIBUTE = re.compile(r'\s*([^\s=]+)=("(?:[^"\\]|\\.)*"|[^\s"]*)', re.DOTALL)
BUS = re.compile(r"^(\w+)\[(\d+):(\d+)\]$")


class SymbolError(ValueError):
    """A symbol, netlist or datasheet that the check cannot read."""


def records(text):
    """Split xschem file text into (line, fields) records; a brace group is one field."""
    result, fields, word = [], [], ""
    depth, escaped, line, start = 0, False, 1, 1
    for character in text:
        if depth:
            if escaped:
                escaped = False
            elif character == "\\":
                escaped = True
            elif character == "{":
                depth += 1
            elif character == "}":
                depth -= 1
                if not depth:
                    fields.append(word)
                    word = ""
                    continue
            word += character
        elif character == "{":
            if word:
                fields.append(word)
                word = ""
            depth = 1
        elif character == "}":
            raise SymbolError(f"line {line}: '}}' with no '{{'")
        elif not character.isspace():
            if not fields and not word:
                start = line
            word += character
        elif word:
            fields.append(word)
            word = ""
        if character == "\n":
            line += 1
            if not depth and fields:
                result.append((start, fields))
                fields = []
    if depth:
        raise SymbolError(f"line {start}: '{{' never closed")
    if word:
        fields.append(word)
    if fields:
        result.append((start, fields))
    return result


def attributes(text):
    """Return the key=value attributes of an xschem property string, quotes removed."""
    found, at = {}, 0
    while text[at:].strip():
        match = ATTRIBUTE.match(text, at)
        if not match:
            raise SymbolError(f"cannot read attributes from {text[at:].strip()[:40]!r}")
        value = match.group(2)
        if value.startswith('"'):
            value = re.sub(r"\\(.)", r"\1", value[1:-1])
        found[match.group(1)] = value
        at = match.end()
    return found


def read_symbol(path):
    """Return (symbol attributes, pins); each pin is (name, direction, x, y) in the file's order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SymbolError(f"{path}: cannot read: {error.strerror}") from None
    try:
        return parse_symbol(text)
    except SymbolError as error:
        raise SymbolError(f"{path}: {error}") from None


def parse_symbol(text):
    """Symbol attributes and pins of xschem symbol text."""
    parsed = records(text)
    if not parsed or parsed[0][1][0] != "v" or "xschem version" not in " ".join(parsed[0][1][1:]):
        raise SymbolError("not an xschem file (no 'v {xschem version=...}' first)")

    symbol, pins, names = None, [], set()
    for number, fields in parsed:
        if fields[0] == "K":
            symbol = attributes(fields[1] if len(fields) > 1 else "")
        if fields[:2] != ["B", "5"]:
            continue
        if len(fields) != 7:
            raise SymbolError(f"line {number}: a pin is 'B 5 x1 y1 x2 y2 {{...}}'")
        try:
            x1, y1, x2, y2 = (float(field) for field in fields[2:6])
        except ValueError:
            raise SymbolError(f"line {number}: pin corners {' '.join(fields[2:6])!r} are not numbers") from None
        pin = attributes(fields[6])
        name, direction = pin.get("name"), pin.get("dir")
        if not name:
            raise SymbolError(f"line {number}: pin with no name")
        if direction not in LABELS:
            raise SymbolError(f"pin {name}: dir={direction}, expected one of {', '.join(LABELS)}")
        if name in names:
            raise SymbolError(f"pin {name} drawn twice")
        names.add(name)
        centre = ((x1 + x2) / 2, (y1 + y2) / 2)
        shared = [other for other, _, x, y in pins if (x, y) == centre]
        if shared:
            raise SymbolError(f"pins {shared[0]} and {name} on one point")
        pins.append((name, direction, *centre))
    if symbol is None:
        raise SymbolError("no K record, so no type, format or template")
    if not pins:
        raise SymbolError("no pins (B 5 boxes)")
    return symbol, pins


def subckt_pins(path, name=SUBCKT):
    """Pins of .subckt name, with its + continuation lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SymbolError(f"{path}: cannot read: {error.strerror}") from None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            pins = words[2:]
            for follow in lines[number + 1:]:
                if not follow.startswith("+"):
                    break
                pins += follow[1:].split()
            if any("=" in pin for pin in pins):
                raise SymbolError(f"{path}: .subckt {name} has parameters, which the symbol does not carry")
            return pins
    raise SymbolError(f"{path}: no .subckt {name}")


def port_directions(path):
    """Direction of each pin in the datasheet's Ports table, buses written bit by bit."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SymbolError(f"{path}: cannot read: {error.strerror}") from None
    try:
        start = next(n for n, line in enumerate(lines[:-1])
                     if line.strip() == "Ports" and set(lines[n + 1].strip()) == {"-"})
        table = next(n for n in range(start, len(lines)) if lines[n].strip().startswith(".. list-table::"))
    except StopIteration:
        raise SymbolError(f"{path}: no list-table under a 'Ports' heading") from None

    rows = []
    for line in lines[table + 1:]:
        if line.strip() and not line[:1].isspace():
            break
        text = line.strip()
        if text.startswith("* -"):
            rows.append([text[3:].strip()])
        elif text.startswith("-") and rows:
            rows[-1].append(text[1:].strip())
    if not rows or rows[0][:2] != ["Port", "Direction"]:
        raise SymbolError(f"{path}: Ports table has no 'Port, Direction' header row")

    directions = {}
    for row in rows[1:]:
        if len(row) < 2 or row[1] not in DIRECTIONS:
            raise SymbolError(f"{path}: Ports row {row!r}: direction not one of {', '.join(DIRECTIONS)}")
        bus = BUS.match(row[0])
        if bus:
            high, low = int(bus.group(2)), int(bus.group(3))
            step = -1 if high >= low else 1
            for bit in range(high, low + step, step):
                directions[f"{bus.group(1)}_{bit}"] = DIRECTIONS[row[1]]
        else:
            directions[row[0]] = DIRECTIONS[row[1]]
    return directions


def placement(symbol_path, symbol, pins):
    """A schematic with the symbol placed and each pin on a net of its own name."""
    template = symbol.get("template", "").replace("{", "\\{").replace("}", "\\}")
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{Path(symbol_path).name}}} 0 0 0 0 {{{template}}}"]
    for number, (name, direction, x, y) in enumerate(pins, 1):
        lines.append(f"C {{{LABELS[direction]}}} {x:g} {y:g} 0 0 {{name=p{number} lab={name}}}")
    return "\n".join(lines) + "\n"


def netlist_line(symbol_path, symbol, pins, xschemrc, work):
    """Netlist the placement with xschem and return its one device line."""
    work = Path(work).resolve()
    library = Path(symbol_path).resolve().parent
    if re.search(r'["$\[\]\\:\s]', str(library)):
        raise SymbolError(f"{library}: xschem's library path cannot hold this folder name")
    if not Path(xschemrc).is_file():
        raise SymbolError(f"{xschemrc}: no xschemrc")
    work.mkdir(parents=True, exist_ok=True)
    # without ~/.xschem some runs exit 1 and write nothing
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    schematic = work / f"{PLACEMENT}.sch"
    netlist = work / f"{PLACEMENT}.spice"
    schematic.write_text(placement(symbol_path, symbol, pins))
    netlist.unlink(missing_ok=True)

    setup = f'set undo_type memory; set XSCHEM_LIBRARY_PATH "{library}:$XSCHEM_LIBRARY_PATH"'
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc), "--tcl", setup,
               "-o", str(work), "-N", netlist.name, str(schematic)]
    try:
        run = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise SymbolError("xschem is not installed") from None
    except subprocess.TimeoutExpired:
        raise SymbolError("xschem did not finish in 120 s") from None
    if run.returncode != 0 or not netlist.is_file():
        message = (run.stderr + run.stdout).strip() or "no message"
        raise SymbolError(f"xschem exited {run.returncode} on {schematic}: {message}")

    text = netlist.read_text()
    if "IS MISSING" in text:
        raise SymbolError(f"xschem did not find {Path(symbol_path).name} from {schematic}")
    devices = []
    for line in text.splitlines():
        if line.startswith("+") and devices:
            devices[-1] += " " + line[1:].strip()
        elif line.strip() and line.lstrip()[0] not in "*.":
            devices.append(line.strip())
    if len(devices) != 1:
        raise SymbolError(f"{netlist}: {len(devices)} device lines, expected the symbol's one")
    return devices[0]


def differences(line, pins, directions, symbol_pins):
    """Problems found, each one sentence; none when the symbol matches."""
    problems = []
    expected = " ".join([INSTANCE, *pins, SUBCKT])
    if line != expected:
        words = line.split()
        nodes = words[1:-1]
        problems.append(f"the symbol netlists as '{line}', .subckt {SUBCKT} needs '{expected}'")
        if words[:1] != [INSTANCE] or words[-1:] != [SUBCKT]:
            problems.append(f"the line does not run '{INSTANCE} <pins> {SUBCKT}': see format and template")
            nodes = []
        missing = [pin for pin in pins if pin not in nodes]
        extra = [node for node in nodes if node not in pins]
        if nodes and missing:
            problems.append(f"pins missing from the symbol: {' '.join(missing)}")
        if nodes and extra:
            problems.append(f"pins not in .subckt {SUBCKT}: {' '.join(extra)}")
        if nodes and not missing and not extra and len(nodes) == len(pins):
            moved = [f"{number} is {node}, not {pin}"
                     for number, (node, pin) in enumerate(zip(nodes, pins), 1) if node != pin]
            if moved:
                problems.append(f"pins out of order: {'; '.join(moved)}")
    for name, direction, _, _ in symbol_pins:
        wanted = directions.get(name)
        if wanted is None:
            problems.append(f"pin {name} is not in the Ports table")
        elif direction != wanted:
            problems.append(f"pin {name} has dir={direction}, the Ports table gives {wanted}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("symbol", help="xschem symbol of the DAC")
    parser.add_argument("netlist", help="SPICE file that holds .subckt rakmono")
    parser.add_argument("datasheet", help="datasheet with the Ports table")
    parser.add_argument("--xschemrc", required=True, help="the kit's xschemrc")
    parser.add_argument("--work", required=True, help="folder for the placement schematic and its netlist")
    args = parser.parse_args(argv)

    try:
        pins = subckt_pins(args.netlist)
        directions = port_directions(args.datasheet)
        symbol, symbol_pins = read_symbol(args.symbol)
        if symbol.get("type") != "subcircuit":
            raise SymbolError(f"{args.symbol}: type={symbol.get('type')}, expected subcircuit")
        line = netlist_line(args.symbol, symbol, symbol_pins, args.xschemrc, args.work)
    except SymbolError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    problems = differences(line, pins, directions, symbol_pins)
    for problem in problems:
        print(f"error: {args.symbol}: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"symbol: {os.path.basename(args.symbol)} netlists as .subckt {SUBCKT}, "
          f"{len(pins)} pins, directions as in the Ports table")
    return 0


if __name__ == "__main__":
    sys.exit(main())
