# =============================================================================
# read_chunk.py  One chunk of the every-word read record
# =============================================================================

import csv
import os

from rom import gen
from benches import reads, spice, wave, whole

CHUNKS = 8
ARRAY_READS = 32               # array reads in each chunk
STRIDE = 37
CHUNK_VARIABLE = 'ROM_READ_CHUNK'
TABLE = 'chunk_reads.csv'
COLUMNS = ('chunk', 'position', 'role', 'test', 'address', 'row', 'select', 'expected', 'read',
           'errors', 'hold_errors', 'clock_to_data_ns')


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------
# The 256 array addresses in a stride of 37, so successive reads change many
# address bits, split into eight chunks of 32. Each chunk reads one test row
# at one column select in its middle, both rows at every select over the
# eight chunks, and starts with a setting read of T0 at select 0 (all 1s),
# so every planned read has a word before it. Address 00 holds 0000 in the
# CRC-16 code and would show no edge after the whole bench's all-0 setting.

SETTING = (1, 0x00)

def test_read(chunk):
    return reads.Read(1, ((chunk * 11) << 3 | (chunk % 2) << 2 | chunk // 2) & 0xFF)


def plan(chunk):
    """Reads of one chunk as (role, read), the setting read first."""
    if not 0 <= chunk < CHUNKS:
        raise spice.BenchError(f'chunk {chunk} is not 0 to {CHUNKS - 1}')
    order = [('array', reads.Read(0, ((chunk * ARRAY_READS + i) * STRIDE) % gen.WORDS))
             for i in range(ARRAY_READS)]
    order.insert(ARRAY_READS // 2, ('test', test_read(chunk)))
    return [('setting', reads.Read(*SETTING))] + order


def chunk_from_environment(environ=None):
    environ = os.environ if environ is None else environ
    text = environ.get(CHUNK_VARIABLE, '')
    if not text.isdigit():
        raise spice.BenchError(f'{CHUNK_VARIABLE} must hold a chunk number, not "{text}"')
    return int(text)


# -----------------------------------------------------------------------------
# Judging, read by read
# -----------------------------------------------------------------------------
# The samples and levels of reads.judge: the word at rise + 5.0 ns, and the
# word before just ahead of CLK fall.

def sampled_word(time, waves, at, vdd):
    """Hex digits of Q at one time, x for a digit with a bit between levels."""
    levels = [reads.bit_level(wave.value_at(time, waves[f'v(Q{bit})'], at), vdd)
              for bit in range(gen.BITS)]
    digits = []
    for nibble in range(gen.BITS // 4 - 1, -1, -1):
        bits = levels[4 * nibble:4 * nibble + 4]
        digits.append('x' if None in bits else f'{sum(b << i for i, b in enumerate(bits)):x}')
    return levels, ''.join(digits)


def bit_errors(levels, word):
    return sum(level != (word >> bit) & 1 for bit, level in enumerate(levels))


def results(waves, chunk, order, first, cells, vdd):
    time = waves['time']
    delays = reads.clock_to_data(waves, [read for _, read in order], first, cells, vdd)
    rows = []
    previous = None
    for position, ((role, read), rise, delay) in enumerate(
            zip(order, reads.rises([read for _, read in order], first), delays)):
        word = read.word(cells)
        levels, text = sampled_word(time, waves, rise + reads.SAMPLE_NEW, vdd)
        hold = None
        if previous is not None:
            held, _ = sampled_word(time, waves, rise + read.high - reads.OLD_BEFORE_FALL, vdd)
            hold = bit_errors(held, previous)
        rows.append({'chunk': chunk, 'position': position, 'role': role, 'test': read.test,
                     'address': f'{read.address:02x}', 'row': read.row(),
                     'select': read.select(), 'expected': f'{word:04x}', 'read': text,
                     'errors': bit_errors(levels, word),
                     'hold_errors': '' if hold is None else hold,
                     'clock_to_data_ns': '' if delay is None else f'{delay * 1e9:.3f}'})
        previous = word
    return rows


def write_table(path, rows):
    with open(path, 'w', newline='') as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    chunk = chunk_from_environment()
    order = plan(chunk)
    setting = spice.Setting()
    setting.follow_cap_corner()
    cells = gen.cell_map(gen.read_code(whole.CODE))
    macro = reads.write_macro(setting, cells)

    first = whole.RAMP + whole.WAKE
    stop = first + reads.PERIOD * len(order)
    sequence = [read for _, read in order]
    lines = reads.macro_lines(macro, setting.vdd, sequence, first, whole.TRIM_CODE,
                              ramp=whole.RAMP)
    lines += reads.transient(stop, whole.STEP_MAX, reads.q_vectors())
    spice.run(setting, f'read_chunk{chunk}', lines)

    rows = results(reads.table(setting, reads.q_vectors()), chunk, order, first, cells,
                   setting.vdd)
    write_table(os.path.join(setting.folder, TABLE), rows)
    checks = sum(gen.BITS * (1 + (row['hold_errors'] != '')) for row in rows)
    errors = sum(row['errors'] + (row['hold_errors'] or 0) for row in rows)
    delays = [float(row['clock_to_data_ns']) for row in rows if row['clock_to_data_ns']]
    spice.figure('reads', len(rows))
    spice.figure('checks', checks)
    spice.figure('errors', errors)
    if delays:
        spice.figure('clock_to_data_max_ns', max(delays))
        spice.figure('clock_to_data_min_ns', min(delays))


if __name__ == '__main__':
    reads.bench_main('read_chunk', main)
