# =============================================================================
# test_gen.py  rom_gen mapping, refusals and test rows
# =============================================================================

import os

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

def total_bit_line_cap(text):
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[3].startswith('c=') and 'BL' in words[1] + words[2]:
            total += float(words[3][2:-1])
    return total


def test_tile_and_macro_counts():
    cells = gen.cell_map(gen.read_code(os.path.join(CASES, 'crc16.hex')))
    tile = gen.tile_netlist(cells, 0)
    assert sum(1 for l in tile.splitlines() if l.startswith('XC') and 'rom_cell' in l) == 16 * 8
    assert sum(1 for l in tile.splitlines() if 'rom_colmux4' in l) == 2
    flat = gen.macro_netlist(cells)
    assert sum(1 for l in flat.splitlines() if l.startswith('XC') and 'rom_cell' in l) == 66 * 64
    assert sum(1 for l in flat.splitlines() if l.startswith('XSA')) == 16


def test_tile_moves_bit_line_load_without_changing_it():
    cells = gen.cell_map(gen.read_code(os.path.join(CASES, 'crc16.hex')))
    flat = total_bit_line_cap(gen.macro_netlist(cells))
    tiled = total_bit_line_cap(gen.macro_netlist(cells, 0)) + total_bit_line_cap(gen.tile_netlist(cells, 0))
    assert tiled == pytest.approx(flat, rel=1e-9)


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
