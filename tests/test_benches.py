# =============================================================================
# test_benches.py  Measurement code of the command benches
# =============================================================================

import pytest

from rom import gen
from benches import spice, whole


def test_judge_counts_clean_levels_only():
    cells = gen.cell_map([0xA5A5] * 256)
    values = {}
    for read, (test, address) in enumerate(whole.READS):
        word = whole.expected(cells, test, address)
        for bit in range(16):
            values[f'q{bit}_r{read}'] = 1.2 if (word >> bit) & 1 else 0.0
    assert whole.judge(values, cells, 1.2) == 160
    values['q0_r0'] = 0.6                      # mid-rail is no bit
    values['q1_r0'] = 1.2 - values['q1_r0']    # inverted bit
    assert whole.judge(values, cells, 1.2) == 158


def test_expected_test_row_words():
    cells = gen.cell_map([0] * 256)
    assert whole.expected(cells, 1, 0x00) == 0xFFFF
    assert whole.expected(cells, 1, 0x01) == 0x0000
    assert whole.expected(cells, 1, 0x05) == 0xFFFF


def test_measures_parse_and_missing_fails():
    log = 'q0_r0               =  1.19800e+00\nq1_r0 = -2.5e-03\n'
    assert spice.measures(log, ['q0_r0', 'q1_r0']) == {'q0_r0': 1.198, 'q1_r0': -2.5e-3}
    with pytest.raises(spice.BenchError):
        spice.measures(log, ['q0_r0', 'q2_r0'])
    with pytest.raises(spice.BenchError):
        spice.measures('', ['q0_r0'])


def test_logic_points_edges_in_order():
    points = spice.logic_points([0, 1, 1, 0], [0, 1e-9, 2e-9, 3e-9], 1.2)
    assert points == [(0, 0), (1e-9, 0), (1e-9 + 50e-12, 1.2), (3e-9, 1.2), (3e-9 + 50e-12, 0)]


def test_setting_refuses_a_missing_environment():
    with pytest.raises(spice.BenchError):
        spice.Setting({})
