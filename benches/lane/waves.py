"""ngspice waveform reading"""

from pathlib import Path

import numpy as np


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read(path, names, end_time=None, min_rows=2):
    """Return a dict of the named vectors and 'time' from a wrdata file.

    The file must be written with wr_singlescale and wr_vecnames set, so it
    holds one header of vector names, time first, and one row per point.
    Names match the header without regard to case.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty waveform file")

    # Check the header
    header = lines[0].split()
    if not header or any(_is_number(word) for word in header):
        raise ValueError(f"{path}: no header of vector names, write it with wr_vecnames set")
    header = [word.lower() for word in header]
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time")
    if header.count("time") > 1:
        raise ValueError(f"{path}: several time columns, write it with wr_singlescale set")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise ValueError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable number") from None
    if len(rows) < max(min_rows, 2):
        raise ValueError(f"{path}: {len(rows)} rows, at least {max(min_rows, 2)} needed")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: NaN or infinite values")

    # Check the time column
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time column does not increase strictly")
    if end_time is not None and time[-1] < end_time:
        raise ValueError(f"{path}: record ends at {time[-1]:.6g} s, before {end_time:.6g} s")

    # Pick the requested vectors
    if isinstance(names, str):
        names = [names]
    result = {"time": time}
    for name in names:
        key = name.lower()
        if key not in header[1:]:
            raise ValueError(f"{path}: no vector {name!r} in {header[1:]}")
        result[name] = data[:, header.index(key)]
    return result


def _check_record(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError("time and values must be equal 1-D arrays of two points or more")
    if not (np.isfinite(t).all() and np.isfinite(y).all()):
        raise ValueError("record has NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase strictly")
    return t, y


def sample(t, y, times):
    """Interpolate y linearly at the given times, all inside the record."""
    t, y = _check_record(t, y)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no sampling times")
    if not np.isfinite(times).all():
        raise ValueError("sampling times must be finite")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sampling times {times.min():.6g} to {times.max():.6g} s "
                         f"leave the record {t[0]:.6g} to {t[-1]:.6g} s")
    return np.interp(times, t, y)


def crossings(t, y, level, rising=True):
    """Return the times at which y crosses level, rising or falling."""
    t, y = _check_record(t, y)
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level!r}")
    before, after = y[:-1], y[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])
