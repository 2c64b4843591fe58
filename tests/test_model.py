# =============================================================================
# test_model.py  Parameter extraction and parsing of the model bench
# =============================================================================

import math
import subprocess

import numpy as np
import pytest

from rom import gen
from benches import model, records, reads

NS = 1e-9

VDD = 1.2


def block_log(holds=((1.2, 1.16), (1.15, 1.2)), currents=((0.0, 40e-6), (39e-6, 0.0)), **override):
    """ngspice print lines of the block deck with chosen values."""
    values = {'cell_a': 60e-6, 'cell_b': 50e-6, 'cell_c': 9e-6, 'leak': 10e-12, 'clamp_sat': -700e-6,
              'pre_sat': -200e-6, 'pre_lin': -25e-6, 'mux_i': 20e-6, 'dl_pre_sat': -200e-6,
              'dl_pre_lin': -25e-6, 'vref0': 0.75, 'vref7': 0.96,
              'cdrain': 2.0 * math.pi * model.AC_HZ * 0.2e-15}
    for selected in (0, 1):
        for col in (0, 1):
            values[f'hold{selected}{col}'] = holds[selected][col]
            values[f'hold_i{selected}{col}'] = currents[selected][col]
    values.update(override)
    return '\n'.join(f'{name} = {value:.6e}' for name, value in values.items()) + '\n'


def test_printed_reads_its_own_name_only():
    log = 'c_total = 1.5e-14\nc_total_x = 9\n'
    assert model.printed(log, 'c_total') == 1.5e-14
    with pytest.raises(model.ModelError):
        model.printed(log, 'c_next')


def test_cell_equation_parameters():
    params = model.block_parameters(block_log(), VDD)
    assert params['i_cell_sat'] == pytest.approx(60e-6)
    # 50/60 = 1 - lambda (1.2 - 0.72)
    assert params['cell_lambda'] == pytest.approx((1 - 50 / 60) / 0.48)
    # the square law's slope at zero is 2 I / Vdsat
    i_zero = 60e-6 * (1 - params['cell_lambda'] * VDD)
    assert i_zero == pytest.approx(35e-6)
    assert params['cell_vdsat'] == pytest.approx(2 * i_zero / (9e-6 / 0.05))
    assert params['r_mux'] == pytest.approx(0.05 / 20e-6)
    assert params['g_pre'] == pytest.approx(25e-6 / 0.05)
    assert params['vref_ratio0'] == pytest.approx(0.625)
    assert params['vref_step'] == pytest.approx(0.21 / 7 / VDD)
    assert params['c_cell0'] == pytest.approx(0.2e-15)


def test_cell_lambda_gives_back_both_currents_in_the_model_equation():
    for i_a, i_b in ((60e-6, 50e-6), (95e-6, 88e-6)):
        lam = model.cell_lambda(i_a, i_b, VDD)
        current = lambda v: i_a * (1.0 + lam * (v - VDD))
        assert current(VDD) == pytest.approx(i_a)
        assert current(0.6 * VDD) == pytest.approx(i_b, rel=1e-9)


@pytest.mark.parametrize('i_b', [0.0, -5e-6, 60e-6, 70e-6])
def test_cell_lambda_refuses_a_current_that_is_not_saturation(i_b):
    with pytest.raises(model.ModelError):
        model.cell_lambda(60e-6, i_b, VDD)
    with pytest.raises(model.ModelError):
        model.block_parameters(block_log(cell_b=i_b), VDD)


def test_zero_block_current_fails():
    for name in ('mux_i', 'pre_lin', 'cdrain'):
        with pytest.raises(model.ModelError):
            model.block_parameters(block_log(**{name: 0.0}), VDD)
    with pytest.raises(model.ModelError):
        model.block_parameters(block_log(cell_c=0.0), VDD)


def test_clamp_takes_the_clamped_line_of_the_worse_parity():
    # even selected: line 1 is clamped (droop 40 mV); odd selected: line 0 (50 mV)
    params = model.block_parameters(block_log(), VDD)
    assert params['clamp_droop'] == pytest.approx(0.05)
    assert params['g_clamp'] == pytest.approx(39e-6 / 0.05)

    swapped = model.block_parameters(block_log(holds=((1.2, 1.15), (1.16, 1.2)),
                                               currents=((0.0, 39e-6), (40e-6, 0.0))), VDD)
    assert swapped['clamp_droop'] == pytest.approx(0.05)
    assert swapped['g_clamp'] == pytest.approx(39e-6 / 0.05)


def test_unclamped_line_shows_as_full_droop():
    # clamps on the wrong parity: the line that should be held falls to 0 V
    params = model.block_parameters(block_log(holds=((1.2, 0.0), (0.0, 1.2)),
                                              currents=((0.0, 1e-9), (1e-9, 0.0))), VDD)
    assert params['clamp_droop'] == pytest.approx(VDD)
    assert params['g_clamp'] < 1e-6


def test_clamped_line_at_vdd_fails_g_clamp():
    # both parities hold their clamped line at VDD: no droop to divide by
    with pytest.raises(model.ModelError, match='g_clamp'):
        model.block_parameters(block_log(holds=((1.2, 1.2), (1.2, 1.2))), VDD)
    with pytest.raises(model.ModelError, match='g_clamp'):
        model.block_parameters(block_log(holds=((1.2, 1.21), (1.21, 1.2))), VDD)


@pytest.mark.parametrize('leak', [0.0, -3e-15])
def test_off_cell_current_must_be_positive(leak):
    with pytest.raises(model.ModelError, match='off 0-cell'):
        model.block_parameters(block_log(leak=leak), VDD)
    assert model.block_parameters(block_log(leak=3e-15), VDD)['i_leak'] == pytest.approx(3e-15)


def test_missing_block_value_fails():
    log = block_log().replace('mux_i', 'mux_x')
    with pytest.raises(model.ModelError):
        model.block_parameters(log, VDD)


def test_model_levels_parse_and_refuse():
    lines = [1.2 - 0.001 * c for c in range(gen.COLS)]
    dls = [1.1] * gen.BITS
    log = 'q 5.0 xxxx\nse 5.6600 ' + ' '.join(f'{v:.6f}' for v in lines + dls) + '\ndone 7.6\n'
    se, bl, dl = model.model_levels(log)
    assert se == pytest.approx(5.66e-9)
    assert bl[48] == pytest.approx(1.2 - 0.048)
    assert dl == pytest.approx(dls)
    with pytest.raises(model.ModelError):
        model.model_levels('se 5.66 1.2 1.2\n')
    with pytest.raises(model.ModelError):
        model.model_levels('done 7.6\n')


def test_model_levels_take_the_last_sense():
    fields = lambda level: ' '.join(['1.2'] * gen.COLS + [f'{level}'] * gen.BITS)
    log = f'se 1.0 {fields(0.1)}\nse 9.0 {fields(1.1)}\ndone 12\n'
    se, bl, dl = model.model_levels(log)
    assert se == pytest.approx(9e-9)
    assert dl[0] == pytest.approx(1.1)


# -----------------------------------------------------------------------------
# Sense regeneration
# -----------------------------------------------------------------------------

REGEN_TIME = np.arange(0.0, model.REGEN_STOP + 0.5e-12, 1e-12)


def regen_waves(delays, low_before=True):
    """SE of the regeneration run with a 20 ps edge, and each Q low before it
    and rising its delay after it."""
    edge = 10e-12
    se_rise = model.REGEN_FALL + 50e-12
    se = np.interp(REGEN_TIME, [se_rise - edge, se_rise + edge], [0.0, VDD])
    waves = {'time': REGEN_TIME, 'v(rgse)': se}
    for n, delay in enumerate(delays):
        rise = se_rise + delay
        start = 0.0 if low_before else VDD
        waves[f'v(rgq{n})'] = np.interp(REGEN_TIME, [rise - edge, rise + edge], [start, VDD])
    return waves


def test_regeneration_delays_from_the_se_rise():
    delays = model.regen_delays(regen_waves([0.25 * NS, 0.342103 * NS]), VDD)
    assert delays == [pytest.approx(0.25 * NS, abs=0.1e-12), pytest.approx(0.342103 * NS, abs=0.1e-12)]


def test_tau_from_the_delays_at_100_and_10_mv():
    # 92.103 ps more at a tenth of the input is 40 ps ln 10
    assert model.regen_tau([0.25 * NS, 0.342103 * NS], (0.1, 0.01)) == pytest.approx(40e-12, rel=1e-5)
    assert model.regen_tau([0.342103 * NS, 0.25 * NS], (0.01, 0.1)) == pytest.approx(40e-12, rel=1e-5)
    # 30 ps over 25 mV to 50 mV is 30 ps / ln 2 = 43.28 ps
    assert model.regen_tau([0.2 * NS, 0.23 * NS], (0.05, 0.025)) == pytest.approx(43.2809e-12, rel=1e-5)


def test_tau_refuses_a_small_input_that_is_as_fast():
    for delays in ([0.25 * NS, 0.25 * NS], [0.25 * NS, 0.20 * NS]):
        with pytest.raises(model.ModelError, match='tau_sa cannot be measured'):
            model.regen_tau(delays)
    with pytest.raises(model.ModelError):
        model.regen_tau([0.25 * NS])


def test_regeneration_refuses_q_high_before_se_or_no_rise():
    with pytest.raises(model.ModelError, match='not low at SE'):
        model.regen_delays(regen_waves([0.25 * NS, 0.34 * NS], low_before=False), VDD)
    waves = regen_waves([0.25 * NS, 0.34 * NS])
    waves['v(rgq1)'] = np.zeros(REGEN_TIME.size)
    with pytest.raises(model.ModelError, match='does not rise at 30 mV'):
        model.regen_delays(waves, VDD)


def test_regeneration_deck_holds_dl_above_vref_from_the_blocks():
    deck = model.regen_deck(VDD, 0.75, code=3)
    assert 'XRGREF 0 SUPPLY SUPPLY rgref SUPPLY 0 rom_vref' in deck
    assert 'XRGDRV rgclk rgrdenb rgse SUPPLY 0 rom_sedrv' in deck
    assert 'VRGDL0 rgl0 0 DC 0.85' in deck
    assert 'VRGDL1 rgl1 0 DC 0.78' in deck
    assert 'RRGDL1 rgl1 rgdl1 50' in deck
    assert sum(line.startswith('XRG') and line.endswith('rom_sense') for line in deck) == 2
    assert not any(line.startswith('E') for line in deck)


# -----------------------------------------------------------------------------
# Victim line capacitance
# -----------------------------------------------------------------------------

def lines_log(**override):
    omega = 2.0 * math.pi * model.AC_HZ
    femto = {'c_total': 61.0, 'c_left1': 20.0, 'c_right1': 22.0, 'c_left2': 0.8, 'c_right2': 1.0, 'c_dl': 51.0}
    femto.update(override)
    return '\n'.join(f'{name} = {value * 1e-15 * omega:.6e}' for name, value in femto.items()) + '\n'


def test_line_capacitance_splits_the_total_as_the_model_does():
    caps = model.line_capacitances(lines_log(), 10, 0.2e-15)
    assert caps['c_adjacent'] == pytest.approx(21e-15)
    assert caps['c_next'] == pytest.approx(0.9e-15)
    assert caps['c_line'] == pytest.approx((61.0 - 42.0 - 1.8 - 2.0) * 1e-15)
    assert caps['c_dl'] == pytest.approx(51e-15)


def test_line_capacitance_refuses_a_missing_side_or_a_negative_rest():
    with pytest.raises(model.ModelError):
        model.line_capacitances(lines_log().replace('c_right2', 'c_other'), 10, 0.2e-15)
    with pytest.raises(model.ModelError):
        model.line_capacitances(lines_log(c_total=40.0), 10, 0.2e-15)


def test_capacitance_line_is_an_inner_line_of_the_tile():
    first = model.TILE * gen.TILE_COLS
    assert first < model.CAP_LINE - 2 and model.CAP_LINE + 2 < first + gen.TILE_COLS - 1


# -----------------------------------------------------------------------------
# Transistor read from the macro's edges
# -----------------------------------------------------------------------------

TIME = np.arange(0.0, model.STOP + 0.005 * NS, 0.01 * NS)
EDGE = 0.02 * NS
RISE = model.LAST

# (net, level at 0, times of its changes) of a read made by rom_ctrl
VICTIM_EDGES = {'CLK': (0, [model.FIRST, model.FIRST + 3.6 * NS, RISE, RISE + 3.6 * NS]),
                'PRE_B': (0, [RISE + 0.72 * NS, RISE + 4.7 * NS]),
                'CLMP_B_O': (1, [RISE + 0.70 * NS, RISE + 4.7 * NS]),
                'RDENB': (1, [RISE + 0.60 * NS, RISE + 4.2 * NS]),
                'WLB4': (1, [RISE + 0.90 * NS, RISE + 4.5 * NS]),
                'Y0': (0, [RISE + 1.15 * NS, RISE + 4.6 * NS]),
                'YB0': (1, [RISE + 1.10 * NS, RISE + 4.6 * NS])}


def logic_wave(start, changes, vdd=VDD):
    """Ramps of EDGE centred on each change."""
    points_t, points_v, level = [0.0], [start * vdd], start
    for at in changes:
        points_t += [at - EDGE / 2, at + EDGE / 2]
        points_v += [level * vdd, (1 - level) * vdd]
        level = 1 - level
    points_t.append(TIME[-1])
    points_v.append(level * vdd)
    return np.interp(TIME, points_t, points_v)


def read_waves(se_at=RISE + 3.7 * NS, wl_at=RISE + 1.15 * NS, edges=VICTIM_EDGES):
    waves = {'time': TIME}
    idle = {net: (0 if net.startswith('Y') and not net.startswith('YB') else 1, [])
            for net in model.CONTROL_NETS}
    idle['PRE_B'] = (0, [])
    for net, (start, changes) in {**idle, **edges}.items():
        vector = 'v(CLK)' if net == 'CLK' else model.probe(net)
        waves[vector] = logic_wave(start, changes)
    waves[model.probe('WL4_8')] = logic_wave(0, [wl_at, RISE + 4.6 * NS])
    waves[model.probe('SE')] = logic_wave(0, [se_at, RISE + 4.3 * NS])
    return waves


def test_logic_edges_give_each_crossing_and_its_direction():
    wave = logic_wave(0, [1.0 * NS, 3.0 * NS])
    start, edges = model.logic_edges(TIME, wave, VDD)
    assert start == 0
    assert [level for at, level in edges] == [1, 0]
    assert [at for at, level in edges] == [pytest.approx(1.0 * NS), pytest.approx(3.0 * NS)]
    start, edges = model.logic_edges(TIME, VDD - wave, VDD)
    assert start == 1 and [level for at, level in edges] == [0, 1]
    with pytest.raises(model.ModelError):
        model.logic_edges(TIME, np.full(TIME.size, VDD / 2), VDD)


def test_control_events_start_with_every_level_and_keep_time_order():
    changes = model.control_events(read_waves(), VDD)
    assert changes == sorted(changes, key=lambda change: change[0])
    starts = {net: level for at, net, level in changes if at == 0.0}
    assert starts['PRE_B'] == 0 and starts['WLB4'] == 1 and starts['Y0'] == 0 and starts['YB0'] == 1
    assert starts['TRIM'] == model.TRIM_CODE
    assert len(starts) == len(model.CONTROL_NETS) + 2
    pre_b = [(at, level) for at, net, level in changes if net == 'PRE_B' and at > 0.0]
    assert pre_b == [(pytest.approx(RISE + 0.72 * NS), 1), (pytest.approx(RISE + 4.7 * NS), 0)]


def test_control_events_refuse_a_net_that_was_not_saved():
    waves = read_waves()
    del waves[model.probe('CLMP_B_E')]
    with pytest.raises(model.ModelError):
        model.control_events(waves, VDD)


def test_read_edges_are_taken_after_the_rise():
    edges = model.read_edges(model.control_events(read_waves(), VDD), RISE, model.STOP)
    assert edges['pre_off'] == pytest.approx(0.72 * NS)
    assert edges['clamp_on'] == pytest.approx(0.70 * NS)
    assert edges['wl_on'] == pytest.approx(0.90 * NS)
    assert edges['wl_off'] == pytest.approx(4.50 * NS)
    assert edges['y_on'] == pytest.approx(1.15 * NS)
    assert edges['yb_on'] == pytest.approx(1.10 * NS)
    assert edges['clk_fall'] == pytest.approx(3.6 * NS)
    assert set(edges) == {name for name, net, level in model.READ_EDGES}


def test_read_edges_refuse_a_missing_or_doubled_edge():
    missing = dict(VICTIM_EDGES, Y0=(0, []))
    with pytest.raises(model.ModelError):
        model.read_edges(model.control_events(read_waves(edges=missing), VDD), RISE, model.STOP)
    doubled = dict(VICTIM_EDGES, WLB4=(1, [RISE + 0.9 * NS, RISE + 1.0 * NS, RISE + 1.1 * NS, RISE + 4.5 * NS]))
    with pytest.raises(model.ModelError):
        model.read_edges(model.control_events(read_waves(edges=doubled), VDD), RISE, model.STOP)


def test_read_timing_from_the_macro_edges():
    waves = read_waves()
    timing, edges, se = model.read_timing(waves, model.control_events(waves, VDD), RISE, model.STOP, VDD)
    assert timing['t_wl'] == pytest.approx(0.25 * NS)
    assert timing['t_se'] == pytest.approx(0.10 * NS)
    assert se == pytest.approx(RISE + 3.7 * NS)


def test_read_timing_refuses_se_before_the_clock_falls_or_no_word_line():
    waves = read_waves(se_at=RISE + 3.4 * NS)
    with pytest.raises(model.ModelError):
        model.read_timing(waves, model.control_events(waves, VDD), RISE, model.STOP, VDD)
    waves = read_waves()
    waves[model.probe('WL4_8')] = np.zeros(TIME.size)
    with pytest.raises(model.ModelError):
        model.read_timing(waves, model.control_events(waves, VDD), RISE, model.STOP, VDD)


def sense_waves(dl_levels, vref=(0.80, 0.785), se=RISE + 3.7 * NS):
    """DL of each victim and VREF stepping from their level at SE to their
    lowest 50 ps later, back by the end of the kick window."""
    dip = lambda high, low: np.interp(TIME, [se, se + 50e-12, se + model.KICK_WINDOW + 0.1 * NS],
                                      [high, low, high])
    waves = {'time': TIME, model.probe('VREF'): dip(*vref)}
    for bit, (high, low) in zip(model.VICTIM_BITS, dl_levels):
        waves[model.probe(f'DL{bit}')] = dip(high, low)
    return waves, se


def test_sense_input_takes_vref_with_its_kick():
    levels = [(1.00, 0.95), (1.02, 0.96), (1.00, 0.95), (0.99, 0.95), (1.00, 0.95)]
    waves, se = sense_waves(levels)
    inputs, kicks = model.sense_inputs(waves, se)
    assert inputs[0] == pytest.approx(0.95 - 0.785)
    assert inputs[1] == pytest.approx(0.96 - 0.785)
    assert kicks[0] == pytest.approx(0.05 - 0.015)
    assert kicks[1] == pytest.approx(0.06 - 0.015)
    assert kicks[3] == pytest.approx(0.04 - 0.015)


TAU = 40e-12


def test_referred_delay_takes_the_slowest_in_either_order():
    # 0.22 ns at 200 mV is 0.22 ns + 40 ps ln 2 = 0.24773 ns at 100 mV
    for delays, inputs in (([0.20 * NS, 0.22 * NS], [0.1, 0.2]), ([0.22 * NS, 0.20 * NS], [0.2, 0.1])):
        assert model.referred_delay(delays, inputs, TAU) == pytest.approx(0.247726 * NS, abs=1e-15)


def test_referred_delay_uses_the_measured_tau():
    # a 10 mV input takes tau ln 10 longer than 100 mV: 0.3 ns - 50 ps x 2.302585
    assert model.referred_delay([0.3 * NS], [0.01], 50e-12) == pytest.approx(0.184871 * NS, abs=1e-15)
    assert model.referred_delay([0.3 * NS], [0.01], 20e-12) == pytest.approx(0.253948 * NS, abs=1e-15)


def test_referred_delay_refuses_no_delay_or_an_input_below_vref():
    for delays, inputs in (([], []), ([0.2 * NS], [0.1, 0.2]), ([0.2 * NS, 0.2 * NS], [0.1, -0.01])):
        with pytest.raises(model.ModelError, match='t_se_q cannot be measured'):
            model.referred_delay(delays, inputs, TAU)


def test_victim_q_that_does_not_rise_fails_t_se_q():
    waves = {'time': TIME}
    for bit in range(gen.BITS):
        waves[f'v(Q{bit})'] = np.zeros(TIME.size)
    with pytest.raises(model.ModelError, match='Q11 does not rise .* t_se_q cannot be measured'):
        model.se_to_q(waves, RISE + 3.7 * NS, VDD)


def q_waves(cells, flip_bit=None):
    """Q of both reads, each word from 1.4 ns after its CLK fall."""
    order = model.read_order()
    words = [read.word(cells) for read in order]
    if flip_bit is not None:
        words[1] ^= 1 << flip_bit
    changes = [rise + model.HIGH + 1.0 * NS for rise in reads.rises(order, model.FIRST)]
    waves = {'time': TIME}
    for bit in range(gen.BITS):
        level = lambda t: 0 if t < changes[0] else ((words[0] >> bit) & 1 if t < changes[1] else (words[1] >> bit) & 1)
        waves[f'v(Q{bit})'] = np.array([level(t) * VDD for t in TIME])
    return waves


def test_reads_are_judged_and_a_wrong_bit_is_counted(capsys):
    cells = gen.cell_map(gen.read_code(model.CODE))
    assert model.judge_reads(q_waves(cells), cells, VDD) == 0
    assert 'read_errors = 0' in capsys.readouterr().out
    assert model.judge_reads(q_waves(cells, flip_bit=13), cells, VDD) == 1
    assert 'read_errors = 1' in capsys.readouterr().out


def test_victims_read_ones_after_a_zero_read():
    cells = gen.cell_map(gen.read_code(model.CODE))
    setting, victim = (read.word(cells) for read in model.read_order())
    for bit in model.VICTIM_BITS:
        assert not (setting >> bit) & 1 and (victim >> bit) & 1


def test_droop_error_takes_the_worst_victim_in_either_order():
    transistors = {44: 0.027, 52: 0.035}
    assert model.droop_error(transistors, {44: 0.029, 52: 0.029}) == pytest.approx(0.006)
    assert model.droop_error({52: 0.035, 44: 0.027}, {52: 0.036, 44: 0.020}) == pytest.approx(0.007)
    with pytest.raises(model.ModelError):
        model.droop_error(transistors, {44: 0.029})


def test_parameter_file_needs_every_value(tmp_path):
    params = {name: 1.0 for name in model.PARAM_NAMES}
    model.write_params(tmp_path / 'ok.txt', params)
    assert len((tmp_path / 'ok.txt').read_text().splitlines()) == len(model.PARAM_NAMES)
    for name in ('t_se_q', 'tau_sa'):
        short = dict(params)
        del short[name]
        with pytest.raises(model.ModelError, match=name):
            model.write_params(tmp_path / 'short.txt', short)
    assert not (tmp_path / 'short.txt').exists()


@pytest.mark.parametrize('bad', [math.nan, math.inf])
def test_parameter_file_refuses_a_value_that_is_not_finite(tmp_path, bad):
    params = dict({name: 1.0 for name in model.PARAM_NAMES}, t_se_q=bad)
    with pytest.raises(model.ModelError, match='t_se_q'):
        model.write_params(tmp_path / 'bad.txt', params)
    assert not (tmp_path / 'bad.txt').exists()


def test_wrong_victim_read_gives_no_parameters(monkeypatch, capsys, tmp_path):
    # The transistor run is replaced by its waveforms with bit 13 of the
    # victim word flipped, so nothing past the judging may be measured.
    cells = gen.cell_map(gen.read_code(model.CODE))
    setting = type('Setting', (), {'vdd': VDD, 'folder': str(tmp_path)})()
    monkeypatch.setattr(model.spice, 'run', lambda *args: '')
    monkeypatch.setattr(model.reads, 'table', lambda *args: q_waves(cells, flip_bit=13))
    assert model.transistor_read(setting, 'macro.spice', cells, TAU) is None
    assert 'read_errors = 1' in capsys.readouterr().out


def test_edge_file_round_trips_through_the_droop_matrix_names(tmp_path):
    edges = {name: 0.1 * n * NS for n, (name, net, level) in enumerate(model.READ_EDGES)}
    model.write_edges(tmp_path / 'edges.txt', edges)
    lines = [line.split() for line in (tmp_path / 'edges.txt').read_text().splitlines()]
    assert [(name, float(value)) for name, value in lines] == \
        [(name, pytest.approx(edges[name] * 1e9)) for name, net, level in model.READ_EDGES]
    with open('model/droop_matrix_tb.sv') as handle:
        source = handle.read()
    for name, net, level in model.READ_EDGES:
        assert f'"{name}"' in source


def matrix_run(tmp_path, edges_text):
    binary = tmp_path / 'matrix.vvp'
    subprocess.run(['iverilog', '-g2012', '-o', str(binary), '-s', 'droop_matrix_tb']
                   + list(records.MATRIX_SOURCES), check=True)
    edges = tmp_path / 'edges.txt'
    edges.write_text(edges_text)
    return subprocess.run(['vvp', '-n', str(binary), f'+rom_edges={edges}'], capture_output=True,
                          text=True, timeout=60)


def test_droop_matrix_refuses_a_missing_or_garbled_edge(tmp_path):
    names = [name for name, net, level in model.READ_EDGES]
    full = ''.join(f'{name} {0.1 * n:.4f}\n' for n, name in enumerate(names))
    result = matrix_run(tmp_path, full.replace('y_off', 'y_late'))
    assert 'unknown edge y_late' in result.stdout + result.stderr
    result = matrix_run(tmp_path, full.replace('wl_on 0.7000\n', ''))
    assert 'gives no wl_on' in result.stdout + result.stderr
    result = matrix_run(tmp_path, full.replace('pre_off 0.1000', 'pre_off x'))
    assert 'unreadable line' in result.stdout + result.stderr


# -----------------------------------------------------------------------------
# Droop matrix records
# -----------------------------------------------------------------------------

def matrix_text(skip=None, extra=''):
    lines = []
    for clamps in (1, 0):
        for victims in range(66):
            for aggressors in range(67):
                if (clamps, victims, aggressors) != skip:
                    lines.append(f'droop {clamps} {victims} {aggressors} {aggressors * (1 + 9 * (1 - clamps)) / 10:.3f}')
    return '\n'.join(lines) + extra + '\ndone\n'


def test_matrix_parses_every_point_and_finds_the_worst():
    droops = records.parse_matrix(matrix_text())
    assert droops[(0, 5, 66)] == pytest.approx(66.0)
    assert records.worst(droops, 1) == (pytest.approx(6.6), 0, 66)
    assert records.worst(droops, 0)[0] == pytest.approx(66.0)


def test_matrix_refuses_a_missing_point_a_garbled_line_or_no_end():
    with pytest.raises(records.RecordError):
        records.parse_matrix(matrix_text(skip=(1, 3, 4)))
    with pytest.raises(records.RecordError):
        records.parse_matrix(matrix_text(extra='\ndroop 1 2 x'))
    with pytest.raises(records.RecordError):
        records.parse_matrix(matrix_text().replace('done', ''))
