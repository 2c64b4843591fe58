# =============================================================================
# tile.py  Draws rom_tile16x8 from its Via2 placement
# =============================================================================
#
# klayout -zz -r layout/tile.py -rd placement_path=build/gen/tile_via2.csv \
#         -rd gds_path=build/gds/rom_tile16x8.gds [-rd png_path=doc/rom_tile16x8.png]
#
# The placement sets the row count. A taller placement draws a taller variant,
# which only the wire-load fit of rom_gen uses.

import csv

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers and pitches (nm)
# -----------------------------------------------------------------------------

ACTIV,  GATPOLY, CONT,   PSD,  NWELL  = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1,    METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
BOUNDARY = (189, 0)

COLUMNS      = 8
COLUMN_PITCH = 510          # drain Activ 300 + Act.b 210
ROW_PITCH    = 895          # see the bit-cell note
PERIOD       = 2 * ROW_PITCH
STACK_PITCH  = 510          # contact 160 + 2 x 110 + gate 130
BL_WIDTH     = 240          # leaves 270 of Metal3 on both sides

# -----------------------------------------------------------------------------
# Floor plan, bottom up
# -----------------------------------------------------------------------------

X0           = 1000                              # centre of column 0
TIE_BOTTOM_Y = 600
NMOS_Y       = TIE_BOTTOM_Y + 510
PMOS_Y       = NMOS_Y + 5 * STACK_PITCH + 1020   # NWell 0.31 from both Activs
CLAMP_Y      = PMOS_Y + 8 * STACK_PITCH
CLAMP_TOP    = CLAMP_Y + 12 * STACK_PITCH
WELL_TIE_Y   = CLAMP_TOP + 510
Y_ARRAY      = WELL_TIE_Y + 610                  # NWell 0.31 from the first drain


def column_x(column):
    return X0 + column * COLUMN_PITCH


LAST_X   = column_x(COLUMNS - 1)
VSS_RAIL = (LAST_X + 400, LAST_X + 700)
VDD_RAIL = (LAST_X + 950, LAST_X + 1250)
SHIELD_X = (column_x(-1), column_x(COLUMNS))

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell('rom_tile16x8')


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(
        db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def contact(x, y):
    box(CONT, x - 80, y - 80, x + 80, y + 80)


def via1(x, y):
    box(VIA1, x - 95, y - 95, x + 95, y + 95)


def via2(x, y):
    box(VIA2, x - 95, y - 95, x + 95, y + 95)


def label(layer, x1, y1, x2, y2, name):
    """Pin shape and text: Magic reads datatype 2, the kit's KLayout LVS 25."""
    pin = (layer[0], 2)
    box(pin, x1, y1, x2, y2)
    text = db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
    for datatype in (2, 25):
        top.shapes(layout.layer(layer[0], datatype)).insert(text)


def via_stack(x, y, m2_wide=290, m2_tall=500):
    """Metal1 to Metal3 at one point (Metal2 sized for M2.d)."""
    via1(x, y)
    via2(x, y)
    box(METAL2, x - m2_wide // 2, y - m2_tall // 2, x + m2_wide // 2, y + m2_tall // 2)


def poly_pin(x_left, y, name):
    """Poly pad with one contact and a Metal1 pin at the left margin."""
    box(GATPOLY, x_left, y - 150, x_left + 300, y + 150)
    contact(x_left + 150, y)
    box(METAL1, x_left - 10, y - 155, x_left + 310, y + 155)
    label(METAL1, x_left, y - 80, x_left + 300, y + 80, name)


def contacts_across(x_mid, width, y):
    """One contact where the Activ is narrow, two where it allows."""
    if width >= 640:
        contact(x_mid - 170, y)
        contact(x_mid + 170, y)
    else:
        contact(x_mid, y)


def rail_row(y, rail, x_left):
    """Metal1 row from x_left to a Metal2 rail, with its Via1."""
    x_via = (rail[0] + rail[1]) // 2
    box(METAL1, x_left, y - 105, rail[1], y + 105)
    via1(x_via, y)


# -----------------------------------------------------------------------------
# Bit cells
# -----------------------------------------------------------------------------
# Each period holds rows 2k (below) and 2k+1 (above) around one source strip.
# The Activ is a dogbone (W 0.15 at the gate, 0.30 at the contacts), so every
# contact sits 0.14 from the gate to keep the widened Activ 0.07 off the
# field poly (Gat.d). That costs 0.06 of row pitch over a straight 0.30 Activ.

placement = {}
with open(placement_path) as handle:       # noqa: F821 (set by klayout -rd)
    for record in csv.DictReader(handle):
        placement[int(record['row']), int(record['column'])] = int(record['via'])
ROWS = max(row for row, column in placement) + 1
if ROWS % 2 or len(placement) != ROWS * COLUMNS:
    raise ValueError(f'{placement_path}: {len(placement)} sites do not fill an even number of rows')  # noqa: F821

for period in range(ROWS // 2):
    source_y = Y_ARRAY + period * PERIOD + ROW_PITCH

    box(ACTIV, column_x(0) - 150, source_y - 150, LAST_X + 150, source_y + 150)
    rail_row(source_y, VSS_RAIL, column_x(0) - 130)

    for side, row in ((-1, 2 * period), (1, 2 * period + 1)):
        gate_y = source_y + side * 320
        drain_y = source_y + side * 640

        box(GATPOLY, column_x(0) - 650, gate_y - 100, LAST_X + 260, gate_y + 100)  # L 0.20
        poly_pin(column_x(0) - 650, gate_y, f'WL{row}')

        for column in range(COLUMNS):
            x = column_x(column)
            contact(x, source_y)
            box(ACTIV, x - 75, source_y, x + 75, drain_y)                         # W 0.15
            box(ACTIV, x - 150, drain_y - 150, x + 150, drain_y + 150)
            contact(x, drain_y)
            box(METAL1, x - 155, drain_y - 150, x + 155, drain_y + 150)
            via1(x, drain_y)
            # island 0.22 x 0.68 for M2.d, Via2 site over the drain contact
            island_far, island_near = drain_y + side * 145, source_y + side * 105
            box(METAL2, x - 110, island_near, x + 110, island_far)
            if placement[row, column]:
                via2(x, drain_y)

ARRAY_TOP = Y_ARRAY + ROWS // 2 * PERIOD

# -----------------------------------------------------------------------------
# Substrate ties
# -----------------------------------------------------------------------------


def substrate_tie(y, x_left):
    box(ACTIV, column_x(0) - 300, y - 150, LAST_X + 300, y + 150)
    box(PSD, column_x(0) - 330, y - 180, LAST_X + 330, y + 180)
    for column in range(COLUMNS):
        contact(column_x(column), y)
    rail_row(y, VSS_RAIL, x_left)


TOP_TIE_Y = ARRAY_TOP - 105 + 360      # pSD 0.18 from the last drain
substrate_tie(TOP_TIE_Y, SHIELD_X[0] - 145)
substrate_tie(TIE_BOTTOM_Y, column_x(0) - 380)

# -----------------------------------------------------------------------------
# Transistor stacks
# -----------------------------------------------------------------------------
# A stack is a column of contact rows on STACK_PITCH, listed bottom up, with
# a gate of given width and signal between two rows or None for a break.
# Where the width steps, the wider Activ runs 0.04 past the row centre, which
# keeps 0.23 beyond its own gate (Act.c) and 0.15 off the narrower gate.


def draw_stack(x_mid, y_bottom, rows, gates):
    """Activ and contacts of one stack; returns the contact-row centres."""
    ys = [y_bottom + i * STACK_PITCH for i in range(len(rows))]
    for i, y in enumerate(ys):
        widths = [gates[j][0] for j in (i - 1, i) if 0 <= j < len(gates) and gates[j]]
        row_width = min(widths)
        box(ACTIV, x_mid - row_width // 2, y - 150, x_mid + row_width // 2, y + 150)
        contacts_across(x_mid, row_width, y)
    for j, gate in enumerate(gates):
        if gate:
            box(ACTIV, x_mid - gate[0] // 2, ys[j] - 40, x_mid + gate[0] // 2, ys[j + 1] + 40)
    return ys


def gate_lines(y_bottom, gates, x_right):
    """Horizontal gate poly across the tile for every gate of a stack."""
    lines = []
    for j, gate in enumerate(gates):
        if gate:
            y = y_bottom + j * STACK_PITCH + STACK_PITCH // 2
            box(GATPOLY, column_x(0) - 450, y - 65, x_right, y + 65)
            lines.append((y, gate[1]))
    return lines


# -----------------------------------------------------------------------------
# Column mux (two per tile)
# -----------------------------------------------------------------------------
# Each mux stacks its NMOS, then its PMOS and the DL precharge, between the
# middle two of its four bit lines. DL leaves on a Metal1 spine to the right,
# so the outer bit lines reach the stack on Metal2.

NMOS_ROWS  = ['BL3', 'DL', 'BL2', 'BL1', 'DL', 'BL0']
NMOS_GATES = [(600, 'Y3'), (600, 'Y2'), None, (600, 'Y1'), (600, 'Y0')]       # 0.6/0.13
PMOS_ROWS  = ['DL', 'BL3', 'BL2', 'DL', 'BL1', 'BL0', 'DL', 'VDD']
PMOS_GATES = [(800, 'YB3'), None, (800, 'YB2'), (800, 'YB1'), None, (800, 'YB0'),  # 0.8/0.13
              (1000, 'PRE_B')]                                                   # 1/0.13

mux_gates = []
for mux in range(2):
    left = column_x(4 * mux) - COLUMN_PITCH // 2
    x_mid = left + 1020
    spine = (left + 1800, left + 2000)
    tracks = {f'BL{k}': column_x(4 * mux + k) for k in range(4)}
    dl_rows = []

    for rows, gates, y_bottom in ((NMOS_ROWS, NMOS_GATES, NMOS_Y),
                                  (PMOS_ROWS, PMOS_GATES, PMOS_Y)):
        ys = draw_stack(x_mid, y_bottom, rows, gates)
        for name, y in zip(rows, ys):
            if name == 'VDD':
                rail_row(y, VDD_RAIL, column_x(0) - 200)
            elif name == 'DL':
                box(METAL1, x_mid - 400, y - 105, spine[1], y + 105)
                dl_rows.append(y)
            else:
                box(METAL1, x_mid - 400, y - 105, x_mid + 400, y + 105)
                track = tracks[name]
                if abs(track - x_mid) < 400:
                    via_stack(track, y, m2_wide=740, m2_tall=200)
                else:
                    under = x_mid + (220 if track > x_mid else -220)
                    via1(under, y)
                    via2(track, y)
                    box(METAL2, min(track, under) - 145, y - 100, max(track, under) + 145, y + 100)
        if mux == 0:
            mux_gates += gate_lines(y_bottom, gates, LAST_X + 350)

    box(METAL1, spine[0], min(dl_rows) - 105, spine[1], max(dl_rows) + 105)
    label(METAL1, spine[0], min(dl_rows), spine[1], max(dl_rows), f'DL{mux}')

for y, name in mux_gates:
    poly_pin(column_x(0) - 750, y, name)

# -----------------------------------------------------------------------------
# Precharge and clamp (one stack per column pair)
# -----------------------------------------------------------------------------
# Clamp W 3.2 as four 0.8 fingers and precharge W 1.0 as two 0.5 fingers, so
# every stack fits the 1.02 of two columns with Act.b to the next.

CLAMP_ROWS  = ['VDD', 'ODD', 'VDD', 'ODD', 'VDD', 'EVEN', 'VDD', 'EVEN', 'VDD',
               'ODD', 'VDD', 'EVEN', 'VDD']
CLAMP_GATES = ([(800, 'CLMP_B_O')] * 4         # 3.2/0.13 on odd lines
               + [(800, 'CLMP_B_E')] * 4       # 3.2/0.13 on even lines
               + [(500, 'PRE_B')] * 4)         # 1/0.13 on each line

for pair in range(COLUMNS // 2):
    x_mid = column_x(2 * pair) + COLUMN_PITCH // 2
    ys = draw_stack(x_mid, CLAMP_Y, CLAMP_ROWS, CLAMP_GATES)
    for name, y in zip(CLAMP_ROWS, ys):
        if name == 'VDD':
            if pair == 0:
                rail_row(y, VDD_RAIL, column_x(0) - 200)
        else:
            box(METAL1, x_mid - 400, y - 105, x_mid + 400, y + 105)
            via_stack(column_x(2 * pair + (name == 'ODD')), y)

clamp_gates = gate_lines(CLAMP_Y, CLAMP_GATES, LAST_X + 350)
for signal in ('CLMP_B_O', 'CLMP_B_E', 'PRE_B'):
    ys = [y for y, name in clamp_gates if name == signal]
    box(GATPOLY, column_x(0) - 450, min(ys) - 65, column_x(0) - 250, max(ys) + 65)
    middle = (min(ys) + max(ys)) // 2
    if signal == 'PRE_B':
        clamp_pre_b = middle
        box(GATPOLY, column_x(0) - 750, middle - 150, column_x(0) - 450, middle + 150)
        contact(column_x(0) - 600, middle)
        box(METAL1, column_x(0) - 760, middle - 155, column_x(0) - 440, middle + 155)
    else:
        poly_pin(column_x(0) - 750, middle, signal)

# The clamp PRE_B carries no text of its own: a second label would split the
# port, so it joins the DL precharge gate on a Metal2 strap.
mux_pre_b = [y for y, name in mux_gates if name == 'PRE_B'][0]
box(METAL2, column_x(0) - 700, mux_pre_b - 150, column_x(0) - 500, clamp_pre_b + 150)
via1(column_x(0) - 600, mux_pre_b)
via1(column_x(0) - 600, clamp_pre_b)

# -----------------------------------------------------------------------------
# NWell, pSD and well tie
# -----------------------------------------------------------------------------

box(ACTIV, column_x(0) - 300, WELL_TIE_Y - 150, LAST_X + 300, WELL_TIE_Y + 150)
for column in range(COLUMNS):
    contact(column_x(column), WELL_TIE_Y)
rail_row(WELL_TIE_Y, VDD_RAIL, column_x(0) - 200)

box(PSD, column_x(0) - 450, PMOS_Y - 330, LAST_X + 500, CLAMP_TOP + 330)
box(NWELL, column_x(0) - 950, PMOS_Y - 460, LAST_X + 1400, WELL_TIE_Y + 400)

# -----------------------------------------------------------------------------
# Bit lines, shields and rails
# -----------------------------------------------------------------------------
# Every bit line runs the full height so each sees the same neighbours, and
# the two shields tie to VSS.

LINE_TOP = TOP_TIE_Y + 300
LINE_BOTTOM = NMOS_Y - 300
for column in range(COLUMNS):
    x = column_x(column)
    box(METAL3, x - BL_WIDTH // 2, LINE_BOTTOM, x + BL_WIDTH // 2, LINE_TOP)
    label(METAL3, x - BL_WIDTH // 2, LINE_TOP - 300, x + BL_WIDTH // 2, LINE_TOP, f'BL{column}')
for x in SHIELD_X:
    box(METAL3, x - BL_WIDTH // 2, LINE_BOTTOM, x + BL_WIDTH // 2, LINE_TOP)

via_stack(SHIELD_X[0], TOP_TIE_Y)
for y in (TOP_TIE_Y, Y_ARRAY, TIE_BOTTOM_Y + 400):
    via2(SHIELD_X[1], y)

box(METAL2, VSS_RAIL[0], TIE_BOTTOM_Y - 150, VSS_RAIL[1], TOP_TIE_Y + 150)
box(METAL2, VDD_RAIL[0], PMOS_Y + 7 * STACK_PITCH - 150, VDD_RAIL[1], WELL_TIE_Y + 150)
label(METAL2, VSS_RAIL[0], Y_ARRAY, VSS_RAIL[1], Y_ARRAY + 600, 'VSS')
label(METAL2, VDD_RAIL[0], CLAMP_Y, VDD_RAIL[1], CLAMP_Y + 600, 'VDD')

# -----------------------------------------------------------------------------
# Shield loads
# -----------------------------------------------------------------------------
# Most of the coupling between neighbours comes from the cells' pads and
# islands, so each shield carries VSS metal in their place to load BL0 and BL7
# like an inner line. On the right the VSS rail stands in for the islands and
# takes the cells' Metal1 pads. The WL pins leave no room for pads on the left,
# so the Metal2 strip there runs 0.21 from the BL0 islands, not 0.29, to make
# up for them.

for period in range(ROWS // 2):
    source_y = Y_ARRAY + period * PERIOD + ROW_PITCH
    for side in (-1, 1):
        drain_y = source_y + side * 640
        box(METAL1, SHIELD_X[1] - 155, drain_y - 150, SHIELD_X[1] + 155, drain_y + 150)
        via1(SHIELD_X[1], drain_y)
    via2(SHIELD_X[0], source_y)

box(METAL2, SHIELD_X[0] - 110, Y_ARRAY, SHIELD_X[0] + 190, TOP_TIE_Y)    # meets the tie stack

box(BOUNDARY, 0, 0, VDD_RAIL[1] + 300, LINE_TOP + 300)

layout.write(gds_path)                     # noqa: F821 (set by klayout -rd)

# -----------------------------------------------------------------------------
# Picture
# -----------------------------------------------------------------------------

if 'png_path' in globals():
    import os
    import sys

    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from picture import save_png

    save_png(layout, top, png_path, 40)  # noqa: F821
