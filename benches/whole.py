# =============================================================================
# whole.py  Whole-macro read bench with the CRC-16 code
# =============================================================================


from rom import gen
from benches import reads, spice

CODE = 'tests/cases/crc16.hex'
RAMP = 10e-9
WAKE = 100e-9                  # datasheet wake-up time (65 ns at worst)
TRIM_CODE = reads.NOMINAL_CODE
STEP_MAX = 0.4e-9             # at 1 ns rom_ctrl stopped on a time step too small at fs

# Every array word is read once after an all-1 and once after an all-0
# test-row read, so each of its bits is seen to change in one of the two.
# The addresses flip every address bit both ways and hit every column select
# and both test rows.
ARRAY = (0xFF, 0x55, 0xAA)
ONES = ((1, 0x00), (1, 0x05), (1, 0x50))
ZEROS = ((1, 0xFA), (1, 0xAC), (1, 0x07))
SETTING = (1, 0x03)


def sequence():
    order = [reads.Read(*SETTING)]
    for address, one, zero in zip(ARRAY, ONES, ZEROS):
        order += [reads.Read(*one), reads.Read(0, address), reads.Read(*zero), reads.Read(0, address)]
    return order


def main():
    setting = spice.Setting()
    setting.follow_cap_corner()
    cells = gen.cell_map(gen.read_code(CODE))
    macro = reads.write_macro(setting, cells)

    order = sequence()
    first = RAMP + WAKE
    stop = first + reads.PERIOD * len(order)
    lines = reads.macro_lines(macro, setting.vdd, order, first, TRIM_CODE, ramp=RAMP)
    lines += reads.transient(stop, STEP_MAX, reads.q_vectors())
    spice.run(setting, 'whole', lines)

    waves = reads.table(setting, reads.q_vectors())
    checks, passed = reads.judge(waves, order, first, cells, setting.vdd)
    for index, delay in enumerate(reads.clock_to_data(waves, order, first, cells, setting.vdd)):
        if delay is not None:
            print(f'read {index}: clock to data {delay * 1e9:.3f} ns')
    spice.figure('checks', checks)
    spice.figure('errors', checks - passed)


if __name__ == '__main__':
    reads.bench_main('whole', main)
