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

def instances(design, top, library, order=None):
    """Ports and cells of the top module: (ports, [(instance, kind, pins, nets)]),
    each cell's nets in the kit subcircuit's pin order."""
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not found in the JSON netlist")
    module = modules[top]

    ports = port_bits(module, order)
    names = net_table(module, ports)

    result = []
    used = set()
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
        while instance in used:
            instance += "_"
        used.add(instance)
        result.append((instance, kind, pins, nets))
    return ports, result


def banner(comment, name, source):
    return [
        comment + " " + "=" * (78 - len(comment)),
        f"{comment} {name}  Generated by flow/yosys2spice.py, do not edit",
        comment + " " + "=" * (78 - len(comment)),
        f"{comment} Source: {source}",
        "",
    ]


def convert(design, top, library, order=None, source="netlist"):
    ports, cells = instances(design, top, library, order)
    lines = [f"{instance} {' '.join(nets)} {kind}" for instance, kind, pins, nets in cells]
    port_line = " ".join([name for name, _ in ports] + list(POWER))
    body = [".subckt " + top + " " + port_line] + lines + [".ends " + top, ""]
    return "\n".join(banner("*", f"{top}.spice", source) + wrap(body))


# -----------------------------------------------------------------------------
# Gate-level Verilog
# -----------------------------------------------------------------------------
# The same cells and nets as the subcircuit, for logic simulation on the kit's
# Verilog models. Each pin is connected by the name of the kit subcircuit's
# pin in that position, so the pin order written to SPICE is what the gate
# simulation sees. Port bits keep their SPICE names as wires and are assigned
# to the bus bits that they stand for.

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def verilog_name(name):
    return name if IDENTIFIER.fullmatch(name) else "\\" + name + " "


def verilog(design, top, library, order=None, source="netlist"):
    ports, cells = instances(design, top, library, order)
    module = design["modules"][top]
    names = order or list(module["ports"])

    declarations = []
    assigns = []
    port_nets = set()
    for name in names:
        port = module["ports"][name]
        direction = port["direction"]
        if direction not in ("input", "output"):
            raise NetlistError(f"port {name} is {direction}; only input and output are written")
        bits = bit_names(spice_name(name), port)
        width = len(port["bits"])
        if width == 1 and "offset" not in port:
            declarations.append(f"  {direction} {spice_name(name)};")
            port_nets.add(spice_name(name))
            continue
        low = min(index for index, _, _ in bits)
        declarations.append(f"  {direction} [{low + width - 1}:{low}] {spice_name(name)};")
        for index, bit_name, _ in bits:
            port_nets.add(bit_name)
            declarations.append(f"  wire {bit_name};")
            if direction == "input":
                assigns.append(f"  assign {bit_name} = {spice_name(name)}[{index}];")
            else:
                assigns.append(f"  assign {spice_name(name)}[{index}] = {bit_name};")

    internal = sorted({net for _, _, _, nets in cells for net in nets}
                      - port_nets - set(POWER))
    declarations += [f"  wire {verilog_name(net)};" for net in internal]

    lines = []
    for instance, kind, pins, nets in cells:
        if any(net in POWER for pin, net in zip(pins, nets) if pin not in POWER):
            raise NetlistError(f"{instance} ({kind}): a signal pin is on a supply, "
                               "which the kit's Verilog models have no pin for")
        connections = ", ".join(f".{pin}({verilog_name(net)})"
                                for pin, net in zip(pins, nets) if pin not in POWER)
        lines.append(f"  {kind} {verilog_name(instance)} ({connections});")

    body = (["`timescale 1ns / 1ps", "",
             f"module {top} ({', '.join(spice_name(name) for name in names)});", ""]
            + declarations + [""] + assigns + [""] + lines + ["", "endmodule", ""])
    return "\n".join(banner("//", f"{top}_gates.v", source) + body)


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
    parser.add_argument("--verilog", help="gate-level Verilog file to write from the same cells")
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
        source = os.path.basename(args.json)
        text = convert(design, args.top, library, order, source=source)
        gates = verilog(design, args.top, library, order, source=source) if args.verilog else None
    except NetlistError as error:
        print(f"yosys2spice: error: {error}", file=sys.stderr)
        return 1

    for path, content in ((args.output, text), (args.verilog, gates)):
        if path is None:
            continue
        directory = os.path.dirname(path)
        if directory:
            os.makedirs(directory, exist_ok=True)
        with open(path, "w") as handle:
            handle.write(content)
    return 0


if __name__ == "__main__":
    sys.exit(main())
