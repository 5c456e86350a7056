"""Reader for ngspice wrdata files and helpers shared by the measurements."""

import re

import numpy as np

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class DataError(ValueError):
    """A data file does not hold what a measurement needs."""


def read_columns(path, count, rows=None):
    """Return the count columns of a wrdata file (wr_singlescale, wr_vecnames) as float arrays."""
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise DataError(f"{path}: cannot read: {error.strerror}") from None

    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not numbered:
        raise DataError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise DataError(f"{path}: last line has no newline, so the file is truncated")

    # column names
    _, header = numbered[0]
    if len(header) != count:
        raise DataError(f"{path}: header has {len(header)} columns, expected {count}")
    if any(NUMBER.match(name) for name in header):
        raise DataError(f"{path}: first line holds numbers, not column names (set wr_vecnames)")

    # rows
    values = []
    for number, fields in numbered[1:]:
        if len(fields) != count:
            raise DataError(f"{path}: line {number} has {len(fields)} fields, header has {count}")
        for field in fields:
            if NUMBER.match(field):
                continue
            if field.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                raise DataError(f"{path}: line {number} holds {field}, not a finite number")
            raise DataError(f"{path}: line {number}: {field!r} is not a number")
        values.append([float(field) for field in fields])

    if not values:
        raise DataError(f"{path}: no rows after the header")
    if rows is not None and len(values) != rows:
        raise DataError(f"{path}: {len(values)} rows, expected {rows}")
    table = np.array(values)
    if not np.isfinite(table).all():
        raise DataError(f"{path}: value out of floating-point range")
    return [table[:, column] for column in range(count)]


def read_sweep(path, count, first, last):
    """Return the columns of a static sweep whose scale runs through codes first..last."""
    columns = read_columns(path, count, rows=last - first + 1)
    expected = np.arange(first, last + 1)
    wrong = np.flatnonzero(np.abs(columns[0] - expected) > 1e-6)
    if wrong.size:
        row = wrong[0]
        raise DataError(f"{path}: row {row + 1} has code {columns[0][row]:g}, expected {expected[row]}")
    return columns


def read_transient(path, count):
    """Return the columns of a transient whose scale is time in seconds."""
    columns = read_columns(path, count)
    time = columns[0]
    if len(time) < 2:
        raise DataError(f"{path}: fewer than two time points")
    backward = np.flatnonzero(np.diff(time) < 0)
    if backward.size:
        raise DataError(f"{path}: time runs backward after row {backward[0] + 1}")
    return columns


def rising_edges(time, clock):
    """Return the times at which the clock rises through half its largest value."""
    half = 0.5 * clock.max()
    below = clock < half
    index = np.flatnonzero(below[:-1] & ~below[1:])
    before, after = clock[index], clock[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (half - before) / (after - before)


def mean_over(time, value, start, stop):
    """Return the time average of a sampled waveform over [start, stop]."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def figure(name, value):
    """Print one measured figure as 'name = number'."""
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.6g}")


def report(result, names):
    """Print a measurement's notes, one a line, then each named figure."""
    for note in result["notes"]:
        print(note)
    for name in names:
        figure(name, result[name])
