# =============================================================================
# records.py  Model records too long for CI
# =============================================================================

import argparse
import csv
import os
import shutil
import subprocess
import sys

from benches import logic

CORNERS = ('tt', 'ss', 'ff', 'sf', 'fs')
OUT = 'build/records'
CONFIG = 'signoff/rom.toml'
MATRIX_SOURCES = ('model/rom_model.sv', 'model/droop_matrix_tb.sv')
READ_SOURCES = tuple(logic.SOURCES) + (logic.BENCH,)
TIMEOUT = 1800
PARAMS_FILE = 'model_params.txt'
EDGES_FILE = 'read_edges.txt'


class RecordError(RuntimeError):
    pass


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, **options)
    if result.returncode != 0:
        raise RecordError(f'{command[0]} exit {result.returncode}: '
                          + (result.stderr or result.stdout).strip()[-600:])
    return result.stdout


# -----------------------------------------------------------------------------
# Parameters from the model bench
# -----------------------------------------------------------------------------

def params(corner):
    """Runs the model bench at one corner and keeps its parameter file and
    the edges of its transistor read."""
    folder = os.path.join(OUT, corner)
    sim = os.path.join(folder, 'sim')
    shutil.rmtree(sim, ignore_errors=True)
    os.makedirs(folder, exist_ok=True)
    run(['signoff', 'sim', CONFIG, 'model', '--corner', corner, '--out', sim])
    paths = []
    for name in (PARAMS_FILE, EDGES_FILE):
        found = [os.path.join(root, name) for root, dirs, files in os.walk(sim) if name in files]
        if len(found) != 1:
            raise RecordError(f'{corner}: model bench left {len(found)} files named {name}')
        paths.append(os.path.join(folder, name))
        shutil.copy(found[0], paths[-1])
    return paths


# -----------------------------------------------------------------------------
# Droop matrix
# -----------------------------------------------------------------------------

def verilate(top, sources, folder):
    os.makedirs(folder, exist_ok=True)
    run(['verilator', '--binary', '--timing', '-Wno-fatal', '-Wno-lint', '-Wno-style', '-j', '2',
         '--top-module', top, '-Mdir', folder] + list(sources))
    return os.path.join(folder, f'V{top}')


def parse_matrix(text):
    """(clamps, victims, aggressors) -> droop in mV, from 'droop' lines."""
    droops = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != 'droop':
            continue
        if len(words) != 5:
            raise RecordError(f'unreadable line: {line!r}')
        droops[(int(words[1]), int(words[2]), int(words[3]))] = float(words[4])
    if 'done' not in text.split():
        raise RecordError('the matrix run did not finish')
    expected = 2 * 66 * 67
    if len(droops) != expected:
        raise RecordError(f'{len(droops)} matrix points, expected {expected}')
    return droops


def matrix(corner, binary, params_path, edges_path):
    droops = parse_matrix(run([binary, f'+rom_params={params_path}', f'+rom_edges={edges_path}']))
    path = os.path.join(OUT, corner, 'droop_matrix.csv')
    with open(path, 'w', newline='') as handle:
        writer = csv.writer(handle)
        writer.writerow(['clamps', 'victim_zero_cells', 'aggressor_zero_cells', 'droop_mv'])
        for key in sorted(droops):
            writer.writerow(list(key) + [f'{droops[key]:.3f}'])
    return droops


# -----------------------------------------------------------------------------
# Every word of the CRC-16 code
# -----------------------------------------------------------------------------
# The logic bench's Verilator run reads every address and both test rows at
# both CLK high times and checks Q at the next rising edge.

def read_all(binary, params_path):
    text = run([binary, f'+rom_params={params_path}'])
    try:
        return logic.read_figure(text, 'failures')
    except logic.LogicError as error:
        raise RecordError(str(error))


def worst(droops, clamps):
    key = max((k for k in droops if k[0] == clamps), key=lambda k: droops[k])
    return droops[key], key[1], key[2]


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog='records', description='Model records outside CI')
    parser.add_argument('--corners', default=','.join(CORNERS))
    args = parser.parse_args(argv)
    corners = args.corners.split(',')
    try:
        binary = verilate('droop_matrix_tb', MATRIX_SOURCES, os.path.join(OUT, 'obj_matrix'))
        reader = verilate('rom_ctrl_tb', READ_SOURCES, os.path.join(OUT, 'obj_read'))
        for corner in corners:
            params_path, edges_path = params(corner)
            print(f'{corner}: CRC-16 code, every address and both test rows at 3.6 and 4.4 ns '
                  f'CLK high, {read_all(reader, params_path)} failed checks')
            droops = matrix(corner, binary, params_path, edges_path)
            for clamps, label in ((1, 'clamps on'), (0, 'clamps off')):
                value, victims, aggressors = worst(droops, clamps)
                print(f'{corner}: {label}, worst victim droop {value:.1f} mV '
                      f'({victims} victim 0-cells, {aggressors} aggressor 0-cells)')
    except (RecordError, subprocess.TimeoutExpired, OSError) as error:
        print(f'records: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
