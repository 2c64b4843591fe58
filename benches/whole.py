# =============================================================================
# whole.py  Whole-macro read bench with the CRC-16 code
# =============================================================================

import os
import sys

from rom import gen
from benches import spice

CODE = 'tests/cases/crc16.hex'
PERIOD = 8e-9
RAMP = 10e-9
WAKE = 300e-9                  # datasheet wake-up time (266 ns at ss)
HOLD_AFTER = 0.5e-9            # inputs change this long after the rising edge
SAMPLE_AFTER = 5.0e-9          # clock to valid data
Q_LOAD = '20f'
TRIM_CODE = 4

# address bits flip both ways, every column select and both test rows
READS = [(0, 0x00), (0, 0xFF), (0, 0x55), (0, 0xAA), (0, 0x36),
         (0, 0xC9), (1, 0x00), (1, 0x01), (1, 0x05), (0, 0x8E)]


def expected(cells, test, address):
    row = (gen.ROWS + ((address >> 2) & 1)) if test else address >> 2
    return gen.expected_word(cells, row, address & 3)


def deck(setting, macro_path):
    vdd = setting.vdd
    idle_rise = RAMP + WAKE
    rises = [idle_rise + PERIOD * (n + 1) for n in range(len(READS))]
    stop = rises[-1] + PERIOD
    changes = [0.0] + [r + HOLD_AFTER for r in [idle_rise] + rises[:-1]]

    # inputs: CEN high through the wake-up and the idle cycle, then ten reads
    cen = [1] + [0] * len(READS)
    test = [0] + [t for t, _ in READS]
    address = [0] + [a for _, a in READS]

    lines = [f'.include {macro_path}',
             f'VSUP VDD 0 PWL(0 0 {RAMP:.4g} {vdd})',
             'XROM CLK CEN TEST ' + ' '.join(f'A{i}' for i in range(8)) + ' TRIM2 TRIM1 TRIM0 '
             + ' '.join(f'Q{i}' for i in range(16)) + ' VDD 0 rom_macro']
    for index in range(3):
        level = 'VDD' if (TRIM_CODE >> index) & 1 else '0'
        lines.append(f'RTRIM{index} TRIM{index} {level} {spice.SOURCE_OHMS}')
    lines += spice.pwl_source('CLK', 'CLK', spice.clock_points(idle_rise, PERIOD, len(READS) + 1, vdd))
    lines += spice.pwl_source('CEN', 'CEN', spice.logic_points(cen, changes, vdd))
    lines += spice.pwl_source('TEST', 'TEST', spice.logic_points(test, changes, vdd))
    for bit in range(8):
        levels = [(a >> bit) & 1 for a in address]
        lines += spice.pwl_source(f'A{bit}', f'A{bit}', spice.logic_points(levels, changes, vdd))
    for bit in range(16):
        lines.append(f'CQ{bit} Q{bit} 0 {Q_LOAD}')

    names = []
    for read, rise in enumerate(rises):
        for bit in range(16):
            name = f'q{bit}_r{read}'
            names.append(name)
            lines.append(f'.meas tran {name} find v(Q{bit}) at={rise + SAMPLE_AFTER:.6g}')
    lines.append(f'.tran 20p {stop:.6g}')
    return lines, names


def judge(values, cells, vdd):
    """Bits read at a clean level and equal to the code."""
    passed = 0
    for read, (test, address) in enumerate(READS):
        word = expected(cells, test, address)
        for bit in range(16):
            volts = values[f'q{bit}_r{read}']
            want = (word >> bit) & 1
            if (want and volts > 0.8 * vdd) or (not want and volts < 0.2 * vdd):
                passed += 1
    return passed


def main():
    setting = spice.Setting()
    cells = gen.write_all(CODE, setting.folder)
    lines, names = deck(setting, os.path.join(setting.folder, 'rom_macro.spice'))
    log = spice.run(setting, 'whole', lines)
    values = spice.measures(log, names)
    passed = judge(values, cells, setting.vdd)
    spice.figure('errors', len(names) - passed)


if __name__ == '__main__':
    try:
        main()
    except (spice.BenchError, gen.CodeError, OSError) as error:
        print(f'whole: {error}', file=sys.stderr)
        sys.exit(1)
