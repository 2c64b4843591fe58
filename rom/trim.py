# =============================================================================
# trim.py  Production trim code from the windows at both supplies
# =============================================================================

CODES = 8


class TrimError(ValueError):
    pass


def window(passes, label):
    """Passing codes of one supply as (first, last); a gap or no pass fails."""
    if passes is None:
        raise TrimError(f'{label}: no result')
    try:
        results = list(passes)
    except TypeError:
        raise TrimError(f'{label}: result {passes!r} is not a list of codes')
    if len(results) != CODES:
        raise TrimError(f'{label}: {len(results)} results, expected one for each of codes 0 to {CODES - 1}')
    for code, result in enumerate(results):
        if not isinstance(result, bool):
            raise TrimError(f'{label}: code {code} has result {result!r}, not pass or fail')
    codes = [code for code, result in enumerate(results) if result]
    if not codes:
        raise TrimError(f'{label}: no code passes')
    if codes[-1] - codes[0] + 1 != len(codes):
        raise TrimError(f'{label}: window has a gap (passing codes {codes})')
    return codes[0], codes[-1]


def choose(at_vdd_min, at_vdd_max):
    """Centre of the overlap of the two windows, the upper code of an even
    count, because the 0-reads at slow, 1.08 V, -40 C keep less margin than
    the 1-reads. Each argument holds pass (True) or fail (False) for codes
    0 to 7."""
    low_min, high_min = window(at_vdd_min, 'vdd_min')
    low_max, high_max = window(at_vdd_max, 'vdd_max')
    first, last = max(low_min, low_max), min(high_min, high_max)
    if first > last:
        raise TrimError(f'windows do not overlap: codes {low_min}-{high_min} at vdd_min, '
                        f'{low_max}-{high_max} at vdd_max')
    return first + (last - first + 1) // 2


def describe(passes):
    """Window as a string of P and F, code 0 first."""
    return ''.join('P' if result else 'F' for result in passes)
