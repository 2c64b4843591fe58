# =============================================================================
# model.py  Model parameters from blocks, droop against transistors
# =============================================================================

import math
import os
import re
import subprocess

import numpy as np

from rom import gen
from benches import reads, spice, wave

CODE = 'tests/cases/loadcases.hex'
TILE = 6                       # columns 48 to 55 drawn, bits 12 and 13
FULL_ROWS = (4, 6, gen.ROWS, gen.ROWS + 1)
ROW, SELECT = 4, 0             # 1-cells of the 63 case between ON 0-cells
SETTING = (6, 2)               # 0-read before, so every victim's Q rises
VICTIM_BITS = range(11, 16)    # load case 63
CAP_LINE = 52                  # inner line of the drawn tile, bit 13
TRIM_CODE = reads.NOMINAL_CODE
STEP_MAX = 0.05e-9
AC_HZ = 100e6
DT_NS = 0.01                   # model time step
KICK_WINDOW = 150e-12
SE_MATCH = 2 * DT_NS * 1e-9    # model SE against transistor SE

# Both reads at the shortest CLK high time, so the lines develop least
# before SE. The first read's inputs change at the hold time after a rise
# one period before it, so it cannot come earlier than one period in. The
# run holds the victim read's whole cycle, because at ss the precharge is
# back on only 5.7 ns after the rise.
HIGH = reads.HIGH_MIN
FIRST = reads.PERIOD
LAST = FIRST + reads.PERIOD    # rise of the victim read
STOP = LAST + reads.PERIOD

MACRO = 'xrom'
CONTROL_NETS = (['PRE_B', 'CLMP_B_E', 'CLMP_B_O', 'RDENB']
                + [f'Y{k}' for k in range(gen.MUX)] + [f'YB{k}' for k in range(gen.MUX)]
                + [f'WLB{row}' for row in range(gen.ALL_ROWS)])
CLAMPED = 'CLMP_B_O' if SELECT % 2 == 0 else 'CLMP_B_E'

# Edges of the victim read that the droop matrix replays, as
# (name, net, level after the edge)
READ_EDGES = (('clk_fall', 'CLK', 0),
              ('pre_off', 'PRE_B', 1), ('pre_on', 'PRE_B', 0),
              ('clamp_on', CLAMPED, 0), ('clamp_off', CLAMPED, 1),
              ('sense_on', 'RDENB', 0), ('sense_off', 'RDENB', 1),
              ('wl_on', f'WLB{ROW}', 0), ('wl_off', f'WLB{ROW}', 1),
              ('y_on', f'Y{SELECT}', 1), ('y_off', f'Y{SELECT}', 0),
              ('yb_on', f'YB{SELECT}', 0), ('yb_off', f'YB{SELECT}', 1))


class ModelError(spice.BenchError):
    pass


def printed(log, name):
    """Value of 'name = number' in an ngspice log; missing fails."""
    found = re.search(rf'^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)', log, re.MULTILINE)
    if not found:
        raise ModelError(f'{name} not printed')
    return float(found.group(1))


def probe(net):
    return f'v({MACRO}.{net.lower()})'


def read_order():
    address = lambda row, select: row << 2 | select
    return [reads.Read(0, address(*SETTING), high=HIGH),
            reads.Read(0, address(ROW, SELECT), high=HIGH)]


# =============================================================================
# Block characterisation
# =============================================================================
# Operating points of single blocks, and the small-signal capacitance of one
# cell's drain. The clamp pair is wired by rom_gen, so its hold is measured
# on the parity that a read leaves clamped.

def clamp_hold_lines(vdd):
    lines = []
    for selected in (0, 1):
        lines.append(f'VCE{selected} CLMP_B_E_{selected} 0 DC {vdd if selected == 0 else 0}')
        lines.append(f'VCO{selected} CLMP_B_O_{selected} 0 DC {0 if selected == 0 else vdd}')
        for col in (0, 1):
            node = f'bh{selected}{col}'
            lines.append(f'XPH{selected}{col} {node} SUPPLY {gen.clamp_net(col)}_{selected} SUPPLY rom_pchclamp')
            lines.append(f'XCH{selected}{col} {node} SUPPLY sh{selected}{col} rom_cell0')
            lines.append(f'VSH{selected}{col} sh{selected}{col} 0 DC 0')
    return lines


def block_deck(vdd):
    lines = [f'VSUP SUPPLY 0 DC {vdd}']

    # 0-cell current, leakage and drain capacitance
    for name, level in (('a', vdd), ('b', 0.6 * vdd), ('c', 0.05)):
        lines += [f'XC{name} bc{name} SUPPLY 0 rom_cell0', f'VC{name} bc{name} 0 DC {level:.6g}']
    lines += ['XCL bcl 0 0 rom_cell0', f'VCL bcl 0 DC {vdd} AC 1']

    lines += clamp_hold_lines(vdd)

    # clamp and precharge PMOS
    for name, pre, clamp, level in (('cs', 'SUPPLY', '0', 0.0), ('ps', '0', 'SUPPLY', 0.0),
                                    ('pl', '0', 'SUPPLY', vdd - 0.05)):
        lines += [f'XP{name} bp{name} {pre} {clamp} SUPPLY rom_pchclamp', f'VP{name} bp{name} 0 DC {level:.6g}']

    # mux near VDD, and its DL precharge
    lines += ['XMX bm0 bm1 bm2 bm3 SUPPLY 0 0 0 0 SUPPLY SUPPLY SUPPLY SUPPLY dlm SUPPLY 0 rom_colmux4',
              f'VBM0 bm0 0 DC {vdd - 0.075:.6g}', f'VDLM dlm 0 DC {vdd - 0.025:.6g}']
    for k in (1, 2, 3):
        lines.append(f'VBM{k} bm{k} 0 DC {vdd}')
    for name, level in (('s', 0.0), ('l', vdd - 0.05)):
        lines += [f'XMP{name} bq{name}0 bq{name}1 bq{name}2 bq{name}3 0 0 0 0 SUPPLY SUPPLY SUPPLY SUPPLY 0 '
                  f'dq{name} SUPPLY 0 rom_colmux4', f'VDQ{name} dq{name} 0 DC {level:.6g}']
        for k in range(4):
            lines.append(f'VBQ{name}{k} bq{name}{k} 0 DC {vdd}')

    # VREF at both ends of the code
    lines += ['XV0 0 0 0 vref0 SUPPLY 0 rom_vref', 'XV7 SUPPLY SUPPLY SUPPLY vref7 SUPPLY 0 rom_vref']

    measures = {
        'cell_a': '-i(VCa)', 'cell_b': '-i(VCb)', 'cell_c': '-i(VCc)', 'leak': '-i(VCL)',
        'clamp_sat': 'i(VPcs)', 'pre_sat': 'i(VPps)', 'pre_lin': 'i(VPpl)',
        'mux_i': 'i(VDLM)', 'dl_pre_sat': 'i(VDQs)', 'dl_pre_lin': 'i(VDQl)',
        'vref0': 'v(vref0)', 'vref7': 'v(vref7)',
    }
    for selected in (0, 1):
        for col in (0, 1):
            measures[f'hold{selected}{col}'] = f'v(bh{selected}{col})'
            measures[f'hold_i{selected}{col}'] = f'i(VSH{selected}{col})'
    control = ['.control', 'set num_threads=1', 'op']
    control += [f'let {name} = {expression}' for name, expression in measures.items()]
    control += [f'print {name}' for name in measures]
    control += [f'ac lin 1 {AC_HZ:g} {AC_HZ:g}', 'let cdrain = abs(imag(i(VCL)))', 'print cdrain',
                '.endc']
    return lines + control


def cell_lambda(i_a, i_b, vdd):
    """Drain slope of the 0-cell from its current at VDD and at 0.6 VDD, as
    rom_model's i_cell_sat (1 + lambda (v - VDD))."""
    if not 0.0 < i_b < i_a:
        raise ModelError(f'0-cell currents {i_a:.4g} A at VDD and {i_b:.4g} A at 0.6 VDD '
                         'are not those of a saturated transistor')
    return (1.0 - i_b / i_a) / (0.4 * vdd)


def block_parameters(log, vdd):
    value = lambda name: printed(log, name)

    def magnitude(name):
        found = abs(value(name))
        if not found > 0.0:
            raise ModelError(f'{name} is zero')
        return found

    i_a, i_b, i_c, leak = value('cell_a'), value('cell_b'), value('cell_c'), value('leak')
    if not leak > 0.0:
        raise ModelError(f'off 0-cell current is {leak:.4g} A, not positive')
    lam = cell_lambda(i_a, i_b, vdd)
    i_zero = i_a * (1.0 - lam * vdd)
    if i_zero <= 0.0 or i_c <= 0.0:
        raise ModelError(f'0-cell has no linear region ({i_zero:.4g} A at 0 V, {i_c:.4g} A at 50 mV)')
    params = {
        'vdd': vdd,
        'i_cell_sat': i_a,
        'cell_lambda': lam,
        'cell_vdsat': 2.0 * i_zero / (i_c / 0.05),
        'i_leak': leak,
        'i_clamp_sat': magnitude('clamp_sat'),
        'i_pre_sat': magnitude('pre_sat'),
        'g_pre': magnitude('pre_lin') / 0.05,
        'r_mux': 0.05 / magnitude('mux_i'),
        'i_dl_pre_sat': magnitude('dl_pre_sat'),
        'g_dl_pre': magnitude('dl_pre_lin') / 0.05,
        'vref_ratio0': value('vref0') / vdd,
        'vref_step': (value('vref7') - value('vref0')) / 7.0 / vdd,
        'c_cell0': magnitude('cdrain') / (2.0 * math.pi * AC_HZ),
    }

    # clamp: the line of the parity that each read leaves clamped
    droops, currents = [], []
    for selected in (0, 1):
        col = 1 - selected
        droops.append(vdd - value(f'hold{selected}{col}'))
        currents.append(abs(value(f'hold_i{selected}{col}')))
    worst = max(range(2), key=lambda n: droops[n])
    if not droops[worst] > 0.0:
        raise ModelError(f'clamped line at {vdd - droops[worst]:.4g} V, not below VDD, so g_clamp '
                         'cannot be measured')
    params['clamp_droop'] = droops[worst]
    params['g_clamp'] = currents[worst] / droops[worst]
    return params


# =============================================================================
# Sense regeneration
# =============================================================================
# One rom_sense per input, fired once by rom_sedrv from a CLK fall, against
# VREF from rom_vref at the bench's code. Each DL is set to VREF plus its
# input through 50 ohm, so the kick, which rom_model takes as v_kick, does not
# move the input of the latch. Q starts low from .ic, and the schematic's
# hysteresis then holds the trip above 10 mV at ff, so the small input is
# 30 mV. The two delays differ by tau_sa ln(100 / 30). Both inputs stay at or
# below 100 mV, because above it the delay flattens and no longer follows the
# log law of rom_model.

REGEN_INPUTS = (0.1, 0.03)
REGEN_FALL = 1.0e-9                    # CLK fall, so SE rises
REGEN_STOP = 2.5e-9
REGEN_STEP = 5e-12
REGEN_WAVES = 'regen_waves.txt'


def regen_vectors():
    return ['v(rgse)'] + [f'v(rgq{n})' for n in range(len(REGEN_INPUTS))]


def regen_deck(vdd, vref, code=TRIM_CODE):
    trims = ' '.join('SUPPLY' if (code >> bit) & 1 else '0' for bit in (2, 1, 0))
    lines = [f'VSUP SUPPLY 0 DC {vdd}', f'VRGRD rgrdenb_src 0 DC 0',
             f'RRGRD rgrdenb_src rgrdenb {spice.SOURCE_OHMS}']
    lines += spice.pwl_source('RGCLK', 'rgclk', spice.logic_points([1, 0], [0.0, REGEN_FALL], vdd))
    lines += ['XRGDRV rgclk rgrdenb rgse SUPPLY 0 rom_sedrv',
              f'XRGREF {trims} rgref SUPPLY 0 rom_vref']
    for n, level in enumerate(REGEN_INPUTS):
        lines += [f'VRGDL{n} rgl{n} 0 DC {vref + level:.6g}',
                  f'RRGDL{n} rgl{n} rgdl{n} {spice.SOURCE_OHMS}',
                  f'XRG{n} rgdl{n} rgref rgse rgq{n} SUPPLY 0 rom_sense',
                  f'CRG{n} rgq{n} 0 {reads.Q_LOAD}',
                  f'.ic v(rgq{n})=0 v(xrg{n}.qb)={vdd}']
    vectors = regen_vectors()
    return lines + (['.control', 'set num_threads=1', 'save ' + ' '.join(vectors),
                     f'tran 1p {REGEN_STOP:.6g} 0 {REGEN_STEP:.3g}']
                    + wave.write_lines(REGEN_WAVES, vectors) + ['.endc'])


def regen_delays(waves, vdd):
    """SE to the 50% rise of Q at each input; a Q that is not low at SE or
    does not rise fails."""
    time = waves['time']
    se = wave.crossing(time, waves['v(rgse)'], vdd / 2, REGEN_FALL)
    if se is None:
        raise ModelError('SE does not rise in the regeneration run, so tau_sa cannot be measured')
    delays = []
    for n, level in enumerate(REGEN_INPUTS):
        q = waves[f'v(rgq{n})']
        if reads.bit_level(wave.value_at(time, q, se), vdd) != 0:
            raise ModelError(f'Q is not low at SE before the {level * 1e3:g} mV decision, '
                             'so tau_sa cannot be measured')
        rise = wave.crossing(time, q, vdd / 2, se)
        if rise is None:
            raise ModelError(f'Q does not rise at {level * 1e3:g} mV input, so tau_sa cannot be measured')
        delays.append(rise - se)
    return delays


def regen_tau(delays, inputs=REGEN_INPUTS):
    """Regeneration constant from the delays at the largest and smallest
    input, as rom_model's t_se_q + tau_sa ln(0.1 / input)."""
    if len(delays) != len(inputs) or len(inputs) < 2:
        raise ModelError(f'{len(delays)} regeneration delays for {len(inputs)} inputs')
    large = max(range(len(inputs)), key=lambda n: inputs[n])
    small = min(range(len(inputs)), key=lambda n: inputs[n])
    tau = (delays[small] - delays[large]) / math.log(inputs[large] / inputs[small])
    if not tau > 0.0:
        raise ModelError(f'SE to Q takes {delays[small] * 1e12:.1f} ps at {inputs[small] * 1e3:g} mV and '
                         f'{delays[large] * 1e12:.1f} ps at {inputs[large] * 1e3:g} mV, so tau_sa '
                         'cannot be measured')
    return tau


def sense_regeneration(setting, params):
    """tau_sa of rom_sense with VREF at the bench's code, from the block
    deck's VREF."""
    vdd = setting.vdd
    vref = vdd * (params['vref_ratio0'] + params['vref_step'] * TRIM_CODE)
    spice.run(setting, 'regen', regen_deck(vdd, vref), spice.CONTROL_OPTIONS)
    delays = regen_delays(wave.load(os.path.join(setting.folder, REGEN_WAVES), regen_vectors()), vdd)
    for level, delay in zip(REGEN_INPUTS, delays):
        print(f'regeneration: SE to Q {delay * 1e9:.4f} ns at {level * 1e3:g} mV')
    return regen_tau(delays)


# =============================================================================
# Reduced macro
# =============================================================================
# rom_macro of the load-case code with the drawn tile around the victims of
# bits 12 and 13, rows 4 and 6 and both test rows in full and every other
# 0-cell lumped. Its pins are driven as in the read bench, so rom_ctrl,
# rom_wldrv and the word-line RC set every edge that the victims see.

def macro_deck(macro_path, vdd):
    return reads.macro_lines(macro_path, vdd, read_order(), FIRST, TRIM_CODE)


def ac_lines(vdd):
    """Small-signal drive on the victim line and DL of its bit, both through
    1 ohm; the two lines either side are held as AC grounds to read their
    couplings."""
    # A source on xrom.bl52 reaches the macro's own net, because ngspice
    # names each net of a flattened instance by its path.
    bit = CAP_LINE // gen.MUX
    lines = []
    for step in (0, -2, -1, 1, 2):
        col = CAP_LINE + step
        node = f'{MACRO}.bl{col}'
        lines += [f'VAC{col} {node}_ac 0 DC {vdd} AC {1 if step == 0 else 0}', f'RAC{col} {node}_ac {node} 1']
    node = f'{MACRO}.dl{bit}'
    lines += [f'VDLAC {node}_ac 0 DC {vdd} AC 0', f'RDLAC {node}_ac {node} 1']
    return lines


def ac_control():
    sides = {'c_left1': -1, 'c_right1': 1, 'c_left2': -2, 'c_right2': 2}
    lines = ['.control', 'set num_threads=1', f'ac lin 1 {AC_HZ:g} {AC_HZ:g}',
             f'let c_total = abs(imag(i(VAC{CAP_LINE})))']
    lines += [f'let {name} = abs(imag(i(VAC{CAP_LINE + step})))' for name, step in sides.items()]
    lines += ['print c_total ' + ' '.join(sides),
              f'alter @VAC{CAP_LINE}[acmag] = 0', 'alter @VDLAC[acmag] = 1',
              f'ac lin 1 {AC_HZ:g} {AC_HZ:g}', 'let c_dl = abs(imag(i(VDLAC)))', 'print c_dl', '.endc']
    return lines


def line_capacitances(log, zeros, c_cell0):
    """Ground, neighbour and next-but-one capacitance of the victim line as
    rom_model splits them, each coupling the mean of its two sides."""
    omega = 2.0 * math.pi * AC_HZ
    c = {name: printed(log, name) / omega
         for name in ('c_total', 'c_left1', 'c_right1', 'c_left2', 'c_right2', 'c_dl')}
    result = {'c_adjacent': (c['c_left1'] + c['c_right1']) / 2.0,
              'c_next': (c['c_left2'] + c['c_right2']) / 2.0,
              'c_dl': c['c_dl']}
    result['c_line'] = c['c_total'] - 2.0 * result['c_adjacent'] - 2.0 * result['c_next'] - zeros * c_cell0
    for name, value in result.items():
        if not value > 0.0:
            raise ModelError(f'{name} of BL{CAP_LINE} is {value:.4g} F')
    return result


# =============================================================================
# Transistor read
# =============================================================================

def victims():
    return [gen.column(bit, SELECT) for bit in VICTIM_BITS]


def transistor_vectors():
    vectors = ['v(CLK)', probe('SE'), probe('VREF'), probe(f'WL{ROW}_{gen.COLS // gen.TILE_COLS}')]
    vectors += [probe(net) for net in CONTROL_NETS]
    vectors += [probe(f'BL{col}') for col in victims()]
    vectors += [probe(f'DL{bit}') for bit in VICTIM_BITS]
    return vectors + reads.q_vectors()


def logic_edges(time, values, vdd):
    """Level at the start and (time, level) at every 50% crossing; a start
    between 20% and 80% of VDD fails."""
    start = reads.bit_level(values[0], vdd)
    if start is None:
        raise ModelError(f'starts at {values[0]:.3f} V, between logic levels')
    side = values >= vdd / 2
    changes = []
    for i in np.nonzero(side[1:] != side[:-1])[0]:
        t0, t1, v0, v1 = time[i], time[i + 1], values[i], values[i + 1]
        changes.append((float(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)), int(side[i + 1])))
    return start, changes


def control_events(waves, vdd):
    """(time, net, level) of CLK and every rom_ctrl output: each net's level
    at time 0, then each 50% crossing, in time order."""
    changes = []
    for net, vector in [('CLK', 'v(CLK)')] + [(net, probe(net)) for net in CONTROL_NETS]:
        if vector not in waves:
            raise ModelError(f'{vector} was not saved')
        try:
            start, edges = logic_edges(waves['time'], waves[vector], vdd)
        except ModelError as error:
            raise ModelError(f'{net} {error}')
        changes.append((0.0, net, start))
        changes += [(at, net, level) for at, level in edges]
    changes.append((0.0, 'TRIM', TRIM_CODE))
    return sorted(changes, key=lambda change: change[0])


def read_edge(changes, net, level, start, stop):
    """Time of the single edge of net to level between start and stop."""
    found = [at for at, name, value in changes if name == net and value == level and start < at < stop]
    if len(found) != 1:
        raise ModelError(f'{net} has {len(found)} edges to {level} between '
                         f'{start * 1e9:.2f} and {stop * 1e9:.2f} ns, not one')
    return found[0]


def read_edges(changes, rise, stop):
    """Edges of one read from its CLK rise, by the names of READ_EDGES."""
    return {name: read_edge(changes, net, level, rise, stop) - rise for name, net, level in READ_EDGES}


def read_timing(waves, changes, rise, stop, vdd):
    """Word-line and SE delays of the read at rise, with its SE time."""
    time = waves['time']
    stop = min(stop, time[-1])
    edges = read_edges(changes, rise, stop)
    wlb = rise + edges['wl_on']
    wl = wave.crossing(time, waves[probe(f'WL{ROW}_{gen.COLS // gen.TILE_COLS}')], vdd / 2, wlb, stop)
    se_wave = waves[probe('SE')]
    se = wave.crossing(time, se_wave, vdd / 2, rise, stop)
    if wl is None or se is None or wave.value_at(time, se_wave, rise) > vdd / 2:
        raise ModelError('the far end of the word line or SE does not rise in the victim read')
    enabled = rise + max(edges['clk_fall'], edges['sense_on'])
    if not (rise + edges['pre_off'] < se and wl < se and enabled < se):
        raise ModelError('SE rises before the precharge is off, the word line is on or CLK has fallen')
    return {'t_wl': wl - wlb, 't_se': se - enabled}, edges, se


def sense_inputs(waves, se):
    """Per victim bit, DL less VREF at their lowest in the window after SE,
    and the dip of DL beyond that of VREF."""
    time = waves['time']
    vref = waves[probe('VREF')]
    vref_low = wave.window_min(time, vref, se, se + KICK_WINDOW)
    vref_kick = wave.value_at(time, vref, se) - vref_low
    inputs, kicks = [], []
    for bit in VICTIM_BITS:
        dl = waves[probe(f'DL{bit}')]
        dl_low = wave.window_min(time, dl, se, se + KICK_WINDOW)
        inputs.append(dl_low - vref_low)
        kicks.append(wave.value_at(time, dl, se) - dl_low - vref_kick)
    return inputs, kicks


def se_to_q(waves, se, vdd):
    """SE to the 50% rise of each victim's Q; a Q that does not rise fails."""
    time = waves['time']
    delays = []
    for bit in VICTIM_BITS:
        q = wave.crossing(time, waves[f'v(Q{bit})'], vdd / 2, se, time[-1])
        if q is None:
            raise ModelError(f'Q{bit} does not rise in the victim read, so t_se_q cannot be measured')
        delays.append(q - se)
    return delays


def referred_delay(delays, inputs, tau):
    """Longest SE-to-Q delay referred to the model's 100 mV input by the
    model's own law, so that the model gives back the slowest victim."""
    if not delays or len(delays) != len(inputs):
        raise ModelError(f'{len(delays)} delays for {len(inputs)} inputs, so t_se_q cannot be measured')
    if min(inputs) <= 0.0:
        raise ModelError('a victim read 1 with DL at or below VREF, so t_se_q cannot be measured')
    return max(delay - tau * math.log(0.1 / level) for delay, level in zip(delays, inputs))


def judge_reads(waves, cells, vdd):
    """Every Q bit of both reads, printed as read_errors; the number of
    wrong checks."""
    checks, passed = reads.judge(waves, read_order(), FIRST, cells, vdd)
    spice.figure('read_errors', checks - passed)
    return checks - passed


def transistor_read(setting, macro_path, cells, tau):
    vdd = setting.vdd
    vectors = transistor_vectors()
    spice.run(setting, 'pattern', macro_deck(macro_path, vdd) + reads.transient(STOP, STEP_MAX, vectors),
              spice.CONTROL_OPTIONS)
    waves = reads.table(setting, vectors)

    errors = judge_reads(waves, cells, vdd)
    if errors:
        return None
    changes = control_events(waves, vdd)
    timing, edges, se = read_timing(waves, changes, LAST, STOP, vdd)
    inputs, kicks = sense_inputs(waves, se)
    timing['v_kick'] = max(kicks)
    timing['t_se_q'] = referred_delay(se_to_q(waves, se, vdd), inputs, tau)
    droop = {col: vdd - wave.value_at(waves['time'], waves[probe(f'BL{col}')], se) for col in victims()}
    return droop, timing, changes, edges, se


# =============================================================================
# Model read
# =============================================================================

MODEL_SOURCES = ('model/rom_model.sv', 'model/rom_model_tb.sv')
PARAMS_FILE = 'model_params.txt'
CHECK_PARAMS_FILE = 'model_check_params.txt'
PARAM_NAMES = ('vdd i_cell_sat cell_lambda cell_vdsat i_leak g_clamp i_clamp_sat g_pre i_pre_sat '
               'g_dl_pre i_dl_pre_sat r_mux c_line c_adjacent c_next c_dl c_cell0 vref_ratio0 vref_step '
               't_wl t_se t_se_q tau_sa v_kick').split()


def write_events(path, changes):
    with open(path, 'w') as handle:
        for at, net, level in changes:
            handle.write(f'{at * 1e9:.4f} {net} {level}\n')


def write_params(path, params):
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise ModelError('no value for ' + ', '.join(missing))
    unusable = [name for name in PARAM_NAMES if not math.isfinite(params[name])]
    if unusable:
        raise ModelError('no finite value for ' + ', '.join(unusable))
    with open(path, 'w') as handle:
        for name in PARAM_NAMES:
            handle.write(f'{name} {params[name]:.6e}\n')


def write_edges(path, edges):
    with open(path, 'w') as handle:
        for name, net, level in READ_EDGES:
            handle.write(f'{name} {edges[name] * 1e9:.4f}\n')


def model_levels(log):
    """Bit lines and DL at the last SE rise that rom_model_tb printed."""
    found = None
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == 'se':
            if len(words) != 2 + gen.COLS + gen.BITS:
                raise ModelError(f'model printed {len(words)} fields at SE')
            values = [float(word) for word in words[2:]]
            found = float(words[1]) * 1e-9, values[:gen.COLS], values[gen.COLS:]
    if found is None:
        raise ModelError('model printed no SE')
    return found


def model_read(folder, params, changes, code=CODE, stop_ns=None):
    params_path = os.path.join(folder, CHECK_PARAMS_FILE)
    events_path = os.path.join(folder, 'model_events.txt')
    binary = os.path.join(folder, 'model_tb.vvp')
    write_params(params_path, params)
    write_events(events_path, changes)
    stop_ns = stop_ns or STOP * 1e9
    build = ['iverilog', '-g2012', '-o', binary, '-s', 'rom_model_tb',
             f'-Prom_model_tb.CODE="{code}"', f'-Prom_model_tb.PARAMS="{params_path}"',
             f'-Prom_model_tb.EVENTS="{events_path}"', f'-Prom_model_tb.DT_NS={DT_NS}',
             f'-Prom_model_tb.STOP={stop_ns:.3f}'] + list(MODEL_SOURCES)
    result = subprocess.run(build, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError('iverilog: ' + (result.stderr.strip() or 'failed'))
    result = subprocess.run(['vvp', '-n', binary], capture_output=True, text=True)
    if result.returncode != 0 or 'FATAL' in result.stdout or 'done' not in result.stdout:
        raise ModelError('vvp: ' + (result.stdout + result.stderr).strip()[-400:])
    return model_levels(result.stdout)


def droop_error(transistor, modelled):
    """Largest difference of the model's droop from the transistors' over
    the victims; a victim missing on either side fails."""
    if not transistor or set(transistor) != set(modelled):
        raise ModelError('the model and the transistors name different victims')
    return max(abs(modelled[col] - transistor[col]) for col in transistor)


# =============================================================================
# Main
# =============================================================================

def main():
    setting = spice.Setting()
    setting.follow_cap_corner()
    vdd = setting.vdd
    cells = gen.cell_map(gen.read_code(CODE))
    device = gen.zero_cell_device(setting.netlist)
    macro_path = reads.write_macro(setting, cells, TILE, FULL_ROWS, None, device)

    # blocks, the SA alone, and the victim line at the macro's idle
    # operating point
    params = block_parameters(spice.run(setting, 'blocks', block_deck(vdd)), vdd)
    spice.figure('clamp_droop_mv', params['clamp_droop'] * 1e3)
    params['tau_sa'] = sense_regeneration(setting, params)
    lines_log = spice.run(setting, 'lines', macro_deck(macro_path, vdd) + ac_lines(vdd) + ac_control())
    params.update(line_capacitances(lines_log, gen.zero_cells(cells)[CAP_LINE], params['c_cell0']))

    # A victim read wrong on transistors gives no model parameters and no
    # droop figures, and row victim_reads fails on its read errors. The bench
    # still ends normally, so that the block figures above are judged.
    result = transistor_read(setting, macro_path, cells, params['tau_sa'])
    if result is None:
        print('model: the transistor reads are wrong, so no model parameters are written')
        return
    droop, timing, changes, edges, se = result
    params.update(timing)
    se_model, lines, dls = model_read(setting.folder, params, changes)
    if abs(se_model - se) > SE_MATCH:
        raise ModelError(f'model SE at {se_model * 1e9:.3f} ns, transistors at {se * 1e9:.3f} ns')
    write_edges(os.path.join(setting.folder, 'read_edges.txt'), edges)

    for name, value in edges.items():
        print(f'edge {name} at rise + {value * 1e9:.3f} ns')
    for name in ('i_cell_sat', 'cell_lambda', 'g_clamp', 'r_mux', 'c_line', 'c_adjacent', 'c_next', 'c_dl',
                 't_wl', 't_se', 't_se_q', 'tau_sa', 'v_kick'):
        print(f'parameter {name} = {params[name]:.4g}')
    modelled = {col: vdd - lines[col] for col in victims()}
    for col in victims():
        print(f'victim BL{col}: droop {droop[col] * 1e3:.1f} mV transistors, {modelled[col] * 1e3:.1f} mV model')
    spice.figure('droop_mv', max(droop.values()) * 1e3)
    spice.figure('droop_error_mv', droop_error(droop, modelled) * 1e3)

    # The parameter file for model-records is written last, so that a
    # bench that failed leaves none.
    write_params(os.path.join(setting.folder, PARAMS_FILE), params)


if __name__ == '__main__':
    reads.bench_main('model', main)
