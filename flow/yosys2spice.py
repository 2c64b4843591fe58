#!/usr/bin/env python3
# =============================================================================
# yosys2spice.py  Yosys JSON netlist to a SPICE subcircuit
# =============================================================================

import argparse
import json
import os
import re
import sys

POWER = ("VDD", "VSS")
CONSTANT = {"0": "VSS", "1": "VDD"}


class NetlistError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit subcircuits
# -----------------------------------------------------------------------------

def read_subckt_pins(path):
    """Pin order of every .subckt in a SPICE file, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names = [field for field in fields[2:] if "=" not in field]
            pins[fields[1]] = names
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


# -----------------------------------------------------------------------------
# Nets
# -----------------------------------------------------------------------------

def spice_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
    return name or "n"


def bit_names(name, port):
    """(index, SPICE name, bit) of a port's bits, index ascending."""
    bits = port["bits"]
    width = len(bits)
    if width == 1 and "offset" not in port:
        return [(0, name, bits[0])]
    offset = port.get("offset", 0)
    if port.get("upto"):
        indices = [offset + width - 1 - i for i in range(width)]
    else:
        indices = [offset + i for i in range(width)]
    return sorted((index, f"{name}{index}", bit) for index, bit in zip(indices, bits))


def port_bits(module, order):
    """(SPICE name, bit) of every port bit, in port order, buses ascending."""
    ports = module["ports"]
    if order is None:
        order = list(ports)
    unknown = [name for name in order if name not in ports]
    if unknown:
        raise NetlistError(f"port order names unknown port(s): {' '.join(unknown)}")
    missing = [name for name in ports if name not in order]
    if missing:
        raise NetlistError(f"port order leaves out port(s): {' '.join(missing)}")
    if len(set(order)) != len(order):
        raise NetlistError("port order names a port twice")

    result = []
    for name in order:
        for _, bit_name, bit in bit_names(spice_name(name), ports[name]):
            result.append((bit_name, bit))
    return result


def net_table(module, ports):
    """Name of every bit: port names first, then public, then generated."""
    names = {}
    for name, bit in ports:
        if isinstance(bit, str):
            raise NetlistError(f"port bit {name} is the constant {bit!r}; map it to a tie cell")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name} are one net; "
                               "a subcircuit cannot short two ports")
        names[bit] = name

    used = set(names.values()) | set(POWER)
    entries = sorted(module.get("netnames", {}).items(),
                     key=lambda item: (item[1].get("hide_name", 0), item[0].count("."),
                                       len(item[0]), item[0]))
    for name, net in entries:
        width = len(net["bits"])
        for i, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            base = spice_name(name) if not net.get("hide_name") else f"n{bit}"
            candidate = base if width == 1 else f"{base}_{net.get('offset', 0) + i}"
            while candidate in used:
                candidate += "_"
            names[bit] = candidate
            used.add(candidate)
    return names


def net_of(bit, names, where):
    if isinstance(bit, str):
        if bit in CONSTANT:
            return CONSTANT[bit]
        raise NetlistError(f"{where} is tied to the undefined value {bit!r}")
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


# -----------------------------------------------------------------------------
# Subcircuit
# -----------------------------------------------------------------------------

def convert(design, top, library, order=None, source="netlist"):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not found in the JSON netlist")
    module = modules[top]

    ports = port_bits(module, order)
    names = net_table(module, ports)

    lines = []
    instances = set()
    for number, (cell_name, cell) in enumerate(sorted(module.get("cells", {}).items())):
        kind = cell["type"]
        if kind not in library:
            raise NetlistError(f"cell {cell_name}: unknown cell type {kind}")
        connections = cell.get("connections", {})
        pins = library[kind]

        extra = [pin for pin in connections if pin not in pins]
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}): no pin {' '.join(extra)} in the kit cell")

        nets = []
        for pin in pins:
            if pin in POWER:
                nets.append(pin)
                continue
            if pin not in connections or not connections[pin]:
                raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} is {len(bits)} bits wide")
            nets.append(net_of(bits[0], names, f"cell {cell_name} pin {pin}"))

        instance = "Xg" + str(number) if cell.get("hide_name") else "X" + spice_name(cell_name)
        while instance in instances:
            instance += "_"
        instances.add(instance)
        lines.append(f"{instance} {' '.join(nets)} {kind}")

    header = [
        "* " + "=" * 77,
        f"* {top}.spice  Generated by flow/yosys2spice.py, do not edit",
        "* " + "=" * 77,
        f"* Source: {source}",
        "",
    ]
    port_line = " ".join([name for name, _ in ports] + list(POWER))
    body = [".subckt " + top + " " + port_line] + lines + [".ends " + top, ""]
    return "\n".join(header + wrap(body))


def wrap(lines, width=100):
    """Split long lines with SPICE continuation."""
    result = []
    for line in lines:
        fields = line.split(" ")
        current = fields[0]
        for field in fields[1:]:
            if len(current) + 1 + len(field) > width:
                result.append(current)
                current = "+ " + field
            else:
                current += " " + field
        result.append(current)
    return result


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit.")
    parser.add_argument("json", help="netlist from write_json")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--cells", required=True, help="kit SPICE file with the cell subcircuits")
    parser.add_argument("--ports", help="port order, buses by name (default: JSON order)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        try:
            with open(args.json) as handle:
                design = json.load(handle)
        except OSError as error:
            raise NetlistError(f"cannot read {args.json}: {error.strerror}")
        except json.JSONDecodeError as error:
            raise NetlistError(f"{args.json} is not valid JSON: {error}")
        library = read_subckt_pins(args.cells)
        order = args.ports.split() if args.ports else None
        text = convert(design, args.top, library, order, source=os.path.basename(args.json))
    except NetlistError as error:
        print(f"yosys2spice: error: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
