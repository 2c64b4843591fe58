# =============================================================================
# trim.py  Trim code and trimmed margins on the macro's own timing
# =============================================================================

import fcntl
import glob
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

from rom import cone, gen, procedure, slices, trim
from benches import reads, spice, wave

CODE = 'tests/cases/trimcases.hex'
STDCELLS = 'ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'
TRIM_TEMP = 27                 # production trim temperature, one code per die
T0, T1 = gen.ROWS, gen.ROWS + 1
ZERO_ROW, ZERO_SELECT = 6, 3   # worst 0-read of every SA, 66 0-cells on its line
READ_ROWS = (ZERO_ROW, T0, T1)
MARGIN_READS = ((T0, 0), (T1, 1), (ZERO_ROW, ZERO_SELECT))

# -----------------------------------------------------------------------------
# Read timing
# -----------------------------------------------------------------------------
# Every read is clocked at the macro's pins at 125 MHz with the shortest CLK
# high time, so rom_ctrl, rom_wldrv and the word-line RC set when precharge
# ends and the word line rises, and rom_sedrv fires SE at the fall.

FIRST = 0.5e-9
PERIOD = reads.PERIOD
HIGH = reads.HIGH_MIN
HOLD_AFTER = reads.HOLD_AFTER  # inputs change after each rise
SAMPLE = reads.SAMPLE_NEW      # Q sampled after the rise, as a tester would
Q_SETTLED = 1.0e-9             # SA decided, after the fall
SE_WINDOW = 0.4e-9
SUPPLY_RAMP = 20e-9            # tester supply edge, 12 mV/ns
TRIM_EDGE = spice.PULSE_EDGE
HOLD_CORNER = 0.1e-9           # last corner of every source past a batch
VREF_LIMIT = 5e-3              # VREF from its tap after a wake-up wait
Q_LOAD = '20f'

# The procedure only needs pass or fail of each read, so its transient lets
# the step grow to 10 ns through the wake-up waits. At reltol 1e-2 it ran
# 30% faster, but one die in 40 stopped with a time step too small at CLK,
# and trapezoidal integration at reltol 1e-3 stopped one die in 40 the same
# way, so the procedure stays on gear.
# The margin reads need DL at SE to 2 mV of a run at reltol 1e-4 and trtol
# 1. At trtol 7 the far-end word line rose 50 ps late at ss, -40 C and the
# heaviest 0-read sat 28 mV high. Gear at trtol 2 still sat 5.1 mV high on
# average (7.9 mV at most) and trapezoidal at trtol 2 up to 2.9 mV, so the
# margin transient is trapezoidal at trtol 1, within 1.4 mV of the tight run
# (design notes, section 4).
STEP_PROCEDURE = 10e-9
METHOD_PROCEDURE = 'gear'
STEP_MARGIN = 0.3e-9
RELTOL_PROCEDURE = 1e-3
TRTOL_PROCEDURE = 7
METHOD_MARGIN = 'trap'
RELTOL_MARGIN = 1e-3
TRTOL_MARGIN = 1
TRAN_STOP = 20e-6              # never reached; each batch stops at its last read
OPTIONS = '.options klu'

# -----------------------------------------------------------------------------
# Trip search
# -----------------------------------------------------------------------------
# One search per run, at the run's temperature, on the hold row. Every SA is
# narrowed to 20 mV between a clean 0 and a clean 1, and the margins take
# the far edge of each trip band.

RESOLUTION = 20e-3
STEP_FIRST = 32e-3             # offsets seen reach +57 mV, sigma near 18 mV
SEARCH_STEPS = 12
BAND_LIMIT = 40e-3             # widest overlap of 1 and 0 decisions taken as a trip band
HOLD_LEAD = 0.05e-9            # hold driver input ahead of the array word line
WL_OFF_FIRST = 0.06e-9         # earliest word-line-off time after it rises
DROP_GUESS = 80e-3             # DL falls this far after the word line is off, first guess
FLOOR_MARGIN = 30e-3           # hold row below the heavy 0-read's DL, allowed
SEARCH_HOLD = 0.5e-9           # word line off to the CLK fall, least
SEARCH_SPAN = 0.15             # lowest level searched, below VREF
SEARCH_TAIL = 2.4e-9           # fall to the next rise
TIME_GRID = 0.1e-9             # search high times are whole multiples
HOLD_GRID = 10e-12             # word-line-off times are whole multiples
PAIR_SPREAD = 3e-3             # least spread of two held levels to extrapolate on
HOLD_EDGE = 0.2e-9             # hold word-line driver input edges
WL_FAR = 'v(xrom.wl{row}_8)'   # far end of a word line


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
            q = wave.value_at(time_points, waves[f'v(q{bit})'], fall + Q_SETTLED)
            if 0.2 * vdd < q < 0.8 * vdd:
                if not undecided_ok:
                    raise wave.WaveError(f'cycle {index}: Q{bit} is undecided ({q:.3f} V) '
                                         f'{Q_SETTLED * 1e9:.2g} ns after the fall')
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


# -----------------------------------------------------------------------------
# Trip search
# -----------------------------------------------------------------------------

class TripSearch:
    """Search of one SA's trip level on held DL levels. The lowest level read
    as a clean 1 and the highest read as a clean 0 bound it, and the search
    is done when the two lie within resolution. An SA whose decisions
    overlap (a 1 below a 0) has a trip band instead, whose edges are taken
    as they stand. An undecided read bounds nothing: the next aims step
    half the resolution to each side of it until clean reads close the
    band."""

    def __init__(self, guess, step, resolution=RESOLUTION, floor=None, ceiling=None):
        self.guess = guess
        self.step = step
        self.resolution = resolution
        self.upper = None
        self.lower = None
        self.floor = floor         # full 0-read and 1-read, bounds far off
        self.ceiling = ceiling
        self.steps = 0
        self.undecided = []
        self.aim = None
        self.widening = False
        self.retry = False
        self.settled = False

    def done(self):
        return self.settled or (self.upper is not None and self.lower is not None and
                                self.upper - self.lower <= self.resolution * (1 + 1e-6))

    def settle(self):
        """Take the bracket as it stands where no held level can be placed
        inside it. The margins use its far edges, so a wider band only
        makes them smaller. Returns whether the search is now done."""
        if self.bracketed() and abs(self.upper - self.lower) <= BAND_LIMIT:
            self.settled = True
        return self.settled

    def bracketed(self):
        return self.upper is not None and self.lower is not None

    def band(self, converged=True):
        """Trip band (low, high): a 1-read must lie above high, a 0-read
        below low. Without converged, any bracket is taken as it stands."""
        if not (self.done() if converged else self.bracketed()):
            raise ValueError('trip search has not converged')
        return min(self.upper, self.lower), max(self.upper, self.lower)

    def trip(self):
        low, high = self.band()
        return (low + high) / 2

    def target(self):
        self.widening = False
        if self.undecided and self.bracketed() and not self.done():
            value = self._widest_gap()
        elif self.undecided and not self.done():
            value = self._beside_undecided()
        elif (self.upper is None and self.lower is None) or self.retry:
            self.retry = False
            value = self.guess
        elif self.upper is None:
            self.widening = True
            value = self.lower + self.step
            if self.ceiling is not None and value >= self.ceiling:
                value = (self.lower + self.ceiling) / 2
        elif self.lower is None:
            self.widening = True
            value = self.upper - self.step
            if self.floor is not None and value <= self.floor:
                value = (self.upper + self.floor) / 2
        else:
            value = (self.upper + self.lower) / 2
        self.aim = value
        return value

    def _widest_gap(self):
        """Middle of the widest gap between the bounds and the undecided
        levels inside them."""
        low, high = self.band(converged=False)
        points = sorted({low, high} | {level for level in self.undecided if low < level < high})
        gap = max(zip(points, points[1:]), key=lambda pair: pair[1] - pair[0])
        return (gap[0] + gap[1]) / 2

    def _beside_undecided(self):
        """Half the resolution above the highest undecided level or below the
        lowest, on the side that still lacks its clean read. With neither
        side read clean, the sides take turns, above first."""
        above = max(self.undecided) + self.resolution / 2
        below = min(self.undecided) - self.resolution / 2
        if self.upper is None and self.lower is None:
            return above if len(self.undecided) % 2 else below
        return above if self.upper is None else below

    def add(self, level, reads_one):
        """One held level and its decision: True, False, or None where the
        SA was undecided."""
        self.steps += 1
        if self.floor is not None and level < self.floor:
            raise ValueError(f'held level {level:.4f} V lies below a full 0-read')
        if reads_one is None:
            self.undecided.append(level)
        elif reads_one:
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
        self.retry = self.steps == 1 and missed and not self.done() and reads_one is not None
        if self.widening and not missed:
            self.step *= 2
        self.widening = False


class HoldMap:
    """Word-line-off time, from the cycle's rise, that holds one slice's DL
    at a level. DL goes on falling after the word line is off, by 60 mV or
    more, until it meets its bit line, so the seed read's DL alone misplaces
    the level. The map shifts the seed curve by the error of the nearest
    held level, and once two held levels are known it uses the line through
    the two nearest, those on both sides of the level where there are any.
    Beyond two levels closer than PAIR_SPREAD it keeps to the seed curve."""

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
        # two close levels give no slope to reach beyond them
        if not (above and below) and abs(h1 - h2) < PAIR_SPREAD:
            return None
        return pair

    def untried_time(self, level):
        """Grid time for level, moved one grid step at a time towards the
        level past times already tried, or None where the walk comes back
        to a tried time or leaves the range. The held level is not monotonic
        in the off time within a few grid steps, so the line through two
        held levels can lead back to a time already read, and every later
        step would read it again."""
        tried = {round(time / HOLD_GRID): held for time, held in self.points}
        slot = round(on_grid(self.time_for(level)) / HOLD_GRID)
        seen = set()
        while slot in tried:
            if slot in seen:
                return None
            seen.add(slot)
            # an earlier word-line-off time holds DL higher
            moved = slot - 1 if tried[slot] < level else slot + 1
            if not self.earliest - 1e-15 <= moved * HOLD_GRID <= self.latest + 1e-15:
                return None
            slot = moved
        return slot * HOLD_GRID

    def _seed_time_for(self, level):
        start = self.seed_rise + self.earliest
        stop = self.seed_rise + self.latest
        found = wave.crossing(self.seed_time, self.seed_values, level, start, stop)
        if found is None:
            return self.earliest if self.seed_level(self.earliest) < level else self.latest
        return found - self.seed_rise


def on_grid(offset):
    """Word-line-off time on HOLD_GRID, so that bits share breakpoints."""
    return HOLD_GRID * round(offset / HOLD_GRID) if HOLD_GRID else offset


def search_high(seed_time, seed_values, seed_rise, hold_on, lowest):
    """CLK high time of the search reads: SEARCH_HOLD after the latest
    bit's seed DL reaches the lowest level searched, on TIME_GRID, never
    beyond HIGH."""
    latest = seed_rise + HIGH - SEARCH_HOLD
    high = hold_on + WL_OFF_FIRST + SEARCH_HOLD
    for values in seed_values:
        found = wave.crossing(seed_time, values, lowest, seed_rise + hold_on, latest)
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
    return [f'v(xrom.xvref.{name.lower()})' for name in names]


# =============================================================================
# Pin waveforms
# =============================================================================

class Cycle:
    """One read at the pins: TEST, address, rise and CLK high time. A hold
    read also gives the hold word line's rise and each bit's off time, both
    from the cycle's rise."""

    def __init__(self, test, address, rise, high=HIGH, hold_on=None, hold_off=None):
        self.test = test
        self.address = address
        self.rise = rise
        self.high = high
        self.hold_on = hold_on
        self.hold_off = hold_off
        self.period = PERIOD if hold_off is None else high + SEARCH_TAIL

    @property
    def fall(self):
        return self.rise + self.high

    @property
    def row(self):
        return T0 + ((self.address >> 2) & 1) if self.test else self.address >> 2

    @property
    def select(self):
        return self.address & 3


def address_of(row, select):
    """(TEST, A) of a row and column select."""
    if row >= gen.ROWS:
        return 1, ((row - gen.ROWS) << 2) | select
    return 0, (row << 2) | select


def step_points(points, at, level, edge=spice.PULSE_EDGE):
    """Append a step of a PWL list to level, starting at 'at'."""
    before = points[-1][1]
    if level != before:
        points += [(at, before), (at + edge, level)]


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


def pwl_body(points):
    """PWL corners at full time precision. Six digits round a corner after
    100 ns to 1 ps, which moves a held level by about 2 mV."""
    return ' '.join(f'{t:.12g} {v:.6g}' for t, v in points)


class Stimulus:
    """Supply, TRIM and read cycles of one transient, as unit-level PWL
    corners that follow the supply."""

    def __init__(self, vdd, code):
        self.now = 0.0
        self.vdd = vdd
        self.code = code
        self.supply = [(0.0, vdd)]
        self.trim = [[(0.0, float((code >> index) & 1))] for index in range(3)]
        self.cycles = []

    def set_supply(self, volts):
        if volts != self.vdd:
            step_points(self.supply, self.now, volts, SUPPLY_RAMP)
            self.now += SUPPLY_RAMP
            self.vdd = volts

    def set_code(self, code):
        if code not in range(trim.CODES):
            raise TrimBenchError(f'trim code {code!r} does not exist')
        if code != self.code:
            for index, points in enumerate(self.trim):
                step_points(points, self.now, float((code >> index) & 1), TRIM_EDGE)
            self.now += TRIM_EDGE
            self.code = code

    def add(self, row, select, high=HIGH, hold_on=None, hold_off=None):
        rise = max(self.now, FIRST)
        if self.cycles:
            rise = max(rise, self.cycles[-1].rise + self.cycles[-1].period)
        test, address = address_of(row, select)
        cycle = Cycle(test, address, rise, high, hold_on, hold_off)
        self.cycles.append(cycle)
        self.now = rise + cycle.period
        return cycle

    def units(self):
        """Unit-level corners of every pin source, by net."""
        clock = [(0.0, 0.0)]
        for cycle in self.cycles:
            step_points(clock, cycle.rise, 1.0)
            step_points(clock, cycle.fall, 0.0)
        points = {'CLK': clock, 'CEN': [(0.0, 0.0)]}

        # inputs of each read settle just after the rise before it
        times = [0.0] + [cycle.rise + HOLD_AFTER for cycle in self.cycles[:-1]]
        levels = {'TEST': [cycle.test for cycle in self.cycles]}
        for bit in range(8):
            levels[f'A{bit}'] = [(cycle.address >> bit) & 1 for cycle in self.cycles]
        for net, values in levels.items():
            points[net] = [(0.0, float(values[0]))] if values else [(0.0, 0.0)]
            for at, value in zip(times[1:], values[1:]):
                step_points(points[net], at, float(value))

        # hold word lines, off unless a hold read turns them on
        for bit in range(gen.BITS):
            hold = [(0.0, 1.0)]
            for cycle in self.cycles:
                if cycle.hold_off is not None:
                    step_points(hold, cycle.rise + cycle.hold_on, 0.0, HOLD_EDGE)
                    step_points(hold, cycle.rise + cycle.hold_off[bit], 1.0, HOLD_EDGE)
            points[slices.hold_input(bit)] = hold
        for index, unit in enumerate(self.trim):
            points[f'TRIM{index}'] = unit
        return points

    def sources(self, stop):
        """PWL corners of every source by source name, in volts, each held
        to a last corner just past the stop. Once the run passes a source's
        last corner, ngspice reads its list no more, so corners that a later
        alter adds would not be breakpoints."""
        points = {f'V{net}': supplied(unit, self.supply) for net, unit in self.units().items()}
        points['VSUP'] = list(self.supply)
        for corners in points.values():
            corners.append((stop + HOLD_CORNER, corners[-1][1]))
        return points


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
# The supply node is not named VDD, because ngspice turns a node that shares
# its name with a parameter into '{vdd}' on an instance line of 100 or more
# nodes. TRIM pins are driven without the 50 ohm resistor: behind it each was
# a node with PSP gate charge alone, on which Newton iteration failed.

def pin_lines(vdd):
    lines = [f'VSUP SUPPLY 0 PWL(0 {vdd:.6g})']
    nets = ['CLK', 'CEN', 'TEST'] + [f'A{bit}' for bit in range(8)]
    nets += [slices.hold_input(bit) for bit in range(gen.BITS)]
    for net in nets:
        lines += spice.pwl_source(net, net, [(0.0, 0.0)])
    for index in range(3):
        lines.append(f'VTRIM{index} TRIM{index} 0 PWL(0 0)')
    for bit in range(gen.BITS):
        lines.append(f'CQ{bit} Q{bit} 0 {Q_LOAD}')
    holds = ' '.join(slices.hold_input(bit) for bit in range(gen.BITS))
    pins = gen.MACRO_PORTS.replace(' VDD VSS', f' {holds} SUPPLY 0')
    lines.append(f'XROM {pins} {slices.MACRO}')
    return lines


def write_macro(setting, cells):
    """Cone of rom_ctrl and the reduced macro in the run folder."""
    library = os.path.join(setting.pdk_root, STDCELLS)
    rows = READ_ROWS
    text, ports = cone.cone_netlist(setting.netlist, library, 'rom_ctrl', slices.cone_outputs(rows),
                                    slices.CONE)
    device = gen.zero_cell_device(setting.netlist)
    path = os.path.join(setting.folder, 'rom_trim_macro.spice')
    with open(path, 'w') as handle:
        handle.write(text + slices.macro_netlist(cells, rows, device, ports))
    return path


def write_deck(setting, macro_path):
    deck = os.path.join(setting.folder, 'trim.sp')
    text = ['trim bench of rom256x16',
            f'.include {setting.header}',
            f'.include {setting.netlist}',
            f'.include {macro_path}',
            OPTIONS]
    text += pin_lines(setting.vdd_min)
    text.append('.end')
    with open(deck, 'w') as handle:
        handle.write('\n'.join(text) + '\n')
    spice.write_spiceinit(setting.folder, setting.pdk_root)
    return deck


# =============================================================================
# Transients
# =============================================================================
# One transient runs from an operating point at its temperature and first
# supply and code. Each batch rewrites every source up to its new stop and
# resumes, so the die keeps its mismatch draw and state throughout.

class Transient:

    def __init__(self, bench, temp, vdd, code, step_max, tolerances, vectors):
        self.bench = bench
        self.method, self.reltol, self.trtol = tolerances
        self.session = bench.session
        self.temp = temp
        self.stimulus = Stimulus(vdd, code)
        self.step_max = step_max
        self.vectors = vectors
        self.started = False
        self.stop = 0.0

    def advance(self, stop, after=()):
        """Simulate to stop, then run the commands in after."""
        commands = [f'alter @{name.lower()}[pwl] = [ {pwl_body(points)} ]'
                    for name, points in self.stimulus.sources(stop).items()]
        commands += ['delete all', f'stop when time > {stop:.12g}']
        if not self.started:
            commands = ([f'option temp={self.temp:g}', f'option method={self.method}',
                         f'option reltol={self.reltol:g}', f'option trtol={self.trtol:g}'] + commands
                        + ['destroy all', 'save ' + ' '.join(self.vectors),
                           f'tran 10p {TRAN_STOP:.6g} 0 {self.step_max:.3g}'])
        else:
            commands.append('resume')
        text = self.session.batch(commands + list(after))
        if not self.started:
            self.bench.check_temperature(text, self.temp)
            self.bench.transients += 1
            self.started = True
        self.stop = stop
        return text

    def waves(self):
        """Waveforms so far, with the macro's nodes under short names."""
        path = os.path.join(self.bench.setting.folder, 'waves.txt')
        self.session.batch(wave.write_lines(path, self.vectors))
        table = wave.load(path, self.vectors)
        if table['time'][-1] < self.stop - 1e-12:
            raise TrimBenchError(f'transient stopped at {table["time"][-1] * 1e9:.4g} ns, '
                                 f'before {self.stop * 1e9:.4g} ns')
        return {short_name(name): values for name, values in table.items()}


def short_name(vector):
    return vector.replace('xrom.', '')


# -----------------------------------------------------------------------------
# Procedure on the macro
# -----------------------------------------------------------------------------

# The tester powers the die with TRIM at the first code of the edge sweep,
# so the operating point starts VREF on its tap.
FIRST_CODE = trim.CODES - 1


class MacroTester(procedure.Tester):
    """The procedure's tester on the simulated macro. Supply and TRIM
    changes and waits move the tester's clock; each read appends its cycle
    and resumes the transient to its Q sample."""

    def __init__(self, bench, vdd, code=FIRST_CODE, temp=TRIM_TEMP):
        vectors = ['v(xrom.se)', 'v(xrom.vref)'] + bench.taps + [f'v(q{bit})' for bit in range(gen.BITS)]
        self.bench = bench
        self.run = Transient(bench, temp, vdd, code, STEP_PROCEDURE, (METHOD_PROCEDURE, RELTOL_PROCEDURE, TRTOL_PROCEDURE), vectors)
        self.stimulus = self.run.stimulus
        self.settled_check = True
        self.worst_vref = 0.0
        self.count = 0
        self.trace_path = os.path.join(bench.setting.folder, 'reads.txt')
        with open(self.trace_path, 'a') as handle:
            handle.write('read vdd code row select rise_ns se_ns vref_v word cpu_s\n')

    def set_supply(self, volts):
        if volts != self.stimulus.vdd:
            self.settled_check = True
        self.stimulus.set_supply(volts)

    def set_code(self, code):
        if code != self.stimulus.code:
            self.settled_check = True
        self.stimulus.set_code(code)

    def wait(self, seconds):
        self.stimulus.now += seconds

    def read(self, row, select):
        row = T0 + row
        cycle = self.stimulus.add(row, select)
        vdd, code = self.stimulus.vdd, self.stimulus.code
        sample = cycle.rise + SAMPLE
        index = self.count
        self.count += 1
        self.bench.cycles += 1

        # SE must fire at the fall, VREF sit on its tap, every Q at a clean level
        names = [f'r{index}se', f'r{index}vref', f'r{index}tap'] + [f'r{index}q{bit}' for bit in range(gen.BITS)]
        measures = [f'meas tran {names[0]} when v(xrom.se)={vdd / 2:.6g} rise=1 '
                    f'from={cycle.rise:.12g} to={cycle.fall + SE_WINDOW:.12g}',
                    f'meas tran {names[1]} find v(xrom.vref) at={cycle.rise:.12g}',
                    f'meas tran {names[2]} find {self.bench.taps[code]} at={cycle.rise:.12g}']
        measures += [f'meas tran {name} find v(q{bit}) at={sample:.12g}' for bit, name in enumerate(names[3:])]
        path = os.path.join(self.bench.setting.folder, 'read.txt')
        measures.append(f'print {" ".join(names)} > {path}')
        self.run.advance(sample + 0.05e-9, measures)
        values = [printed_value(path, name) for name in names]
        os.remove(path)

        if values[0] < cycle.fall:
            raise TrimBenchError(f'read {index}: SE rose {(cycle.fall - values[0]) * 1e9:.3f} ns '
                                 f'before the CLK fall')
        word = judged_word(values[3:], vdd, f'read {index} (row {row} at k = {select}, code {code}, {vdd:g} V)')
        if self.settled_check:
            error = abs(values[1] - values[2])
            self.worst_vref = max(self.worst_vref, error)
            if error > VREF_LIMIT:
                raise TrimBenchError(f'VREF {values[1]:.4f} V at code {code}, {vdd:g} V after the '
                                     f'wake-up time is not its tap ({values[2]:.4f} V)')
            self.settled_check = False
        with open(self.trace_path, 'a') as handle:
            handle.write(f'{index} {vdd:g} {code} {row} {select} {cycle.rise * 1e9:.3f} '
                         f'{(values[0] - cycle.fall) * 1e9:.3f} {values[1]:.5f} 0x{word:04X} '
                         f'{process_cpu(self.bench.session.process):.1f}\n')
        return word


def judged_word(volts, vdd, where):
    """Q levels as a word, bit 0 first; a level between 20% and 80% of
    VDD cannot be judged."""
    if len(volts) != gen.BITS:
        raise TrimBenchError(f'{where}: {len(volts)} Q levels, expected {gen.BITS}')
    word = 0
    for bit, value in enumerate(volts):
        level = reads.bit_level(value, vdd)
        if level is None:
            raise TrimBenchError(f'{where}: Q{bit} is undecided ({value:.3f} V)')
        word |= level << bit
    return word


def process_cpu(process):
    """CPU seconds of a running child, from /proc."""
    with open(f'/proc/{process.pid}/stat') as handle:
        fields = handle.read().rsplit(')', 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')


def check_rows(cells):
    """The test rows must hold the words that the procedure expects."""
    for row, select, expected in procedure.READS:
        word = gen.expected_word(cells, T0 + row, select)
        if word != expected:
            raise TrimBenchError(f'T{row} at k = {select} holds 0x{word:04X}, '
                                 f'the procedure expects 0x{expected:04X}')


# =============================================================================
# Margins at the run's temperature
# =============================================================================

class MarginRun:
    """Reads at the chosen code with DL at SE, then the trip search of every
    SA on the hold row, in one transient."""

    def __init__(self, bench, temp, vdd, code):
        vectors = (['v(xrom.se)', 'v(xrom.vref)', WL_FAR.format(row=ZERO_ROW)]
                   + [f'v(xrom.dl{bit})' for bit in range(gen.BITS)] + [f'v(q{bit})' for bit in range(gen.BITS)])
        self.bench = bench
        self.vdd = vdd
        self.code = code
        self.vref = None
        self.run = Transient(bench, temp, vdd, code, STEP_MARGIN, (METHOD_MARGIN, RELTOL_MARGIN, TRTOL_MARGIN), vectors)
        self.stimulus = self.run.stimulus

    def cycles(self, cycles, undecided_ok=False):
        self.run.advance(cycles[-1].fall + Q_SETTLED + 0.05e-9)
        self.bench.cycles += len(cycles)
        waves = self.run.waves()
        levels, decisions = sample_reads(waves, [cycle.fall for cycle in cycles], self.vdd, undecided_ok)
        return waves, levels, decisions

    def reads(self, order):
        cycles = [self.stimulus.add(row, select) for row, select in order]
        waves, levels, decisions = self.cycles(cycles)
        self.vref = float(waves['v(vref)'][0])
        return cycles, waves, levels, decisions

    def word_line_rise(self, waves, cycle):
        """Far-end word line of a read row at 50%, from the rise."""
        found = wave.crossing(waves['time'], waves[WL_FAR.format(row=cycle.row).replace('xrom.', '')],
                              self.vdd / 2, cycle.rise, cycle.fall)
        if found is None:
            raise TrimBenchError(f'word line {cycle.row} does not rise before the CLK fall')
        return found - cycle.rise

    def search(self, seed, waves, floors, ceilings):
        """Trip band of every SA by word-line-off time on the hold row. The
        seed is the heavy 0-read, whose lines carry the same 0-cells as the
        hold row's, so its DL maps an off time to a level until held levels
        correct the map. floors and ceilings are each SA's highest 0-read
        and lowest 1-read DL."""
        vref = self.vref
        hold_on = self.word_line_rise(waves, seed) - HOLD_LEAD
        searches = [TripSearch(vref, STEP_FIRST, floor=floor - FLOOR_MARGIN, ceiling=ceiling)
                    for floor, ceiling in zip(floors, ceilings)]
        seed_time = waves['time'].copy()
        seed_levels = [waves[f'v(dl{bit})'].copy() for bit in range(gen.BITS)]
        high = search_high(seed_time, seed_levels, seed.rise, hold_on, vref - SEARCH_SPAN)
        maps = [HoldMap(seed_time, values, seed.rise, hold_on + WL_OFF_FIRST, high - SEARCH_HOLD, -DROP_GUESS)
                for values in seed_levels]

        for _ in range(SEARCH_STEPS):
            stopped = [search.done() for search in searches]
            if all(stopped):
                break

            # SAs that are done hold their DL at their band's low edge, so
            # that VREF sees the kick of 16 deciding SAs in every step
            targets = [search.band()[0] if stop else search.target()
                       for search, stop in zip(searches, stopped)]
            offsets = [None if stop else hold.untried_time(target)
                       for hold, target, stop in zip(maps, targets, stopped)]

            # no off time left between a bracket's two reads: the band stands
            for bit, search in enumerate(searches):
                if offsets[bit] is None and not stopped[bit] and search.settle():
                    stopped[bit] = True
                    targets[bit] = search.band()[0]
                    print(f'trip band of SA {bit} taken {1e3 * (search.band()[1] - targets[bit]):.1f} mV '
                          f'wide: the hold grid places no level inside it')
            if all(stopped):
                break
            offsets = [on_grid(hold.time_for(target)) if offset is None else offset
                       for hold, target, offset in zip(maps, targets, offsets)]
            cycle = self.stimulus.add(slices.HOLD_ROW, slices.HOLD_SELECT, high, hold_on, offsets)
            waves, levels, decisions = self.cycles([cycle], undecided_ok=True)
            for bit, search in enumerate(searches):
                if stopped[bit]:
                    continue
                held = levels[0][bit]
                maps[bit].add(offsets[bit], held)
                search.add(held, decisions[0][bit])
                self.bench.trace(self, bit, search.steps, targets[bit], offsets[bit], held, decisions[0][bit])
        # a bracket left open by the step limit stands where it is narrow enough
        for bit, search in enumerate(searches):
            if not search.done() and search.settle():
                low, high = search.band()
                print(f'trip band of SA {bit} taken {1e3 * (high - low):.1f} mV wide after {SEARCH_STEPS} steps')
        open_bits = [bit for bit, search in enumerate(searches) if not search.done()]
        if open_bits:
            raise TrimBenchError(f'trip search of SA {", ".join(map(str, open_bits))} did not reach '
                                 f'{RESOLUTION * 1e3:g} mV between a clean 0 and a clean 1 in '
                                 f'{SEARCH_STEPS} steps')
        return [search.band() for search in searches], max(search.steps for search in searches)


# =============================================================================
# Bench
# =============================================================================

class TrimBench:

    def __init__(self, setting, session, cells):
        self.setting = setting
        self.session = session
        self.cells = cells
        self.taps = tap_nodes(setting.netlist)
        self.transients = 0
        self.cycles = 0
        self.trace_path = os.path.join(setting.folder, 'search.txt')
        with open(self.trace_path, 'w') as handle:
            handle.write('temp vdd code bit step target_v wl_off_ns held_v reads\n')

    def trace(self, run, bit, step, target, offset, held, decision):
        with open(self.trace_path, 'a') as handle:
            handle.write(f'{run.run.temp:g} {run.vdd:g} {run.code} {bit} {step} {target:.5f} '
                         f'{offset * 1e9:.4f} {held:.5f} {"-" if decision is None else int(decision)}\n')

    def expected(self, order):
        return [[int(self.cells[row, gen.column(bit, select)]) for bit in range(gen.BITS)]
                for row, select in order]

    @staticmethod
    def check_temperature(text, temp):
        seen = analysis_temperature(text)
        if abs(seen - temp) > 1e-6:
            raise TrimBenchError(f'analysis ran at {seen:g} C, expected {temp:g} C')


# -----------------------------------------------------------------------------
# One trim per die
# -----------------------------------------------------------------------------
# Both temperature runs of a seed simulate one die, which production trims
# once at 27 C. The first run of a die writes its trim under DIES, keyed by
# everything that sets the die and the procedure, and the other run takes
# it from there. A run that finds no record, or one of another key, trims.

DIES = 'build/trim_dies'
DIE_SOURCES = ('rom/*.py', 'benches/*.py', CODE)   # the macro, its timing and the procedure


def die_key(setting, sources=DIE_SOURCES):
    """Digest of the die and its trim: the header without its temperature
    lines, the netlist, the supplies, and every source that writes the
    reduced macro, times its reads or runs the procedure."""
    paths = sorted({path for pattern in sources for path in glob.glob(pattern)})
    if not all(glob.glob(pattern) for pattern in sources):
        raise TrimBenchError(f'a source of the die key is missing: {", ".join(sources)}')
    digest = hashlib.sha256()
    with open(setting.header) as handle:
        for line in handle:
            if not line.lower().startswith(('*', '.temp')):
                digest.update(line.encode())
    for path in [setting.netlist, *paths]:
        with open(path, 'rb') as handle:
            digest.update(handle.read())
    digest.update(f'{setting.corner} {setting.seed} {setting.vdd_min:.6g} {setting.vdd_max:.6g} {TRIM_TEMP}'.encode())
    return digest.hexdigest()[:24]


def trim_record(result, reads, worst_vref, cpu, folder):
    return {'code': result.code, 'passes': result.passes, 'failures': [list(item) for item in result.failures],
            'reads': reads, 'worst_vref': worst_vref, 'cpu_s': cpu, 'folder': folder}


def record_result(record):
    """Result and figures of a stored trim; a record that lacks a field fails."""
    try:
        result = procedure.Result(int(record['code']), {label: [bool(value) for value in values]
                                                         for label, values in record['passes'].items()},
                                  [tuple(item) for item in record['failures']])
        return result, int(record['reads']), float(record['worst_vref']), float(record['cpu_s']), record['folder']
    except (KeyError, TypeError, ValueError) as error:
        raise TrimBenchError(f'stored trim of this die is garbled: {error!r}') from None


class DieTrim:
    """The stored trim of one die, under a lock held while it is made."""

    def __init__(self, setting, root=DIES):
        os.makedirs(root, exist_ok=True)
        self.path = os.path.join(root, die_key(setting) + '.json')
        self.handle = None

    def __enter__(self):
        self.handle = open(self.path + '.lock', 'w')
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()

    def read(self):
        if not os.path.exists(self.path):
            return None
        with open(self.path) as handle:
            return record_result(json.load(handle))

    def write(self, record):
        partial = self.path + '.partial'
        with open(partial, 'w') as handle:
            json.dump(record, handle)
        os.replace(partial, self.path)


def main():
    setting = spice.Setting()
    setting.follow_cap_corner()
    started = time.monotonic()
    cells = gen.cell_map(gen.read_code(CODE))
    check_rows(cells)
    session = Session(setting.folder, write_deck(setting, write_macro(setting, cells)))
    try:
        bench = TrimBench(setting, session, cells)

        # production trim at one temperature, once per die
        with DieTrim(setting) as die:
            stored = die.read()
            if stored is None:
                tester = MacroTester(bench, setting.vdd_min)
                result = procedure.run(tester, setting.vdd_min, setting.vdd_max)
                reads_made, worst_vref = tester.count, tester.worst_vref
                trimmed_by = 'this run'
                die.write(trim_record(result, reads_made, worst_vref, process_cpu(session.process), setting.folder))
            else:
                result, reads_made, worst_vref, stored_cpu, trimmed_by = stored
                trimmed_by = f'{trimmed_by}, {stored_cpu:.1f} CPU-s there'
        code = result.code
        print(f'trim at {TRIM_TEMP} C: windows {result.describe()} (code 0 first), code {code}, '
              f'{reads_made} reads, VREF within {worst_vref * 1e3:.2f} mV of its tap after each wait '
              f'(die trimmed by {trimmed_by})')

        procedure_cpu = process_cpu(session.process)
        print(f'trim at {TRIM_TEMP} C: {result.edges_seen()} of 4 window edges seen')

        # margins at the run temperature, code held
        run = MarginRun(bench, setting.temp, setting.vdd_min, code)
        cycles, waves, levels, decisions = run.reads(MARGIN_READS)
        expected = bench.expected(MARGIN_READS)
        if any(expected[-1]):
            raise TrimBenchError(f'row {ZERO_ROW} at k = {ZERO_SELECT} must hold 0-cells only')
        errors = sum(decision != bool(cell) for row_d, row_c in zip(decisions, expected)
                     for decision, cell in zip(row_d, row_c))
        reads_cpu = process_cpu(session.process)
        ceilings = [min(level[bit] for level, cell in zip(levels, expected) if cell[bit]) for bit in range(gen.BITS)]
        floors = list(levels[-1])
        bands, steps = run.search(cycles[-1], waves, floors, ceilings)
        margin_one, margin_zero = worst_margins(levels, expected, bands)
        one_bit = min(range(gen.BITS), key=lambda bit: ceilings[bit] - bands[bit][1])
        zero_bit = min(range(gen.BITS), key=lambda bit: bands[bit][0] - floors[bit])
        vref = run.vref
        print(f'margins at {setting.vdd_min:g} V, {setting.temp:g} C, code {code}: VREF {vref:.4f} V, '
              f'{steps} search steps, {errors} read errors; least 1-margin on SA {one_bit}, '
              f'least 0-margin on SA {zero_bit}')
        print('lowest 1-read DL, V:  ' + ' '.join(f'{level:.4f}' for level in ceilings))
        print('0-read DL, V:         ' + ' '.join(f'{level:.4f}' for level in floors))
        print(f'SA offsets from VREF, mV, each within half its band ({RESOLUTION * 1e3:g} mV, or as printed above):  '
              + ' '.join(f'{((low + high) / 2 - vref) * 1e3:+.1f}' for low, high in bands))
        search_cpu = process_cpu(session.process)
    finally:
        session.close()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f'ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s for {bench.transients} transients '
          f'of {bench.cycles} cycles, wall {time.monotonic() - started:.1f} s')
    spice.figure('code', code)
    spice.figure('read_errors', errors)
    print(f'ngspice CPU by phase: procedure {procedure_cpu:.1f} s, margin reads '
          f'{reads_cpu - procedure_cpu:.1f} s, search {search_cpu - reads_cpu:.1f} s')
    spice.figure('edges_seen', result.edges_seen())
    spice.figure('margin_one_mv', margin_one * 1e3)
    spice.figure('margin_zero_mv', margin_zero * 1e3)
    spice.figure('cpu_s', usage.ru_utime + usage.ru_stime)


if __name__ == '__main__':
    try:
        main()
    except (TrimBenchError, spice.BenchError, gen.CodeError, wave.WaveError, trim.TrimError,
            cone.ConeError, slices.SliceError, ValueError, OSError) as error:
        print(f'trim: {error}', file=sys.stderr)
        sys.exit(1)
