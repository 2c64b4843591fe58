# =============================================================================
# power.py  Supply power at 125 MHz with the all-0 code
# =============================================================================


import numpy as np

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


def clock_power(waves, vdd, start, stop):
    """Power that a CMOS driver of CLK draws from its own supply: VDD times
    the mean charge sent into the pin. The pin is mostly gate capacitance, so
    the power at the pin itself averages to almost nothing."""
    into_pin = np.clip(-waves['i(vclk)'], 0.0, None)
    return vdd * wave.mean_over(waves['time'], into_pin, start, stop)


def main():
    setting = spice.Setting()
    setting.follow_cap_corner()
    cells = gen.cell_map(gen.read_code(CODE))
    macro = reads.write_macro(setting, cells)

    order = [reads.Read(0, address) for address in ADDRESSES]
    stop = FIRST + reads.PERIOD * len(order)
    vectors = ['i(vsup)', 'i(vclk)'] + reads.q_vectors()
    lines = reads.macro_lines(macro, setting.vdd, order, FIRST, TRIM_CODE)
    lines += reads.transient(stop, STEP_MAX, vectors)
    spice.run(setting, 'power', lines)

    waves = reads.table(setting, vectors)
    checks, passed = reads.judge(waves, order, FIRST, cells, setting.vdd)
    watts = mean_power(waves, setting.vdd, FIRST + reads.PERIOD, stop)
    spice.figure('read_errors', checks - passed)
    clock = clock_power(waves, setting.vdd, FIRST + reads.PERIOD, stop)
    spice.figure('power_mw', watts * 1e3)
    spice.figure('clock_pin_mw', clock * 1e3)
    spice.figure('power_with_clock_mw', (watts + clock) * 1e3)


if __name__ == '__main__':
    reads.bench_main('power', main)
