# =============================================================================
# trim.py  Trim code and trimmed margins on sixteen bit slices
# =============================================================================

import math
import os
import re
import resource
import subprocess
import sys
import time

from rom import gen, slices, trim
from benches import spice, wave

CODE = 'tests/cases/loadcases.hex'
TRIM_TEMP = 27                 # production trim temperature, one code per die
SEARCH_CODE = 4                # trip levels for the windows are found here
RESOLUTION = 3e-3              # trip search, volts of held DL
STEP_FIRST = 96e-3             # search step with no earlier trip; offsets seen reach +52 mV
STEP_PRIOR = 3e-3              # search step around an earlier trip
SEARCH_STEPS = 20
BAND_LIMIT = 40e-3             # widest overlap of 1 and 0 decisions taken as a trip band
STEP_MAX = 0.3e-9              # TMAX of every transient
TRAN_STOP = 1e-6               # never reached; each run stops at its last cycle
HOLD_CORNER = 0.1e-9           # last corner of every source past a batch

# -----------------------------------------------------------------------------
# Read timing
# -----------------------------------------------------------------------------
# The bench drives what rom_ctrl would: precharge off and the unselected
# parity clamped at the rise, the word line and column select 0.9 ns later,
# SE from rom_sedrv at the fall, SE and the word line off 0.66 ns after the
# fall, then precharge. The CLK high time is the shortest allowed.

FIRST = 0.3e-9
PERIOD = 8e-9
HIGH = 3.6e-9
PRE_OFF = 0.25e-9
WL_ON = 0.9e-9
SENSE_ON = 0.66e-9             # RDENB low, after the rise
READ_END = 0.66e-9             # SE and word line off, after the fall
PRE_ON = 0.9e-9                # after the fall
Q_SAMPLE = 1.0e-9              # after the fall
SE_WINDOW = 0.4e-9
WL_OFF_FIRST = 0.06e-9         # earliest word-line-off time after WL_ON
Q_LOAD = '20f'

# Search reads end early. A held level does not depend on how long the line
# developed, so the fall comes SEARCH_HOLD after the word line is off at the
# lowest level searched, and the next rise SEARCH_TAIL later, by which time
# precharge has restored DL to within 0.1 mV.
SEARCH_HOLD = 0.5e-9           # word line off to the CLK fall, least
SEARCH_SPAN = 0.15             # lowest level searched, below VREF
SEARCH_TAIL = 3.6e-9           # fall to the next rise
TIME_GRID = 0.1e-9             # search high times are whole multiples

# -----------------------------------------------------------------------------
# Reads (row, column select)
# -----------------------------------------------------------------------------
# Test rows read 1-cells in the worst pattern at their own select and 0-cells
# at the other. Rows 4 to 7 of the load-case code hold the 1-reads of cases 1,
# 32 and 63 (rows 4 and 5) and the heaviest 0-reads (rows 6 and 7).

T0, T1 = gen.ROWS, gen.ROWS + 1
TEST_READS = ((T0, 0), (T1, 1), (T0, 1), (T1, 0))
CASE_READS = ((4, 0), (5, 1), (6, 2), (7, 3))
SEARCH_READ = (T0, 1)
FULL_ROWS = (4, 5, 6, 7, T0, T1)


class TrimBenchError(RuntimeError):
    pass


# =============================================================================
# ngspice session
# =============================================================================
# One ngspice process in pipe mode holds the sample's mismatch draw through
# every analysis, while the trip search picks each step from the last one.
# ngspice's own stdout lags its echo, so each batch of commands ends by
# touching a marker file, and results come back through files.

_ERRORS = (r'^\s*Error', r'[Tt]imestep too small', r'simulation\(s\) aborted',
           r'no such vector', r'failed', r'circuit not parsed')


class Session:

    def __init__(self, folder, deck, timeout=1800):
        self.folder = folder
        self.log_path = os.path.join(folder, 'trim.log')
        self.timeout = timeout
        self.count = 0
        self.seen = 0
        self.log = open(self.log_path, 'w')
        self.process = subprocess.Popen(['ngspice', '-p', deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=self.log, stderr=subprocess.STDOUT, text=True)
        self.batch(['set num_threads=1'])

    def batch(self, commands):
        """Run commands, wait for them, return the new log text."""
        self.count += 1
        marker = os.path.join(self.folder, f'done{self.count}')
        self.process.stdin.write('\n'.join(commands) + f'\nshell touch {marker}\n')
        self.process.stdin.flush()
        start = time.monotonic()
        while not os.path.exists(marker):
            if self.process.poll() is not None:
                raise TrimBenchError(f'ngspice stopped (exit {self.process.returncode}), see {self.log_path}')
            if time.monotonic() - start > self.timeout:
                raise TrimBenchError(f'ngspice gave no answer in {self.timeout} s, see {self.log_path}')
            time.sleep(0.005)
        os.remove(marker)
        with open(self.log_path) as handle:
            handle.seek(self.seen)
            text = handle.read()
            self.seen = handle.tell()
        for pattern in _ERRORS:
            found = re.search(pattern, text, re.MULTILINE)
            if found:
                line = text[text.rfind('\n', 0, found.start()) + 1:text.find('\n', found.end())]
                raise TrimBenchError(f'ngspice: {line.strip()} (see {self.log_path})')
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write('quit\n')
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


def analysis_temperature(text):
    found = re.findall(r'Doing analysis at TEMP = ([-+0-9.eE]+)', text)
    if not found:
        raise TrimBenchError('ngspice reported no analysis temperature')
    return float(found[-1])


def printed_value(path, name):
    """Value of one 'name = value' line that ngspice printed to a file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TrimBenchError(f'{path}: {error.strerror}')
    found = re.search(rf'^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$', text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise TrimBenchError(f'{path}: no value of {name}')
    return float(found.group(1))


# =============================================================================
# Control waveforms
# =============================================================================

class Cycle:
    """One read: (row, select), its rise and CLK high time, and either None
    or each slice's own word-line-off time. A search read is shorter."""

    def __init__(self, read, rise, high=HIGH, wl_off=None):
        self.read = read
        self.rise = rise
        self.high = high
        self.wl_off = wl_off
        self.period = PERIOD if wl_off is None else high + SEARCH_TAIL

    @property
    def fall(self):
        return self.rise + self.high

    @property
    def end(self):
        return self.fall + Q_SAMPLE + 0.05e-9


def pulse_points(intervals, vdd, active_high=True):
    """PWL corners of a signal that is active over each (start, stop)."""
    idle, active = (0, 1) if active_high else (1, 0)
    levels, times = [idle], [0.0]
    for start, stop in intervals:
        levels += [active, idle]
        times += [start, stop]
    return spice.logic_points(levels, times, vdd)


def control_points(cycles, vdd, full_rows=FULL_ROWS):
    """PWL points of every driven net over a list of Cycle."""
    rises = [cycle.rise for cycle in cycles]
    falls = [cycle.fall for cycle in cycles]
    reads = [cycle.read for cycle in cycles]
    read_window = [(rise + PRE_OFF, fall + PRE_ON) for rise, fall in zip(rises, falls)]
    points = {
        'CLK': pulse_points(list(zip(rises, falls)), vdd),
        'PRE_B': pulse_points(read_window, vdd),
        'RDENB': pulse_points([(rise + SENSE_ON, fall + READ_END) for rise, fall in zip(rises, falls)],
                              vdd, active_high=False),
    }

    # the clamped parity is the one that the select does not have
    for net, parity in (('CLMP_B_E', 1), ('CLMP_B_O', 0)):
        chosen = [span for span, (row, select) in zip(read_window, reads) if select % 2 == parity]
        points[net] = pulse_points(chosen, vdd, active_high=False)

    selects = [(rise + WL_ON, fall + READ_END) for rise, fall in zip(rises, falls)]
    for k in range(gen.MUX):
        chosen = [span for span, (row, select) in zip(selects, reads) if select == k]
        points[f'Y{k}'] = pulse_points(chosen, vdd)
        points[f'YB{k}'] = pulse_points(chosen, vdd, active_high=False)

    for row in full_rows:
        for bit in range(gen.BITS):
            chosen = []
            for span, cycle in zip(selects, cycles):
                if cycle.read[0] == row:
                    chosen.append((span[0], span[1] if cycle.wl_off is None else cycle.wl_off[bit]))
            points[slices.word_line(row, bit)] = pulse_points(chosen, vdd)
    return points


def pwl_body(points):
    """PWL corners at full time precision. Six digits round a corner after
    100 ns to 1 ps, which moves a held level by about 2 mV."""
    return ' '.join(f'{t:.12g} {v:.6g}' for t, v in points)


# =============================================================================
# Measurements
# =============================================================================

def se_time(time_points, se, fall, vdd):
    """SE at 50% of VDD, rising, in the window after the CLK fall."""
    found = wave.crossing(time_points, se, vdd / 2, fall - 0.05e-9, fall + SE_WINDOW)
    if found is None:
        raise wave.WaveError(f'SE does not rise within {SE_WINDOW * 1e9:.2g} ns of the CLK fall at {fall * 1e9:.4g} ns')
    return found


def sample_reads(waves, falls, vdd, undecided_ok=False):
    """DL of each slice at SE and the decision on Q, for each cycle given
    by its CLK fall. An SA left undecided gives None where undecided_ok,
    else an error."""
    time_points = waves['time']
    levels, decisions = [], []
    for index, fall in enumerate(falls):
        at = se_time(time_points, waves['v(se)'], fall, vdd)
        levels.append([wave.value_at(time_points, waves[f'v(dl{bit})'], at) for bit in range(gen.BITS)])
        row = []
        for bit in range(gen.BITS):
            q = wave.value_at(time_points, waves[f'v(q{bit})'], fall + Q_SAMPLE)
            if 0.2 * vdd < q < 0.8 * vdd:
                if not undecided_ok:
                    raise wave.WaveError(f'cycle {index}: Q{bit} is undecided ({q:.3f} V) '
                                         f'{Q_SAMPLE * 1e9:.2g} ns after the fall')
                row.append(None)
            else:
                row.append(q > vdd / 2)
        decisions.append(row)
    return levels, decisions


def worst_margins(levels, expected, trips):
    """Least (DL - trip) of the 1-reads and least (trip - DL) of the 0-reads.
    levels[read][bit] are DL at SE, expected[read][bit] the cell values and
    trips[bit] a level or a band (low, high), whose high edge serves the
    1-reads and low edge the 0-reads."""
    bands = [trip if isinstance(trip, tuple) else (trip, trip) for trip in trips]
    ones, zeros = [], []
    for read_levels, read_bits in zip(levels, expected):
        if len(read_levels) != len(bands) or len(read_bits) != len(bands):
            raise ValueError('levels, cells and trip levels differ in count')
        for level, bit, (low, high) in zip(read_levels, read_bits, bands):
            (ones if bit else zeros).append(level - high if bit else low - level)
    if not ones or not zeros:
        raise ValueError('margins need at least one 1-read and one 0-read')
    return min(ones), min(zeros)


def code_passes(levels, expected, offsets, vref):
    """A code passes when every 1-read DL lies above and every 0-read DL
    below the slice's trip level at that code's VREF."""
    bands = [offset if isinstance(offset, tuple) else (offset, offset) for offset in offsets]
    trips = [(vref + low, vref + high) for low, high in bands]
    margin_one, margin_zero = worst_margins(levels, expected, trips)
    return margin_one > 0 and margin_zero > 0


# -----------------------------------------------------------------------------
# Trip search
# -----------------------------------------------------------------------------

class TripSearch:
    """Search of one SA's trip level on held DL levels. The lowest level read
    as 1 and the highest read as 0 bound it; the search stops when the two
    lie within resolution. An SA whose decisions overlap (a 1 below a 0) has
    a trip band instead, whose edges are taken as they stand."""

    def __init__(self, guess, step, resolution=RESOLUTION, floor=None, ceiling=None):
        self.guess = guess
        self.step = step
        self.resolution = resolution
        self.upper = None
        self.lower = None
        self.floor = floor         # full 0-read and 1-read, bounds far off
        self.ceiling = ceiling
        self.steps = 0
        self.aim = None
        self.widening = False
        self.retry = False

    def done(self):
        return self.upper is not None and self.lower is not None and \
            self.upper - self.lower <= self.resolution * (1 + 1e-6)

    def band(self):
        """Trip band (low, high): a 1-read must lie above high, a 0-read
        below low."""
        if not self.done():
            raise ValueError('trip search has not converged')
        return min(self.upper, self.lower), max(self.upper, self.lower)

    def trip(self):
        low, high = self.band()
        return (low + high) / 2

    def target(self):
        self.widening = self.upper is None or self.lower is None
        if (self.upper is None and self.lower is None) or self.retry:
            self.widening = self.retry = False
            value = self.guess
        elif self.upper is None:
            value = self.lower + self.step
            if self.ceiling is not None and value >= self.ceiling:
                value = (self.lower + self.ceiling) / 2
        elif self.lower is None:
            value = self.upper - self.step
            if self.floor is not None and value <= self.floor:
                value = (self.upper + self.floor) / 2
        else:
            value = (self.upper + self.lower) / 2
        self.aim = value
        return value

    def add(self, level, reads_one):
        self.steps += 1
        if self.floor is not None and level < self.floor:
            raise ValueError(f'held level {level:.4f} V lies below a full 0-read')
        if reads_one:
            self.upper = level if self.upper is None else min(self.upper, level)
        else:
            self.lower = level if self.lower is None else max(self.lower, level)
        if self.done() and self.lower - self.upper > BAND_LIMIT:
            raise ValueError(f'read 1 at {self.upper:.4f} V and 0 at {self.lower:.4f} V, '
                             f'a band wider than {BAND_LIMIT * 1e3:g} mV')

        # A held level far from its aim has not tried that level. The first
        # read lands far off before the hold map has any held level, so the
        # guess is tried once more, and the step is doubled only after an
        # outward read that landed near its aim.
        missed = self.aim is not None and abs(level - self.aim) > self.step / 2
        self.retry = self.steps == 1 and missed and not self.done()
        if self.widening and not missed:
            self.step *= 2
        self.widening = False


class HoldMap:
    """Word-line-off time, from the cycle's rise, that holds one slice's DL
    at a level. DL goes on falling after the word line is off, by 60 mV or
    more, until it meets its bit line, so the seed read's DL alone misplaces
    the level. The map shifts the seed curve by the error of the nearest
    held level, and once two held levels are known it uses the line through
    the two nearest, those on both sides of the level where there are any."""

    def __init__(self, seed_time, seed_values, seed_rise, earliest, latest, correction=0.0):
        self.seed_time = seed_time
        self.seed_values = seed_values
        self.seed_rise = seed_rise
        self.earliest = earliest
        self.latest = latest
        self.correction = correction
        self.points = []

    def seed_level(self, offset):
        return wave.value_at(self.seed_time, self.seed_values, self.seed_rise + offset)

    def add(self, offset, held):
        self.points.append((offset, held))

    def nearest_correction(self, level):
        if not self.points:
            return self.correction
        offset, held = min(self.points, key=lambda point: abs(point[1] - level))
        return held - self.seed_level(offset)

    def time_for(self, level):
        pair = self._pair(level)
        if pair:
            (t1, h1), (t2, h2) = pair
            offset = t1 + (level - h1) * (t2 - t1) / (h2 - h1)
        else:
            offset = self._seed_time_for(level - self.nearest_correction(level))
        return min(max(offset, self.earliest), self.latest)

    def _pair(self, level):
        above = [point for point in self.points if point[1] >= level]
        below = [point for point in self.points if point[1] < level]
        if above and below:
            pair = (min(above, key=lambda point: point[1]), max(below, key=lambda point: point[1]))
        elif len(self.points) >= 2:
            pair = tuple(sorted(self.points, key=lambda point: abs(point[1] - level))[:2])
        else:
            return None
        (t1, h1), (t2, h2) = pair
        # held level falls as the word line stays on; anything else is noise
        if abs(h1 - h2) < 0.2e-3 or (t2 - t1) * (h2 - h1) >= 0:
            return None
        return pair

    def _seed_time_for(self, level):
        start = self.seed_rise + self.earliest
        stop = self.seed_rise + self.latest
        found = wave.crossing(self.seed_time, self.seed_values, level, start, stop)
        if found is None:
            return self.earliest if self.seed_level(self.earliest) < level else self.latest
        return found - self.seed_rise


def search_high(seed_time, seed_values, seed_rise, lowest):
    """CLK high time of the search reads: SEARCH_HOLD after the latest
    slice's seed DL reaches the lowest level searched, on TIME_GRID, never
    beyond HIGH."""
    latest = seed_rise + HIGH - SEARCH_HOLD
    high = WL_ON + WL_OFF_FIRST + SEARCH_HOLD
    for values in seed_values:
        found = wave.crossing(seed_time, values, lowest, seed_rise + WL_ON, latest)
        if found is None:
            return HIGH
        high = max(high, found - seed_rise + SEARCH_HOLD)
    return min(HIGH, TIME_GRID * math.ceil(high / TIME_GRID - 1e-6))


def tap_nodes(netlist):
    """Tap nodes of rom_vref in the netlist under simulation, code order."""
    inside, taps = False, set()
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == '.subckt':
                inside = len(words) > 1 and words[1].lower() == 'rom_vref'
            elif inside and words and words[0].lower().startswith('.ends'):
                inside = False
            elif inside:
                taps.update(word.upper() for word in words[1:] if re.fullmatch(r'TAP[0-9]+', word, re.I))
    names = [f'TAP{code}' for code in range(trim.CODES)]
    if not set(names) <= taps:
        raise TrimBenchError(f'{netlist}: rom_vref has no nodes {", ".join(n for n in names if n not in taps)}')
    return [f'v(xs.xvref.{name.lower()})' for name in names]


# =============================================================================
# Bench
# =============================================================================
# Each condition (temperature, supply, trim code) is one transient that
# starts from an operating point and is extended a cycle or a few at a time
# by stop and resume, so the trip search pays for no further operating point.

class Condition:

    def __init__(self, bench, temp, vdd, code):
        self.bench = bench
        self.session = bench.session
        self.temp, self.vdd, self.code = temp, vdd, code
        self.cycles = []
        self.waves = None
        self.taps = None

    def run(self, reads, high=HIGH, wl_off=None):
        """Append reads and simulate to their end; return the new cycles.
        A search read gives its CLK high time and each slice's word-line-off
        time from the rise."""
        first = len(self.cycles)
        for read in reads:
            rise = self.cycles[-1].rise + self.cycles[-1].period if self.cycles else FIRST
            off = None if wl_off is None else [rise + offset for offset in wl_off]
            self.cycles.append(Cycle(read, rise, high, off))
        # Each source ends on a corner just past this batch. Once the run has
        # passed a source's last corner, ngspice stops reading its list, so
        # the corners that a later alter adds would not be breakpoints.
        commands = []
        end = self.cycles[-1].end + HOLD_CORNER
        for net, points in control_points(self.cycles, self.vdd, self.bench.full_rows).items():
            points = points + [(end, points[-1][1])]
            commands.append(f'alter @v{net.lower()}[pwl] = [ {pwl_body(points)} ]')
        commands += ['delete all', f'stop when time > {self.cycles[-1].end:.12g}']
        if first == 0:
            commands = ([f'option temp={self.temp:g}', f'alter vsup dc = {self.vdd:.6g}']
                        + self.bench.code_commands(self.code, self.vdd) + commands
                        + ['destroy all', 'save ' + ' '.join(self.bench.vectors),
                           f'tran 10p {TRAN_STOP:.6g} 0 {STEP_MAX:.3g}'])
        else:
            commands.append('resume')
        path = os.path.join(self.bench.setting.folder, 'waves.txt')
        text = self.session.batch(commands + wave.write_lines(path, self.bench.vectors))
        if first == 0:
            self.bench.check_temperature(text, self.temp)
        self.bench.transients += first == 0
        self.bench.cycles += len(reads)
        self.waves = wave.load(path, self.bench.vectors)
        if self.waves['time'][-1] < self.cycles[-1].end - 1e-12:
            raise TrimBenchError(f'transient stopped at {self.waves["time"][-1] * 1e9:.4g} ns, '
                                 f'before the end of its reads')
        if first == 0:
            self.taps = [float(self.waves[node][0]) for node in self.bench.taps]
            vref = float(self.waves['v(vref)'][0])
            if abs(vref - self.taps[self.code]) > 1e-3:
                raise TrimBenchError(f'VREF {vref:.4f} V at code {self.code} is not tap '
                                     f'{self.code} ({self.taps[self.code]:.4f} V)')
        return self.cycles[first:]

    def reads(self, reads):
        cycles = self.run(reads)
        return sample_reads(self.waves, [cycle.fall for cycle in cycles], self.vdd)

    def search(self, seed_index, seed_levels, ceilings, prior_offsets=None):
        """Trip level of every SA at this condition's code, by word-line-off
        time on the search read. The seed is the same read at full
        development, earlier in this transient."""
        vref = self.taps[self.code]
        step = STEP_PRIOR if prior_offsets else STEP_FIRST
        searches = []
        for bit in range(gen.BITS):
            guess = vref + sum(prior_offsets[bit]) / 2 + step / 2 if prior_offsets else vref
            searches.append(TripSearch(guess, step, floor=seed_levels[bit], ceiling=ceilings[bit]))
        seed_time = self.waves['time'].copy()
        seed = [self.waves[f'v(dl{bit})'].copy() for bit in range(gen.BITS)]
        seed_rise = self.cycles[seed_index].rise
        high = search_high(seed_time, seed, seed_rise, vref - SEARCH_SPAN)
        maps = [HoldMap(seed_time, seed[bit], seed_rise, WL_ON + WL_OFF_FIRST, high - SEARCH_HOLD,
                        self.bench.corrections[bit]) for bit in range(gen.BITS)]
        for _ in range(SEARCH_STEPS):
            if all(search.done() for search in searches):
                break
            targets = [search.trip() if search.done() else search.target() for search in searches]
            offsets = [hold.time_for(target) for hold, target in zip(maps, targets)]
            cycle, = self.run([SEARCH_READ], high, offsets)
            levels, decisions = sample_reads(self.waves, [cycle.fall], self.vdd, undecided_ok=True)
            # An SA still undecided 1 ns after the fall sits within a few mV
            # of its trip level; it counts as a 0, which errs high.
            for bit, search in enumerate(searches):
                if search.done():
                    continue
                held = levels[0][bit]
                maps[bit].add(offsets[bit], held)
                search.add(held, bool(decisions[0][bit]))
                self.bench.trace(self, bit, search.steps, targets[bit], offsets[bit], held, decisions[0][bit])
        open_bits = [bit for bit, search in enumerate(searches) if not search.done()]
        if open_bits:
            raise TrimBenchError(f'trip search of SA {", ".join(map(str, open_bits))} did not reach '
                                 f'{RESOLUTION * 1e3:g} mV in {SEARCH_STEPS} steps')
        self.bench.corrections = [hold.nearest_correction(search.trip()) for hold, search in zip(maps, searches)]
        return [search.band() for search in searches], max(search.steps for search in searches)


class TrimBench:

    def __init__(self, setting, session, cells, full_rows=FULL_ROWS):
        self.setting = setting
        self.session = session
        self.cells = cells
        self.full_rows = full_rows
        self.taps = tap_nodes(setting.netlist)
        self.vectors = (['v(se)', 'v(vref)'] + [f'v(dl{bit})' for bit in range(gen.BITS)]
                        + [f'v(q{bit})' for bit in range(gen.BITS)] + self.taps)
        self.transients = 0
        self.cycles = 0
        self.corrections = [0.0] * gen.BITS
        self.trace_path = os.path.join(setting.folder, 'search.txt')
        with open(self.trace_path, 'w') as handle:
            handle.write('temp vdd code bit step target_v wl_off_ns held_v reads\n')

    def trace(self, condition, bit, step, target, offset, held, decision):
        with open(self.trace_path, 'a') as handle:
            handle.write(f'{condition.temp:g} {condition.vdd:g} {condition.code} {bit} {step} {target:.5f} '
                         f'{offset * 1e9:.4f} {held:.5f} {"-" if decision is None else int(decision)}\n')

    def expected(self, reads):
        return [[int(self.cells[row, gen.column(bit, select)]) for bit in range(gen.BITS)]
                for row, select in reads]

    @staticmethod
    def code_commands(code, vdd):
        return [f'alter vtrim{index} dc = {vdd if (code >> index) & 1 else 0:.6g}' for index in range(3)]

    @staticmethod
    def check_temperature(text, temp):
        seen = analysis_temperature(text)
        if abs(seen - temp) > 1e-6:
            raise TrimBenchError(f'analysis ran at {seen:g} C, expected {temp:g} C')

    def trip_levels(self, condition, reads, levels, prior_offsets=None):
        """Trip levels at the condition's code, seeded by a full search read
        among reads, and as offsets from its VREF."""
        if any(self.expected([SEARCH_READ])[0]):
            raise TrimBenchError('the search read must read 0-cells only')
        seed = reads.index(SEARCH_READ)
        expected = self.expected(reads)
        ceilings = [min(level[bit] for level, cell in zip(levels, expected) if cell[bit]) if
                    any(cell[bit] for cell in expected) else None for bit in range(gen.BITS)]
        trips, steps = condition.search(seed, levels[seed], ceilings, prior_offsets)
        vref = condition.taps[condition.code]
        return trips, [(low - vref, high - vref) for low, high in trips], steps


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck_lines(setting, slices_path, vdd, full_rows=FULL_ROWS):
    # The supply node is not named VDD because ngspice turns a node that
    # shares its name with a parameter into '{vdd}' on an instance line of
    # 100 or more nodes, which leaves the slices unpowered.
    lines = [f'.include {slices_path}',
             f'VSUP SUPPLY 0 DC {vdd}']

    # TRIM pins are static and are driven without the 50 ohm resistor. Behind
    # it each pin was a node with no capacitance but PSP gate charge, on which
    # Newton iteration failed during the trip search ('timestep too small',
    # trouble with node trim0).
    for index in range(3):
        lines.append(f'VTRIM{index} TRIM{index} 0 DC 0')
    for net, points in control_points([Cycle(SEARCH_READ, FIRST)], vdd, full_rows).items():
        lines += spice.pwl_source(net, net, points)
    for bit in range(gen.BITS):
        lines.append(f'CQ{bit} Q{bit} 0 {Q_LOAD}')
    nodes = slices.ports(full_rows).rsplit(' ', 2)[0]
    lines.append(f'XS {nodes} SUPPLY 0 rom_slices')
    return lines


# The charge tolerance is a tenth of the default. At the default the step
# control let the held level of a bit line vary from read to read with the
# step sequence, so the same word-line-off time held DL at levels that
# scattered by +-5 mV and the trip search of some SAs did not close to 3 mV.
# At 1e-16 C the same reads repeat to 0.5 mV, at about 2.5 times the CPU.
def write_deck(setting, slices_path, full_rows=FULL_ROWS):
    deck = os.path.join(setting.folder, 'trim.sp')
    text = ['trim bench of rom256x16',
            f'.include {setting.header}',
            f'.include {setting.netlist}',
            '.options klu method=gear reltol=1e-4 chgtol=1e-15']
    text += deck_lines(setting, slices_path, setting.vdd_min, full_rows)
    text.append('.end')
    with open(deck, 'w') as handle:
        handle.write('\n'.join(text) + '\n')
    spice.write_spiceinit(setting.folder, setting.pdk_root)
    return deck


# =============================================================================
# Main
# =============================================================================

def describe_bands(offsets):
    return (f'{min(low for low, high in offsets) * 1e3:+.1f} to {max(high for low, high in offsets) * 1e3:+.1f} mV '
            f'(widest band {max(high - low for low, high in offsets) * 1e3:.1f} mV)')


class LevelTrim:
    """Production trim at TRIM_TEMP judged from DL levels against the trip
    levels found at SEARCH_CODE: the window and taps at each supply, the
    chosen code, and the trip offsets found at vdd_min."""

    def __init__(self, bench, vdd_min, vdd_max):
        self.passes, self.taps, self.offsets = {}, {}, None
        for vdd in (vdd_min, vdd_max):
            condition = Condition(bench, TRIM_TEMP, vdd, SEARCH_CODE)
            levels, decisions = condition.reads(TEST_READS)
            trips, offsets, steps = bench.trip_levels(condition, TEST_READS, levels, self.offsets)
            self.offsets = self.offsets or offsets
            expected = bench.expected(TEST_READS)
            self.passes[vdd] = [code_passes(levels, expected, offsets, condition.taps[code])
                                for code in range(trim.CODES)]
            self.taps[vdd] = condition.taps
            print(f'trim at {vdd:g} V, {TRIM_TEMP} C: window {trim.describe(self.passes[vdd])} (code 0 first), '
                  f'taps {" ".join(f"{tap:.4f}" for tap in condition.taps)} V, '
                  f'trip offsets {describe_bands(offsets)}, {steps} search steps')
        self.code = trim.choose(self.passes[vdd_min], self.passes[vdd_max])


def write_slices(setting, cells, full_rows=FULL_ROWS):
    device = gen.zero_cell_device(setting.netlist)
    path = os.path.join(setting.folder, 'rom_slices.spice')
    with open(path, 'w') as handle:
        handle.write(slices.slices_netlist(cells, full_rows, device))
    return path


def main():
    setting = spice.Setting()
    started = time.monotonic()
    cells = gen.cell_map(gen.read_code(CODE))
    slices_path = write_slices(setting, cells)
    session = Session(setting.folder, write_deck(setting, slices_path))
    try:
        bench = TrimBench(setting, session, cells)

        # production trim at one temperature
        level = LevelTrim(bench, setting.vdd_min, setting.vdd_max)
        code, prior = level.code, level.offsets

        # margins at the run temperature, code held
        condition = Condition(bench, setting.temp, setting.vdd_min, code)
        reads = CASE_READS + (SEARCH_READ,)
        levels, decisions = condition.reads(reads)
        trips, offsets, steps = bench.trip_levels(condition, reads, levels, prior)
        margin_one, margin_zero = worst_margins(levels[:len(CASE_READS)], bench.expected(CASE_READS), trips)
        print(f'margins at {setting.vdd_min:g} V, {setting.temp:g} C, code {code}: VREF '
              f'{condition.taps[code]:.4f} V, trip offsets {describe_bands(offsets)}, {steps} search steps')
    finally:
        session.close()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f'ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s for {bench.transients} transients '
          f'of {bench.cycles} cycles, wall {time.monotonic() - started:.1f} s')
    spice.figure('code', code)
    spice.figure('margin_one_mv', margin_one * 1e3)
    spice.figure('margin_zero_mv', margin_zero * 1e3)


if __name__ == '__main__':
    try:
        main()
    except (TrimBenchError, spice.BenchError, gen.CodeError, wave.WaveError, trim.TrimError,
            ValueError, OSError) as error:
        print(f'trim: {error}', file=sys.stderr)
        sys.exit(1)
