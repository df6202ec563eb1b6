"""Reading ngspice wrdata tables and timing the edges in them."""

import math


class WaveformError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time goes back")
    return columns


def crossings(time, signal, level, rising=True):
    """Times at which signal passes level in one direction, linearly interpolated."""
    if len(time) != len(signal):
        raise WaveformError("time and signal differ in length")
    found = []
    for index in range(1, len(time)):
        before, after = signal[index - 1] - level, signal[index] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def periods(edges):
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def mean_period(edges, count, skip=1):
    """Mean of count whole periods between edges, after dropping the first skip edges."""
    usable = edges[skip:]
    if len(usable) < count + 1:
        raise WaveformError(f"{len(usable) - 1 if usable else 0} whole periods, {count} needed")
    return (usable[count] - usable[0]) / count
