# =============================================================================
# test_benches.py  Measurement code of the command benches
# =============================================================================

import numpy as np
import pytest

from rom import gen
from benches import power, read, reads, spice, wave, whole

VDD = 1.2


# -----------------------------------------------------------------------------
# Synthetic Q waveforms
# -----------------------------------------------------------------------------

def q_waves(order, cells, delays, first=10e-9, stuck=()):
    """Q of each bit moving to the read's word at rise + delay (linear 20 ps
    edge), the bits in stuck never moving."""
    stop = first + reads.PERIOD * len(order)
    time = np.arange(0.0, stop + 1e-12, 10e-12)
    waves = {'time': time}
    words = []
    previous = 0
    for read in order:
        previous = previous if read.idle else read.word(cells)
        words.append(previous)
    for bit in range(16):
        values = np.zeros_like(time)
        level = 0.0
        for word, rise, delay in zip(words, reads.rises(order, first), delays):
            target = 0.0 if bit in stuck else VDD * ((word >> bit) & 1)
            start = rise + delay - 10e-12
            ramp = np.clip((time - start) / 20e-12, 0.0, 1.0)
            values = np.where(time >= start, level + (target - level) * ramp, values)
            level = target
        waves[f'v(Q{bit})'] = values
    return waves


def crc_cells():
    return gen.cell_map(gen.read_code('tests/cases/crc16.hex'))


def test_judge_counts_every_sample_of_a_clean_run():
    order, cells = whole.sequence(), crc_cells()
    waves = q_waves(order, cells, [4.6e-9] * len(order))
    checks, passed = reads.judge(waves, order, 10e-9, cells, VDD)
    assert checks == 16 + 32 * (len(order) - 1)
    assert passed == checks


def test_judge_fails_a_late_word_and_a_stuck_bit():
    order, cells = whole.sequence(), crc_cells()
    late = [4.6e-9] * len(order)
    late[3] = 5.2e-9                            # after the 5.0 ns sample
    checks, passed = reads.judge(q_waves(order, cells, late), order, 10e-9, cells, VDD)
    changed = bin(order[3].word(cells) ^ order[2].word(cells)).count('1')
    assert checks - passed == changed
    early = [4.6e-9] * len(order)
    early[3] = 3.5e-9                           # before the 3.9 ns sample
    checks, passed = reads.judge(q_waves(order, cells, early), order, 10e-9, cells, VDD)
    assert checks - passed == changed
    stuck = q_waves(order, cells, [4.6e-9] * len(order), stuck=(5,))
    checks, passed = reads.judge(stuck, order, 10e-9, cells, VDD)
    ones = sum((read.word(cells) >> 5) & 1 for read in order)
    assert checks - passed >= ones


def test_every_bit_of_each_array_word_changes_in_one_of_its_reads():
    order, cells = whole.sequence(), crc_cells()
    words = [read.word(cells) for read in order]
    for address in whole.ARRAY:
        places = [i for i, read in enumerate(order) if not read.test and read.address == address]
        assert len(places) == 2
        changed = 0
        for i in places:
            changed |= words[i] ^ words[i - 1]
        assert changed == 0xFFFF


def test_clock_to_data_takes_the_latest_changing_bit():
    order, cells = whole.sequence(), crc_cells()
    delays = [4.6e-9] * len(order)
    delays[5] = 4.9e-9
    found = reads.clock_to_data(q_waves(order, cells, delays), order, 10e-9, cells, VDD)
    assert found[0] is None
    assert found[5] == pytest.approx(4.9e-9, abs=2e-12)
    assert found[4] == pytest.approx(4.6e-9, abs=2e-12)
    stuck = q_waves(order, cells, [4.6e-9] * len(order), stuck=tuple(range(16)))
    assert max(d for d in reads.clock_to_data(stuck, order, 10e-9, cells, VDD) if d) == reads.PERIOD


def test_read_sequence_toggles_every_bit_and_holds_when_idle():
    cells = gen.cell_map(gen.read_code(read.CODE))
    order = read.sequence()
    previous = None
    for item in order:
        word = previous if item.idle else item.word(cells)
        if previous is not None and not item.idle:
            assert word ^ previous == 0xFFFF
        previous = word
    assert sum(item.idle for item in order) == 1


# -----------------------------------------------------------------------------
# Margins and power
# -----------------------------------------------------------------------------

def test_margins_pick_the_worst_of_each_side():
    dv0, dv1, margin = read.margins([1.15, 1.10, 1.17], [0.30, 0.42, 0.10], VDD)
    assert dv0 == pytest.approx(0.78) and dv1 == pytest.approx(0.10)
    assert margin == pytest.approx(0.68)
    assert read.margins([1.10, 1.15], [0.42, 0.30], VDD) == pytest.approx((0.78, 0.10, 0.68))


def test_sense_levels_read_dl_at_sense_enable_and_the_kick():
    cells = gen.cell_map(gen.read_code(read.CODE))
    order = read.sequence()
    time = np.arange(0.0, 10e-9 + reads.PERIOD * len(order) + 1e-12, 10e-12)
    waves = {'time': time, read.SE_NODE: np.zeros_like(time)}
    for bit in range(16):
        waves[f'v(xrom.dl{bit})'] = np.full_like(time, VDD)
    for item, rise in zip(order, reads.rises(order, 10e-9)):
        fall = rise + item.high
        waves[read.SE_NODE] = np.where((time >= fall + 0.2e-9) & (time < fall + 0.8e-9), VDD,
                                       waves[read.SE_NODE])
        if item.idle:
            continue
        word = item.word(cells)
        for bit in range(16):
            dl = waves[f'v(xrom.dl{bit})']
            during = (time >= rise + 1e-9) & (time < fall + 1e-9)
            level = 1.15 if (word >> bit) & 1 else 0.35
            dl[during] = level
            kick = (time > fall + 0.25e-9) & (time < fall + 0.3e-9)
            dl[kick & bool((word >> bit) & 1)] = 1.09
    ones, zeros, kicked = read.sense_levels(waves, order, cells, VDD)
    assert min(ones) == pytest.approx(1.15) and max(zeros) == pytest.approx(0.35)
    assert max(kicked) == pytest.approx(0.06, abs=1e-3)
    assert len(ones) + len(zeros) == 16 * len(read.MARGIN)


def test_power_is_mean_of_supply_current_times_vdd():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -2e-3, -1e-3)       # delivering power
    assert power.mean_power({'time': time, 'i(vsup)': current}, VDD, 0, 10e-9) == \
        pytest.approx(1.8e-3, rel=1e-3)
    assert power.mean_power({'time': time, 'i(vsup)': current}, VDD, 5e-9, 10e-9) == \
        pytest.approx(1.2e-3, rel=1e-3)


# -----------------------------------------------------------------------------
# Waveform tables
# -----------------------------------------------------------------------------

def test_crossing_finds_the_edge_in_either_direction():
    time = np.array([0, 1, 2, 3, 4.0])
    values = np.array([0, 0, 1, 1, 0.0])
    assert wave.crossing(time, values, 0.5, 0.0) == pytest.approx(1.5)
    assert wave.crossing(time, values, 0.25, 2.0) == pytest.approx(3.75)
    assert wave.crossing(time, values, 0.5, 0.0, 1.2) is None
    with pytest.raises(wave.WaveError):
        wave.crossing(time, values, 0.5, 5.0)


def test_window_min_value_at_and_mean():
    time = np.array([0, 1, 2, 3.0])
    values = np.array([1, 0.2, 0.8, 1.0])
    assert wave.window_min(time, values, 0.5, 2.5) == pytest.approx(0.2)
    assert wave.window_min(time, values, 1.5, 2.5) == pytest.approx(0.5)
    assert wave.value_at(time, values, 1.5) == pytest.approx(0.5)
    assert wave.mean_over(time, np.array([2, 2, 2, 2.0]), 0.3, 2.7) == pytest.approx(2.0)


def test_table_load_and_its_failures(tmp_path):
    good = tmp_path / 'good.txt'
    good.write_text(' time v(a) v(b)\n 0 0 1\n 1e-9 1.2 0.5\n')
    columns = wave.load(str(good), ['v(a)', 'V(B)'])
    assert list(columns['V(B)']) == [1, 0.5]
    with pytest.raises(wave.WaveError):
        wave.load(str(good), ['v(c)'])
    garbled = tmp_path / 'garbled.txt'
    garbled.write_text(' time v(a)\n 0 0\n 1e-9 x\n')
    with pytest.raises(wave.WaveError):
        wave.load(str(garbled), ['v(a)'])
    with pytest.raises(wave.WaveError):
        wave.load(str(tmp_path / 'missing.txt'), ['v(a)'])
    headless = tmp_path / 'headless.txt'
    headless.write_text(' 0 0\n 1e-9 1\n')
    with pytest.raises(wave.WaveError):
        wave.load(str(headless), ['v(a)'])


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

def test_logic_points_edges_in_order():
    points = spice.logic_points([0, 1, 1, 0], [0, 1e-9, 2e-9, 3e-9], 1.2)
    assert points == [(0, 0), (1e-9, 0), (1e-9 + 50e-12, 1.2), (3e-9, 1.2), (3e-9 + 50e-12, 0)]


def test_clock_high_time_follows_each_read():
    order = [reads.Read(0, 0, high=3.6e-9), reads.Read(0, 1, high=4.4e-9)]
    points = reads.clock_points(order, 10e-9, 1.2)
    falls = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 1.2 and w == 0.0]
    assert falls == pytest.approx([13.6e-9, 22.4e-9])


def test_setting_refuses_a_missing_environment():
    with pytest.raises(spice.BenchError):
        spice.Setting({})


def bench_setting(tmp_path):
    return spice.Setting({'SIGNOFF_HEADER': 'header.spice', 'SIGNOFF_NETLIST': 'cells.spice',
                          'SIGNOFF_DIR': str(tmp_path), 'SIGNOFF_CORNER': 'ss',
                          'SIGNOFF_VDD': '1.08', 'SIGNOFF_TEMP': '-40'})


def test_deck_takes_the_bench_options(tmp_path):
    setting = bench_setting(tmp_path)
    lines = spice.deck_text(setting, 'read', ['R1 a 0 1'], spice.SENSE_OPTIONS)
    assert lines[3] == '.options ' + spice.SENSE_OPTIONS
    assert lines[-2:] == ['R1 a 0 1', '.end']
    lines = spice.deck_text(setting, 'whole', [])
    assert lines[3] == '.options ' + spice.OPTIONS



def test_clock_pin_power_counts_the_charge_sent_in_only():
    time = np.linspace(0.0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-4, 1e-4)        # in, then back out
    waves = {'time': time, 'i(vclk)': current}
    assert power.clock_power(waves, VDD, 0.0, 10e-9) == pytest.approx(0.6e-4, rel=2e-3)


# -----------------------------------------------------------------------------
# Extracted capacitors at the cap corner
# -----------------------------------------------------------------------------

EXTRACTION = '''* rom_tile16x8, extracted by Magic
.subckt rom_tile16x8 BL0 BL1 VSS
Cw0 BL0 BL1 7.5e-15
Cw1 BL0 VSS 2e-16
.ends
* rom_cell0
.subckt rom_cell0 BL WL VSS
C1 BL VSS 1e-15
.ends
'''


def test_extracted_capacitors_follow_cap_cpara_and_nothing_else_does():
    lines = spice.scaled_extractions(EXTRACTION).splitlines()
    assert lines[2] == 'Cw0 BL0 BL1 {7.5e-15*cap_cpara}'
    assert lines[3] == 'Cw1 BL0 VSS {2e-16*cap_cpara}'
    assert lines[7] == 'C1 BL VSS 1e-15'


FINGERS = '''* rom_sense, extracted by Magic
.subckt rom_sense DL VREF VSS
X1 dp DL tail VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.3u pre_layout=0
X2 tail DL dp VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.3u pre_layout=0
X3 dn VREF tail VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.3u pre_layout=0
X4 dn VREF tail VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.6u l=0.3u pre_layout=0
X5 sed DL sed VSS sg13_lv_nmos ad=0.1p pd=0.9u as=0 ps=0 w=0.55u l=0.4u pre_layout=0
X6 sed DL sed VSS sg13_lv_nmos ad=0.1p pd=0.9u as=0.3p ps=2u w=0.55u l=0.4u pre_layout=0
X7 DL VSS cap_cmim l=16.49u w=1.2u
.ends
* rom_cell0
.subckt rom_cell0 BL WL VSS
X1 BL WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 BL WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
'''


def test_parallel_fingers_of_an_extraction_merge_with_their_junctions_summed():
    lines = spice.merged_fingers(FINGERS).splitlines()
    devices = [line for line in lines[2:10] if line.startswith('X')]
    # X1 and X2 are one device drawn in two orientations: dp takes the mean
    # of X1's drain (95f) and X2's source (95f), tail of 0.17p and 95f
    assert 'X1 dp DL tail VSS sg13_lv_nmos ad=9.5e-14 pd=8.8e-07 as=1.325e-13 ps=1.28e-06 w=0.5u l=0.3u ' \
           'pre_layout=0 m=2' in devices
    # another width, and a kit-computed junction, stay apart
    assert sum(line.startswith(('X3 ', 'X4 ')) for line in devices) == 2
    assert sum(line.startswith(('X5 ', 'X6 ')) for line in devices) == 2
    assert 'X7 DL VSS cap_cmim l=16.49u w=1.2u' in devices
    # a subcircuit that is not an extraction is left as it is
    assert lines[-3:] == ['X1 BL WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u',
                            'X2 BL WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u', '.ends']


def test_fingers_whose_junctions_the_kit_computes_keep_them_computed_in_either_orientation():
    # as = 0 makes the kit compute both junctions whatever ad says; X9 is
    # X8 drawn the other way round, which must not turn its ad into a given as
    drawn = FINGERS.replace('.ends\n', 'X8 ga DL gb VSS sg13_lv_nmos ad=0.2p pd=1u as=0 ps=0 w=0.5u l=0.3u\n'
                            'X9 gb DL ga VSS sg13_lv_nmos ad=0.2p pd=1u as=0 ps=0 w=0.5u l=0.3u\n.ends\n', 1)
    lines = spice.merged_fingers(drawn).splitlines()
    assert 'X8 ga DL gb VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=0.5u l=0.3u m=2' in lines


def test_fingers_that_carry_their_own_m_add_up():
    drawn = FINGERS.replace('pre_layout=0\n', 'pre_layout=0 m=3\n', 1)
    lines = spice.merged_fingers(drawn).splitlines()
    assert any(line.startswith('X1 ') and line.endswith('m=4') for line in lines)


def test_an_unparsed_device_in_an_extraction_fails():
    with pytest.raises(spice.BenchError):
        spice.merged_fingers(FINGERS.replace('w=0.6u', 'w=0.6u 2'))
    with pytest.raises(spice.BenchError):
        spice.merged_fingers(FINGERS.replace('ad=95f pd=0.88u as=95f ps=0.88u w=0.6u',
                                             'ad=95q pd=0.88u as=95f ps=0.88u w=0.6u'))


def test_an_unparsed_capacitor_in_an_extraction_fails():
    broken = EXTRACTION.replace('Cw1 BL0 VSS 2e-16', 'Cw1 BL0 VSS 2e-16 m=2')
    with pytest.raises(spice.BenchError):
        spice.scaled_extractions(broken)
