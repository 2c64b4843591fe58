# =============================================================================
# test_wires.py  Capacitance parsing and comparison of the wires bench
# =============================================================================

import math

import pytest

from benches import spice, wires

OMEGA = 2.0 * math.pi * wires.AC_HZ


def ac_log(extracted, devices):
    """ngspice print lines of the wires deck for two capacitance matrices (fF)."""
    lines = []
    for instance, values in (('e', extracted), ('d', devices)):
        for driven, row in enumerate(values):
            for line, femto in enumerate(row):
                current = OMEGA * femto * 1e-15 * (-1 if line == driven else 1)
                lines.append(f'i{instance}_{driven}_{line} = {current:.9e}')
    return '\n'.join(lines) + '\n'


EXTRACTED = [[12.0, 7.0, 0.3], [7.0, 16.0, 7.5], [0.3, 7.5, 11.0]]
DEVICES = [[2.0, 0.0, 0.0], [0.0, 2.5, 0.0], [0.0, 0.0, 2.0]]


# -----------------------------------------------------------------------------
# Matrices and wire parts
# -----------------------------------------------------------------------------

def test_matrix_reads_totals_and_couplings():
    log = ac_log(EXTRACTED, DEVICES)
    assert wires.matrix(log, 'E', 3) == [[pytest.approx(v) for v in row] for row in EXTRACTED]
    assert wires.matrix(log, 'D', 3)[1][1] == pytest.approx(2.5)


def test_matrix_fails_on_a_missing_print():
    log = ac_log(EXTRACTED, DEVICES).replace('ie_2_1 =', 'ie_2_x =')
    with pytest.raises(spice.BenchError):
        wires.matrix(log, 'E', 3)


def test_wire_parts_known_answer():
    parts = wires.wire_parts(EXTRACTED, DEVICES)
    assert parts['ground'] == pytest.approx([12.0 - 7.3 - 2.0, 16.0 - 14.5 - 2.5, 11.0 - 7.8 - 2.0])
    assert parts['neighbour'] == pytest.approx([7.0, 7.5])
    assert parts['next'] == pytest.approx([0.3])


def test_wire_parts_average_both_directions():
    skewed = [row[:] for row in EXTRACTED]
    skewed[0][1], skewed[1][0] = 6.8, 7.2
    assert wires.wire_parts(skewed, DEVICES)['neighbour'][0] == pytest.approx(7.0)


def test_wire_parts_refuse_unequal_matrices():
    with pytest.raises(spice.BenchError):
        wires.wire_parts(EXTRACTED, DEVICES[:2])


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def test_errors_known_answer():
    rows = wires.errors({'ground': [10.4, 2.5], 'neighbour': [7.2], 'next': [0.22]},
                        {'ground': [10.0, 2.5], 'neighbour': [7.5], 'next': [0.2]})
    assert [(part, index) for part, index, *rest in rows] == [('ground', 0), ('ground', 1),
                                                              ('neighbour', 0), ('next', 0)]
    assert [row[4] for row in rows] == pytest.approx([4.0, 0.0, -4.0, 10.0])


@pytest.mark.parametrize('over, under', [(1.04, 0.93), (1.07, 0.97)])
def test_worst_is_the_largest_either_way_and_in_either_order(over, under):
    measured = {'ground': [10.0, 2.0], 'neighbour': [7.5], 'next': [0.2]}
    model = {'ground': [10.0 * over, 2.0 * under], 'neighbour': [7.5], 'next': [0.2]}
    expected = max(abs(over - 1), abs(under - 1)) * 100
    assert abs(wires.worst(wires.errors(model, measured))[4]) == pytest.approx(expected)
    swapped = {'ground': model['ground'][::-1], 'neighbour': [7.5], 'next': [0.2]}
    rows = wires.errors(swapped, {'ground': measured['ground'][::-1], 'neighbour': [7.5], 'next': [0.2]})
    assert abs(wires.worst(rows)[4]) == pytest.approx(expected)
    assert abs(wires.worst(rows[::-1])[4]) == pytest.approx(expected)


@pytest.mark.parametrize('model, measured', [
    ({'ground': [1.0], 'neighbour': [], 'next': []}, {'ground': [1.0, 2.0], 'neighbour': [], 'next': []}),
    ({'ground': [1.0], 'neighbour': [], 'next': []}, {'ground': [0.0], 'neighbour': [], 'next': []}),
    ({'ground': [1.0], 'neighbour': [], 'next': []}, {'ground': [-2.0], 'neighbour': [], 'next': []}),
    ({'ground': [float('nan')], 'neighbour': [], 'next': []}, {'ground': [1.0], 'neighbour': [], 'next': []}),
    ({'ground': [1.0], 'neighbour': []}, {'ground': [1.0], 'neighbour': [], 'next': []}),
    ({'ground': [], 'neighbour': [], 'next': []}, {'ground': [], 'neighbour': [], 'next': []}),
])
def test_garbled_loads_fail(model, measured):
    with pytest.raises(spice.BenchError):
        wires.worst(wires.errors(model, measured))


def test_deck_drives_every_line_once_on_both_tiles():
    deck = wires.deck_lines(1.2)
    assert sum(1 for line in deck if line.startswith('ac lin')) == 8
    assert sum(1 for line in deck if line.endswith('[acmag] = 1')) == 16
    assert sum(1 for line in deck if line.startswith('print ')) == 2 * 8 * 8
    assert [line.split()[-1] for line in deck if line.startswith('X')] == ['rom_tile16x8', wires.DEVICES]
