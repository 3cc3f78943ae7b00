# Waveform reading and helpers

import math
import os
import sys
from pathlib import Path

import numpy as np

MINIMUM_ROWS = 10


class MeasureError(Exception):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _locate_bad_row(lines, names):
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            return f"line {number} has {len(fields)} fields, the header names {len(names)}"
        for name, field in zip(names, fields):
            if not _is_number(field) or not math.isfinite(float(field)):
                return f"line {number}: {name} is not a number ({field!r})"
    return "rows could not be read as numbers"


def read_table(path, columns):
    """Return the named columns of an ngspice wrdata file as arrays, keyed by the names asked for."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError("file not found")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read file ({error.__class__.__name__})")

    lines = text.splitlines()
    if not text.strip():
        raise MeasureError("file is empty")

    # read the header, taking v(node) as node
    names = lines[0].split()
    if all(_is_number(name) for name in names):
        raise MeasureError("first line holds numbers, not column names (wr_vecnames not set)")
    keys = [name.lower() for name in names]
    keys = [key[2:-1] if key.startswith("v(") and key.endswith(")") else key for key in keys]

    # parse the rows, rescanning only to name a bad line
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < MINIMUM_ROWS:
        raise MeasureError(f"only {len(rows)} data rows, at least {MINIMUM_ROWS} needed")
    try:
        if any(len(row) != len(names) for row in rows):
            raise ValueError
        data = np.array(rows, dtype=float)
        if not np.all(np.isfinite(data)):
            raise ValueError
    except ValueError:
        raise MeasureError(_locate_bad_row(lines, names))

    # pick the requested columns
    table = {}
    for column in columns:
        matches = [index for index, key in enumerate(keys) if key == column.lower()]
        if not matches:
            raise MeasureError(f"column '{column}' is missing (header: {' '.join(names)})")
        if len(matches) > 1:
            raise MeasureError(f"column '{column}' appears {len(matches)} times")
        table[column] = data[:, matches[0]]

    # check that time increases
    time = table.get("time")
    if time is not None:
        steps = np.diff(time)
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 1
            raise MeasureError(f"time does not increase at data row {row + 1} ({time[row]:.9g} s)")
    return table


def logic_edges(time, values, direction):
    """Times where a logic column crosses half of its own maximum, interpolated."""
    top = np.max(values)
    if top <= 0:
        return np.array([])
    return crossings(time, values, 0.5 * top, direction)


def crossings(time, values, level, direction):
    before, after = values[:-1], values[1:]
    if direction == "rise":
        hits = np.nonzero((before < level) & (after >= level))[0]
    elif direction == "fall":
        hits = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(direction)
    fraction = (level - before[hits]) / (after[hits] - before[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def clip(time, values, start, stop):
    """The samples inside [start, stop], with values interpolated at both ends."""
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_values = np.concatenate(([value_at(time, values, start)], values[inside],
                                     [value_at(time, values, stop)]))
    return clipped_time, clipped_values


def value_at(time, values, at):
    return float(np.interp(at, time, values))


def time_mean(time, values, start, stop):
    """Trapezoidal mean over [start, stop] on the file's own time steps."""
    if stop <= start:
        raise MeasureError(f"empty span for a mean ({start:.4g} to {stop:.4g} s)")
    span_time, span_values = clip(time, values, start, stop)
    area = np.sum(np.diff(span_time) * (span_values[1:] + span_values[:-1]) / 2)
    return float(area / (stop - start))


def span_extremes(time, values, start, stop):
    _, span_values = clip(time, values, start, stop)
    return float(np.min(span_values)), float(np.max(span_values))


def whole_cycles(edges, start, stop):
    """Consecutive edge pairs that both lie in [start, stop]."""
    inside = edges[(edges >= start) & (edges <= stop)]
    return list(zip(inside[:-1], inside[1:]))


def locate(program, file_name, argv):
    """The path named on the command line, or file_name in SIGNOFF_DIR; None after a usage message."""
    if len(argv) > 1:
        print(f"{program}: usage: python -m {program} [{file_name or 'folder'}]", file=sys.stderr)
        return None
    if argv:
        return Path(argv[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / file_name
    print(f"{program}: no {'data file' if file_name else 'folder'} given and SIGNOFF_DIR is not set", file=sys.stderr)
    return None


def report(program, path, compute):
    """Print the notes and figures that compute returns, printing nothing unless every figure is sound."""
    try:
        figures, notes = compute()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"{program}: {path}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def run_measurement(program, file_name, columns, measure, argv=None):
    """Read the data file, print notes and figures, and return the exit status."""
    argv = sys.argv[1:] if argv is None else list(argv)
    path = locate(program, file_name, argv)
    if path is None:
        return 2
    return report(program, path, lambda: measure(read_table(path, columns)))
