# =============================================================================
# test_model.py  Parameter extraction and parsing of the model bench
# =============================================================================

import math

import pytest

from rom import gen
from benches import model, records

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
    # 60/50 = 1 + lambda (1.2 - 0.72)
    assert params['cell_lambda'] == pytest.approx(0.2 / 0.48)
    # the square law's slope at zero is 2 I / Vdsat
    i_zero = 60e-6 * (1 - 0.2 / 0.48 * VDD)
    assert params['cell_vdsat'] == pytest.approx(2 * i_zero / (9e-6 / 0.05))
    assert params['r_mux'] == pytest.approx(0.05 / 20e-6)
    assert params['g_pre'] == pytest.approx(25e-6 / 0.05)
    assert params['vref_ratio0'] == pytest.approx(0.625)
    assert params['vref_step'] == pytest.approx(0.21 / 7 / VDD)
    assert params['c_cell0'] == pytest.approx(0.2e-15)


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


def test_read_events_keep_the_control_order():
    changes = model.events()
    assert changes == sorted(changes)
    times = lambda net, level: [at for at, name, value in changes if (name, value) == (net, level)]
    for n, (row, select) in enumerate((model.SETTING, (model.ROW, model.SELECT))):
        rise = times('CLK', 1)[n]
        fall = times('CLK', 0)[n]
        assert rise == pytest.approx(model.FIRST + n * model.PERIOD)
        assert rise < times('PRE_B', 1)[n] < times(f'WLB{row}', 0)[0] < fall < times(f'WLB{row}', 1)[0]
        assert times(f'Y{select}', 1)[0] == times(f'WLB{row}', 0)[0]
    # k = 0 and k = 2 select the even parity, so the odd lines are clamped
    assert len(times('CLMP_B_O', 0)) == 2 and not times('CLMP_B_E', 0)


def test_model_levels_take_the_last_sense():
    fields = lambda level: ' '.join(['1.2'] * gen.COLS + [f'{level}'] * gen.BITS)
    log = f'se 1.0 {fields(0.1)}\nse 9.0 {fields(1.1)}\ndone 12\n'
    se, bl, dl = model.model_levels(log)
    assert se == pytest.approx(9e-9)
    assert dl[0] == pytest.approx(1.1)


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
