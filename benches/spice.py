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
        kit's cap corner and whose extracted fingers are merged. signoff
        hands extractions in as plain C, which stays at its typical value at
        bcs and wcs while rom_gen's cparasitic loads scale by 0.9 and 1.1."""
        with open(self.netlist) as handle:
            text = handle.read()
        path = os.path.join(self.folder, 'cells_cap_corner.spice')
        with open(path, 'w') as handle:
            handle.write(merged_fingers(scaled_extractions(text)))
        self.netlist = path


# -----------------------------------------------------------------------------
# Extracted capacitors at the cap corner
# -----------------------------------------------------------------------------

EXTRACTED = re.compile(r'^\*\s*(\S+), extracted by')
CAPACITOR = re.compile(r'^(C\S*\s+\S+\s+\S+\s+)([-+0-9.eE]+)\s*$')


def extraction_lines(text):
    """Each line of a netlist with the name of the extracted subcircuit
    that holds it (None outside one, and on its .subckt and .ends lines)."""
    inside, named = None, None
    for line in text.splitlines():
        marked = EXTRACTED.match(line)
        if marked:
            named = marked.group(1)
            yield line, None
            continue
        lower = line.lower()
        if lower.startswith('.subckt'):
            inside = named if named is not None and line.split()[1] == named else None
            named = None
            yield line, None
        elif lower.startswith('.ends'):
            inside = None
            yield line, None
        else:
            yield line, inside


def scaled_extractions(text):
    """Netlist text with every plain capacitor of an extracted subcircuit
    written as value * cap_cpara, the kit's wire-load factor."""
    out = []
    for line, inside in extraction_lines(text):
        if inside:
            capacitor = CAPACITOR.match(line)
            if capacitor:
                line = f'{capacitor.group(1)}{{{capacitor.group(2)}*cap_cpara}}'
            elif line[:1].upper() == 'C':
                raise BenchError(f'unparsed capacitor in an extraction: {line}')
        out.append(line)
    return '\n'.join(out) + '\n'


# -----------------------------------------------------------------------------
# Extracted fingers merged
# -----------------------------------------------------------------------------
# Magic writes every finger of a drawn device as an instance of its own: the
# drawn SA's 8 + 8 input fingers, its dummies and the 3-finger latch devices
# make 76 transistor instances where 33 differ, and 16 SAs were half of the
# trim bench's transistors. Fingers of one extracted subcircuit with the same
# model, gate, bulk, pair of channel nets and every other parameter are
# simulated as one instance with m = N and the mean of their junction areas
# and perimeters, so the summed junctions stay as drawn. PSP multiplies every
# current and charge by m, so a die without mismatch reads the same (design
# notes, section 4). The kit scales delvto and factuo mismatch by 1/sqrt(m),
# as N fingers average, but draws dw and dl once an instance, so a merged
# device mismatches slightly more than its fingers, never less.
# A finger whose as is 0 has both junctions computed by the kit from its
# geometry, whatever its ad, so it is merged only with others like it and
# written with no junctions given.

MOSFET_MODELS = ('sg13_lv_nmos', 'sg13_lv_pmos', 'sg13_hv_nmos', 'sg13_hv_pmos')
JUNCTIONS = ('ad', 'pd', 'as', 'ps')
SUFFIXES = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3}


def spice_number(text):
    """Value of a plain SPICE number with at most one scale letter."""
    match = re.fullmatch(r'([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnumk]?)', text.strip())
    if not match:
        raise BenchError(f'unparsed number in an extraction: {text}')
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def finger(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOSFET
    instance of the kit, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][:1].upper() != 'X' or fields[5] not in MOSFET_MODELS:
        return None
    parameters = []
    for field in fields[6:]:
        key, sep, value = field.partition('=')
        if not sep:
            raise BenchError(f'unparsed device in an extraction: {line}')
        parameters.append((key.lower(), value))
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merged_device(members, computed=False):
    """One instance line for fingers that share model, nets and size.
    computed: the kit computes their junctions, so none are given."""
    name, first, gate, second, bulk, model, parameters = members[0]
    counts = [spice_number(dict(found[6]).get('m', '1')) for found in members]
    total = sum(counts)
    means = {}
    for key in JUNCTIONS:
        means[key] = 0.0 if computed else sum(count * spice_number(dict(found[6]).get(key, '0'))
                                              for count, found in zip(counts, members)) / total
    kept = [(key, value) for key, value in parameters if key not in JUNCTIONS and key != 'm']
    fields = [name, first, gate, second, bulk, model]
    fields += [f'{key}={means[key]:.6g}' for key in JUNCTIONS]
    fields += [f'{key}={value}' for key, value in kept]
    fields.append(f'm={total:g}')
    return ' '.join(fields)


def merged_fingers(text):
    """Netlist text in which the parallel fingers of each extracted
    subcircuit are one instance each."""
    out, groups = [], None
    for line, inside in extraction_lines(text):
        if not inside:
            if groups:
                out.extend(merged_device(members, key[-1]) for key, members in groups.items())
            groups = {} if line.lower().startswith('.subckt') else None
            out.append(line)
            continue
        if line.startswith('+'):
            raise BenchError(f'continued line in an extraction: {line}')
        found = finger(line)
        if found is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = found
        values = dict(parameters)
        computed = spice_number(values.get('as', '0')) <= 1e-50
        if drain > source:
            drain, source = source, drain
            for one, other in (('ad', 'as'), ('pd', 'ps')):
                values[one], values[other] = values.get(other, '0'), values.get(one, '0')
        others = tuple((key, value) for key, value in parameters if key not in JUNCTIONS and key != 'm')
        key = (model, gate, bulk, drain, source, others, computed)
        parameters = [(key_, values.get(key_, value)) for key_, value in parameters]
        for junction in JUNCTIONS:
            if junction not in dict(parameters):
                parameters.append((junction, values.get(junction, '0')))
        groups.setdefault(key, []).append((name, drain, gate, source, bulk, model, parameters))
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
