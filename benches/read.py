# =============================================================================
# read.py  Read path with load cases around the drawn tile
# =============================================================================

import os

from rom import gen
from benches import reads, spice, wave

CODE = 'tests/cases/loadcases.hex'
TILE = 6                       # columns 48 to 55, bits 12 and 13 (63 case)
TILE_PLACEMENT = 'build/gen/tile_via2.csv'
FULL_ROWS = (4, 5, 6, 7, gen.ROWS, gen.ROWS + 1)
FULL_COLS = tuple(range(47, 55))
TRIM_CODE = reads.NOMINAL_CODE
EDGE_CODES = (0, 7)
# 0.5 ns stopped with a time step too small inside rom_ctrl at ss, 1.2 V, -40 C
STEP_MAX = 0.4e-9
FIRST = 10e-9
KICK_WINDOW = 150e-12
SE_NODE = 'v(xrom.se)'
VREF_NODE = 'v(xrom.vref)'

# Access reads at the longest CLK high time, an idle cycle, then the margin
# reads at the shortest. Every read flips every Q bit. Row 6 at k = 2 and
# row 7 at k = 3 are the heaviest 0-reads (66 0-cells in bits 11 to 15); T0
# at k = 0 and T1 at k = 1 read 1-cells in the worst shielding pattern; row
# 4 at k = 0 reads the array load cases, and T1 at k = 0 is a test-row 0-read.
ACCESS = ((1, 0x00), (0, 0x1A))
MARGIN = ((1, 0x00), (0, 0x1A), (1, 0x05), (0, 0x1F), (0, 0x10), (1, 0x04))
SETTING = (1, 0x01)
IDLE = (0, 0xFF)
EDGE_READS = 3                 # setting read, a 1-read, then a 0-read after it


def sequence():
    order = [reads.Read(*SETTING, high=reads.HIGH_MAX)]
    order += [reads.Read(*read, high=reads.HIGH_MAX) for read in ACCESS]
    order.append(reads.Read(*IDLE, high=reads.HIGH_MIN, idle=True))
    order += [reads.Read(*read, high=reads.HIGH_MIN) for read in MARGIN]
    return order


def dl_vectors():
    return [f'v(xrom.dl{bit})' for bit in range(gen.BITS)]


# -----------------------------------------------------------------------------
# Levels at sense enable
# -----------------------------------------------------------------------------

def sense_levels(waves, order, cells, vdd):
    """DL of every SA at each SE of the margin pass, split into 1-reads and
    0-reads, with the lowest DL of each 1-read in the kick window after SE."""
    time = waves['time']
    ones, zeros, kicked = [], [], []
    for read, rise in zip(order, reads.rises(order, FIRST)):
        if read.idle or read.high != reads.HIGH_MIN:
            continue
        se = wave.crossing(time, waves[SE_NODE], vdd / 2, rise + read.high - 0.1e-9,
                            min(rise + reads.PERIOD, time[-1]))
        if se is None:
            raise wave.WaveError(f'no sense enable after the read at {rise * 1e9:.1f} ns')
        word = read.word(cells)
        for bit in range(gen.BITS):
            dl = waves[f'v(xrom.dl{bit})']
            level = wave.value_at(time, dl, se)
            if (word >> bit) & 1:
                ones.append(level)
                kicked.append(level - wave.window_min(time, dl, se, se + KICK_WINDOW))
            else:
                zeros.append(level)
    if not ones or not zeros:
        raise wave.WaveError('the margin pass holds no 1-read or no 0-read')
    return ones, zeros, kicked


def margins(ones, zeros, vdd):
    """Swings from VDD: smallest of a 0-read, largest of a 1-read."""
    dv0_min = vdd - max(zeros)
    dv1_max = vdd - min(ones)
    return dv0_min, dv1_max, dv0_min - dv1_max


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def deck(setting, macro, order, trim_code, vectors, stop, waves_name):
    lines = reads.macro_lines(macro, setting.vdd, order, FIRST, trim_code)
    control = reads.transient(stop, STEP_MAX, vectors)
    return lines + [line.replace(reads.WAVES, waves_name) for line in control]


def check_tile(cells, placement):
    """The drawn tile must hold the code's cells around the victims."""
    first = TILE * gen.TILE_COLS
    region = cells[:gen.TILE_ROWS, first:first + gen.TILE_COLS]
    with open(placement) as handle:
        if handle.read() != gen.placement_csv(region):
            raise gen.CodeError(f'{placement} is not the tile of {CODE} at columns '
                                f'{first} to {first + gen.TILE_COLS - 1}')


def main():
    setting = spice.Setting()
    setting.follow_cap_corner()
    cells = gen.cell_map(gen.read_code(CODE))
    check_tile(cells, TILE_PLACEMENT)
    device = gen.zero_cell_device(setting.netlist)
    macro = reads.write_macro(setting, cells, TILE, FULL_ROWS, FULL_COLS, device)

    order = sequence()
    stop = FIRST + reads.PERIOD * len(order)
    vectors = reads.q_vectors() + dl_vectors() + [SE_NODE, VREF_NODE]
    spice.run(setting, 'read', deck(setting, macro, order, TRIM_CODE, vectors, stop, reads.WAVES),
              spice.SENSE_OPTIONS)
    waves = reads.table(setting, vectors)

    sample = reads.SAMPLE_NEW
    if setting.vdd < setting.vdd_min:
        sample = reads.SAMPLE_LATE
        print(f'read: {setting.vdd} V is below the operating range, so Q is judged at '
              f'rise + {sample * 1e9:.1f} ns and clock to data is not specified')
    checks, passed = reads.judge(waves, order, FIRST, cells, setting.vdd, sample)
    delays = reads.clock_to_data(waves, order, FIRST, cells, setting.vdd)
    access = [d for d, read in zip(delays, order) if d is not None and read.high == reads.HIGH_MAX]
    ones, zeros, kicked = sense_levels(waves, order, cells, setting.vdd)
    dv0_min, dv1_max, margin = margins(ones, zeros, setting.vdd)

    spice.figure('checks', checks)
    spice.figure('errors', checks - passed)
    spice.figure('tcq_ns', max(access) * 1e9)
    spice.figure('dv0_min_mv', dv0_min * 1e3)
    spice.figure('dv1_max_mv', dv1_max * 1e3)
    spice.figure('margin_mv', margin * 1e3)
    spice.figure('dl1_kick_max_mv', max(kicked) * 1e3)

    # 0-read after a 1-read at the ends of the trim range, slow and cold.
    # These judge Q alone, which the default options place within 5 ps.
    if setting.corner == 'ss' and setting.temp < 0 and setting.vdd >= setting.vdd_min:
        edge = order[:EDGE_READS]
        edge_stop = FIRST + reads.PERIOD * len(edge)
        edge_errors, edge_tcq = [], []
        for code in EDGE_CODES:
            name = f'waves_code{code}.txt'
            spice.run(setting, f'read_code{code}',
                      deck(setting, macro, edge, code, reads.q_vectors(), edge_stop, name))
            edge_waves = wave.load(os.path.join(setting.folder, name), reads.q_vectors())
            checks, passed = reads.judge(edge_waves, edge, FIRST, cells, setting.vdd)
            delays = reads.clock_to_data(edge_waves, edge, FIRST, cells, setting.vdd)
            edge_errors.append(checks - passed)
            edge_tcq.append(max(d for d in delays if d is not None) * 1e9)
            spice.figure(f'errors_code{code}', edge_errors[-1])
            spice.figure(f'tcq_code{code}_ns', edge_tcq[-1])
        spice.figure('errors_code_ends', sum(edge_errors))
        spice.figure('tcq_code_ends_ns', max(edge_tcq))


if __name__ == '__main__':
    reads.bench_main('read', main)
