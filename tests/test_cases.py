# =============================================================================
# test_cases.py  Code files of tests/cases against their generator
# =============================================================================

import importlib.util
import os

import pytest

from rom import gen

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cases')


def generator():
    spec = importlib.util.spec_from_file_location('make_cases', os.path.join(CASES, 'make_cases.py'))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope='module')
def trim_cells():
    return gen.cell_map(gen.read_code(os.path.join(CASES, 'trimcases.hex')))


def test_trim_code_is_the_generator_output():
    cases = generator()
    words = gen.read_code(os.path.join(CASES, 'trimcases.hex'))
    assert words == cases.words_of(cases.trim_case_cells())


# -----------------------------------------------------------------------------
# Trim bench reads, every bit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize('bit', range(gen.BITS))
def test_trim_line_loads(trim_cells, bit):
    zeros = gen.zero_cells(trim_cells)
    assert [int(zeros[gen.column(bit, k)]) for k in range(gen.MUX)] == [64, 1, 65, 66]


@pytest.mark.parametrize('bit', range(gen.BITS))
def test_trim_zero_read_keeps_its_neighbours_at_their_clamps(trim_cells, bit):
    row, col = 6, gen.column(bit, 3)
    assert trim_cells[row, col] == 0
    # clamped neighbours and next-but-one lines, inside the array
    for other in (col - 2, col - 1, col + 1, col + 2):
        if 0 <= other < gen.COLS:
            assert trim_cells[row, other] == 1
    # clamped neighbours hold 0-cells on every other array row
    for other in (col - 1, col + 1):
        if other < gen.COLS:
            assert sum(trim_cells[r, other] for r in range(gen.ROWS) if r != row) == 0


@pytest.mark.parametrize('bit', range(gen.BITS))
def test_trim_one_reads_sit_among_discharging_lines(trim_cells, bit):
    for row, select in ((gen.ROWS, 0), (gen.ROWS + 1, 1)):
        col = gen.column(bit, select)
        assert trim_cells[row, col] == 1
        for other in (col - 2, col - 1, col + 1, col + 2):
            if 0 <= other < gen.COLS:
                assert trim_cells[row, other] == 0


def test_trim_words(trim_cells):
    assert gen.expected_word(trim_cells, 6, 3) == 0x0000
    assert gen.expected_word(trim_cells, 7, 3) == 0x0000
    assert gen.expected_word(trim_cells, gen.ROWS, 0) == 0xFFFF
    assert gen.expected_word(trim_cells, gen.ROWS + 1, 1) == 0xFFFF
