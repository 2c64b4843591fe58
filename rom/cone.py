# =============================================================================
# cone.py  Fan-in cone of rom_ctrl outputs with lumped loads
# =============================================================================
"""A bench that holds only some rows of the array needs only the part of
rom_ctrl that drives them. cone_netlist keeps every cell instance in the
fan-in cone of the chosen outputs, from the netlist under simulation, and
puts back the gate load that the dropped instances hung on each kept net as
one kit NMOS and one kit PMOS per net and gate length, so every kept edge
sees the load it has in the whole control."""

import os
import re

SUPPLIES = ('VDD', 'VSS')


class ConeError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def netlist_lines(path, seen=None):
    """Lines of a SPICE file with its .include files in place and
    continuation lines joined. .lib sections (device models) are skipped."""
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise ConeError(f'{path}: {error.strerror}')
    lines = []
    for line in raw:
        stripped = line.strip()
        if stripped.startswith('+') and lines:
            lines[-1] += ' ' + stripped[1:]
            continue
        words = stripped.split()
        if words and words[0].lower() == '.include':
            target = words[1].strip('"\'')
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            lines += netlist_lines(target, seen)
            continue
        lines.append(stripped)
    return lines


def subcircuits(lines):
    """{name: (ports, body lines)} of every .subckt in lines."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        keyword = words[0].lower()
        if keyword == '.subckt':
            if len(words) < 2:
                raise ConeError(f'.subckt line without a name: {line}')
            current = (words[1], words[2:], [])
        elif keyword == '.ends':
            if current is None:
                raise ConeError('.ends without .subckt')
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise ConeError(f'.subckt {current[0]} has no .ends')
    return found


def instance(line):
    """(name, nets, cell, parameters) of an X line."""
    words = line.split()
    split = next((i for i, word in enumerate(words) if '=' in word), len(words))
    if split < 3:
        raise ConeError(f'instance line without nets and cell: {line}')
    return words[0], words[1:split - 1], words[split - 1], words[split:]


def parameter(parameters, name):
    for word in parameters:
        key, _, value = word.partition('=')
        if key.lower() == name:
            return value
    return None


# -----------------------------------------------------------------------------
# Cell pins
# -----------------------------------------------------------------------------

def pin_roles(library, cell):
    """Pins of a library cell as (inputs, outputs) and the gates on each
    input as [(model, w, l, m)]. An input pin reaches transistor gates only."""
    if cell not in library:
        raise ConeError(f'cell {cell} is not in the cell library')
    ports, body = library[cell]
    gates = {pin: [] for pin in ports}
    channel = set()
    for line in body:
        if not line[0].lower() in 'xm':
            continue
        name, nets, model, parameters = instance(line)
        if len(nets) != 4:
            raise ConeError(f'{cell}: {name} is not a four-terminal transistor')
        drain, gate, source, _ = nets
        channel.update((drain, source))
        if gate in gates:
            gates[gate].append((model, parameter(parameters, 'w'), parameter(parameters, 'l'),
                                parameter(parameters, 'm') or '1'))
    outputs = [pin for pin in ports if pin in channel and pin not in SUPPLIES]
    inputs = [pin for pin in ports if pin not in channel and pin not in SUPPLIES]
    return inputs, outputs, {pin: gates[pin] for pin in inputs}


def micro(value):
    """A SPICE length as micrometres."""
    match = re.fullmatch(r'([-+0-9.eE]+)\s*([unp]?)', value.strip().lower())
    if not match:
        raise ConeError(f'length {value!r} is not a number')
    scale = {'': 1e6, 'u': 1.0, 'n': 1e-3, 'p': 1e-6}[match.group(2)]
    return float(match.group(1)) * scale


# =============================================================================
# Cone
# =============================================================================

def cone_netlist(netlist_path, library_path, top, outputs, name):
    """Subcircuit NAME holding the cone of TOP's OUTPUTS, with ports: the
    inputs of TOP that the cone uses, the outputs, VDD and VSS. Returns
    (text, ports)."""
    design = subcircuits(netlist_lines(netlist_path))
    library = subcircuits(netlist_lines(library_path))
    if top not in design:
        raise ConeError(f'{netlist_path}: no subcircuit {top}')
    top_ports, body = design[top]
    missing = [net for net in outputs if net not in top_ports]
    if missing:
        raise ConeError(f'{top} has no port {", ".join(missing)}')

    # driver of every net
    cells, driver, roles = [], {}, {}
    for line in body:
        if not line or line[0].lower() != 'x':
            raise ConeError(f'{top}: line is not a cell instance: {line}')
        label, nets, cell, _ = instance(line)
        if cell not in roles:
            roles[cell] = pin_roles(library, cell)
        ports = library[cell][0]
        if len(nets) != len(ports):
            raise ConeError(f'{top}: {label} has {len(nets)} nets, {cell} has {len(ports)} pins')
        pins = dict(zip(ports, nets))
        cells.append((label, cell, pins, line))
        for pin in roles[cell][1]:
            if pins[pin] in driver:
                raise ConeError(f'{top}: net {pins[pin]} has two drivers')
            driver[pins[pin]] = len(cells) - 1

    # walk back from the outputs
    kept, nets, queue = set(), set(outputs), list(outputs)
    while queue:
        net = queue.pop()
        index = driver.get(net)
        if index is None:
            if net not in top_ports:
                raise ConeError(f'{top}: net {net} has no driver')
            continue
        if index in kept:
            continue
        kept.add(index)
        _, cell, pins, _ = cells[index]
        for pin in roles[cell][0]:
            if pins[pin] not in nets:
                nets.add(pins[pin])
                queue.append(pins[pin])

    # gate load of dropped cells on kept nets
    loads = {}
    for index, (_, cell, pins, _) in enumerate(cells):
        if index in kept:
            continue
        for pin, gates in roles[cell][2].items():
            if pins[pin] in nets:
                for model, width, length, count in gates:
                    key = (pins[pin], model, length)
                    loads[key] = loads.get(key, 0.0) + micro(width) * float(count)

    inputs = [net for net in top_ports if net in nets and net not in outputs and net not in SUPPLIES]
    ports = inputs + list(outputs) + list(SUPPLIES)
    lines = [f'* {name}: generated by rom/cone.py from {top}, {len(kept)} of {len(cells)} cells',
             f'.subckt {name} {" ".join(ports)}']
    lines += [cells[index][3] for index in sorted(kept)]
    for count, ((net, model, length), width) in enumerate(sorted(loads.items())):
        rail = 'VDD' if 'pmos' in model.lower() else 'VSS'
        lines.append(f'XLOAD{count} {rail} {net} {rail} {rail} {model} w={width:.4g}u l={length}')
    lines.append(f'.ends {name}')
    return '\n'.join(lines) + '\n', ports
