# =============================================================================
# gen.py  Code file to array netlist and Via2 placement
# =============================================================================
"""rom_gen: turns a hex code file into the array netlist and via placement.

A code file holds 256 lines of four hex digits (one 16-bit word each, address
order); '#' starts a comment and blank lines are skipped. Word a, bit b sits in
array row a >> 2 at physical column 4 b + (a & 3). A 1 is a 1-cell (no Via2),
a 0 is a 0-cell (Via2 present).
"""

import argparse
import os
import re
import sys

import numpy as np

WORDS = 256
BITS = 16
MUX = 4
ROWS = WORDS // MUX
COLS = BITS * MUX
TEST_ROWS = 2
ALL_ROWS = ROWS + TEST_ROWS

TILE_ROWS = 16
TILE_COLS = 8

# -----------------------------------------------------------------------------
# Wire loads outside the drawn tile, per row from its extraction
# -----------------------------------------------------------------------------
# Cell pitch 0.51 um (column) by 0.895 um (row). Bit lines are Metal3, 0.24 um
# wide at 0.51 um pitch, over the cells' Metal1 pads and Metal2 islands, so
# most of a line's load is its neighbours: 4.5 to 5.0 fF per 16 rows against
# 0.5 fF to VSS in the extracted tile.

ROW_PITCH_UM = 0.895
COL_PITCH_UM = 0.51
C_BL_GROUND_FF = 0.03      # Metal3 to substrate and own island, per row
C_BL_ADJACENT_FF = 0.30    # to each neighbour line and its pads, per row
C_BL_NEXT_FF = 0.014       # to the next-but-one line, per row
C_BL_END_FF = 1.2          # 10 um run from the array to clamp and mux
R_WL_OHM = 20.0            # silicided poly, 0.2 um wide, per column
C_WL_FF = 0.05             # poly to substrate, per column
C_CONTROL_FF = 10.0        # PRE_B, CLMP_B, Y, SE and VREF across the macro in Metal2

_HEX_WORD = re.compile(r'^[0-9a-fA-F]{4}$')


class CodeError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Code file
# -----------------------------------------------------------------------------

def read_code(path):
    """Return the 256 words of a code file, or raise CodeError naming the line."""
    words = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.split('#', 1)[0].strip()
            if not text:
                continue
            if len(text) != 4 and re.fullmatch(r'[0-9a-fA-F]+', text):
                raise CodeError(f'{path}:{number}: word "{text}" is not four hex digits (16 bits)')
            if not _HEX_WORD.match(text):
                raise CodeError(f'{path}:{number}: "{text}" is not a hex word')
            words.append(int(text, 16))
            if len(words) > WORDS:
                raise CodeError(f'{path}:{number}: more than {WORDS} words')
    if len(words) != WORDS:
        raise CodeError(f'{path}:{number if words else 0}: {len(words)} words, expected {WORDS}')
    return words


def column(bit, select):
    return MUX * bit + select


def test_row(index):
    """T0 holds 1-cells on the k = 0 columns, T1 on the k = 1 columns."""
    return np.array([1 if c % MUX == index else 0 for c in range(COLS)], dtype=np.uint8)


def cell_map(words):
    """Cell values (1 = 1-cell) of every row, test rows last."""
    cells = np.zeros((ALL_ROWS, COLS), dtype=np.uint8)
    for address, word in enumerate(words):
        row, select = divmod(address, MUX)
        for bit in range(BITS):
            cells[row, column(bit, select)] = (word >> bit) & 1
    cells[ROWS] = test_row(0)
    cells[ROWS + 1] = test_row(1)
    return cells


def expected_word(cells, row, select):
    return sum(int(cells[row, column(bit, select)]) << bit for bit in range(BITS))


def zero_cells(cells):
    """0-cells on each bit line."""
    return (cells == 0).sum(axis=0)


# -----------------------------------------------------------------------------
# Netlist pieces
# -----------------------------------------------------------------------------

class Caps:
    """Wire capacitances summed per node pair, written as cparasitic."""

    def __init__(self, prefix):
        self.prefix = prefix
        self.values = {}

    def add(self, a, b, femto):
        key = (a, b) if a <= b else (b, a)
        self.values[key] = self.values.get(key, 0.0) + femto

    def lines(self):
        out = []
        for index, ((a, b), femto) in enumerate(sorted(self.values.items())):
            out.append(f'X{self.prefix}{index} {a} {b} cparasitic c={femto:.4g}f')
        return out


def clamp_net(col):
    return 'CLMP_B_E' if col % 2 == 0 else 'CLMP_B_O'


def _bus(name, count):
    return ' '.join(f'{name}{i}' for i in range(count))


def wire_caps(keep, bl, prefix):
    """Bit-line loads of every row segment that keep(row, col, other) accepts:
    to ground (other None), to the neighbour and next-but-one line, and to the
    VDD dummy lines beyond the array's edges (other 'VDD')."""
    caps = Caps(prefix)
    for row in range(ALL_ROWS):
        for col in range(COLS):
            if keep(row, col, None):
                caps.add(bl(col), 'VSS', C_BL_GROUND_FF)
            for step, per_row in ((1, C_BL_ADJACENT_FF), (2, C_BL_NEXT_FF)):
                other = col + step
                if other < COLS and keep(row, col, other):
                    caps.add(bl(col), bl(other), per_row)
                for edge in (col - step, col + step):
                    if (edge < 0 or edge >= COLS) and keep(row, col, 'VDD'):
                        caps.add(bl(col), 'VDD', per_row)
    return caps


def tile_of(tile_group):
    """Predicate of the cells that rom_tile16x8 holds."""
    def inside(row, col):
        return tile_group is not None and row < TILE_ROWS and col // TILE_COLS == tile_group
    return inside


def tile_netlist(cells, group, name='rom_tile16x8', wires=True):
    """16 rows by 8 columns with their clamp pairs and two muxes; without
    wires, the devices alone, as the drawn tile's LVS schematic."""
    first = group * TILE_COLS
    inside = tile_of(group)
    lines = [f'* {name}: generated by rom/gen.py, rows 0..{TILE_ROWS - 1}, '
             f'columns {first}..{first + TILE_COLS - 1}',
             f'.subckt {name} {_bus("BL", TILE_COLS)} {_bus("WL", TILE_ROWS)} PRE_B CLMP_B_E CLMP_B_O '
             f'{_bus("Y", MUX)} {_bus("YB", MUX)} DL0 DL1 VDD VSS']
    for row in range(TILE_ROWS):
        for local in range(TILE_COLS):
            kind = 'rom_cell1' if cells[row, first + local] else 'rom_cell0'
            lines.append(f'XC{row}_{local} BL{local} WL{row} VSS {kind}')
    for local in range(TILE_COLS):
        lines.append(f'XPC{local} BL{local} PRE_B {clamp_net(first + local)} VDD rom_pchclamp')
    for half in range(2):
        bls = ' '.join(f'BL{half * MUX + k}' for k in range(MUX))
        lines.append(f'XMX{half} {bls} {_bus("Y", MUX)} {_bus("YB", MUX)} PRE_B DL{half} VDD VSS rom_colmux4')

    def keep(row, col, other):
        return inside(row, col) and other is not None and other != 'VDD' and inside(row, other) \
            or inside(row, col) and other is None
    if wires:
        caps = wire_caps(keep, lambda c: f'BL{c - first}', 'CW')
        for local in range(TILE_COLS):
            caps.add(f'BL{local}', 'VSS', C_BL_END_FF)
        lines += caps.lines()
    lines.append(f'.ends {name}')
    return '\n'.join(lines) + '\n'


def zero_cell_device(netlist_path):
    """Model and sizes of the 0-cell transistor, read from the netlist that
    the bench simulates, so that a lumped load follows the cell."""
    inside = False
    with open(netlist_path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == '.subckt':
                inside = len(words) > 1 and words[1].lower() == 'rom_cell0'
            elif inside and words[0].lower() == '.ends':
                break
            elif inside and words[0][0] in 'xXmM' and len(words) > 5:
                return ' '.join(words[5:])
    raise CodeError(f'{netlist_path}: no transistor found in rom_cell0')


def lumped_line(col, count, device):
    """Off 0-cells of one bit line as one kit transistor with m = count."""
    return f'XLUMP{col} BL{col} VSS VSS VSS {device} m={count}'


def core_lines(cells, tile_group=None, full_rows=None, full_cols=None, device=None):
    """Array, word-line wires, bit-line loads, clamps and muxes (macro body).

    With full_rows or full_cols given, only the cells on those rows or columns
    are instances; every other 0-cell of a line is lumped into one off
    transistor (device: model and sizes) and every other 1-cell, whose drain
    ends on an island, is left out."""
    lines = []
    inside = tile_of(tile_group)
    groups = COLS // TILE_COLS
    reduced = full_rows is not None or full_cols is not None
    full_rows = set(full_rows or ())
    full_cols = set(full_cols or ())
    lumped = [0] * COLS

    for row in range(ALL_ROWS):
        lines.append(f'XWD{row} WLB{row} WL{row}_0 VDD VSS rom_wldrv')
        for group in range(groups):
            lines.append(f'XRW{row}_{group} WL{row}_{group} WL{row}_{group + 1} Rparasitic '
                         f'r={R_WL_OHM * TILE_COLS:.4g}')
            lines.append(f'XCWL{row}_{group} WL{row}_{group + 1} VSS cparasitic '
                         f'c={C_WL_FF * TILE_COLS:.4g}f')
        for col in range(COLS):
            if inside(row, col):
                continue
            if reduced and row not in full_rows and col not in full_cols:
                lumped[col] += 0 if cells[row, col] else 1
                continue
            kind = 'rom_cell1' if cells[row, col] else 'rom_cell0'
            lines.append(f'XC{row}_{col} BL{col} WL{row}_{col // TILE_COLS + 1} VSS {kind}')
    if reduced:
        if device is None:
            raise CodeError('a reduced array needs the 0-cell device')
        lines += [lumped_line(col, count, device) for col, count in enumerate(lumped) if count]

    if tile_group is not None:
        first = tile_group * TILE_COLS
        bls = ' '.join(f'BL{first + i}' for i in range(TILE_COLS))
        wls = ' '.join(f'WL{r}_{tile_group + 1}' for r in range(TILE_ROWS))
        lines.append(f'XTILE {bls} {wls} PRE_B CLMP_B_E CLMP_B_O {_bus("Y", MUX)} {_bus("YB", MUX)} '
                     f'DL{2 * tile_group} DL{2 * tile_group + 1} VDD VSS rom_tile16x8')

    in_tile_column = lambda col: tile_group is not None and col // TILE_COLS == tile_group
    for col in range(COLS):
        if not in_tile_column(col):
            lines.append(f'XPC{col} BL{col} PRE_B {clamp_net(col)} VDD rom_pchclamp')
    for bit in range(BITS):
        if not in_tile_column(column(bit, 0)):
            bls = ' '.join(f'BL{column(bit, k)}' for k in range(MUX))
            lines.append(f'XMX{bit} {bls} {_bus("Y", MUX)} {_bus("YB", MUX)} PRE_B DL{bit} VDD VSS rom_colmux4')

    # every segment the tile does not hold, edge crossings included
    def keep(row, col, other):
        if other is None or other == 'VDD':
            return not inside(row, col)
        return not (inside(row, col) and inside(row, other))
    caps = wire_caps(keep, lambda c: f'BL{c}', 'CB')
    for col in range(COLS):
        if not in_tile_column(col):
            caps.add(f'BL{col}', 'VSS', C_BL_END_FF)
    lines += caps.lines()

    for net in ('PRE_B', 'CLMP_B_E', 'CLMP_B_O', 'SE', 'VREF'):
        lines.append(f'XCL_{net} {net} VSS cparasitic c={C_CONTROL_FF:.4g}f')
    for k in range(MUX):
        lines.append(f'XCL_Y{k} Y{k} VSS cparasitic c={C_CONTROL_FF:.4g}f')
        lines.append(f'XCL_YB{k} YB{k} VSS cparasitic c={C_CONTROL_FF:.4g}f')
    return lines


MACRO_PORTS = ('CLK CEN TEST ' + _bus('A', 8) + ' TRIM2 TRIM1 TRIM0 ' + _bus('Q', BITS) + ' VDD VSS')


def macro_netlist(cells, tile_group=None, full_rows=None, full_cols=None, device=None):
    lines = ['* rom_macro: generated by rom/gen.py from a code file; do not edit',
             f'.subckt rom_macro {MACRO_PORTS}',
             f'XCTRL CLK CEN TEST {_bus("A", 8)} {_bus("WLB", ALL_ROWS)} PRE_B CLMP_B_E CLMP_B_O '
             f'{_bus("Y", MUX)} {_bus("YB", MUX)} RDENB VDD VSS rom_ctrl',
             'XSED CLK RDENB SE VDD VSS rom_sedrv',
             'XVREF TRIM2 TRIM1 TRIM0 VREF VDD VSS rom_vref']
    lines += core_lines(cells, tile_group, full_rows, full_cols, device)
    for bit in range(BITS):
        lines.append(f'XSA{bit} DL{bit} VREF SE Q{bit} VDD VSS rom_sense')
    lines.append('.ends rom_macro')
    return '\n'.join(lines) + '\n'


def placement_csv(cells):
    """Via2 placement: one line per cell, via = 1 for a 0-cell."""
    out = ['row,column,via']
    for row in range(cells.shape[0]):
        for col in range(cells.shape[1]):
            out.append(f'{row},{col},{0 if cells[row, col] else 1}')
    return '\n'.join(out) + '\n'


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def write_all(code_path, out_dir, tile_group=None):
    words = read_code(code_path)
    cells = cell_map(words)
    os.makedirs(out_dir, exist_ok=True)
    outputs = {'rom_macro.spice': macro_netlist(cells, tile_group),
               'via2.csv': placement_csv(cells)}
    if tile_group is not None:
        first = tile_group * TILE_COLS
        outputs['rom_tile16x8.spice'] = tile_netlist(cells, tile_group)
        outputs['rom_tile16x8_devices.spice'] = tile_netlist(cells, tile_group, wires=False)
        outputs['tile_via2.csv'] = placement_csv(cells[:TILE_ROWS, first:first + TILE_COLS])
    for name, text in outputs.items():
        with open(os.path.join(out_dir, name), 'w') as handle:
            handle.write(text)
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog='rom_gen', description='Code file to ROM netlist and via placement')
    parser.add_argument('code')
    parser.add_argument('out')
    parser.add_argument('--tile', type=int, default=None, help='column group drawn as rom_tile16x8')
    args = parser.parse_args(argv)
    try:
        write_all(args.code, args.out, args.tile)
    except CodeError as error:
        print(f'rom_gen: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
