# =============================================================================
# wire_fit.py  Fit of rom_gen's bit-line loads to the extracted tile
# =============================================================================

import os
import subprocess
import sys

from rom import gen
from benches import read, spice, wires

FOLDER = 'build/wire-fit'
PDK_ROOT = os.environ.get('PDK_ROOT', '/opt/pdk')
MODELS = f'{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models'
MAGICRC = f'{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc'
LEAVES = ('rom_cell0', 'rom_cell1', 'rom_pchclamp', 'rom_colmux4')
VDD = 1.2
EXTRA = gen.TILE_ROWS          # rows added to the drawn tile
CLEAR = range(2, gen.TILE_COLS - 2)   # no shield within two columns

# Rows added below the drawn tile's cells: value of each column (1 = 1-cell)
PATTERNS = {'zeros': lambda col: 0, 'ones': lambda col: 1, 'alternate': lambda col: 1 - col % 2}

HEADER = f"""* tt
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.temp 27
.param vdd={VDD}
"""

EXTRACT = """crashbackups stop
drc off
gds read "{gds}"
load "rom_tile16x8"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o extracted.spice
quit -noprompt
"""


# -----------------------------------------------------------------------------
# Variants: draw, extract, measure
# -----------------------------------------------------------------------------

def variant_cells(cells, pattern):
    out = cells.copy()
    first = read.TILE * gen.TILE_COLS
    if pattern:
        for row in range(gen.TILE_ROWS, gen.TILE_ROWS + EXTRA):
            for local in range(gen.TILE_COLS):
                out[row, first + local] = PATTERNS[pattern](local)
    return out


def ports(rows):
    return ' '.join([f'BL{n}' for n in range(gen.TILE_COLS)] + [f'WL{n}' for n in range(rows)]
                    + 'PRE_B CLMP_B_E CLMP_B_O Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 DL0 DL1 VDD VSS'.split())


def standard_ports(text, rows):
    """Magic's netlist with the tile's ports in the order of its symbol, and
    its transistors without the model's estimate of layout parasitics, as
    signoff hands it to the benches."""
    out, lines, index = [], text.splitlines(), 0
    while index < len(lines):
        line = lines[index]
        if line.startswith('.subckt'):
            while index + 1 < len(lines) and lines[index + 1].startswith('+'):
                index += 1
                line += ' ' + lines[index][1:]
            if set(line.split()[2:]) != set(ports(rows).split()):
                raise spice.BenchError('extracted ports differ from the tile symbol')
            line = f'.subckt rom_tile16x8 {ports(rows)}'
        elif line.startswith('X') and ' sg13_' in line:
            line += ' pre_layout=0'
        out.append(line)
        index += 1
    return '\n'.join(out) + '\n'


def measure(cells, name, rows):
    folder = os.path.abspath(os.path.join(FOLDER, name))
    os.makedirs(folder, exist_ok=True)
    first = read.TILE * gen.TILE_COLS
    placement = os.path.join(folder, 'tile_via2.csv')
    gds = os.path.join(folder, 'tile.gds')
    with open(placement, 'w') as handle:
        handle.write(gen.placement_csv(cells[:rows, first:first + gen.TILE_COLS]))
    subprocess.run(['klayout', '-zz', '-r', 'layout/tile.py', '-rd', f'placement_path={placement}',
                    '-rd', f'gds_path={gds}'], check=True)
    with open(os.path.join(folder, 'extract.tcl'), 'w') as handle:
        handle.write(EXTRACT.format(gds=gds))
    with open(os.path.join(folder, 'extract.log'), 'w') as log:
        subprocess.run(['magic', '-dnull', '-noconsole', '-rcfile', MAGICRC, 'extract.tcl'],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)

    netlist = os.path.join(folder, 'cells.spice')
    with open(netlist, 'w') as handle:
        for leaf in LEAVES:
            with open(f'build/spice/{leaf}.spice') as source:
                handle.write(source.read())
        with open(os.path.join(folder, 'extracted.spice')) as source:
            handle.write(standard_ports(source.read(), rows))
    devices = os.path.join(folder, 'devices.spice')
    with open(devices, 'w') as handle:
        handle.write(gen.tile_netlist(cells, read.TILE, name=wires.DEVICES, wires=False, rows=rows))
    header = os.path.join(folder, 'header.spice')
    with open(header, 'w') as handle:
        handle.write(HEADER)

    setting = spice.Setting({'SIGNOFF_HEADER': header, 'SIGNOFF_NETLIST': netlist, 'SIGNOFF_DIR': folder,
                             'SIGNOFF_CORNER': 'tt', 'SIGNOFF_VDD': str(VDD), 'SIGNOFF_TEMP': '27'})
    log = spice.run(setting, 'wires', [f'.include {devices}'] + wires.deck_lines(VDD, rows))
    return wires.wire_parts(wires.matrix(log, 'E'), wires.matrix(log, 'D'))


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def mean(values):
    return sum(values) / len(values)


def middle(values):
    return (min(values) + max(values)) / 2


def spread(values):
    return f'{mean(values):.4f} [{min(values):.4f} .. {max(values):.4f}]'


def per_row(cells):
    """Array loads per row, from the three taller variants over the drawn tile."""
    tile = measure(cells, 'tile', gen.TILE_ROWS)
    added = {}
    for pattern in PATTERNS:
        taller = measure(variant_cells(cells, pattern), pattern, gen.TILE_ROWS + EXTRA)
        added[pattern] = {part: [(tall - short) / EXTRA for tall, short in zip(taller[part], tile[part])]
                          for part in wires.PARTS}

    # Lines clear of the shields only; alternate has 1-cells on even lines,
    # and each next pair there has its ends on one parity, its middle on the
    # other.
    zeros, ones, alternate = added['zeros'], added['ones'], added['alternate']
    groups = {
        'ground 0':        [zeros['ground'][n] for n in CLEAR],
        'ground 0 by 1-1': [alternate['ground'][n] for n in CLEAR if n % 2],
        'ground 1':        [ones['ground'][n] for n in CLEAR]
                           + [alternate['ground'][n] for n in CLEAR if not n % 2],
        'neighbour 0-0':   zeros['neighbour'],
        'neighbour 0-1':   alternate['neighbour'],
        'neighbour 1-1':   ones['neighbour'],
        'next 0 over 0':   zeros['next'],
        'next 1 over 0':   alternate['next'][0::2],
        'next 0 over 1':   alternate['next'][1::2],
        'next 1 over 1':   ones['next'],
    }
    return tile, groups


def periphery(cells, tile):
    """Run below the array by place in the mux: the drawn tile's loads less
    its rows and shields as rom_gen writes them."""

    # rom_gen's sums with the run at zero hold the rows alone
    for name in ('C_BL_END_FF', 'C_BL_END_ADJACENT_FF', 'C_BL_END_NEXT_FF'):
        setattr(gen, name, (0.0,) * gen.MUX)
    rows = gen.line_sums(gen.tile_wire_caps(read.TILE, cells), gen.TILE_COLS)

    places = {part: {place: [] for place in range(gen.MUX)} for part in wires.PARTS}
    for part in ('neighbour', 'next'):
        for index, value in enumerate(tile[part]):
            places[part][index % gen.MUX].append(value - rows[part][index])
    end = {part: [middle(places[part][place]) for place in range(gen.MUX)] for part in ('neighbour', 'next')}

    # Below the array the shields load the edge lines, and the lines beside
    # them, as the pair on their other side.
    last = gen.TILE_COLS - 1
    mirrors = {0: ('neighbour', 0), 1: ('next', 1),
               last - 1: ('next', last - 3), last: ('neighbour', last - 1)}
    for index, value in enumerate(tile['ground']):
        value -= rows['ground'][index]
        if index in mirrors:
            part, left = mirrors[index]
            value -= end[part][left % gen.MUX]
        places['ground'][index % gen.MUX].append(value)
    end['ground'] = [middle(places['ground'][place]) for place in range(gen.MUX)]
    return end, places


def main():
    cells = gen.cell_map(gen.read_code(read.CODE))
    read.check_tile(cells, read.TILE_PLACEMENT)
    tile, groups = per_row(cells)
    print('array, per row (fF):')
    for name, values in groups.items():
        print(f'  {name:14s} {spread(values)}')

    # The run below the array follows from the fitted rows. A 1-cell row
    # gives its line less than rom_cell1's own island capacitor does, which
    # no cparasitic can take back, so its ground is held at zero.
    ground = mean(groups['ground 0'])
    gen.C_BL_GROUND_FF = (ground, max(0.0, mean(groups['ground 1'])))
    gen.C_BL_GROUND_BESIDE_ONE_FF = (mean(groups['ground 0 by 1-1']) - ground) / 2
    gen.C_BL_ADJACENT_FF = tuple(mean(groups[f'neighbour {pair}']) for pair in ('0-0', '0-1', '1-1'))
    gen.C_BL_NEXT_FF = (mean(groups['next 0 over 0']), mean(groups['next 0 over 1']))
    end, places = periphery(cells, tile)
    print('run below the array, by place (fF):')
    for part in wires.PARTS:
        seen = [', '.join(f'{value:.3f}' for value in places[part][place]) for place in range(gen.MUX)]
        print(f'  {part:10s}', '  '.join(f'{end[part][place]:.3f} ({seen[place]})' for place in range(gen.MUX)))
    print(f'C_BL_GROUND_BESIDE_ONE_FF = {gen.C_BL_GROUND_BESIDE_ONE_FF:.4f}')
    for name in ('C_BL_GROUND_FF', 'C_BL_ADJACENT_FF', 'C_BL_NEXT_FF'):
        print(f'{name} = ({", ".join(f"{value:.4f}" for value in getattr(gen, name))})')
    for name, part in (('C_BL_END_FF', 'ground'), ('C_BL_END_ADJACENT_FF', 'neighbour'),
                       ('C_BL_END_NEXT_FF', 'next')):
        print(f'{name} = ({", ".join(f"{value:.3f}" for value in end[part])})')
    print('16-row tile (fF):')
    for part in wires.PARTS:
        print(f'  {part:10s}', ' '.join(f'{value:.3f}' for value in tile[part]))


if __name__ == '__main__':
    try:
        main()
    except (spice.BenchError, gen.CodeError, subprocess.CalledProcessError, OSError) as error:
        print(f'wire_fit: {error}', file=sys.stderr)
        sys.exit(1)
