# =============================================================================
# wires.py  rom_gen bit-line loads against the extracted tile
# =============================================================================

import math
import os
import re

from rom import gen
from benches import read, reads, spice

DEVICES = 'rom_tile16x8_devices'
AC_HZ = 100e6
INSTANCES = {'E': 'rom_tile16x8', 'D': DEVICES}
PARTS = ('ground', 'neighbour', 'next')


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
# The extracted tile and its devices alone (the schematic leaf cells placed by
# rom_gen) side by side, every transistor off and every pin on a source. Each
# line in turn gets 1 V of AC on both tiles, and the currents of all line
# sources give one row of each capacitance matrix. The devices' matrix is
# taken off the extracted one, which leaves the wires, since rom_gen writes
# its wire loads beside the same leaf cells.

def deck_lines(vdd, rows=gen.TILE_ROWS, lines=gen.TILE_COLS):
    body = [f'VSUP VDD 0 DC {vdd:.6g}', 'VGND VSS 0 DC 0',
            f'VPRE PRE_B 0 DC {vdd:.6g}',
            f'VCLE CLMP_B_E 0 DC {vdd:.6g}',
            f'VCLO CLMP_B_O 0 DC {vdd:.6g}']
    for k in range(gen.MUX):
        body += [f'VY{k} Y{k} 0 DC 0', f'VYB{k} YB{k} 0 DC {vdd:.6g}']

    for instance, subckt in INSTANCES.items():
        for line in range(lines):
            body.append(f'V{instance}BL{line} {instance}BL{line} 0 DC {vdd:.6g} AC 0')
        for half in range(2):
            body.append(f'V{instance}DL{half} {instance}DL{half} 0 DC {vdd:.6g}')
        bls = ' '.join(f'{instance}BL{line}' for line in range(lines))
        wls = ' '.join(['VSS'] * rows)
        buses = ' '.join(f'Y{k}' for k in range(gen.MUX)) + ' ' + ' '.join(f'YB{k}' for k in range(gen.MUX))
        body.append(f'X{instance} {bls} {wls} PRE_B CLMP_B_E CLMP_B_O {buses} '
                    f'{instance}DL0 {instance}DL1 VDD VSS {subckt}')

    control = ['.control', 'set num_threads=1']
    for driven in range(lines):
        for instance in INSTANCES:
            if driven:
                control.append(f'alter @V{instance}BL{driven - 1}[acmag] = 0')
            control.append(f'alter @V{instance}BL{driven}[acmag] = 1')
        control.append(f'ac lin 1 {AC_HZ:g} {AC_HZ:g}')
        for instance in INSTANCES:
            for line in range(lines):
                name = f'i{instance.lower()}_{driven}_{line}'
                control += [f'let {name} = imag(i(V{instance}BL{line}))', f'print {name}']
    control.append('.endc')
    return body + control


def printed(log, name):
    found = re.search(rf'^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$', log, re.MULTILINE)
    if not found:
        raise spice.BenchError(f'{name} not printed')
    return float(found.group(1))


def matrix(log, instance, lines=gen.TILE_COLS):
    """Capacitance matrix in fF: totals on the diagonal, couplings off it."""
    omega = 2.0 * math.pi * AC_HZ
    values = [[printed(log, f'i{instance.lower()}_{driven}_{line}') / omega * 1e15
               for line in range(lines)] for driven in range(lines)]
    for driven in range(lines):
        values[driven][driven] = -values[driven][driven]
    return values


def wire_parts(extracted, devices):
    """Ground of every line, and neighbour and next-but-one coupling of every
    pair, from the two matrices (fF)."""
    lines = len(extracted)
    if len(devices) != lines or any(len(row) != lines for row in extracted + devices):
        raise spice.BenchError('capacitance matrices of unequal size')

    def coupling(values, a, b):
        return (values[a][b] + values[b][a]) / 2.0

    def ground(values, line):
        return values[line][line] - sum(values[line][other] for other in range(lines) if other != line)

    parts = {'ground': [ground(extracted, n) - ground(devices, n) for n in range(lines)]}
    for name, step in (('neighbour', 1), ('next', 2)):
        parts[name] = [coupling(extracted, n, n + step) - coupling(devices, n, n + step)
                       for n in range(lines - step)]
    return parts


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def errors(model, extracted):
    """(part, index, model, extracted, error in percent) of every load."""
    out = []
    for part in PARTS:
        ours, theirs = model.get(part), extracted.get(part)
        if ours is None or theirs is None or len(ours) != len(theirs) or not theirs:
            raise spice.BenchError(f'{part}: loads missing or of unequal count')
        for index, (mine, measured) in enumerate(zip(ours, theirs)):
            if not (math.isfinite(mine) and math.isfinite(measured)) or measured <= 0:
                raise spice.BenchError(f'{part} {index}: extracted {measured} fF, rom_gen {mine} fF')
            out.append((part, index, mine, measured, 100.0 * (mine - measured) / measured))
    return out


def worst(rows):
    if not rows:
        raise spice.BenchError('no loads to compare')
    return max(rows, key=lambda row: abs(row[4]))


def label(part, index):
    if part == 'ground':
        return f'BL{index} ground'
    step = 1 if part == 'neighbour' else 2
    return f'BL{index}-BL{index + step} {part}'


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def measure(setting, cells):
    """Wire parts of the extracted tile that the run folder's netlist holds."""
    devices = os.path.join(setting.folder, f'{DEVICES}.spice')
    with open(devices, 'w') as handle:
        handle.write(gen.tile_netlist(cells, read.TILE, name=DEVICES, wires=False))
    log = spice.run(setting, 'wires', [f'.include {devices}'] + deck_lines(setting.vdd))
    return wire_parts(matrix(log, 'E'), matrix(log, 'D'))


def main():
    setting = spice.Setting()
    cells = gen.cell_map(gen.read_code(read.CODE))
    read.check_tile(cells, read.TILE_PLACEMENT)
    extracted = measure(setting, cells)
    model = gen.line_sums(gen.tile_wire_caps(read.TILE, cells), gen.TILE_COLS)
    rows = errors(model, extracted)
    for part, index, mine, measured, error in rows:
        print(f'{label(part, index)}: {measured:.3f} fF extracted, {mine:.3f} fF rom_gen, {error:+.1f}%')
    spice.figure('error_pct', abs(worst(rows)[4]))


if __name__ == '__main__':
    reads.bench_main('wires', main)
