# =============================================================================
# wave.py  Waveform tables from ngspice and their measurements
# =============================================================================

import numpy as np


class WaveError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def write_lines(path, vectors):
    """Control lines that write the vectors on one time column with a header."""
    return ['set wr_singlescale', 'set wr_vecnames', 'option numdgt=7',
            f'wrdata {path} ' + ' '.join(vectors)]


def load(path, wanted):
    """Columns of a wrdata table by vector name, with 'time'; a missing or
    unparsable table or vector is an error."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f'{path}: {error.strerror}')
    if not header or header[0] != 'time':
        raise WaveError(f'{path}: no header line starting with time')
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f'{path}: a row is not numeric')
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveError(f'{path}: {len(rows)} rows do not match {len(header)} columns')
    names = [name.lower() for name in header]
    columns = {'time': data[:, 0]}
    for name in wanted:
        key = name.lower()
        if key not in names:
            raise WaveError(f'{path}: vector {name} is missing')
        columns[name] = data[:, names.index(key)]
    if np.any(np.diff(columns['time']) < 0):
        raise WaveError(f'{path}: time runs backwards')
    return columns


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def _inside(time, at):
    if at < time[0] or at > time[-1]:
        raise WaveError(f'{at:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)')


def value_at(time, values, at):
    _inside(time, at)
    return float(np.interp(at, time, values))


def crossing(time, values, level, after, before=None):
    """First time after 'after' (and before 'before') at which values cross
    level in either direction, interpolated; None if they do not."""
    _inside(time, after)
    stop = time[-1] if before is None else before
    _inside(time, stop)
    start_value = value_at(time, values, after)
    mask = (time > after) & (time <= stop)
    times = np.concatenate(([after], time[mask]))
    points = np.concatenate(([start_value], values[mask]))
    side = points >= level
    changes = np.nonzero(side[1:] != side[:-1])[0]
    if changes.size == 0:
        return None
    i = changes[0]
    t0, t1, v0, v1 = times[i], times[i + 1], points[i], points[i + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def window_min(time, values, start, stop):
    """Lowest value between start and stop, the interpolated ends included."""
    _inside(time, start)
    _inside(time, stop)
    mask = (time > start) & (time < stop)
    inner = values[mask]
    ends = [value_at(time, values, start), value_at(time, values, stop)]
    return float(min(np.min(inner) if inner.size else ends[0], *ends))


def mean_over(time, values, start, stop):
    """Time average between start and stop by the trapezoid rule."""
    _inside(time, start)
    _inside(time, stop)
    mask = (time > start) & (time < stop)
    times = np.concatenate(([start], time[mask], [stop]))
    points = np.concatenate(([value_at(time, values, start)], values[mask],
                             [value_at(time, values, stop)]))
    return float(np.trapezoid(points, times) / (stop - start))
