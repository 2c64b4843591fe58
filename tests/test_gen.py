# =============================================================================
# test_gen.py  rom_gen mapping, refusals and test rows
# =============================================================================

import os
import re

import pytest

from rom import gen

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cases')


def write_code(path, lines):
    path.write_text(''.join(line + '\n' for line in lines))
    return str(path)


# -----------------------------------------------------------------------------
# Mapping
# -----------------------------------------------------------------------------

def test_word_and_bit_map_to_row_and_column(tmp_path):
    words = ['0000'] * 256
    words[6] = '8001'              # row 1, select 2, bits 0 and 15
    cells = gen.write_all(write_code(tmp_path / 'one.hex', words), str(tmp_path / 'out'))
    ones = {(int(r), int(c)) for r, c in zip(*cells[:64].nonzero())}
    assert ones == {(1, 2), (1, 62)}
    vias = (tmp_path / 'out' / 'via2.csv').read_text().splitlines()
    assert vias[0] == 'row,column,via'
    assert '1,2,0' in vias and '1,62,0' in vias and '1,3,1' in vias and '0,2,1' in vias


def test_expected_word_reads_back_every_address():
    words = gen.read_code(os.path.join(CASES, 'crc16.hex'))
    cells = gen.cell_map(words)
    for address in range(256):
        assert gen.expected_word(cells, address >> 2, address & 3) == words[address]


def test_crc16_known_entries():
    words = gen.read_code(os.path.join(CASES, 'crc16.hex'))
    assert words[0] == 0x0000 and words[1] == 0x1021 and words[255] == 0x1EF0


def test_test_rows():
    cells = gen.cell_map([0] * 256)
    assert [c for c in range(64) if cells[64, c]] == list(range(0, 64, 4))
    assert [c for c in range(64) if cells[65, c]] == list(range(1, 64, 4))
    assert gen.expected_word(cells, 64, 0) == 0xFFFF
    assert gen.expected_word(cells, 64, 1) == 0x0000
    assert gen.expected_word(cells, 65, 1) == 0xFFFF


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

@pytest.mark.parametrize('change, line', [
    (lambda w: w[:-1], 256),
    (lambda w: w + ['0000'], 258),
    (lambda w: w[:10] + ['123'] + w[11:], 12),
    (lambda w: w[:20] + ['12345'] + w[21:], 22),
    (lambda w: w[:30] + ['12g4'] + w[31:], 32),
])
def test_bad_code_is_refused_with_its_line(tmp_path, change, line):
    lines = ['# header'] + change(['abcd'] * 256)
    path = write_code(tmp_path / 'bad.hex', lines)
    with pytest.raises(gen.CodeError, match=rf'bad\.hex:{line}:'):
        gen.read_code(path)
    out = tmp_path / 'out'
    assert gen.main([path, str(out)]) == 1
    assert not out.exists()


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def test_tile_and_macro_counts():
    cells = gen.cell_map(gen.read_code(os.path.join(CASES, 'crc16.hex')))
    tile = gen.tile_netlist(cells, 0)
    assert sum(1 for l in tile.splitlines() if l.startswith('XC') and 'rom_cell' in l) == 16 * 8
    assert sum(1 for l in tile.splitlines() if 'rom_colmux4' in l) == 2
    flat = gen.macro_netlist(cells)
    assert sum(1 for l in flat.splitlines() if l.startswith('XC') and 'rom_cell' in l) == 66 * 64
    assert sum(1 for l in flat.splitlines() if l.startswith('XSA')) == 16


# -----------------------------------------------------------------------------
# Bit-line wire loads
# -----------------------------------------------------------------------------

TILE = 6
FIRST = TILE * gen.TILE_COLS
COLMUX = os.path.join(os.path.dirname(CASES), os.pardir, 'cells', 'xschem', 'rom_colmux4.sch')


def line_loads(text, offset=0):
    """Every cparasitic on a bit line, summed per line (fF)."""
    loads = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[3] == 'cparasitic':
            femto = float(words[4][2:-1])
            for net in words[1:3]:
                if net.startswith('BL'):
                    col = int(net[2:]) + offset
                    loads[col] = loads.get(col, 0.0) + femto
    return loads


@pytest.mark.parametrize('code', ['crc16.hex', 'loadcases.hex'])
def test_every_line_sees_its_load_once_on_either_side_of_the_tile(code):
    cells = gen.cell_map(gen.read_code(os.path.join(CASES, code)))
    flat = line_loads(gen.macro_netlist(cells))
    tiled = line_loads(gen.macro_netlist(cells, TILE))
    for col, femto in line_loads(gen.tile_netlist(cells, TILE), FIRST).items():
        tiled[col] += femto
    assert sorted(tiled) == list(range(gen.COLS))
    edges = {FIRST - 2, FIRST - 1, FIRST, FIRST + 1, FIRST + 6, FIRST + 7, FIRST + 8, FIRST + 9}
    for col in range(gen.COLS):
        if col in edges:
            # A shield stands in for the line across the edge, close to the
            # real pair; the load twice would add 15% or more.
            assert tiled[col] == pytest.approx(flat[col], rel=0.03)
        else:
            assert tiled[col] == pytest.approx(flat[col], rel=1e-5)


def test_lines_across_the_tile_edge_couple_only_outside_the_tile():
    inside = gen.tile_of(TILE)
    cells = gen.cell_map([0] * 256)
    cells[:] = 0
    core = gen.wire_caps(lambda row, col, other: not inside(row, col), lambda col: f'BL{col}', 'CB',
                         cells).values
    rows = gen.ALL_ROWS - gen.TILE_ROWS
    assert core[('BL47', 'BL48')] == pytest.approx(rows * gen.C_BL_ADJACENT_FF[0])
    assert core[('BL55', 'BL56')] == pytest.approx(rows * gen.C_BL_ADJACENT_FF[0])
    assert core[('BL47', 'BL49')] == pytest.approx(rows * gen.C_BL_NEXT_FF[0])
    assert core[('BL46', 'BL47')] == pytest.approx(gen.ALL_ROWS * gen.C_BL_ADJACENT_FF[0]
                                                   + gen.C_BL_END_ADJACENT_FF[2])


def test_dl_of_the_tile_gets_the_route_of_the_others():
    text = gen.macro_netlist(gen.cell_map([0] * 256), TILE)
    routes = [line.split() for line in text.splitlines() if line.startswith('XCDL')]
    assert [(words[1], words[2], words[4]) for words in routes] == [('DL12', 'VSS', 'c=4f'),
                                                                   ('DL13', 'VSS', 'c=4f')]
    with open(COLMUX) as handle:
        found = re.search(r'name=CDL model=cparasitic C=([0-9.]+)f', handle.read())
    assert found and float(found.group(1)) == gen.C_DL_ROUTE_FF
    assert 'XCDL' not in gen.macro_netlist(gen.cell_map([0] * 256))


# -----------------------------------------------------------------------------
# 16-row sums of the tile
# -----------------------------------------------------------------------------

def test_line_sums_known_answer_in_either_pin_order():
    caps = gen.Caps('T')
    caps.add('BL0', 'VSS', 1.0)
    caps.add('BL1', 'BL0', 2.0)
    caps.add('BL2', 'BL0', 0.5)
    caps.add('VDD', 'BL1', 0.25)
    caps.add('BL2', 'BL1', 3.0)
    caps.add('PRE_B', 'VSS', 9.0)
    assert gen.line_sums(caps, 3) == {'ground': [1.0, 0.25, 0.0], 'neighbour': [2.0, 3.0], 'next': [0.5]}


@pytest.mark.parametrize('pins, femto', [
    (('BL0', 'BL8'), 1.0),         # no such line
    (('BL0', 'BL3'), 1.0),         # three columns apart
    (('BL0', 'VSS'), -1.0),
    (('BL0', 'VSS'), float('nan')),
])
def test_line_sums_refuse_a_garbled_netlist(pins, femto):
    caps = gen.Caps('T')
    caps.add(*pins, femto)
    with pytest.raises(gen.CodeError):
        gen.line_sums(caps, 8)


def test_tile_sums_of_0_cells():
    sums = gen.line_sums(gen.tile_wire_caps(TILE, gen.cell_map([0] * 256)), gen.TILE_COLS)
    rows = gen.TILE_ROWS
    ground, adjacent = rows * gen.C_BL_GROUND_FF[0], rows * gen.C_BL_ADJACENT_FF[0]
    assert sums['ground'][3] == pytest.approx(ground + gen.C_BL_END_FF[3])
    assert sums['neighbour'][2] == pytest.approx(adjacent + gen.C_BL_END_ADJACENT_FF[2])
    assert sums['next'][1] == pytest.approx(rows * gen.C_BL_NEXT_FF[0] + gen.C_BL_END_NEXT_FF[1])

    # below the array a shield loads a line as the pair on its other side
    assert sums['ground'][0] == pytest.approx(ground + gen.C_BL_END_FF[0] + adjacent
                                              + gen.C_BL_END_ADJACENT_FF[0])
    assert sums['ground'][7] == pytest.approx(ground + gen.C_BL_END_FF[3] + adjacent
                                              + gen.C_BL_END_ADJACENT_FF[2])
    assert sums['ground'][1] == pytest.approx(ground + gen.C_BL_END_FF[1] + gen.C_BL_END_NEXT_FF[1])
    assert sums['ground'][6] == pytest.approx(ground + gen.C_BL_END_FF[2] + gen.C_BL_END_NEXT_FF[0])


@pytest.mark.parametrize('local', [3, 4])
def test_tile_sums_follow_a_1_cell(local):
    zeros = gen.cell_map([0] * 256)
    one = zeros.copy()
    one[5, FIRST + local] = 1
    before = gen.line_sums(gen.tile_wire_caps(TILE, zeros), gen.TILE_COLS)
    after = gen.line_sums(gen.tile_wire_caps(TILE, one), gen.TILE_COLS)
    change = {part: [b - a for a, b in zip(before[part], after[part])] for part in before}
    lost = gen.C_BL_ADJACENT_FF[1] - gen.C_BL_ADJACENT_FF[0]
    assert change['neighbour'][local - 1] == pytest.approx(lost)
    assert change['neighbour'][local] == pytest.approx(lost)
    assert change['next'][local - 1] == pytest.approx(gen.C_BL_NEXT_FF[1])
    assert change['ground'][local] == pytest.approx(gen.C_BL_GROUND_FF[1] - gen.C_BL_GROUND_FF[0])
    for side in (local - 1, local + 1):
        assert change['ground'][side] == pytest.approx(gen.C_BL_GROUND_BESIDE_ONE_FF)
    assert all(change['ground'][n] == 0 for n in range(gen.TILE_COLS) if abs(n - local) > 1)


# -----------------------------------------------------------------------------
# Reduced structure of the read bench
# -----------------------------------------------------------------------------

DEVICE = 'sg13_lv_nmos w=0.15u l=0.2u ng=1'


def test_reduced_macro_lumps_the_off_zero_cells_of_each_line():
    cells = gen.cell_map(gen.read_code(os.path.join(CASES, 'loadcases.hex')))
    rows, cols = (4, 64), (47, 48)
    text = gen.macro_netlist(cells, 6, rows, cols, DEVICE)
    lumps = {}
    for line in text.splitlines():
        if line.startswith('XLUMP'):
            words = line.split()
            lumps[int(words[0][5:])] = int(words[-1].split('=')[1])
    for col in (0, 20, 47, 48, 63):
        want = sum(1 for r in range(gen.ALL_ROWS) if not cells[r, col]
                   and r not in rows and col not in cols
                   and not (r < gen.TILE_ROWS and col // gen.TILE_COLS == 6))
        assert lumps.get(col, 0) == want
    instanced = [l for l in text.splitlines() if l.startswith('XC') and 'rom_cell' in l]
    # row 4 outside the tile, row 64, column 47, column 48 below the tile
    assert len(instanced) == 56 + 64 + (66 - 2) + (50 - 1)


def test_zero_cell_device_is_read_from_the_netlist(tmp_path):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text('.subckt rom_cell1 BL WL VSS\nXM1 I WL VSS VSS sg13_lv_nmos w=9u l=9u\n.ends\n'
                       '.subckt rom_cell0 BL WL VSS\n*.iopin BL\n'
                       'XM1 BL WL VSS VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.1p\n.ends\n')
    assert gen.zero_cell_device(str(netlist)) == 'sg13_lv_nmos w=0.15u l=0.2u ad=0.1p'
    netlist.write_text('.subckt rom_cell1 BL WL VSS\nXM1 I WL VSS VSS sg13_lv_nmos w=9u l=9u\n.ends\n')
    with pytest.raises(gen.CodeError):
        gen.zero_cell_device(str(netlist))
    with pytest.raises(gen.CodeError):
        gen.macro_netlist(gen.cell_map([0] * 256), None, (4,), None, None)
