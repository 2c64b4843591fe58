# =============================================================================
# trim_full.py  Trim procedure read by read on sixteen bit slices
# =============================================================================

import os
import resource
import sys
import time

import numpy as np

from rom import gen, procedure, trim
from benches import reads, spice, wave
from benches import trim as levels

SUPPLY_RAMP = 20e-9            # tester supply edge, 12 mV/ns
TRIM_EDGE = spice.PULSE_EDGE
READ_PERIOD = 6e-9             # see Read cycle below
SAMPLE = reads.SAMPLE_NEW      # Q sampled after the rise, as a tester would
STEP_MAX = 10e-9               # TMAX of the procedure's transient
TRAN_STOP = 10e-6              # never reached; each batch stops at its read
OPTIONS = ('chgtol=1e-13', 'trtol=20')   # see Tolerances below
HOLD_CORNER = 0.1e-9           # see Breakpoints below
VREF_LIMIT = 5e-3              # VREF from its tap, a bench check only

# -----------------------------------------------------------------------------
# Read cycle
# -----------------------------------------------------------------------------
# Reads keep the control timing of the trim bench and its shortest CLK high
# time, so DL develops as in the level-based reads. Only the low phase is
# cut, from 4.4 to 2.4 ns: precharge still has 1.75 ns, and Q is sampled
# 5.0 ns after the rise, before the next one.

# -----------------------------------------------------------------------------
# Tolerances
# -----------------------------------------------------------------------------
# The procedure's transient loosens the charge tolerance tenfold from the
# default and trtol from 7 to 20, at a third of the CPU. Its reads only pass
# or fail, against margins of 190 mV or more at tt. At code 4 the DL levels
# at SE stayed within 2 mV (1-reads) and 6 mV (0-reads) of a run at the
# trim bench's chgtol=1e-15 and 0.3 ns TMAX. reltol stays at 1e-4, since
# 1e-3 moved a 0-read by 11 mV. The level-based trim keeps its own deck
# options.

# -----------------------------------------------------------------------------
# Breakpoints
# -----------------------------------------------------------------------------
# Each source ends on a corner 0.1 ns after the stop of its batch. Once the
# run passes the last corner of a PWL source, ngspice sets that source's
# next breakpoint to the final time and never looks at its list again, so
# corners added by a later alter would be stepped over. From the second
# read on they were: steps of 140 ps crossed the CLK fall.

TEST_ROWS = (levels.T0, levels.T1)
FULL_ROWS = TEST_ROWS
VECTORS = ['v(se)', 'v(vref)'] + [f'v(q{bit})' for bit in range(gen.BITS)]


# =============================================================================
# Waveforms
# =============================================================================

def supplied(points, supply):
    """PWL corners of a unit-level signal times the supply. A level edge
    must not fall inside a supply ramp, where the product is not linear."""
    times = np.array(sorted({t for t, v in points} | {t for t, v in supply}))
    unit_times, unit_levels = zip(*points)
    supply_times, supply_levels = zip(*supply)
    values = np.interp(times, unit_times, unit_levels) * np.interp(times, supply_times, supply_levels)
    kept = [i for i in range(len(times))
            if i in (0, len(times) - 1) or not values[i - 1] == values[i] == values[i + 1]]
    return [(float(times[i]), float(values[i])) for i in kept]


def judged_word(volts, vdd, where):
    """Q levels as a word, bit 0 first; a level between 20% and 80% of
    VDD cannot be judged."""
    if len(volts) != gen.BITS:
        raise levels.TrimBenchError(f'{where}: {len(volts)} Q levels, expected {gen.BITS}')
    word = 0
    for bit, value in enumerate(volts):
        level = reads.bit_level(value, vdd)
        if level is None:
            raise levels.TrimBenchError(f'{where}: Q{bit} is undecided ({value:.3f} V)')
        word |= level << bit
    return word


def step_points(points, at, level, edge):
    """Append a step of a PWL list to level, starting at 'at'."""
    before = points[-1][1]
    if level != before:
        points += [(at, before), (at + edge, level)]


# =============================================================================
# Tester
# =============================================================================
# One transient from an operating point at vdd_min and code 0 runs through
# the whole procedure. Supply and TRIM changes and waits only move the
# tester's clock; each read appends its cycle to the control waveforms and
# resumes the transient to the read's Q sample.

class SliceTester(procedure.Tester):

    def __init__(self, bench, taps, vdd, temp):
        self.bench = bench
        self.session = bench.session
        self.folder = bench.setting.folder
        self.taps = taps
        self.temp = temp
        self.now = 0.0
        self.vdd = vdd
        self.supply = [(0.0, vdd)]
        self.code = 0
        self.trim = [[(0.0, 0.0)] for index in range(3)]
        self.cycles = []
        self.settled_check = True
        self.worst_vref = 0.0
        self.trace_path = os.path.join(self.folder, 'reads.txt')
        with open(self.trace_path, 'w') as handle:
            handle.write('read vdd code row select rise_ns se_ns vref_v word cpu_s\n')

    # changes
    def set_supply(self, volts):
        if volts != self.vdd:
            step_points(self.supply, self.now, volts, SUPPLY_RAMP)
            self.now += SUPPLY_RAMP
            self.vdd = volts
            self.settled_check = True

    def set_code(self, code):
        if code not in range(trim.CODES):
            raise levels.TrimBenchError(f'trim code {code!r} does not exist')
        if code != self.code:
            for index, points in enumerate(self.trim):
                step_points(points, self.now, (code >> index) & 1, TRIM_EDGE)
            self.now += TRIM_EDGE
            self.code = code
            self.settled_check = True

    def wait(self, seconds):
        self.now += seconds

    # reads
    def sources(self, stop):
        """PWL corners of every driven source, by source name, each held
        to a last corner just after the stop."""
        points = {net: supplied(unit, self.supply)
                  for net, unit in levels.control_points(self.cycles, 1.0, FULL_ROWS).items()}
        points['SUP'] = list(self.supply)
        for index, unit in enumerate(self.trim):
            points[f'TRIM{index}'] = supplied(unit, self.supply)
        for corners in points.values():
            corners.append((stop + HOLD_CORNER, corners[-1][1]))
        return points

    def read(self, row, select):
        index = len(self.cycles)
        cycle = levels.Cycle((TEST_ROWS[row], select), self.now)
        self.cycles.append(cycle)
        self.now = cycle.rise + READ_PERIOD
        sample = cycle.rise + SAMPLE
        stop = sample + 0.05e-9

        commands = [f'alter @v{net.lower()}[pwl] = [ {levels.pwl_body(points)} ]'
                    for net, points in self.sources(stop).items()]
        commands += ['delete all', f'stop when time > {stop:.12g}']
        if index == 0:
            commands = ([f'option temp={self.temp:g}'] + [f'option {option}' for option in OPTIONS] + commands
                        + ['destroy all', 'save ' + ' '.join(VECTORS),
                           f'tran 10p {TRAN_STOP:.6g} 0 {STEP_MAX:.3g}'])
        else:
            commands.append('resume')

        # SE must fire at the fall, and every Q must sit at a clean level
        names = [f'r{index}se', f'r{index}vref'] + [f'r{index}q{bit}' for bit in range(gen.BITS)]
        commands += [f'meas tran {names[0]} when v(se)={self.vdd / 2:.6g} rise=1 '
                     f'from={cycle.rise:.12g} to={cycle.fall + levels.SE_WINDOW:.12g}',
                     f'meas tran {names[1]} find v(vref) at={cycle.rise:.12g}']
        commands += [f'meas tran {name} find v(q{bit}) at={sample:.12g}' for bit, name in enumerate(names[2:])]
        path = os.path.join(self.folder, 'read.txt')
        commands.append(f'print {" ".join(names)} > {path}')
        text = self.session.batch(commands)
        if index == 0:
            self.bench.check_temperature(text, self.temp)
        values = [levels.printed_value(path, name) for name in names]
        os.remove(path)
        if values[0] < cycle.fall:
            raise levels.TrimBenchError(f'read {index}: SE rose {(cycle.fall - values[0]) * 1e9:.3f} ns '
                                        f'before the CLK fall')

        word = judged_word(values[2:], self.vdd, f'read {index} (T{row} at k = {select}, code {self.code}, '
                                                 f'{self.vdd:g} V)')

        # VREF after each wake-up wait against its tap
        vref = values[1]
        if self.settled_check:
            error = abs(vref - self.taps[self.vdd][self.code])
            self.worst_vref = max(self.worst_vref, error)
            if error > VREF_LIMIT:
                raise levels.TrimBenchError(f'VREF {vref:.4f} V at code {self.code}, {self.vdd:g} V after the '
                                            f'wake-up time is not tap {self.taps[self.vdd][self.code]:.4f} V')
            self.settled_check = False
        with open(self.trace_path, 'a') as handle:
            handle.write(f'{index} {self.vdd:g} {self.code} {row} {select} {cycle.rise * 1e9:.3f} '
                         f'{(values[0] - cycle.fall) * 1e9:.3f} {vref:.5f} 0x{word:04X} '
                         f'{process_cpu(self.session.process):.1f}\n')
        return word


# =============================================================================
# Main
# =============================================================================

def process_cpu(process):
    """CPU seconds of a running child, from /proc."""
    with open(f'/proc/{process.pid}/stat') as handle:
        fields = handle.read().rsplit(')', 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')


def check_rows(cells):
    """The test rows of the slices must hold the words the procedure expects."""
    for row, select, expected in procedure.READS:
        word = gen.expected_word(cells, TEST_ROWS[row], select)
        if word != expected:
            raise levels.TrimBenchError(f'T{row} at k = {select} holds 0x{word:04X}, '
                                        f'the procedure expects 0x{expected:04X}')


def main():
    setting = spice.Setting()
    started = time.monotonic()
    cells = gen.cell_map(gen.read_code(levels.CODE))
    check_rows(cells)
    slices_path = levels.write_slices(setting, cells, FULL_ROWS)
    session = levels.Session(setting.folder, levels.write_deck(setting, slices_path, FULL_ROWS))
    try:
        bench = levels.TrimBench(setting, session, cells, FULL_ROWS)

        # level-based code
        level = levels.LevelTrim(bench, setting.vdd_min, setting.vdd_max)
        level_cpu = process_cpu(session.process)

        # procedure, read by read
        tester = SliceTester(bench, level.taps, setting.vdd_min, levels.TRIM_TEMP)
        result = procedure.run(tester, setting.vdd_min, setting.vdd_max)
    finally:
        session.close()

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = usage.ru_utime + usage.ru_stime
    print(f'procedure windows {result.describe()} (code 0 first), '
          f'{len(tester.cycles)} reads over {tester.now * 1e9:.0f} ns, '
          f'VREF within {tester.worst_vref * 1e3:.2f} mV of its tap after each wait')
    print(f'level-based windows {trim.describe(level.passes[setting.vdd_min])} at vdd_min, '
          f'{trim.describe(level.passes[setting.vdd_max])} at vdd_max')
    print(f'ngspice CPU {total:.1f} s ({level_cpu:.1f} s level-based, {total - level_cpu:.1f} s procedure), '
          f'wall {time.monotonic() - started:.1f} s')
    spice.figure('code', result.code)
    spice.figure('code_level', level.code)
    spice.figure('code_error', abs(result.code - level.code))
    spice.figure('nominal_code_error', abs(result.code - reads.NOMINAL_CODE))


if __name__ == '__main__':
    try:
        main()
    except (levels.TrimBenchError, spice.BenchError, gen.CodeError, wave.WaveError, trim.TrimError,
            ValueError, OSError) as error:
        print(f'trim_full: {error}', file=sys.stderr)
        sys.exit(1)
