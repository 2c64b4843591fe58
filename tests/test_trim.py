# =============================================================================
# test_trim.py  Trim code chooser and trim-bench measurements
# =============================================================================

import numpy as np
import pytest

from rom import gen, slices, trim
from benches import trim as bench
from benches import wave

P, F = True, False


def passes(first, last):
    return [first <= code <= last for code in range(trim.CODES)]


# -----------------------------------------------------------------------------
# Code chooser
# -----------------------------------------------------------------------------

def test_centred_window():
    assert trim.choose(passes(1, 5), passes(1, 5)) == 3


def test_even_count_takes_the_lower_code():
    assert trim.choose(passes(2, 5), passes(0, 7)) == 3
    assert trim.choose(passes(0, 7), passes(0, 7)) == 3


def test_windows_that_differ_in_both_orders():
    assert trim.choose(passes(0, 4), passes(2, 7)) == 3
    assert trim.choose(passes(2, 7), passes(0, 4)) == 3
    assert trim.choose(passes(5, 7), passes(0, 6)) == 5
    assert trim.choose(passes(0, 6), passes(5, 7)) == 5


def test_a_gap_fails():
    with pytest.raises(trim.TrimError, match='gap'):
        trim.choose([F, P, P, F, P, P, F, F], passes(0, 7))
    with pytest.raises(trim.TrimError, match='vdd_max.*gap'):
        trim.choose(passes(0, 7), [P, F, P, F, F, F, F, F])


def test_an_empty_overlap_fails():
    with pytest.raises(trim.TrimError, match='overlap'):
        trim.choose(passes(0, 2), passes(4, 7))
    with pytest.raises(trim.TrimError, match='no code passes'):
        trim.choose([F] * 8, passes(0, 7))


def test_a_missing_or_garbled_result_fails():
    with pytest.raises(trim.TrimError, match='no result'):
        trim.choose(None, passes(0, 7))
    with pytest.raises(trim.TrimError, match='7 results'):
        trim.choose(passes(0, 7)[:7], passes(0, 7))
    with pytest.raises(trim.TrimError, match='code 2'):
        trim.choose([P, P, None, P, P, P, P, P], passes(0, 7))
    with pytest.raises(trim.TrimError, match='code 0'):
        trim.choose(passes(0, 7), ['P', P, P, P, P, P, P, P])
    with pytest.raises(trim.TrimError, match='not a list'):
        trim.choose(3, passes(0, 7))


# -----------------------------------------------------------------------------
# Margins and code judging
# -----------------------------------------------------------------------------

def test_margins_of_known_levels():
    levels = [[1.00, 0.95], [0.30, 0.40]]
    expected = [[1, 1], [0, 0]]
    one, zero = bench.worst_margins(levels, expected, [0.80, 0.85])
    assert one == pytest.approx(0.10)          # 0.95 - 0.85
    assert zero == pytest.approx(0.45)         # 0.85 - 0.40


def test_margins_pick_the_worst_in_both_orders():
    expected = [[1, 0], [1, 0]]
    first = [[0.90, 0.20], [0.95, 0.30]]
    second = [[0.95, 0.30], [0.90, 0.20]]
    for levels in (first, second):
        one, zero = bench.worst_margins(levels, expected, [0.70, 0.70])
        assert one == pytest.approx(0.20)
        assert zero == pytest.approx(0.40)


def test_margins_refuse_missing_input():
    with pytest.raises(ValueError):
        bench.worst_margins([[1.0]], [[1]], [0.7])                 # no 0-read
    with pytest.raises(ValueError):
        bench.worst_margins([[1.0, 0.2]], [[1, 0]], [0.7])         # a trip missing


def test_code_passes_on_its_own_trip_level():
    levels = [[1.00], [0.40]]
    expected = [[1], [0]]
    assert bench.code_passes(levels, expected, [0.10], 0.80)       # trip 0.90
    assert not bench.code_passes(levels, expected, [0.25], 0.80)   # trip above the 1
    assert not bench.code_passes(levels, expected, [-0.45], 0.80)  # trip below the 0


# -----------------------------------------------------------------------------
# Waveform sampling
# -----------------------------------------------------------------------------

def read_waves(dl_one=1.0, dl_zero=0.3, q=1.2, se_delay=0.1e-9, vdd=1.2):
    """One cycle: DL falls linearly through the read, SE rises se_delay
    after the CLK fall."""
    fall = bench.rise_of(0) + bench.HIGH
    time = np.linspace(0, fall + 1.5e-9, 3001)
    se = np.clip((time - fall - se_delay) / 50e-12 + 0.5, 0, 1) * vdd
    waves = {'time': time, 'v(se)': se}
    for bit in range(gen.BITS):
        end = dl_one if bit % 2 else dl_zero
        at = fall + se_delay
        waves[f'v(dl{bit})'] = np.interp(time, [0, at - 1e-9, at + 1e-9], [vdd, vdd, 2 * end - vdd])
        waves[f'v(q{bit})'] = np.full_like(time, q if bit % 2 else 0.0)
    return waves, fall


def test_dl_is_taken_at_se_not_at_the_clock_fall():
    waves, fall = read_waves()
    levels, decisions = bench.sample_reads(waves, [0], 1.2)
    # DL ramps over 2 ns centred on SE; at the CLK fall it is 60 mV higher
    assert levels[0][1] == pytest.approx(1.0, abs=2e-3)
    assert levels[0][0] == pytest.approx(0.3, abs=2e-3)
    assert decisions[0][:2] == [False, True]


def test_se_time_finds_the_rising_edge():
    waves, fall = read_waves(se_delay=0.2e-9)
    at = bench.se_time(waves['time'], waves['v(se)'], fall, 1.2)
    assert at == pytest.approx(fall + 0.2e-9, abs=2e-12)


def test_missing_se_or_undecided_q_fails():
    waves, fall = read_waves()
    waves['v(se)'] = np.zeros_like(waves['time'])
    with pytest.raises(wave.WaveError, match='SE'):
        bench.sample_reads(waves, [0], 1.2)
    waves, fall = read_waves(q=0.6)
    with pytest.raises(wave.WaveError, match='undecided'):
        bench.sample_reads(waves, [0], 1.2)
    levels, decisions = bench.sample_reads(waves, [0], 1.2, undecided_ok=True)
    assert decisions[0][1] is None


# -----------------------------------------------------------------------------
# Trip search
# -----------------------------------------------------------------------------

def run_search(trip, guess, step, floor=0.0, ceiling=1.2):
    search = bench.TripSearch(guess, step, floor=floor, ceiling=ceiling)
    for _ in range(30):
        if search.done():
            break
        level = search.target()
        search.add(level, level > trip)
    return search


@pytest.mark.parametrize('trip', [0.7234, 0.9117, 0.8001])
def test_search_finds_a_known_trip_level(trip):
    search = run_search(trip, guess=0.80, step=0.032)
    assert search.done()
    assert search.upper - search.lower <= bench.RESOLUTION
    assert search.trip() == pytest.approx(trip, abs=bench.RESOLUTION / 2)


def test_search_from_a_close_prior_is_short():
    search = run_search(0.8504, guess=0.8500 + 0.0015, step=0.003)
    assert search.trip() == pytest.approx(0.8504, abs=bench.RESOLUTION / 2)
    assert search.steps <= 3


def test_overlapping_decisions_give_a_band():
    search = bench.TripSearch(0.8, 0.01)
    search.add(0.80, True)
    search.add(0.812, False)
    assert search.band() == pytest.approx((0.800, 0.812))
    one, zero = bench.worst_margins([[1.0], [0.5]], [[1], [0]], [search.band()])
    assert one == pytest.approx(0.188)          # against the high edge
    assert zero == pytest.approx(0.300)         # against the low edge


def test_search_refuses_a_wide_overlap_and_an_open_result():
    search = bench.TripSearch(0.8, 0.01)
    search.add(0.80, True)
    with pytest.raises(ValueError, match='band'):
        search.add(0.85, False)
    search = bench.TripSearch(0.8, 0.01)
    with pytest.raises(ValueError):
        search.trip()


# -----------------------------------------------------------------------------
# Slice structure
# -----------------------------------------------------------------------------

def test_slices_hold_the_lines_of_both_reads():
    assert slices.window(0) == [0, 1, 2, 3]
    assert slices.window(5) == list(range(18, 24))
    assert slices.window(15) == list(range(58, 64))


def test_slice_netlist_lumps_the_other_zero_cells():
    cells = gen.cell_map([0x0000] * 256)
    text = slices.slices_netlist(cells, (gen.ROWS, gen.ROWS + 1), 'sg13_lv_nmos w=0.15u l=0.2u')
    lumps = [line for line in text.splitlines() if line.startswith('XLUMP3_13 ')]
    assert lumps == ['XLUMP3_13 BL3_13 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.2u m=64']
    assert 'XC3_64_12 BL3_12 WL64_3 VSS rom_cell1' in text      # T0 at k = 0
    assert 'XC3_65_12 BL3_12 WL65_3 VSS rom_cell0' in text
    assert text.count(' rom_sense') == gen.BITS
    assert text.count(' rom_colmux4') == gen.BITS
    assert text.count(' rom_vref') == 1 and text.count(' rom_sedrv') == 1
    assert not any('m=' in line for line in text.splitlines() if line.split()[-1].startswith('rom_'))
