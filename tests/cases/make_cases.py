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


def write(name, words, about):
    with open(os.path.join(HERE, name), 'w') as handle:
        handle.write(f'# {about}; written by tests/cases/make_cases.py\n')
        handle.write(''.join(f'{word:04x}\n' for word in words))


if __name__ == '__main__':
    write('crc16.hex', crc16_table(), 'CRC-16/CCITT table')
    write('all0.hex', [0] * 256, 'all 0-cells')
