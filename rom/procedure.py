# =============================================================================
# procedure.py  Production trim procedure on a tester
# =============================================================================

import numbers

from rom import trim

WAKE_UP = 100e-9               # datasheet, after a supply or TRIM change
WORD_MASK = 0xFFFF

# Test-row reads as (test row, column select, expected word). T0 holds its
# 1-cells at k = 0 and T1 at k = 1, so each row reads 16 1-cells in the worst
# shielding pattern at its own select and 16 0-cells at the other. 1-reads
# and 0-reads alternate, so every Q bit must toggle on every read.
READS = ((0, 0, WORD_MASK),
         (0, 1, 0x0000),
         (1, 1, WORD_MASK),
         (1, 0, 0x0000))


# =============================================================================
# Tester
# =============================================================================

class Tester:
    """Operations that the procedure asks of a tester. read() sets TEST = 1
    and A = (row << 2) | select, clocks one read and returns Q as an int."""

    def set_supply(self, volts):
        raise NotImplementedError

    def set_code(self, code):
        raise NotImplementedError

    def wait(self, seconds):
        raise NotImplementedError

    def read(self, row, select):
        raise NotImplementedError


class Result:

    def __init__(self, code, passes, failures):
        self.code = code
        self.passes = passes           # 'vdd_min', 'vdd_max': pass per code
        self.failures = failures       # (supply, code, row, select, word)

    def edges_seen(self):
        """Window edges that a failed read showed: the 0-edge where code 0
        fails, the 1-edge where code 7 fails, at each supply."""
        return sum((not passes[0]) + (not passes[-1]) for passes in self.passes.values() if any(passes))

    @property
    def blind(self):
        """No read failed, so the code is the middle of the trim range and
        says nothing of where this die's window lies."""
        return self.edges_seen() == 0

    def describe(self):
        text = ', '.join(f'{trim.describe(self.passes[label])} at {label}' for label in self.passes)
        if self.code is not None and self.blind:
            text += ', no window edge seen (code not centred on the die)'
        return text


# =============================================================================
# Procedure
# =============================================================================

def checked_word(word, where):
    """A read result must be an integer word of 16 bits."""
    if isinstance(word, bool) or not isinstance(word, numbers.Integral) or not 0 <= word <= WORD_MASK:
        raise trim.TrimError(f'{where}: read returned {word!r}, not a 16-bit word')
    return int(word)


def supply_window(tester, volts, label, reads=READS, wake_up=WAKE_UP):
    """Pass or fail of codes 0 to 7 at one supply, and the failed reads.
    The wait after each code change also covers the supply change before
    code 0. Every read of a code is made, even after one has failed, so a
    garbled result is never skipped."""
    passes, failures = [], []
    tester.set_supply(volts)
    for code in range(trim.CODES):
        tester.set_code(code)
        tester.wait(wake_up)
        failed = read_all(tester, reads, label, code)
        failures += failed
        passes.append(not failed)
    return passes, failures


def read_all(tester, reads, label, code):
    """Every read of a list at the present code; the failed ones."""
    failures = []
    for row, select, expected in reads:
        word = checked_word(tester.read(row, select), f'{label}, code {code}, T{row} at k = {select}')
        if word != expected:
            failures.append((label, code, row, select, word))
    return failures


def first_pass(tester, codes, reads, label, wake_up):
    """The first of codes at which every read passes, or None, and the
    failed reads on the way."""
    failures = []
    for code in codes:
        tester.set_code(code)
        tester.wait(wake_up)
        failed = read_all(tester, reads, label, code)
        failures += failed
        if not failed:
            return code, failures
    return None, failures


def edge_window(tester, volts, label, reads=READS, wake_up=WAKE_UP):
    """Pass or fail of codes 0 to 7 at one supply from the two edges of its
    window. VREF rises with the code, so a 1-read that passes at one code
    passes at every lower code and a 0-read at every higher one. The 1-reads
    are swept from code 7 down and the 0-reads from code 0 up, each until
    they pass, so VREF still settling from the code before makes a read
    harder, never easier."""
    ones = [read for read in reads if read[2] == WORD_MASK]
    zeros = [read for read in reads if read[2] != WORD_MASK]
    if not ones or not zeros:
        raise trim.TrimError('an edge sweep needs 1-reads and 0-reads')
    failures = []
    tester.set_supply(volts)

    high, failed = first_pass(tester, reversed(range(trim.CODES)), ones, label, wake_up)
    failures += failed
    low, failed = first_pass(tester, range(trim.CODES if high is None else high + 1), zeros, label, wake_up)
    failures += failed

    passes = [high is not None and low is not None and low <= code <= high for code in range(trim.CODES)]
    return passes, failures


SWEEPS = {'full': supply_window, 'edges': edge_window}


def run(tester, vdd_min, vdd_max, reads=READS, wake_up=WAKE_UP, sweep='edges'):
    """Trim one die: the window at each supply end, then the centre of their
    overlap. A die whose windows have a gap, or do not overlap, fails. The
    edge sweep is the production flow; the full sweep reads every code and
    serves to check it."""
    if sweep not in SWEEPS:
        raise trim.TrimError(f'unknown sweep {sweep!r}')
    passes, failures = {}, []
    for label, volts in (('vdd_min', vdd_min), ('vdd_max', vdd_max)):
        passes[label], failed = SWEEPS[sweep](tester, volts, label, reads, wake_up)
        failures += failed
    try:
        code = trim.choose(passes['vdd_min'], passes['vdd_max'])
    except trim.TrimError as error:
        raise trim.TrimError(f'die fails trim: {error} (windows {Result(None, passes, failures).describe()}, '
                             f'code 0 first)') from None
    return Result(code, passes, failures)
