# =============================================================================
# sense.py  Draws rom_sense, one StrongARM sense amplifier in a 2.04 um column
# =============================================================================
#
# klayout -zz -r layout/sense.py -rd gds_path=build/gds/rom_sense.gds \
#         [-rd png_path=doc/rom_sense.png] [-rd variant=b]
#
# One column of horizontal-gate stacks, four bit-line columns (2.04 um) wide,
# bottom to top: output NMOS, then in one NWell the output PMOS, the latch
# PMOS and the resets, then the latch NMOS, the input pair M1/M2
# (AABBBBAAAABBBBAA), the tail, the charge-returning dummies MD1/MD2
# (CCDDDDCC) and the SED driver. The DL hold MIM is a 1.2 um strip over the
# input devices.
#
# XA and XB are kept short: their gates and most of their drains sit on the
# left (XA) and right (XB) poly spines, which run through the output PMOS and
# latch PMOS and again through the latch NMOS. Metal4 jumpers on P0 and P3
# join the spine pieces past the keepers and the resets. DP and DN
# run on the outer tracks P3 and P0 with TAIL on the middle of the column.
#
# Routing grid: Metal1 across each stack row, Metal2 and Metal4 upright on four
# tracks P0..P3, Metal3 across (jogs and the full-width VREF, SE, VDD and VSS
# straps, which join the next SA of the row). Other gates have a poly pad at
# the side, beside their own row or past the stack's end.
#
# TopMetal1 needs 1.64 um width and space, so neighbours in a 2.04 um row must
# put their TopMetal1 patches at different heights: variant b (-rd variant=b)
# has its MIM strip, patch and DL island 4.8 um higher than variant a (the
# default, which signoff judges); a row alternates a and b. LVS is the same.

import os
import sys

import klayout.db as db

VARIANT = globals().get('variant', 'a')

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
MIM, TOPVIA1, TOPMETAL1 = (36, 0), (125, 0), (126, 0)
BOUNDARY = (189, 0)
METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

# -----------------------------------------------------------------------------
# Column geometry (nm)
# -----------------------------------------------------------------------------

CELL_W = 2040                 # four bit-line columns of 0.51
XC = CELL_W // 2              # stack centre
P = (300, 770, 1270, 1740)    # upright tracks; 0.2 wide, 0.27 to 0.3 apart
PAD = (300, 1740)             # gate pad contacts, left and right
SPINE = ((90, 220), (1820, 1950))   # poly spines, 0.13 wide, 0.09 from the edge
ROW_HALF = 190                # contact half (80) + contact to gate (110)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell('rom_sense')
nets = {}                     # (metal level, net) -> Region, for the check below


def box(layer, x1, y1, x2, y2, net=None):
    b = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*layer)).insert(b)
    for level, metal in METALS.items():
        if metal == layer and net:
            nets.setdefault((level, net), db.Region()).insert(b)


def metal(level, x1, y1, x2, y2, net):
    box(METALS[level], x1, y1, x2, y2, net)


def contact(x, y):
    box(CONT, x - 80, y - 80, x + 80, y + 80)


def via(level, x, y):
    box(VIAS[level], x - 95, y - 95, x + 95, y + 95)


def island(level, x, y, net, tall=720):
    """Metal2..4 landing, 0.2 x 0.72, or 0.29 x 0.5 when tall=500."""
    half = 100 if tall >= 720 else 145
    metal(level, x - half, y - tall // 2, x + half, y + tall // 2, net)


def stack_via(x, y, net, lo, hi, tall=720):
    """Vias from metal lo to metal hi at one point, with landings between."""
    for level in range(lo, hi):
        via(level, x, y)
        if level + 1 < hi:
            island(level + 1, x, y, net, tall)


def track(level, x, y1, y2, net, width=200):
    """Upright wire on a track."""
    metal(level, x - width // 2, min(y1, y2), x + width // 2, max(y1, y2), net)


def strap(level, y, x1, x2, net, width=200):
    """Wire across."""
    metal(level, min(x1, x2), y - width // 2, max(x1, x2), y + width // 2, net)


def label(level, x1, y1, x2, y2, name):
    """Pin shape and text: Magic reads datatype 2, the kit's KLayout LVS 25."""
    layer = METALS[level] if level in METALS else level
    box((layer[0], 2), x1, y1, x2, y2)
    text = db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
    for datatype in (2, 25):
        top.shapes(layout.layer(layer[0], datatype)).insert(text)


# -----------------------------------------------------------------------------
# Stacks
# -----------------------------------------------------------------------------
# A stack is a column of contact rows, listed bottom up, with a gate between
# two rows. Row pitch = 0.38 + L. Where the width steps, the wider Activ runs
# 0.04 past the row centre, which keeps 0.23 beyond its own gate (Act.c).
#
# rows:  dict(net, via=[track x ...], ext='L'|'R'|'LR'|None, cx=(x1, x2),
#        m1=(x1, x2), tap='L'|'R'|None)
#        via lands the row on Metal2 there; ext runs its Metal1 to the side,
#        m1 at least over x1..x2;
#        tap contacts the spine on that side through a pad at the row.
# gates: dict(net, w, l, pad='L'|'R'|None, at='here'|'below'|'above',
#        spine='L'|'R'|None, via=True, dx=0)
#        a pad 'below' or 'above' sits one pitch past the stack's end row;
#        dx moves the finger off the stack's centre.

TAP = (260, CELL_W - 260)     # row taps on the spines, 0.18 off the far spine's gates


def stack(y0, rows, gates, xc=XC):
    # contact to gate 0.11, or 0.14 beside a gate narrower than a contact row,
    # whose row widens to 0.30 (dogbone) and must stay 0.07 off its poly
    gap = [ROW_HALF + (30 if g['w'] < 300 else 0) for g in gates]
    ys = [y0]
    for g, h in zip(gates, gap):
        ys.append(ys[-1] + 2 * h + g['l'])
    gys = [(ys[j] + ys[j + 1]) // 2 for j in range(len(gates))]
    cs = [xc + g.get('dx', 0) for g in gates]

    # Activ; a row between offset fingers keeps their common part
    for j, g in enumerate(gates):
        box(ACTIV, cs[j] - g['w'] // 2, ys[j] - 40, cs[j] + g['w'] // 2, ys[j + 1] + 40)
    edges = []
    for i, y in enumerate(ys):
        near = [j for j in (i - 1, i) if 0 <= j < len(gates)]
        a = max(cs[j] - gates[j]['w'] // 2 for j in near)
        b = min(cs[j] + gates[j]['w'] // 2 for j in near)
        if b - a < 300:
            a, b = (a + b) // 2 - 150, (a + b) // 2 + 150
        edges.append((a, b))
        box(ACTIV, a, y - 150, b, y + 150)

    # contacts and Metal1 of each row
    for i, (y, row, (a, b)) in enumerate(zip(ys, rows, edges)):
        lo, hi = a + 150, b - 150                          # contact centres
        for j in (i - 1, i):            # keep Metal1 0.18 off a pad beside the row
            if 0 <= j < len(gates) and gates[j].get('at', 'here') == 'here':
                if gates[j].get('pad') == 'L':
                    lo = max(lo, PAD[0] + 130 + 180 + 130)
                if gates[j].get('pad') == 'R':
                    hi = min(hi, PAD[1] - 130 - 180 - 130)
        if 'cx' in row:
            lo, hi = max(lo, row['cx'][0]), min(hi, row['cx'][1])
        n = max(1, (hi - lo) // 340 + 1)
        span = (n - 1) * 340
        xs = [(lo + hi) // 2 - span // 2 + k * 340 for k in range(n)]
        for x in xs:
            contact(x, y)
        x1, x2 = xs[0] - 130, xs[-1] + 130
        for xv in row.get('via', []):
            x1, x2 = min(x1, xv - 145), max(x2, xv + 145)
            via(1, xv, y)
        ext = row.get('ext') or ''
        if 'L' in ext:
            x1 = 150
        if 'R' in ext:
            x2 = CELL_W - 150
        if 'm1' in row:                 # Metal1 area at least 0.09 um2
            x1, x2 = min(x1, row['m1'][0]), max(x2, row['m1'][1])
        tap = row.get('tap')
        if tap:
            tx = TAP[0] if tap == 'L' else TAP[1]
            box(GATPOLY, tx - 150, y - 150, tx + 150, y + 150)
            contact(tx, y)
            x1, x2 = min(x1, tx - 130), max(x2, tx + 130)
        metal(1, x1, y - 105, x2, y + 105, row['net'])

    # gates
    for j, (gy, g) in enumerate(zip(gys, gates)):
        half = g['l'] // 2
        x1, x2 = cs[j] - g['w'] // 2 - 180, cs[j] + g['w'] // 2 + 180
        spine = g.get('spine')
        if spine == 'L':
            x1 = SPINE[0][0]
        if spine == 'R':
            x2 = SPINE[1][1]
        pad = g.get('pad')
        if pad:
            at = g.get('at', 'here')
            px = PAD[0] if pad == 'L' else PAD[1]
            py = {'here': gy, 'below': ys[0] - 510, 'above': ys[-1] + 510}[at]
            if pad == 'L':
                x1 = min(x1, px - 65)
            else:
                x2 = max(x2, px + 65)
            if at != 'here':
                # the dogleg runs 0.08 outside the pad track, 0.18 clear of
                # the endcaps of 0.75-wide gates beside it
                dx = px - 80 if pad == 'L' else px + 80
                box(GATPOLY, dx - 65, min(gy, py), dx + 65, max(gy, py))
                if pad == 'L':
                    x1 = min(x1, dx - 65)
                else:
                    x2 = max(x2, dx + 65)
            gate_pad(px, py, g['net'], g.get('via', True))
            g['pad_xy'] = (px, py)
        box(GATPOLY, x1, gy - half, x2, gy + half)
    return ys, gys


def gate_pad(px, py, net, with_via=True):
    box(GATPOLY, px - 150, py - 150, px + 150, py + 150)
    contact(px, py)
    metal(1, px - 130, py - 175, px + 130, py + 175, net)
    if with_via:
        via(1, px, py)


def spine(side, y1, y2):
    x1, x2 = SPINE[0] if side == 'L' else SPINE[1]
    box(GATPOLY, x1, min(y1, y2), x2, max(y1, y2))


def spine_contact(side, y, net, with_via=True):
    """Pad on a spine at height y, with Metal1 and Via1 at the pad track."""
    x1, x2 = SPINE[0] if side == 'L' else SPINE[1]
    px = PAD[0] if side == 'L' else PAD[1]
    box(GATPOLY, min(x1, px - 150), y - 150, max(x2, px + 150), y + 150)
    contact(px, y)
    metal(1, px - 130, y - 175, px + 130, y + 175, net)
    if with_via:
        via(1, px, y)
    return px


def tie(y, kind, net, x1=260, x2=CELL_W - 260, vias=()):
    """Substrate (kind 'p') or NWell (kind 'n') tie row with Metal1."""
    box(ACTIV, x1, y - 150, x2, y + 150)
    if kind == 'p':
        box(PSD, x1 - 30, y - 180, x2 + 30, y + 180)
    n = (x2 - x1 - 140 - 160) // 340 + 1
    span = (n - 1) * 340
    for k in range(n):
        contact((x1 + x2) // 2 - span // 2 + k * 340, y)
    metal(1, 150, y - 105, CELL_W - 150, y + 105, net)
    for xv in vias:
        via(1, xv, y)


supply_straps = []


def full_strap(y, net, width=300):
    """Metal3 across the whole cell, joined by the next SA of the row."""
    metal(3, 0, y - width // 2, CELL_W, y + width // 2, net)
    if net in ('VDD', 'VSS', 'SE'):
        supply_straps.append((y, net))


def se_tap(gate_y, y):
    """SE spine from a gate down to its contact at y, and on to an SE strap."""
    spine('L', gate_y - 65, y)
    spine_contact('L', y, 'SE')
    island(2, P[0], y, 'SE', tall=500)
    via(2, P[0], y)
    full_strap(y, 'SE')


# -----------------------------------------------------------------------------
# Metal check by net (shorts and spacing between nets), for the script's own use
# -----------------------------------------------------------------------------

SPACE = {1: 180, 2: 210, 3: 210, 4: 210, 5: 210}


def check_nets():
    problems = []
    keys = sorted(nets)
    for i, a in enumerate(keys):
        for b in keys[i + 1:]:
            if a[0] != b[0]:
                continue
            ra, rb = nets[a].merged(), nets[b].merged()
            if not (ra & rb).is_empty():
                problems.append(f'M{a[0]} short {a[1]}/{b[1]} at {(ra & rb).bbox()}')
            else:
                close = ra.separation_check(rb, SPACE[a[0]])
                if not close.is_empty():
                    problems.append(f'M{a[0]} space {a[1]}/{b[1]} at {close.bbox()}')
    return problems


# =============================================================================
# Floor plan, bottom up
# =============================================================================

spans = {}          # (level, track x, net) -> (y_min, y_max) of upright wires


def reach(level, x, net, *ys, seg=''):
    """Extend the upright wire (segment seg) of net on track x over ys."""
    key = (level, x, net, seg)
    lo, hi = spans.get(key, (min(ys), max(ys)))
    spans[key] = (min(lo, *ys), max(hi, *ys))


def jog(y, xa, xb, net, via_a=2, via_b=2):
    """Metal3 across from track xa to xb; via2 (down) or via3 (up) at each end."""
    strap(3, y, min(xa, xb) - 145, max(xa, xb) + 145, net)
    for x, v in ((xa, via_a), (xb, via_b)):
        via(v, x, y)
        if v == 3:
            reach(4, x, net, y)


def to_m4(x, y, net, toward=None, seg=''):
    """From Metal2 at (x, y) up to the Metal4 wire on the same track; the
    Metal3 landing lies across, 0.5 x 0.29, toward the cell's centre."""
    via(2, x, y)
    toward = toward or (1 if x < XC else -1)
    x1, x2 = (x - 100, x + 400) if toward > 0 else (x - 400, x + 100)
    metal(3, x1, y - 145, x2, y + 145, net)
    via(3, x, y)
    reach(4, x, net, y, seg=seg)


def pad_to(g, net, level=2):
    """Record a gate pad's Via1 on the Metal2 track above it."""
    x, y = g['pad_xy']
    reach(2, x, net, y)
    return x, y


def row_to(ys, i, x, net):
    reach(2, x, net, ys[i])


def spine_via(side, y, net, x):
    """Spine contact whose Metal1 runs across to Via1 and a Metal2 landing on track x."""
    px = spine_contact(side, y, net, with_via=False)
    metal(1, min(px - 130, x - 145), y - 105, max(px + 130, x + 145), y + 105, net)
    via(1, x, y)
    island(2, x, y, net, tall=500)


def step_m4(x, y, net):
    """From Metal2 on track x across Metal3 to a Metal4 jumper on the outer
    track of its side, 1.4 um from the other side's jumper."""
    outer = P[0] if x < XC else P[3]
    via(2, x, y)
    strap(3, y, min(x, outer) - 145, max(x, outer) + 145, net)
    via(3, outer, y)
    reach(4, outer, net, y, seg='up')


def vdd_tap(ys, i, x):
    """VDD row of a PMOS stack to the Metal3 VDD strap through track x."""
    island(2, x, ys[i], 'VDD')
    via(2, x, ys[i])
    full_strap(ys[i], 'VDD')


# -----------------------------------------------------------------------------
# Substrate tie and Q port at the bottom
# -----------------------------------------------------------------------------

Y_TIE0 = 350
tie(Y_TIE0, 'p', 'VSS', vias=(P[0],))
island(2, P[0], Y_TIE0, 'VSS', tall=500)
via(2, P[0], Y_TIE0)
full_strap(Y_TIE0, 'VSS')
reach(2, P[1], 'Q', 145)      # Q port at the bottom edge

# -----------------------------------------------------------------------------
# Output NMOS, bottom up: keepers, drivers, inverters
# -----------------------------------------------------------------------------
# Q and QB rows sit on P1 and P2 and rise on Metal4 past the inverters to the
# PMOS drivers. XAN and XBN run on Metal2 P1 and P2 from the NMOS inverter
# rows straight up to the PMOS inverter rows across the well edge.

# Keepers M20 (QB, pad below, right) and M22 (Q, pad above, left), L 0.2
g_kn = [dict(net='QB', w=150, l=200, pad='R', at='below'),
        dict(net='Q', w=150, l=200, pad='L', at='above')]
ys, _ = stack(1350,
              [dict(net='Q', via=[P[1]]),
               dict(net='VSS', ext='R', via=[P[3]]),
               dict(net='QB', via=[P[2]])], g_kn)
row_to(ys, 0, P[1], 'Q')
row_to(ys, 2, P[2], 'QB')
island(2, P[3], ys[1], 'VSS')
via(2, P[3], ys[1])
full_strap(ys[1], 'VSS')
gx, gy = g_kn[0]['pad_xy']
island(2, gx, gy, 'QB')
jog(gy, P[2], P[3], 'QB')
reach(2, P[2], 'QB', gy)
gx, gy = g_kn[1]['pad_xy']
island(2, gx, gy, 'Q')
jog(gy, P[0], P[1], 'Q')
reach(2, P[1], 'Q', gy)
Y_KN = ys

# Drivers M16 (XBN, spine right) and M18 (XAN, spine left), two 0.74
# fingers each, M16 outside; VSS rows to P0. Both spines end in contacts
# above the stack.
ys, gys = stack(Y_KN[2] + 1060,
                [dict(net='Q', via=[P[1]]), dict(net='VSS', ext='L', via=[P[0]]),
                 dict(net='QB', via=[P[2]]), dict(net='VSS', ext='L', via=[P[0]]),
                 dict(net='Q', via=[P[1]])],
                [dict(net='XBN', w=740, l=130, spine='R'),
                 dict(net='XAN', w=740, l=130, spine='L'),
                 dict(net='XAN', w=740, l=130, spine='L'),
                 dict(net='XBN', w=740, l=130, spine='R')])
reach(2, P[1], 'Q', ys[0], ys[4])
row_to(ys, 2, P[2], 'QB')
reach(2, P[0], 'VSS', ys[1], ys[3], seg='drv')
via(2, P[0], ys[1])
full_strap(ys[1], 'VSS')
y_xn = ys[4] + 510
spine('R', gys[0] - 65, y_xn)
spine('L', gys[1] - 65, y_xn)
spine_contact('R', y_xn, 'XBN')
spine_contact('L', y_xn, 'XAN')
island(2, P[3], y_xn, 'XBN', tall=500)
jog(y_xn, P[2], P[3], 'XBN')
island(2, P[0], y_xn, 'XAN', tall=500)
jog(y_xn, P[0], P[1], 'XAN')
reach(2, P[1], 'XAN', y_xn)
reach(2, P[2], 'XBN', y_xn)
jog(ys[4], P[1], P[2], 'Q', 2, 3)
jog(ys[2], P[1], P[2], 'QB', 3, 2)

# Inverters M12 (XA) and M14 (XB), pads above (left and right) under the
# spines of M11 and M13; the middle VSS row to P0
g_inv = [dict(net='XA', w=300, l=130, pad='L', at='above', via=False),
         dict(net='XB', w=300, l=130, pad='R', at='above', via=False)]
ys, _ = stack(y_xn + 1020,
              [dict(net='XAN', via=[P[1]]),
               dict(net='VSS', ext='L', via=[P[0]]),
               dict(net='XBN', via=[P[2]])], g_inv)
reach(2, P[1], 'XAN', ys[0])
reach(2, P[2], 'XBN', ys[2])
island(2, P[0], ys[1], 'VSS')
via(2, P[0], ys[1])
full_strap(ys[1], 'VSS')
Y_INV = ys
y_xa_n = g_inv[0]['pad_xy'][1]

# =============================================================================
# NWell: output PMOS, keepers, resets and latch PMOS
# =============================================================================
# The XA (left) and XB (right) spines run from the pads of M12 and M14 up
# through the inverters and the Q and QB drivers, and again from the latch
# PMOS through the latch NMOS. Metal4 jumpers on P0 and P3 join the two pieces
# past the keepers and the resets.

Y_NW_BOT = Y_INV[2] + 460

# Inverters M11 (XA) and M13 (XB), two 0.74 fingers each, M11 outside
ys, gys = stack(y_xa_n + 1020,
                [dict(net='XAN', via=[P[1]]), dict(net='VDD', ext='L', via=[P[0]]),
                 dict(net='XBN', via=[P[2]]), dict(net='VDD', ext='L', via=[P[0]]),
                 dict(net='XAN', via=[P[1]])],
                [dict(net='XA', w=740, l=130, spine='L'),
                 dict(net='XB', w=740, l=130, spine='R'),
                 dict(net='XB', w=740, l=130, spine='R'),
                 dict(net='XA', w=740, l=130, spine='L')])
Y_NP_BOT = ys[0]
reach(2, P[0], 'VDD', ys[1], ys[3], seg='invp')
via(2, P[0], ys[1])
full_strap(ys[1], 'VDD')
reach(2, P[1], 'XAN', ys[0], ys[4])
reach(2, P[2], 'XBN', ys[2])
Y_INVP = ys

# Q and QB drivers M15 (XA) and M17 (XB), three 0.68 fingers each in one
# stack; 0.68 leaves 0.18 to the far spine. Q and QB come down from Metal4.
ys, gys = stack(Y_INVP[4] + 600,
                [dict(net='Q', via=[P[1]]), dict(net='VDD', ext='L', via=[P[0]]),
                 dict(net='Q', via=[P[1]]), dict(net='VDD', ext='L', via=[P[0]]),
                 dict(net='QB', via=[P[2]]), dict(net='VDD', ext='R', via=[P[3]]),
                 dict(net='QB', via=[P[2]])],
                [dict(net='XA', w=680, l=130, spine='L') for _ in range(3)]
                + [dict(net='XB', w=680, l=130, spine='R') for _ in range(3)])
reach(2, P[1], 'Q', ys[0], ys[2], seg='p')
reach(2, P[2], 'QB', ys[4], ys[6], seg='p')
reach(2, P[0], 'VDD', ys[1], ys[3], seg='drvp')
vdd_tap(ys, 1, P[0])
vdd_tap(ys, 5, P[3])
jog(ys[0], P[1], P[2], 'Q', 2, 3)
jog(ys[4], P[1], P[2], 'QB', 3, 2)
y_xd = ys[6] + 510
spine('L', y_xa_n, y_xd)
spine('R', y_xa_n, y_xd)
spine_contact('L', y_xd, 'XA')
spine_contact('R', y_xd, 'XB')
for x, net in ((P[0], 'XA'), (P[3], 'XB')):
    island(2, x, y_xd, net, tall=500)
    to_m4(x, y_xd, net, seg='up')
Y_DP = ys

# Keepers M19 (QB) and M21 (Q), both pads above (right and left)
g_kp = [dict(net='QB', w=150, l=200, pad='R', at='above'),
        dict(net='Q', w=150, l=200, pad='L', at='above')]
ys, _ = stack(y_xd + 510,
              [dict(net='Q', via=[P[1]]),
               dict(net='VDD', ext='L', via=[P[0]]),
               dict(net='QB', via=[P[2]])], g_kp)
y_qq = ys[2] + 510
reach(2, P[1], 'Q', ys[0], y_qq, seg='p')
reach(2, P[2], 'QB', ys[2], y_qq, seg='p')
vdd_tap(ys, 1, P[0])
island(2, P[3], y_qq, 'QB', tall=500)
jog(y_qq, P[2], P[3], 'QB')
island(2, P[0], y_qq, 'Q', tall=500)
jog(y_qq, P[0], P[1], 'Q')
Y_KP = ys

# Resets M7 (XA) and M8 (XB), then M9 (DP) and M10 (DN), on one SE spine at
# the left. XA and XB step up to the jumpers.
ys, gys = stack(y_qq + 720,
                [dict(net='XA', via=[P[1]]),
                 dict(net='VDD', ext='L', via=[P[0]]),
                 dict(net='XB', via=[P[2]])],
                [dict(net='SE', w=500, l=130, spine='L'),
                 dict(net='SE', w=500, l=130, spine='L')])
vdd_tap(ys, 1, P[0])
island(2, P[1], ys[0], 'XA')
island(2, P[2], ys[2], 'XB')
step_m4(P[1], ys[0], 'XA')
step_m4(P[2], ys[2], 'XB')
Y_RX = ys
y_se = Y_RX[2] + 510
ys, gys2 = stack(Y_RX[2] + 1020,
                 [dict(net='DP', via=[P[3]]),
                  dict(net='VDD', via=[P[1]]),
                  dict(net='DN', via=[P[0]])],
                 [dict(net='SE', w=500, l=130, spine='L'),
                  dict(net='SE', w=500, l=130, spine='L')])
vdd_tap(ys, 1, P[1])
reach(2, P[3], 'DP', ys[0])
reach(2, P[0], 'DN', ys[0], ys[2])   # DN starts level with DP
spine('L', gys[0] - 65, gys2[1] + 65)
spine_via('L', y_se, 'SE', P[1])
via(2, P[1], y_se)
full_strap(y_se, 'SE')
Y_RD = ys

# Latch PMOS M5 (XB, 1.0 finger moved right) and M6 (XA, moved left): each
# finger keeps 0.21 from the spine of the other side. The XA and XB rows join
# their spines through contacts just outside the stack; the jumpers land on
# the XA one.
y_xl = Y_RD[2] + 600
g_lp = [dict(net='XB', w=1000, l=130, spine='R', dx=160),
        dict(net='XA', w=1000, l=130, spine='L', dx=-160)]
ys, gys = stack(y_xl + 500,
                [dict(net='XA', ext='L'),
                 dict(net='VDD', via=[P[2]]),
                 dict(net='XB', ext='R')], g_lp)
spine_via('L', y_xl, 'XA', P[1])
spine_via('R', y_xl, 'XB', P[2])
step_m4(P[1], y_xl, 'XA')
step_m4(P[2], y_xl, 'XB')
metal(1, PAD[0] - 130, y_xl, PAD[0] + 130, ys[0], 'XA')
spine_contact('R', ys[2] + 200, 'XB', with_via=False)
island(2, P[2], ys[1], 'VDD', tall=500)
via(2, P[2], ys[1])
full_strap(ys[1], 'VDD')
Y_LP = ys

# the N tap stays 0.07 clear of the spines, which cross it
Y_NTAP = Y_LP[2] + 660
tie(Y_NTAP, 'n', 'VDD', x1=400, x2=CELL_W - 400, vias=(P[1],))
island(2, P[1], Y_NTAP, 'VDD', tall=500)
via(2, P[1], Y_NTAP)
full_strap(Y_NTAP, 'VDD')
Y_NW_TOP = Y_NTAP + 150 + 310
box(NWELL, 0, Y_NW_BOT, CELL_W, Y_NW_TOP)
# pSD runs the full width: the offset latch PMOS fingers come within 0.07
# of the spines and need 0.30 of pSD around their gates
box(PSD, 0, Y_NP_BOT - 400, CELL_W, Y_LP[2] + 330)

# Substrate tie just above the well (NW.f 0.24). Without it the lower 2 um of
# the latch NMOS lie more than 20 um from the ties at the bottom and above the
# tail (LU.b). Like the N tap, it stays clear of the spines.
Y_PTAP = Y_NW_TOP + 240 + 150
tie(Y_PTAP, 'p', 'VSS', x1=400, x2=CELL_W - 400, vias=(P[2],))
island(2, P[2], Y_PTAP, 'VSS', tall=500)
via(2, P[2], Y_PTAP)
full_strap(Y_PTAP, 'VSS')

# -----------------------------------------------------------------------------
# Latch NMOS M4 (DN side, XA gates) and M3 (DP side, XB gates)
# -----------------------------------------------------------------------------
# Four 0.5/0.2 fingers each. The drain rows tap the spines directly, so XA
# and XB need no Metal2 here. DP runs on P3 and DN on P0, as far apart as the
# column allows, and each on the side away from the rows it alternates with,
# which keeps the Metal1 of DP and XA rows (DN and XB) from running side by
# side.

ys, gys = stack(Y_PTAP + 510,
                [dict(net='DN', via=[P[0]]), dict(net='XB', tap='R'),
                 dict(net='DN', via=[P[0]]), dict(net='XB', tap='R'),
                 dict(net='DN', via=[P[0]])],
                [dict(net='XA', w=500, l=200, spine='L') for _ in range(4)])
for i in (0, 2, 4):
    row_to(ys, i, P[0], 'DN')
Y_L4 = ys

ys, gys = stack(Y_L4[4] + 520,
                [dict(net='DP', via=[P[3]]), dict(net='XA', tap='L'),
                 dict(net='DP', via=[P[3]]), dict(net='XA', tap='L'),
                 dict(net='DP', via=[P[3]])],
                [dict(net='XB', w=500, l=200, spine='R') for _ in range(4)])
for i in (0, 2, 4):
    row_to(ys, i, P[3], 'DP')
y_lat = gys[3] + 100
spine('L', y_xl, y_lat)
spine('R', y_xl, y_lat)
Y_L3 = ys

# -----------------------------------------------------------------------------
# Input pair M1 (A, DL) and M2 (B, VREF): AABBBBAAAABBBBAA, 0.5/0.3 fingers,
# with a dummy finger at each end (gate and both sides on TAIL)
# -----------------------------------------------------------------------------
# DP rows reach P3, DN rows P0 and TAIL rows the middle track, which rises to
# the tail above. The VREF spine has its contact below the stack and goes up
# on Metal4 P2; the DL spine has its contact above.

X_TAIL = XC
y_vref_m = Y_L3[4] + 460
spine_via('R', y_vref_m, 'VREF', P[2])
to_m4(P[2], y_vref_m, 'VREF')

M_GATES = 'XAABBBBAAAABBBBAAX'
M_ROWS = ['TAIL', 'TAIL', 'DP', 'TAIL', 'DN', 'TAIL', 'DN', 'TAIL', 'DP', 'TAIL',
          'DP', 'TAIL', 'DN', 'TAIL', 'DN', 'TAIL', 'DP', 'TAIL', 'TAIL']


def in_row(net, i):
    if net == 'TAIL':
        ext = 'L' if i <= 1 else 'R' if i >= len(M_ROWS) - 2 else None
        return dict(net=net, ext=ext, via=[X_TAIL], m1=(800, 1240))
    return dict(net=net, via=[P[3]] if net == 'DP' else [P[0]])


def in_gate(kind, side_dummy, w, l, net_dummy, dl='A'):
    if kind == 'X':
        return dict(net=net_dummy, w=w, l=l, pad=side_dummy, via=False)
    if kind == dl:
        return dict(net='DL', w=w, l=l, spine='L')
    return dict(net='VREF', w=w, l=l, spine='R')


gates = [in_gate(k, 'L' if j == 0 else 'R', 500, 300, 'TAIL') for j, k in enumerate(M_GATES)]
ys, gys = stack(y_vref_m + 610, [in_row(n, i) for i, n in enumerate(M_ROWS)], gates)
Y_M, GY_M = ys, gys
for i, n in enumerate(M_ROWS):
    x = {'TAIL': X_TAIL, 'DP': P[3], 'DN': P[0]}[n]
    reach(2, x, n, ys[i])
reach(2, P[0], 'DN', ys[16])         # DN as long as DP
# dummy ties: pad Metal1 joined to both TAIL rows beside it
metal(1, PAD[0] - 130, ys[0] - 105, PAD[0] + 130, ys[1] + 105, 'TAIL')
metal(1, PAD[1] - 130, ys[17] - 105, PAD[1] + 130, ys[18] + 105, 'TAIL')
spine('R', y_vref_m, gys[14] + 200)
# DL spine, contact above the stack, up to Metal4 P0
y_dl = ys[18] + 460
spine('L', gys[1] - 200, y_dl)
spine_contact('L', y_dl, 'DL')
island(2, P[0], y_dl, 'DL', tall=500)
to_m4(P[0], y_dl, 'DL')

# -----------------------------------------------------------------------------
# Tail MT: three 1.4/0.13 fingers on an SE spine at the left
# -----------------------------------------------------------------------------

ys, gys = stack(y_dl + 520,
                [dict(net='TAIL', via=[X_TAIL]), dict(net='VSS', ext='R', via=[P[3]]),
                 dict(net='TAIL', via=[X_TAIL]), dict(net='VSS', ext='R', via=[P[3]])],
                [dict(net='SE', w=1400, l=130, spine='L') for _ in range(3)])
for i in (0, 2):
    reach(2, X_TAIL, 'TAIL', ys[i])
reach(2, P[3], 'VSS', ys[1], ys[3])
island(2, P[3], ys[3], 'VSS')
via(2, P[3], ys[3])
full_strap(ys[3], 'VSS')
y_se2 = ys[3] + 510
se_tap(gys[0], y_se2)
Y_MT = ys

Y_TIE1 = y_se2 + 520
tie(Y_TIE1, 'p', 'VSS', vias=(P[3],))
island(2, P[3], Y_TIE1, 'VSS', tall=500)
via(2, P[3], Y_TIE1)
full_strap(Y_TIE1, 'VSS')

# -----------------------------------------------------------------------------
# Charge-returning dummies MD1 (C, DL) and MD2 (D, VREF): CCDDDDCC, with a
# dummy finger at each end (gate and both sides on SED)
# -----------------------------------------------------------------------------
# MD_W may move between 0.45 and 0.65 um to trim the trip point.

MD_W = 550
MD_GATES = 'XCCDDDDCCX'
y_dl2 = Y_TIE1 + 520
spine_contact('L', y_dl2, 'DL')
island(2, P[0], y_dl2, 'DL', tall=500)
to_m4(P[0], y_dl2, 'DL')
gates = [in_gate(k, 'R' if j == 0 else 'L', MD_W, 400, 'SED', dl='C')
         for j, k in enumerate(MD_GATES)]
ys, gys = stack(y_dl2 + 460, [dict(net='SED', via=[P[1], P[2]]) for _ in range(11)], gates)
Y_MD, GY_MD = ys, gys
for i in range(11):
    reach(2, P[1], 'SED', ys[i])
    reach(2, P[2], 'SED', ys[i])
metal(1, PAD[1] - 130, ys[0] - 105, PAD[1] + 130, ys[1] + 105, 'SED')
metal(1, PAD[0] - 130, ys[9] - 105, PAD[0] + 130, ys[10] + 105, 'SED')
for i in (0, 1):
    metal(1, P[2], ys[i] - 105, PAD[1] + 130, ys[i] + 105, 'SED')
for i in (9, 10):
    metal(1, PAD[0] - 130, ys[i] - 105, P[1], ys[i] + 105, 'SED')
spine('L', y_dl2, gys[8] + 200)
y_vref_t = ys[10] + 640
spine('R', gys[3] - 200, y_vref_t)
# SED holds P2 here, so VREF lands on P3 and steps over on Metal3
spine_contact('R', y_vref_t, 'VREF')
island(2, P[3], y_vref_t, 'VREF', tall=500)
jog(y_vref_t, P[2], P[3], 'VREF', 3, 2)

# -----------------------------------------------------------------------------
# SED driver: MS4 and MS2 (PWell), MS1 and MS3 (NWell) above the dummies
# -----------------------------------------------------------------------------
# SED rises on Metal2 P1 and P2 from MD1/MD2 through both stacks; SEN on P3.

g_ms4 = dict(net='SEN', w=500, l=130, pad='R')
ys, gys = stack(Y_MD[10] + 1280,
                [dict(net='SED', via=[P[1], P[2]]), dict(net='VSS', ext='L', via=[P[0]]),
                 dict(net='SEN', ext='R', via=[P[3]]), dict(net='VSS', ext='L', via=[P[0]]),
                 dict(net='SEN', ext='R', via=[P[3]])],
                [g_ms4] + [dict(net='SE', w=1000, l=130, spine='L') for _ in range(3)])
Y_SN = ys
reach(2, P[1], 'SED', ys[0])
reach(2, P[2], 'SED', ys[0])
reach(2, P[0], 'VSS', ys[1], ys[3], seg='sn')
via(2, P[0], ys[1])
full_strap(ys[1], 'VSS')
reach(2, P[3], 'SEN', ys[2], ys[4], g_ms4['pad_xy'][1])
y_se3 = ys[4] + 510
se_tap(gys[1], y_se3)

Y_TIE2 = Y_SN[4] + 1300
tie(Y_TIE2, 'p', 'VSS', vias=(P[0],))
island(2, P[0], Y_TIE2, 'VSS', tall=500)
via(2, P[0], Y_TIE2)
full_strap(Y_TIE2, 'VSS')

Y_NW2_BOT = Y_TIE2 + 390
g_ms1 = dict(net='SE', w=500, l=130, pad='L', at='below')
ys, gys = stack(Y_NW2_BOT + 310 + 150 + 510,
                [dict(net='SEN', ext='R', via=[P[3]])]
                + [dict(net='VDD', ext='L', via=[P[0]]) if i % 2 == 0 else
                   dict(net='SED', via=[P[1], P[2]]) for i in range(7)],
                [g_ms1] + [dict(net='SEN', w=1000, l=130, spine='R') for _ in range(6)])
Y_SP = ys
for i in (2, 4, 6):
    reach(2, P[1], 'SED', ys[i])
    reach(2, P[2], 'SED', ys[i])
reach(2, P[3], 'SEN', ys[0])
y_sen = ys[0] - 510
spine('R', y_sen, gys[6] + 65)
spine_contact('R', y_sen, 'SEN')
reach(2, P[3], 'SEN', y_sen)
gx, gy = g_ms1['pad_xy']
island(2, gx, gy, 'SE', tall=500)
via(2, gx, gy)
full_strap(gy, 'SE')
Y_NTAP2 = ys[7] + 600
tie(Y_NTAP2, 'n', 'VDD', vias=(P[0],))
reach(2, P[0], 'VDD', ys[1], Y_NTAP2, seg='sp')
via(2, P[0], ys[1])
full_strap(ys[1], 'VDD')
box(NWELL, 0, Y_NW2_BOT, CELL_W, Y_NTAP2 + 150 + 310)
box(PSD, 200, ys[0] - 330, CELL_W - 200, ys[7] + 330)

# -----------------------------------------------------------------------------
# VREF strap and top edge
# -----------------------------------------------------------------------------

Y_VREF = Y_NTAP2 + 150 + 310 + 400
full_strap(Y_VREF, 'VREF')
via(3, P[2], Y_VREF)
reach(4, P[2], 'VREF', Y_VREF)
Y_TOP = Y_VREF + 400
reach(4, P[0], 'DL', Y_TOP - 145)

# -----------------------------------------------------------------------------
# DL hold capacitor: a 1.2 um MIM strip over MD and M (same 31 fF as the
# 4.5 x 4.5 um square: 1.5 fF/um2 area, 0.04 fF/um edge), its Metal5 plate
# on VSS (0.6 around the MIM, past the cell's sides, where the next SA's plate
# joins it) and a TopMetal1 patch to a Metal5 DL island at one end.
# -----------------------------------------------------------------------------

MIM_W, MIM_L = 1200, 16490
y_isl = Y_MD[10] + 1400
if VARIANT == 'b':                 # TopMetal1 patch 4.8 um higher than a's
    y_isl += 4800
mim_top = y_isl - 310 - 210 - 600
mim_bot = mim_top - MIM_L
box(MIM, XC - MIM_W // 2, mim_bot, XC + MIM_W // 2, mim_top)
plate_bot = min(mim_bot, Y_TIE1) - 600
metal(5, XC - MIM_W // 2 - 600, plate_bot, XC + MIM_W // 2 + 600, mim_top + 600, 'VSS')
# plate to VSS through the tie's strap between the tail and MD
via(3, P[1], Y_TIE1)
island(4, P[1], Y_TIE1, 'VSS')
via(4, P[1], Y_TIE1)
# DL island and TopMetal1 patch
# the island keeps 0.21 from the next SA's plate, which reaches 0.18 into
# this cell; Metal4 steps over from P0 to its Via4
metal(5, 400, y_isl - 310, 1200, y_isl + 310, 'DL')
metal(4, P[0] - 100, y_isl - 145, 650, y_isl + 145, 'DL')
via(4, 500, y_isl)
box(TOPVIA1, 850 - 210, y_isl - 210, 850 + 210, y_isl + 210)
tv_y = mim_top - 360 - 210
box(TOPVIA1, XC - 210, tv_y - 210, XC + 210, tv_y + 210)
box(TOPMETAL1, XC - 820, tv_y - 210 - 420, XC + 820, y_isl + 210 + 420)

# -----------------------------------------------------------------------------
# Upright wires, ports and boundary
# -----------------------------------------------------------------------------

for (level, x, net, seg), (lo, hi) in spans.items():
    track(level, x, lo - 145, hi + 145, net)

label(2, P[1] - 100, 0, P[1] + 100, 400, 'Q')
label(4, P[0] - 100, Y_TOP - 400, P[0] + 100, Y_TOP, 'DL')
label(3, 0, Y_VREF - 150, 400, Y_VREF + 150, 'VREF')
# VDD, VSS and SE come in pieces, each on a strap across the cell, that the
# row's straps and the macro join
for y, net in supply_straps:
    label(3, 0, y - 150, 400, y + 150, net)
box(BOUNDARY, 0, 0, CELL_W, Y_TOP)

problems = check_nets()
if problems:
    raise RuntimeError('rom_sense metal check: ' + '; '.join(problems))

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from latchup import far_parts  # noqa: E402

far = far_parts(layout, top)
if far:
    raise RuntimeError('rom_sense N+ Activ beyond LU.b of a substrate tie: '
                       + '; '.join(str(b) for b in far))

layout.write(gds_path)                     # noqa: F821 (set by klayout -rd)

# -----------------------------------------------------------------------------
# Picture
# -----------------------------------------------------------------------------

if 'png_path' in globals():
    from picture import save_png

    save_png(layout, top, png_path, 25)  # noqa: F821
