# =============================================================================
# latchup.py  N+ Activ farther than LU.b from a substrate tie
# =============================================================================
#
# The kit's LU.b deck passes a whole N+ Activ shape once any part of it comes
# within 20 um of a tie, so a long stack can hold a far part that it does not
# flag. This check looks at every part instead.

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
LU_B = 20000                  # nm, LU.b


def far_parts(layout, cell, reach=LU_B):
    """Boxes of N+ Activ outside NWell that lie farther than reach from a tie."""
    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    pwell_activ = region(ACTIV) - region(NWELL)
    psd = region(PSD)
    n_activ = pwell_activ - psd
    ties = (pwell_activ & psd) - region(GATPOLY)
    # Mode 1 cuts the 90 degree corners, so the grown ties stay inside the
    # true distance and the check errs toward flagging; the default mode 2
    # keeps square corners that reach 1.41 times as far on the diagonal.
    far = n_activ - ties.sized(reach, reach, 1)
    return [part.bbox() for part in far.each()]
