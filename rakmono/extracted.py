"""Parallel fingers of an extracted netlist written as one device each."""

import argparse
import re
import sys

from rakmono.sweep import DataError

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
AREAS = ("ad", "pd", "as", "ps")
SIZES = ("w", "l")


def number(text):
    match = VALUE.match(text)
    if not match:
        raise DataError(f"{text!r} is not a number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def device(line, number_of_line):
    """Return (name, drain, gate, source, bulk, model, parameters) of an X line of a MOSFET."""
    fields = line.split()
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise DataError(f"line {number_of_line}: a device needs four nets and a model: {line.strip()!r}")
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not key:
            raise DataError(f"line {number_of_line}: {field!r} is not key=value")
        parameters[key.lower()] = number(value)
    missing = [key for key in AREAS + SIZES if key not in parameters]
    if missing:
        raise DataError(f"line {number_of_line}: {fields[0]} has no {', '.join(missing)}")
    extra = sorted(set(parameters) - set(AREAS + SIZES))
    if extra:
        raise DataError(f"line {number_of_line}: {fields[0]} has {', '.join(extra)}, which a merge cannot carry")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge(lines):
    """Return the netlist lines with every group of parallel, equal devices written once with mult and m."""
    groups, order, output = {}, [], []
    inside = False
    for number_of_line, line in enumerate(lines, 1):
        text = line.strip()
        if text.lower().startswith(".subckt"):
            inside = True
        elif text.lower().startswith(".ends"):
            inside = False
        if not (inside and text[:1].upper() == "X"):
            output.append(line.rstrip("\n"))
            continue

        name, drain, gate, source, bulk, model, parameters = device(line, number_of_line)
        key = (model, gate, bulk, frozenset((drain, source)), parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "areas": dict.fromkeys(AREAS, 0.0), "at": len(output)}
            order.append(key)
            output.append(None)
        group = groups[key]

        # fingers drawn the other way round give their drain area to the group's source side
        swapped = drain != group["drain"]
        for area in AREAS:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[area]
            group["areas"][other if swapped else area] += parameters[area]
        group["count"] += 1

    if inside:
        raise DataError("the netlist ends inside a .subckt")
    for key in order:
        group = groups[key]
        model, gate, bulk, _, width, length = key
        count = group["count"]

        # Magic may list a group's first finger source first. The terminal on the bulk net is written
        # as the source, so the group reads as its schematic device does.
        if group["drain"] == bulk and group["source"] != bulk:
            group["drain"], group["source"] = group["source"], group["drain"]
            areas = group["areas"]
            areas["ad"], areas["as"], areas["pd"], areas["ps"] = areas["as"], areas["ad"], areas["ps"], areas["pd"]
        areas = " ".join(f"{area}={group['areas'][area] / count:.9g}" for area in AREAS)
        copies = f" mult={count} m={count}" if count > 1 else ""
        output[group["at"]] = (f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                               f"{areas} w={width:.9g} l={length:.9g}{copies}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="flat netlist that signoff extract wrote")
    parser.add_argument("merged", help="netlist to write")
    args = parser.parse_args(argv)

    try:
        with open(args.extracted) as file:
            lines = file.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise DataError(f"{args.extracted}: no .subckt")
        merged = merge(lines)
    except OSError as error:
        print(f"error: {args.extracted}: {error.strerror}", file=sys.stderr)
        return 1
    except DataError as error:
        print(f"error: {args.extracted}: {error}", file=sys.stderr)
        return 1

    devices = sum(1 for line in lines if line[:1].upper() == "X")
    written = sum(1 for line in merged if line[:1].upper() == "X")
    with open(args.merged, "w") as file:
        file.write(f"* merged from {args.extracted} by rakmono.extracted: {devices} devices as {written}\n")
        file.write("\n".join(merged) + "\n")
    print(f"extracted: {devices} devices written as {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
