"""Waveform files written by ngspice's wrdata"""

import math
import os
from pathlib import Path


class WaveformError(Exception):
    """A waveform file is missing, empty or garbled."""


def run_folder():
    """The folder of the current bench run: $SIGNOFF_DIR, or the working folder."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def read_columns(path, count=None):
    """Read a wrdata file as a list of columns of floats.

    Every row must hold the same number of finite numbers, and count, where given.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        if rows and len(values) != len(rows[0]):
            raise WaveformError(f"{path}:{number}: {len(values)} columns where the file began with {len(rows[0])}")
        rows.append(values)
    if not rows:
        raise WaveformError(f"{path}: no data")
    if count is not None and len(rows[0]) != count:
        raise WaveformError(f"{path}: {len(rows[0])} columns, {count} expected")
    return [list(column) for column in zip(*rows)]


def read_traces(path, names):
    """Read a wrdata file of real vectors, which repeats the time column before each one.

    Returns (time, {name: values}).
    """
    columns = read_columns(path, 2 * len(names))
    time = columns[0]
    for index in range(1, len(names)):
        if columns[2 * index] != time:
            raise WaveformError(f"{path}: the time columns differ")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not rise")
    return time, {name: columns[2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, direction):
    """Times where values cross level, rising (direction +1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if direction * before < 0 <= direction * after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def pulses(time, values, level):
    """(rise, fall) times of every excursion above level; fall is None for one still high at the end."""
    rises, falls = crossings(time, values, level, 1), crossings(time, values, level, -1)
    found = []
    if values[0] >= level:
        rises = [time[0]] + rises
    for rise in rises:
        fall = next((edge for edge in falls if edge > rise), None)
        found.append((rise, fall))
    return found
