# =============================================================================
# test_read_record.py  Plan and judging of the every-word read record
# =============================================================================

import numpy as np
import pytest

from rom import gen
from benches import read_chunk, read_record, reads, spice

VDD = 1.2


def q_waves(order, cells, delay, first=10e-9, stuck=()):
    """Q moving to each read's word at rise + delay over 20 ps, the bits in
    stuck never leaving 0."""
    stop = first + reads.PERIOD * len(order)
    time = np.arange(0.0, stop + 1e-12, 10e-12)
    waves = {'time': time}
    for bit in range(gen.BITS):
        values = np.zeros_like(time)
        level = 0.0
        for read, rise in zip(order, reads.rises(order, first)):
            target = 0.0 if bit in stuck else VDD * ((read.word(cells) >> bit) & 1)
            ramp = np.clip((time - rise - delay) / 20e-12, 0.0, 1.0)
            values = np.where(time >= rise + delay, level + (target - level) * ramp, values)
            level = target
        waves[f'v(Q{bit})'] = values
    return waves


@pytest.fixture
def cells():
    return gen.cell_map(gen.read_code('tests/cases/crc16.hex'))


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

def test_chunks_cover_every_address_and_test_read():
    array, test = [], []
    for chunk in range(read_chunk.CHUNKS):
        order = read_chunk.plan(chunk)
        assert order[0][0] == 'setting'
        for role, read in order[1:]:
            (test if read.test else array).append((read.row(), read.select()))
            assert (role == 'test') == bool(read.test)
    assert sorted(array) == [divmod(a, 4) for a in range(256)]
    assert sorted(test) == [(row, k) for row in (64, 65) for k in range(4)]


@pytest.mark.parametrize('text', ['', 'x', '-1', '8'])
def test_bad_chunk_fails(text):
    with pytest.raises(spice.BenchError):
        read_chunk.plan(read_chunk.chunk_from_environment({read_chunk.CHUNK_VARIABLE: text}))


# -----------------------------------------------------------------------------
# Judging
# -----------------------------------------------------------------------------

def test_clean_reads_have_no_errors(cells):
    order = read_chunk.plan(3)
    reads_only = [read for _, read in order]
    rows = read_chunk.results(q_waves(reads_only, cells, 4.6e-9), 3, order, 10e-9, cells, VDD)
    assert len(rows) == len(order)
    assert all(row['errors'] == 0 and row['read'] == row['expected'] for row in rows)
    assert rows[0]['hold_errors'] == '' and all(row['hold_errors'] == 0 for row in rows[1:])
    delays = [float(row['clock_to_data_ns']) for row in rows if row['clock_to_data_ns']]
    assert delays and all(d == pytest.approx(4.61, abs=0.01) for d in delays)


def test_stuck_bit_is_counted_and_shown(cells):
    order = read_chunk.plan(0)
    reads_only = [read for _, read in order]
    rows = read_chunk.results(q_waves(reads_only, cells, 4.6e-9, stuck=(5,)), 0, order,
                              10e-9, cells, VDD)
    for row in rows:
        expected = int(row['expected'], 16)
        assert row['errors'] == (expected >> 5) & 1
        assert int(row['read'], 16) == expected & ~(1 << 5)


def test_failed_chunk_is_written(tmp_path):
    chunk = read_record.Chunk(2, str(tmp_path))
    chunk.error = 'signoff sim failed'
    errors, failed = read_record.write_record(str(tmp_path), [chunk], 'tt', 'test')
    assert failed
    text = (tmp_path / read_record.TABLE).read_text().splitlines()
    assert len(text) == 1 + len(read_chunk.plan(2))
    assert all('not simulated' in line for line in text[1:])
