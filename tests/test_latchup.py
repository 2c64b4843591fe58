# =============================================================================
# test_latchup.py  Part-wise LU.b check of layout/latchup.py
# =============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'layout'))
from latchup import ACTIV, NWELL, PSD, far_parts  # noqa: E402


def drawing(n_activ, ties=(), wells=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell('top')
    for layer, boxes in ((ACTIV, list(n_activ) + list(ties)), (PSD, ties), (NWELL, wells)):
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    return layout, cell


TIE = (0, 0, 1000, 300)


def test_a_stack_reaching_past_the_limit_is_flagged_for_its_far_part_only():
    # one N+ shape from 5 um to 30 um above the tie: the kit's deck passes it
    layout, cell = drawing([(0, 5300, 1000, 30300)], [TIE])
    far = far_parts(layout, cell)
    assert len(far) == 1
    assert 20300 <= far[0].bottom <= 20400 and far[0].top == 30300


def test_a_stack_within_the_limit_passes():
    layout, cell = drawing([(0, 5300, 1000, 19300)], [TIE])
    assert far_parts(layout, cell) == []


def test_n_activ_without_a_tie_or_with_an_nwell_tie_only_is_flagged():
    layout, cell = drawing([(0, 1000, 1000, 2000)])
    assert len(far_parts(layout, cell)) == 1
    layout, cell = drawing([(0, 1000, 1000, 2000)], [TIE], wells=[(-500, -500, 1500, 800)])
    assert len(far_parts(layout, cell)) == 1


def test_n_activ_inside_nwell_is_not_judged():
    layout, cell = drawing([(0, 30000, 1000, 31000)], [TIE], wells=[(-500, 29000, 1500, 32000)])
    assert far_parts(layout, cell) == []


def test_distance_is_judged_on_the_diagonal_too():
    # 17 um across and 17 um up from the tie's corner is 24 um away
    layout, cell = drawing([(18000, 17300, 19000, 18300)], [TIE])
    assert len(far_parts(layout, cell)) == 1
    layout, cell = drawing([(13000, 12300, 14000, 13300)], [TIE])
    assert far_parts(layout, cell) == []
