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
# Bit-line wire loads, fitted to the extracted tile
# -----------------------------------------------------------------------------
# Bit lines are Metal3, 0.24 um wide at the 0.51 um column pitch, over every
# cell's Metal1 pad and Metal2 island. A 0-cell's island hangs on its line
# through Via2 and couples to the neighbours; a 1-cell's island floats on the
# off drain, so it takes coupling away from its own line and passes some on
# to the line beyond. The loads of an array row therefore follow its cells.
#
# Fit (benches/wire_fit.py at tt): 100 MHz AC on Magic's extraction with
# pre_layout=0, as signoff hands it over, less the same leaf cells as
# schematics with their pre_layout estimates. The drawn tile was extracted at
# 16 rows and at 32 rows, its 16 extra rows all 0-cells, all 1-cells, or
# 1-cells on every other column, and the extra rows give the array per row.
# Lines within two columns of a shield are left out, and the spread of the
# rest is below 0.001 fF but for the ground of a 1-cell row (-0.051 to
# -0.041 fF). That is negative because rom_cell1 carries 0.08 fF from its
# island to the line, more than the drawn island gives, and it is held at
# zero here.
#
# The 16-row tile less its rows and shields as written here gives the run
# through the clamp and mux region below the array, with the line end above
# it, which every line has once (about 15 um). It repeats with the mux, so it
# is kept by the line's place in its mux (column mod 4; for a pair, the place
# of its left line) as the middle of the values at that place: ground 0.782
# and 0.874, 0.778 and 0.896, 0.862 and 0.832, 1.004 and 1.134 fF, and one
# value for every coupling. On the drawn tile, 120 0-cells of 128, a line
# then sees 7.3 to 7.9 fF to each neighbour over 16 rows, 2.6 to 2.9 fF of it
# below the array.

ROW_PITCH_UM = 0.895
COL_PITCH_UM = 0.51
PERIPHERY = -1             # the run below row 0, as a segment of its own

# array, per row
C_BL_GROUND_FF            = (0.0334, 0.0)             # own cell 0 or 1
C_BL_GROUND_BESIDE_ONE_FF = 0.0700                    # 0-cell line, per 1-cell beside it
C_BL_ADJACENT_FF          = (0.3129, 0.1523, 0.1470)  # no, one or two 1-cells in the pair
C_BL_NEXT_FF              = (0.0, 0.0453)             # over a 0-cell or a 1-cell, ends 0-cells

# run below the array, once per line, by place in the mux
C_BL_END_FF          = (0.828, 0.837, 0.847, 1.069)   # to VSS, VDD, DL and the gate lines
C_BL_END_ADJACENT_FF = (2.946, 2.842, 2.886, 2.629)
C_BL_END_NEXT_FF     = (0.196, 0.222, 0.210, 0.194)

C_DL_ROUTE_FF = 4.0        # DL to its SA, as CDL of rom_colmux4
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
            out.append(f'X{self.prefix}{index} {a} {b} cparasitic c={femto:.6g}f')
        return out


def clamp_net(col):
    return 'CLMP_B_E' if col % 2 == 0 else 'CLMP_B_O'


def _bus(name, count):
    return ' '.join(f'{name}{i}' for i in range(count))


def row_ground(own, beside):
    """Ground of a line over one row: own cell, and 1-cells beside it (0 to 2)."""
    return C_BL_GROUND_FF[own] + (0 if own else C_BL_GROUND_BESIDE_ONE_FF * beside)


def row_coupling(step, first, middle, last):
    """Coupling over one row of two lines step apart with cells first and
    last, and for step 2 the cell of the line between them."""
    if step == 1:
        return C_BL_ADJACENT_FF[first + last]
    return C_BL_NEXT_FF[middle] * (2 - first - last) / 2


def wire_caps(keep, bl, prefix, cells=None, rows=ALL_ROWS):
    """Bit-line loads of every line segment that keep(row, col, None)
    accepts, row PERIPHERY being the run below the array: to ground, and to the neighbour
    and next-but-one lines. Where that line's segment is not kept, a static
    line stands in at the first column past the kept ones (a VSS shield
    inside the array, a VDD dummy line beyond its edges), so each line sees
    its load once. Without cells, every cell counts as a 0-cell."""
    caps = Caps(prefix)

    def kept(row, col):
        return 0 <= col < COLS and keep(row, col, None)

    def cell(row, col):
        """A stand-in line carries VSS pads as a line of 0-cells would."""
        return int(cells[row, col]) if cells is not None and kept(row, col) else 0

    def ground(row, col):
        if row == PERIPHERY:
            return C_BL_END_FF[col % MUX]
        return row_ground(cell(row, col), cell(row, col - 1) + cell(row, col + 1))

    def coupling(row, col, side, step):
        """Below the array a stand-in loads the line as its own neighbour on
        the other side does."""
        left = min(col, col + side * step)
        if row == PERIPHERY:
            if not kept(row, col + side * step):
                left = col if side < 0 else col - step
            return (C_BL_END_ADJACENT_FF if step == 1 else C_BL_END_NEXT_FF)[left % MUX]
        return row_coupling(step, cell(row, left), cell(row, left + 1), cell(row, left + step))

    for row in (PERIPHERY,) + tuple(range(rows)):
        for col in range(COLS):
            if not kept(row, col):
                continue
            caps.add(bl(col), 'VSS', ground(row, col))
            for step in (1, 2):
                for side in (-1, 1):
                    other = col + side * step
                    if kept(row, other):
                        if other > col:
                            caps.add(bl(col), bl(other), coupling(row, col, side, step))
                    elif step == 1 or kept(row, col + side):
                        net = 'VSS' if 0 <= other < COLS else 'VDD'
                        caps.add(bl(col), net, coupling(row, col, side, step))
    return caps


def tile_of(tile_group, rows=TILE_ROWS):
    """Predicate of the cells that rom_tile16x8 holds, and of the run below
    them."""
    def inside(row, col):
        return tile_group is not None and row < rows and col // TILE_COLS == tile_group
    return inside


def tile_wire_caps(group, cells=None, rows=TILE_ROWS):
    """Wire loads of the tile's lines BL0 to BL7, as tile_netlist writes them."""
    first = group * TILE_COLS
    inside = tile_of(group, rows)
    return wire_caps(lambda row, col, other: inside(row, col), lambda col: f'BL{col - first}', 'CW',
                     cells, rows)


def line_sums(caps, lines):
    """Loads of lines BL0 .. BL<lines - 1> in caps (fF): ground of each line
    (every net that is none of them), and coupling of each neighbour and
    next-but-one pair."""
    sums = {'ground': [0.0] * lines, 'neighbour': [0.0] * (lines - 1), 'next': [0.0] * (lines - 2)}

    def index(net):
        found = re.fullmatch(r'BL(\d+)', net)
        if found and int(found.group(1)) >= lines:
            raise CodeError(f'{net} is not one of {lines} lines')
        return int(found.group(1)) if found else None

    for (a, b), femto in caps.values.items():
        if not femto >= 0:
            raise CodeError(f'{a} to {b}: {femto} fF')
        first, second = index(a), index(b)
        if first is None and second is None:
            continue
        if first is None or second is None:
            sums['ground'][first if second is None else second] += femto
            continue
        low, step = min(first, second), abs(first - second)
        if step not in (1, 2):
            raise CodeError(f'{a} to {b}: rom_gen couples neighbours and next-but-one lines only')
        sums['neighbour' if step == 1 else 'next'][low] += femto
    return sums


def tile_netlist(cells, group, name='rom_tile16x8', wires=True, rows=TILE_ROWS):
    """rows (16) by 8 columns with their clamp pairs and two muxes; without
    wires, the devices alone, as the drawn tile's LVS schematic. Its muxes
    are rom_colmux4 with the DL route, which the drawn tile does not carry
    and core_lines adds, so a macro around this netlist has that route twice."""
    first = group * TILE_COLS
    lines = [f'* {name}: generated by rom/gen.py, rows 0..{rows - 1}, '
             f'columns {first}..{first + TILE_COLS - 1}',
             f'.subckt {name} {_bus("BL", TILE_COLS)} {_bus("WL", rows)} PRE_B CLMP_B_E CLMP_B_O '
             f'{_bus("Y", MUX)} {_bus("YB", MUX)} DL0 DL1 VDD VSS']
    for row in range(rows):
        for local in range(TILE_COLS):
            kind = 'rom_cell1' if cells[row, first + local] else 'rom_cell0'
            lines.append(f'XC{row}_{local} BL{local} WL{row} VSS {kind}')
    for local in range(TILE_COLS):
        lines.append(f'XPC{local} BL{local} PRE_B {clamp_net(first + local)} VDD rom_pchclamp')
    for half in range(2):
        bls = ' '.join(f'BL{half * MUX + k}' for k in range(MUX))
        lines.append(f'XMX{half} {bls} {_bus("Y", MUX)} {_bus("YB", MUX)} PRE_B DL{half} VDD VSS rom_colmux4')
    if wires:
        lines += tile_wire_caps(group, cells, rows).lines()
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

    caps = wire_caps(lambda row, col, other: not inside(row, col), lambda col: f'BL{col}', 'CB', cells)
    lines += caps.lines()
    if tile_group is not None:
        for half in range(2):
            lines.append(f'XCDL{half} DL{2 * tile_group + half} VSS cparasitic c={C_DL_ROUTE_FF:.4g}f')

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
