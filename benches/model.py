# =============================================================================
# model.py  Model parameters from blocks, droop against transistors
# =============================================================================

import math
import os
import re
import subprocess

from rom import gen
from benches import reads, spice, wave

CODE = 'tests/cases/loadcases.hex'
TILE = 6                       # columns 48 to 55 drawn, bits 12 and 13
FULL_ROWS = (4, 6, gen.ROWS, gen.ROWS + 1)
ROW, SELECT = 4, 0             # 1-cells of the 63 case between ON 0-cells
SETTING = (6, 2)               # 0-read before, so every victim's Q rises
VICTIM_BITS = range(11, 16)    # load case 63
CAP_LINE = 48                  # victim inside the drawn tile
TRIM_CODE = reads.NOMINAL_CODE
STEP_MAX = 0.05e-9
AC_HZ = 100e6
DT_NS = 0.01                   # model time step
MODEL_TIMEOUT = 600

# Read timing as rom_ctrl makes it (after the rise unless named), CLK high
# at its shortest, so the lines develop least before SE.
FIRST = 2e-9
HIGH = reads.HIGH_MIN
PRE_OFF = 0.25e-9
WL_ON = 0.9e-9
SENSE_ON = 0.66e-9
READ_END = 0.66e-9             # after the fall
PRE_ON = 0.9e-9                # after the fall
PERIOD = reads.PERIOD
LAST = FIRST + PERIOD          # rise of the victim read
STOP = LAST + HIGH + 2.0e-9
TAU_SA = 40e-12                # regeneration, estimated from the read bench
DEFAULT_T_SE_Q = 0.3e-9        # rom_model's own default
KICK_WINDOW = 150e-12


class ModelError(RuntimeError):
    pass


def printed(log, name):
    """Value of 'name = number' in an ngspice log; missing fails."""
    found = re.search(rf'^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)', log, re.MULTILINE)
    if not found:
        raise ModelError(f'{name} not printed')
    return float(found.group(1))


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


def block_parameters(log, vdd):
    value = lambda name: printed(log, name)
    i_a, i_b, i_c = value('cell_a'), value('cell_b'), value('cell_c')
    lam = (i_a / i_b - 1.0) / (0.4 * vdd) if i_b > 0 else 0.0
    i_zero = i_a * (1.0 - lam * vdd)
    g_zero = i_c / 0.05
    params = {
        'vdd': vdd,
        'i_cell_sat': i_a,
        'cell_lambda': lam,
        'cell_vdsat': 2.0 * i_zero / g_zero,
        'i_leak': value('leak'),
        'i_clamp_sat': abs(value('clamp_sat')),
        'i_pre_sat': abs(value('pre_sat')),
        'g_pre': abs(value('pre_lin')) / 0.05,
        'r_mux': 0.05 / abs(value('mux_i')),
        'i_dl_pre_sat': abs(value('dl_pre_sat')),
        'g_dl_pre': abs(value('dl_pre_lin')) / 0.05,
        'vref_ratio0': value('vref0') / vdd,
        'vref_step': (value('vref7') - value('vref0')) / 7.0 / vdd,
        'c_cell0': value('cdrain') / (2.0 * math.pi * AC_HZ),
    }

    # clamp: the line of the parity that each read leaves clamped
    droops, currents = [], []
    for selected in (0, 1):
        col = 1 - selected
        droops.append(vdd - value(f'hold{selected}{col}'))
        currents.append(abs(value(f'hold_i{selected}{col}')))
    worst = max(range(2), key=lambda n: droops[n])
    params['clamp_droop'] = droops[worst]
    params['g_clamp'] = currents[worst] / max(droops[worst], 1e-6)
    return params


# =============================================================================
# Pattern structure
# =============================================================================
# The array of the load-case code with the drawn tile around the victims of
# bits 12 and 13, rows 4 and both test rows in full and every other 0-cell
# lumped, with clamps, muxes, rom_vref, rom_sedrv and 16 SAs. The control
# nets are driven by the bench as rom_ctrl would drive them.

def core_netlist(cells, device):
    lines = ['* load-case array for the model bench, written by benches/model.py']
    lines += gen.core_lines(cells, TILE, FULL_ROWS, None, device)
    lines.append('XSED CLK RDENB SE VDD VSS rom_sedrv')
    lines.append('XVREF TRIM2 TRIM1 TRIM0 VREF VDD VSS rom_vref')
    for bit in range(gen.BITS):
        lines.append(f'XSA{bit} DL{bit} VREF SE Q{bit} VDD VSS rom_sense')
        lines.append(f'CQ{bit} Q{bit} VSS {reads.Q_LOAD}')
    return lines


def supply_lines(vdd):
    lines = [f'VSUP VDD 0 DC {vdd}', 'VGND VSS 0 DC 0']
    for index in range(3):
        level = 'VDD' if (TRIM_CODE >> index) & 1 else 'VSS'
        lines.append(f'RTRIM{index} TRIM{index} {level} {spice.SOURCE_OHMS}')
    return lines


def events():
    """(time, net, level) of every control change: the setting 0-read, then
    the victim read."""
    changes = []
    for rise, (row, select) in ((FIRST, SETTING), (LAST, (ROW, SELECT))):
        fall = rise + HIGH
        window = (rise + PRE_OFF, fall + PRE_ON)
        span = (rise + WL_ON, fall + READ_END)
        clamp = 'CLMP_B_O' if select % 2 == 0 else 'CLMP_B_E'
        changes += [(rise, 'CLK', 1), (fall, 'CLK', 0),
                    (window[0], 'PRE_B', 1), (window[1], 'PRE_B', 0),
                    (window[0], clamp, 0), (window[1], clamp, 1),
                    (rise + SENSE_ON, 'RDENB', 0), (fall + READ_END, 'RDENB', 1),
                    (span[0], f'WLB{row}', 0), (span[1], f'WLB{row}', 1),
                    (span[0], f'Y{select}', 1), (span[1], f'Y{select}', 0),
                    (span[0], f'YB{select}', 0), (span[1], f'YB{select}', 1)]
    return sorted(changes)


def initial_levels():
    levels = {'CLK': 0, 'PRE_B': 0, 'CLMP_B_E': 1, 'CLMP_B_O': 1, 'RDENB': 1}
    for k in range(gen.MUX):
        levels[f'Y{k}'] = 0
        levels[f'YB{k}'] = 1
    for row in range(gen.ALL_ROWS):
        levels[f'WLB{row}'] = 1
    return levels


def control_lines(vdd, static=False):
    """Every control net through 50 ohm: PWL for the read, or held at its
    idle level for the capacitance run."""
    lines = []
    changes = events()
    for net, level in initial_levels().items():
        mine = [(t, lv) for t, n, lv in changes if n == net]
        if static or not mine:
            lines += [f'V{net} {net}_src 0 DC {vdd * level:.6g}', f'R{net} {net}_src {net} {spice.SOURCE_OHMS}']
            continue
        levels = [level] + [lv for t, lv in mine]
        times = [0.0] + [t for t, lv in mine]
        lines += spice.pwl_source(net, net, spice.logic_points(levels, times, vdd))
    return lines


def ac_lines(vdd):
    """Small-signal drive on the tile's victim line, its neighbours held as
    AC grounds, and DL of its bit alone."""
    lines = [f'VAC{CAP_LINE} BL{CAP_LINE}_ac 0 DC {vdd} AC 1', f'RAC{CAP_LINE} BL{CAP_LINE}_ac BL{CAP_LINE} 1']
    for step in (-2, -1, 1, 2):
        col = CAP_LINE + step
        lines += [f'VAC{col} BL{col}_ac 0 DC {vdd}', f'RAC{col} BL{col}_ac BL{col} 1']
    return lines


def capacitances(log):
    omega = 2.0 * math.pi * AC_HZ
    return {name: printed(log, name) / omega for name in ('c_total', 'c_adjacent', 'c_next', 'c_dl')}


def ac_control(vdd):
    bit = CAP_LINE // gen.MUX
    return ['.control', 'set num_threads=1',
            f'ac lin 1 {AC_HZ:g} {AC_HZ:g}',
            f'let c_total = abs(imag(i(VAC{CAP_LINE})))',
            f'let c_adjacent = abs(imag(i(VAC{CAP_LINE + 1})))',
            f'let c_next = abs(imag(i(VAC{CAP_LINE + 2})))',
            'print c_total c_adjacent c_next',
            f'alter @VAC{CAP_LINE}[acmag] = 0',
            'alter @VDLAC[acmag] = 1',
            f'ac lin 1 {AC_HZ:g} {AC_HZ:g}',
            'let c_dl = abs(imag(i(VDLAC)))',
            'print c_dl',
            '.endc', f'VDLAC DL{bit}_ac 0 DC {vdd} AC 0', f'RDLAC DL{bit}_ac DL{bit} 1']


# =============================================================================
# Transistor read
# =============================================================================

def victims():
    return [gen.column(bit, SELECT) for bit in VICTIM_BITS]


def transistor_read(setting, core_path):
    vectors = ['v(SE)', 'v(CLK)', f'v(WLB{ROW})', f'v(WL{ROW}_8)']
    vectors += [f'v(BL{col})' for col in victims()]
    vectors += [f'v(DL{bit})' for bit in VICTIM_BITS] + [f'v(Q{bit})' for bit in VICTIM_BITS]
    body = [f'.include {core_path}'] + supply_lines(setting.vdd) + control_lines(setting.vdd)
    body += reads.transient(STOP, STEP_MAX, vectors)
    spice.run(setting, 'pattern', body)
    waves = reads.table(setting, vectors)
    time, vdd = waves['time'], setting.vdd
    fall = LAST + HIGH

    se = wave.crossing(time, waves['v(SE)'], vdd / 2, fall - 0.1e-9, fall + 0.6e-9)
    clk_fall = wave.crossing(time, waves['v(CLK)'], vdd / 2, fall - 0.1e-9, fall + 0.2e-9)
    wlb = wave.crossing(time, waves[f'v(WLB{ROW})'], vdd / 2, LAST, fall)
    wl = wave.crossing(time, waves[f'v(WL{ROW}_8)'], vdd / 2, LAST, fall)
    if None in (se, clk_fall, wlb, wl):
        raise ModelError('SE, CLK or the word line has no edge in its window')
    droop = {col: vdd - wave.value_at(time, waves[f'v(BL{col})'], se) for col in victims()}
    kick = max(wave.value_at(time, waves[f'v(DL{bit})'], se)
               - wave.window_min(time, waves[f'v(DL{bit})'], se, se + KICK_WINDOW) for bit in VICTIM_BITS)

    # SE to Q of the 1-reads, referred to the model's 100 mV input
    delays, inputs = [], []
    vref = vdd * (0.625 + 0.025 * TRIM_CODE)
    errors = 0
    for bit in VICTIM_BITS:
        q = wave.crossing(time, waves[f'v(Q{bit})'], vdd / 2, se, STOP)
        if q is None:
            errors += 1
            continue
        delays.append(q - se)
        inputs.append(wave.value_at(time, waves[f'v(DL{bit})'], se) - kick - vref)
    timing = {'t_wl': wl - wlb, 't_se': se - clk_fall, 'v_kick': kick, 'tau_sa': TAU_SA}

    # A victim that reads 0 gives no SE-to-Q delay; the model keeps its
    # default then, and the error is printed.
    if delays:
        slowest = max(range(len(delays)), key=lambda n: delays[n])
        timing['t_se_q'] = delays[slowest] - TAU_SA * math.log(0.1 / max(inputs[slowest], 1e-3))
    else:
        timing['t_se_q'] = DEFAULT_T_SE_Q
    return droop, timing, errors


# =============================================================================
# Model read
# =============================================================================

MODEL_SOURCES = ('model/rom_model.sv', 'model/rom_model_tb.sv')


def write_events(path):
    with open(path, 'w') as handle:
        for at, net, level in events():
            handle.write(f'{at * 1e9:.4f} {net} {level}\n')


def write_params(path, params):
    names = ('vdd i_cell_sat cell_lambda cell_vdsat i_leak g_clamp i_clamp_sat g_pre i_pre_sat '
             'g_dl_pre i_dl_pre_sat r_mux c_line c_adjacent c_next c_dl c_cell0 vref_ratio0 vref_step '
             't_wl t_se t_se_q tau_sa v_kick').split()
    with open(path, 'w') as handle:
        for name in names:
            handle.write(f'{name} {params[name]:.6e}\n')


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


def model_read(folder, params, code=CODE, stop_ns=None):
    params_path = os.path.join(folder, 'model_params.txt')
    events_path = os.path.join(folder, 'model_events.txt')
    binary = os.path.join(folder, 'model_tb.vvp')
    write_params(params_path, params)
    write_events(events_path)
    stop_ns = stop_ns or STOP * 1e9
    build = ['iverilog', '-g2012', '-o', binary, '-s', 'rom_model_tb',
             f'-Prom_model_tb.CODE="{code}"', f'-Prom_model_tb.PARAMS="{params_path}"',
             f'-Prom_model_tb.EVENTS="{events_path}"', f'-Prom_model_tb.DT_NS={DT_NS}',
             f'-Prom_model_tb.STOP={stop_ns:.3f}'] + list(MODEL_SOURCES)
    result = subprocess.run(build, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError('iverilog: ' + (result.stderr.strip() or 'failed'))
    result = subprocess.run(['vvp', '-n', binary], capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    if result.returncode != 0 or 'FATAL' in result.stdout or 'done' not in result.stdout:
        raise ModelError('vvp: ' + (result.stdout + result.stderr).strip()[-400:])
    return model_levels(result.stdout)


# =============================================================================
# Main
# =============================================================================

def main():
    setting = spice.Setting()
    vdd = setting.vdd
    cells = gen.cell_map(gen.read_code(CODE))
    device = gen.zero_cell_device(setting.netlist)
    core_path = os.path.join(setting.folder, 'model_core.spice')
    with open(core_path, 'w') as handle:
        handle.write('\n'.join(core_netlist(cells, device)) + '\n')

    # blocks
    params = block_parameters(spice.run(setting, 'blocks', block_deck(vdd)), vdd)
    ac_body = [f'.include {core_path}'] + supply_lines(vdd) + control_lines(vdd, static=True)
    caps = capacitances(spice.run(setting, 'lines', ac_body + ac_lines(vdd) + ac_control(vdd)))
    zeros = gen.zero_cells(cells)
    params['c_adjacent'] = caps['c_adjacent']
    params['c_next'] = caps['c_next']
    params['c_line'] = (caps['c_total'] - 2 * caps['c_adjacent'] - 2 * caps['c_next']
                        - zeros[CAP_LINE] * params['c_cell0'])
    params['c_dl'] = caps['c_dl']

    # transistors, then the model, on the same read
    droop, timing, victim_errors = transistor_read(setting, core_path)
    params.update(timing)
    se_model, lines, dls = model_read(setting.folder, params)

    for name in ('i_cell_sat', 'g_clamp', 'r_mux', 'c_line', 'c_adjacent', 'c_next', 'c_dl', 't_se', 't_se_q', 'v_kick'):
        print(f'parameter {name} = {params[name]:.4g}')
    errors = []
    for col in victims():
        modelled = vdd - lines[col]
        errors.append(abs(modelled - droop[col]))
        print(f'victim BL{col}: droop {droop[col] * 1e3:.1f} mV transistors, {modelled * 1e3:.1f} mV model')
    spice.figure('victim_errors', victim_errors)
    spice.figure('clamp_droop_mv', params['clamp_droop'] * 1e3)
    spice.figure('droop_mv', max(droop.values()) * 1e3)
    spice.figure('droop_error_mv', max(errors) * 1e3)


if __name__ == '__main__':
    reads.bench_main('model', main)
