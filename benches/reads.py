# =============================================================================
# reads.py  Read sequences of rom_macro and their judging
# =============================================================================

import os
import sys

from rom import gen
from benches import spice, wave

PERIOD = 8e-9
HIGH_MIN = 3.6e-9              # CLK high time, shortest
HIGH_MAX = 4.4e-9              # CLK high time, longest
HOLD_AFTER = 0.3e-9            # inputs change at the end of the hold time
OLD_BEFORE_FALL = 0.1e-9       # Q still holds the previous word this long before CLK fall
SAMPLE_NEW = 5.0e-9            # clock to valid data
SAMPLE_LATE = 7.8e-9           # end of the cycle, for reads below the supply range
Q_LOAD = '20f'
NOMINAL_CODE = 4               # the trim procedure's code on the nominal die at tt (trim_full)
WAVES = 'waves.txt'


class Read:
    """One cycle: TEST, address, the CLK high time and whether CEN is high,
    in which case Q must hold the word before."""

    def __init__(self, test, address, high=HIGH_MAX, idle=False):
        self.test = test
        self.address = address
        self.high = high
        self.idle = idle

    def row(self):
        return gen.ROWS + ((self.address >> 2) & 1) if self.test else self.address >> 2

    def select(self):
        return self.address & 3

    def word(self, cells):
        return gen.expected_word(cells, self.row(), self.select())


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def rises(reads, first):
    return [first + PERIOD * n for n in range(len(reads))]


def clock_points(reads, first, vdd):
    points = [(0.0, 0.0)]
    for read, rise in zip(reads, rises(reads, first)):
        points += [(rise, 0.0), (rise + spice.PULSE_EDGE, vdd),
                   (rise + read.high, vdd), (rise + read.high + spice.PULSE_EDGE, 0.0)]
    return points


def macro_lines(macro_path, vdd, reads, first, trim_code, ramp=None):
    """rom_macro with its supply, TRIM pins, inputs through 50 ohm and Q loads.
    CEN is high until the first read; inputs change HOLD_AFTER past each rise."""
    supply = f'PWL(0 0 {ramp:.4g} {vdd})' if ramp else f'DC {vdd}'
    lines = [f'.include {macro_path}',
             f'VSUP VDD 0 {supply}',
             'XROM CLK CEN TEST ' + ' '.join(f'A{i}' for i in range(8)) + ' TRIM2 TRIM1 TRIM0 '
             + ' '.join(f'Q{i}' for i in range(16)) + ' VDD 0 rom_macro']
    for index in range(3):
        level = 'VDD' if (trim_code >> index) & 1 else '0'
        lines.append(f'RTRIM{index} TRIM{index} {level} {spice.SOURCE_OHMS}')

    times = [0.0] + [rise - PERIOD + HOLD_AFTER for rise in rises(reads, first)]
    cen = [1] + [1 if read.idle else 0 for read in reads]
    test = [1] + [read.test for read in reads]
    address = [reads[0].address] + [read.address for read in reads]
    lines += spice.pwl_source('CLK', 'CLK', clock_points(reads, first, vdd))
    lines += spice.pwl_source('CEN', 'CEN', spice.logic_points(cen, times, vdd))
    lines += spice.pwl_source('TEST', 'TEST', spice.logic_points(test, times, vdd))
    for bit in range(8):
        levels = [(a >> bit) & 1 for a in address]
        lines += spice.pwl_source(f'A{bit}', f'A{bit}', spice.logic_points(levels, times, vdd))
    for bit in range(16):
        lines.append(f'CQ{bit} Q{bit} 0 {Q_LOAD}')
    return lines


def write_macro(setting, cells, *args):
    """rom_macro of the cell map in the run folder; args go to macro_netlist."""
    path = os.path.join(setting.folder, 'rom_macro.spice')
    with open(path, 'w') as handle:
        handle.write(gen.macro_netlist(cells, *args))
    return path


def bench_main(name, body):
    """Run a bench's body; a failed simulation or measurement exits 1."""
    try:
        body()
    except (spice.BenchError, gen.CodeError, wave.WaveError, OSError) as error:
        print(f'{name}: {error}', file=sys.stderr)
        sys.exit(1)


def q_vectors():
    return [f'v(Q{bit})' for bit in range(16)]


def transient(stop, step_max, vectors, extra=()):
    """Control block: one transient, then the waveform table."""
    return (['.control', 'set num_threads=1', 'save ' + ' '.join(vectors)]
            + list(extra)
            + [f'tran 10p {stop:.6g} 0 {step_max:.3g}', 'rusage all']
            + wave.write_lines(WAVES, vectors)
            + ['.endc'])


def table(setting, vectors):
    return wave.load(os.path.join(setting.folder, WAVES), vectors)


# -----------------------------------------------------------------------------
# Judging
# -----------------------------------------------------------------------------

def bit_level(volts, vdd):
    """1 or 0 at a clean level, None between 20% and 80% of VDD."""
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    return None


def judge(waves, reads, first, cells, vdd, sample_new=SAMPLE_NEW):
    """Checks made and passed. Each read is sampled at rise + 5.0 ns (or
    sample_new) against its word, and every read after the first also just
    before CLK fall (rise + 3.9 ns at the longest high time) against the word
    before, so a bit that merely holds its old value fails where the two
    words differ."""
    time = waves['time']
    checks = passed = 0
    previous = None
    for read, rise in zip(reads, rises(reads, first)):
        word = previous if read.idle else read.word(cells)
        if word is None:
            raise ValueError('a sequence cannot start with an idle cycle')
        samples = [(sample_new, word)]
        if previous is not None:
            samples.append((read.high - OLD_BEFORE_FALL, previous))
        for offset, want in samples:
            for bit in range(16):
                level = bit_level(wave.value_at(time, waves[f'v(Q{bit})'], rise + offset), vdd)
                checks += 1
                passed += level == (want >> bit) & 1
        previous = word
    return checks, passed


def clock_to_data(waves, reads, first, cells, vdd):
    """Per read, the latest 50% crossing of a Q bit that changes, from CLK
    rise; a changing bit with no crossing before the next rise counts as a
    whole period. Reads with no changing bit give None."""
    time = waves['time']
    result = []
    previous = None
    for read, rise in zip(reads, rises(reads, first)):
        word = previous if read.idle else read.word(cells)
        if previous is None:
            result.append(None)
            previous = word
            continue
        latest = None
        for bit in range(16):
            if ((word ^ previous) >> bit) & 1:
                found = wave.crossing(time, waves[f'v(Q{bit})'], vdd / 2,
                                      rise + read.high, min(rise + PERIOD, time[-1]))
                delay = PERIOD if found is None else found - rise
                latest = delay if latest is None else max(latest, delay)
        result.append(latest)
        previous = word
    return result
