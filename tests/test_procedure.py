# =============================================================================
# test_procedure.py  Production trim procedure against a fake tester
# =============================================================================

import pytest

from rom import procedure, trim

VDD_MIN, VDD_MAX = 1.08, 1.32
WAKE = procedure.WAKE_UP


def codes(first, last):
    return set(range(first, last + 1))


# -----------------------------------------------------------------------------
# Fake tester
# -----------------------------------------------------------------------------
# A die with a known set of passing codes at each supply. Below its window a
# code reads a stray 1 on the 0-reads, above it a dropped 1 on the 1-reads,
# as a low or high VREF would. A read made before the wake-up time has passed
# since the last change returns a wrong word too.

class FakeTester(procedure.Tester):

    def __init__(self, windows, garbled=None, bad_reads=None):
        self.windows = windows                 # supply: passing codes
        self.garbled = garbled or {}           # (supply, code, row, select): result
        self.bad_reads = bad_reads or {}       # (supply, code): failing (row, select)
        self.supply = None
        self.code = None
        self.settled = 0.0
        self.calls = []

    def set_supply(self, volts):
        self.calls.append(('supply', volts))
        if volts != self.supply:
            self.supply = volts
            self.settled = 0.0

    def set_code(self, code):
        self.calls.append(('code', code))
        if code != self.code:
            self.code = code
            self.settled = 0.0

    def wait(self, seconds):
        self.calls.append(('wait', seconds))
        self.settled += seconds

    @staticmethod
    def cells(row, select):
        return 0xFFFF if select == row else 0x0000

    def read(self, row, select):
        self.calls.append(('read', row, select))
        key = (self.supply, self.code, row, select)
        if key in self.garbled:
            return self.garbled[key]
        word = self.cells(row, select)
        if self.settled < WAKE:
            return word ^ 0x8000
        passing = self.windows[self.supply]
        if (row, select) in self.bad_reads.get((self.supply, self.code), ()):
            return word ^ 0x0010
        if self.code in passing:
            return word
        if word == 0 and (not passing or self.code < min(passing)):
            return 0x0100
        if word == 0xFFFF and (not passing or self.code > min(passing)):
            return 0xFEFF
        return word

    def reads(self):
        return [call for call in self.calls if call[0] == 'read']


def trim_die(at_min, at_max, sweep='full', **options):
    tester = FakeTester({VDD_MIN: at_min, VDD_MAX: at_max}, **options)
    return procedure.run(tester, VDD_MIN, VDD_MAX, sweep=sweep), tester


def window(first, last):
    return [first <= code <= last for code in range(trim.CODES)]


# -----------------------------------------------------------------------------
# Chosen code
# -----------------------------------------------------------------------------

def test_centred_window():
    result, tester = trim_die(codes(1, 5), codes(1, 5))
    assert result.code == 3
    assert result.passes == {'vdd_min': window(1, 5), 'vdd_max': window(1, 5)}


def test_even_count_takes_the_upper_code():
    assert trim_die(codes(2, 5), codes(0, 7))[0].code == 4
    assert trim_die(codes(0, 7), codes(0, 7))[0].code == 4
    assert trim_die(codes(6, 7), codes(6, 7))[0].code == 7


def test_edge_codes_are_read():
    assert trim_die(codes(0, 0), codes(0, 3))[0].code == 0
    assert trim_die(codes(7, 7), codes(5, 7))[0].code == 7
    result, tester = trim_die(codes(7, 7), codes(0, 7))
    assert result.passes['vdd_min'] == window(7, 7)


@pytest.mark.parametrize('at_min, at_max, code', [
    (codes(0, 4), codes(2, 7), 3),
    (codes(2, 7), codes(0, 4), 3),
    (codes(5, 7), codes(0, 6), 6),
    (codes(0, 6), codes(5, 7), 6),
    (codes(0, 1), codes(1, 7), 1),
    (codes(1, 7), codes(0, 1), 1),
])
def test_windows_that_differ_in_both_orders(at_min, at_max, code):
    result, tester = trim_die(at_min, at_max)
    assert result.code == code
    assert result.passes['vdd_min'] == [c in at_min for c in range(trim.CODES)]
    assert result.passes['vdd_max'] == [c in at_max for c in range(trim.CODES)]


def test_each_supply_window_is_read_at_its_own_supply():
    tester = FakeTester({VDD_MIN: codes(0, 2), VDD_MAX: codes(2, 7)})
    result = procedure.run(tester, VDD_MIN, VDD_MAX, sweep='full')
    assert result.code == 2
    supplies = [call[1] for call in tester.calls if call[0] == 'supply']
    assert supplies == [VDD_MIN, VDD_MAX]


# -----------------------------------------------------------------------------
# Reads
# -----------------------------------------------------------------------------

def test_every_code_reads_both_rows_at_both_selects():
    result, tester = trim_die(codes(0, 7), codes(0, 7))
    reads = tester.reads()
    assert len(reads) == 2 * trim.CODES * 4
    assert reads[:4] == [('read', 0, 0), ('read', 0, 1), ('read', 1, 1), ('read', 1, 0)]
    assert result.failures == []


@pytest.mark.parametrize('bad', [(0, 0), (0, 1), (1, 1), (1, 0)])
def test_one_wrong_read_fails_its_code(bad):
    result, tester = trim_die(codes(0, 7), codes(0, 7), bad_reads={(VDD_MAX, 7): [bad]})
    assert result.passes['vdd_max'] == window(0, 6)
    assert result.passes['vdd_min'] == window(0, 7)
    assert result.code == 3
    assert result.failures == [('vdd_max', 7, bad[0], bad[1], FakeTester.cells(*bad) ^ 0x0010)]


def test_failures_name_their_reads():
    result, tester = trim_die(codes(2, 7), codes(0, 5))
    assert ('vdd_min', 0, 0, 1, 0x0100) in result.failures
    assert ('vdd_min', 1, 1, 0, 0x0100) in result.failures
    assert ('vdd_max', 6, 0, 0, 0xFEFF) in result.failures
    assert len(result.failures) == 2 * 2 + 2 * 2


# -----------------------------------------------------------------------------
# Failing dice
# -----------------------------------------------------------------------------

def test_a_gap_fails():
    with pytest.raises(trim.TrimError, match='vdd_min: window has a gap'):
        trim_die({1, 2, 4, 5}, codes(0, 7))
    with pytest.raises(trim.TrimError, match=r'vdd_max: window has a gap .*PPPPPPPP at vdd_min, PFPFFFFF at vdd_max'):
        trim_die(codes(0, 7), {0, 2})


def test_an_empty_overlap_fails():
    with pytest.raises(trim.TrimError, match='die fails trim: windows do not overlap: codes 0-2 at vdd_min, 4-7'):
        trim_die(codes(0, 2), codes(4, 7))
    with pytest.raises(trim.TrimError, match='do not overlap: codes 5-7 at vdd_min, 0-4 at vdd_max'):
        trim_die(codes(5, 7), codes(0, 4))
    with pytest.raises(trim.TrimError, match='vdd_max: no code passes'):
        trim_die(codes(0, 7), set())


@pytest.mark.parametrize('result', [None, 1.0, 65535.0, '0xFFFF', True, -1, 0x10000, [0xFFFF]])
def test_a_garbled_or_missing_read_fails(result):
    garbled = {(VDD_MAX, 5, 1, 0): result}
    with pytest.raises(trim.TrimError, match=r'vdd_max, code 5, T1 at k = 0: read returned .*not a 16-bit word'):
        trim_die(codes(0, 7), codes(0, 7), garbled=garbled)


def test_words_at_the_edges_of_the_range_are_read():
    assert procedure.checked_word(0, 'x') == 0
    assert procedure.checked_word(0xFFFF, 'x') == 0xFFFF


# -----------------------------------------------------------------------------
# Wake-up
# -----------------------------------------------------------------------------

def test_wake_up_is_waited_after_every_change():
    result, tester = trim_die(codes(0, 7), codes(0, 7))
    since_change = None
    changes = waits = 0
    for call in tester.calls:
        if call[0] in ('supply', 'code'):
            since_change = 0.0
            changes += 1
        elif call[0] == 'wait':
            since_change += call[1]
            waits += 1
        else:
            assert since_change is not None and since_change >= WAKE
    assert changes == 2 + 2 * trim.CODES
    assert waits == 2 * trim.CODES


def test_call_sequence_of_one_supply():
    tester = FakeTester({VDD_MIN: codes(0, 7)})
    passes, failures = procedure.supply_window(tester, VDD_MIN, 'vdd_min')
    expected = [('supply', VDD_MIN)]
    for code in range(trim.CODES):
        expected += [('code', code), ('wait', WAKE),
                     ('read', 0, 0), ('read', 0, 1), ('read', 1, 1), ('read', 1, 0)]
    assert tester.calls == expected
    assert passes == [True] * trim.CODES


def test_the_fake_fails_a_read_before_wake_up():
    tester = FakeTester({VDD_MIN: codes(0, 7), VDD_MAX: codes(0, 7)})
    with pytest.raises(trim.TrimError, match='vdd_min: no code passes'):
        procedure.run(tester, VDD_MIN, VDD_MAX, wake_up=WAKE * 0.99, sweep='full')


# -----------------------------------------------------------------------------
# Edge sweep
# -----------------------------------------------------------------------------

WINDOWS = [codes(first, last) for first in range(trim.CODES) for last in range(first, trim.CODES)]


@pytest.mark.parametrize('at_min', WINDOWS[::3])
@pytest.mark.parametrize('at_max', WINDOWS[1::4])
def test_edges_give_the_code_of_the_full_sweep(at_min, at_max):
    try:
        full = trim_die(at_min, at_max)[0].code
    except trim.TrimError as error:
        with pytest.raises(trim.TrimError, match='do not overlap'):
            trim_die(at_min, at_max, sweep='edges')
        assert 'do not overlap' in str(error)
        return
    result, tester = trim_die(at_min, at_max, sweep='edges')
    assert result.code == full
    assert result.passes == {'vdd_min': [c in at_min for c in range(trim.CODES)],
                             'vdd_max': [c in at_max for c in range(trim.CODES)]}


def test_edge_sweep_reads_ones_downward_then_zeros_upward():
    tester = FakeTester({VDD_MIN: codes(2, 5)})
    passes, failures = procedure.edge_window(tester, VDD_MIN, 'vdd_min')
    assert passes == window(2, 5)
    expected = [('supply', VDD_MIN)]
    for code in (7, 6, 5):
        expected += [('code', code), ('wait', WAKE), ('read', 0, 0), ('read', 1, 1)]
    for code in (0, 1, 2):
        expected += [('code', code), ('wait', WAKE), ('read', 0, 1), ('read', 1, 0)]
    assert tester.calls == expected
    assert sorted((code, row, select) for label, code, row, select, word in failures) == [
        (0, 0, 1), (0, 1, 0), (1, 0, 1), (1, 1, 0), (6, 0, 0), (6, 1, 1), (7, 0, 0), (7, 1, 1)]


def test_an_open_window_takes_two_codes_a_supply():
    result, tester = trim_die(codes(0, 7), codes(0, 7), sweep='edges')
    assert result.code == 4
    assert len(tester.reads()) == 2 * 2 * 2
    assert [call[1] for call in tester.calls if call[0] == 'code'] == [7, 0, 7, 0]


def test_edge_sweep_fails_a_die_with_no_code():
    with pytest.raises(trim.TrimError, match='vdd_max: no code passes'):
        trim_die(codes(0, 7), set(), sweep='edges')
    with pytest.raises(trim.TrimError, match='vdd_min: no code passes'):
        trim_die(set(), codes(0, 7), sweep='edges')


def test_edge_sweep_fails_a_garbled_read_and_an_unknown_sweep():
    with pytest.raises(trim.TrimError, match=r'vdd_min, code 7, T1 at k = 1: read returned None'):
        trim_die(codes(0, 7), codes(0, 7), sweep='edges', garbled={(VDD_MIN, 7, 1, 1): None})
    with pytest.raises(trim.TrimError, match='unknown sweep'):
        trim_die(codes(0, 7), codes(0, 7), sweep='middle')


def test_edge_sweep_waits_after_every_change():
    result, tester = trim_die(codes(1, 6), codes(2, 7), sweep='edges')
    since_change = None
    for call in tester.calls:
        if call[0] in ('supply', 'code'):
            since_change = 0.0
        elif call[0] == 'wait':
            since_change += call[1]
        else:
            assert since_change is not None and since_change >= WAKE
    assert result.code == 4


# -----------------------------------------------------------------------------
# Edges seen
# -----------------------------------------------------------------------------

@pytest.mark.parametrize('sweep', ['full', 'edges'])
@pytest.mark.parametrize('at_min, at_max, seen', [
    (codes(0, 7), codes(0, 7), 0),
    (codes(2, 7), codes(0, 7), 1),
    (codes(0, 5), codes(0, 7), 1),
    (codes(0, 7), codes(0, 4), 1),
    (codes(1, 6), codes(2, 7), 3),
    (codes(2, 6), codes(1, 5), 4),
])
def test_edges_seen_are_counted(sweep, at_min, at_max, seen):
    result, _ = trim_die(at_min, at_max, sweep=sweep)
    assert result.edges_seen() == seen
    assert result.blind == (seen == 0)


def test_a_blind_trim_says_so():
    result, _ = trim_die(codes(0, 7), codes(0, 7), sweep='edges')
    assert result.code == 4
    assert 'no window edge seen' in result.describe()
    result, _ = trim_die(codes(1, 7), codes(0, 7), sweep='edges')
    assert 'no window edge' not in result.describe()
