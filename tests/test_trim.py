# =============================================================================
# test_trim.py  Trim code chooser and trim-bench measurements
# =============================================================================

import numpy as np
import pytest

from rom import gen, procedure, slices, trim
from benches import trim as bench
from benches import spice, wave

P, F = True, False


def passes(first, last):
    return [first <= code <= last for code in range(trim.CODES)]


# -----------------------------------------------------------------------------
# Code chooser
# -----------------------------------------------------------------------------

def test_centred_window():
    assert trim.choose(passes(1, 5), passes(1, 5)) == 3


def test_even_count_takes_the_upper_code():
    assert trim.choose(passes(2, 5), passes(0, 7)) == 4
    assert trim.choose(passes(0, 7), passes(0, 7)) == 4


def test_windows_that_differ_in_both_orders():
    assert trim.choose(passes(0, 4), passes(2, 7)) == 3
    assert trim.choose(passes(2, 7), passes(0, 4)) == 3
    assert trim.choose(passes(5, 7), passes(0, 6)) == 6
    assert trim.choose(passes(0, 6), passes(5, 7)) == 6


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


# -----------------------------------------------------------------------------
# Waveform sampling
# -----------------------------------------------------------------------------

def read_waves(dl_one=1.0, dl_zero=0.3, q=1.2, se_delay=0.1e-9, vdd=1.2):
    """One cycle: DL falls linearly through the read, SE rises se_delay
    after the CLK fall."""
    fall = bench.Cycle(0, 0x1F, bench.FIRST).fall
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
    assert search.upper - search.lower <= bench.RESOLUTION + 1e-9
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
# Reduced macro
# -----------------------------------------------------------------------------

DEVICE = 'sg13_lv_nmos w=0.15u l=0.2u'
CONE_PORTS = ['CLK', 'CEN', 'TEST', 'A0', 'WLB6', 'PRE_B', 'VDD', 'VSS']


def reduced(words=None):
    cells = gen.cell_map(gen.read_code(bench.CODE) if words is None else words)
    return cells, slices.macro_netlist(cells, bench.READ_ROWS, DEVICE, CONE_PORTS).splitlines()


def test_only_the_read_rows_have_word_line_drivers():
    cells, lines = reduced()
    drivers = sorted(line.split()[0] for line in lines if line.endswith(' rom_wldrv') and line.startswith('XWD'))
    assert drivers == ['XWD6', 'XWD64', 'XWD65']
    assert not any(line.startswith(('XRW7_', 'XCWL7_', 'XRW0_')) for line in lines)
    assert sum(line.startswith('XRW6_') for line in lines) == gen.COLS // gen.TILE_COLS
    assert 'XCTRL CLK CEN TEST A0 WLB6 PRE_B VDD VSS rom_ctrl_cone' in lines


def test_hold_row_cells_have_a_word_line_a_bit():
    cells, lines = reduced()
    holds = [line for line in lines if line.startswith('XHC')]
    assert len(holds) == gen.BITS
    assert 'XHC5 BL23 WLH5 VSS rom_cell0' in holds
    assert 'XHD5 WLBH5 WLH5 VDD VSS rom_wldrv' in lines
    assert not any(' WL7_' in line for line in lines)


def test_hold_cells_leave_the_lumps():
    cells, lines = reduced()
    lumps = {line.split()[0]: int(line.rsplit('m=', 1)[1]) for line in lines if line.startswith('XLUMP')}
    zeros = gen.zero_cells(cells)
    for col in (23, 60, 1):
        full = sum(1 for row in bench.READ_ROWS if not cells[row, col])
        held = 1 if col % gen.MUX == slices.HOLD_SELECT else 0
        assert lumps.get(f'XLUMP{col}', 0) == zeros[col] - full - held


def test_a_hold_row_with_a_one_cell_or_read_fails():
    words = gen.read_code(bench.CODE)
    words[slices.HOLD_ROW * gen.MUX + slices.HOLD_SELECT] = 0x0001
    with pytest.raises(slices.SliceError, match='1-cell at column 3'):
        reduced(words)
    cells = gen.cell_map(gen.read_code(bench.CODE))
    with pytest.raises(slices.SliceError, match='hold row'):
        slices.macro_netlist(cells, (slices.HOLD_ROW,), DEVICE, CONE_PORTS)


def test_cone_outputs_name_the_rows_and_every_control():
    outputs = slices.cone_outputs((65, 6, 64))
    assert outputs[:3] == ['WLB6', 'WLB64', 'WLB65']
    assert {'PRE_B', 'CLMP_B_E', 'CLMP_B_O', 'RDENB', 'Y3', 'YB0'} <= set(outputs)


# -----------------------------------------------------------------------------
# Pin waveforms
# -----------------------------------------------------------------------------

def test_addresses_of_test_and_array_rows():
    assert bench.address_of(bench.T0, 0) == (1, 0x00)
    assert bench.address_of(bench.T1, 1) == (1, 0x05)
    assert bench.address_of(6, 2) == (0, 0x1A)
    cycle = bench.Cycle(1, 0x05, 0.0)
    assert (cycle.row, cycle.select) == (bench.T1, 1)


def test_inputs_change_after_the_rise_before_their_read():
    stimulus = bench.Stimulus(1.2, 3)
    first = stimulus.add(bench.T0, 0)
    second = stimulus.add(6, 2)
    units = stimulus.units()
    assert second.rise == pytest.approx(first.rise + bench.PERIOD)
    assert units['TEST'][0] == (0.0, 1.0)
    change = first.rise + bench.HOLD_AFTER
    assert units['TEST'][1:] == [(change, 1.0), (change + spice.PULSE_EDGE, 0.0)]
    assert units['A1'][1:] == [(change, 0.0), (change + spice.PULSE_EDGE, 1.0)]
    assert units['A0'] == [(0.0, 0.0)]
    assert units['CLK'][1:3] == [(first.rise, 0.0), (first.rise + spice.PULSE_EDGE, 1.0)]
    assert (first.fall + spice.PULSE_EDGE, 0.0) in units['CLK']


def test_hold_word_lines_turn_on_only_in_hold_reads():
    stimulus = bench.Stimulus(1.08, 0)
    stimulus.add(bench.T0, 0)
    offs = [1.5e-9 + 0.01e-9 * bit for bit in range(gen.BITS)]
    hold = stimulus.add(slices.HOLD_ROW, slices.HOLD_SELECT, 2.5e-9, 1.0e-9, offs)
    assert hold.period == pytest.approx(2.5e-9 + bench.SEARCH_TAIL)
    units = stimulus.units()
    line = units[slices.hold_input(7)]
    edge = bench.HOLD_EDGE
    assert line == [(0.0, 1.0), (hold.rise + 1.0e-9, 1.0), (hold.rise + 1.0e-9 + edge, 0.0),
                    (hold.rise + offs[7], 0.0), (hold.rise + offs[7] + edge, 1.0)]


def test_waits_and_changes_move_the_next_read():
    stimulus = bench.Stimulus(1.08, 0)
    stimulus.set_supply(1.32)
    stimulus.set_code(5)
    stimulus.now += 100e-9
    cycle = stimulus.add(bench.T0, 0)
    assert cycle.rise == pytest.approx(bench.SUPPLY_RAMP + bench.TRIM_EDGE + 100e-9)
    sources = stimulus.sources(cycle.rise + 5e-9)
    assert sources['VSUP'][:3] == [(0.0, 1.08), (0.0, 1.08), (bench.SUPPLY_RAMP, 1.32)]
    assert sources['VTRIM0'][-1] == (cycle.rise + 5e-9 + bench.HOLD_CORNER, 1.32)
    assert sources['VTRIM1'][-1][1] == 0.0
    with pytest.raises(bench.TrimBenchError, match='does not exist'):
        stimulus.set_code(8)


def test_bench_scales_control_levels_with_the_supply():
    supply = [(0.0, 1.08), (100e-9, 1.08), (120e-9, 1.32)]
    unit = [(0.0, 1.0), (50e-9, 1.0), (50.05e-9, 0.0), (150e-9, 0.0), (150.05e-9, 1.0)]
    points = bench.supplied(unit, supply)
    assert points == [(0.0, 1.08), (50e-9, 1.08), (50.05e-9, 0.0), (150e-9, 0.0), (150.05e-9, 1.32)]
    high = bench.supplied([(0.0, 1.0)], supply)
    assert high == [(0.0, 1.08), (100e-9, 1.08), (120e-9, 1.32)]
    assert bench.supplied([(0.0, 0.0)], supply) == [(0.0, 0.0), (120e-9, 0.0)]


def test_bench_judges_q_levels_into_a_word():
    volts = [1.3 if bit in (0, 5, 15) else 0.02 for bit in range(16)]
    assert bench.judged_word(volts, 1.32, 'read') == 0x8021
    assert bench.judged_word([1.07] * 16, 1.08, 'read') == 0xFFFF
    volts[7] = 0.60
    with pytest.raises(bench.TrimBenchError, match='Q7 is undecided'):
        bench.judged_word(volts, 1.32, 'read')
    with pytest.raises(bench.TrimBenchError, match='15 Q levels'):
        bench.judged_word([0.0] * 15, 1.08, 'read')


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
WL_ON = 0.9e-9


def seed_curve():
    time = np.linspace(0, RISE + 4e-9, 4001)
    values = np.clip(1.08 - (time - RISE - WL_ON) * 1e9, 0.1, 1.08)
    return time, values


def plant(offset):
    time, values = seed_curve()
    return float(np.interp(RISE + offset + 45e-12, time, values)) - 0.020


def hold_map(correction=0.0):
    time, values = seed_curve()
    return bench.HoldMap(time, values, RISE, WL_ON + bench.WL_OFF_FIRST, 2.5e-9, correction)


def test_hold_map_first_guess_follows_the_seed_curve():
    offset = hold_map().time_for(0.80)
    assert offset == pytest.approx(WL_ON + 0.28e-9, abs=1e-13)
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
    assert WL_ON < hold.time_for(0.805) < 2.5e-9
    assert hold_map().time_for(1.5) == pytest.approx(WL_ON + bench.WL_OFF_FIRST)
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
    high = bench.search_high(time, [values, values - 0.01], RISE, WL_ON, 0.63)
    # the lower curve reaches 0.63 V 0.44 ns after WL_ON; 0.5 ns of hold
    assert high == pytest.approx(1.9e-9)
    assert bench.search_high(time, [values], RISE, WL_ON, 0.05) == bench.HIGH


def test_pwl_corners_keep_sub_ps_times_after_100_ns():
    body = bench.pwl_body([(1.0591312345e-07, 1.32), (1.0596312345e-07, 0.0)])
    times = [float(word) for word in body.split()[::2]]
    assert times[0] == pytest.approx(1.0591312345e-07, abs=1e-16)
    assert times[1] - times[0] == pytest.approx(50e-12, abs=1e-16)


# -----------------------------------------------------------------------------
# Undecided reads
# -----------------------------------------------------------------------------

def run_with_undecided(trip, width, guess=0.80, step=0.032):
    """Search on a plant that is undecided within width of its trip."""
    search = bench.TripSearch(guess, step)
    seen = 0
    for _ in range(30):
        if search.done():
            break
        level = search.target()
        if abs(level - trip) < width:
            seen += 1
            search.add(level, None)
        else:
            search.add(level, level > trip)
    return search, seen


@pytest.mark.parametrize('trip', [0.7900, 0.8000, 0.8230])
def test_undecided_reads_bound_nothing(trip):
    search, seen = run_with_undecided(trip, width=0.004)
    assert search.done()
    assert search.lower < trip < search.upper
    assert search.trip() == pytest.approx(trip, abs=bench.RESOLUTION / 2)


def test_an_undecided_read_is_neither_zero_nor_one():
    search = bench.TripSearch(0.80, 0.032)
    search.add(0.80, None)
    assert search.upper is None and search.lower is None
    assert not search.bracketed()
    with pytest.raises(ValueError):
        search.band()
    # the next aims step to both sides of it
    above = search.target()
    search.add(above, True)
    below = search.target()
    assert above == pytest.approx(0.80 + bench.RESOLUTION / 2)
    assert below == pytest.approx(0.80 - bench.RESOLUTION / 2)
    search.add(below, False)
    assert search.done() and search.band() == pytest.approx((below, above))


def test_a_search_of_undecided_reads_alone_never_closes():
    search = bench.TripSearch(0.80, 0.032)
    for _ in range(bench.SEARCH_STEPS):
        search.add(search.target(), None)
    assert not search.bracketed()


def test_an_undecided_level_inside_a_bracket_splits_the_wider_side():
    # the failing case of one die: 0 at 0.7592, 1 at 0.7800, undecided at 0.7708
    search = bench.TripSearch(0.7557, 0.032)
    search.add(0.7592, False)
    search.add(0.7800, True)
    search.add(0.7708, None)
    aim = search.target()
    assert aim == pytest.approx((0.7708 + 0.7800) / 2) or aim == pytest.approx((0.7592 + 0.7708) / 2)
    assert 0.7592 < aim < 0.7800
    search.add(aim, aim > 0.7708)
    assert search.done()



def test_hold_map_moves_past_a_time_already_read():
    # SA 5 of seed 30 at ss, 105 C: the line through the held levels led
    # back to 2.26 ns, which holds DL at 0.7500 V, six times over
    hold = bench.HoldMap(np.array([0.0, 10e-9]), np.array([1.0, 0.0]), 0.0, 1.5e-9, 3.0e-9)
    for time, held in ((2.29e-9, 0.75062), (2.15e-9, 0.78006), (2.22e-9, 0.76207),
                       (2.18e-9, 0.77188), (2.26e-9, 0.74997)):
        hold.add(time, held)
    hold.add(2.25e-9, 0.7492)
    assert bench.on_grid(hold.time_for(0.75635)) in (pytest.approx(2.25e-9, abs=1e-15),
                                                      pytest.approx(2.26e-9, abs=1e-15))
    assert hold.untried_time(0.75635) == pytest.approx(2.24e-9, abs=1e-15)


def test_hold_map_leaves_an_untried_time_alone():
    hold = bench.HoldMap(np.array([0.0, 10e-9]), np.array([1.0, 0.0]), 0.0, 1.5e-9, 3.0e-9)
    hold.add(2.20e-9, 0.77)
    hold.add(2.30e-9, 0.75)
    assert hold.untried_time(0.76) == pytest.approx(2.25e-9, abs=1e-15)


def test_undecided_reads_beside_a_clean_0_aim_above():
    # SA 0 of seed 30 at ss, 105 C: undecided at 0.7517 and 0.7528 V and
    # clean 0s below, where the search aimed below eight times
    search = bench.TripSearch(0.75798, bench.STEP_FIRST)
    search.add(0.75173, None)
    search.add(0.75275, None)
    search.add(0.67881, False)
    search.add(0.73530, False)
    assert search.target() == pytest.approx(0.75275 + bench.RESOLUTION / 2)
    search = bench.TripSearch(0.75798, bench.STEP_FIRST)
    search.add(0.75173, None)
    search.add(0.79000, True)
    assert search.target() == pytest.approx(0.75173 - bench.RESOLUTION / 2)


def test_hold_map_reports_no_time_between_two_adjacent_reads():
    hold = bench.HoldMap(np.array([0.0, 10e-9]), np.array([1.0, 0.0]), 0.0, 1.5e-9, 3.0e-9)
    hold.add(2.59e-9, 0.75173)
    hold.add(2.60e-9, 0.73757)
    assert hold.untried_time(0.7447) is None
    assert hold.untried_time(0.7700) < 2.59e-9 - 1e-15
    edge = bench.HoldMap(np.array([0.0, 10e-9]), np.array([1.0, 0.0]), 0.0, 1.5e-9, 1.5e-9)
    edge.add(1.5e-9, 0.70)
    assert edge.untried_time(0.80) is None


def test_a_bracket_settles_only_within_the_band_limit():
    search = bench.TripSearch(0.75798, bench.STEP_FIRST)
    search.add(0.73757, False)
    assert not search.settle()
    search.add(0.76520, True)
    assert not search.done()
    assert search.settle() and search.done()
    assert search.band() == pytest.approx((0.73757, 0.76520))
    wide = bench.TripSearch(0.75798, bench.STEP_FIRST)
    wide.add(0.70, False)
    wide.add(0.70 + bench.BAND_LIMIT + 1e-3, True)
    assert not wide.settle() and not wide.done()


# -----------------------------------------------------------------------------
# One trim per die
# -----------------------------------------------------------------------------

def die_setting(tmp_path, temp, seed=16, vdd_min=1.08):
    header = tmp_path / f'header_{temp}_{seed}_{vdd_min}.spice'
    header.write_text(f'* ss temp={temp} sample {seed}\n.lib models mos_ss_mismatch\n'
                      f'.option seed={seed}\n.temp {temp}\n.param vdd=1.08\n')
    netlist = tmp_path / 'cells.spice'
    if not netlist.exists():
        netlist.write_text('.subckt rom_sense DL VREF SE Q VDD VSS\n.ends\n')
    environ = {'SIGNOFF_HEADER': str(header), 'SIGNOFF_NETLIST': str(netlist), 'SIGNOFF_DIR': str(tmp_path),
               'SIGNOFF_CORNER': 'ss', 'SIGNOFF_VDD': '1.08', 'SIGNOFF_TEMP': str(temp),
               'SIGNOFF_SEED': str(seed), 'SIGNOFF_VDD_MIN': str(vdd_min), 'SIGNOFF_VDD_MAX': '1.32'}
    return spice.Setting(environ)


def test_both_temperatures_of_a_seed_share_one_die_key(tmp_path):
    cold, hot = die_setting(tmp_path, -40), die_setting(tmp_path, 105)
    assert bench.die_key(cold) == bench.die_key(hot)
    assert bench.die_key(die_setting(tmp_path, -40, seed=17)) != bench.die_key(cold)
    assert bench.die_key(die_setting(tmp_path, -40, vdd_min=1.1)) != bench.die_key(cold)


def test_the_die_key_follows_every_source_and_fails_without_one(tmp_path):
    setting = die_setting(tmp_path, -40)
    source = tmp_path / 'timing.py'
    source.write_text('PERIOD = 8e-9\n')
    first = bench.die_key(setting, sources=(str(tmp_path / '*.py'),))
    source.write_text('PERIOD = 7e-9\n')
    assert bench.die_key(setting, sources=(str(tmp_path / '*.py'),)) != first
    with pytest.raises(bench.TrimBenchError, match='missing'):
        bench.die_key(setting, sources=(str(tmp_path / 'absent' / '*.py'),))


def test_a_stored_trim_reads_back_and_a_garbled_one_fails(tmp_path):
    setting = die_setting(tmp_path, -40)
    result = procedure.Result(4, {'vdd_min': [True] * 8, 'vdd_max': [False] + [True] * 7},
                              [('vdd_max', 0, 1, 0, 0x0010)])
    with bench.DieTrim(setting, root=str(tmp_path / 'dies')) as die:
        assert die.read() is None
        die.write(bench.trim_record(result, 9, 0.2e-3, 98.5, 'run_a'))
    with bench.DieTrim(die_setting(tmp_path, 105), root=str(tmp_path / 'dies')) as die:
        stored, reads_made, worst_vref, cpu, folder = die.read()
    assert stored.code == 4 and stored.passes == result.passes and stored.failures == result.failures
    assert stored.edges_seen() == 1
    assert (reads_made, worst_vref, cpu, folder) == (9, 0.2e-3, 98.5, 'run_a')
    with open(die.path, 'w') as handle:
        handle.write('{"code": 4}')
    with bench.DieTrim(setting, root=str(tmp_path / 'dies')) as die:
        with pytest.raises(bench.TrimBenchError, match='garbled'):
            die.read()


def test_hold_map_keeps_to_the_seed_curve_beyond_two_close_levels():
    # SA 9 of seed 35 at ss, 105 C: two undecided reads 0.6 mV apart sent
    # the next two aims to the ends of the off-time range, 110 and 184 mV off
    hold = hold_map()
    level = plant(1.16e-9)
    hold.add(1.16e-9, level)
    hold.add(1.15e-9, level + 0.0006)           # 9.4 mV below the plant
    for aim in (level - 0.010, level + 0.010):
        offset = hold.time_for(aim)
        assert abs(plant(offset) - aim) < 12e-3
    # between the two levels the line still serves
    assert hold._pair(level + 0.0003) is not None
    assert hold._pair(level - 0.010) is None
