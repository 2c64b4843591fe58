# =============================================================================
# test_trim.py  Trim code chooser and trim-bench measurements
# =============================================================================

import numpy as np
import pytest

from rom import gen, slices, trim
from benches import trim as bench
from benches import wave

P, F = True, False
SEARCH = bench.SEARCH_READ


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
    fall = bench.Cycle(SEARCH, bench.FIRST).fall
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
    levels, decisions = bench.sample_reads(waves, [fall], 1.2)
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
        bench.sample_reads(waves, [fall], 1.2)
    waves, fall = read_waves(q=0.6)
    with pytest.raises(wave.WaveError, match='undecided'):
        bench.sample_reads(waves, [fall], 1.2)
    levels, decisions = bench.sample_reads(waves, [fall], 1.2, undecided_ok=True)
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


def test_every_bench_driven_control_net_has_a_wire_load():
    cells = gen.cell_map([0x0000] * 256)
    text = slices.slices_netlist(cells, bench.FULL_ROWS, 'sg13_lv_nmos w=0.15u l=0.2u')
    loaded = {line.split()[1] for line in text.splitlines() if line.startswith('XCL_')}
    driven = set(bench.control_points([bench.Cycle(bench.SEARCH_READ, bench.FIRST)], 1.2))
    word_lines = {slices.word_line(row, bit) for row in bench.FULL_ROWS for bit in range(gen.BITS)}
    assert driven - word_lines <= loaded
    assert {'CLK', 'RDENB'} <= loaded


def test_first_search_spans_the_offsets_seen_in_few_steps():
    for offset in np.arange(-0.060, 0.0601, 0.004):
        search = run_search(0.80 + offset, guess=0.80, step=bench.STEP_FIRST)
        assert search.trip() == pytest.approx(0.80 + offset, abs=bench.RESOLUTION / 2 + 1e-9)
        assert search.steps <= 7


# -----------------------------------------------------------------------------
# Held levels and search timing
# -----------------------------------------------------------------------------
# The plant stands in for a slice: its seed DL falls from 1.08 V at 1 V/ns
# from the word line on, and a held level is that DL 45 ps later, 20 mV
# lower still, as when DL goes on meeting its bit line (65 mV in all, as in
# the first search of a run).

RISE = 10e-9


def seed_curve():
    time = np.linspace(0, RISE + 4e-9, 4001)
    values = np.clip(1.08 - (time - RISE - bench.WL_ON) * 1e9, 0.1, 1.08)
    return time, values


def plant(offset):
    time, values = seed_curve()
    return float(np.interp(RISE + offset + 45e-12, time, values)) - 0.020


def hold_map(correction=0.0):
    time, values = seed_curve()
    return bench.HoldMap(time, values, RISE, bench.WL_ON + bench.WL_OFF_FIRST, 2.5e-9, correction)


def test_hold_map_first_guess_follows_the_seed_curve():
    offset = hold_map().time_for(0.80)
    assert offset == pytest.approx(bench.WL_ON + 0.28e-9, abs=1e-13)
    # a known correction moves the guess by the seed's slope
    assert hold_map(-0.170).time_for(0.80) == pytest.approx(offset - 0.17e-9, abs=1e-13)


def test_hold_map_lands_on_the_level_after_two_held_reads():
    hold = hold_map()
    for _ in range(2):
        offset = hold.time_for(0.80)
        hold.add(offset, plant(offset))
    assert plant(hold.time_for(0.80)) == pytest.approx(0.80, abs=0.5e-3)
    assert plant(hold.time_for(0.75)) == pytest.approx(0.75, abs=0.5e-3)


def test_hold_map_takes_the_bracketing_pair_in_either_order():
    points = [(1.10e-9, plant(1.10e-9)), (1.20e-9, plant(1.20e-9)), (1.35e-9, plant(1.35e-9))]
    for order in (points, points[::-1]):
        hold = hold_map()
        for offset, held in order:
            hold.add(offset, held)
        assert hold._pair(0.85) == (points[0], points[1])
        assert plant(hold.time_for(0.85)) == pytest.approx(0.85, abs=0.5e-3)


def test_hold_map_ignores_a_garbled_pair_and_clamps():
    hold = hold_map()
    hold.add(1.10e-9, 0.80)
    hold.add(1.20e-9, 0.81)                      # held level rose: noise
    assert hold._pair(0.805) is None
    assert bench.WL_ON < hold.time_for(0.805) < 2.5e-9
    assert hold_map().time_for(1.5) == pytest.approx(bench.WL_ON + bench.WL_OFF_FIRST)
    assert hold_map().time_for(0.0) == pytest.approx(2.5e-9)


def test_plant_search_converges_in_few_steps():
    for trip in (0.74, 0.7835, 0.8321):
        hold, search = hold_map(), bench.TripSearch(0.7836, bench.STEP_FIRST, floor=0.2, ceiling=1.05)
        while not search.done():
            assert search.steps < 10
            offset = hold.time_for(search.target())
            held = plant(offset)
            hold.add(offset, held)
            search.add(held, held > trip)
        assert search.trip() == pytest.approx(trip, abs=bench.RESOLUTION / 2)
        assert search.steps <= 8


def test_search_high_ends_the_hold_on_the_grid():
    time, values = seed_curve()
    high = bench.search_high(time, [values, values - 0.01], RISE, 0.63)
    # the lower curve reaches 0.63 V 0.44 ns after WL_ON; 0.5 ns of hold
    assert high == pytest.approx(1.9e-9)
    assert bench.search_high(time, [values], RISE, 0.05) == bench.HIGH


def test_search_cycles_are_shorter_and_keep_their_word_line_times():
    full = bench.Cycle(bench.SEARCH_READ, bench.FIRST)
    search = bench.Cycle(bench.SEARCH_READ, full.rise + full.period, 1.9e-9,
                         [full.rise + full.period + 1.2e-9] * gen.BITS)
    assert full.period == bench.PERIOD
    assert search.period == pytest.approx(1.9e-9 + bench.SEARCH_TAIL)
    points = bench.control_points([full, search], 1.2)
    word_line = points[slices.word_line(bench.SEARCH_READ[0], 3)]
    assert (search.rise + 1.2e-9, 1.2) in word_line
    assert (search.rise + 1.2e-9 + 50e-12, 0.0) in word_line
    assert (search.fall, 1.2) in points['CLK']


def test_pwl_corners_keep_sub_ps_times_after_100_ns():
    body = bench.pwl_body([(1.0591312345e-07, 1.32), (1.0596312345e-07, 0.0)])
    times = [float(word) for word in body.split()[::2]]
    assert times[0] == pytest.approx(1.0591312345e-07, abs=1e-16)
    assert times[1] - times[0] == pytest.approx(50e-12, abs=1e-16)
