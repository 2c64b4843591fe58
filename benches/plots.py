# =============================================================================
# plots.py  Datasheet curves from bench and model output
# =============================================================================

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt

from rom import gen
from benches import read, reads, wave

RECORDS = 'build/records'
READ_RUNS = 'build/signoff/datasheet_read/spec/read'
TRIM_LOG = 'build/signoff/datasheet_trim/spec/trim_full/tt/command.log'
VICTIMS = 63                   # load case 63
SIZE = (5.0, 3.4)


class PlotError(RuntimeError):
    pass


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f'plots: wrote {path}')


# -----------------------------------------------------------------------------
# Droop against aggressor load (model)
# -----------------------------------------------------------------------------

def droop_curves(path, victims=VICTIMS):
    curves = {1: {}, 0: {}}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if int(row['victim_zero_cells']) == victims:
                curves[int(row['clamps'])][int(row['aggressor_zero_cells'])] = float(row['droop_mv'])
    if not curves[0] or not curves[1]:
        raise PlotError(f'{path}: no points at {victims} victim 0-cells')
    return curves


def plot_droop(out, corners=('ss', 'fs')):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in zip(corners, ('tab:blue', 'tab:red')):
        curves = droop_curves(os.path.join(RECORDS, corner, 'droop_matrix.csv'))
        for clamps, style in ((1, '-'), (0, '--')):
            counts = sorted(curves[clamps])
            axes.plot(counts, [curves[clamps][n] for n in counts], style, color=colour,
                      label=f'{corner}, clamps {"on" if clamps else "off"}')
    axes.set_yscale('log')
    axes.set_xlabel('0-cells on each aggressor line')
    axes.set_ylabel('victim droop at SE (mV)')
    axes.set_title(f'1-cell line with {VICTIMS} 0-cells (model)', fontsize=9)
    axes.grid(True, which='both', alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


# -----------------------------------------------------------------------------
# Read bench runs at ss
# -----------------------------------------------------------------------------

def run_folder(temp, vdd):
    pattern = os.path.join(READ_RUNS, f'ss_temp_{float(temp):.1f}_vdd_{float(vdd)}')
    if not os.path.isdir(pattern):
        raise PlotError(f'{pattern}: no read bench run')
    return pattern


def printed_figure(folder, name):
    with open(os.path.join(folder, 'command.log')) as handle:
        found = re.search(rf'^{re.escape(name)} = ([-+0-9.eE]+)', handle.read(), re.MULTILINE)
    if not found:
        raise PlotError(f'{folder}: {name} not printed')
    return float(found.group(1))


def levels_at_se(folder, vdd):
    """DL of every margin read at SE, with VREF there, by read."""
    cells = gen.cell_map(gen.read_code(read.CODE))
    vectors = read.dl_vectors() + [read.SE_NODE, read.VREF_NODE]
    waves = wave.load(os.path.join(folder, reads.WAVES), vectors)
    time = waves['time']
    order = read.sequence()
    result = []
    for item, rise in zip(order, reads.rises(order, read.FIRST)):
        if item.idle or item.high != reads.HIGH_MIN:
            continue
        se = wave.crossing(time, waves[read.SE_NODE], vdd / 2, rise + item.high - 0.1e-9,
                           min(rise + reads.PERIOD, time[-1]))
        if se is None:
            raise PlotError(f'{folder}: no SE after the read at {rise * 1e9:.1f} ns')
        word = item.word(cells)
        levels = [(bit, (word >> bit) & 1, wave.value_at(time, waves[f'v(xrom.dl{bit})'], se))
                  for bit in range(gen.BITS)]
        label = f'{"T" if item.test else "row "}{item.row() - gen.ROWS if item.test else item.row()} k{item.select()}'
        result.append((label, wave.value_at(time, waves[read.VREF_NODE], se), levels))
    return result


def plot_levels(out, vdd=1.08):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.4), sharey=True)
    for axis, temp in zip(axes, (-40, 105)):
        result = levels_at_se(run_folder(temp, vdd), vdd)
        for index, (label, vref, levels) in enumerate(result):
            for bit, one, level in levels:
                axis.plot(index, level, 'o' if one else 'x', color='tab:green' if one else 'tab:red', ms=3)
            axis.plot([index - 0.4, index + 0.4], [vref, vref], '-', color='k', lw=1)
        axis.set_xticks(range(len(result)))
        axis.set_xticklabels([label for label, vref, levels in result], rotation=45, fontsize=7)
        axis.set_title(f'ss, {vdd} V, {temp} C', fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel('DL at SE (V); bar: VREF')
    save(figure, out)


def plot_access(out, supplies=(1.0, 1.08, 1.2, 1.32)):
    figure, axes = plt.subplots(figsize=SIZE)
    for temp, colour in ((-40, 'tab:blue'), (105, 'tab:red')):
        values = [printed_figure(run_folder(temp, vdd), 'tcq_ns') for vdd in supplies]
        axes.plot(supplies, values, 'o-', color=colour, label=f'ss, {temp} C')
    axes.axhline(5.0, color='k', lw=1, ls='--')
    axes.set_xlabel('VDD (V)')
    axes.set_ylabel('clock to data (ns)')
    axes.set_title('Worst access read, CLK high 4.4 ns (schematic, extracted tile)', fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


# -----------------------------------------------------------------------------
# Trim window (read by read)
# -----------------------------------------------------------------------------

def windows(path, supplies=(1.08, 1.32)):
    """Pass and fail of codes 0 to 7 at each supply end, from the trim_full
    line 'full sweep: windows P... at vdd_min, P... at vdd_max'."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r'^full sweep: windows ([PF]{8}) at vdd_min, ([PF]{8}) at vdd_max', text, re.MULTILINE)
    if not match:
        raise PlotError(f'{path}: no full sweep windows line')
    return {vdd: [mark == 'P' for mark in marks] for vdd, marks in zip(supplies, match.groups())}


def plot_trim(out, path=TRIM_LOG):
    found = windows(path)
    figure, axes = plt.subplots(figsize=(5.0, 2.0))
    for row, vdd in enumerate(sorted(found)):
        for code, passed in enumerate(found[vdd]):
            axes.add_patch(plt.Rectangle((code - 0.45, row - 0.4), 0.9, 0.8,
                                         color='tab:green' if passed else 'tab:red'))
    axes.set_xlim(-0.6, 7.6)
    axes.set_ylim(-0.6, len(found) - 0.4)
    axes.set_yticks(range(len(found)))
    axes.set_yticklabels([f'{vdd:g} V' for vdd in sorted(found)])
    axes.set_xticks(range(8))
    axes.set_xlabel('TRIM code (green: every test read passes)')
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog='plots', description='Datasheet curves')
    parser.add_argument('out', nargs='?', default='doc')
    args = parser.parse_args(argv)
    try:
        plot_droop(os.path.join(args.out, 'droop_vs_aggressors.png'))
        plot_levels(os.path.join(args.out, 'dl_at_se.png'))
        plot_access(os.path.join(args.out, 'access_vs_vdd.png'))
        plot_trim(os.path.join(args.out, 'trim_window.png'))
    except (PlotError, wave.WaveError, OSError) as error:
        print(f'plots: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
