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

    def follow_cap_corner(self):
        """Point netlist at a copy whose extracted capacitors follow the
        kit's cap corner. signoff hands extractions in as plain C, which
        stays at its typical value at bcs and wcs while rom_gen's cparasitic
        loads scale by 0.9 and 1.1."""
        with open(self.netlist) as handle:
            text = handle.read()
        path = os.path.join(self.folder, 'cells_cap_corner.spice')
        with open(path, 'w') as handle:
            handle.write(scaled_extractions(text))
        self.netlist = path


# -----------------------------------------------------------------------------
# Extracted capacitors at the cap corner
# -----------------------------------------------------------------------------

EXTRACTED = re.compile(r'^\*\s*(\S+), extracted by')
CAPACITOR = re.compile(r'^(C\S*\s+\S+\s+\S+\s+)([-+0-9.eE]+)\s*$')


def scaled_extractions(text):
    """Netlist text with every plain capacitor of an extracted subcircuit
    written as value * cap_cpara, the kit's wire-load factor."""
    out, inside, named = [], False, None
    for line in text.splitlines():
        marked = EXTRACTED.match(line)
        if marked:
            named = marked.group(1)
        elif line.lower().startswith('.subckt'):
            inside = named is not None and line.split()[1] == named
            named = None
        elif line.lower().startswith('.ends'):
            inside = False
        elif inside:
            capacitor = CAPACITOR.match(line)
            if capacitor:
                line = f'{capacitor.group(1)}{{{capacitor.group(2)}*cap_cpara}}'
            elif line[:1].upper() == 'C':
                raise BenchError(f'unparsed capacitor in an extraction: {line}')
        out.append(line)
    return '\n'.join(out) + '\n'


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
