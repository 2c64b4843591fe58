# =============================================================================
# spice.py  ngspice runs and result parsing for command benches
# =============================================================================

import os
import re
import subprocess
import sys

OSDI = ('psp103.osdi', 'psp103_nqs.osdi', 'r3_cmc.osdi', 'mosvar.osdi')
PULSE_EDGE = 50e-12
SOURCE_OHMS = 50

# Integration settings, each paired with a run of the same deck at reltol
# 1e-4 and trtol 1. At ngspice's default trtol of 7 the step control smears
# the sense amplifiers' regeneration and rom_ctrl's edges: at ss, -40 C the
# kick on DL came out 9.4 mV small, the smallest 0-read swing 3.6 mV small
# and the model bench's control edges up to 76 ps late. Q at the pins, and
# so clock to data and power, stays within 5 ps and 0.1%; trapezoidal
# integration missed on both.
OPTIONS = 'klu method=gear reltol=1e-3'
SENSE_OPTIONS = 'klu method=gear reltol=1e-3 trtol=0.5'      # levels and kick at SE
CONTROL_OPTIONS = 'klu method=gear reltol=1e-3 trtol=0.25'   # rom_ctrl edges to 5 ps


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Environment from signoff
# -----------------------------------------------------------------------------

class Setting:
    """Corner, files and folder that signoff hands a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR',
                                   'SIGNOFF_CORNER', 'SIGNOFF_VDD', 'SIGNOFF_TEMP')
                   if not environ.get(key)]
        if missing:
            raise BenchError('not run by signoff: ' + ', '.join(missing) + ' unset')
        self.header = environ['SIGNOFF_HEADER']
        self.netlist = environ['SIGNOFF_NETLIST']
        self.folder = environ['SIGNOFF_DIR']
        self.corner = environ['SIGNOFF_CORNER']
        self.vdd = float(environ['SIGNOFF_VDD'])
        self.temp = float(environ['SIGNOFF_TEMP'])
        self.seed = int(environ.get('SIGNOFF_SEED', '1') or 1)
        self.vdd_min = float(environ.get('SIGNOFF_VDD_MIN', self.vdd))
        self.vdd_max = float(environ.get('SIGNOFF_VDD_MAX', self.vdd))
        self.pdk_root = environ.get('PDK_ROOT', '/opt/pdk')


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

def pwl_source(name, node, points):
    """Voltage source through 50 ohm, points as (time, volts) pairs."""
    body = ' '.join(f'{t:.5g} {v:.5g}' for t, v in points)
    return [f'V{name} {node}_src 0 PWL({body})', f'R{name} {node}_src {node} {SOURCE_OHMS}']


def logic_points(levels, times, vdd, start=0.0):
    """PWL corners of a logic signal: levels[i] holds from times[i], 50 ps edges."""
    points = [(start, vdd * levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        previous = points[-1][1]
        value = vdd * level
        if value != previous:
            points.append((time, previous))
            points.append((time + PULSE_EDGE, value))
    return points


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def write_spiceinit(folder, pdk_root):
    models = f'{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi'
    lines = [f"osdi '{models}/{name}'" for name in OSDI]
    lines.append('set num_threads=1')
    lines.append('set ngbehavior=hsa')
    with open(os.path.join(folder, '.spiceinit'), 'w') as handle:
        handle.write('\n'.join(lines) + '\n')


def deck_text(setting, name, body, options=OPTIONS):
    """Lines of NAME.sp around body."""
    return ([f'{name} bench of rom256x16',
             f'.include {setting.header}',
             f'.include {setting.netlist}',
             f'.options {options}']
            + body + ['.end'])


def run(setting, name, body, options=OPTIONS):
    """Write NAME.sp around body (list of lines), run ngspice, return the log text."""
    deck = os.path.join(setting.folder, f'{name}.sp')
    log = os.path.join(setting.folder, f'{name}.log')
    with open(deck, 'w') as handle:
        handle.write('\n'.join(deck_text(setting, name, body, options)) + '\n')
    write_spiceinit(setting.folder, setting.pdk_root)
    result = subprocess.run(['ngspice', '-b', '-o', log, deck], cwd=setting.folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    try:
        with open(log) as handle:
            output = handle.read()
    except OSError:
        raise BenchError(f'{name}: ngspice wrote no log (exit {result.returncode})')
    if result.returncode != 0:
        raise BenchError(f'{name}: ngspice exit {result.returncode}, see {log}')
    for pattern in (r'^\s*Error', r'[Tt]imestep too small', r'simulation\(s\) aborted',
                    r'no such vector', r'failed'):
        found = re.search(pattern, output, re.MULTILINE)
        if found:
            line = output[output.rfind('\n', 0, found.start()) + 1:output.find('\n', found.end())]
            raise BenchError(f'{name}: {line.strip()} (see {log})')
    return output


def figure(name, value):
    print(f'{name} = {value:.6g}')
    sys.stdout.flush()
