# =============================================================================
# power.py  Supply power at 125 MHz with the all-0 code
# =============================================================================


from rom import gen
from benches import reads, spice, wave

CODE = 'tests/cases/all0.hex'
TRIM_CODE = reads.NOMINAL_CODE
STEP_MAX = 0.5e-9
FIRST = 10e-9

# Every clamped line fights an ON 0-cell with this code. The first read sets
# the flops and latches; power is the mean over the ten reads after it.
ADDRESSES = (0x00, 0x00, 0xFF, 0x55, 0xAA, 0x36, 0xC9, 0x0F, 0xF0, 0x3C, 0xC3)


def mean_power(waves, vdd, start, stop):
    """Mean power drawn from VSUP, whose branch current is negative when it
    delivers power."""
    return -vdd * wave.mean_over(waves['time'], waves['i(vsup)'], start, stop)


def main():
    setting = spice.Setting()
    cells = gen.cell_map(gen.read_code(CODE))
    macro = reads.write_macro(setting, cells)

    order = [reads.Read(0, address) for address in ADDRESSES]
    stop = FIRST + reads.PERIOD * len(order)
    vectors = ['i(vsup)'] + reads.q_vectors()
    lines = reads.macro_lines(macro, setting.vdd, order, FIRST, TRIM_CODE)
    lines += reads.transient(stop, STEP_MAX, vectors)
    spice.run(setting, 'power', lines)

    waves = reads.table(setting, vectors)
    checks, passed = reads.judge(waves, order, FIRST, cells, setting.vdd)
    watts = mean_power(waves, setting.vdd, FIRST + reads.PERIOD, stop)
    spice.figure('read_errors', checks - passed)
    spice.figure('power_mw', watts * 1e3)


if __name__ == '__main__':
    reads.bench_main('power', main)
