#!/usr/bin/env python3
# =============================================================================
# make_cases.py  Writes the project's code files in tests/cases
# =============================================================================

import os

HERE = os.path.dirname(os.path.abspath(__file__))


def crc16_table():
    """CRC-16/CCITT table: polynomial 0x1021, MSB first."""
    table = []
    for byte in range(256):
        crc = byte << 8
        for _ in range(8):
            crc = ((crc << 1) ^ 0x1021) if crc & 0x8000 else crc << 1
            crc &= 0xFFFF
        table.append(crc)
    return table


# -----------------------------------------------------------------------------
# Load cases
# -----------------------------------------------------------------------------
# Bits 0-4 carry the light case, bits 5-10 the 32 case and bits 11-15 the 63
# case. Row 4 is read at k = 0 and row 5 at k = 1 with every other cell of the
# row a 0-cell, so each selected 1-cell sits between ON 0-cell neighbours with
# discharging next-but-one lines. Rows 6 and 7 hold 0-cells only and are read
# at k = 2 and k = 3, which in the 63 case are the heaviest lines (66 0-cells).
# Test rows (T0, T1) add their own 0-cells to every count.

ROWS = 64
MUX = 4
BITS = 16
ROW_ONE_K0, ROW_ONE_K1, ROW_ZERO_K2, ROW_ZERO_K3 = 4, 5, 6, 7
READ_ROWS = (ROW_ONE_K0, ROW_ONE_K1, ROW_ZERO_K2, ROW_ZERO_K3)
FILL_ROWS = [r for r in range(8, ROWS)] + [r for r in range(0, 4)]
GROUPS = {'light': range(0, 5), 'mid': range(5, 11), 'heavy': range(11, 16)}
TARGET = {'mid': (32, 32, 32, 32), 'heavy': (63, 63, 66, 66)}


def test_row_zeros(select):
    """0-cells that T0 and T1 put on a column of this select."""
    return (select != 0) + (select != 1)


def load_case_cells():
    cells = [[1] * (BITS * MUX) for _ in range(ROWS)]
    for group, bits in GROUPS.items():
        for bit in bits:
            for select in range(MUX):
                col = MUX * bit + select
                if group == 'light':
                    if select in (2, 3):
                        cells[READ_ROWS[select]][col] = 0
                    continue
                for index, row in enumerate(READ_ROWS):
                    cells[row][col] = 1 if index == select and select < 2 else 0
                zeros = sum(1 - cells[r][col] for r in range(ROWS)) + test_row_zeros(select)
                for row in FILL_ROWS[:TARGET[group][select] - zeros]:
                    cells[row][col] = 0
    return cells


# -----------------------------------------------------------------------------
# Trim bench
# -----------------------------------------------------------------------------
# Every bit carries the same lines, so every SA meets the worst reads. The
# k = 3 line holds 0-cells on every row (66 with the test rows) and is read
# in row 6, whose other cells are 1-cells: its clamped neighbours (k = 2 and
# k = 0 of the next bit) then stay at their clamps and its next-but-one lines
# (k = 1) do not discharge. Its clamped neighbours hold 0-cells elsewhere,
# which gives it the most coupling to them. Row 7 at k = 3 is the hold row.
# T0 at k = 0 reads a victim line of 64 0-cells (the heaviest load case and
# one more) and T1 at k = 1 one of a single 0-cell (T0's), each among
# discharging 0-cell lines.

TRIM_ZERO_ROW, TRIM_HOLD_ROW = 6, 7
TRIM_ZERO_SELECT = 3
TRIM_ONES = {0: (TRIM_ZERO_ROW,), 1: tuple(range(ROWS)), 2: (TRIM_ZERO_ROW,), 3: ()}


def trim_case_cells():
    cells = [[0] * (BITS * MUX) for _ in range(ROWS)]
    for bit in range(BITS):
        for select, rows in TRIM_ONES.items():
            for row in rows:
                cells[row][MUX * bit + select] = 1
    return cells


def words_of(cells):
    words = []
    for row in range(ROWS):
        for select in range(MUX):
            words.append(sum(cells[row][MUX * bit + select] << bit for bit in range(BITS)))
    return words


def write(name, words, about):
    with open(os.path.join(HERE, name), 'w') as handle:
        handle.write(f'# {about}; written by tests/cases/make_cases.py\n')
        handle.write(''.join(f'{word:04x}\n' for word in words))


if __name__ == '__main__':
    write('crc16.hex', crc16_table(), 'CRC-16/CCITT table')
    write('all0.hex', [0] * 256, 'all 0-cells')
    write('loadcases.hex', words_of(load_case_cells()), 'load cases 1, 32 and 63, heaviest 0-reads')
    write('trimcases.hex', words_of(trim_case_cells()), 'worst 1-reads and 0-read of every SA, trim bench')
